.subckt dac c0 c1 c2 c3 c4 c5 vcp vcn vdd vss

* code complements
xi0 cb0 c0 vdd vss sg13g2_inv_1
xi1 cb1 c1 vdd vss sg13g2_inv_1
xi2 cb2 c2 vdd vss sg13g2_inv_1
xi3 cb3 c3 vdd vss sg13g2_inv_1
xi4 cb4 c4 vdd vss sg13g2_inv_1
xi5 cb5 c5 vdd vss sg13g2_inv_1

* constant-gm reference
xmr nref nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8 $ same unit as the arrays, long for matching and output resistance
xmk pref nref nk vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=32 $ k = 4
xr nk vss vss rppd w=1u l=38u b=0 $ about 10 kohm, sets about 1.2 uA a unit at tt
xpr pref pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8 $ same unit as the pmos arrays
xpm nref pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8

* start-up
xsu1 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak long-channel pull-up
xsu2 su nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides xsu1 once the reference runs
xsu3 pref su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kicks the pmos mirror on

* base currents
xmb vcp nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=64 $ code 63 keeps about half the code 0 current
xpb vcn pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=64

* binary arrays
* a unit is steered into its diode when its bit is 0 and dumped when it is 1, so the reference never sees a code change
xmn0 nn0 nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ w/l of 1/4 leaves enough vds at the low vcp of ss code 0
xno0 vcp cb0 nn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small switch, a few mV of drop at the unit current
xnd0 dumpp c0 nn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 np0 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos unit width for pmos mobility
xpo0 vcn c0 np0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos switch for an equal drop
xpd0 dumpn cb0 np0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 nn1 nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
xno1 vcp cb1 nn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd1 dumpp c1 nn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 np1 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xpo1 vcn c1 np1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd1 dumpn cb1 np1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 nn2 nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
xno2 vcp cb2 nn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2 dumpp c2 nn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 np2 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xpo2 vcn c2 np2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd2 dumpn cb2 np2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 nn3 nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8
xno3 vcp cb3 nn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switches scale with the bit from bit 3 up, because a 1 um msb switch cut the 31 to 32 step below half
xnd3 dumpp c3 nn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 np3 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xpo3 vcn c3 np3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xno3
xpd3 dumpn cb3 np3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 nn4 nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
xno4 vcp cb4 nn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnd4 dumpp c4 nn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 np4 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16
xpo4 vcn c4 np4 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpd4 dumpn cb4 np4 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn5 nn5 nref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=32
xno5 vcp cb5 nn5 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xnd5 dumpp c5 nn5 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp5 np5 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=32
xpo5 vcn c5 np5 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xpd5 dumpn cb5 np5 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* diode loads
xdp vcp vcp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ cell starving pmos is 1.54x this
xdn vcn vcn vss vss sg13_lv_nmos w=3.25u l=0.18u ng=1 as=1.105p ad=1.105p ps=7.18u pd=7.18u $ cell starving nmos is 1.54x this

* dump diodes
* dumped current goes into a diode held near the bias level instead of the rail, so the drain of an msb
* unit hardly moves when it is steered and does not kick the bias line at the major carry
xdpd dumpp dumpp vdd vdd sg13_lv_pmos w=2.15u l=0.13u ng=1 as=0.731p ad=0.731p ps=4.98u pd=4.98u $ a third of xdp, matches vcp near mid-code
xdnd dumpn dumpn vss vss sg13_lv_nmos w=1.07u l=0.18u ng=1 as=0.364p ad=0.364p ps=2.82u pd=2.82u $ a third of xdn, matches vcn near mid-code

* decoupling
xcp vcp vdd cap_cmim w=37u l=37u $ 2.05 pF, vcp follows vdd
xcn vcn vss cap_cmim w=37u l=37u $ 2.05 pF, vcn follows vss
cwp vcp vss 50f $ wire estimate, bias route to the matrix
cwn vcn vss 50f $ wire estimate, bias route to the matrix

.ends dac
