.subckt matrix rin0 rin1 rin2 rin3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 vcp vcn b0 b1 b2 vdd vss

* band complements for the plate ties
xbinv0 bb0 b0 vdd vss sg13g2_inv_1 $ static line, the smallest inverter serves
xbinv1 bb1 b1 vdd vss sg13g2_inv_1 $ same as xbinv0
xbinv2 bb2 b2 vdd vss sg13g2_inv_1 $ same as xbinv0

* column 0
xcell_0_0 rin0 t0 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_0 rin1 t1 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_0 rin2 t2 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_0 rin3 t3 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 1
xcell_0_1 t0 t4 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_1 t1 t5 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_1 t2 t6 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_1 t3 t7 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 2
xcell_0_2 t4 t8 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_2 t5 t9 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_2 t6 t10 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_2 t7 t11 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 3
xcell_0_3 t8 t12 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_3 t9 t13 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_3 t10 t14 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_3 t11 t15 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 4
xcell_0_4 t12 t16 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_4 t13 t17 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_4 t14 t18 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_4 t15 t19 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 5
xcell_0_5 t16 t20 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_5 t17 t21 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_5 t18 t22 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_5 t19 t23 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 6
xcell_0_6 t20 t24 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_6 t21 t25 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_6 t22 t26 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_6 t23 t27 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 7
xcell_0_7 t24 t28 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_7 t25 t29 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_7 t26 t30 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_7 t27 t31 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 8
xcell_0_8 t28 t32 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_8 t29 t33 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_8 t30 t34 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_8 t31 t35 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 9
xcell_0_9 t32 t36 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_1_9 t33 t37 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_2_9 t34 t38 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_3_9 t35 t39 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* column 9 loads
* Each column 9 tap drives a dummy cell input, so that it carries the load of every other tap.
xdummy_0 t36 dummy0 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xdummy_1 t37 dummy1 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xdummy_2 t38 dummy2 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xdummy_3 t39 dummy3 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* averaging chain
xres_0 t0 t1 vss rppd w=1u l=23u b=0 $ 6.0 kohm, RC of three to four tap spacings on a 35 to 45 fF tap at 500 MHz
xres_1 t1 t2 vss rppd w=1u l=23u b=0
xres_2 t2 t3 vss rppd w=1u l=23u b=0
xres_3 t3 t4 vss rppd w=1u l=23u b=0
xres_4 t4 t5 vss rppd w=1u l=23u b=0
xres_5 t5 t6 vss rppd w=1u l=23u b=0
xres_6 t6 t7 vss rppd w=1u l=23u b=0
xres_7 t7 t8 vss rppd w=1u l=23u b=0
xres_8 t8 t9 vss rppd w=1u l=23u b=0
xres_9 t9 t10 vss rppd w=1u l=23u b=0
xres_10 t10 t11 vss rppd w=1u l=23u b=0
xres_11 t11 t12 vss rppd w=1u l=23u b=0
xres_12 t12 t13 vss rppd w=1u l=23u b=0
xres_13 t13 t14 vss rppd w=1u l=23u b=0
xres_14 t14 t15 vss rppd w=1u l=23u b=0
xres_15 t15 t16 vss rppd w=1u l=23u b=0
xres_16 t16 t17 vss rppd w=1u l=23u b=0
xres_17 t17 t18 vss rppd w=1u l=23u b=0
xres_18 t18 t19 vss rppd w=1u l=23u b=0
xres_19 t19 t20 vss rppd w=1u l=23u b=0
xres_20 t20 t21 vss rppd w=1u l=23u b=0
xres_21 t21 t22 vss rppd w=1u l=23u b=0
xres_22 t22 t23 vss rppd w=1u l=23u b=0
xres_23 t23 t24 vss rppd w=1u l=23u b=0
xres_24 t24 t25 vss rppd w=1u l=23u b=0
xres_25 t25 t26 vss rppd w=1u l=23u b=0
xres_26 t26 t27 vss rppd w=1u l=23u b=0
xres_27 t27 t28 vss rppd w=1u l=23u b=0
xres_28 t28 t29 vss rppd w=1u l=23u b=0
xres_29 t29 t30 vss rppd w=1u l=23u b=0
xres_30 t30 t31 vss rppd w=1u l=23u b=0
xres_31 t31 t32 vss rppd w=1u l=23u b=0
xres_32 t32 t33 vss rppd w=1u l=23u b=0
xres_33 t33 t34 vss rppd w=1u l=23u b=0
xres_34 t34 t35 vss rppd w=1u l=23u b=0
xres_35 t35 t36 vss rppd w=1u l=23u b=0
xres_36 t36 t37 vss rppd w=1u l=23u b=0
xres_37 t37 t38 vss rppd w=1u l=23u b=0
xres_38 t38 t39 vss rppd w=1u l=23u b=0
.ends matrix
