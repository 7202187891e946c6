StrongARM comparator: offset before and after its trim, decision time, kickback and input capacitance

Vdd vdd 0 {vdd}

* The folder outputs' common mode follows the supply through their loads. This line fits
* 0.98, 1.17 and 1.40 V at ss_cold, tt and ff_hot (four folders with the interpolator,
* DC, schematic), and the trim's step depends on it.
Vcm cm 0 {1.18*vdd - 0.94}

* Strobe every 2.5 ns through a driver's resistance. A search trial stops before the
* second strobe, so each decision starts from the reset operating point.
Vstb stbs 0 pulse(0 {vdd} 0.2n 60p 60p 1.2n 2.5n)
Rstb stbs stb 50

* Differential input on INP: the DC level under test plus a step from -10 mV to +1 mV
* between the two strobes. The searches see only the -10 mV.
Vstep cm st pwl(0 10m 1.6n 10m 1.7n -1m)
Vdp dp st 0
Rinp dp inp 2k
Rinn cm inn 2k

* trim code and CALC from logic
Vct3 ct3s 0 0
Vct2 ct2s 0 0
Vct1 ct1s 0 0
Vct0 ct0s 0 0
Vcalc calcs 0 0
Rct3 ct3s ct3 1k
Rct2 ct2s ct2 1k
Rct1 ct1s ct1 1k
Rct0 ct0s ct0 1k
Rcalc calcs calc 1k

X1 inp inn stb ct3 ct2 ct1 ct0 calc q qb vdd 0 comp

* next-stage load
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
save v(stb) v(q) v(inp) v(inn)

* At the fine strobe an interpolated comparator sees about 10.4 mV for one LSB of
* converter input at tt (Design review of the plan, Review of the converter at
* typical, R25). The same figure serves every corner.
let mv_per_lsb = 10.4
let supply = @vdd[dc]
let range = 40m

* Vectors made after the first analysis would belong to its plot and vanish with the
* next one, so every name is made here first.
let lo = 0
let hi = 0
let mid = 0
let level = 0
let trial = 0
let before = 0
let after = 0
let found = 8
let weight = 8
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let l3 = 0
let l2 = 0
let l1 = 0
let l0 = 0
let offset_mv = 0
let offset_lsb = 0
let residual_mv = 0
let residual_lsb = 0
let threshold = supply/2
let delay_ps = 0
let kickback_mv = 0
let cin_ff = 0

* offset with the trim at 1000 and CALC low
alter vct3 dc = $&supply
let lo = -range
let hi = range
let trial = 0
while trial < 11
  let mid = (lo + hi)/2
  let level = mid + 10m
  alter vdp dc = $&level
  tran 5p 1.4n
  meas tran qend find v(q) at=1.35n
  if qend > supply/2
    let hi = mid
  else
    let lo = mid
  end
  let trial = trial + 1
end
let before = (lo + hi)/2
if abs(before) > range*0.99
  echo "error: offset before trim outside +-40 mV, not measured"
else
  let offset_mv = before*1000
  let offset_lsb = offset_mv/mv_per_lsb
  echo "offset_mv = $&offset_mv"
  echo "offset_lsb = $&offset_lsb"
end

* The controller's search: CALC high ties both gates to INP and adds the half-step,
* four decisions MSB first. Q high means the threshold is still below zero, so the bit stays.
alter vcalc dc = $&supply
let level = 10m
alter vdp dc = $&level
let found = 8
let weight = 8
let trial = 0
while trial < 4
  let b3 = floor(found/8)
  let b2 = floor(found/4) - 2*floor(found/8)
  let b1 = floor(found/2) - 2*floor(found/4)
  let b0 = found - 2*floor(found/2)
  let l3 = b3*supply
  let l2 = b2*supply
  let l1 = b1*supply
  let l0 = b0*supply
  alter vct3 dc = $&l3
  alter vct2 dc = $&l2
  alter vct1 dc = $&l1
  alter vct0 dc = $&l0
  tran 5p 1.4n
  meas tran qend find v(q) at=1.35n
  if qend < supply/2
    let found = found - weight
  end
  let weight = weight/2
  if trial < 3
    let found = found + weight
  end
  let trial = trial + 1
end
let l3 = floor(found/8)*supply
let l2 = (floor(found/4) - 2*floor(found/8))*supply
let l1 = (floor(found/2) - 2*floor(found/4))*supply
let l0 = (found - 2*floor(found/2))*supply
alter vct3 dc = $&l3
alter vct2 dc = $&l2
alter vct1 dc = $&l1
alter vct0 dc = $&l0
alter vcalc dc = 0
echo "code = $&found"

* offset left with that code
let lo = -range
let hi = range
let trial = 0
while trial < 11
  let mid = (lo + hi)/2
  let level = mid + 10m
  alter vdp dc = $&level
  tran 5p 1.4n
  meas tran qend find v(q) at=1.35n
  if qend > supply/2
    let hi = mid
  else
    let lo = mid
  end
  let trial = trial + 1
end
let after = (lo + hi)/2
if abs(after) > range*0.99
  echo "error: offset after trim outside +-40 mV, not measured"
else
  let residual_mv = after*1000
  let residual_lsb = abs(residual_mv)/mv_per_lsb
  echo "residual_mv = $&residual_mv"
  echo "residual_lsb = $&residual_lsb"
end

* Decision time at this comparator's own threshold: -10 mV on the first strobe leaves
* Q low, then +1 mV.
alter vdp dc = $&after
tran 5p 4n
meas tran qlow find v(q) at=2.6n
meas tran tstb when v(stb)=$&threshold rise=2
meas tran tdec when v(q)=$&threshold rise=1 from=2.6n
if qlow > threshold
  echo "error: Q did not fall on the -10 mV strobe"
else
  let delay_ps = (tdec - tstb)*1e12
  echo "delay_ps = $&delay_ps"
end

* kickback on 5 kohm sources at zero input
alter rinp = 5k
alter rinn = 5k
let level = 10m
alter vdp dc = $&level
tran 5p 1.4n
let kick = v(inp) - v(inn)
meas tran kdmax max kick from=0.2n to=1.4n
meas tran kdmin min kick from=0.2n to=1.4n
let kickback_mv = max(abs(kdmax), abs(kdmin))*1000
echo "kickback_mv = $&kickback_mv"

* input capacitance at 100 MHz in reset, what INP adds to an interpolation tap
alter rinp = 2k
alter rinn = 2k
alter @vdp[acmag] = 1
ac lin 1 100meg 100meg
let zgate = 2k*v(inp)/(1 - v(inp))
let cin_ff = -1e15/(2*pi*100e6*imag(zgate))
echo "cin_ff = $&cin_ff"
.endc
.end
