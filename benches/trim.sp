Trim reach and step of the folding amplifier in both modes

.include "$ROOT/benches/folders_dc.inc"

.control
set num_threads=1
save v(clock) v(vin) v(op) v(on) v(p0) v(p92) v(nu) v(y4) v(y5) v(y12) v(y13) v(y20) v(y21) v(y28) v(y29) i(vdu) i(vrsa)
let failed = 0
let slope = 0
let xa = 0
let xb = 0
let da = 0
let db = 0
let iter = 0
let found = 0
let last = 0
let t = 0
let cross = vector(16)
let failedmode = 0
let xcross = vector(16)

* operating point, then wait for NU to hold still
* Two kinds of DC state. After a change of vin alone, two gear steps of 1 us settle
* the strings and folders, so such a state stops on v(clock) and sets no breakpoint,
* nor does a trim switch that only turns on. Any other control change is
* made on a breakpoint with another 1 ns later, so the steps start at 0.1 ns while
* the switches move. Taken in one long step, a trim switch that turns off failed
* Newton until the step was cut to 0.2 ns, about 300 iterations a code at ss_cold.
stop when time ge 1u
tran 1u 1 0 1u
let t = 1u
let last = length(time) - 1
let nuold = v(nu)[last]
let settled = 0
let waits = 0
while (settled = 0) and (waits < 10)
  let t = t + 1u
  delete all
  stop when time ge $&t
  resume
  let last = length(time) - 1
  if abs(v(nu)[last] - nuold) < 30u
    let settled = 1
  end
  let nuold = v(nu)[last]
  let waits = waits + 1
end
if settled = 0
  echo "bias lines still moving after the operating point"
  let failed = failed + 1
end

foreach fast 1 0

* slow mode, after the bias lines settle
  if $fast = 0
    let t = time[length(time) - 1] + 10n
    delete all
    stop when time ge $&t
    resume
    alter vspeed dc = 0
    let t = t + 1n
    delete all
    stop when time ge $&t
    resume
    let t = t + 19n
    delete all
    stop when time ge $&t
    resume
    let t = t + 1u
    delete all
    stop when time ge $&t
    resume
    let settled = 0
    let waits = 0
    while (settled = 0) and (waits < 10)
      let t = time[length(time) - 1] + 1.5u
      delete all
      stop when v(clock) > $&t
      resume
      let last = length(time) - 1
      if abs(v(nu)[last] - nuold) < 30u
        let settled = 1
      end
      let nuold = v(nu)[last]
      let waits = waits + 1
    end
    if settled = 0
      echo "bias lines still moving after SPEED fell"
      let failed = failed + 1
    end
  end

* gain from the held difference to OP - ON, string step, I_u and R_s in this mode
  alter vin dc = 0
  let t = time[length(time) - 1] + 1.5u
  delete all
  stop when v(clock) > $&t
  resume
  let last = length(time) - 1
  let opon0 = v(op)[last] - v(on)[last]
  alter vin dc = 0.2
  let t = time[length(time) - 1] + 1.5u
  delete all
  stop when v(clock) > $&t
  resume
  let last = length(time) - 1
  let gain = (v(op)[last] - v(on)[last] - opon0)/0.2
  let s = (v(p0)[last] - v(p92)[last])/92
  let ratio = 12.5m/(2*s)
  let iurs = abs(i(vdu)[last])/16*10m/abs(i(vrsa)[last])
  let reach = 1
  let stepmax = 0
  let halfspan = 0

* one trimmed pair of each folder, one in each position
  foreach n 0 5 10 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let target = (8*$n - 60)*s
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    let xtap = (target - opon0)/gain
    let old = 8
    let code = 0
    while code < 17
      let new = code
      if code = 16
        let new = 8
      end

* a bit that turns off goes in on a breakpoint
      let off = 0
      let b = 8
      while b > 0.75
        if floor(old/b) - 2*floor(old/(2*b)) > floor(new/b) - 2*floor(new/(2*b))
          let off = 1
        end
        let b = b/2
      end
      if off = 1
        let t = time[length(time) - 1] + 10n
        delete all
        stop when time ge $&t
        resume
      end
let bit = vh*(floor(new/8) - 2*floor(new/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(new/4) - 2*floor(new/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(new/2) - 2*floor(new/4))
alter v1c$n dc = $&bit
let bit = vh*(new - 2*floor(new/2))
alter v0c$n dc = $&bit
      if off = 1
        let t = t + 1n
        delete all
        stop when time ge $&t
        resume
      end
      let old = new
      if code = 16
        let t = time[length(time) - 1] + 1u
        delete all
        stop when time ge $&t
        resume
      end

      if code < 16
        let xb = xtap - 10m/gain
        if code > 0
          let xb = xcross[code - 1] + 2m/gain
        end
        if code > 1
          let xb = 2*xcross[code - 1] - xcross[code - 2]
        end

* secant search on vin, two points 2 mV apart to start the first pair
        let iter = 0
        let found = 0
        while iter < 8
          alter vin dc = $&xb
          if (iter = 0) and (off = 1)
            let t = time[length(time) - 1] + 1u
            delete all
            stop when time ge $&t
          else
            let t = time[length(time) - 1] + 1.5u
            delete all
            stop when v(clock) > $&t
          end
          resume
          let last = length(time) - 1
          let db = sg*(v(y$yp)[last] - v(y$yn)[last])
          if iter > 0
            if xb <> xa
              let slope = (db - da)/(xb - xa)
            end
          end
          let xa = xb
          let da = db
          if slope > 0.05
            let xb = xa - da/slope
            if abs(xb - xa) < 100u
              let found = 1
              let iter = 8
            end
          else
            let xb = xa + 2m
          end
          if xb > xtap + 100m
            let xb = xtap + 100m
          end
          if xb < xtap - 100m
            let xb = xtap - 100m
          end
          let iter = iter + 1
        end
        if found = 0
          let failed = failed + 1
          echo "fast $fast: crossing $n not found at code $&code"
        end
        let xcross[code] = xb
        let cross[code] = v(op)[last] - v(on)[last] + gain*(xb - xa)
      end
      let code = code + 1
    end

    let vmid = (cross[7] + cross[8])/2
    let up = cross[15] - vmid
    let down = vmid - cross[0]
    if up < reach
      let reach = up
    end
    if down < reach
      let reach = down
    end
    let halfspan = halfspan + (cross[15] - cross[0])/8
    let c = 0
    while c < 15
      let shift = abs(cross[c + 1] - cross[c])
      if shift > stepmax
        let stepmax = shift
      end
      let c = c + 1
    end
    let pu = 1e3*ratio*up
    let pd = 1e3*ratio*down
    let pm = 1e3*ratio*(vmid - target)
    let ep = 1 - 15*iurs/(cross[15] - cross[0])
    echo "crossing $n, fast $fast: up $&pu mV, down $&pd mV, vmid - boundary $&pm mV, eta $&ep"
  end

* eta against the mean half span of the four pairs (7.5 steps each), at the pairs' input
  let r = 1e3*ratio*reach
  let st = 1e3*ratio*stepmax
  let sm = 1e3*s
  let eta = 1 - 7.5*iurs/halfspan
  let iursmv = 1e3*iurs
  echo "fast $fast: I_u R_s $&iursmv mV, held difference to OP - ON gain $&gain"
  let lost = failed - failedmode
  if lost > 0
    echo "fast $fast: crossings not found: $&lost"
    let r = 0
    let st = 99
    let eta = 99
  end
  let failedmode = failed
  if $fast = 1
    let rangefast = r
    let stepfast = st
    echo "string_step_fast_mv = $&sm"
    echo "range_fast_mv = $&r"
    echo "step_fast_mv = $&st"
    echo "eta_fast = $&eta"
  else
    echo "string_step_slow_mv = $&sm"
    echo "range_slow_mv = $&r"
    echo "step_slow_mv = $&st"
    echo "eta_slow = $&eta"
  end
end

* worse mode; a crossing that was not found spoils the figures of its mode
let range = rangefast
if r < range
  let range = r
end
let worst = stepfast
if st > worst
  let worst = st
end
echo "range_mv = $&range"
echo "step_mv = $&worst"
.endc

.end
