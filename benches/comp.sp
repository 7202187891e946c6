StrongARM comparator: offset, decision time and kickback

Vdd vdd 0 {vdd}
Vstb stbs 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
Rstb stbs stb 50
Vcm cm 0 1.15

* offset search: the input is held for two strobes per trial
Vdp dp cm 0
Rinp dp inp 2k
Rinn cm inn 2k
X1 inp inn stb q qb vdd 0 comp

* decision time: -10 mV on the first strobe sets Q low, then +1 mV
Vsp sp cm pwl(0 -5m 9n -5m 9.1n 0.5m)
Vsn sn cm pwl(0 5m 9n 5m 9.1n -0.5m)
Rsp sp sinp 2k
Rsn sn sinn 2k
X2 sinp sinn stb sq sqb vdd 0 comp

* kickback on 5 kohm sources at mid-scale
Rkp cm kinp 5k
Rkn cm kinn 5k
X3 kinp kinn stb kq kqb vdd 0 comp

* next-stage load
Cq q 0 5f
Cqb qb 0 5f
Csq sq 0 5f
Csqb sqb 0 5f

.control
set num_threads=1
save v(stb) v(q) v(sq) v(kinp) v(kinn)
let lo = -20m
let hi = 20m
let step = 0
while step < 10
  let mid = (lo + hi)/2
  alter vdp dc = $&mid
  tran 10p 30n
  meas tran qend find v(q) at=29n
  if qend > 0.9
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = (lo + hi)/2*1000
echo "offset_mv = $&offset_mv"

alter vdp dc = 0
tran 5p 30n
meas tran tstb when v(stb)=0.9 rise=2
meas tran tdec when v(sq)=0.9 rise=1 from=14n
let delay_ps = (tdec - tstb)*1e12
let kick = v(kinp) - v(kinn)
meas tran kdmax max kick from=14n to=20n
meas tran kdmin min kick from=14n to=20n
let kickback_mv = max(abs(kdmax), abs(kdmin))*1000
echo "delay_ps = $&delay_ps"
echo "kickback_mv = $&kickback_mv"
.endc
.end
