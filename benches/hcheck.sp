hcheck harmonic check bench, phases spread over one and over two periods

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdrive vdrive 0 {vdd}

* phase k rises k*T/32 after phase 0, T = 2 ns
vph1_0 src1_0 0 pulse(0 {vdd} 2000p 100p 100p 900p 2n)
xdrv1_0 ph1_0 src1_0 vdrive 0 sg13g2_buf_1
cph1_0 ph1_0 0 20f
vph1_1 src1_1 0 pulse(0 {vdd} 2062.5p 100p 100p 900p 2n)
xdrv1_1 ph1_1 src1_1 vdrive 0 sg13g2_buf_1
cph1_1 ph1_1 0 20f
vph1_2 src1_2 0 pulse(0 {vdd} 2125p 100p 100p 900p 2n)
xdrv1_2 ph1_2 src1_2 vdrive 0 sg13g2_buf_1
cph1_2 ph1_2 0 20f
vph1_3 src1_3 0 pulse(0 {vdd} 2187.5p 100p 100p 900p 2n)
xdrv1_3 ph1_3 src1_3 vdrive 0 sg13g2_buf_1
cph1_3 ph1_3 0 20f
vph1_4 src1_4 0 pulse(0 {vdd} 2250p 100p 100p 900p 2n)
xdrv1_4 ph1_4 src1_4 vdrive 0 sg13g2_buf_1
cph1_4 ph1_4 0 20f
vph1_5 src1_5 0 pulse(0 {vdd} 2312.5p 100p 100p 900p 2n)
xdrv1_5 ph1_5 src1_5 vdrive 0 sg13g2_buf_1
cph1_5 ph1_5 0 20f
vph1_6 src1_6 0 pulse(0 {vdd} 2375p 100p 100p 900p 2n)
xdrv1_6 ph1_6 src1_6 vdrive 0 sg13g2_buf_1
cph1_6 ph1_6 0 20f
vph1_7 src1_7 0 pulse(0 {vdd} 2437.5p 100p 100p 900p 2n)
xdrv1_7 ph1_7 src1_7 vdrive 0 sg13g2_buf_1
cph1_7 ph1_7 0 20f
vph1_8 src1_8 0 pulse(0 {vdd} 2500p 100p 100p 900p 2n)
xdrv1_8 ph1_8 src1_8 vdrive 0 sg13g2_buf_1
cph1_8 ph1_8 0 20f
vph1_9 src1_9 0 pulse(0 {vdd} 2562.5p 100p 100p 900p 2n)
xdrv1_9 ph1_9 src1_9 vdrive 0 sg13g2_buf_1
cph1_9 ph1_9 0 20f
vph1_10 src1_10 0 pulse(0 {vdd} 2625p 100p 100p 900p 2n)
xdrv1_10 ph1_10 src1_10 vdrive 0 sg13g2_buf_1
cph1_10 ph1_10 0 20f
vph1_11 src1_11 0 pulse(0 {vdd} 2687.5p 100p 100p 900p 2n)
xdrv1_11 ph1_11 src1_11 vdrive 0 sg13g2_buf_1
cph1_11 ph1_11 0 20f
vph1_12 src1_12 0 pulse(0 {vdd} 2750p 100p 100p 900p 2n)
xdrv1_12 ph1_12 src1_12 vdrive 0 sg13g2_buf_1
cph1_12 ph1_12 0 20f
vph1_13 src1_13 0 pulse(0 {vdd} 2812.5p 100p 100p 900p 2n)
xdrv1_13 ph1_13 src1_13 vdrive 0 sg13g2_buf_1
cph1_13 ph1_13 0 20f
vph1_14 src1_14 0 pulse(0 {vdd} 2875p 100p 100p 900p 2n)
xdrv1_14 ph1_14 src1_14 vdrive 0 sg13g2_buf_1
cph1_14 ph1_14 0 20f
vph1_15 src1_15 0 pulse(0 {vdd} 2937.5p 100p 100p 900p 2n)
xdrv1_15 ph1_15 src1_15 vdrive 0 sg13g2_buf_1
cph1_15 ph1_15 0 20f
vph1_16 src1_16 0 pulse(0 {vdd} 3000p 100p 100p 900p 2n)
xdrv1_16 ph1_16 src1_16 vdrive 0 sg13g2_buf_1
cph1_16 ph1_16 0 20f
vph1_17 src1_17 0 pulse(0 {vdd} 3062.5p 100p 100p 900p 2n)
xdrv1_17 ph1_17 src1_17 vdrive 0 sg13g2_buf_1
cph1_17 ph1_17 0 20f
vph1_18 src1_18 0 pulse(0 {vdd} 3125p 100p 100p 900p 2n)
xdrv1_18 ph1_18 src1_18 vdrive 0 sg13g2_buf_1
cph1_18 ph1_18 0 20f
vph1_19 src1_19 0 pulse(0 {vdd} 3187.5p 100p 100p 900p 2n)
xdrv1_19 ph1_19 src1_19 vdrive 0 sg13g2_buf_1
cph1_19 ph1_19 0 20f
vph1_20 src1_20 0 pulse(0 {vdd} 3250p 100p 100p 900p 2n)
xdrv1_20 ph1_20 src1_20 vdrive 0 sg13g2_buf_1
cph1_20 ph1_20 0 20f
vph1_21 src1_21 0 pulse(0 {vdd} 3312.5p 100p 100p 900p 2n)
xdrv1_21 ph1_21 src1_21 vdrive 0 sg13g2_buf_1
cph1_21 ph1_21 0 20f
vph1_22 src1_22 0 pulse(0 {vdd} 3375p 100p 100p 900p 2n)
xdrv1_22 ph1_22 src1_22 vdrive 0 sg13g2_buf_1
cph1_22 ph1_22 0 20f
vph1_23 src1_23 0 pulse(0 {vdd} 3437.5p 100p 100p 900p 2n)
xdrv1_23 ph1_23 src1_23 vdrive 0 sg13g2_buf_1
cph1_23 ph1_23 0 20f
vph1_24 src1_24 0 pulse(0 {vdd} 3500p 100p 100p 900p 2n)
xdrv1_24 ph1_24 src1_24 vdrive 0 sg13g2_buf_1
cph1_24 ph1_24 0 20f
vph1_25 src1_25 0 pulse(0 {vdd} 3562.5p 100p 100p 900p 2n)
xdrv1_25 ph1_25 src1_25 vdrive 0 sg13g2_buf_1
cph1_25 ph1_25 0 20f
vph1_26 src1_26 0 pulse(0 {vdd} 3625p 100p 100p 900p 2n)
xdrv1_26 ph1_26 src1_26 vdrive 0 sg13g2_buf_1
cph1_26 ph1_26 0 20f
vph1_27 src1_27 0 pulse(0 {vdd} 3687.5p 100p 100p 900p 2n)
xdrv1_27 ph1_27 src1_27 vdrive 0 sg13g2_buf_1
cph1_27 ph1_27 0 20f
vph1_28 src1_28 0 pulse(0 {vdd} 3750p 100p 100p 900p 2n)
xdrv1_28 ph1_28 src1_28 vdrive 0 sg13g2_buf_1
cph1_28 ph1_28 0 20f
vph1_29 src1_29 0 pulse(0 {vdd} 3812.5p 100p 100p 900p 2n)
xdrv1_29 ph1_29 src1_29 vdrive 0 sg13g2_buf_1
cph1_29 ph1_29 0 20f
vph1_30 src1_30 0 pulse(0 {vdd} 3875p 100p 100p 900p 2n)
xdrv1_30 ph1_30 src1_30 vdrive 0 sg13g2_buf_1
cph1_30 ph1_30 0 20f
vph1_31 src1_31 0 pulse(0 {vdd} 3937.5p 100p 100p 900p 2n)
xdrv1_31 ph1_31 src1_31 vdrive 0 sg13g2_buf_1
cph1_31 ph1_31 0 20f

* phase k rises 2*k*T/32 after phase 0
vph2_0 src2_0 0 pulse(0 {vdd} 2000p 100p 100p 900p 2n)
xdrv2_0 ph2_0 src2_0 vdrive 0 sg13g2_buf_1
cph2_0 ph2_0 0 20f
vph2_1 src2_1 0 pulse(0 {vdd} 2125p 100p 100p 900p 2n)
xdrv2_1 ph2_1 src2_1 vdrive 0 sg13g2_buf_1
cph2_1 ph2_1 0 20f
vph2_2 src2_2 0 pulse(0 {vdd} 2250p 100p 100p 900p 2n)
xdrv2_2 ph2_2 src2_2 vdrive 0 sg13g2_buf_1
cph2_2 ph2_2 0 20f
vph2_3 src2_3 0 pulse(0 {vdd} 2375p 100p 100p 900p 2n)
xdrv2_3 ph2_3 src2_3 vdrive 0 sg13g2_buf_1
cph2_3 ph2_3 0 20f
vph2_4 src2_4 0 pulse(0 {vdd} 2500p 100p 100p 900p 2n)
xdrv2_4 ph2_4 src2_4 vdrive 0 sg13g2_buf_1
cph2_4 ph2_4 0 20f
vph2_5 src2_5 0 pulse(0 {vdd} 2625p 100p 100p 900p 2n)
xdrv2_5 ph2_5 src2_5 vdrive 0 sg13g2_buf_1
cph2_5 ph2_5 0 20f
vph2_6 src2_6 0 pulse(0 {vdd} 2750p 100p 100p 900p 2n)
xdrv2_6 ph2_6 src2_6 vdrive 0 sg13g2_buf_1
cph2_6 ph2_6 0 20f
vph2_7 src2_7 0 pulse(0 {vdd} 2875p 100p 100p 900p 2n)
xdrv2_7 ph2_7 src2_7 vdrive 0 sg13g2_buf_1
cph2_7 ph2_7 0 20f
vph2_8 src2_8 0 pulse(0 {vdd} 3000p 100p 100p 900p 2n)
xdrv2_8 ph2_8 src2_8 vdrive 0 sg13g2_buf_1
cph2_8 ph2_8 0 20f
vph2_9 src2_9 0 pulse(0 {vdd} 3125p 100p 100p 900p 2n)
xdrv2_9 ph2_9 src2_9 vdrive 0 sg13g2_buf_1
cph2_9 ph2_9 0 20f
vph2_10 src2_10 0 pulse(0 {vdd} 3250p 100p 100p 900p 2n)
xdrv2_10 ph2_10 src2_10 vdrive 0 sg13g2_buf_1
cph2_10 ph2_10 0 20f
vph2_11 src2_11 0 pulse(0 {vdd} 3375p 100p 100p 900p 2n)
xdrv2_11 ph2_11 src2_11 vdrive 0 sg13g2_buf_1
cph2_11 ph2_11 0 20f
vph2_12 src2_12 0 pulse(0 {vdd} 3500p 100p 100p 900p 2n)
xdrv2_12 ph2_12 src2_12 vdrive 0 sg13g2_buf_1
cph2_12 ph2_12 0 20f
vph2_13 src2_13 0 pulse(0 {vdd} 3625p 100p 100p 900p 2n)
xdrv2_13 ph2_13 src2_13 vdrive 0 sg13g2_buf_1
cph2_13 ph2_13 0 20f
vph2_14 src2_14 0 pulse(0 {vdd} 3750p 100p 100p 900p 2n)
xdrv2_14 ph2_14 src2_14 vdrive 0 sg13g2_buf_1
cph2_14 ph2_14 0 20f
vph2_15 src2_15 0 pulse(0 {vdd} 3875p 100p 100p 900p 2n)
xdrv2_15 ph2_15 src2_15 vdrive 0 sg13g2_buf_1
cph2_15 ph2_15 0 20f
vph2_16 src2_16 0 pulse(0 {vdd} 4000p 100p 100p 900p 2n)
xdrv2_16 ph2_16 src2_16 vdrive 0 sg13g2_buf_1
cph2_16 ph2_16 0 20f
vph2_17 src2_17 0 pulse(0 {vdd} 4125p 100p 100p 900p 2n)
xdrv2_17 ph2_17 src2_17 vdrive 0 sg13g2_buf_1
cph2_17 ph2_17 0 20f
vph2_18 src2_18 0 pulse(0 {vdd} 4250p 100p 100p 900p 2n)
xdrv2_18 ph2_18 src2_18 vdrive 0 sg13g2_buf_1
cph2_18 ph2_18 0 20f
vph2_19 src2_19 0 pulse(0 {vdd} 4375p 100p 100p 900p 2n)
xdrv2_19 ph2_19 src2_19 vdrive 0 sg13g2_buf_1
cph2_19 ph2_19 0 20f
vph2_20 src2_20 0 pulse(0 {vdd} 4500p 100p 100p 900p 2n)
xdrv2_20 ph2_20 src2_20 vdrive 0 sg13g2_buf_1
cph2_20 ph2_20 0 20f
vph2_21 src2_21 0 pulse(0 {vdd} 4625p 100p 100p 900p 2n)
xdrv2_21 ph2_21 src2_21 vdrive 0 sg13g2_buf_1
cph2_21 ph2_21 0 20f
vph2_22 src2_22 0 pulse(0 {vdd} 4750p 100p 100p 900p 2n)
xdrv2_22 ph2_22 src2_22 vdrive 0 sg13g2_buf_1
cph2_22 ph2_22 0 20f
vph2_23 src2_23 0 pulse(0 {vdd} 4875p 100p 100p 900p 2n)
xdrv2_23 ph2_23 src2_23 vdrive 0 sg13g2_buf_1
cph2_23 ph2_23 0 20f
vph2_24 src2_24 0 pulse(0 {vdd} 5000p 100p 100p 900p 2n)
xdrv2_24 ph2_24 src2_24 vdrive 0 sg13g2_buf_1
cph2_24 ph2_24 0 20f
vph2_25 src2_25 0 pulse(0 {vdd} 5125p 100p 100p 900p 2n)
xdrv2_25 ph2_25 src2_25 vdrive 0 sg13g2_buf_1
cph2_25 ph2_25 0 20f
vph2_26 src2_26 0 pulse(0 {vdd} 5250p 100p 100p 900p 2n)
xdrv2_26 ph2_26 src2_26 vdrive 0 sg13g2_buf_1
cph2_26 ph2_26 0 20f
vph2_27 src2_27 0 pulse(0 {vdd} 5375p 100p 100p 900p 2n)
xdrv2_27 ph2_27 src2_27 vdrive 0 sg13g2_buf_1
cph2_27 ph2_27 0 20f
vph2_28 src2_28 0 pulse(0 {vdd} 5500p 100p 100p 900p 2n)
xdrv2_28 ph2_28 src2_28 vdrive 0 sg13g2_buf_1
cph2_28 ph2_28 0 20f
vph2_29 src2_29 0 pulse(0 {vdd} 5625p 100p 100p 900p 2n)
xdrv2_29 ph2_29 src2_29 vdrive 0 sg13g2_buf_1
cph2_29 ph2_29 0 20f
vph2_30 src2_30 0 pulse(0 {vdd} 5750p 100p 100p 900p 2n)
xdrv2_30 ph2_30 src2_30 vdrive 0 sg13g2_buf_1
cph2_30 ph2_30 0 20f
vph2_31 src2_31 0 pulse(0 {vdd} 5875p 100p 100p 900p 2n)
xdrv2_31 ph2_31 src2_31 vdrive 0 sg13g2_buf_1
cph2_31 ph2_31 0 20f

xcheck1 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph1_9 ph1_10 ph1_11 ph1_12 ph1_13 ph1_14 ph1_15 ph1_16 ph1_17 ph1_18 ph1_19 ph1_20 ph1_21 ph1_22 ph1_23 ph1_24 ph1_25 ph1_26 ph1_27 ph1_28 ph1_29 ph1_30 ph1_31 pat1_0 pat1_1 pat1_2 pat1_3 pat1_4 pat1_5 pat1_6 pat1_7 vdd1 0 hcheck
xcheck2 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 ph2_8 ph2_9 ph2_10 ph2_11 ph2_12 ph2_13 ph2_14 ph2_15 ph2_16 ph2_17 ph2_18 ph2_19 ph2_20 ph2_21 ph2_22 ph2_23 ph2_24 ph2_25 ph2_26 ph2_27 ph2_28 ph2_29 ph2_30 ph2_31 pat2_0 pat2_1 pat2_2 pat2_3 pat2_4 pat2_5 pat2_6 pat2_7 vdd2 0 hcheck

* logic retiming inputs
xsync1_0 sync1_0 pat1_0 vdrive 0 sg13g2_buf_1
xsync1_1 sync1_1 pat1_1 vdrive 0 sg13g2_buf_1
xsync1_2 sync1_2 pat1_2 vdrive 0 sg13g2_buf_1
xsync1_3 sync1_3 pat1_3 vdrive 0 sg13g2_buf_1
xsync1_4 sync1_4 pat1_4 vdrive 0 sg13g2_buf_1
xsync1_5 sync1_5 pat1_5 vdrive 0 sg13g2_buf_1
xsync1_6 sync1_6 pat1_6 vdrive 0 sg13g2_buf_1
xsync1_7 sync1_7 pat1_7 vdrive 0 sg13g2_buf_1
xsync2_0 sync2_0 pat2_0 vdrive 0 sg13g2_buf_1
xsync2_1 sync2_1 pat2_1 vdrive 0 sg13g2_buf_1
xsync2_2 sync2_2 pat2_2 vdrive 0 sg13g2_buf_1
xsync2_3 sync2_3 pat2_3 vdrive 0 sg13g2_buf_1
xsync2_4 sync2_4 pat2_4 vdrive 0 sg13g2_buf_1
xsync2_5 sync2_5 pat2_5 vdrive 0 sg13g2_buf_1
xsync2_6 sync2_6 pat2_6 vdrive 0 sg13g2_buf_1
xsync2_7 sync2_7 pat2_7 vdrive 0 sg13g2_buf_1

.control
tran 1p 11.8n 0 5p

meas tran vsup find v(vdd1) at=0.5n
let vhalf = vsup/2

meas tran level1_0 find v(pat1_0) at=11.7n
meas tran level1_1 find v(pat1_1) at=11.7n
meas tran level1_2 find v(pat1_2) at=11.7n
meas tran level1_3 find v(pat1_3) at=11.7n
meas tran level1_4 find v(pat1_4) at=11.7n
meas tran level1_5 find v(pat1_5) at=11.7n
meas tran level1_6 find v(pat1_6) at=11.7n
meas tran level1_7 find v(pat1_7) at=11.7n
meas tran level2_0 find v(pat2_0) at=11.7n
meas tran level2_1 find v(pat2_1) at=11.7n
meas tran level2_2 find v(pat2_2) at=11.7n
meas tran level2_3 find v(pat2_3) at=11.7n
meas tran level2_4 find v(pat2_4) at=11.7n
meas tran level2_5 find v(pat2_5) at=11.7n
meas tran level2_6 find v(pat2_6) at=11.7n
meas tran level2_7 find v(pat2_7) at=11.7n
meas tran isup avg i(vdd1) from=7.5n to=11.5n

let pattern_1t = 1*(level1_0 gt vhalf) + 2*(level1_1 gt vhalf) + 4*(level1_2 gt vhalf) + 8*(level1_3 gt vhalf) + 16*(level1_4 gt vhalf) + 32*(level1_5 gt vhalf) + 64*(level1_6 gt vhalf) + 128*(level1_7 gt vhalf)
let pattern_2t = 1*(level2_0 gt vhalf) + 2*(level2_1 gt vhalf) + 4*(level2_2 gt vhalf) + 8*(level2_3 gt vhalf) + 16*(level2_4 gt vhalf) + 32*(level2_5 gt vhalf) + 64*(level2_6 gt vhalf) + 128*(level2_7 gt vhalf)
let pattern_1t_ok = pattern_1t eq 240
let pattern_2t_ok = pattern_2t ne 240
let power_uw = -1e6*isup*vsup

echo "pattern_1t = $&pattern_1t"
echo "pattern_2t = $&pattern_2t"
echo "pattern_1t_ok = $&pattern_1t_ok"
echo "pattern_2t_ok = $&pattern_2t_ok"
echo "power_uw = $&power_uw"
.endc
.end
