.subckt obuf in out vdd vss

* input stage
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, about 6 fF on the tap
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x nmos for equal rise and fall delay

* lane driver
xn2 out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.275p ad=0.85p ps=9.54u pd=6.36u $ 74 ps edge into the lane load at tt
xp2 out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u $ 2x nmos, equal edges

cmid mid vss 1f $ wire estimate
cout out vss 3f $ wire estimate, to the route start
.ends obuf
