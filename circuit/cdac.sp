* ==============================================================================
* cdac.sp  one side of the split binary capacitor DAC
* ==============================================================================
* Each half of bit i is one cap_cmim of 2^(i-1) units, drawn as a rectangle with
* the area and the perimeter of that many 4.5 x 4.5 um units. The kit's fringe
* term (40 aF/um) then scales as the unit array's does, and its mismatch draw has
* the sigma of the whole array (1 %um over sqrt(area)).

* ------------------------------------------------------------------------------
* Bottom-plate driver
* ------------------------------------------------------------------------------
* Inverter between the references. The nwell sits at VDD, above VREFP at every
* corner, so the PMOS source junction is never forward biased.

.subckt cdac_driver IN OUT VREFP VREFN VDD VSS wn=0.3u wp=0.6u
XMN OUT IN VREFN VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP OUT IN VREFP VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends cdac_driver

* ------------------------------------------------------------------------------
* Logic inverter for the b halves
* ------------------------------------------------------------------------------

.subckt cdac_inv IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cdac_inv

* ------------------------------------------------------------------------------
* One side
* ------------------------------------------------------------------------------

.subckt cdac TOP DOWN8 DOWN7 DOWN6 DOWN5 DOWN4 DOWN3 DOWN2 DOWN1 DOWN0 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 VREFP VREFN VDD VSS

* capacitor halves
XCA8 TOP BA8 cap_cmim w=1149.956u  l=2.254u $ 128 units
XCB8 TOP BB8 cap_cmim w=1149.956u  l=2.254u $ 128 units
XCA7 TOP BA7 cap_cmim w=573.705u   l=2.259u $ 64 units
XCB7 TOP BB7 cap_cmim w=573.705u   l=2.259u $ 64 units
XCA6 TOP BA6 cap_cmim w=285.714u   l=2.268u $ 32 units
XCB6 TOP BB6 cap_cmim w=285.714u   l=2.268u $ 32 units
XCA5 TOP BA5 cap_cmim w=141.732u   l=2.286u $ 16 units
XCB5 TOP BB5 cap_cmim w=141.732u   l=2.286u $ 16 units
XCA4 TOP BA4 cap_cmim w=69.677u    l=2.325u $ 8 units
XCB4 TOP BB4 cap_cmim w=69.677u    l=2.325u $ 8 units
XCA3 TOP BA3 cap_cmim w=33.582u    l=2.412u $ 4 units
XCB3 TOP BB3 cap_cmim w=33.582u    l=2.412u $ 4 units
XCA2 TOP BA2 cap_cmim w=15.364u    l=2.636u $ 2 units
XCB2 TOP BB2 cap_cmim w=15.364u    l=2.636u $ 2 units
XCA1 TOP BA1 cap_cmim w=4.5u       l=4.5u   $ 1 units
XCB1 TOP BB1 cap_cmim w=4.5u       l=4.5u   $ 1 units
XCA0 TOP BA0 cap_cmim w=3.182u     l=3.182u $ 1/2 units
XCB0 TOP BB0 cap_cmim w=3.182u     l=3.182u $ 1/2 units

* No dummy. Sampler, comparator, shorting network and route already put more
* than the one unit that completes the 512 on each top plate, so a dummy would
* only add to the gain error (benches/plates.sp prints the excess).

* a halves rest at VREFP, b halves at VREFN
XDA8 DOWN8 BA8 VREFP VREFN VDD VSS cdac_driver wn=3u   wp=8u     $ 4 pF, tau under 3 ns at ss_cold
XDA7 DOWN7 BA7 VREFP VREFN VDD VSS cdac_driver wn=1.5u wp=4u
XDA6 DOWN6 BA6 VREFP VREFN VDD VSS cdac_driver wn=0.8u wp=2u
XDA5 DOWN5 BA5 VREFP VREFN VDD VSS cdac_driver wn=0.4u wp=1u
XDA4 DOWN4 BA4 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u   $ minimum from here down
XDA3 DOWN3 BA3 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDA2 DOWN2 BA2 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDA1 DOWN1 BA1 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDA0 DOWN0 BA0 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u

XIB8 UP8 UPB8 VDD VSS cdac_inv
XIB7 UP7 UPB7 VDD VSS cdac_inv
XIB6 UP6 UPB6 VDD VSS cdac_inv
XIB5 UP5 UPB5 VDD VSS cdac_inv
XIB4 UP4 UPB4 VDD VSS cdac_inv
XIB3 UP3 UPB3 VDD VSS cdac_inv
XIB2 UP2 UPB2 VDD VSS cdac_inv
XIB1 UP1 UPB1 VDD VSS cdac_inv
XIB0 UP0 UPB0 VDD VSS cdac_inv

XDB8 UPB8 BB8 VREFP VREFN VDD VSS cdac_driver wn=3u   wp=8u
XDB7 UPB7 BB7 VREFP VREFN VDD VSS cdac_driver wn=1.5u wp=4u
XDB6 UPB6 BB6 VREFP VREFN VDD VSS cdac_driver wn=0.8u wp=2u
XDB5 UPB5 BB5 VREFP VREFN VDD VSS cdac_driver wn=0.4u wp=1u
XDB4 UPB4 BB4 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDB3 UPB3 BB3 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDB2 UPB2 BB2 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDB1 UPB1 BB1 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u
XDB0 UPB0 BB0 VREFP VREFN VDD VSS cdac_driver wn=0.3u wp=0.6u

* wire loads
CWT  TOP VSS 12f $ top-plate route to sampler and comparator
CWA8 BA8 VSS 20f $ long bottom-plate straps of the MSBs
CWB8 BB8 VSS 20f $ mirror of CWA8
CWA7 BA7 VSS 10f $ half the MSB strap
CWB7 BB7 VSS 10f $ half the MSB strap

.ends cdac
