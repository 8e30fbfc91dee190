v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 60 0 0 {name=p4 lab=inn}
C {opin.sym} -200 80 0 0 {name=p5 lab=outp}
C {opin.sym} -200 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p7 lab=vcm}
C {ipin.sym} -200 140 0 0 {name=p8 lab=ib}
C {ipin.sym} -200 160 0 0 {name=p9 lab=sel4}
C {ipin.sym} -200 180 0 0 {name=p10 lab=sel3}
C {ipin.sym} -200 200 0 0 {name=p11 lab=sel2}
C {ipin.sym} -200 220 0 0 {name=p12 lab=sel1}
C {ipin.sym} -200 240 0 0 {name=p13 lab=sel0}
C {ipin.sym} -200 260 0 0 {name=p14 lab=cc2}
C {ipin.sym} -200 280 0 0 {name=p15 lab=cc1}
C {ipin.sym} -200 300 0 0 {name=p16 lab=cc0}
C {ipin.sym} -200 320 0 0 {name=p17 lab=lead1}
C {ipin.sym} -200 340 0 0 {name=p18 lab=lead0}
C {bb_ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 100.0 0.0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100.0 20.0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l3 lab=sb}
C {lab_pin.sym} -100.0 20.0 0 0 {name=l4 lab=sa}
C {lab_pin.sym} 100.0 40.0 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 100.0 60.0 0 0 {name=l6 lab=outn}
C {lab_pin.sym} -100.0 40.0 0 0 {name=l7 lab=outp}
C {lab_pin.sym} -100.0 60.0 0 0 {name=l8 lab=outn}
C {lab_pin.sym} -100.0 80.0 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} -100.0 100.0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} -100.0 120.0 0 0 {name=l11 lab=cc2}
C {lab_pin.sym} -100.0 140.0 0 0 {name=l12 lab=cc1}
C {lab_pin.sym} -100.0 160.0 0 0 {name=l13 lab=cc0}
T {compensation follows the gain} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RSa0 w=1u l=5.647u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=ta4}
T {string 0: 1.529 kOhm} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RSa1 w=1u l=4.989u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=ta4}
C {lab_pin.sym} 600 30 0 0 {name=l17 lab=ta3}
T {string 1: 1.359 kOhm} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RSa2 w=1u l=8.671u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l18 lab=ta3}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=ta2}
T {string 2: 2.311 kOhm} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNa4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l26 lab=ta4}
C {lab_pin.sym} 2080 0 0 0 {name=l27 lab=sel4}
C {lab_pin.sym} 2120 30 0 0 {name=l28 lab=sa}
C {lab_pin.sym} 2120 0 0 0 {name=l29 lab=vss}
T {tap switch, no dc current: Ron only adds a pole} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPa4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=ta4}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=selb4}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=sa}
C {lab_pin.sym} 20 200 0 0 {name=l33 lab=vdd}
T {pmos half: 464 Ohm at ss_cold, under the 500 Ohm target} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNa3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l34 lab=ta3}
C {lab_pin.sym} 280 200 0 0 {name=l35 lab=sel3}
C {lab_pin.sym} 320 230 0 0 {name=l36 lab=sa}
C {lab_pin.sym} 320 200 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPa3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l38 lab=ta3}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=selb3}
C {lab_pin.sym} 620 230 0 0 {name=l40 lab=sa}
C {lab_pin.sym} 620 200 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNa2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l42 lab=ta2}
C {lab_pin.sym} 880 200 0 0 {name=l43 lab=sel2}
C {lab_pin.sym} 920 230 0 0 {name=l44 lab=sa}
C {lab_pin.sym} 920 200 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPa2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l46 lab=ta2}
C {lab_pin.sym} 1180 200 0 0 {name=l47 lab=selb2}
C {lab_pin.sym} 1220 230 0 0 {name=l48 lab=sa}
C {lab_pin.sym} 1220 200 0 0 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNa1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l50 lab=ta1}
C {lab_pin.sym} 1480 200 0 0 {name=l51 lab=sel1}
C {lab_pin.sym} 1520 230 0 0 {name=l52 lab=sa}
C {lab_pin.sym} 1520 200 0 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPa1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l54 lab=ta1}
C {lab_pin.sym} 1780 200 0 0 {name=l55 lab=selb1}
C {lab_pin.sym} 1820 230 0 0 {name=l56 lab=sa}
C {lab_pin.sym} 1820 200 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNa0 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l58 lab=ta0}
C {lab_pin.sym} 2080 200 0 0 {name=l59 lab=sel0}
C {lab_pin.sym} 2120 230 0 0 {name=l60 lab=sa}
C {lab_pin.sym} 2120 200 0 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPa0 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l62 lab=ta0}
C {lab_pin.sym} -20 400 0 0 {name=l63 lab=selb0}
C {lab_pin.sym} 20 430 0 0 {name=l64 lab=sa}
C {lab_pin.sym} 20 400 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CLa1 w=11.5u l=11.5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 300 430 0 0 {name=l67 lab=la1}
T {lead 0.2 pF, Rf Clead near Rin Csum} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MLa1n l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l68 lab=la1}
C {lab_pin.sym} 580 400 0 0 {name=l69 lab=lead1}
C {lab_pin.sym} 620 430 0 0 {name=l70 lab=sa}
C {lab_pin.sym} 620 400 0 0 {name=l71 lab=vss}
T {1.1 kOhm at ss_cold} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MLa1p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l72 lab=la1}
C {lab_pin.sym} 880 400 0 0 {name=l73 lab=leadb1}
C {lab_pin.sym} 920 430 0 0 {name=l74 lab=sa}
C {lab_pin.sym} 920 400 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CLa0 w=8.1u l=8.1u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 1200 430 0 0 {name=l77 lab=la0}
T {lead 0.1 pF} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MLa0n l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l78 lab=la0}
C {lab_pin.sym} 1480 400 0 0 {name=l79 lab=lead0}
C {lab_pin.sym} 1520 430 0 0 {name=l80 lab=sa}
C {lab_pin.sym} 1520 400 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MLa0p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l82 lab=la0}
C {lab_pin.sym} 1780 400 0 0 {name=l83 lab=leadb0}
C {lab_pin.sym} 1820 430 0 0 {name=l84 lab=sa}
C {lab_pin.sym} 1820 400 0 0 {name=l85 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=CWsa C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 370 0 0 {name=l86 lab=sa}
C {lab_pin.sym} 2100 430 0 0 {name=l87 lab=vss}
T {summing-node wiring} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWoutp C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 570 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l89 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RSb0 w=1u l=5.647u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 300 630 0 0 {name=l91 lab=tb4}
T {1.529 kOhm} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RSb1 w=1u l=4.989u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l92 lab=tb4}
C {lab_pin.sym} 600 630 0 0 {name=l93 lab=tb3}
T {1.359 kOhm} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RSb2 w=1u l=8.671u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l94 lab=tb3}
C {lab_pin.sym} 900 630 0 0 {name=l95 lab=tb2}
T {2.311 kOhm} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNb4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l102 lab=tb4}
C {lab_pin.sym} 2080 600 0 0 {name=l103 lab=sel4}
C {lab_pin.sym} 2120 630 0 0 {name=l104 lab=sb}
C {lab_pin.sym} 2120 600 0 0 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPb4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l106 lab=tb4}
C {lab_pin.sym} -20 800 0 0 {name=l107 lab=selb4}
C {lab_pin.sym} 20 830 0 0 {name=l108 lab=sb}
C {lab_pin.sym} 20 800 0 0 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNb3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l110 lab=tb3}
C {lab_pin.sym} 280 800 0 0 {name=l111 lab=sel3}
C {lab_pin.sym} 320 830 0 0 {name=l112 lab=sb}
C {lab_pin.sym} 320 800 0 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPb3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l114 lab=tb3}
C {lab_pin.sym} 580 800 0 0 {name=l115 lab=selb3}
C {lab_pin.sym} 620 830 0 0 {name=l116 lab=sb}
C {lab_pin.sym} 620 800 0 0 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNb2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l118 lab=tb2}
C {lab_pin.sym} 880 800 0 0 {name=l119 lab=sel2}
C {lab_pin.sym} 920 830 0 0 {name=l120 lab=sb}
C {lab_pin.sym} 920 800 0 0 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPb2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l122 lab=tb2}
C {lab_pin.sym} 1180 800 0 0 {name=l123 lab=selb2}
C {lab_pin.sym} 1220 830 0 0 {name=l124 lab=sb}
C {lab_pin.sym} 1220 800 0 0 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNb1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l126 lab=tb1}
C {lab_pin.sym} 1480 800 0 0 {name=l127 lab=sel1}
C {lab_pin.sym} 1520 830 0 0 {name=l128 lab=sb}
C {lab_pin.sym} 1520 800 0 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPb1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l130 lab=tb1}
C {lab_pin.sym} 1780 800 0 0 {name=l131 lab=selb1}
C {lab_pin.sym} 1820 830 0 0 {name=l132 lab=sb}
C {lab_pin.sym} 1820 800 0 0 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNb0 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l134 lab=tb0}
C {lab_pin.sym} 2080 800 0 0 {name=l135 lab=sel0}
C {lab_pin.sym} 2120 830 0 0 {name=l136 lab=sb}
C {lab_pin.sym} 2120 800 0 0 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPb0 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l138 lab=tb0}
C {lab_pin.sym} -20 1000 0 0 {name=l139 lab=selb0}
C {lab_pin.sym} 20 1030 0 0 {name=l140 lab=sb}
C {lab_pin.sym} 20 1000 0 0 {name=l141 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CLb1 w=11.5u l=11.5u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l142 lab=outn}
C {lab_pin.sym} 300 1030 0 0 {name=l143 lab=lb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MLb1n l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l144 lab=lb1}
C {lab_pin.sym} 580 1000 0 0 {name=l145 lab=lead1}
C {lab_pin.sym} 620 1030 0 0 {name=l146 lab=sb}
C {lab_pin.sym} 620 1000 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MLb1p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l148 lab=lb1}
C {lab_pin.sym} 880 1000 0 0 {name=l149 lab=leadb1}
C {lab_pin.sym} 920 1030 0 0 {name=l150 lab=sb}
C {lab_pin.sym} 920 1000 0 0 {name=l151 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CLb0 w=8.1u l=8.1u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l152 lab=outn}
C {lab_pin.sym} 1200 1030 0 0 {name=l153 lab=lb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MLb0n l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l154 lab=lb0}
C {lab_pin.sym} 1480 1000 0 0 {name=l155 lab=lead0}
C {lab_pin.sym} 1520 1030 0 0 {name=l156 lab=sb}
C {lab_pin.sym} 1520 1000 0 0 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MLb0p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l158 lab=lb0}
C {lab_pin.sym} 1780 1000 0 0 {name=l159 lab=leadb0}
C {lab_pin.sym} 1820 1030 0 0 {name=l160 lab=sb}
C {lab_pin.sym} 1820 1000 0 0 {name=l161 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=CWsb C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 970 0 0 {name=l162 lab=sb}
C {lab_pin.sym} 2100 1030 0 0 {name=l163 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CWoutn C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 0 {name=l164 lab=outn}
C {lab_pin.sym} 0 1230 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MIsel4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l166 lab=selb4}
C {lab_pin.sym} 280 1200 0 0 {name=l167 lab=sel4}
C {lab_pin.sym} 320 1230 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l169 lab=vss}
T {select inverter} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MIsel4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l170 lab=selb4}
C {lab_pin.sym} 580 1200 0 0 {name=l171 lab=sel4}
C {lab_pin.sym} 620 1230 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MIsel3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l174 lab=selb3}
C {lab_pin.sym} 880 1200 0 0 {name=l175 lab=sel3}
C {lab_pin.sym} 920 1230 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MIsel3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l178 lab=selb3}
C {lab_pin.sym} 1180 1200 0 0 {name=l179 lab=sel3}
C {lab_pin.sym} 1220 1230 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l181 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MIsel2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l182 lab=selb2}
C {lab_pin.sym} 1480 1200 0 0 {name=l183 lab=sel2}
C {lab_pin.sym} 1520 1230 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l185 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MIsel2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l186 lab=selb2}
C {lab_pin.sym} 1780 1200 0 0 {name=l187 lab=sel2}
C {lab_pin.sym} 1820 1230 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l189 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MIsel1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l190 lab=selb1}
C {lab_pin.sym} 2080 1200 0 0 {name=l191 lab=sel1}
C {lab_pin.sym} 2120 1230 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l193 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MIsel1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l194 lab=selb1}
C {lab_pin.sym} -20 1400 0 0 {name=l195 lab=sel1}
C {lab_pin.sym} 20 1430 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l197 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MIsel0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l198 lab=selb0}
C {lab_pin.sym} 280 1400 0 0 {name=l199 lab=sel0}
C {lab_pin.sym} 320 1430 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MIsel0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l202 lab=selb0}
C {lab_pin.sym} 580 1400 0 0 {name=l203 lab=sel0}
C {lab_pin.sym} 620 1430 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l205 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MIlead1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l206 lab=leadb1}
C {lab_pin.sym} 880 1400 0 0 {name=l207 lab=lead1}
C {lab_pin.sym} 920 1430 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MIlead1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l210 lab=leadb1}
C {lab_pin.sym} 1180 1400 0 0 {name=l211 lab=lead1}
C {lab_pin.sym} 1220 1430 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l213 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MIlead0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l214 lab=leadb0}
C {lab_pin.sym} 1480 1400 0 0 {name=l215 lab=lead0}
C {lab_pin.sym} 1520 1430 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MIlead0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l218 lab=leadb0}
C {lab_pin.sym} 1780 1400 0 0 {name=l219 lab=lead0}
C {lab_pin.sym} 1820 1430 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l221 lab=vdd}
T {PGA, 0 to 24 dB in 6 dB steps} -200 -100 0 0 0.3 0.3 {}
T {26 kOhm tap string a side, taps switched at the summing node} -200 -130 0 0 0.3 0.3 {}
T {tap switch, sized as tap 4} 340 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 640 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 940 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 1240 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 1540 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 1840 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 2140 240 0 0 0.2 0.2 {}
T {tap switch, sized as tap 4} 40 440 0 0 0.2 0.2 {}
T {lead switch half, as lead 1} 940 440 0 0 0.2 0.2 {}
T {lead switch half, as lead 1} 1540 440 0 0 0.2 0.2 {}
T {lead switch half, as lead 1} 1840 440 0 0 0.2 0.2 {}
T {wire load estimate} 40 640 0 0 0.2 0.2 {}
T {tap switch, as side a} 2140 640 0 0 0.2 0.2 {}
T {tap switch, as side a} 40 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 340 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 640 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 940 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 1240 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 1540 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 1840 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 2140 840 0 0 0.2 0.2 {}
T {tap switch, as side a} 40 1040 0 0 0.2 0.2 {}
T {lead, as side a} 340 1040 0 0 0.2 0.2 {}
T {lead switch, as side a} 640 1040 0 0 0.2 0.2 {}
T {lead switch, as side a} 940 1040 0 0 0.2 0.2 {}
T {lead, as side a} 1240 1040 0 0 0.2 0.2 {}
T {lead switch, as side a} 1540 1040 0 0 0.2 0.2 {}
T {lead switch, as side a} 1840 1040 0 0 0.2 0.2 {}
T {wire load estimate} 2140 1040 0 0 0.2 0.2 {}
T {wire load estimate} 40 1240 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 640 1240 0 0 0.2 0.2 {}
T {select inverter, static} 940 1240 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 1240 1240 0 0 0.2 0.2 {}
T {select inverter, static} 1540 1240 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 1840 1240 0 0 0.2 0.2 {}
T {select inverter, static} 2140 1240 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 40 1440 0 0 0.2 0.2 {}
T {select inverter, static} 340 1440 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 640 1440 0 0 0.2 0.2 {}
T {select inverter, static} 940 1440 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 1240 1440 0 0 0.2 0.2 {}
T {select inverter, static} 1540 1440 0 0 0.2 0.2 {}
T {inverter pmos, twice the nmos} 1840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1830.0 0 0 {name=RSa30 w=1u l=6.437u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1800.0 0 0 {name=l222 lab=ta2}
C {lab_pin.sym} 0 1860.0 0 0 {name=l223 lab=rsa3_1}
T {tap segment in two strips} -60 1875.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1830.0 0 0 {name=RSa31 w=1u l=6.437u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1800.0 0 0 {name=l224 lab=rsa3_1}
C {lab_pin.sym} 340 1860.0 0 0 {name=l225 lab=ta1}
C {sg13g2_pr/rppd.sym} 0 2260.0 0 0 {name=RSb30 w=1u l=6.437u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2230.0 0 0 {name=l226 lab=tb2}
C {lab_pin.sym} 0 2290.0 0 0 {name=l227 lab=rsb3_1}
C {sg13g2_pr/rppd.sym} 340 2260.0 0 0 {name=RSb31 w=1u l=6.437u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2230.0 0 0 {name=l228 lab=rsb3_1}
C {lab_pin.sym} 340 2290.0 0 0 {name=l229 lab=tb1}
C {sg13g2_pr/rppd.sym} 0 2690.0 0 0 {name=RSa40 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2660.0 0 0 {name=l230 lab=ta1}
C {lab_pin.sym} 0 2720.0 0 0 {name=l231 lab=rsa4_1}
T {tap segment in two strips} -60 2735.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2690.0 0 0 {name=RSa41 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2660.0 0 0 {name=l232 lab=rsa4_1}
C {lab_pin.sym} 340 2720.0 0 0 {name=l233 lab=ta0}
C {sg13g2_pr/rppd.sym} 0 3120.0 0 0 {name=RSb40 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3090.0 0 0 {name=l234 lab=tb1}
C {lab_pin.sym} 0 3150.0 0 0 {name=l235 lab=rsb4_1}
C {sg13g2_pr/rppd.sym} 340 3120.0 0 0 {name=RSb41 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3090.0 0 0 {name=l236 lab=rsb4_1}
C {lab_pin.sym} 340 3150.0 0 0 {name=l237 lab=tb0}
C {sg13g2_pr/rppd.sym} 0 3550.0 0 0 {name=RSa50 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3520.0 0 0 {name=l238 lab=ta0}
C {lab_pin.sym} 0 3580.0 0 0 {name=l239 lab=rsa5_1}
T {feedback segment in six strips} -60 3595.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 3550.0 0 0 {name=RSa51 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3520.0 0 0 {name=l240 lab=rsa5_1}
C {lab_pin.sym} 340 3580.0 0 0 {name=l241 lab=rsa5_2}
C {sg13g2_pr/rppd.sym} 680 3550.0 0 0 {name=RSa52 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 3520.0 0 0 {name=l242 lab=rsa5_2}
C {lab_pin.sym} 680 3580.0 0 0 {name=l243 lab=rsa5_3}
C {sg13g2_pr/rppd.sym} 1020 3550.0 0 0 {name=RSa53 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 3520.0 0 0 {name=l244 lab=rsa5_3}
C {lab_pin.sym} 1020 3580.0 0 0 {name=l245 lab=rsa5_4}
C {sg13g2_pr/rppd.sym} 1360 3550.0 0 0 {name=RSa54 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3520.0 0 0 {name=l246 lab=rsa5_4}
C {lab_pin.sym} 1360 3580.0 0 0 {name=l247 lab=rsa5_5}
C {sg13g2_pr/rppd.sym} 1700 3550.0 0 0 {name=RSa55 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 3520.0 0 0 {name=l248 lab=rsa5_5}
C {lab_pin.sym} 1700 3580.0 0 0 {name=l249 lab=outp}
C {sg13g2_pr/rppd.sym} 0 3980.0 0 0 {name=RSb50 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3950.0 0 0 {name=l250 lab=tb0}
C {lab_pin.sym} 0 4010.0 0 0 {name=l251 lab=rsb5_1}
C {sg13g2_pr/rppd.sym} 340 3980.0 0 0 {name=RSb51 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3950.0 0 0 {name=l252 lab=rsb5_1}
C {lab_pin.sym} 340 4010.0 0 0 {name=l253 lab=rsb5_2}
C {sg13g2_pr/rppd.sym} 680 3980.0 0 0 {name=RSb52 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 3950.0 0 0 {name=l254 lab=rsb5_2}
C {lab_pin.sym} 680 4010.0 0 0 {name=l255 lab=rsb5_3}
C {sg13g2_pr/rppd.sym} 1020 3980.0 0 0 {name=RSb53 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 3950.0 0 0 {name=l256 lab=rsb5_3}
C {lab_pin.sym} 1020 4010.0 0 0 {name=l257 lab=rsb5_4}
C {sg13g2_pr/rppd.sym} 1360 3980.0 0 0 {name=RSb54 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3950.0 0 0 {name=l258 lab=rsb5_4}
C {lab_pin.sym} 1360 4010.0 0 0 {name=l259 lab=rsb5_5}
C {sg13g2_pr/rppd.sym} 1700 3980.0 0 0 {name=RSb55 w=1u l=8.114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 3950.0 0 0 {name=l260 lab=rsb5_5}
C {lab_pin.sym} 1700 4010.0 0 0 {name=l261 lab=outn}
