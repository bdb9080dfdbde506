* ==============================================================================
* comparator.sp  trip points and integration time for the model
* ==============================================================================
* Follows the comparator fixture in the deck that model/parameters.py writes.

.save v(xcmp.outa) v(xcmp.outb)

.control
set noaskquit
setplot const
let tbis = 1n

* ---- rows --------------------------------------------------------------------
* Each row: trim code, CAL, supply, and a bracket about the trip of row 0.
* Rows 5 and 6 take the supply's ends, as the ripple does.
let nrow  = 7
let code  = 0*vector(nrow)
let cal   = 0*vector(nrow)
let vsup  = 0*vector(nrow)
let dlo   = 0*vector(nrow)
let dhi   = 0*vector(nrow)
let nbis  = 0*vector(nrow)
let trip  = 0*vector(nrow)
let width = 0*vector(nrow)
let bad   = 0

*   code    CAL     supply           bracket about row 0      steps
let code[0] = 128
let vsup[0] = vddnom
let dlo[0]  = -40m
let dhi[0]  = 40m
let nbis[0] = 13
let code[1] = 127
let vsup[1] = vddnom
let dlo[1]  = -3m
let dhi[1]  = 1m
let nbis[1] = 9
let code[2] = 255
let vsup[2] = vddnom
let dlo[2]  = 20m
let dhi[2]  = 150m
let nbis[2] = 13
let code[3] = 0
let vsup[3] = vddnom
let dlo[3]  = -150m
let dhi[3]  = -20m
let nbis[3] = 13
let code[4] = 128
let cal[4]  = 1
let vsup[4] = vddnom
let dlo[4]  = -2m
let dhi[4]  = 2m
let nbis[4] = 9
let code[5] = 128
let vsup[5] = vddlo
let dlo[5]  = -5m
let dhi[5]  = 5m
let nbis[5] = 10
let code[6] = 128
let vsup[6] = vddhi
let dlo[6]  = -5m
let dhi[6]  = 5m
let nbis[6] = 10

* ---- trip points by bisection ------------------------------------------------
let i = 0
while i < nrow
  let level = vsup[i]
  alter vsupply dc = $&level
  let c = code[i]
  let lev = floor(c/128)*level
  alter vt7 dc = $&lev
  let c = c - 128*floor(c/128)
  let lev = floor(c/64)*level
  alter vt6 dc = $&lev
  let c = c - 64*floor(c/64)
  let lev = floor(c/32)*level
  alter vt5 dc = $&lev
  let c = c - 32*floor(c/32)
  let lev = floor(c/16)*level
  alter vt4 dc = $&lev
  let c = c - 16*floor(c/16)
  let lev = floor(c/8)*level
  alter vt3 dc = $&lev
  let c = c - 8*floor(c/8)
  let lev = floor(c/4)*level
  alter vt2 dc = $&lev
  let c = c - 4*floor(c/4)
  let lev = floor(c/2)*level
  alter vt1 dc = $&lev
  let c = c - 2*floor(c/2)
  let lev = c*level
  alter vt0 dc = $&lev
  let lev = cal[i]*level
  alter vcal dc = $&lev
  let hv = 20m
  alter vh dc = $&hv

  let centre = 0
  if i > 0
    let centre = trip[0]
  end
  let lo = centre + dlo[i]
  let hi = centre + dhi[i]
  let lo0 = lo
  let hi0 = hi
  let n = 0
  while n < nbis[i]
    let mid = (lo + hi)/2
    alter vd dc = $&mid
    tran $&tbis $&tread
    let dv = v(dec)[length(v(dec)) - 1]
    let tl = time[length(time) - 1]
    set lp = $curplot
    setplot const
    let dl = {$lp}.dv
    let tlast = {$lp}.tl
    destroy $lp
    if tlast < tread - 1p
      echo "failure: row $&i stopped at $&tlast s"
      let bad = bad + 1
    end
    if dl > level/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if lo = lo0
    echo "failure: row $&i ended on the low edge of its search"
    let bad = bad + 1
  end
  if hi = hi0
    echo "failure: row $&i ended on the high edge of its search"
    let bad = bad + 1
  end
  let trip[i]  = (lo + hi)/2
  let width[i] = hi - lo
  let i = i + 1
end

* ---- integration time --------------------------------------------------------
* Half an LSB above the reset code's trip. The integration ends when the
* outputs' common mode has fallen 0.3 V from the supply, where the
* cross-coupled PMOS start to conduct and regeneration takes over.
alter vsupply dc = $&vddnom
alter vt7 dc = $&vddnom
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vcal dc = 0
let vin = trip[0] + lsb/2
alter vd dc = $&vin
let tend = tsecond + period/2
tran 0.05n $&tend
let common = (v(xcmp.outa) + v(xcmp.outb))/2
let vhalf = vddnom/2
let vlate = vddnom - 0.3
meas tran tstart when v(strobe_buf)=$&vhalf rise=2
meas tran tlate when common=$&vlate fall=2
set lp = $curplot
setplot const
let tint = {$lp}.tlate - {$lp}.tstart
destroy $lp
if tint < 0.1n
  echo "failure: no integration phase found"
  let bad = bad + 1
end

if bad > 0
  echo "failure: $&bad failed checks"
  quit 1
end

let k = 0
while k < nrow
  let t = trip[k]
  let w = width[k]
  echo "trip_$&k = $&t"
  echo "bracket_$&k = $&w"
  let k = k + 1
end
echo "integration = $&tint"
.endc
