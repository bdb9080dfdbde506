* ==============================================================================
* sampler.sp  held samples of a near-Nyquist tone for the model
* ==============================================================================
* The sampler pair of the netlist on Csum at a steady supply, clocked as in
* conversion. Sample k is read 30 ns into its hold, at k periods.

.options method=gear reltol=1e-4

.param period   = {16/fclk}
.param thigh    = {4.5/fclk}
.param tread    = 30n
.param tstart   = {period - thigh - tread}
.param amp      = {(vrefp - vrefn)/2*pow(10, -1/20)}
.param fsig     = {15/(32*period)}
.param first    = 3
.param tstop    = {(first + 32)*period + 10n}
.csparam period = {period}
.csparam first  = {first}
.csparam tstop  = {tstop}
.csparam fsig   = {fsig}
.csparam amp    = {amp}

VRAMP   SUPPLY 0 PWL(0 0 300n {vdd})
RSUPPLY SUPPLY VDD 1

VCLOCK  CLOCK_SOURCE 0 PULSE(0 {vdd} {tstart - 0.5n} 1n 1n {thigh - 1n} {period})
RCLOCK  CLOCK_SOURCE CLOCK_IN 50
XBUF    SAMPLE CLOCK_IN VDD 0 sg13g2_buf_2

VCM     CM 0 {vcm}
VSINE   SOURCE_P CM SIN(0 {amp} {fsig} {period})
ESOURCE SOURCE_N CM CM SOURCE_P 1
RINP    SOURCE_P INP 50
RINN    SOURCE_N INN 50

XP      INP TOPP SAMPLE VDD 0 sampler
XN      INN TOPN SAMPLE VDD 0 sampler
XCSUMP  TOPP 0 cap_cmim w=101.8u l=101.8u
XCSUMN  TOPN 0 cap_cmim w=101.8u l=101.8u

.save v(topp) v(topn)

.control
tran $&period $&tstop 0 1n
linearize v(topp) v(topn)
let held = v(topp) - v(topn)
let last = first + 31
let slip = abs(time[last] - last*period)
if slip > 1e-12
  echo "failure: linearized time is off by $&slip s"
  quit 1
end
let k = first
while k <= last
  let value = held[k]
  echo "held_$&k = $&value"
  let k = k + 1
end
echo "tone = $&fsig"
echo "amplitude = $&amp"
.endc
