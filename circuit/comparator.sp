* ==============================================================================
* comparator.sp  StrongARM comparator with capacitive offset trim
* ==============================================================================
* An NMOS-input StrongARM latch. OUTA falls first when INP is above INN. Each
* output carries a binary-weighted bank of unit cap_cmim capacitors behind a
* series coupling capacitor; bank A takes the trim code u on OUTA and bank B
* takes 255 - u on OUTB, so the summed load changes little while the imbalance
* moves the trip point. A larger u loads OUTA more and raises the trip point.
* The centring unit adds one unit to bank B while CAL is high, half of a trim
* step the other way, so that the search ends within half a step of zero.
* Equal inverters buffer both outputs into a NOR latch, which holds the
* decision while the latch is reset (both inverter outputs low).
* DEC is high when INP was above INN at the last strobe.

* ------------------------------------------------------------------------------
* Unit capacitors of the trim banks
* ------------------------------------------------------------------------------
* One unit is the smallest square cap_cmim that the kit's DRC passes: 1.14 um
* falls short of the 1.30 um2 MIM.f minimum by 0.0004 um2. The bits are built
* from separate units, as the array is drawn, so each unit takes its own
* mismatch draw and the fringe scales with the weight.

.subckt comparator_u1 TOP BOT
XC TOP BOT cap_cmim w=1.145u l=1.145u $ about 2.1 fF
.ends comparator_u1

.subckt comparator_u2 TOP BOT
XA TOP BOT comparator_u1
XB TOP BOT comparator_u1
.ends comparator_u2

.subckt comparator_u4 TOP BOT
XA TOP BOT comparator_u2
XB TOP BOT comparator_u2
.ends comparator_u4

.subckt comparator_u8 TOP BOT
XA TOP BOT comparator_u4
XB TOP BOT comparator_u4
.ends comparator_u8

.subckt comparator_u16 TOP BOT
XA TOP BOT comparator_u8
XB TOP BOT comparator_u8
.ends comparator_u16

.subckt comparator_u32 TOP BOT
XA TOP BOT comparator_u16
XB TOP BOT comparator_u16
.ends comparator_u32

.subckt comparator_u64 TOP BOT
XA TOP BOT comparator_u32
XB TOP BOT comparator_u32
.ends comparator_u64

.subckt comparator_u128 TOP BOT
XA TOP BOT comparator_u64
XB TOP BOT comparator_u64
.ends comparator_u128

* The end units of the rows of bits 7 and 6, wider than a unit: 8 of 3.4 fF
* for bit 7 and 3 of 3.7 fF for bit 6 in each bank.

.subckt comparator_end7 TOP BOT
XA TOP BOT cap_cmim w=1.865u l=1.145u
XB TOP BOT cap_cmim w=1.865u l=1.145u
XC TOP BOT cap_cmim w=1.865u l=1.145u
XD TOP BOT cap_cmim w=1.865u l=1.145u
XE TOP BOT cap_cmim w=1.865u l=1.145u
XF TOP BOT cap_cmim w=1.865u l=1.145u
XG TOP BOT cap_cmim w=1.865u l=1.145u
XH TOP BOT cap_cmim w=1.865u l=1.145u
.ends comparator_end7

.subckt comparator_end6 TOP BOT
XA TOP BOT cap_cmim w=2.02u l=1.145u
XB TOP BOT cap_cmim w=2.02u l=1.145u
XC TOP BOT cap_cmim w=2.02u l=1.145u
.ends comparator_end6

* ------------------------------------------------------------------------------
* One trim bank behind its coupling capacitor
* ------------------------------------------------------------------------------
* A PMOS ties the bottom plates of a selected bit to VDD, an AC ground. An
* open switch leaves its bit floating near VDD, where the bank node's fall
* during a decision (about 0.4 V) cannot forward-bias the switch's junction;
* an NMOS to ground left the floating plates below ground and clamped them.
* An open bit still loads the node through its plate's wiring and its
* switch's junction, about 0.8 fF per unit as drawn, so an open unit removes
* only about 1.6 of its 2.15 fF. Each bit has 2^k unit switches (0.15 um,
* drawn one beside each unit), given as one device of 2^k fingers whose
* junction areas and perimeters are 2^k times the unit's, so that the
* residual scales with the weight.
* Bits 7 and 6 carry 12.8 and 5.2 units more than their weight. Floating
* plates of one bank load its node less when they float together, and the
* drawn plates of different bits couple to each other, so on the extracted
* netlist a binary bank made the major carries about 3 mV the wrong way at
* tt. The extra capacitance sits in the ends of those bits' rows. It is MIM
* while the error is wiring, so the major carry moves with the MIM corner,
* from 1.6 mean steps at ss_cold to 0.75 at ff_hot.
* The bank node is precharged with OUT while the latch is reset, so the
* coupling capacitor starts each strobe empty. The bank's slope on OUT is
* (CC/(CC + Cnode))^2, where Cnode is the bank with its wiring. The node has
* no fixed capacitor. The complementary banks keep the summed slope flat
* without one (about 1.3 times from end to middle of the code, in a linear
* model of the extracted banks), and the 300 fF that stood here halved the
* extracted range.
* The banks are sized for the drawn wiring, so only the extracted netlist
* gives the trim's figures. This schematic gives a range of 265 mV and steps
* of up to 11 mV at tt.

.subckt comparator_bank OUT BK CLK G7 G6 G5 G4 G3 G2 G1 G0 VDD VSS
XCC  OUT BK cap_cmim w=15.22u l=15.22u $ 350 fF: extracted range 55 mV at ss_cold, largest step 1.2 mV at ff_hot
XMR  BK CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge: tau under 2 ns on about 1 pF, nothing left after the 31 ns low phase
XC7  BK B7 comparator_u128
XE7  BK B7 comparator_end7
XC6  BK B6 comparator_u64
XE6  BK B6 comparator_end6
XC5  BK B5 comparator_u32
XC4  BK B4 comparator_u16
XC3  BK B3 comparator_u8
XC2  BK B2 comparator_u4
XC1  BK B1 comparator_u2
XC0  BK B0 comparator_u1
XS7  B7 G7 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=128 as=6.528p ad=6.528p ps=125.44u pd=125.44u $ 128 unit switches
XS6  B6 G6 VDD VDD sg13_lv_pmos w=9.6u  l=0.13u ng=64  as=3.264p ad=3.264p ps=62.72u  pd=62.72u
XS5  B5 G5 VDD VDD sg13_lv_pmos w=4.8u  l=0.13u ng=32  as=1.632p ad=1.632p ps=31.36u  pd=31.36u
XS4  B4 G4 VDD VDD sg13_lv_pmos w=2.4u  l=0.13u ng=16  as=0.816p ad=0.816p ps=15.68u  pd=15.68u
XS3  B3 G3 VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ng=8   as=0.408p ad=0.408p ps=7.84u   pd=7.84u
XS2  B2 G2 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=4   as=0.204p ad=0.204p ps=3.92u   pd=3.92u
XS1  B1 G1 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=2   as=0.102p ad=0.102p ps=1.96u   pd=1.96u
XS0  B0 G0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   as=0.051p ad=0.051p ps=0.98u   pd=0.98u $ unit switch: 2.1 fF in under 0.1 ns
.ends comparator_bank

* ------------------------------------------------------------------------------
* Inverter of the code and output stages
* ------------------------------------------------------------------------------

.subckt comparator_inv IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ threshold a little under VDD/2, far below the latch's reset dip
XMP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends comparator_inv

.subckt comparator_nor A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA M A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
XMPB Y B M   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator_nor

* ------------------------------------------------------------------------------
* The comparator
* ------------------------------------------------------------------------------

.subckt comparator INP INN CLK CAL TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD VSS

* latch
XMT   TAIL CLK  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=6.72u $ switch, drops under 50 mV
XMIA  XA   INP  TAIL VSS sg13_lv_nmos w=8u l=0.5u  ng=4 as=1.58p ad=1.36p ps=7.16u pd=5.36u $ long channel: lower threshold, strong inversion at 0.6 V, sigma(VT) 1.4 mV
XMIB  XB   INN  TAIL VSS sg13_lv_nmos w=8u l=0.5u  ng=4 as=1.58p ad=1.36p ps=7.16u pd=5.36u
XMNA  OUTA OUTB XA   VSS sg13_lv_nmos w=2u l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ longer than minimum: its offset is divided by the pair's gain
XMNB  OUTB OUTA XB   VSS sg13_lv_nmos w=2u l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA  OUTA OUTB VDD  VDD sg13_lv_pmos w=2u l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB  OUTB OUTA VDD  VDD sg13_lv_pmos w=2u l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRA  OUTA CLK  VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within 5 ns of the clock's fall
XMRB  OUTB CLK  VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRXA XA   CLK  VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ X nodes too, so no charge is left from the last decision
XMRXB XB   CLK  VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim banks: a switch is on when its gate is low, so bank A takes u through
* the code inverters and bank B takes 255 - u from the code itself
XBA OUTA BKA CLK TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VDD VSS comparator_bank
XBB OUTB BKB CLK TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS comparator_bank
XI7 TRIM7 TB7 VDD VSS comparator_inv
XI6 TRIM6 TB6 VDD VSS comparator_inv
XI5 TRIM5 TB5 VDD VSS comparator_inv
XI4 TRIM4 TB4 VDD VSS comparator_inv
XI3 TRIM3 TB3 VDD VSS comparator_inv
XI2 TRIM2 TB2 VDD VSS comparator_inv
XI1 TRIM1 TB1 VDD VSS comparator_inv
XI0 TRIM0 TB0 VDD VSS comparator_inv

* centring unit on bank B's node, in while CAL is high; its twin on bank A
* stays open, so both bank nodes carry the same unit and junction
XIC CAL CALB VDD VSS comparator_inv
XCU  BKB BC comparator_u1
XSC  BC CALB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit switch
XCUD BKA BD comparator_u1
XSCD BD VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* equal output inverters, then the NOR latch: OUTA low sets DEC
XOA OUTA SA VDD VSS comparator_inv
XOB OUTB SB VDD VSS comparator_inv
XLA SB DECB DEC  VDD VSS comparator_nor
XLB SA DEC  DECB VDD VSS comparator_nor

.ends comparator
