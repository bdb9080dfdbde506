sampler bench: oxide stress, on-resistance and held-sample distortion
* ==============================================================================
* sampler.sp  Bootstrapped sampler pair on Csum, rippled supply
* ==============================================================================

.include circuit/sampler.sp

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Timing and levels
* ------------------------------------------------------------------------------
* Sample k is held from k*period - tread - thigh to k*period - tread and read
* at k*period. Samples 2 to 9 alternate full-scale steps, 10 to 14 ramp the
* input for the on-resistance, 15 to 46 carry the sine.

.param period   = {16/fclk}
.param thigh    = {4.5/fclk}
.param tread    = 30n
.param tstart   = {period - thigh - tread}
.param tjump    = 100n
.param vstep    = {(vrefp - vrefn)/2}
.param amp      = {vstep*pow(10, -1/20)}
.param fsig     = {15/(32*period)}
.param tsine    = {14*period + 200n}
.param tstop    = {46*period + 10n}

* ramp windows: 0.18 V of measured span each, 60 ns settling ahead of it
.param rstep    = {(vrefp - vrefn)/5}
.param rspan    = {thigh - 70n}
.param rslope   = {rstep/rspan}
.param rlead    = {rslope*50n}
.param rtail    = {rslope*(thigh - 65n)}

* supply ripple kept between vdd_min and vdd_max
.param vcentre  = {max(vdd_min + ripple_pp/2, min(vdd, vdd_max - ripple_pp/2))}
.param vlow     = {vcentre - ripple_pp/2}

.csparam period = {period}
.csparam thigh  = {thigh}
.csparam tread  = {tread}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

* ------------------------------------------------------------------------------
* Supply: power-up ramp, then square ripple
* ------------------------------------------------------------------------------

VRAMP   SUPPLY_A 0         PWL(0 0 300n {vlow})
VRIPPLE SUPPLY_B SUPPLY_A  PULSE(0 {ripple_pp} 400n {ripple_edge} {ripple_edge} {0.5/ripple_freq - ripple_edge} {1/ripple_freq})
RSUPPLY SUPPLY_B VDD       1

* ------------------------------------------------------------------------------
* Sample clock through a kit buffer
* ------------------------------------------------------------------------------

VCLOCK  CLOCK_SOURCE 0  PULSE(0 {vdd} {tstart - 0.5n} 1n 1n {thigh - 1n} {period})
RCLOCK  CLOCK_SOURCE CLOCK_IN 50
XBUF    SAMPLE CLOCK_IN VDD 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------
* SOURCE_N mirrors SOURCE_P about VCM.

VCM     CM 0 {vcm}
VTEST   TEST CM PWL(
+ {1*period + tjump}                {-vstep}
+ {1*period + tjump + 1n}           {-vstep}
+ {2*period + tjump}                {-vstep}
+ {2*period + tjump + 1n}           {vstep}
+ {3*period + tjump}                {vstep}
+ {3*period + tjump + 1n}           {-vstep}
+ {4*period + tjump}                {-vstep}
+ {4*period + tjump + 1n}           {vstep}
+ {5*period + tjump}                {vstep}
+ {5*period + tjump + 1n}           {-vstep}
+ {6*period + tjump}                {-vstep}
+ {6*period + tjump + 1n}           {vstep}
+ {7*period + tjump}                {vstep}
+ {7*period + tjump + 1n}           {-vstep}
+ {8*period + tjump}                {-vstep}
+ {8*period + tjump + 1n}           {vstep}
+ {9*period + tjump}                {vstep}
+ {9*period + tjump + 1n}           {-vstep - rlead}
+ {9*period + tstart + 10n}         {-vstep - rlead}
+ {9*period + tstart + thigh - 5n}  {-vstep + rtail}
+ {10*period + tjump}               {-vstep + rtail}
+ {10*period + tjump + 1n}          {-vstep + rstep - rlead}
+ {10*period + tstart + 10n}        {-vstep + rstep - rlead}
+ {10*period + tstart + thigh - 5n} {-vstep + rstep + rtail}
+ {11*period + tjump}               {-vstep + rstep + rtail}
+ {11*period + tjump + 1n}          {-vstep + 2*rstep - rlead}
+ {11*period + tstart + 10n}        {-vstep + 2*rstep - rlead}
+ {11*period + tstart + thigh - 5n} {-vstep + 2*rstep + rtail}
+ {12*period + tjump}               {-vstep + 2*rstep + rtail}
+ {12*period + tjump + 1n}          {-vstep + 3*rstep - rlead}
+ {12*period + tstart + 10n}        {-vstep + 3*rstep - rlead}
+ {12*period + tstart + thigh - 5n} {-vstep + 3*rstep + rtail}
+ {13*period + tjump}               {-vstep + 3*rstep + rtail}
+ {13*period + tjump + 1n}          {-vstep + 4*rstep - rlead}
+ {13*period + tstart + 10n}        {-vstep + 4*rstep - rlead}
+ {13*period + tstart + thigh - 5n} {-vstep + 4*rstep + rtail}
+ {14*period + tjump}               {-vstep + 4*rstep + rtail}
+ {14*period + tjump + 1n}          0 )
VSINE   SOURCE_P TEST SIN(0 {amp} {fsig} {tsine})
ESOURCE SOURCE_N CM CM SOURCE_P 1

RINP    SOURCE_P INP 50
RINN    SOURCE_N INN 50

* ------------------------------------------------------------------------------
* Samplers on Csum, sensed for the on-resistance
* ------------------------------------------------------------------------------

XP      INP OUTP SAMPLE VDD 0 sampler
XN      INN OUTN SAMPLE VDD 0 sampler
VSENSEP OUTP TOPP 0
VSENSEN OUTN TOPN 0
XCSUMP  TOPP 0 cap_cmim w=101.8u l=101.8u
XCSUMN  TOPN 0 cap_cmim w=101.8u l=101.8u

.save time v(inp) v(inn) v(outp) v(outn) v(sample) v(vdd) i(vsensep) i(vsensen)
.save v(xp.gate) v(xp.boost) v(xp.bottom) v(xp.topg) v(xp.mid)
.save v(xp.sample_b1) v(xp.sample_d) v(xp.sample_b3)
.save v(xn.gate) v(xn.boost) v(xn.bottom) v(xn.topg) v(xn.mid)
.save v(xn.sample_b1) v(xn.sample_d) v(xn.sample_b3)

.control
tran $&period $&tstop 0 1n

* ------------------------------------------------------------------------------
* Oxide and drain-source stress over the whole run
* ------------------------------------------------------------------------------

define worst(a, b) (a + b + abs(a - b))/2
let oxide = 0
let drain = 0
let clock = v(sample)
let supply = v(vdd)
foreach side xp xn
  if $side eq xp
    let vin = v(inp)
    let vout = v(outp)
  else
    let vin = v(inn)
    let vout = v(outn)
  end
  let gate = v($side.gate)
  let boost = v($side.boost)
  let bottom = v($side.bottom)
  let topg = v($side.topg)
  let mid = v($side.mid)
  let b1 = v($side.sample_b1)
  let delayed = v($side.sample_d)
  let b3 = v($side.sample_b3)

  * gate to channel ends, every device
  let oxide = worst(oxide, vecmax(abs(clock - b1)))
  let oxide = worst(oxide, vecmax(abs(clock - supply)))
  let oxide = worst(oxide, vecmax(abs(clock)))
  let oxide = worst(oxide, vecmax(abs(b1 - delayed)))
  let oxide = worst(oxide, vecmax(abs(b1 - supply)))
  let oxide = worst(oxide, vecmax(abs(b1)))
  let oxide = worst(oxide, vecmax(abs(delayed - b3)))
  let oxide = worst(oxide, vecmax(abs(delayed - supply)))
  let oxide = worst(oxide, vecmax(abs(delayed)))
  let oxide = worst(oxide, vecmax(abs(gate - boost)))
  let oxide = worst(oxide, vecmax(abs(gate - supply)))
  let oxide = worst(oxide, vecmax(abs(b1 - bottom)))
  let oxide = worst(oxide, vecmax(abs(topg - gate)))
  let oxide = worst(oxide, vecmax(abs(topg - boost)))
  let oxide = worst(oxide, vecmax(abs(delayed - topg)))
  let oxide = worst(oxide, vecmax(abs(delayed - bottom)))
  let oxide = worst(oxide, vecmax(abs(gate - topg)))
  let oxide = worst(oxide, vecmax(abs(gate - bottom)))
  let oxide = worst(oxide, vecmax(abs(gate - vin)))
  let oxide = worst(oxide, vecmax(abs(gate - vout)))
  let oxide = worst(oxide, vecmax(abs(supply - gate)))
  let oxide = worst(oxide, vecmax(abs(supply - mid)))
  let oxide = worst(oxide, vecmax(abs(b3 - mid)))
  let oxide = worst(oxide, vecmax(abs(b3)))

  * drain to source, every device
  let drain = worst(drain, vecmax(abs(b1)))
  let drain = worst(drain, vecmax(abs(supply - b1)))
  let drain = worst(drain, vecmax(abs(delayed)))
  let drain = worst(drain, vecmax(abs(supply - delayed)))
  let drain = worst(drain, vecmax(abs(b3)))
  let drain = worst(drain, vecmax(abs(supply - b3)))
  let drain = worst(drain, vecmax(abs(boost - supply)))
  let drain = worst(drain, vecmax(abs(bottom)))
  let drain = worst(drain, vecmax(abs(gate - boost)))
  let drain = worst(drain, vecmax(abs(topg - supply)))
  let drain = worst(drain, vecmax(abs(topg - bottom)))
  let drain = worst(drain, vecmax(abs(vin - bottom)))
  let drain = worst(drain, vecmax(abs(gate - mid)))
  let drain = worst(drain, vecmax(abs(mid)))
  let drain = worst(drain, vecmax(abs(vin - vout)))
end
echo "oxide_max_v = $&oxide"
echo "vds_max_v = $&drain"

* ------------------------------------------------------------------------------
* On-resistance in the ramp windows
* ------------------------------------------------------------------------------
* Inside each window the input ramps steadily, so the switch carries a known
* Csum current; the first 60 ns after the window opens are left out.

let window = time * 0
let k = 10
while k le 14
  let opens = k*period - tread - thigh + 60n
  let closes = k*period - tread - 10n
  let window = window + (time ge opens) * (time le closes)
  let k = k + 1
end
let ronp = window * abs(v(inp) - v(outp)) / (abs(i(vsensep)) + 1 - window)
let ronn = window * abs(v(inn) - v(outn)) / (abs(i(vsensen)) + 1 - window)
let ron = worst(vecmax(ronp), vecmax(ronn))
echo "ron_max_ohm = $&ron"

* ------------------------------------------------------------------------------
* Held differential samples for the distortion script
* ------------------------------------------------------------------------------

linearize v(outp) v(outn)
let held = v(outp) - v(outn)
echo "sample held_v" > sampler_held.txt
let k = 15
while k le 46
  let value = held[k]
  echo "$&k $&value" >> sampler_held.txt
  let k = k + 1
end
.endc

.end
