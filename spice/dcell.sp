.subckt dcell in out vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss

* first starved inverter
xps1 sp1 vcp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ twice the minimum length for flicker and output resistance, twice the nmos width for an even trip point
xp1 mid in sp1 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ as wide as its starving device so that the bias sets the current
xn1 mid in sn1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ as wide as its starving device so that the bias sets the current
xns1 sn1 vcn vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ carries band 0 above 520 MHz at ss with vcn near 0.78 V, twice the minimum length

* second starved inverter
xps2 sp2 vcp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as the first stage
xp2 out mid sp2 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as the first stage
xn2 out mid sn2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as the first stage
xns2 sn2 vcn vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as the first stage

* band capacitors on mid
* an off bottom plate is tied to its top plate by a small nmos, because a floating plate drifts below ground and its switch clamps it on the next falling edge
xcm0 mid bm0 cap_cmim w=2.68u l=2.68u $ 11.2 fF, sets the band step; ss, where the dac spans the least, keeps the smallest overlap (54% on the extracted matrix)
xsm0 bm0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 20 ps of rc with its capacitor at ss
xtm0 bm0 bb0 mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level
xcm1 mid bm1 cap_cmim w=3.83u l=3.83u $ 22.6 fF, two units and the growth of the delay, so that the step into band 2 equals the first
xsm1 bm1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its capacitor
xtm1 bm1 bb1 mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as xtm0
xcm2 mid bm2 cap_cmim w=5.6u l=5.6u $ 48 fF, sized like xcm1 for the step into band 4
xsm2 bm2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with its capacitor
xtm2 bm2 bb2 mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as xtm0

* band capacitors on out
xco0 out bo0 cap_cmim w=2.68u l=2.68u $ as on mid
xso0 bo0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as on mid
xto0 bo0 bb0 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as on mid
xco1 out bo1 cap_cmim w=3.83u l=3.83u $ as on mid
xso1 bo1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as on mid
xto1 bo1 bb1 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as on mid
xco2 out bo2 cap_cmim w=5.6u l=5.6u $ as on mid
xso2 bo2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as on mid
xto2 bo2 bb2 out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as on mid

* wire estimates, from the drawn unit's extraction
* The matrix is simulated from its layout, so these serve the schematic cells outside it.
cwmid mid vss 20f
cwout out vss 17f

.ends dcell
