nagcalsar adc bench: calibration, five DC inputs and power
* ==============================================================================
* adc.sp  whole macro converting five DC inputs
* ==============================================================================

.include circuit/sar_core.sp
.include benches/sequencer.sp

* The top plates and the trim banks' floating plates have no DC path while
* their switches are off, so the operating point fails without a shunt. At
* 1 TOhm their time constant is milliseconds, far beyond a conversion.
.options method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* CAL_DONE rises on the 61st clock edge after reset release, and conversion n
* takes the 16 cycles from edge 62 + 16 n. Each new input arrives in the
* compare phase of the conversion before, while both sampling switches are off.

.param period   = {1/fclk}
.param trelease = {1.5*period}
.param tfirst   = {trelease + 62.5*period}
.param tstop    = {tfirst + 5*16*period + 2*period}
.param tchange  = {tfirst - 6*period}
.csparam period = {period}
.csparam tfirst = {tfirst}

* ------------------------------------------------------------------------------
* Supply, references, clock and reset
* ------------------------------------------------------------------------------

VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
* The 2 pF cured a stalled time step on the supply node as the latch fired;
* a few comparator runs still stall (Design failures, section 13). Its 2 ps
* time constant with the 1 Ohm source changes nothing else.
CSUPPLY VDD     0 2p
VREFPS  REFP_SOURCE 0 {vrefp}
RREFP   REFP_SOURCE VREFP 10
VREFNS  REFN_SOURCE 0 {vrefn}
RREFN   REFN_SOURCE VREFN 10
VCMS    CM_SOURCE 0 {vcm}
RCM     CM_SOURCE VCM 10

VCLOCK  CLOCK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
RCLOCK  CLOCK_SOURCE CLK 50
VRESET  RESET_SOURCE 0 PWL(0 0 {trelease - 0.5n} 0 {trelease + 0.5n} {vdd})
RRESET  RESET_SOURCE RST_N 50

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------
* -0.8, -0.4, 0, +0.4 and +0.8 V, each split evenly about VCM.

VIN IN_DIFF 0 PWL(
+ 0                                {-0.8}
+ {tchange + 16*period}            {-0.8}
+ {tchange + 16*period + 1n}       {-0.4}
+ {tchange + 32*period}            {-0.4}
+ {tchange + 32*period + 1n}       0
+ {tchange + 48*period}            0
+ {tchange + 48*period + 1n}       {0.4}
+ {tchange + 64*period}            {0.4}
+ {tchange + 64*period + 1n}       {0.8} )
BSOURCEP SOURCE_P 0 V = {vcm} + v(in_diff)/2
BSOURCEN SOURCE_N 0 V = {vcm} - v(in_diff)/2
RINP     SOURCE_P VINP 50
RINN     SOURCE_N VINN 50

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XCORE VDD 0 VREFP VREFN VCM VINP VINN SAMPLE CAL STROBE
+ LOWP8 LOWP7 LOWP6 LOWP5 LOWP4 LOWP3 LOWP2 LOWP1 LOWP0
+ LOWN8 LOWN7 LOWN6 LOWN5 LOWN4 LOWN3 LOWN2 LOWN1 LOWN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC sar_core

XSEQ CLK RST_N DEC SAMPLE CAL STROBE
+ LOWP8 LOWP7 LOWP6 LOWP5 LOWP4 LOWP3 LOWP2 LOWP1 LOWP0
+ LOWN8 LOWN7 LOWN6 LOWN5 LOWN4 LOWN3 LOWN2 LOWN1 LOWN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DOUT_VALID CAL_DONE TRIM_SATURATED VDD 0 sequencer

.save v(in_diff) v(dout_valid) v(cal_done) v(vdd) v(vrefp) v(vrefn) v(vcm)
.save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.save v(supply) v(refp_source) v(refn_source) v(cm_source)

.tran 0.5n {tstop}

.control
run

* ------------------------------------------------------------------------------
* Power over four whole conversions
* ------------------------------------------------------------------------------
* From the first result to the fifth, at the macro's own pins.

let vhalf = v(supply)[0]/2
meas tran tfrom when v(dout_valid)=$&vhalf rise=1
meas tran tto when v(dout_valid)=$&vhalf rise=5
let supply_power = v(vdd)*(v(supply) - v(vdd))/1
let reference_power = v(vrefp)*(v(refp_source) - v(vrefp))/10 + v(vrefn)*(v(refn_source) - v(vrefn))/10
let pins = supply_power + reference_power + v(vcm)*(v(cm_source) - v(vcm))/10
meas tran pavg avg pins from=$&tfrom to=$&tto
let power_uw = pavg*1e6
echo "power_uw = $&power_uw"

* ------------------------------------------------------------------------------
* Codes for the figure script
* ------------------------------------------------------------------------------

let valid = v(dout_valid)
let vin = v(in_diff)
let d9 = v(dout9)
let d8 = v(dout8)
let d7 = v(dout7)
let d6 = v(dout6)
let d5 = v(dout5)
let d4 = v(dout4)
let d3 = v(dout3)
let d2 = v(dout2)
let d1 = v(dout1)
let d0 = v(dout0)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata capture.txt valid vin d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc

.end
