bands bench, lock range of every band at the lock-code limits 8 and 55
.option klu

.include $ROOT/spice/interp.sp

vdd vdd 0 {vdd}

* logic levels through kit buffers
* each level is a 0 or 1 source scaled by the supply, so that the control section can set it by alter
* instead of alterparam, which parses the whole deck again for every case
vbit0 bit0 0 0
bcode0 code0_l 0 v = v(vdd)*v(bit0)
xcode0 c0 code0_l vdd 0 sg13g2_buf_1
vbit1 bit1 0 0
bcode1 code1_l 0 v = v(vdd)*v(bit1)
xcode1 c1 code1_l vdd 0 sg13g2_buf_1
vbit2 bit2 0 0
bcode2 code2_l 0 v = v(vdd)*v(bit2)
xcode2 c2 code2_l vdd 0 sg13g2_buf_1
vbit3 bit3 0 0
bcode3 code3_l 0 v = v(vdd)*v(bit3)
xcode3 c3 code3_l vdd 0 sg13g2_buf_1
vbit4 bit4 0 0
bcode4 code4_l 0 v = v(vdd)*v(bit4)
xcode4 c4 code4_l vdd 0 sg13g2_buf_1
vbit5 bit5 0 0
bcode5 code5_l 0 v = v(vdd)*v(bit5)
xcode5 c5 code5_l vdd 0 sg13g2_buf_1
vband0 bandbit0 0 0
bband0 band0_l 0 v = v(vdd)*v(bandbit0)
xband0 b0 band0_l vdd 0 sg13g2_buf_4 $ as at the top level
vband1 bandbit1 0 0
bband1 band1_l 0 v = v(vdd)*v(bandbit1)
xband1 b1 band1_l vdd 0 sg13g2_buf_4 $ as at the top level
vband2 bandbit2 0 0
bband2 band2_l 0 v = v(vdd)*v(bandbit2)
xband2 b2 band2_l vdd 0 sg13g2_buf_4 $ as at the top level

* input clock, 50 ohm source and 100 ps edges into the receiver, its edges written for each case
* The blend inverters of the interpolator invert, so the input starts low and its first high phase
* lasts a whole period. The timed rising wave at the taps then follows a long low phase of the taps
* and not the edge out of the operating point.
vclk clk_unit 0 pwl(0 0 100p 1 1.9n 1 2n 0)
vtimer timer 0 pwl(0 0 3.8n 0 3.9n 1)
bclk src 0 v = v(vdd)*v(clk_unit)
rsrc src clk 50
xrx clk clk_rx vdd 0 rx

* bias, interpolator and matrix
xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac
xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp
xmatrix rin0 rin1 rin2 rin3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 vcp vcn b0 b1 b2 vdd 0 matrix

* tap buffers with their lane loads
xobuf0 t0 out0 vdd 0 obuf
xobuf1 t1 out1 vdd 0 obuf
xobuf2 t2 out2 vdd 0 obuf
xobuf3 t3 out3 vdd 0 obuf
xobuf4 t4 out4 vdd 0 obuf
xobuf5 t5 out5 vdd 0 obuf
xobuf6 t6 out6 vdd 0 obuf
xobuf7 t7 out7 vdd 0 obuf
xobuf8 t8 out8 vdd 0 obuf
xobuf9 t9 out9 vdd 0 obuf
xobuf10 t10 out10 vdd 0 obuf
xobuf11 t11 out11 vdd 0 obuf
xobuf12 t12 out12 vdd 0 obuf
xobuf13 t13 out13 vdd 0 obuf
xobuf14 t14 out14 vdd 0 obuf
xobuf15 t15 out15 vdd 0 obuf
xobuf16 t16 out16 vdd 0 obuf
xobuf17 t17 out17 vdd 0 obuf
xobuf18 t18 out18 vdd 0 obuf
xobuf19 t19 out19 vdd 0 obuf
xobuf20 t20 out20 vdd 0 obuf
xobuf21 t21 out21 vdd 0 obuf
xobuf22 t22 out22 vdd 0 obuf
xobuf23 t23 out23 vdd 0 obuf
xobuf24 t24 out24 vdd 0 obuf
xobuf25 t25 out25 vdd 0 obuf
xobuf26 t26 out26 vdd 0 obuf
xobuf27 t27 out27 vdd 0 obuf
xobuf28 t28 out28 vdd 0 obuf
xobuf29 t29 out29 vdd 0 obuf
xobuf30 t30 out30 vdd 0 obuf
xobuf31 t31 out31 vdd 0 obuf
xobuf32 t32 out32 vdd 0 obuf
xobuf33 t33 out33 vdd 0 obuf
xobuf34 t34 out34 vdd 0 obuf
xobuf35 t35 out35 vdd 0 obuf
xobuf36 t36 out36 vdd 0 obuf
xobuf37 t37 out37 vdd 0 obuf
xobuf38 t38 out38 vdd 0 obuf
xobuf39 t39 out39 vdd 0 obuf
xlane0 out0 vdd 0 lane
xlane1 out1 vdd 0 lane
xlane2 out2 vdd 0 lane
xlane3 out3 vdd 0 lane
xlane4 out4 vdd 0 lane
xlane5 out5 vdd 0 lane
xlane6 out6 vdd 0 lane
xlane7 out7 vdd 0 lane
xlane8 out8 vdd 0 lane
xlane9 out9 vdd 0 lane
xlane10 out10 vdd 0 lane
xlane11 out11 vdd 0 lane
xlane12 out12 vdd 0 lane
xlane13 out13 vdd 0 lane
xlane14 out14 vdd 0 lane
xlane15 out15 vdd 0 lane
xlane16 out16 vdd 0 lane
xlane17 out17 vdd 0 lane
xlane18 out18 vdd 0 lane
xlane19 out19 vdd 0 lane
xlane20 out20 vdd 0 lane
xlane21 out21 vdd 0 lane
xlane22 out22 vdd 0 lane
xlane23 out23 vdd 0 lane
xlane24 out24 vdd 0 lane
xlane25 out25 vdd 0 lane
xlane26 out26 vdd 0 lane
xlane27 out27 vdd 0 lane
xlane28 out28 vdd 0 lane
xlane29 out29 vdd 0 lane
xlane30 out30 vdd 0 lane
xlane31 out31 vdd 0 lane
xlane32 out32 vdd 0 lane
xlane33 out33 vdd 0 lane
xlane34 out34 vdd 0 lane
xlane35 out35 vdd 0 lane
xlane36 out36 vdd 0 lane
xlane37 out37 vdd 0 lane
xlane38 out38 vdd 0 lane
xlane39 out39 vdd 0 lane

* operating point start
* Newton reaches the operating point from these guesses, for a low input, in 20 to 50 iterations. Without
* them the first attempt fails and gmin stepping brings the count to about 550, because the starved sources
* and the off band plates carry only leakage. The code nodes are set for code 55 and serve code 8 as well.
* Source-driven nodes are left out, because a nodeset on every node stopped ngspice under KLU.
.nodeset v(xdac.x)=0.56 v(xdac.y)=0.35 v(xdac.z)=0.56 v(xdac.su)=0.01 v(xdac.gn)=0.5 v(xdac.gp)=0.62 v(xdac.gk)=0.14 v(xdac.gs)=0
.nodeset v(xdac.nref)=0.3 v(xdac.pref)=0.66 v(xdac.fd)=0.43 v(xdac.fe)=0.43 v(xdac.fp)=0.51
.nodeset v(vcp)=0.42 v(vcn)=0.62 v(xdac.dumpp)=0.26 v(xdac.dumpn)=0.78
.nodeset v(xdac.nn0)=0.25 v(xdac.nn1)=0.25 v(xdac.nn2)=0.25 v(xdac.nn3)=0.4 v(xdac.nn4)=0.25 v(xdac.nn5)=0.25
.nodeset v(xdac.np0)=0.79 v(xdac.np1)=0.79 v(xdac.np2)=0.8 v(xdac.np3)=0.65 v(xdac.np4)=0.8 v(xdac.np5)=0.8
.nodeset v(xinterp.a)=0 v(xinterp.b)=0 v(xinterp.xcell_a.mid)={vdd} v(xinterp.xcell_b.mid)={vdd} v(xinterp.xload_b.mid)={vdd} v(xinterp.xload_pad.mid)=0
.nodeset v(rin0)={vdd} v(rin1)={vdd} v(rin2)={vdd} v(rin3)={vdd}
.nodeset v(t0)={vdd} v(t1)={vdd} v(t2)={vdd} v(t3)={vdd} v(xmatrix.xcell_0_0.mid)=0 v(xmatrix.xcell_1_0.mid)=0 v(xmatrix.xcell_2_0.mid)=0 v(xmatrix.xcell_3_0.mid)=0
.nodeset v(t4)={vdd} v(t5)={vdd} v(t6)={vdd} v(t7)={vdd} v(xmatrix.xcell_0_1.mid)=0 v(xmatrix.xcell_1_1.mid)=0 v(xmatrix.xcell_2_1.mid)=0 v(xmatrix.xcell_3_1.mid)=0
.nodeset v(t8)={vdd} v(t9)={vdd} v(t10)={vdd} v(t11)={vdd} v(xmatrix.xcell_0_2.mid)=0 v(xmatrix.xcell_1_2.mid)=0 v(xmatrix.xcell_2_2.mid)=0 v(xmatrix.xcell_3_2.mid)=0
.nodeset v(t12)={vdd} v(t13)={vdd} v(t14)={vdd} v(t15)={vdd} v(xmatrix.xcell_0_3.mid)=0 v(xmatrix.xcell_1_3.mid)=0 v(xmatrix.xcell_2_3.mid)=0 v(xmatrix.xcell_3_3.mid)=0
.nodeset v(t16)={vdd} v(t17)={vdd} v(t18)={vdd} v(t19)={vdd} v(xmatrix.xcell_0_4.mid)=0 v(xmatrix.xcell_1_4.mid)=0 v(xmatrix.xcell_2_4.mid)=0 v(xmatrix.xcell_3_4.mid)=0
.nodeset v(t20)={vdd} v(t21)={vdd} v(t22)={vdd} v(t23)={vdd} v(xmatrix.xcell_0_5.mid)=0 v(xmatrix.xcell_1_5.mid)=0 v(xmatrix.xcell_2_5.mid)=0 v(xmatrix.xcell_3_5.mid)=0
.nodeset v(t24)={vdd} v(t25)={vdd} v(t26)={vdd} v(t27)={vdd} v(xmatrix.xcell_0_6.mid)=0 v(xmatrix.xcell_1_6.mid)=0 v(xmatrix.xcell_2_6.mid)=0 v(xmatrix.xcell_3_6.mid)=0
.nodeset v(t28)={vdd} v(t29)={vdd} v(t30)={vdd} v(t31)={vdd} v(xmatrix.xcell_0_7.mid)=0 v(xmatrix.xcell_1_7.mid)=0 v(xmatrix.xcell_2_7.mid)=0 v(xmatrix.xcell_3_7.mid)=0
.nodeset v(t32)={vdd} v(t33)={vdd} v(t34)={vdd} v(t35)={vdd} v(xmatrix.xcell_0_8.mid)=0 v(xmatrix.xcell_1_8.mid)=0 v(xmatrix.xcell_2_8.mid)=0 v(xmatrix.xcell_3_8.mid)=0
.nodeset v(t36)={vdd} v(t37)={vdd} v(t38)={vdd} v(t39)={vdd} v(xmatrix.xcell_0_9.mid)=0 v(xmatrix.xcell_1_9.mid)=0 v(xmatrix.xcell_2_9.mid)=0 v(xmatrix.xcell_3_9.mid)=0
.nodeset v(xmatrix.dummy0)={vdd} v(xmatrix.dummy1)={vdd} v(xmatrix.dummy2)={vdd} v(xmatrix.dummy3)={vdd} v(xmatrix.xdummy_0.mid)=0 v(xmatrix.xdummy_1.mid)=0 v(xmatrix.xdummy_2.mid)=0 v(xmatrix.xdummy_3.mid)=0
.nodeset v(xmatrix.xcell_0_0.sp1)={vdd} v(xmatrix.xcell_0_0.sp2)={vdd} v(xmatrix.xcell_0_0.sn1)=0 v(xmatrix.xcell_0_0.sn2)=0 v(xmatrix.xcell_1_0.sp1)={vdd} v(xmatrix.xcell_1_0.sp2)={vdd} v(xmatrix.xcell_1_0.sn1)=0 v(xmatrix.xcell_1_0.sn2)=0
.nodeset v(xmatrix.xcell_2_0.sp1)={vdd} v(xmatrix.xcell_2_0.sp2)={vdd} v(xmatrix.xcell_2_0.sn1)=0 v(xmatrix.xcell_2_0.sn2)=0 v(xmatrix.xcell_3_0.sp1)={vdd} v(xmatrix.xcell_3_0.sp2)={vdd} v(xmatrix.xcell_3_0.sn1)=0 v(xmatrix.xcell_3_0.sn2)=0
.nodeset v(xmatrix.xcell_0_1.sp1)={vdd} v(xmatrix.xcell_0_1.sp2)={vdd} v(xmatrix.xcell_0_1.sn1)=0 v(xmatrix.xcell_0_1.sn2)=0 v(xmatrix.xcell_1_1.sp1)={vdd} v(xmatrix.xcell_1_1.sp2)={vdd} v(xmatrix.xcell_1_1.sn1)=0 v(xmatrix.xcell_1_1.sn2)=0
.nodeset v(xmatrix.xcell_2_1.sp1)={vdd} v(xmatrix.xcell_2_1.sp2)={vdd} v(xmatrix.xcell_2_1.sn1)=0 v(xmatrix.xcell_2_1.sn2)=0 v(xmatrix.xcell_3_1.sp1)={vdd} v(xmatrix.xcell_3_1.sp2)={vdd} v(xmatrix.xcell_3_1.sn1)=0 v(xmatrix.xcell_3_1.sn2)=0
.nodeset v(xmatrix.xcell_0_2.sp1)={vdd} v(xmatrix.xcell_0_2.sp2)={vdd} v(xmatrix.xcell_0_2.sn1)=0 v(xmatrix.xcell_0_2.sn2)=0 v(xmatrix.xcell_1_2.sp1)={vdd} v(xmatrix.xcell_1_2.sp2)={vdd} v(xmatrix.xcell_1_2.sn1)=0 v(xmatrix.xcell_1_2.sn2)=0
.nodeset v(xmatrix.xcell_2_2.sp1)={vdd} v(xmatrix.xcell_2_2.sp2)={vdd} v(xmatrix.xcell_2_2.sn1)=0 v(xmatrix.xcell_2_2.sn2)=0 v(xmatrix.xcell_3_2.sp1)={vdd} v(xmatrix.xcell_3_2.sp2)={vdd} v(xmatrix.xcell_3_2.sn1)=0 v(xmatrix.xcell_3_2.sn2)=0
.nodeset v(xmatrix.xcell_0_3.sp1)={vdd} v(xmatrix.xcell_0_3.sp2)={vdd} v(xmatrix.xcell_0_3.sn1)=0 v(xmatrix.xcell_0_3.sn2)=0 v(xmatrix.xcell_1_3.sp1)={vdd} v(xmatrix.xcell_1_3.sp2)={vdd} v(xmatrix.xcell_1_3.sn1)=0 v(xmatrix.xcell_1_3.sn2)=0
.nodeset v(xmatrix.xcell_2_3.sp1)={vdd} v(xmatrix.xcell_2_3.sp2)={vdd} v(xmatrix.xcell_2_3.sn1)=0 v(xmatrix.xcell_2_3.sn2)=0 v(xmatrix.xcell_3_3.sp1)={vdd} v(xmatrix.xcell_3_3.sp2)={vdd} v(xmatrix.xcell_3_3.sn1)=0 v(xmatrix.xcell_3_3.sn2)=0
.nodeset v(xmatrix.xcell_0_4.sp1)={vdd} v(xmatrix.xcell_0_4.sp2)={vdd} v(xmatrix.xcell_0_4.sn1)=0 v(xmatrix.xcell_0_4.sn2)=0 v(xmatrix.xcell_1_4.sp1)={vdd} v(xmatrix.xcell_1_4.sp2)={vdd} v(xmatrix.xcell_1_4.sn1)=0 v(xmatrix.xcell_1_4.sn2)=0
.nodeset v(xmatrix.xcell_2_4.sp1)={vdd} v(xmatrix.xcell_2_4.sp2)={vdd} v(xmatrix.xcell_2_4.sn1)=0 v(xmatrix.xcell_2_4.sn2)=0 v(xmatrix.xcell_3_4.sp1)={vdd} v(xmatrix.xcell_3_4.sp2)={vdd} v(xmatrix.xcell_3_4.sn1)=0 v(xmatrix.xcell_3_4.sn2)=0
.nodeset v(xmatrix.xcell_0_5.sp1)={vdd} v(xmatrix.xcell_0_5.sp2)={vdd} v(xmatrix.xcell_0_5.sn1)=0 v(xmatrix.xcell_0_5.sn2)=0 v(xmatrix.xcell_1_5.sp1)={vdd} v(xmatrix.xcell_1_5.sp2)={vdd} v(xmatrix.xcell_1_5.sn1)=0 v(xmatrix.xcell_1_5.sn2)=0
.nodeset v(xmatrix.xcell_2_5.sp1)={vdd} v(xmatrix.xcell_2_5.sp2)={vdd} v(xmatrix.xcell_2_5.sn1)=0 v(xmatrix.xcell_2_5.sn2)=0 v(xmatrix.xcell_3_5.sp1)={vdd} v(xmatrix.xcell_3_5.sp2)={vdd} v(xmatrix.xcell_3_5.sn1)=0 v(xmatrix.xcell_3_5.sn2)=0
.nodeset v(xmatrix.xcell_0_6.sp1)={vdd} v(xmatrix.xcell_0_6.sp2)={vdd} v(xmatrix.xcell_0_6.sn1)=0 v(xmatrix.xcell_0_6.sn2)=0 v(xmatrix.xcell_1_6.sp1)={vdd} v(xmatrix.xcell_1_6.sp2)={vdd} v(xmatrix.xcell_1_6.sn1)=0 v(xmatrix.xcell_1_6.sn2)=0
.nodeset v(xmatrix.xcell_2_6.sp1)={vdd} v(xmatrix.xcell_2_6.sp2)={vdd} v(xmatrix.xcell_2_6.sn1)=0 v(xmatrix.xcell_2_6.sn2)=0 v(xmatrix.xcell_3_6.sp1)={vdd} v(xmatrix.xcell_3_6.sp2)={vdd} v(xmatrix.xcell_3_6.sn1)=0 v(xmatrix.xcell_3_6.sn2)=0
.nodeset v(xmatrix.xcell_0_7.sp1)={vdd} v(xmatrix.xcell_0_7.sp2)={vdd} v(xmatrix.xcell_0_7.sn1)=0 v(xmatrix.xcell_0_7.sn2)=0 v(xmatrix.xcell_1_7.sp1)={vdd} v(xmatrix.xcell_1_7.sp2)={vdd} v(xmatrix.xcell_1_7.sn1)=0 v(xmatrix.xcell_1_7.sn2)=0
.nodeset v(xmatrix.xcell_2_7.sp1)={vdd} v(xmatrix.xcell_2_7.sp2)={vdd} v(xmatrix.xcell_2_7.sn1)=0 v(xmatrix.xcell_2_7.sn2)=0 v(xmatrix.xcell_3_7.sp1)={vdd} v(xmatrix.xcell_3_7.sp2)={vdd} v(xmatrix.xcell_3_7.sn1)=0 v(xmatrix.xcell_3_7.sn2)=0
.nodeset v(xmatrix.xcell_0_8.sp1)={vdd} v(xmatrix.xcell_0_8.sp2)={vdd} v(xmatrix.xcell_0_8.sn1)=0 v(xmatrix.xcell_0_8.sn2)=0 v(xmatrix.xcell_1_8.sp1)={vdd} v(xmatrix.xcell_1_8.sp2)={vdd} v(xmatrix.xcell_1_8.sn1)=0 v(xmatrix.xcell_1_8.sn2)=0
.nodeset v(xmatrix.xcell_2_8.sp1)={vdd} v(xmatrix.xcell_2_8.sp2)={vdd} v(xmatrix.xcell_2_8.sn1)=0 v(xmatrix.xcell_2_8.sn2)=0 v(xmatrix.xcell_3_8.sp1)={vdd} v(xmatrix.xcell_3_8.sp2)={vdd} v(xmatrix.xcell_3_8.sn1)=0 v(xmatrix.xcell_3_8.sn2)=0
.nodeset v(xmatrix.xcell_0_9.sp1)={vdd} v(xmatrix.xcell_0_9.sp2)={vdd} v(xmatrix.xcell_0_9.sn1)=0 v(xmatrix.xcell_0_9.sn2)=0 v(xmatrix.xcell_1_9.sp1)={vdd} v(xmatrix.xcell_1_9.sp2)={vdd} v(xmatrix.xcell_1_9.sn1)=0 v(xmatrix.xcell_1_9.sn2)=0
.nodeset v(xmatrix.xcell_2_9.sp1)={vdd} v(xmatrix.xcell_2_9.sp2)={vdd} v(xmatrix.xcell_2_9.sn1)=0 v(xmatrix.xcell_2_9.sn2)=0 v(xmatrix.xcell_3_9.sp1)={vdd} v(xmatrix.xcell_3_9.sp2)={vdd} v(xmatrix.xcell_3_9.sn1)=0 v(xmatrix.xcell_3_9.sn2)=0
.nodeset v(xmatrix.xdummy_0.sp1)={vdd} v(xmatrix.xdummy_0.sp2)={vdd} v(xmatrix.xdummy_0.sn1)=0 v(xmatrix.xdummy_0.sn2)=0 v(xmatrix.xdummy_1.sp1)={vdd} v(xmatrix.xdummy_1.sp2)={vdd} v(xmatrix.xdummy_1.sn1)=0 v(xmatrix.xdummy_1.sn2)=0
.nodeset v(xmatrix.xdummy_2.sp1)={vdd} v(xmatrix.xdummy_2.sp2)={vdd} v(xmatrix.xdummy_2.sn1)=0 v(xmatrix.xdummy_2.sn2)=0 v(xmatrix.xdummy_3.sp1)={vdd} v(xmatrix.xdummy_3.sp2)={vdd} v(xmatrix.xdummy_3.sn1)=0 v(xmatrix.xdummy_3.sn2)=0
.nodeset v(xinterp.xcell_a.sp1)={vdd} v(xinterp.xcell_a.sp2)={vdd} v(xinterp.xcell_a.sn1)=0 v(xinterp.xcell_a.sn2)=0 v(xinterp.xcell_b.sp1)={vdd} v(xinterp.xcell_b.sp2)={vdd} v(xinterp.xcell_b.sn1)=0 v(xinterp.xcell_b.sn2)=0
.nodeset v(xinterp.xload_b.sp1)={vdd} v(xinterp.xload_b.sp2)={vdd} v(xinterp.xload_b.sn1)=0 v(xinterp.xload_b.sn2)=0 v(xinterp.xload_pad.sp1)={vdd} v(xinterp.xload_pad.sp2)={vdd} v(xinterp.xload_pad.sn1)=0 v(xinterp.xload_pad.sn2)=0

.control
let spans = vector(16)
let guess = vector(16)
let period = 1.9n
let span = 0
let case = 0
let band = 0
let code = 0
let runs = 0
let tries = 0
let tstop = 0
let tmax = 0
let index = 0
let step_band = 1.13
let stretch = 1.22
let good = 1
let vstop = 0.6*@vdd[dc]

* rising wave from t4 to t36, the first one after the long first low phase
* The input period is the expected span. The run halts at the first point past the rise of t36 after
* two periods, by when the first falling wave has left t36, and is repeated with a longer period only
* where that edge was not reached within 2.8 periods.
while case < 16
  let band = floor(case/2)
  let code = 8 + 47*(case - 2*band)
  let tries = 0
  let span = 0
  while tries < 2
    let bit = 0
    while bit < 6
      let level = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
      alter vbit$&bit dc = $&level
      let bit = bit + 1
    end
    let bit = 0
    while bit < 3
      let level = floor(band/2^bit) - 2*floor(band/2^(bit + 1))
      alter vband$&bit dc = $&level
      let bit = bit + 1
    end
    let p1 = period + 100p
    let p2 = 1.5*period
    let p3 = 1.5*period + 100p
    let p4 = 2*period
    let p5 = 2*period + 100p
    let p6 = 2.5*period
    let p7 = 2.5*period + 100p
    let p8 = 3*period
    let p9 = 3*period + 100p
    alter @vclk[pwl] = [ 0 0 100p 1 $&period 1 $&p1 0 $&p2 0 $&p3 1 $&p4 1 $&p5 0 $&p6 0 $&p7 1 $&p8 1 $&p9 0 ]
    let tmax = period/50
    let tstop = 2.8*period
    let twait = 2*period

    * A stop on time also sets a breakpoint in the run left paused by the case before, which fails
    * whenever that run ended after twait. The wait is carried by the timer node instead. Its rise
    * shares the clock corners at twait and p5, so it adds no breakpoint, and it passes 0.01 at 1 ps
    * after twait.
    alter @vtimer[pwl] = [ 0 0 $&twait 0 $&p5 1 ]
    delete all
    stop when v(timer) > 0.01 when v(t36) > $&vstop
    tran 1p $&tstop 0 $&tmax
    let runs = runs + 1
    meas tran vsup find v(vdd) at=10p
    let vhalf = vsup/2
    let edge4 = 0
    let edge8 = 0
    let edge12 = 0
    let edge16 = 0
    let edge20 = 0
    let edge24 = 0
    let edge28 = 0
    let edge32 = 0
    let edge36 = 0
    meas tran edge4 when v(t4)=$&vhalf rise=1 td=$&period
    meas tran edge8 when v(t8)=$&vhalf rise=1 td=$&edge4
    meas tran edge12 when v(t12)=$&vhalf rise=1 td=$&edge8
    meas tran edge16 when v(t16)=$&vhalf rise=1 td=$&edge12
    meas tran edge20 when v(t20)=$&vhalf rise=1 td=$&edge16
    meas tran edge24 when v(t24)=$&vhalf rise=1 td=$&edge20
    meas tran edge28 when v(t28)=$&vhalf rise=1 td=$&edge24
    meas tran edge32 when v(t32)=$&vhalf rise=1 td=$&edge28
    meas tran edge36 when v(t36)=$&vhalf rise=1 td=$&edge32
    let tries = tries + 1
    if edge36 > edge4 & edge4 > period
      let span = edge36 - edge4
      let tries = 2
    else
      let period = 1.4*period
    end
  end
  if span = 0
    let good = 0
  end
  let spans[$&case] = span
  let span_ps = 1e12*span
  echo "band $&band code $&code span $&span_ps ps"

  * next guess from the spans already known
  if code = 8
    let period = stretch*span
  else
    let index = case - 1
    let low = spans[$&index]
    let stretch = span/low
    if band > 0
      let index = case - 3
      let step_band = low/spans[$&index]
    end
    let period = step_band*low
  end
  let case = case + 1
end
echo "transients = $&runs"

* range and overlap, printed only when every span was measured
if good = 1
  let f_low = 1/spans[1]
  let f_high = 1/spans[0]
  let overlap = 100
  let n = 0
  while n < 8
    let index = 2*n
    let top = 1/spans[$&index]
    let index = 2*n + 1
    let bottom = 1/spans[$&index]
    let f_low = (f_low + bottom - abs(f_low - bottom))/2
    let f_high = (f_high + top + abs(f_high - top))/2
    if n > 0
      let upper = (top + last_top - abs(top - last_top))/2
      let lower = (bottom + last_bottom + abs(bottom - last_bottom))/2
      let width = top - bottom
      let last_width = last_top - last_bottom
      let wider = (width + last_width + abs(width - last_width))/2
      let share = 100*(upper - lower)/wider
      let overlap = (overlap + share - abs(overlap - share))/2
    end
    let last_top = top
    let last_bottom = bottom
    let n = n + 1
  end
  let f_low_mhz = 1e-6*f_low
  let f_high_mhz = 1e-6*f_high
  let overlap_pct = overlap
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
  echo "overlap_pct = $&overlap_pct"
end
.endc
.end
