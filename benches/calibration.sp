nagcalsar calibration bench: start-up trim and residual offset
* ==============================================================================
* calibration.sp  start-up trim, residual offset and its duration
* ==============================================================================

.include circuit/comparator.sp
.include circuit/input_short.sp
.include benches/sequencer.sp

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* RST_N is low for one cycle only, while the plates still hold 0.9 V apart, so
* the shorting network must settle inside the sequencer's own wait.

.param period   = {1/fclk}
.param trelease = {1.5*period}
.param tramp    = {trelease + 64*period}
.param tstop    = {tramp + 10*16*period}
.param rampspan = 12m
.param rampslope = {rampspan/(tstop - tramp)}
.csparam period   = {period}
.csparam trelease = {trelease}

* ------------------------------------------------------------------------------
* Supply, references, clock and reset
* ------------------------------------------------------------------------------

VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
* The 2 pF cured a stalled time step on the supply node as the latch fired;
* a few comparator runs still stall (Design failures, section 13). Its 2 ps
* time constant with the 1 Ohm source changes nothing else.
CSUPPLY VDD     0 2p
VCMS    CM_SOURCE 0 {vcm}
RCM     CM_SOURCE VCM 10

VCLOCK  CLOCK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
RCLOCK  CLOCK_SOURCE CLK 50
VRESET  RESET_SOURCE 0 PWL(0 0 {trelease - 0.5n} 0 {trelease + 0.5n} {vdd})
RRESET  RESET_SOURCE RST_N 50

* ------------------------------------------------------------------------------
* Plates on Csum, ramped after calibration
* ------------------------------------------------------------------------------
* Each bottom plate carries half the ramp, which runs from -6 mV to +6 mV
* differential at about 0.12 mV per strobe. The step to -6 mV is taken after
* calibration, when the shorting network has let the top plates go, because a
* step taken while they are shorted never reaches them.

VRAMPP  RAMP_P 0 PWL(0 0 {tramp} 0 {tramp + 5n} {-rampspan/4} {tstop} {rampspan/4})
VRAMPN  RAMP_N 0 PWL(0 0 {tramp} 0 {tramp + 5n} {rampspan/4} {tstop} {-rampspan/4})
RRAMPP  RAMP_P BOTTOM_P 50
RRAMPN  RAMP_N BOTTOM_N 50
XCSUMP  TOPP BOTTOM_P cap_cmim w=101.8u l=101.8u
XCSUMN  TOPN BOTTOM_N cap_cmim w=101.8u l=101.8u

.ic v(topp)={vrefp} v(topn)={vrefn}

* ------------------------------------------------------------------------------
* Comparator, shorting network and sequencer
* ------------------------------------------------------------------------------

XCMP   TOPP TOPN STROBE_BUF CAL_BUF TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0 DEC_I VDD 0 comparator
XSHORT TOPP TOPN VCM CAL_BUF VDD 0 input_short

XSEQ CLK RST_N DEC SAMPLE CAL STROBE
+ LOWP8 LOWP7 LOWP6 LOWP5 LOWP4 LOWP3 LOWP2 LOWP1 LOWP0
+ LOWN8 LOWN7 LOWN6 LOWN5 LOWN4 LOWN3 LOWN2 LOWN1 LOWN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DOUT_VALID CAL_DONE TRIM_SATURATED VDD 0 sequencer

* interface cells as in the analog core
XBC  CAL_BUF CAL VDD 0 sg13g2_buf_1
XBK  STROBE_BUF STROBE VDD 0 sg13g2_buf_4
XBD  DEC DEC_I VDD 0 sg13g2_buf_1
XBT7 TR7 TRIM7 VDD 0 sg13g2_buf_1
XBT6 TR6 TRIM6 VDD 0 sg13g2_buf_1
XBT5 TR5 TRIM5 VDD 0 sg13g2_buf_1
XBT4 TR4 TRIM4 VDD 0 sg13g2_buf_1
XBT3 TR3 TRIM3 VDD 0 sg13g2_buf_1
XBT2 TR2 TRIM2 VDD 0 sg13g2_buf_1
XBT1 TR1 TRIM1 VDD 0 sg13g2_buf_1
XBT0 TR0 TRIM0 VDD 0 sg13g2_buf_1
CWK  STROBE_BUF 0 8f           $ estimated wire load of the strobe route

.save v(ramp_p) v(ramp_n) v(clk) v(rst_n) v(strobe) v(dec) v(cal) v(cal_done) v(topp) v(topn)
.save v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.tran 0.2n {tstop}

.control
run
let vdiff = v(topp) - v(topn)
let ramp = v(ramp_p) - v(ramp_n)
let clk = v(clk)
let rst_n = v(rst_n)
let strobe = v(strobe)
let dec = v(dec)
let cal = v(cal)
let cal_done = v(cal_done)
let t7 = v(trim7)
let t6 = v(trim6)
let t5 = v(trim5)
let t4 = v(trim4)
let t3 = v(trim3)
let t2 = v(trim2)
let t1 = v(trim1)
let t0 = v(trim0)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata capture.txt clk rst_n strobe dec cal cal_done vdiff ramp t7 t6 t5 t4 t3 t2 t1 t0
.endc

.end
