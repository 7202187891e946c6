Converter power while converting a tone near fs/5, fast and slow mode

.include "$ROOT/cells/core.spice"
.include "$ROOT/benches/stimuli/core.inc"
.include "$ROOT/benches/stimuli/fixed_trims.inc"

Vsupply avdd 0 {vdd}
* 160 MS/s clock; alter switches it to 40 MS/s with the tone
Vclk clks 0 pulse(0 {vdd} 1n 60p 60p 3.065n 6.25n)
* 31/160 of fs, near full scale
Vinp inps 0 sin(0.9 0.19 31e6)
Vinn inns 0 sin(0.9 -0.19 31e6)
Vspeed speeds 0 {vdd}

.control
set num_threads=1
save i(vsupply) v(avdd)
tran 0.5n 90n
meas tran ifast avg i(vsupply) from=40n to=90n
let fast_mw = -ifast*v(avdd)[0]*1000
echo "fast_mw = $&fast_mw"

alter vspeed dc = 0
* the pulse vector takes plain numbers only, so the supply level goes through a variable
let vhigh = v(avdd)[0]
alter @vclk[pulse] = [ 0 $&vhigh 1n 60p 60p 12.44n 25n ]
alter @vinp[sin] = [ 0.9 0.19 7.75e6 ]
alter @vinn[sin] = [ 0.9 -0.19 7.75e6 ]
tran 1n 200n
meas tran islow avg i(vsupply) from=100n to=200n
let slow_mw = -islow*v(avdd)[0]*1000
echo "slow_mw = $&slow_mw"
.endc
.end
