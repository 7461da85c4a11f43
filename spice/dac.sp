.subckt dac c0 c1 c2 c3 c4 c5 vcp vcn vdd vss

* code complements
xi0 cb0 c0 vdd vss sg13g2_inv_1
xi1 cb1 c1 vdd vss sg13g2_inv_1
xi2 cb2 c2 vdd vss sg13g2_inv_1
xi3 cb3 c3 vdd vss sg13g2_inv_1
xi4 cb4 c4 vdd vss sg13g2_inv_1
xi5 cb5 c5 vdd vss sg13g2_inv_1

* vgs reference, falls with temperature
* the current through xrc is the gate-source voltage of xm1 over the rppd, and xm2 in weak inversion keeps x low enough for xp4 at 1.14 V
xm1 x y vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ near 0.5 V of gate drive at about 10 uA
xm2 z x y vss sg13_lv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for weak inversion and a low x
xrc y vss vss rppd w=0.5u l=94u b=0 $ about 49 kohm, rppd for its flat temperature coefficient
xp3 z z vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for output resistance
xp4 x z vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xp3

* start-up
xsu1 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak long-channel pull-up
xsu2 su y vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides xsu1 once y reaches a threshold, also at -40 C
xsu3 z su vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, because a strong kick holds z below the drain headroom of xm2 and the core never starts

* constant-gm reference, rises with temperature
xgr gn gn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 $ long for matching
xgk gp gn gk vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16 $ k = 4
xrg gk vss vss rppd w=1u l=38u b=0 $ about 10 kohm
xgpr gp gp vdd vdd sg13_lv_pmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=4 $ wide, because at 2 um gp fell so low at ss that xgk left saturation
xgpm gn gp vdd vdd sg13_lv_pmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u m=4 $ same as xgpr
xgs1 gs vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ start-up, as xsu1
xgs2 gs gn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xsu2
xgs3 gp gs vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsu3
xp6 nref gp vdd vdd sg13_lv_pmos w=2.22u l=4u ng=1 as=0.7548p ad=0.7548p ps=5.8u pd=5.8u $ weighs the rising current low, so that the sum falls by about 28% from -40 to 125 C and ss keeps the bias its vcp sinks can carry

* supply feed-forward
* the current of xrf grows with vdd and is taken from the reference, so the cells slow with vdd by about as much as their own inverters speed up
* it acts through the gate load of the nref line, which filters it well below 1 MHz
xrf vdd fd vss rppd w=0.5u l=442u b=0 $ about 230 kohm
xfd fd fd vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low gate drive keeps fd low and the feed-forward large
xfm nref fd vss vss sg13_lv_nmos w=2.93u l=2u ng=1 as=0.9962p ad=0.9962p ps=7.22u pd=7.22u $ sets the supply slope, about -0.88 of the vcp current per unit of relative vdd at tt, and takes more from ff than from tt

* fast supply feed-forward
* xcf makes fe follow vdd above about 1 MHz, so the sinks below draw extra current in step with the ripple
* and pull vcn down and vcp up at 10 MHz, where the path through nref has no gain left
* fe is fed from the constant-gm line, so its gm and the correction are nearly equal at every corner
xpe fe gp vdd vdd sg13_lv_pmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ a quarter of xgpm, no supply slope of its own at dc
xfe fe fe vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xfd
xcf fe vdd cap_cmim w=50u l=50u $ 3.7 pF, puts the corner near 1 MHz against the gm of xfe
xfn vcn fe vss vss sg13_lv_nmos w=5.1u l=2u ng=1 as=1.73p ad=1.73p ps=10.88u pd=10.88u $ sets the vcn slope at 10 MHz, balanced between ss and ff
xfq fp fe vss vss sg13_lv_nmos w=2.55u l=2u ng=1 as=0.867p ad=0.867p ps=6.18u pd=6.18u $ half of xfn, feeds the vcp correction
xfp fp fp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short and small, its pole lies far above 10 MHz
xfo vcp fp vdd vdd sg13_lv_pmos w=5.1u l=1u ng=1 as=1.73p ad=1.73p ps=10.88u pd=10.88u $ sets the vcp slope at 10 MHz, as xfn

* sum into the unit lines
xp5 nref z vdd vdd sg13_lv_pmos w=9.72u l=2u ng=1 as=3.3048p ad=3.3048p ps=20.8u pd=20.8u $ weighs the falling current, see xp6
xmr nref nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=9 $ sets about 1 uA in a unit of this size
xmq pref nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=9 $ same as xmr
xpr pref pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=7 $ gives the pmos units 9/7 of the nmos unit current, the most they carry at ss code 0 and stay saturated

* base currents
xmb vcp nref vss vss sg13_lv_nmos w=4.5u l=4u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u m=83 $ 74 units, so that code 0 keeps the current of the range plan while codes 8 to 55 span wider, and 9 more that return the draw of xfo
xpb vcn pref vdd vdd sg13_lv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=87 $ 74 units as xmb and 13 more that return the draw of xfn

* binary arrays
* a unit is steered into its diode when its bit is 0 and dumped when it is 1, so the reference never sees a code change
xmn0 nn0 nref vss vss sg13_lv_nmos w=6.075u l=4u ng=1 as=2.066p ad=2.066p ps=12.83u pd=12.83u $ 1.35 times a base unit, for the in-band span that band 7 needs at ff -40 C 1.14 V; 3.04 times the nref diode unit
xno0 vcp cb0 nn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small switch, a few mV of drop at the unit current
xnd0 dumpp c0 nn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 np0 pref vdd vdd sg13_lv_pmos w=4.05u l=4u ng=1 as=1.377p ad=1.377p ps=8.78u pd=8.78u $ 1.35 times a base unit, as xmn0
xpo0 vcn c0 np0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos switch for an equal drop
xpd0 dumpn cb0 np0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 nn1 nref vss vss sg13_lv_nmos w=6.075u l=4u ng=1 as=2.066p ad=2.066p ps=12.83u pd=12.83u m=2
xno1 vcp cb1 nn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd1 dumpp c1 nn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 np1 pref vdd vdd sg13_lv_pmos w=4.05u l=4u ng=1 as=1.377p ad=1.377p ps=8.78u pd=8.78u m=2
xpo1 vcn c1 np1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd1 dumpn cb1 np1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 nn2 nref vss vss sg13_lv_nmos w=6.075u l=4u ng=1 as=2.066p ad=2.066p ps=12.83u pd=12.83u m=4
xno2 vcp cb2 nn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2 dumpp c2 nn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 np2 pref vdd vdd sg13_lv_pmos w=4.05u l=4u ng=1 as=1.377p ad=1.377p ps=8.78u pd=8.78u m=4
xpo2 vcn c2 np2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd2 dumpn cb2 np2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 nn3 nref vss vss sg13_lv_nmos w=6.075u l=4u ng=1 as=2.066p ad=2.066p ps=12.83u pd=12.83u m=8
xno3 vcp cb3 nn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switches scale with the bit from bit 3 up so the msb drop stays small
xnd3 dumpp c3 nn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 np3 pref vdd vdd sg13_lv_pmos w=4.05u l=4u ng=1 as=1.377p ad=1.377p ps=8.78u pd=8.78u m=8
xpo3 vcn c3 np3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd3 dumpn cb3 np3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 nn4 nref vss vss sg13_lv_nmos w=6.075u l=4u ng=1 as=2.066p ad=2.066p ps=12.83u pd=12.83u m=16
xno4 vcp cb4 nn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnd4 dumpp c4 nn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 np4 pref vdd vdd sg13_lv_pmos w=4.05u l=4u ng=1 as=1.377p ad=1.377p ps=8.78u pd=8.78u m=16
xpo4 vcn c4 np4 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd4 dumpn cb4 np4 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn5 nn5 nref vss vss sg13_lv_nmos w=6.075u l=4u ng=1 as=2.066p ad=2.066p ps=12.83u pd=12.83u m=32
xno5 vcp cb5 nn5 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnd5 dumpp c5 nn5 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp5 np5 pref vdd vdd sg13_lv_pmos w=4.05u l=4u ng=1 as=1.377p ad=1.377p ps=8.78u pd=8.78u m=32
xpo5 vcn c5 np5 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpd5 dumpn cb5 np5 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* diode loads
xdp vcp vcp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10/16 of a cell starving pmos, wide and with 2.5 units of current so that its gm settles vcp under the gates of 48 cells
xdn vcn vcn vss vss sg13_lv_nmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/8 of a cell starving nmos, same current density as the cells

* dump diodes
* dumped current goes into a diode held near the bias level instead of the rail, so the drain of an msb
* unit hardly moves when it is steered and does not kick the bias line at the major carry
xdpd dumpp dumpp vdd vdd sg13_lv_pmos w=3.6u l=0.26u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ 0.36 of xdp, the share of its current that is dumped at mid-code, so it matches vcp there
xdnd dumpn dumpn vss vss sg13_lv_nmos w=1.08u l=0.26u ng=1 as=0.367p ad=0.367p ps=2.84u pd=2.84u $ 0.36 of xdn, matches vcn near mid-code as xdpd

* decoupling
xcp vcp vdd cap_cmim w=37u l=37u $ 2.05 pF, vcp follows vdd
xcn vcn vss cap_cmim w=37u l=37u $ 2.05 pF, vcn follows vss
cwp vcp vss 50f $ wire estimate, bias route to the matrix
cwn vcn vss 50f $ wire estimate, bias route to the matrix

.ends dac
