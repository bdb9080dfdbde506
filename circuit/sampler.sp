* ==============================================================================
* sampler.sp  Constant-VGS bootstrapped sampling switch, one side
* ==============================================================================

.subckt sampler VIN VOUT SAMPLE VDD VSS

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* SAMPLE_B1 releases the bottom plate first on a falling SAMPLE, SAMPLE_D and
* SAMPLE_B3 follow one and two stages later to cut the top switch and discharge
* the gate once the bottom plate has dropped the gate to about VDD.

XMI1N SAMPLE_B1 SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1P SAMPLE_B1 SAMPLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N SAMPLE_D SAMPLE_B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P SAMPLE_D SAMPLE_B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N SAMPLE_B3 SAMPLE_D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3P SAMPLE_B3 SAMPLE_D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Boost capacitor and its charge path
* ------------------------------------------------------------------------------

XCB   BOOST BOTTOM cap_cmim w=25u l=25u
XMC   BOOST GATE VDD BOOST sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBG  BOTTOM SAMPLE_B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

XMT   GATE TOPG BOOST BOOST sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMTU  TOPG SAMPLE_D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTK  TOPG SAMPLE_D BOTTOM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTB  TOPG GATE BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The bottom plate charges from VIN through this long channel only, so the
* gate rises by VIN slowly and VOUT can follow it.
XMB   VIN GATE BOTTOM VSS sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------

XMP   GATE VDD MID VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD   MID SAMPLE_B3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

XMS   VIN GATE VOUT VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XW1 GATE VSS cparasitic c=10f
XW2 BOTTOM VSS cparasitic c=10f

.ends sampler
