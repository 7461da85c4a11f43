.subckt dcell in out vcp vcn b0 b1 b2 vdd vss

* first starved inverter
xps1 sp1 vcp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide enough to hold vcp near 0.4 V at ss code 0, minimum length keeps the vcp load small for settling
xp1 mid in sp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong enough that the starving device sets the current
xn1 mid in sn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the pmos width for an even trip point
xns1 sn1 vcn vss vss sg13_lv_nmos w=5u l=0.18u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ wide enough to hold vcn near 0.7 V at ss code 0, 0.18 um length keeps the vcn load small for settling

* second starved inverter
xps2 sp2 vcp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as the first stage
xp2 out mid sp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the first stage
xn2 out mid sn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the first stage
xns2 sn2 vcn vss vss sg13_lv_nmos w=5u l=0.18u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ same as the first stage

* band capacitors on mid
* an off plate floats, so the first fall of mid after power-up or a band change pulls it below ground and its switch clamps it, which slows that one edge
xc10 mid cm0 cap_cmim w=1.98u l=1.98u $ 6 fF unit, sized for band overlap at ss
xs10 cm0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch keeps the off residue low
xc11 mid cm1 cap_cmim w=2.8u l=2.8u $ two units
xs11 cm1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its capacitor
xc12 mid cm2 cap_cmim w=3.96u l=3.96u $ four units
xs12 cm2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with its capacitor

* band capacitors on out
xc20 out co0 cap_cmim w=1.98u l=1.98u $ as on mid
xs20 co0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as on mid
xc21 out co1 cap_cmim w=2.8u l=2.8u $ as on mid
xs21 co1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as on mid
xc22 out co2 cap_cmim w=3.96u l=3.96u $ as on mid
xs22 co2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as on mid

* wire estimates
cwmid mid vss 1f
cwout out vss 3f

.ends dcell
