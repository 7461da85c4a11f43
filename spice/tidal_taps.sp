.subckt tidal_taps clk_in p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 c0 c1 c2 c3 c4 c5 b0 b1 b2 swap tr0 tr1 tr2 tr3 tr4 tr5 dec pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 clk_div rst vdd vss

* control word from the logic
xc0 c0_a c0 vdd vss sg13g2_buf_1
xc1 c1_a c1 vdd vss sg13g2_buf_1
xc2 c2_a c2 vdd vss sg13g2_buf_1
xc3 c3_a c3 vdd vss sg13g2_buf_1
xc4 c4_a c4 vdd vss sg13g2_buf_1
xc5 c5_a c5 vdd vss sg13g2_buf_1
xb0 b0_a b0 vdd vss sg13g2_buf_4 ; 84 switch gates a line
xb1 b1_a b1 vdd vss sg13g2_buf_4 ; 84 switch gates a line
xb2 b2_a b2 vdd vss sg13g2_buf_4 ; 84 switch gates a line
xswap swap_a swap vdd vss sg13g2_buf_1
xtr0 tr0_a tr0 vdd vss sg13g2_buf_1
xtr1 tr1_a tr1 vdd vss sg13g2_buf_1
xtr2 tr2_a tr2 vdd vss sg13g2_buf_1
xtr3 tr3_a tr3 vdd vss sg13g2_buf_1
xtr4 tr4_a tr4 vdd vss sg13g2_buf_1
xtr5 tr5_a tr5 vdd vss sg13g2_buf_1
xrst rst_a rst vdd vss sg13g2_buf_1

* clock path
xrx clk_in clk_rx vdd vss rx
xdiv clk_rx clk_div rst_a vdd vss div8
xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0_a b1_a b2_a vdd vss interp
xmatrix rin0 rin1 rin2 rin3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 vcp vcn b0_a b1_a b2_a vdd vss matrix
xdac c0_a c1_a c2_a c3_a c4_a c5_a vcp vcn vdd vss dac

* tap buffers
xob0 t0 ob0 vdd vss obuf
xob1 t1 ob1 vdd vss obuf
xob2 t2 ob2 vdd vss obuf
xob3 t3 ob3 vdd vss obuf
xob4 t4 p0 vdd vss obuf
xob5 t5 p1 vdd vss obuf
xob6 t6 p2 vdd vss obuf
xob7 t7 p3 vdd vss obuf
xob8 t8 p4 vdd vss obuf
xob9 t9 p5 vdd vss obuf
xob10 t10 p6 vdd vss obuf
xob11 t11 p7 vdd vss obuf
xob12 t12 p8 vdd vss obuf
xob13 t13 p9 vdd vss obuf
xob14 t14 p10 vdd vss obuf
xob15 t15 p11 vdd vss obuf
xob16 t16 p12 vdd vss obuf
xob17 t17 p13 vdd vss obuf
xob18 t18 p14 vdd vss obuf
xob19 t19 p15 vdd vss obuf
xob20 t20 p16 vdd vss obuf
xob21 t21 p17 vdd vss obuf
xob22 t22 p18 vdd vss obuf
xob23 t23 p19 vdd vss obuf
xob24 t24 p20 vdd vss obuf
xob25 t25 p21 vdd vss obuf
xob26 t26 p22 vdd vss obuf
xob27 t27 p23 vdd vss obuf
xob28 t28 p24 vdd vss obuf
xob29 t29 p25 vdd vss obuf
xob30 t30 p26 vdd vss obuf
xob31 t31 p27 vdd vss obuf
xob32 t32 p28 vdd vss obuf
xob33 t33 p29 vdd vss obuf
xob34 t34 p30 vdd vss obuf
xob35 t35 p31 vdd vss obuf
xob36 t36 fb vdd vss obuf
xob37 t37 ob37 vdd vss obuf
xob38 t38 ob38 vdd vss obuf
xob39 t39 ob39 vdd vss obuf

* replica lane load on the detector tap
xlane fb vdd vss lane
xfbload fbx fb vdd vss sg13g2_buf_1 ; stands for hcheck's load on phase 0

xpd p0 fb swap_a tr0_a tr1_a tr2_a tr3_a tr4_a tr5_a dec vdd vss pd
xhc p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 vdd vss hcheck
.ends tidal_taps

