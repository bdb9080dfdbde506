nagcalsar comparator bench: offset, trim range and steps, decision time, hold
* ==============================================================================
* comparator.sp  trip points of the comparator by bisection
* ==============================================================================
* The fixture (benches/comparator_fixture.sp) puts the comparator and the
* shorting network on Csum per side. The trip point at one condition is found
* by bisection on the second of two strobes, the first setting the history; a
* run keeps its mismatch sample across the transients.
*
* Prints (mV unless stated):
*   offset_mv     trip point at the reset code 128, mean of both histories
*   history_mv    trip after a one less trip after a zero, code 128
*   trim_pos_mv   trip at code 255 less trip at code 128
*   trim_neg_mv   trip at code 0 less trip at code 128
*   step_max_mv   largest of the steps 0-1, 127-128 and 254-255: the ends,
*                 where the coupling capacitor's series law makes the steps
*                 largest, and the major carry
*   step_min_mv   smallest of them; step_ratio = step_max_mv / step_min_mv
*   decision_ns   strobe edge to DEC, half an LSB either side of the trip
*   hold_errors   decisions (a one and a zero) not held within 10 % of the
*                 rail through the whole following low half-cycle

.include benches/comparator_fixture.sp

.control
set noaskquit
setplot const

* ---- trip points by bisection ------------------------------------------------
* Each row: trim code, history sign, CAL, and a bracket [lo, hi] around the
* trip of another row (ref >= 0) or a fixed one (ref = -1). Each bisection
* step is one two-strobe transient; the resolution is the span over 2^steps.
* Row 0 is the reset code after a one, row 1 after a zero; rows 2 and 3 the
* ends of the range; rows 4 to 6 the neighbours that give the middle and end
* steps (127-128, 254-255, 0-1).
let ntrip = 7
let code  = 0*vector(ntrip)
let hist  = 0*vector(ntrip)
let ref   = 0*vector(ntrip)
let dlo   = 0*vector(ntrip)
let dhi   = 0*vector(ntrip)
let nbis  = 0*vector(ntrip)
let trip  = 0*vector(ntrip)
*   reset code, after a one: -150 mV to +150 mV in 14 steps, 18 uV
let code[0] = 128
let hist[0] = 1
let ref[0]  = -1
let dlo[0]  = -150m
let dhi[0]  = 150m
let nbis[0] = 14
*   reset code, after a zero: 2 mV either side of row 0 in 9 steps, 8 uV
let code[1] = 128
let hist[1] = -1
let ref[1]  = 0
let dlo[1]  = -2m
let dhi[1]  = 2m
let nbis[1] = 9
*   code 255: row 0 less 10 mV to row 0 plus 190 mV in 14 steps, 12 uV
let code[2] = 255
let hist[2] = 1
let ref[2]  = 0
let dlo[2]  = -10m
let dhi[2]  = 190m
let nbis[2] = 14
*   code 0: the mirror of row 2
let code[3] = 0
let hist[3] = 1
let ref[3]  = 0
let dlo[3]  = -190m
let dhi[3]  = 10m
let nbis[3] = 14
*   codes 127, 254 and 1: 3 mV either side of their neighbour in 10 steps, 6 uV
let code[4] = 127
let hist[4] = 1
let ref[4]  = 0
let code[5] = 254
let hist[5] = 1
let ref[5]  = 2
let code[6] = 1
let hist[6] = 1
let ref[6]  = 3
let i = 4
while i < 7
  let dlo[i]  = -3m
  let dhi[i]  = 3m
  let nbis[i] = 10
  let i = i + 1
end

let i = 0
while i < ntrip
  let c = code[i]
  let lev = floor(c/128)*vddnom
  alter vt7 dc = $&lev
  let c = c - 128*floor(c/128)
  let lev = floor(c/64)*vddnom
  alter vt6 dc = $&lev
  let c = c - 64*floor(c/64)
  let lev = floor(c/32)*vddnom
  alter vt5 dc = $&lev
  let c = c - 32*floor(c/32)
  let lev = floor(c/16)*vddnom
  alter vt4 dc = $&lev
  let c = c - 16*floor(c/16)
  let lev = floor(c/8)*vddnom
  alter vt3 dc = $&lev
  let c = c - 8*floor(c/8)
  let lev = floor(c/4)*vddnom
  alter vt2 dc = $&lev
  let c = c - 4*floor(c/4)
  let lev = floor(c/2)*vddnom
  alter vt1 dc = $&lev
  let c = c - 2*floor(c/2)
  let lev = c*vddnom
  alter vt0 dc = $&lev
  let hv = 20m*hist[i]
  alter vh dc = $&hv
  let centre = 0
  let r = ref[i]
  if r >= 0
    let centre = trip[r]
  end
  let lo = centre + dlo[i]
  let hi = centre + dhi[i]
  let n = 0
  while n < nbis[i]
    let mid = (lo + hi)/2
    alter vd dc = $&mid
    tran 0.5n $&tread
    let dv = v(dec)[length(v(dec)) - 1]
    set lp = $curplot
    setplot const
    let dl = {$lp}.dv
    destroy $lp
    if dl > vddnom/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let trip[i] = (lo + hi)/2
  let i = i + 1
end

* ---- figures -----------------------------------------------------------------
let offset = 1e3*(trip[0] + trip[1])/2
let histmv = 1e3*(trip[0] - trip[1])
let tpos = 1e3*(trip[2] - trip[0])
let tneg = 1e3*(trip[3] - trip[0])
let steps = vector(3)
let steps[0] = 1e3*abs(trip[0] - trip[4])
let steps[1] = 1e3*abs(trip[2] - trip[5])
let steps[2] = 1e3*abs(trip[6] - trip[3])
let smax = vecmax(steps)
let smin = vecmin(steps)
let sratio = smax/smin

* ---- decision time and hold, at the reset code -------------------------------
* A 0-to-1 and a 1-to-0 decision, half an LSB either side of the trip, each
* followed by the whole low half-cycle, through which DEC must hold within 10 %
* of its rail (from 2 ns after the strobe's fall to the next rise).
alter vt7 dc = $&vddnom
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let tdec = vector(2)
let holdbad = 0
let s = 0
while s < 2
  let sg = 1 - 2*s
  let vin = trip[0] + sg*lsb/2
  let hv = -sg*20m
  alter vd dc = $&vin
  alter vh dc = $&hv
  let tend = tsecond + period
  tran 0.05n $&tend
  set lp = $curplot
  let vhalf = vddnom/2
  let tfall = tsecond + period/2 + 2n
  meas tran tdecide trig v(strobe_buf) val=$&vhalf td=$&tsecond rise=1 targ v(dec) val=$&vhalf td=$&tsecond cross=1
  meas tran dmin min v(dec) from=$&tfall to=$&tend
  meas tran dmax max v(dec) from=$&tfall to=$&tend
  setplot const
  let tdec[s] = {$lp}.tdecide
  let dmn = {$lp}.dmin
  let dmx = {$lp}.dmax
  let ok = 0
  if s = 0
    if dmn > 0.9*vddnom
      let ok = 1
    end
  else
    if dmx < 0.1*vddnom
      let ok = 1
    end
  end
  let holdbad = holdbad + 1 - ok
  destroy $lp
  let s = s + 1
end
let tdmax = 1e9*vecmax(tdec)

echo "offset_mv = $&offset"
echo "history_mv = $&histmv"
echo "trim_pos_mv = $&tpos"
echo "trim_neg_mv = $&tneg"
echo "step_max_mv = $&smax"
echo "step_min_mv = $&smin"
echo "step_ratio = $&sratio"
echo "decision_ns = $&tdmax"
echo "hold_errors = $&holdbad"
.endc

.end
