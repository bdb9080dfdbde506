nagcalsar ripple bench: mid-scale code under supply ripple
* ==============================================================================
* ripple.sp  whole macro holding mid-scale on a rippled supply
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
* Calibration and the first two conversions run on a quiet supply. The ripple
* starts in the last cycle of the second conversion, and eight conversions
* follow on it.

.param period   = {1/fclk}
.param trelease = {1.5*period}
.param tfirst   = {trelease + 62.5*period}
.param tripple  = {tfirst + 30.5*period}
.param tstop    = {tfirst + 10*16*period + 2*period}
.csparam period = {period}

* ------------------------------------------------------------------------------
* Supply, references, clock and reset
* ------------------------------------------------------------------------------
* The square ripple is moved where needed to lie between vdd_min and vdd_max.

.param vlow = {max(vdd_min, min(vdd - ripple_pp/2, vdd_max - ripple_pp))}
VSUPPLY SUPPLY_A 0 {vdd}
VSHIFT  SUPPLY_B SUPPLY_A PWL(0 0 {tripple} 0 {tripple + ripple_edge} {vlow - vdd})
VRIPPLE SUPPLY SUPPLY_B PULSE(0 {ripple_pp} {tripple + 0.5/ripple_freq} {ripple_edge} {ripple_edge} {0.5/ripple_freq - ripple_edge} {1/ripple_freq})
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
* Mid-scale input
* ------------------------------------------------------------------------------

VIN IN_DIFF 0 0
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

.save v(in_diff) v(dout_valid) v(cal_done) v(vdd) v(vinp) v(vinn)
.save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.save v(xcore.topp) v(xcore.topn) v(xcore.xsp.gate) v(xcore.xsn.gate)

.tran 0.5n {tstop}

.control
run

* ------------------------------------------------------------------------------
* Sampler switch oxide under ripple
* ------------------------------------------------------------------------------

define worst(a, b) (a + b + abs(a - b))/2
let oxide = vecmax(abs(v(xcore.xsp.gate) - v(vinp)))
let oxide = worst(oxide, vecmax(abs(v(xcore.xsp.gate) - v(xcore.topp))))
let oxide = worst(oxide, vecmax(abs(v(xcore.xsn.gate) - v(vinn))))
let oxide = worst(oxide, vecmax(abs(v(xcore.xsn.gate) - v(xcore.topn))))
echo "oxide_max_v = $&oxide"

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
