obuf output buffer bench with one lane load at 500 MHz

vdd vdd 0 {vdd}
vlane vlane 0 {vdd}

* matrix tap stand-in, a 150 ps ramp through 2 kohm
vtap src 0 pulse(0 {vdd} 1n 150p 150p 850p 2n)
rsrc src in 2k
ctap in 0 4f $ tap wire estimate

xbuf in out vdd 0 obuf

* lane load, a 400 um route as a pi
croute1 out 0 40f
xroute out far 0 rppd w=5u l=0.5u b=0 $ 40 ohm typical
croute2 far 0 40f

* lane inputs, inv_2 (6.7 fF) plus stub wire make 8 fF each
xlane1 lane1 far vlane 0 sg13g2_inv_2
xlane2 lane2 far vlane 0 sg13g2_inv_2
xlane3 lane3 far vlane 0 sg13g2_inv_2
xlane4 lane4 far vlane 0 sg13g2_inv_2
cstub far 0 5f $ stub wire estimate

.control
tran 1p 12n 0 2p

meas tran vsup find v(vdd) at=0.5n
let vhalf = vsup/2
let vlow = 0.2*vsup
let vhigh = 0.8*vsup

meas tran trise trig v(far) val=$&vlow rise=4 targ v(far) val=$&vhigh rise=4
meas tran tfall trig v(far) val=$&vhigh fall=4 targ v(far) val=$&vlow fall=4
meas tran tdr trig v(in) val=$&vhalf rise=4 targ v(far) val=$&vhalf rise=4
meas tran tdf trig v(in) val=$&vhalf fall=4 targ v(far) val=$&vhalf fall=4
meas tran isup avg i(vdd) from=4n to=12n

let edge_rise_ps = 1e12*trise
let edge_fall_ps = 1e12*tfall
let delay_ps = 1e12*(tdr + tdf)/2
let skew_ps = 1e12*abs(tdr - tdf)
let power_uw = -1e6*isup*vsup

echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"
echo "power_uw = $&power_uw"
.endc
.end
