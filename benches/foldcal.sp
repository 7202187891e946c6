Trim search on the folding amplifiers, residual and pre-trim spread

.include "$ROOT/benches/folders_dc.inc"

.control
set num_threads=1
save v(clock) v(vin) v(op) v(on) v(p0) v(p92) v(nu) v(y4) v(y5) v(y12) v(y13) v(y20) v(y21) v(y28) v(y29)
let failed = vector(3)*0
let slope = 0
let xa = 0
let xb = 0
let da = 0
let db = 0
let dd = 0
let iter = 0
let found = 0
let last = 0
let t = 0
let ta = 0
let off = 0
let codes = vector(16)*0 + 8
let slopes = vector(16)
let mids = vector(16)
let trimmed = vector(16)
let slow = vector(16)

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
let last = length(time) - 1
let s = (v(p0)[last] - v(p92)[last])/92
let ratio = 12.5m/(2*s)

* Pre-trim crossings with DEC high: code 1000 then sits exactly at balance, which is
* Vmid = (V7 + V8)/2 without two more code changes a crossing.
* A control line that turns a switch off fails Newton even at 16 ns steps, and each
* failed step costs 100 iterations. Such a change is made on a breakpoint, and the
* next breakpoint 10 ns on holds the steps to about 1 ns while the switches move.
delete all
let ta = time[last] + 0.5u
stop when time ge $&ta
resume
alter vdec dc = $&vh
delete all
let ta = ta + 10n
stop when time ge $&ta
resume

* 0: pre-trim, 1: trimmed, 2: trimmed in slow mode
foreach phase 0 1 2

  if $phase = 1

* four decisions a crossing, MSB first, input at the crossing's boundary
* DEC stays high through the whole search instead of dropping between crossings,
* which a DC bench cannot tell apart.
    foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let f = $n - 4*floor($n/4)
      let j = floor($n/4)
      let sg = 1 - 2*(j - 2*floor(j/2))
      let k = 2 + 4*$n
      let yi = 4 + 8*f
      set yp = "$&yi"
      let yi = 5 + 8*f
      set yn = "$&yi"
      let last = length(time) - 1
      let xb = (2*k - 64)*s + v(vin)[last] - v(op)[last] + v(on)[last]
      alter vin dc = $&xb
      let old = 8
      let code = 8
      let weight = 8
      let decision = 0

* the fifth pass only sets the final code
      while decision < 5
        let off = 0
        if code <> old

* a bit that turns off goes in on a breakpoint, as DEC above
          let b = 8
          while b > 0.75
            if floor(old/b) - 2*floor(old/(2*b)) > floor(code/b) - 2*floor(code/(2*b))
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
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(code - 2*floor(code/2))
alter v0c$n dc = $&bit
          if off = 1
            delete all
            let ta = ta + 10n
            stop when time ge $&ta
            resume
          end
          let old = code
        end
        if decision < 4
          delete all
          let t = time[length(time) - 1] + 1.5u
          stop when v(clock) > $&t
          resume
          let last = length(time) - 1
          let dd = sg*(v(y$yp)[last] - v(y$yn)[last])
* a positive output at the boundary puts the crossing below it, so the bit stays set
          if dd < 0
            let code = code - weight
          end
          let weight = weight/2
          if weight > 0.75
            let code = code + weight
          end
        end
        let decision = decision + 1
      end
      let codes[$n] = code
    end

    delete all
    let ta = time[length(time) - 1] + 0.5u
    stop when time ge $&ta
    resume
    alter vdec dc = 0
    delete all
    let ta = ta + 10n
    stop when time ge $&ta
    resume
  end

  if $phase = 2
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

* every crossing, by a secant search on vin from its boundary
  let last = length(time) - 1
  let sphase = (v(p0)[last] - v(p92)[last])/92
  let slope = 0
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let k = 2 + 4*$n
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    let last = length(time) - 1
    let xb = (2*k - 64)*sphase + v(vin)[last] - v(op)[last] + v(on)[last]
    let start = xb
    if $phase = 1
      let slope = slopes[$n]
    end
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

* keep within 100 mV of the boundary, short of the neighbouring pairs 153 mV away
      if xb > start + 100m
        let xb = start + 100m
      end
      if xb < start - 100m
        let xb = start - 100m
      end
      let iter = iter + 1
    end
    if found = 0
      let failed[$phase] = failed[$phase] + 1
      echo "pass $phase: crossing $n not found"
    end
    let err = xb - xa + v(op)[last] - v(on)[last] - (2*k - 64)*sphase
    if $phase = 0
      let mids[$n] = err
      let slopes[$n] = slope
    end
    if $phase = 1
      let trimmed[$n] = err
    end
    if $phase = 2
      let slow[$n] = err
    end
  end
end

* figures, converter-input mV
let fastratio = ratio
let slowratio = 12.5m/(2*sphase)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = codes[$n]
  let e0 = 1e3*fastratio*mids[$n]
  let e1 = 1e3*fastratio*trimmed[$n]
  let e2 = 1e3*slowratio*slow[$n]
  echo "crossing $n: code $&c, pre-trim $&e0 mV, trimmed $&e1 mV, slow $&e2 mV"
end
let residual = 1e3*fastratio*vecmax(abs(trimmed))
let residualslow = 1e3*slowratio*vecmax(abs(slow))
let pretrim = 1e3*fastratio*vecmax(abs(mids))

* a crossing that was not found spoils the figure of its pass
if failed[0] > 0
  let pretrim = 99
end
if failed[1] > 0
  let residual = 99
end
if failed[2] > 0
  let residualslow = 99
end
let missing = failed[0] + failed[1] + failed[2]
if missing > 0
  echo "crossings not found: $&missing"
end
echo "residual_mv = $&residual"
echo "residual_slow_mv = $&residualslow"
echo "pretrim_mv = $&pretrim"
.endc

.end
