Track-and-hold at 160 MS/s: held gain, linearity and settling, loaded by the strings and folder gates

Vdd VDD 0 {vdd}

* references and bias current from the bench
Vrefp vrefp_src 0 1.1
Rrefp vrefp_src vrefp 2
Vrefn vrefn_src 0 0.7
Rrefn vrefn_src vrefn 2
Iibias 0 ibias 10u
Ribias ibias 0 1meg

* input: a new level each track, driven differentially around 0.9 V through 50 ohm
* The last sample repeats +400 mV with a 30 ns hold for the settled value.
Vdiff diff 0 PWL(0 0 3.45n 0 3.55n 0.3 9.7n 0.3 9.8n -0.3 15.95n -0.3 16.05n 0.4 22.2n 0.4 22.3n -0.4 28.45n -0.4 28.55n 0.2 34.7n 0.2 34.8n -0.2 40.95n -0.2 41.05n 0.1 47.2n 0.1 47.3n -0.1 53.45n -0.1 53.55n 0 59.7n 0 59.8n 0.4)
Binp inp_src 0 V = 0.9 + v(diff) / 2
Binn inn_src 0 V = 0.9 - v(diff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50

* phases: hold 3.5 ns from each period start, track 2.75 ns, TRKE 150 ps ahead of TRK;
* the tenth hold is stretched to 30 ns
Vtrk trk_src 0 PWL(0 0 3.45n 0 3.55n {vdd} 6.2n {vdd} 6.3n 0 9.7n 0 9.8n {vdd} 12.45n {vdd} 12.55n 0 15.95n 0 16.05n {vdd} 18.7n {vdd} 18.8n 0 22.2n 0 22.3n {vdd} 24.95n {vdd} 25.05n 0 28.45n 0 28.55n {vdd} 31.2n {vdd} 31.3n 0 34.7n 0 34.8n {vdd} 37.45n {vdd} 37.55n 0 40.95n 0 41.05n {vdd} 43.7n {vdd} 43.8n 0 47.2n 0 47.3n {vdd} 49.95n {vdd} 50.05n 0 53.45n 0 53.55n {vdd} 56.2n {vdd} 56.3n 0 59.7n 0 59.8n {vdd} 62.45n {vdd} 62.55n 0)
Rtrk trk_src trk 50
Vtrke trke_src 0 PWL(0 0 3.45n 0 3.55n {vdd} 6.05n {vdd} 6.15n 0 9.7n 0 9.8n {vdd} 12.3n {vdd} 12.4n 0 15.95n 0 16.05n {vdd} 18.55n {vdd} 18.65n 0 22.2n 0 22.3n {vdd} 24.8n {vdd} 24.9n 0 28.45n 0 28.55n {vdd} 31.05n {vdd} 31.15n 0 34.7n 0 34.8n {vdd} 37.3n {vdd} 37.4n 0 40.95n 0 41.05n {vdd} 43.55n {vdd} 43.65n 0 47.2n 0 47.3n {vdd} 49.8n {vdd} 49.9n 0 53.45n 0 53.55n {vdd} 56.05n {vdd} 56.15n 0 59.7n 0 59.8n {vdd} 62.3n {vdd} 62.4n 0)
Rtrke trke_src trke 50
Bspeed speed 0 V = v(VDD)

Xth inp inn trk trke vb op on VDD 0 th
Xshift op on p0 p4 p8 p12 p16 p20 p24 p28 p32 p36 p40 p44 p48 p52 p56 p60 p64 p68 p14 p18 p34 p50 p54 n0 n4 n8 n12 n16 n20 n24 n28 n32 n36 n40 n44 n48 n52 n56 n60 n64 n68 n14 n18 n34 n50 n54 ns VDD 0 shift
Xbias vrefp vrefn ibias speed ns nt nu nl vb VDD 0 bias

* folder and coarse comparator input gates, 8/0.5 LVT, tails near 0.45 V
Vtail tail 0 0.45
Xg0 VDD p4 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg1 VDD n64 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg2 VDD p8 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg3 VDD n60 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg4 VDD p12 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg5 VDD n56 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg6 VDD p16 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg7 VDD n52 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg8 VDD p20 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg9 VDD n48 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg10 VDD p24 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg11 VDD n44 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg12 VDD p28 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg13 VDD n40 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg14 VDD p32 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg15 VDD n36 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg16 VDD p36 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg17 VDD n32 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg18 VDD p40 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg19 VDD n28 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg20 VDD p44 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg21 VDD n24 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg22 VDD p48 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg23 VDD n20 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg24 VDD p52 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg25 VDD n16 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg26 VDD p56 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg27 VDD n12 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg28 VDD p60 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg29 VDD n8 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg30 VDD p64 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg31 VDD n4 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg32 VDD p68 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg33 VDD n0 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg34 VDD p54 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg35 VDD p14 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg36 VDD n54 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg37 VDD n14 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg38 VDD n68 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg39 VDD p0 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg40 VDD p18 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg41 VDD n50 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg42 VDD p34 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg43 VDD n34 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg44 VDD p50 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg45 VDD n18 tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(op) v(on) v(diff)
tran 10p 92.5n
let dv = v(op) - v(on)
* held OP - ON 100 ps before each track
let held = vector(9)
let vin = vector(9)
let mask = (time ge 9.64n) * (time lt 9.66n)
let held[0] = mean(dv * mask) / mean(mask)
let mask = (time ge 15.89n) * (time lt 15.91n)
let held[1] = mean(dv * mask) / mean(mask)
let mask = (time ge 22.14n) * (time lt 22.16n)
let held[2] = mean(dv * mask) / mean(mask)
let mask = (time ge 28.39n) * (time lt 28.41n)
let held[3] = mean(dv * mask) / mean(mask)
let mask = (time ge 34.64n) * (time lt 34.66n)
let held[4] = mean(dv * mask) / mean(mask)
let mask = (time ge 40.89n) * (time lt 40.91n)
let held[5] = mean(dv * mask) / mean(mask)
let mask = (time ge 47.14n) * (time lt 47.16n)
let held[6] = mean(dv * mask) / mean(mask)
let mask = (time ge 53.39n) * (time lt 53.41n)
let held[7] = mean(dv * mask) / mean(mask)
let mask = (time ge 59.64n) * (time lt 59.66n)
let held[8] = mean(dv * mask) / mean(mask)
let vin[0] = 0.3
let vin[1] = -0.3
let vin[2] = 0.4
let vin[3] = -0.4
let vin[4] = 0.2
let vin[5] = -0.2
let vin[6] = 0.1
let vin[7] = -0.1
let vin[8] = 0
let gain = (held[0] - held[1]) / 0.6
let offset = mean(held) - gain * mean(vin)
let lin = vecmax(abs(held - gain * vin - offset)) / gain * 1000
let mask = (time ge 92.3n) * (time lt 92.4n)
let final = mean(dv * mask) / mean(mask)
let settle = abs(held[2] - final) / gain * 1000
echo "gain = $&gain"
echo "linearity_mv = $&lin"
echo "settle_mv = $&settle"
.endc

.end
