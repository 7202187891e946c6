Trim reach and step of the folding amplifier in both modes

.include "$ROOT/benches/folders_dc.inc"

.control
set num_threads=1
save v(clock) v(vin) v(op) v(on) v(p0) v(p92) v(nu) v(y4) v(y5) v(y12) v(y13) v(y20) v(y21) v(y28) v(y29)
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
let ta = 0
let off = 0
let cross = vector(16)

* start from rest and wait for the bias loop
* The wait is capped at 40 steps of 1.5 us: with mismatch at ss_cold NU can keep
* creeping by more than 30 uV a step, and an open wait cost minutes a sample.
stop when v(clock) > 8u
tran 1u 1 0 1u uic
let nuold = 0
let settled = 0
let waits = 0
while (settled = 0) and (waits < 40)
  let last = length(time) - 1
  if abs(v(nu)[last] - nuold) < 30u
    let settled = 1
  end
  let nuold = v(nu)[last]
  let waits = waits + 1
  delete all
  let t = time[last] + 1.5u
  stop when v(clock) > $&t
  resume
end

foreach fast 1 0

* slow mode, switched on a breakpoint like a trim bit that turns off
  if $fast = 0
    delete all
    let ta = time[length(time) - 1] + 0.5u
    stop when time ge $&ta
    resume
    alter vspeed dc = 0
    delete all
    let ta = ta + 10n
    stop when time ge $&ta
    resume
    let settled = 0
    let waits = 0
    while (settled = 0) and (waits < 40)
      delete all
      let t = time[length(time) - 1] + 1.5u
      stop when v(clock) > $&t
      resume
      let last = length(time) - 1
      if abs(v(nu)[last] - nuold) < 30u
        let settled = 1
      end
      let nuold = v(nu)[last]
      let waits = waits + 1
    end
  end
  let last = length(time) - 1
  let s = (v(p0)[last] - v(p92)[last])/92
  let ratio = 12.5m/(2*s)
  let reach = 1
  let stepmax = 0
  let failedmode = failed

* one trimmed pair of each folder, one in each position
  foreach n 0 5 10 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let k = 2 + 4*$n
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    let last = length(time) - 1
    let boundary = (2*k - 64)*s
    let offset = v(vin)[last] - v(op)[last] + v(on)[last]
    let slope = 0
    let old = 8
    let code = 0
    while code < 17
      let new = code
      if code = 16
        let new = 8
      end

* A trim bit that turns off fails Newton even at 16 ns steps, and each failed step
* costs 100 iterations. Such a change is made on a breakpoint, and the next breakpoint
* 10 ns on holds the steps to about 1 ns while the switches move.
      let off = 0
      let b = 8
      while b > 0.75
        if floor(old/b) - 2*floor(old/(2*b)) > floor(new/b) - 2*floor(new/(2*b))
          let off = 1
        end
        let b = b/2
      end
      if off = 1
        delete all
        let ta = time[length(time) - 1] + 0.5u
        stop when time ge $&ta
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
        delete all
        let ta = ta + 10n
        stop when time ge $&ta
        resume
      end
      let old = new

      if code < 16
        let xb = boundary + offset - 10m
        if code > 0
          let xb = cross[code - 1] + offset + 2m
        end
        if code > 1
          let xb = 2*cross[code - 1] - cross[code - 2] + offset
        end

* secant search on vin, two points 2 mV apart to start a pair
        let iter = 0
        let found = 0
        while iter < 8
          alter vin dc = $&xb
          delete all
          let t = time[length(time) - 1] + 1.5u
          stop when v(clock) > $&t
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
          if xb > boundary + offset + 100m
            let xb = boundary + offset + 100m
          end
          if xb < boundary + offset - 100m
            let xb = boundary + offset - 100m
          end
          let iter = iter + 1
        end
        if found = 0
          let failed = failed + 1
          echo "fast $fast: crossing $n not found at code $&code"
        end
        let offset = xa - v(op)[last] + v(on)[last]
        let cross[code] = xb - offset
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
    let pm = 1e3*ratio*(vmid - boundary)
    echo "crossing $n, fast $fast: up $&pu mV, down $&pd mV, vmid - boundary $&pm mV"
  end

  let r = 1e3*ratio*reach
  let st = 1e3*ratio*stepmax
  let sm = 1e3*s
  let lost = failed - failedmode
  if lost > 0
    echo "fast $fast: crossings not found: $&lost"
    let r = 0
    let st = 99
  end
  if $fast = 1
    let rangefast = r
    let stepfast = st
    echo "string_step_fast_mv = $&sm"
    echo "range_fast_mv = $&r"
    echo "step_fast_mv = $&st"
  else
    echo "string_step_slow_mv = $&sm"
    echo "range_slow_mv = $&r"
    echo "step_slow_mv = $&st"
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
