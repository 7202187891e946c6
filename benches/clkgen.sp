Clock generator: hold, settling window, decision and track in both modes

Vdd vdd 0 {vdd}

* each generator on its own supply, for its power in each mode
Vddf vddf 0 {vdd}
Vdds vdds 0 {vdd}

* 160 MHz and 40 MHz clocks, both 50 %
Vclk clks 0 pulse(0 {vdd} 2n 60p 60p 3.065n 6.25n)
Rclk clks clk 50
Vclks clkss 0 pulse(0 {vdd} 2n 60p 60p 12.44n 25n)
Rclks clkss clkslow 50

* SPEED from the pin, and CALC from the controller
* CALC rises after the eighth fast edge and holds EQ for the rest of the run.
Rspeedf vdd speedf 1k
Rspeeds speeds 0 1k
Vcalc calcs 0 pwl(0 0 52.2n 0 52.3n {vdd})
Rcalc calcs calc 1k
Rcalcs calcslow 0 1k

X1 clk speedf calc trk trke stbf stbc eq vddf 0 clkgen
X2 clkslow speeds calcslow strk strke sstbf sstbc seq vdds 0 clkgen

* sample-and-hold switch gates
Ctrk trk 0 150f
Ctrke trke 0 100f
Cstrk strk 0 150f
Cstrke strke 0 100f
* four folders' equalizer gates
Ceq eq 0 60f
Cseq seq 0 60f

* comparator inputs
* Comparator 0 of each mode sits on a folder output (R_L of 5 kohm and about 200 fF) and
* sees 1 mV, positive and negative in turn from one hold to the next, so that its latch
* flips every cycle. The others sit at 10 mV.
Vcm cm 0 1.15
Vdpf dpf cm pulse(-0.5m 0.5m 2n 100p 100p 6.15n 12.5n)
Vdnf dnf cm pulse(0.5m -0.5m 2n 100p 100p 6.15n 12.5n)
Rdpf dpf inpf 5k
Rdnf dnf innf 5k
Cinpf inpf 0 200f
Cinnf innf 0 200f
Vdps dps cm pulse(-0.5m 0.5m 2n 100p 100p 24.9n 50n)
Vdns dns cm pulse(0.5m -0.5m 2n 100p 100p 24.9n 50n)
Rdps dps inps 5k
Rdns dns inns 5k
Cinps inps 0 200f
Cinns inns 0 200f
Vstp stp cm 5m
Vstn stn cm -5m
Rstp stp fp 300
Rstn stn fn 300

* fine comparators
Xf0 inpf innf stbf vdd 0 0 0 0 q0 qb0 vdd 0 comp
Xf1 fp fn stbf vdd 0 0 0 0 q1 qb1 vdd 0 comp
Xf2 fp fn stbf vdd 0 0 0 0 q2 qb2 vdd 0 comp
Xf3 fp fn stbf vdd 0 0 0 0 q3 qb3 vdd 0 comp
Xf4 fp fn stbf vdd 0 0 0 0 q4 qb4 vdd 0 comp
Xf5 fp fn stbf vdd 0 0 0 0 q5 qb5 vdd 0 comp
Xf6 fp fn stbf vdd 0 0 0 0 q6 qb6 vdd 0 comp
Xf7 fp fn stbf vdd 0 0 0 0 q7 qb7 vdd 0 comp
Xf8 fp fn stbf vdd 0 0 0 0 q8 qb8 vdd 0 comp
Xf9 fp fn stbf vdd 0 0 0 0 q9 qb9 vdd 0 comp
Xf10 fp fn stbf vdd 0 0 0 0 q10 qb10 vdd 0 comp
Xf11 fp fn stbf vdd 0 0 0 0 q11 qb11 vdd 0 comp
Xf12 fp fn stbf vdd 0 0 0 0 q12 qb12 vdd 0 comp
Xf13 fp fn stbf vdd 0 0 0 0 q13 qb13 vdd 0 comp
Xf14 fp fn stbf vdd 0 0 0 0 q14 qb14 vdd 0 comp
Xf15 fp fn stbf vdd 0 0 0 0 q15 qb15 vdd 0 comp
Xsf0 inps inns sstbf vdd 0 0 0 0 sq0 sqb0 vdd 0 comp
Xsf1 fp fn sstbf vdd 0 0 0 0 sq1 sqb1 vdd 0 comp
Xsf2 fp fn sstbf vdd 0 0 0 0 sq2 sqb2 vdd 0 comp
Xsf3 fp fn sstbf vdd 0 0 0 0 sq3 sqb3 vdd 0 comp
Xsf4 fp fn sstbf vdd 0 0 0 0 sq4 sqb4 vdd 0 comp
Xsf5 fp fn sstbf vdd 0 0 0 0 sq5 sqb5 vdd 0 comp
Xsf6 fp fn sstbf vdd 0 0 0 0 sq6 sqb6 vdd 0 comp
Xsf7 fp fn sstbf vdd 0 0 0 0 sq7 sqb7 vdd 0 comp
Xsf8 fp fn sstbf vdd 0 0 0 0 sq8 sqb8 vdd 0 comp
Xsf9 fp fn sstbf vdd 0 0 0 0 sq9 sqb9 vdd 0 comp
Xsf10 fp fn sstbf vdd 0 0 0 0 sq10 sqb10 vdd 0 comp
Xsf11 fp fn sstbf vdd 0 0 0 0 sq11 sqb11 vdd 0 comp
Xsf12 fp fn sstbf vdd 0 0 0 0 sq12 sqb12 vdd 0 comp
Xsf13 fp fn sstbf vdd 0 0 0 0 sq13 sqb13 vdd 0 comp
Xsf14 fp fn sstbf vdd 0 0 0 0 sq14 sqb14 vdd 0 comp
Xsf15 fp fn sstbf vdd 0 0 0 0 sq15 sqb15 vdd 0 comp

* coarse and range comparators
Xc0 fp fn stbc vdd 0 0 0 0 r0 rb0 vdd 0 comp
Xc1 fp fn stbc vdd 0 0 0 0 r1 rb1 vdd 0 comp
Xc2 fp fn stbc vdd 0 0 0 0 r2 rb2 vdd 0 comp
Xc3 fp fn stbc vdd 0 0 0 0 r3 rb3 vdd 0 comp
Xc4 fp fn stbc vdd 0 0 0 0 r4 rb4 vdd 0 comp
Xsc0 fp fn sstbc vdd 0 0 0 0 sr0 srb0 vdd 0 comp
Xsc1 fp fn sstbc vdd 0 0 0 0 sr1 srb1 vdd 0 comp
Xsc2 fp fn sstbc vdd 0 0 0 0 sr2 srb2 vdd 0 comp
Xsc3 fp fn sstbc vdd 0 0 0 0 sr3 srb3 vdd 0 comp
Xsc4 fp fn sstbc vdd 0 0 0 0 sr4 srb4 vdd 0 comp

.control
set num_threads=1
save v(vdd) v(clk) v(trk) v(trke) v(stbf) v(stbc) v(eq) v(xf0.on) v(xf0.op) i(vddf)
save v(clkslow) v(strk) v(sstbf) v(sstbc) v(seq) v(xsf0.on) v(xsf0.op) i(vdds)
tran 0.1n 80n

let vmid = v(vdd)[0]/2
let vbot = v(vdd)[0]*0.1
let fastlow = (v(xf0.on) + v(xf0.op) - abs(v(xf0.on) - v(xf0.op)))/2
let slowlow = (v(xsf0.on) + v(xsf0.op) - abs(v(xsf0.on) - v(xsf0.op)))/2

* fast mode: the holds after the fifth and sixth rising edges (27 and 33.25 ns)
meas tran tclkr when v(clk)=$&vmid rise=5
meas tran ttrkf when v(trk)=$&vmid fall=1 from=tclkr
meas tran ttrkef when v(trke)=$&vmid fall=1 from=tclkr
meas tran teqf when v(eq)=$&vmid fall=1 from=tclkr
meas tran tstbcr when v(stbc)=$&vmid rise=1 from=tclkr
meas tran tstbfr when v(stbf)=$&vmid rise=1 from=tclkr
meas tran ttrkr when v(trk)=$&vmid rise=1 from=tstbfr
meas tran ttrkf2 when v(trk)=$&vmid fall=1 from=ttrkr
meas tran tstbfr2 when v(stbf)=$&vmid rise=1 from=ttrkf2
meas tran ttrkr2 when v(trk)=$&vmid rise=1 from=tstbfr2
* decision: the losing StrongARM output of comparator 0 below 10 %, whichever side
* wins, because the sign is not what is timed. The NOR latch follows in about 50 ps.
meas tran tdec1 when fastlow=$&vbot fall=1 from=tstbfr
meas tran tdec2 when fastlow=$&vbot fall=1 from=tstbfr2
meas tran idd avg i(vddf) from=14.5n to=39.5n
* CALC high from 52.3 ns
meas tran eq_calc_min_v min v(eq) from=53n to=80n

* slow mode: the holds after the second and third rising edges (27 and 52 ns)
meas tran tsclkr when v(clkslow)=$&vmid rise=2
meas tran tstrkf when v(strk)=$&vmid fall=1 from=tsclkr
meas tran tseqf when v(seq)=$&vmid fall=1 from=tsclkr
meas tran tsstbfr when v(sstbf)=$&vmid rise=1 from=tsclkr
meas tran tstrkr when v(strk)=$&vmid rise=1 from=tsstbfr
meas tran tstrkf2 when v(strk)=$&vmid fall=1 from=tstrkr
meas tran tsstbfr2 when v(sstbf)=$&vmid rise=1 from=tstrkf2
meas tran tstrkr2 when v(strk)=$&vmid rise=1 from=tsstbfr2
meas tran tsdec1 when slowlow=$&vbot fall=1 from=tsstbfr
meas tran tsdec2 when slowlow=$&vbot fall=1 from=tsstbfr2
meas tran idds avg i(vdds) from=27n to=77n

let hold_ns = (ttrkr - ttrkf)*1e9
let track_ns = (ttrkf2 - ttrkr)*1e9
let eq_strobe_ns = (tstbfr - teqf)*1e9
let eq_ns = (teqf - ttrkf)*1e9
let stbc_eq_ps = (tstbcr - teqf)*1e12
let trke_lead_ps = (ttrkf - ttrkef)*1e12
let strobe_track_ns = (ttrkr - tstbfr)*1e9
let margin1 = ttrkr - tdec1
let margin2 = ttrkr2 - tdec2
let decision_ns = ((tdec1 - tstbfr) + (tdec2 - tstbfr2) + abs((tdec1 - tstbfr) - (tdec2 - tstbfr2)))/2*1e9
let decision_margin_ns = (margin1 + margin2 - abs(margin1 - margin2))/2*1e9
let power_uw = -idd*v(vdd)[0]*1e6

let hold_slow_ns = (tstrkr - tstrkf)*1e9
let track_slow_ns = (tstrkf2 - tstrkr)*1e9
let eq_strobe_slow_ns = (tsstbfr - tseqf)*1e9
let smargin1 = tstrkr - tsdec1
let smargin2 = tstrkr2 - tsdec2
let decision_margin_slow_ns = (smargin1 + smargin2 - abs(smargin1 - smargin2))/2*1e9
let power_slow_uw = -idds*v(vdd)[0]*1e6

echo "hold_ns = $&hold_ns"
echo "track_ns = $&track_ns"
echo "eq_strobe_ns = $&eq_strobe_ns"
echo "eq_ns = $&eq_ns"
echo "stbc_eq_ps = $&stbc_eq_ps"
echo "trke_lead_ps = $&trke_lead_ps"
echo "strobe_track_ns = $&strobe_track_ns"
echo "decision_ns = $&decision_ns"
echo "decision_margin_ns = $&decision_margin_ns"
echo "power_uw = $&power_uw"
echo "hold_slow_ns = $&hold_slow_ns"
echo "track_slow_ns = $&track_slow_ns"
echo "eq_strobe_slow_ns = $&eq_strobe_slow_ns"
echo "decision_margin_slow_ns = $&decision_margin_slow_ns"
echo "power_slow_uw = $&power_slow_uw"
.endc
.end
