nagcalsar calibration bench: start-up trim and residual offset
* ==============================================================================
* calibration.sp  start-up trim, residual offset and its duration
* ==============================================================================

.include circuit/comparator.sp
.include circuit/input_short.sp
.include circuit/decap.sp
.include benches/sequencer.sp
.include benches/sources.sp

* The trim banks' floating plates have no DC path while their switches are
* off, so the operating point fails without a shunt. At 1 TOhm their time
* constant is milliseconds, far beyond the run. A reltol of 3e-4 puts each
* trip within one ramp step of its place at 1e-4 and 1e-5, where 1e-3 can
* move it by two (Design failures, section 15).
.options method=gear reltol=3e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* RST_N is low for one cycle only, while the plates still hold 0.9 V apart, so
* the shorting network must settle inside the sequencer's own wait. CAL_DONE
* rises on the clock edge at 62 periods, and conversion n strobes on the ten
* edges from 68 + 16 n periods.

.param tstep    = 1n
.param tramp    = {63*period}
.param tstop    = {190.5*period}
.param rampstep = 48u
.param rampfrom = {-40*rampstep}

VSUPPLY SUPPLY 0 {vdd}
VRESET  RESET_SOURCE 0 PWL(0 0 {trelease - 0.5n} 0 {trelease + 0.5n} {vdd})

* ------------------------------------------------------------------------------
* Plates on Csum, ramped after calibration
* ------------------------------------------------------------------------------
* The ramp moves only while a conversion strobes, by one step a strobe, and
* holds through the six cycles between conversions, so that every pair of
* strobes next to each other lies one step apart. 80 strobes cover -1.92 to
* +1.92 mV differential in 48 uV steps. The step to the ramp's start is taken
* after calibration, when the shorting network has let the top plates go,
* because a step taken while they are shorted never reaches them.

VRAMP RAMP 0 PWL(0 0 {tramp} 0 {tramp + 5n} {rampfrom}
+ {67.5*period}  {rampfrom}                 {77.5*period}  {rampfrom + 10*rampstep}
+ {83.5*period}  {rampfrom + 10*rampstep}   {93.5*period}  {rampfrom + 20*rampstep}
+ {99.5*period}  {rampfrom + 20*rampstep}   {109.5*period} {rampfrom + 30*rampstep}
+ {115.5*period} {rampfrom + 30*rampstep}   {125.5*period} {rampfrom + 40*rampstep}
+ {131.5*period} {rampfrom + 40*rampstep}   {141.5*period} {rampfrom + 50*rampstep}
+ {147.5*period} {rampfrom + 50*rampstep}   {157.5*period} {rampfrom + 60*rampstep}
+ {163.5*period} {rampfrom + 60*rampstep}   {173.5*period} {rampfrom + 70*rampstep}
+ {179.5*period} {rampfrom + 70*rampstep}   {189.5*period} {rampfrom + 80*rampstep})

* The run stops a cycle and a half after the first 1 on the ramp, because
* nothing later bears on a figure; TRIPPED marks it.
BTRIP   TRIPPED 0 V = (time > 68.5*period) * (v(dec) > vdd/2)

BRAMPP  RAMP_P 0 V = v(ramp)/2
BRAMPN  RAMP_N 0 V = -v(ramp)/2
RRAMPP  RAMP_P BOTTOM_P 50
RRAMPN  RAMP_N BOTTOM_N 50
XCSUMP  TOPP BOTTOM_P cap_cmim w=101.8u l=101.8u
XCSUMN  TOPN BOTTOM_N cap_cmim w=101.8u l=101.8u

.ic v(topp)={vrefp} v(topn)={vrefn}

* ------------------------------------------------------------------------------
* Comparator, its decoupling, shorting network and sequencer
* ------------------------------------------------------------------------------

XCMP   TOPP TOPN STROBE_BUF CAL_BUF TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0 DEC_I VDD 0 comparator
XDEC   VDD 0 decap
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

.save v(tripped) v(ramp) v(clk) v(rst_n) v(strobe) v(dec) v(cal_done) v(topp) v(topn)
.save v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.tran {tstep} {tstop}

.csparam tstop = {tstop}

.control
stop when v(tripped) > 0.5
run
let tlast = time[length(time) - 1]
if tlast < tstop - 1n
  let tnext = tlast + 1.5*period
  delete all
  stop when time > $&tnext
  resume
end
let vdiff = v(topp) - v(topn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata capture.txt v(clk) v(rst_n) v(strobe) v(dec) v(cal_done) vdiff v(ramp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
.endc

.end
