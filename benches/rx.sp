rx receiver bench at 500 and 250 MHz

vdd500 vdd500 0 {vdd}
vdd250 vdd250 0 {vdd}
vload vload 0 {vdd}

* clock sources, 50 ohm and 100 ps edges
vclk500 src500 0 pulse(0 {vdd} 1n 100p 100p 900p 2n)
rsrc500 src500 in500 50
vclk250 src250 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rsrc250 src250 in250 50

xrx500 in500 out500 vdd500 0 rx
xrx250 in250 out250 vdd250 0 rx

* next stages, interp cell a (bias fully on) and div8
xcell500 out500 cell500 0 vload 0 0 0 vload vload vload vload 0 dcell
ccell500 cell500 0 5f $ cell b input estimate
xdiv500 out500 div500 0 vload 0 div8
xcell250 out250 cell250 0 vload 0 0 0 vload vload vload vload 0 dcell
ccell250 cell250 0 5f $ cell b input estimate
xdiv250 out250 div250 0 vload 0 div8

.control
tran 1p 24n 0 5p

meas tran vsup find v(vdd500) at=0.5n
let vhalf = vsup/2

meas tran high500 trig v(out500) val=$&vhalf rise=6 targ v(out500) val=$&vhalf fall=6
meas tran per500 trig v(out500) val=$&vhalf rise=6 targ v(out500) val=$&vhalf rise=7
meas tran high250 trig v(out250) val=$&vhalf rise=3 targ v(out250) val=$&vhalf fall=3
meas tran per250 trig v(out250) val=$&vhalf rise=3 targ v(out250) val=$&vhalf rise=4
meas tran tdr trig v(in500) val=$&vhalf rise=6 targ v(out500) val=$&vhalf rise=6
meas tran tdf trig v(in500) val=$&vhalf fall=6 targ v(out500) val=$&vhalf fall=6
meas tran isup avg i(vdd500) from=10n to=22n

let duty_pct = 100*high500/per500
let duty_pct_250 = 100*high250/per250
let err500 = abs(duty_pct - 50)
let err250 = abs(duty_pct_250 - 50)
let duty_err_pct = (err500 + err250 + abs(err500 - err250))/2
let delay_ps = 1e12*(tdr + tdf)/2
let power_uw = -1e6*isup*vsup

echo "duty_pct = $&duty_pct"
echo "duty_pct_250 = $&duty_pct_250"
echo "duty_err_pct = $&duty_err_pct"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
