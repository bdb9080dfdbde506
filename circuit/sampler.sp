* ==============================================================================
* sampler.sp  Constant-VGS bootstrapped sampling switch, one side
* ==============================================================================

.subckt sampler VIN VOUT SAMPLE VDD VSS

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* On a rising SAMPLE the discharge path opens first, SAMPLE_D then connects the
* boost capacitor to the gate, and the bottom plate is let go only after the
* slow SAMPLE_SLOW_B edge. A floating bottom plate would share the boost
* charge with its own parasitics and pull the plate below ground. On a falling
* SAMPLE the bottom plate is grounded first, which brings the gate down to
* about VDD before SAMPLE_B3 discharges it through the protection device.

XMI1N SAMPLE_B1     SAMPLE      VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ drives both bottom and discharge switches
XMI1P SAMPLE_B1     SAMPLE      VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ twice the NMOS for equal edges
XMI2N SAMPLE_D      SAMPLE_B1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light load, one stage of delay
XMI2P SAMPLE_D      SAMPLE_B1   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMI3N SAMPLE_B3     SAMPLE_D    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ drives the discharge switch
XMI3P SAMPLE_B3     SAMPLE_D    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMI4N SAMPLE_SLOW   SAMPLE_B3   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short channel, little charge kicked into the slow node
XMI4P SAMPLE_SLOW   SAMPLE_B3   VDD VDD sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up sets the release delay
XCS   SAMPLE_SLOW   VSS         cap_cmim w=5u l=5u $ about 37 fF, 1.4 ns of release delay at ff_hot
XMI5N SAMPLE_SLOW_B SAMPLE_SLOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light load, the bottom hold switch only
XMI5P SAMPLE_SLOW_B SAMPLE_SLOW VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Boost capacitor and its charge path
* ------------------------------------------------------------------------------

XCB   BOOST  BOTTOM        cap_cmim w=25u l=25u $ about 0.94 pF, so the gate sits 0.96 VDD above VIN
XMC   BOOST  GATE          VDD BOOST sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ recharges the boost capacitor within 5 ns of hold
XMBG  BOTTOM SAMPLE_B1     VSS VSS  sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ fast, so the gate drops to VDD before the discharge
XMBL  BOTTOM SAMPLE_SLOW_B VSS VSS  sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ holds the plate while the gate charges

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

XMT   GATE   TOPG      BOOST  BOOST sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u $ charges the gate in about 0.2 ns
XMTU  TOPG   SAMPLE_D  VDD    VDD   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ turns the gate drive off before the discharge
XMTK  TOPG   SAMPLE_D  BOTTOM VSS   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ turns it on against the grounded bottom plate
XMTB  TOPG   GATE      BOTTOM VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps TOPG on the bottom plate as it rises

* The bottom plate charges from VIN through this long channel only, so the
* gate rises by VIN slowly and VOUT can follow it after a full-scale step.
XMB   VIN    GATE      BOTTOM VSS   sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 7 ns with the plate load, slower than VOUT

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------

XMP   GATE      VDD       MID       VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ protection, holds MID below VDD
XMD   MID       SAMPLE_B3 DISCHARGE VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ late on, after the gate is down to VDD
XMDE  DISCHARGE SAMPLE_B1 VSS       VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ early off, before the boost capacitor connects

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

XMS   VIN GATE VOUT VSS sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u $ 86 Ohm at ss_cold, tracking distortion near -80 dBc

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CWG   GATE   VSS 10f $ gate strap along the switch fingers
CWB   BOTTOM VSS 10f $ bottom plate and its switch drains
CWT   BOOST  VSS 5f  $ boost plate to the gate drive

.ends sampler
