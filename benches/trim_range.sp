nagcalsar trim range bench: trip points at the reset code and both ends
* ==============================================================================
* trim_range.sp  trim range of the drawn comparator by bisection
* ==============================================================================
* The drawn comparator's own configuration judges only the trim range, on
* Magic's whole netlist, which runs about five times slower than the merged
* one. This deck takes the three trips of the comparator bench that the range
* needs (codes 128, 255 and 0), each to a bracket of about 1.5 mV, and fails
* as that bench does when a bracket is wider than a tenth of the limit, a
* trip ends on an edge of its search or a transient stops early.

.include benches/comparator_fixture.sp

.control
set noaskquit
setplot const

* ---- rows --------------------------------------------------------------------
* 0: code 128, -40 to +40 mV; 1: code 255, 0 to 400 mV above row 0; 2: code 0,
* 30 mV either side of row 1 mirrored about row 0
let span_trim = 4.5m
let tbis      = 1n
let bad       = 0
let ntrip     = 3
let code  = vector(ntrip)
let dlo   = vector(ntrip)
let dhi   = vector(ntrip)
let nbis  = vector(ntrip)
let trip  = 0*vector(ntrip)
let width = 0*vector(ntrip)
let code[0] = 128
let dlo[0]  = -40m
let dhi[0]  = 40m
let nbis[0] = 6
let code[1] = 255
let dlo[1]  = 0
let dhi[1]  = 400m
let nbis[1] = 8
let code[2] = 0
let dlo[2]  = -30m
let dhi[2]  = 30m
let nbis[2] = 6

alter vh dc = 20m

* ---- trip points by bisection ------------------------------------------------
let i = 0
while i < ntrip
  let c = code[i]
  let c0 = c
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

  let centre = 0
  if i = 1
    let centre = trip[0]
  end
  if i = 2
    let centre = 2*trip[0] - trip[1]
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
      echo "error: row $&i stopped at $&tlast s"
      let bad = bad + 1
    end
    if dl > vddnom/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end

  if lo = lo0
    echo "error: row $&i ended on the low edge of its search"
    let bad = bad + 1
  end
  if hi = hi0
    echo "error: row $&i ended on the high edge of its search"
    let bad = bad + 1
  end
  let trip[i]  = (lo + hi)/2
  let width[i] = hi - lo
  let tmv = 1e3*trip[i]
  let wuv = 1e6*width[i]
  echo "row $&i at code $&c0: trip $&tmv mV, bracket $&wuv uV"
  let i = i + 1
end

* ---- figures -----------------------------------------------------------------
let tpos   = 1e3*(trip[1] - trip[0])
let tneg   = 1e3*(trip[2] - trip[0])
let trange = abs(tpos)
if abs(tneg) < trange
  let trange = abs(tneg)
end
let brange = width[0] + width[1]
if width[0] + width[2] > brange
  let brange = width[0] + width[2]
end
if brange > span_trim
  echo "error: trim range bracket $&brange V, wider than $&span_trim V"
  let bad = bad + 1
end

if bad > 0
  echo "error: $&bad failed checks, no figures printed"
  quit 1
end

let bmv = 1e3*brange
echo "bracket of trim_pos_mv, trim_neg_mv and trim_range_mv: $&bmv mV"
echo "trim_pos_mv = $&tpos"
echo "trim_neg_mv = $&tneg"
echo "trim_range_mv = $&trange"
.endc

.end
