.subckt hcheck p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 vdd vss

* one inverter on every phase, so the 32 phase loads are equal
xinv0 inverted0 p0 vdd vss sg13g2_inv_1 $ inv_1, lighter than buf_1 in power
xinv1 inverted1 p1 vdd vss sg13g2_inv_1
xinv2 inverted2 p2 vdd vss sg13g2_inv_1
xinv3 inverted3 p3 vdd vss sg13g2_inv_1
xinv4 inverted4 p4 vdd vss sg13g2_inv_1
xinv5 inverted5 p5 vdd vss sg13g2_inv_1
xinv6 inverted6 p6 vdd vss sg13g2_inv_1
xinv7 inverted7 p7 vdd vss sg13g2_inv_1
xinv8 inverted8 p8 vdd vss sg13g2_inv_1
xinv9 inverted9 p9 vdd vss sg13g2_inv_1
xinv10 inverted10 p10 vdd vss sg13g2_inv_1
xinv11 inverted11 p11 vdd vss sg13g2_inv_1
xinv12 inverted12 p12 vdd vss sg13g2_inv_1
xinv13 inverted13 p13 vdd vss sg13g2_inv_1
xinv14 inverted14 p14 vdd vss sg13g2_inv_1
xinv15 inverted15 p15 vdd vss sg13g2_inv_1
xinv16 inverted16 p16 vdd vss sg13g2_inv_1
xinv17 inverted17 p17 vdd vss sg13g2_inv_1
xinv18 inverted18 p18 vdd vss sg13g2_inv_1
xinv19 inverted19 p19 vdd vss sg13g2_inv_1
xinv20 inverted20 p20 vdd vss sg13g2_inv_1
xinv21 inverted21 p21 vdd vss sg13g2_inv_1
xinv22 inverted22 p22 vdd vss sg13g2_inv_1
xinv23 inverted23 p23 vdd vss sg13g2_inv_1
xinv24 inverted24 p24 vdd vss sg13g2_inv_1
xinv25 inverted25 p25 vdd vss sg13g2_inv_1
xinv26 inverted26 p26 vdd vss sg13g2_inv_1
xinv27 inverted27 p27 vdd vss sg13g2_inv_1
xinv28 inverted28 p28 vdd vss sg13g2_inv_1
xinv29 inverted29 p29 vdd vss sg13g2_inv_1
xinv30 inverted30 p30 vdd vss sg13g2_inv_1
xinv31 inverted31 p31 vdd vss sg13g2_inv_1

* clock driver for the eight flip-flops
xclock clock inverted0 vdd vss sg13g2_inv_2 $ 8 clock pins and the row wire, ~55 fF

* data drivers
* the data passes two inverters like the clock. a single inverter puts the sampling
* point about 90 ps after the phase 0 edge at ss and leaves phase 2 little hold margin.
xdata0 data0 inverted2 vdd vss sg13g2_inv_1
xdata1 data1 inverted6 vdd vss sg13g2_inv_1
xdata2 data2 inverted10 vdd vss sg13g2_inv_1
xdata3 data3 inverted14 vdd vss sg13g2_inv_1
xdata4 data4 inverted18 vdd vss sg13g2_inv_1
xdata5 data5 inverted22 vdd vss sg13g2_inv_1
xdata6 data6 inverted26 vdd vss sg13g2_inv_1
xdata7 data7 inverted30 vdd vss sg13g2_inv_1

xtie high vdd vss sg13g2_tiehi

* samplers
* the sampling point lies from 5 ps before to 75 ps after the phase 0 edge, latest for
* falling data at ss, so the hold side of phase 18 has the least margin.
xflop0 pat0 patn0 clock data0 high vdd vss sg13g2_dfrbp_1
xflop1 pat1 patn1 clock data1 high vdd vss sg13g2_dfrbp_1
xflop2 pat2 patn2 clock data2 high vdd vss sg13g2_dfrbp_1
xflop3 pat3 patn3 clock data3 high vdd vss sg13g2_dfrbp_1
xflop4 pat4 patn4 clock data4 high vdd vss sg13g2_dfrbp_1
xflop5 pat5 patn5 clock data5 high vdd vss sg13g2_dfrbp_1
xflop6 pat6 patn6 clock data6 high vdd vss sg13g2_dfrbp_1
xflop7 pat7 patn7 clock data7 high vdd vss sg13g2_dfrbp_1

* wire estimates
cclock clock vss 25f $ row of eight flip-flops
cdata0 data0 vss 3f
cdata1 data1 vss 3f
cdata2 data2 vss 3f
cdata3 data3 vss 3f
cdata4 data4 vss 3f
cdata5 data5 vss 3f
cdata6 data6 vss 3f
cdata7 data7 vss 3f
cpat0 pat0 vss 5f
cpat1 pat1 vss 5f
cpat2 pat2 vss 5f
cpat3 pat3 vss 5f
cpat4 pat4 vss 5f
cpat5 pat5 vss 5f
cpat6 pat6 vss 5f
cpat7 pat7 vss 5f
.ends hcheck
