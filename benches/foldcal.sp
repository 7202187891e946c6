Trim search on the folding amplifiers, residual and pre-trim spread

.include "$ROOT/benches/folders_dc.inc"

.control
set num_threads=1
save v(clock) v(vin) v(op) v(on) v(p0) v(p92) v(nu) v(y4) v(y5) v(y12) v(y13) v(y20) v(y21) v(y28) v(y29) i(vdu) i(vrsa)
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
let codes = vector(16)*0 + 8
let slopes = vector(16)
let mids = vector(16)
let trimmed = vector(16)
let slow = vector(16)
let vtap = vector(16)
let applied = vector(16)*0 + 8
let pending = 0
let atbreak = 0
let off = 0

* operating point, then wait for NU to hold still
* Two kinds of DC state. After a change of vin alone, two gear steps of 1 us settle
* the strings and folders, so such a state stops on v(clock) and sets no breakpoint,
* nor does a trim switch that only turns on. Any other control change is
* made on a breakpoint with another 1 ns later, so the steps start at 0.1 ns while
* the switches move. Taken in one long step, a trim switch that turns off failed
* Newton until the step was cut to 0.2 ns, about 300 iterations a decision at ss_cold.
* A trim change then ends on v(clock) 1.5 us later, because a stop at a fixed time
* sets a breakpoint and would start the next state on short steps again.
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
  let failed[0] = failed[0] + 1
end

* gain from the held difference to OP - ON, and the string step
let opon0 = v(op)[last] - v(on)[last]
alter vin dc = 0.2
let t = t + 1u
delete all
stop when time ge $&t
resume
let last = length(time) - 1
let gain = (v(op)[last] - v(on)[last] - opon0)/0.2
let s = (v(p0)[last] - v(p92)[last])/92
let ratio = 12.5m/(2*s)
let iu = abs(i(vdu)[last])/16
let rs = 10m/abs(i(vrsa)[last])

* Pre-trim crossings with DEC high: code 1000 then sits exactly at balance, which is
* Vmid = (V7 + V8)/2 without two more code changes a crossing.
alter vdec dc = $&vh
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

* 0: pre-trim, 1: trimmed, 2: trimmed in slow mode
foreach phase 0 1 2

  if $phase = 1
    let atbreak = 0

* split search, DEC high throughout
* First pass in crossing order: three decisions, four for crossings 12 to 15, which
* have no neighbour trimmed later. The first twelve keep their trial LSB set until the
* second pass makes their last decision.
    foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let f = $n - 4*floor($n/4)
      let j = floor($n/4)
      let sg = 1 - 2*(j - 2*floor(j/2))
      let target = (8*$n - 60)*s
      let yi = 4 + 8*f
      set yp = "$&yi"
      let yi = 5 + 8*f
      set yn = "$&yi"
      let decisions = 3
      if $n > 11
        let decisions = 4
      end
      let xv = vtap[$n]
      alter vin dc = $&xv
      let code = 8
      let weight = 8
      let decision = 0
      let retries = 0
      while decision < decisions
* a bit that turns off goes in on a breakpoint
        let off = 0
        let b = 8
        while b > 0.75
          if floor(applied[$n]/b) - 2*floor(applied[$n]/(2*b)) > floor(code/b) - 2*floor(code/(2*b))
            let off = 1
          end
          let b = b/2
        end
        if (off = 1) and (atbreak = 0)
          let t = time[length(time) - 1] + 10n
          delete all
          stop when time ge $&t
          resume
          let atbreak = 1
        end
        if off = 1
          let pending = 1
        end
        let applied[$n] = code
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(code - 2*floor(code/2))
alter v0c$n dc = $&bit
        if pending = 1
          let t = time[length(time) - 1] + 1n
          delete all
          stop when time ge $&t
          resume
          let t = t + 1.5u
          delete all
          stop when v(clock) > $&t
          resume
        else
          let t = time[length(time) - 1] + 1.5u
          delete all
          stop when v(clock) > $&t
          resume
        end
        let atbreak = 0
        let pending = 0
        let last = length(time) - 1

* the tap estimate from the pre-trim pass can be off by a few hundred microvolts, so
* the input is set again before a decision counts
        let miss = target - v(op)[last] + v(on)[last]
        if (abs(miss) > 30u) and (retries < 3)
          let xv = xv + miss/gain
          let vtap[$n] = xv
          alter vin dc = $&xv
          let retries = retries + 1
        else
          let dd = sg*(v(y$yp)[last] - v(y$yn)[last])
* a positive output at the boundary puts the crossing below it, so the bit stays set
          if dd < 0
            let code = code - weight
          end
          let weight = weight/2
          if weight > 0.75
            let code = code + weight
          end
          let decision = decision + 1
        end
      end

* the code as decided, with the trial LSB of the first twelve
      let off = 0
      let b = 8
      while b > 0.75
        if floor(applied[$n]/b) - 2*floor(applied[$n]/(2*b)) > floor(code/b) - 2*floor(code/(2*b))
          let off = 1
        end
        let b = b/2
      end
      if (off = 1) and (atbreak = 0)
        let t = time[length(time) - 1] + 10n
        delete all
        stop when time ge $&t
        resume
        let atbreak = 1
      end
      if off = 1
        let pending = 1
      end
      let applied[$n] = code
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(code - 2*floor(code/2))
alter v0c$n dc = $&bit
      let codes[$n] = code
    end

* second pass: the last decision for crossings 0 to 11, on their trial LSB
    foreach n 0 1 2 3 4 5 6 7 8 9 10 11
      let f = $n - 4*floor($n/4)
      let j = floor($n/4)
      let sg = 1 - 2*(j - 2*floor(j/2))
      let yi = 4 + 8*f
      set yp = "$&yi"
      let yi = 5 + 8*f
      set yn = "$&yi"
      let xv = vtap[$n]
      alter vin dc = $&xv
      if pending = 1
        let t = time[length(time) - 1] + 1n
        delete all
        stop when time ge $&t
        resume
        let t = t + 1.5u
        delete all
        stop when v(clock) > $&t
        resume
      else
        let t = time[length(time) - 1] + 1.5u
        delete all
        stop when v(clock) > $&t
        resume
      end
      let atbreak = 0
      let pending = 0
      let last = length(time) - 1
      let dd = sg*(v(y$yp)[last] - v(y$yn)[last])
      if dd < 0
        let code = codes[$n] - 1
        let codes[$n] = code
        if atbreak = 0
          let t = time[length(time) - 1] + 10n
          delete all
          stop when time ge $&t
          resume
          let atbreak = 1
        end
        let pending = 1
        let applied[$n] = code
        alter v0c$n dc = 0
      end
    end

    if atbreak = 0
      let t = time[length(time) - 1] + 10n
      delete all
      stop when time ge $&t
      resume
    end
    alter vdec dc = 0
    let t = time[length(time) - 1] + 1n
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
  end

* slow mode with the fast-mode codes, after the bias lines settle
  if $phase = 2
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
      let failed[2] = failed[2] + 1
    end
  end

* every crossing, by a secant search on vin from its boundary
  let last = length(time) - 1
  let sphase = (v(p0)[last] - v(p92)[last])/92
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let target = (8*$n - 60)*sphase
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    let last = length(time) - 1
    if $phase = 0
      let xb = v(vin)[last] + (target - v(op)[last] + v(on)[last])/gain
    else
      let xb = vtap[$n]
    end
* the slow pass takes its first step on its own previous crossing's slope
    if ($phase = 1) or ($n = 0)
      let slope = slopes[$n]
    end
    let start = xb
    let iter = 0
    let found = 0
    while iter < 8
      alter vin dc = $&xb
      let t = time[length(time) - 1] + 1.5u
      delete all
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

* keep within 100 mV of the boundary, short of the neighbouring pairs 150 mV away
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
    let err = v(op)[last] - v(on)[last] + gain*(xb - xa) - target
    if $phase = 0
      let mids[$n] = err
      let slopes[$n] = slope
      let vtap[$n] = xa - (v(op)[last] - v(on)[last] - target)/gain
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

* eta from the mean shift a code makes, fitted over all sixteen crossings
* Each crossing moved from Vmid by (code - 7.5) steps, give or take half a step and what
* its neighbours' codes did.
let moved = trimmed - mids
let weights = codes - 7.5
let step = mean(moved*weights)/mean(weights*weights)
let eta = 1 - iu*rs/step
let stepmv = 1e3*step
let iurs = 1e3*iu*rs
echo "fast-mode step $&stepmv mV at the pair, I_u R_s $&iurs mV"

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
echo "eta = $&eta"
.endc

.end
