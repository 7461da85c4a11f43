div8 divider bench at 500 and 250 MHz

vdd500 vdd500 0 {vdd}
vdd250 vdd250 0 {vdd}
vddstop vddstop 0 {vdd}
vload vload 0 {vdd}

* clocks through the receiver
vclk500 src500 0 pulse(0 {vdd} 1n 100p 100p 900p 2n)
rsrc500 src500 pad500 50
xrx500 pad500 clk500 vload 0 rx
vclk250 src250 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rsrc250 src250 pad250 50
xrx250 pad250 clk250 vload 0 rx

* 500 MHz clocks that stop for 200 ns, high and low
vclkhigh srchigh 0 pwl(
+ 0n 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4n {vdd}
+ 4.1n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 8n {vdd}
+ 8.1n 0 9n 0 9.1n {vdd} 10n {vdd} 10.1n 0 11n 0 11.1n {vdd} 12n {vdd}
+ 12.1n 0 13n 0 13.1n {vdd} 14n {vdd} 14.1n 0 15n 0 15.1n {vdd} 16n {vdd}
+ 16.1n 0 17n 0 17.1n {vdd} 18n {vdd} 18.1n 0 19n 0 19.1n {vdd} 20n {vdd}
+ 20.1n 0 21n 0 21.1n {vdd} 22n {vdd} 22.1n 0 23n 0 23.1n {vdd} 24n {vdd}
+ 24.1n 0 25n 0 25.1n {vdd} 226n {vdd} 226.1n 0 227n 0 227.1n {vdd} 228n {vdd}
+ 228.1n 0 229n 0 229.1n {vdd} 230n {vdd} 230.1n 0 231n 0 231.1n {vdd} 232n {vdd}
+ 232.1n 0)
vclklow srclow 0 pwl(
+ 0n 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4n {vdd}
+ 4.1n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 8n {vdd}
+ 8.1n 0 9n 0 9.1n {vdd} 10n {vdd} 10.1n 0 11n 0 11.1n {vdd} 12n {vdd}
+ 12.1n 0 13n 0 13.1n {vdd} 14n {vdd} 14.1n 0 15n 0 15.1n {vdd} 16n {vdd}
+ 16.1n 0 17n 0 17.1n {vdd} 18n {vdd} 18.1n 0 19n 0 19.1n {vdd} 20n {vdd}
+ 20.1n 0 21n 0 21.1n {vdd} 22n {vdd} 22.1n 0 23n 0 23.1n {vdd} 24n {vdd}
+ 24.1n 0 25n 0 25.1n {vdd} 26n {vdd} 26.1n 0 227n 0 227.1n {vdd} 228n {vdd}
+ 228.1n 0 229n 0 229.1n {vdd} 230n {vdd} 230.1n 0 231n 0 231.1n {vdd} 232n {vdd}
+ 232.1n 0)
rsrchigh srchigh padhigh 50
xrxhigh padhigh clkhigh vload 0 rx
rsrclow srclow padlow 50
xrxlow padlow clklow vload 0 rx

* reset from the logic
vrst rstsrc 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
xrstbuf rst rstsrc vload 0 sg13g2_buf_1

xdiv500 clk500 out500 rst vdd500 0 div8
xdiv250 clk250 out250 rst vdd250 0 div8
xdivhigh clkhigh outhigh rst vddstop 0 div8
xdivlow clklow outlow rst vddstop 0 div8

* loads, interp cell a on clk_rx and the logic clock buffer on out
xcell500 clk500 cell500 0 vload 0 0 0 vload vload vload vload 0 dcell
xcell250 clk250 cell250 0 vload 0 0 0 vload vload vload vload 0 dcell
xlog500 log500 out500 vload 0 sg13g2_buf_1
xlog250 log250 out250 vload 0 sg13g2_buf_1
xcellhigh clkhigh cellhigh 0 vload 0 0 0 vload vload vload vload 0 dcell
xcelllow clklow celllow 0 vload 0 0 0 vload vload vload vload 0 dcell
xloghigh loghigh outhigh vload 0 sg13g2_buf_1
xloglow loglow outlow vload 0 sg13g2_buf_1

.control
tran 1p 232n 0 20p

meas tran vsup find v(vdd500) at=0.5n
let vhalf = vsup/2

meas tran inper500 trig v(clk500) val=$&vhalf rise=10 targ v(clk500) val=$&vhalf rise=20
meas tran outper500 trig v(out500) val=$&vhalf rise=1 targ v(out500) val=$&vhalf rise=4
meas tran high500 trig v(out500) val=$&vhalf rise=2 targ v(out500) val=$&vhalf fall=2
meas tran inper250 trig v(clk250) val=$&vhalf rise=10 targ v(clk250) val=$&vhalf rise=20
meas tran outper250 trig v(out250) val=$&vhalf rise=1 targ v(out250) val=$&vhalf rise=3
meas tran spanhigh trig v(outhigh) val=$&vhalf rise=1 targ v(outhigh) val=$&vhalf rise=2
meas tran spanlow trig v(outlow) val=$&vhalf rise=1 targ v(outlow) val=$&vhalf rise=2
meas tran isup avg i(vdd500) from=20n to=212n

let div_ratio = outper500/(0.3*inper500)
let div_ratio_250 = outper250/(0.2*inper250)
* the stop adds 200 ns between the first two output edges
let hold_ratio_high = (spanhigh - 200n)/(0.1*inper500)
let hold_ratio_low = (spanlow - 200n)/(0.1*inper500)
let duty_pct = 100*high500/(outper500/3)
let power_uw = -1e6*isup*vsup

echo "div_ratio = $&div_ratio"
echo "div_ratio_250 = $&div_ratio_250"
echo "hold_ratio_high = $&hold_ratio_high"
echo "hold_ratio_low = $&hold_ratio_low"
echo "duty_pct = $&duty_pct"
echo "power_uw = $&power_uw"
.endc
.end
