Track-and-hold at 160 MS/s: held gain, linearity and settling, loaded by the strings, folders and comparators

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
Xshift op on p0 p4 p8 p12 p16 p20 p24 p28 p32 p36 p40 p44 p48 p52 p56 p60 p64 p68 p72 p76 p80 p84 p88 p92 p30 p46 p62
+ n0 n4 n8 n12 n16 n20 n24 n28 n32 n36 n40 n44 n48 n52 n56 n60 n64 n68 n72 n76 n80 n84 n88 n92 n30 n46 n62 ns nc speed VDD 0 shift
Xbias vrefp vrefn ibias speed ns nc nt nu nl vb loop loop VDD 0 bias

.include "$ROOT/benches/strings_load.inc"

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
