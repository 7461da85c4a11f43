.subckt interp in rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd vss

* band complements for the plate ties
xbinv0 bb0 b0 vdd vss sg13g2_inv_1 $ static line, the smallest inverter serves
xbinv1 bb1 b1 vdd vss sg13g2_inv_1 $ same as xbinv0
xbinv2 bb2 b2 vdd vss sg13g2_inv_1 $ same as xbinv0

* cells a and b
xcell_a in a vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xcell_b a b vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* rin0, four from a
xp_0_0 rin0 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u $ twice the nmos for a trip point near vdd/2, four of them drive a cell input of 24 um of gate
xn_0_0 rin0 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u $ half the pmos
xp_0_1 rin0 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_0_1 rin0 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_0_2 rin0 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_0_2 rin0 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_0_3 rin0 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_0_3 rin0 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u

* rin1, three from a and one from b
xp_1_0 rin1 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_1_0 rin1 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_1_1 rin1 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_1_1 rin1 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_1_2 rin1 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_1_2 rin1 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_1_3 rin1 b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_1_3 rin1 b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u

* rin2, two from a and two from b
xp_2_0 rin2 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_2_0 rin2 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_2_1 rin2 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_2_1 rin2 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_2_2 rin2 b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_2_2 rin2 b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_2_3 rin2 b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_2_3 rin2 b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u

* rin3, one from a and three from b
xp_3_0 rin3 a vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_3_0 rin3 a vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_3_1 rin3 b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_3_1 rin3 b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_3_2 rin3 b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_3_2 rin3 b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_3_3 rin3 b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_3_3 rin3 b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u

* pad, four from b
* These make the load on b equal to the load on a. They mirror rin0 and drive a dummy cell input like it.
xp_4_0 pad b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_4_0 pad b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_4_1 pad b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_4_1 pad b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_4_2 pad b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_4_2 pad b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xp_4_3 pad b vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xn_4_3 pad b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u

* dummy cell inputs
* a drives the input of cell b, so b and pad get one dummy cell input each.
xload_b b load_b vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell
xload_pad pad load_pad vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss dcell

* wire estimates
* a and b carry what a drawn matrix tap carries outside its cell, the matching comb and the next cell's input track
cwire_a a vss 20f
cwire_b b vss 20f
cwire_rin0 rin0 vss 5f
cwire_rin1 rin1 vss 5f
cwire_rin2 rin2 vss 5f
cwire_rin3 rin3 vss 5f
cwire_pad pad vss 5f
cwire_load_b load_b vss 1f
cwire_load_pad load_pad vss 1f
.ends interp
