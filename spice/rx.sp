.subckt rx in out vdd vss

* input stage
xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ inv_1 size, light pad load
xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ 1.5x nmos, threshold near vdd/2

* output driver
xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.503p ad=0.503p ps=3.64u pd=3.64u $ fanout 2, ~40 ps edge into 30 fF
xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u $ same ratio as stage 1 so skews cancel

cmid mid vss 2f $ wire estimate
cout out vss 20f $ wire estimate, clk_rx route to interp and div8
.ends rx
