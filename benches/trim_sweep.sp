nagcalsar trim sweep: trip point of the comparator against trim code
* ==============================================================================
* trim_sweep.sp  trip point at 18 trim codes, for the datasheet
* ==============================================================================
* Outside CI (make datasheet). Codes 128, 255 and 0 are found first, each
* other code within 5 mV of the straight line through them.

.include benches/comparator_fixture.sp

.control
set noaskquit
setplot const
let tbis = 1n
let bad  = 0

let codes = vector(18)
let codes[0] = 128
let codes[1] = 255
let codes[2] = 0
let k = 3
let c = 16
while k < 18
  let codes[k] = c
  let k = k + 1
  let c = c + 16
  if c = 128
    let codes[k] = 127
    let k = k + 1
    let c = 144
  end
end
let trips = 0*vector(18)

let i = 0
while i < 18
  let c = codes[i]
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

  let lo = -40m
  let hi = 40m
  let nbis = 13
  if i = 1
    let lo = trips[0] + 20m
    let hi = trips[0] + 150m
  end
  if i = 2
    let lo = trips[0] - 150m
    let hi = trips[0] - 20m
  end
  if i > 2
    let guess = trips[0] + (c0 - 128)*(trips[1] - trips[0])/127
    if c0 < 128
      let guess = trips[0] + (c0 - 128)*(trips[0] - trips[2])/128
    end
    let lo = guess - 5m
    let hi = guess + 5m
    let nbis = 10
  end
  let lo0 = lo
  let hi0 = hi
  let n = 0
  while n < nbis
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
      echo "error: code $&c0 stopped at $&tlast s"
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
    echo "error: code $&c0 ended on the low edge of its search"
    let bad = bad + 1
  end
  if hi = hi0
    echo "error: code $&c0 ended on the high edge of its search"
    let bad = bad + 1
  end
  let trips[i] = (lo + hi)/2
  let i = i + 1
end

if bad > 0
  echo "error: $&bad failed checks, no figures printed"
  quit 1
end
let i = 0
while i < 18
  let c0 = codes[i]
  let t = 1e3*trips[i]
  echo "trip_code_$&c0 = $&t"
  let i = i + 1
end
.endc

.end
