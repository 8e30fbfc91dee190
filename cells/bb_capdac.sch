v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 20 0 0 {name=p2 lab=b}
C {ipin.sym} -200 40 0 0 {name=p3 lab=t4}
C {ipin.sym} -200 60 0 0 {name=p4 lab=t3}
C {ipin.sym} -200 80 0 0 {name=p5 lab=t2}
C {ipin.sym} -200 100 0 0 {name=p6 lab=t1}
C {ipin.sym} -200 120 0 0 {name=p7 lab=t0}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF w=8.34u l=8.34u m=30 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
T {30 units of about 106 fF, 0.68 of the tt value: the span covers ss_hot to ff_cold with three codes spare at each end} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 w=8.34u l=8.34u m=16 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=m4}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=b}
T {bit 4, 16 units, top plate on the switch} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=t4}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=m4}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {long L for lower Vt at mid-rail} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=tb4}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=m4}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
T {with the nmos 118 Ohm at ss_cold, under the 200 Ohm target} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MI4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tb4}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=t4}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {gate inverter, static} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MI4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=tb4}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=t4}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=m4}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=t4}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {holds an idle bit at the output, so that no node floats at dc} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -30 0 0 {name=l25 lab=m4}
C {lab_pin.sym} 2100 30 0 0 {name=l26 lab=vss}
T {switch node wiring} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C3 w=8.34u l=8.34u m=8 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l27 lab=m3}
C {lab_pin.sym} 2400 30 0 0 {name=l28 lab=b}
T {bit 3, 8 units} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MN3 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l29 lab=a}
C {lab_pin.sym} 2680 0 0 0 {name=l30 lab=t3}
C {lab_pin.sym} 2720 30 0 0 {name=l31 lab=m3}
C {lab_pin.sym} 2720 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP3 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=tb3}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=m3}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MI3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=tb3}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=t3}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MI3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=tb3}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=t3}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=m3}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=t3}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=b}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 170 0 0 {name=l49 lab=m3}
C {lab_pin.sym} 1200 230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C2 w=8.34u l=8.34u m=4 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l51 lab=m2}
C {lab_pin.sym} 1500 230 0 0 {name=l52 lab=b}
T {bit 2, 4 units} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=a}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=m2}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MP2 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l57 lab=a}
C {lab_pin.sym} 2080 200 0 0 {name=l58 lab=tb2}
C {lab_pin.sym} 2120 230 0 0 {name=l59 lab=m2}
C {lab_pin.sym} 2120 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MI2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l61 lab=tb2}
C {lab_pin.sym} 2380 200 0 0 {name=l62 lab=t2}
C {lab_pin.sym} 2420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MI2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l65 lab=tb2}
C {lab_pin.sym} 2680 200 0 0 {name=l66 lab=t2}
C {lab_pin.sym} 2720 230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2720 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l69 lab=m2}
C {lab_pin.sym} -20 400 0 0 {name=l70 lab=t2}
C {lab_pin.sym} 20 430 0 0 {name=l71 lab=b}
C {lab_pin.sym} 20 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW2 C=5f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 370 0 0 {name=l73 lab=m2}
C {lab_pin.sym} 300 430 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C1 w=8.34u l=8.34u m=2 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l75 lab=m1}
C {lab_pin.sym} 600 430 0 0 {name=l76 lab=b}
T {bit 1, 2 units} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN1 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=a}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=t1}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=m1}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP1 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=a}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=tb1}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=m1}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MI1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=tb1}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=t1}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MI1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=tb1}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=t1}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=m1}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=b}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CW1 C=5f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2400 370 0 0 {name=l97 lab=m1}
C {lab_pin.sym} 2400 430 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 400 0 0 {name=C0 w=8.34u l=8.34u m=1 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l99 lab=m0}
C {lab_pin.sym} 2700 430 0 0 {name=l100 lab=b}
T {bit 0, 1 units} 2740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN0 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l101 lab=a}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=t0}
C {lab_pin.sym} 20 630 0 0 {name=l103 lab=m0}
C {lab_pin.sym} 20 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP0 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l105 lab=a}
C {lab_pin.sym} 280 600 0 0 {name=l106 lab=tb0}
C {lab_pin.sym} 320 630 0 0 {name=l107 lab=m0}
C {lab_pin.sym} 320 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MI0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=tb0}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=t0}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MI0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l113 lab=tb0}
C {lab_pin.sym} 880 600 0 0 {name=l114 lab=t0}
C {lab_pin.sym} 920 630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=m0}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=t0}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=b}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CW0 C=5f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 570 0 0 {name=l121 lab=m0}
C {lab_pin.sym} 1500 630 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CWA C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1800 570 0 0 {name=l123 lab=a}
C {lab_pin.sym} 1800 630 0 0 {name=l124 lab=vss}
T {summing-node wiring across the array} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CWB C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 570 0 0 {name=l125 lab=b}
C {lab_pin.sym} 2100 630 0 0 {name=l126 lab=vss}
T {output wiring across the array} 2140 640 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 1540 40 0 0 0.2 0.2 {}
T {bit 3 gate, half of bit 4, same time constant} 2740 40 0 0 0.2 0.2 {}
T {pmos half of the bit 3 gate} 40 240 0 0 0.2 0.2 {}
T {gate inverter, static} 340 240 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 640 240 0 0 0.2 0.2 {}
T {idle hold, leakage-level drive is enough} 940 240 0 0 0.2 0.2 {}
T {wire load estimate} 1240 240 0 0 0.2 0.2 {}
T {bit 2 gate, half of bit 3, same time constant} 1840 240 0 0 0.2 0.2 {}
T {pmos half of the bit 2 gate} 2140 240 0 0 0.2 0.2 {}
T {gate inverter, static} 2440 240 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 2740 240 0 0 0.2 0.2 {}
T {idle hold, leakage-level drive is enough} 40 440 0 0 0.2 0.2 {}
T {wire load estimate} 340 440 0 0 0.2 0.2 {}
T {bit 1 gate, half of bit 2, same time constant} 940 440 0 0 0.2 0.2 {}
T {pmos half of the bit 1 gate} 1240 440 0 0 0.2 0.2 {}
T {gate inverter, static} 1540 440 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 1840 440 0 0 0.2 0.2 {}
T {idle hold, leakage-level drive is enough} 2140 440 0 0 0.2 0.2 {}
T {wire load estimate} 2440 440 0 0 0.2 0.2 {}
T {bit 0 gate, half of bit 1, same time constant} 40 640 0 0 0.2 0.2 {}
T {pmos half of the bit 0 gate} 340 640 0 0 0.2 0.2 {}
T {gate inverter, static} 640 640 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 940 640 0 0 0.2 0.2 {}
T {idle hold, leakage-level drive is enough} 1240 640 0 0 0.2 0.2 {}
T {wire load estimate} 1540 640 0 0 0.2 0.2 {}
