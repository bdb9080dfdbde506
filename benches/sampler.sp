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
* at k*period. Samples 3 to 9 alternate full-scale steps, 10 to 14 ramp the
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
.save v(xp.gate) v(xp.boost) v(xp.bottom) v(xp.topg) v(xp.mid) v(xp.discharge)
.save v(xp.sample_b1) v(xp.sample_d) v(xp.sample_b3) v(xp.sample_slow) v(xp.sample_slow_b)
.save v(xn.gate) v(xn.boost) v(xn.bottom) v(xn.topg) v(xn.mid) v(xn.discharge)
.save v(xn.sample_b1) v(xn.sample_d) v(xn.sample_b3) v(xn.sample_slow) v(xn.sample_slow_b)

.control
echo > sampler_held.txt
tran $&period $&tstop 0 1n

* ------------------------------------------------------------------------------
* Oxide and drain-source stress over the whole run
* ------------------------------------------------------------------------------
* Every MOS of one sampler is listed as drain, gate, source and bulk. The three
* NMOS devices on the boosted gate have an inverted channel whenever the gate
* is above VDD, so their oxide sees the gate to channel voltage, which is
* bounded by gate to drain and gate to source. Their gate to bulk counts only
* while the gate is less than 0.45 V above the lower channel terminal. A vector
* that is missing leaves the tally short, and then no figure is printed.

set plain = ( sample_b1 sample vss vss   sample_b1 sample vdd vdd
+ sample_d sample_b1 vss vss   sample_d sample_b1 vdd vdd
+ sample_b3 sample_d vss vss   sample_b3 sample_d vdd vdd
+ sample_slow sample_b3 vss vss   sample_slow sample_b3 vdd vdd
+ sample_slow_b sample_slow vss vss   sample_slow_b sample_slow vdd vdd
+ boost gate vdd boost   bottom sample_b1 vss vss   bottom sample_slow_b vss vss
+ gate topg boost boost   topg sample_d vdd vdd   topg sample_d bottom vss
+ gate vdd mid vss   mid sample_b3 discharge vss   discharge sample_b1 vss vss )
set boosted = ( vin gate vout vss   vin gate bottom vss   topg gate bottom vss )
set nodes = ( gate boost bottom topg mid discharge sample_b1 sample_d sample_b3 sample_slow sample_slow_b )
set sides = ( xp inp outp   xn inn outn )
let devices = 22

define worst(a, b) (a + b + abs(a - b))/2
define least(a, b) (a + b - abs(a - b))/2
let oxide = 0
let drain = 0
let tally = 0
let n_vss = 0*time
let n_vdd = v(vdd)
let n_sample = v(sample)

let j = 1
while j le $#sides
  set side = $sides[$&j]
  let j = j + 1
  unlet n_vin n_vout
  let n_vin = v($sides[$&j])
  let j = j + 1
  let n_vout = v($sides[$&j])
  let j = j + 1
  let tally = tally + 1 + 0*length(n_vin)*length(n_vout)*length(n_vdd)*length(n_sample)
  foreach node $nodes
    unlet n_$node
    let n_$node = v({$side}.$node)
    let tally = tally + 1 + 0*length(n_$node)
  end

  let k = 1
  while k le $#plain
    set drain_node = $plain[$&k]
    let k = k + 1
    set gate_node = $plain[$&k]
    let k = k + 1
    set source_node = $plain[$&k]
    let k = k + 1
    set bulk_node = $plain[$&k]
    let k = k + 1
    unlet gd gs gb ds
    let gd = vecmax(abs(n_$gate_node - n_$drain_node))
    let gs = vecmax(abs(n_$gate_node - n_$source_node))
    let gb = vecmax(abs(n_$gate_node - n_$bulk_node))
    let ds = vecmax(abs(n_$drain_node - n_$source_node))
    let oxide = worst(oxide, worst(gd, worst(gs, gb)))
    let drain = worst(drain, ds)
    let tally = tally + 1 + 0*(gd + gs + gb + ds)
  end

  let k = 1
  while k le $#boosted
    set drain_node = $boosted[$&k]
    let k = k + 1
    set gate_node = $boosted[$&k]
    let k = k + 1
    set source_node = $boosted[$&k]
    let k = k + 1
    set bulk_node = $boosted[$&k]
    let k = k + 1
    unlet gd gs gb ds
    let gd = vecmax(abs(n_$gate_node - n_$drain_node))
    let gs = vecmax(abs(n_$gate_node - n_$source_node))
    let overdrive = n_$gate_node - least(n_$drain_node, n_$source_node)
    let gb = vecmax(abs(n_$gate_node - n_$bulk_node) * (overdrive lt 0.45))
    let ds = vecmax(abs(n_$drain_node - n_$source_node))
    let oxide = worst(oxide, worst(gd, worst(gs, gb)))
    let drain = worst(drain, ds)
    let tally = tally + 1 + 0*(gd + gs + gb + ds)
  end
end

let expected = $#sides/3*(1 + $#nodes + devices)
let listed = $#plain/4 + $#boosted/4
if tally eq expected and listed eq devices
  echo "oxide_max_v = $&oxide"
  echo "vds_max_v = $&drain"
else
  echo "error: stress tally $&tally of $&expected, $&listed devices listed"
end

* ------------------------------------------------------------------------------
* On-resistance in the ramp windows
* ------------------------------------------------------------------------------
* Inside each window the input ramps steadily, so the switch carries a known
* Csum current. The first 60 ns after the window opens are left out. A window
* without points or without current prints no figure.

let window = 0*time
let k = 10
while k le 14
  let opens = k*period - tread - thigh + 60n
  let closes = k*period - tread - 10n
  let window = window + (time ge opens) * (time le closes)
  let k = k + 1
end
unlet ron
let ronp = window * abs(v(inp) - v(outp)) / (abs(i(vsensep)) + 1 - window)
let ronn = window * abs(v(inn) - v(outn)) / (abs(i(vsensen)) + 1 - window)
let ron = worst(vecmax(ronp), vecmax(ronn))
let points = mean(window)*length(window)
let current = least(vecmin(abs(i(vsensep)) + 1 - window), vecmin(abs(i(vsensen)) + 1 - window))
if points gt 500 and current gt 5e-6 and length(ron) eq 1
  echo "ron_max_ohm = $&ron"
else
  echo "error: ramp windows hold $&points points and $&current A"
end

* ------------------------------------------------------------------------------
* Held differential samples for the distortion script
* ------------------------------------------------------------------------------
* After linearize, point k lies at k*period, 30 ns into the hold of sample k.
* The record is emptied before the run, so a failed run leaves no old record.

linearize v(outp) v(outn)
let held = v(outp) - v(outn)
let slip = abs(time[46] - 46*period)
if slip lt 1e-12
  echo "sample held_v" > sampler_held.txt
  let k = 15
  while k le 46
    let value = held[k]
    echo "$&k $&value" >> sampler_held.txt
    let k = k + 1
  end
else
  echo "error: linearized time is off by $&slip s"
end
.endc

.end
