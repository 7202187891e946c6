Clock generator: hold, strobe and track timing

Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 2n 60p 60p 3.065n 6.25n)
Rclk clks clk 50
Vclks clkss 0 pulse(0 {vdd} 2n 60p 60p 12.44n 25n)
Rclks clkss clkslow 50

X1 clk trk trke stbf stbc eq vdd 0 clkgen
X2 clkslow strk strke sstbf sstbc seq vdd 0 clkgen

* loads: sample-and-hold switch gates, sixteen and three comparators
Ctrk trk 0 150f
Ctrke trke 0 100f
Cstrk strk 0 150f
Cstrke strke 0 100f
* four folders' equalizer gates
Ceq eq 0 60f
Cseq seq 0 60f
Xf0 cm cm stbf q0 qb0 vdd 0 comp
Xf1 cm cm stbf q1 qb1 vdd 0 comp
Xf2 cm cm stbf q2 qb2 vdd 0 comp
Xf3 cm cm stbf q3 qb3 vdd 0 comp
Xf4 cm cm stbf q4 qb4 vdd 0 comp
Xf5 cm cm stbf q5 qb5 vdd 0 comp
Xf6 cm cm stbf q6 qb6 vdd 0 comp
Xf7 cm cm stbf q7 qb7 vdd 0 comp
Xf8 cm cm stbf q8 qb8 vdd 0 comp
Xf9 cm cm stbf q9 qb9 vdd 0 comp
Xf10 cm cm stbf q10 qb10 vdd 0 comp
Xf11 cm cm stbf q11 qb11 vdd 0 comp
Xf12 cm cm stbf q12 qb12 vdd 0 comp
Xf13 cm cm stbf q13 qb13 vdd 0 comp
Xf14 cm cm stbf q14 qb14 vdd 0 comp
Xf15 cm cm stbf q15 qb15 vdd 0 comp
Xc0 cm cm stbc r0 rb0 vdd 0 comp
Xc1 cm cm stbc r1 rb1 vdd 0 comp
Xc2 cm cm stbc r2 rb2 vdd 0 comp
Vcm cm 0 1.15
Cstbf sstbf 0 300f
Cstbc sstbc 0 60f

.control
set num_threads=1
save v(vdd) v(clk) v(trk) v(trke) v(stbf) v(stbc) v(eq) v(clkslow) v(strk) i(vdd)
tran 0.1n 60n
meas tran tclkr when v(clk)=0.9 rise=3
meas tran tclkf when v(clk)=0.9 fall=3
meas tran ttrkf when v(trk)=0.9 fall=3
meas tran ttrkr when v(trk)=0.9 rise=3
meas tran ttrkef when v(trke)=0.9 fall=3
meas tran tstbfr when v(stbf)=0.9 rise=3
meas tran tstbcr when v(stbc)=0.9 rise=1 from=tclkr
meas tran tstbcf when v(stbc)=0.9 fall=1 from=tstbfr
meas tran teqf when v(eq)=0.9 fall=1 from=ttrkf
meas tran ttrkf4 when v(trk)=0.9 fall=4
meas tran tslowf when v(strk)=0.9 fall=1
meas tran tslowr when v(strk)=0.9 rise=1 from=3n
meas tran idd avg i(vdd) from=14.5n to=39.5n
let hold_ns = (ttrkr - ttrkf)*1e9
let track_ns = (ttrkf4 - ttrkr)*1e9
let trke_lead_ps = (ttrkf - ttrkef)*1e12
let stbf_ps = (tstbfr - tclkf)*1e12
let stbc_ns = (tstbcr - tclkr)*1e9
let stbc_after_stbf_ps = (tstbcf - tstbfr)*1e12
let eq_ns = (teqf - ttrkf)*1e9
let eq_strobe_ns = (tstbfr - teqf)*1e9
let hold_slow_ns = (tslowr - tslowf)*1e9
let power_uw = -idd*v(vdd)[0]*1e6
echo "hold_ns = $&hold_ns"
echo "track_ns = $&track_ns"
echo "trke_lead_ps = $&trke_lead_ps"
echo "stbf_ps = $&stbf_ps"
echo "stbc_ns = $&stbc_ns"
echo "stbc_after_stbf_ps = $&stbc_after_stbf_ps"
echo "eq_ns = $&eq_ns"
echo "eq_strobe_ns = $&eq_strobe_ns"
echo "hold_slow_ns = $&hold_slow_ns"
echo "power_uw = $&power_uw"
.endc
.end
