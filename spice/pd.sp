.subckt pd ref fb swap tr0 tr1 tr2 tr3 tr4 tr5 dec vdd vss

* swap mux
xmuxclk clk_mux ref fb swap vdd vss sg13g2_mux2_2 $ x2 output keeps the driver input edge short
xmuxdata data_mux fb ref swap vdd vss sg13g2_mux2_2 $ same cell as the clock mux, so the swap cancels the mux skew
cw_clk_mux clk_mux vss 2f $ wire estimate
cw_data_mux data_mux vss 2f $ wire estimate

* trim line
* the pull-up bypasses the resistor, so the node is back at vdd before the timed falling edge at any code
xclkdrvp clk_trim_b clk_mux vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ recharges 63 units in well under half a period
xclkdrvn clk_drive_b clk_mux vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small next to the rppd, so rc sets the step
xclkres clk_drive_b clk_trim_b vss rppd w=1u l=4.9u b=0 $ sets the step, about 2.3 ps at tt
cw_clk_drive clk_drive_b vss 1f $ wire estimate
cw_clk_trim clk_trim_b vss 3f $ wire estimate

* binary weighted units
* an off bottom plate is held at the top plate by a small nmos, because a floating plate drifts negative and the switch clamps it on the falling edge
xinvtr0p tr0_b tr0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum
xinvtr0n tr0_b tr0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xcap0 clk_trim_b bottom0 cap_cmim w=1.14u l=1.14u $ 1 minimum cmim unit
xsw0 bottom0 tr0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ scaled with the cap, so the off residue stays binary
xeq0 bottom0 tr0_b clk_trim_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level

xinvtr1p tr1_b tr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum
xinvtr1n tr1_b tr1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xcap1 clk_trim_b bottom1 cap_cmim w=1.14u l=2.28u $ 2 minimum cmim units
xsw1 bottom1 tr1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with the cap, so the off residue stays binary
xeq1 bottom1 tr1_b clk_trim_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level

xinvtr2p tr2_b tr2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum
xinvtr2n tr2_b tr2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xcap2 clk_trim_b bottom2 cap_cmim w=2.28u l=2.28u $ 4 minimum cmim units
xsw2 bottom2 tr2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with the cap, so the off residue stays binary
xeq2 bottom2 tr2_b clk_trim_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level

xinvtr3p tr3_b tr3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum
xinvtr3n tr3_b tr3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xcap3 clk_trim_b bottom3 cap_cmim w=2.28u l=4.56u $ 8 minimum cmim units
xsw3 bottom3 tr3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ scaled with the cap, so the off residue stays binary
xeq3 bottom3 tr3_b clk_trim_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level

xinvtr4p tr4_b tr4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum
xinvtr4n tr4_b tr4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xcap4 clk_trim_b bottom4 cap_cmim w=4.56u l=4.56u $ 16 minimum cmim units
xsw4 bottom4 tr4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ scaled with the cap, so the off residue stays binary
xeq4 bottom4 tr4_b clk_trim_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level

xinvtr5p tr5_b tr5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum
xinvtr5n tr5_b tr5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xcap5 clk_trim_b bottom5 cap_cmim w=4.56u l=9.12u $ 32 minimum cmim units
xsw5 bottom5 tr5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ scaled with the cap, so the off residue stays binary
xeq5 bottom5 tr5_b clk_trim_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds the dc level

* clock restore
xclkrcvp clk_sharp clk_trim_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against its load, so its lag barely depends on the node slope
xclkrcvn clk_sharp clk_trim_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near mid-rail
xclkinvp clk_sharp_b clk_sharp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ light load on the receiver
xclkinvn clk_sharp_b clk_sharp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ light load on the receiver
xclkbufp clk clk_sharp_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the tail and four precharge gates
xclkbufn clk clk_sharp_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the tail and four precharge gates
cw_clk_sharp clk_sharp vss 1f $ wire estimate
cw_clk_sharp_b clk_sharp_b vss 1f $ wire estimate
cw_clk clk vss 2f $ wire estimate

* fixed data delay
* a quarter-scale copy of the trim line, so its delay tracks the clock path over corners
* the cap is more than a quarter of the code 32 load because it also covers the latch aperture
xdatadrvp data_delay_b data_mux vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ quarter of the clock driver
xdatadrvn data_drive_b data_mux vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ quarter of the clock driver
xdatares data_drive_b data_delay_b vss rppd w=0.5u l=9.8u b=0 $ four times the clock rppd
xdatacap data_delay_b vss cap_cmim w=4.95u l=4.95u $ puts the flip point near zero at code 32 and tt
cw_data_drive data_drive_b vss 1f $ wire estimate
cw_data_delay data_delay_b vss 1f $ wire estimate

* data restore
xdatarcvp data_sharp data_delay_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the clock receiver
xdatarcvn data_sharp data_delay_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the clock receiver
xdatainvp data_sharp_b data_sharp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as the clock chain
xdatainvn data_sharp_b data_sharp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same as the clock chain
cw_data_sharp data_sharp vss 1f $ wire estimate
cw_data_sharp_b data_sharp_b vss 1f $ wire estimate

* strongarm latch
* data_sharp is compared with its own inverse rather than a mid-rail reference, because the two cross high on the rail and the pair keeps gate drive at the decision
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ pulls the tail down within the clock edge
xind sense_d data_sharp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the latch devices for gain before regeneration
xinr sense_r data_sharp_b tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the data side
xlatnd out_d out_r sense_d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xlatnr out_r out_d sense_r vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xlatpd out_d out_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xlatpr out_r out_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xpreod out_d clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge within the low half period
xpreor out_r clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge within the low half period
xpresd sense_d clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the inner nodes to avoid memory
xpresr sense_r clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the inner nodes to avoid memory
cw_tail tail vss 1f $ wire estimate
cw_sense_d sense_d vss 1f $ wire estimate
cw_sense_r sense_r vss 1f $ wire estimate
cw_out_d out_d vss 1f $ wire estimate
cw_out_r out_r vss 1f $ wire estimate

* nand sr latch
xsetd dec out_d dec_b vdd vss sg13g2_nand2_1 $ out_d low sets dec
xsetr dec_b out_r dec vdd vss sg13g2_nand2_1 $ out_r low clears dec
cw_dec_b dec_b vss 1f $ wire estimate
cw_dec dec vss 5f $ wire estimate to the synchronizer

.ends pd
