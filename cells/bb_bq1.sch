v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcma}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcmb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=iba}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ibb}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim4}
C {ipin.sym} -400 440 0 0 {name=p12 lab=trim3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trim2}
C {ipin.sym} -400 520 0 0 {name=p14 lab=trim1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=trim0}
C {ipin.sym} -400 600 0 0 {name=p16 lab=dcp}
C {ipin.sym} -400 640 0 0 {name=p17 lab=dcn}
C {bb_ota1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=s1b}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=s1a}
C {lab_pin.sym} 100 40 0 0 {name=l5 lab=b1p}
C {lab_pin.sym} 100 60 0 0 {name=l6 lab=b1n}
C {lab_pin.sym} -100 40 0 0 {name=l7 lab=b1p}
C {lab_pin.sym} -100 60 0 0 {name=l8 lab=b1n}
C {lab_pin.sym} -100 80 0 0 {name=l9 lab=vcma}
C {lab_pin.sym} -100 100 0 0 {name=l10 lab=iba}
C {lab_pin.sym} -100 120 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -100 140 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -100 160 0 0 {name=l13 lab=vdd}
T {lossy integrator, Cc code 3: a larger Cc costs the IM3 row at ss_hot} -60 45 0 0 0.2 0.2 {}
C {bb_ota.sym} 340 0 0 0 {name=x2}
C {lab_pin.sym} 440 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 440 20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l16 lab=s2b}
C {lab_pin.sym} 240 20 0 0 {name=l17 lab=s2a}
C {lab_pin.sym} 440 40 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 440 60 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 240 40 0 0 {name=l20 lab=outp}
C {lab_pin.sym} 240 60 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 240 80 0 0 {name=l22 lab=vcmb}
C {lab_pin.sym} 240 100 0 0 {name=l23 lab=ibb}
C {lab_pin.sym} 240 120 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l26 lab=vdd}
T {integrator, Cc code 7: its CM loop, which the drawn wiring slows, needs the lowest crossover} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R1a0 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 680 30 0 0 {name=l28 lab=r1a}
T {R1 = R/2, two strips of 789 Ohm with their contacts} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R1a1 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=r1a}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=s1a}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=R1b0 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 1360 30 0 0 {name=l32 lab=r1b}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R1b1 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l33 lab=r1b}
C {lab_pin.sym} 1700 30 0 0 {name=l34 lab=s1b}
C {sg13g2_pr/rppd.sym} 2040 0 0 0 {name=RQa0 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l35 lab=b1p}
C {lab_pin.sym} 2040 30 0 0 {name=l36 lab=rqa1}
T {RQ 2.31 kOhm in four strips (4.2 um each), low against the Q enhancement that the extraction shows: Q 0.606 at tt with 2.66 kOhm (4.87 um strips) against 0.541} 1980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 0 0 0 {name=RQa1 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -30 0 0 {name=l37 lab=rqa1}
C {lab_pin.sym} 2380 30 0 0 {name=l38 lab=rqa2}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RQa2 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l39 lab=rqa2}
C {lab_pin.sym} 0 290 0 0 {name=l40 lab=rqa3}
C {sg13g2_pr/rppd.sym} 340 260 0 0 {name=RQa3 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 230 0 0 {name=l41 lab=rqa3}
C {lab_pin.sym} 340 290 0 0 {name=l42 lab=s1a}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=RQb0 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 230 0 0 {name=l43 lab=b1n}
C {lab_pin.sym} 680 290 0 0 {name=l44 lab=rqb1}
C {sg13g2_pr/rppd.sym} 1020 260 0 0 {name=RQb1 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=rqb1}
C {lab_pin.sym} 1020 290 0 0 {name=l46 lab=rqb2}
C {sg13g2_pr/rppd.sym} 1360 260 0 0 {name=RQb2 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 230 0 0 {name=l47 lab=rqb2}
C {lab_pin.sym} 1360 290 0 0 {name=l48 lab=rqb3}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=RQb3 w=2u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 230 0 0 {name=l49 lab=rqb3}
C {lab_pin.sym} 1700 290 0 0 {name=l50 lab=s1b}
C {sg13g2_pr/rppd.sym} 2040 260 0 0 {name=R3a0 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 230 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 2040 290 0 0 {name=l52 lab=r3a1}
T {R3 = R = 3.15 kOhm in four strips (0.95 of 3.32 so that every corner trims inside the arrays), crossed for the loop inversion} 1980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 260 0 0 {name=R3a1 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 230 0 0 {name=l53 lab=r3a1}
C {lab_pin.sym} 2380 290 0 0 {name=l54 lab=r3a2}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3a2 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l55 lab=r3a2}
C {lab_pin.sym} 0 550 0 0 {name=l56 lab=r3a3}
C {sg13g2_pr/rppd.sym} 340 520 0 0 {name=R3a3 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 490 0 0 {name=l57 lab=r3a3}
C {lab_pin.sym} 340 550 0 0 {name=l58 lab=s1a}
C {sg13g2_pr/rppd.sym} 680 520 0 0 {name=R3b0 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 490 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 680 550 0 0 {name=l60 lab=r3b1}
C {sg13g2_pr/rppd.sym} 1020 520 0 0 {name=R3b1 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 490 0 0 {name=l61 lab=r3b1}
C {lab_pin.sym} 1020 550 0 0 {name=l62 lab=r3b2}
C {sg13g2_pr/rppd.sym} 1360 520 0 0 {name=R3b2 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 490 0 0 {name=l63 lab=r3b2}
C {lab_pin.sym} 1360 550 0 0 {name=l64 lab=r3b3}
C {sg13g2_pr/rppd.sym} 1700 520 0 0 {name=R3b3 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=r3b3}
C {lab_pin.sym} 1700 550 0 0 {name=l66 lab=s1b}
C {sg13g2_pr/rppd.sym} 2040 520 0 0 {name=R2a0 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 490 0 0 {name=l67 lab=b1p}
C {lab_pin.sym} 2040 550 0 0 {name=l68 lab=r2a1}
T {R2 = R} 1980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 520 0 0 {name=R2a1 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 490 0 0 {name=l69 lab=r2a1}
C {lab_pin.sym} 2380 550 0 0 {name=l70 lab=r2a2}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R2a2 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l71 lab=r2a2}
C {lab_pin.sym} 0 810 0 0 {name=l72 lab=r2a3}
C {sg13g2_pr/rppd.sym} 340 780 0 0 {name=R2a3 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 750 0 0 {name=l73 lab=r2a3}
C {lab_pin.sym} 340 810 0 0 {name=l74 lab=s2a}
C {sg13g2_pr/rppd.sym} 680 780 0 0 {name=R2b0 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 750 0 0 {name=l75 lab=b1n}
C {lab_pin.sym} 680 810 0 0 {name=l76 lab=r2b1}
C {sg13g2_pr/rppd.sym} 1020 780 0 0 {name=R2b1 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 750 0 0 {name=l77 lab=r2b1}
C {lab_pin.sym} 1020 810 0 0 {name=l78 lab=r2b2}
C {sg13g2_pr/rppd.sym} 1360 780 0 0 {name=R2b2 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 750 0 0 {name=l79 lab=r2b2}
C {lab_pin.sym} 1360 810 0 0 {name=l80 lab=r2b3}
C {sg13g2_pr/rppd.sym} 1700 780 0 0 {name=R2b3 w=2u l=5.795u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 750 0 0 {name=l81 lab=r2b3}
C {lab_pin.sym} 1700 810 0 0 {name=l82 lab=s2b}
C {bb_capdac.sym} 2040 780 0 0 {name=xc1a0}
C {lab_pin.sym} 1960 800 0 0 {name=l83 lab=s1a}
C {lab_pin.sym} 1960 820 0 0 {name=l84 lab=b1p}
C {lab_pin.sym} 1960 840 0 0 {name=l85 lab=trim4}
C {lab_pin.sym} 1960 860 0 0 {name=l86 lab=trim3}
C {lab_pin.sym} 1960 880 0 0 {name=l87 lab=trim2}
C {lab_pin.sym} 1960 900 0 0 {name=l88 lab=trim1}
C {lab_pin.sym} 1960 920 0 0 {name=l89 lab=trim0}
C {lab_pin.sym} 1960 940 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1960 960 0 0 {name=l91 lab=vss}
T {C1, one array (k = 1/3)} 1980 825 0 0 0.2 0.2 {}
C {bb_capdac.sym} 2380 780 0 0 {name=xc1b0}
C {lab_pin.sym} 2300 800 0 0 {name=l92 lab=s1b}
C {lab_pin.sym} 2300 820 0 0 {name=l93 lab=b1n}
C {lab_pin.sym} 2300 840 0 0 {name=l94 lab=trim4}
C {lab_pin.sym} 2300 860 0 0 {name=l95 lab=trim3}
C {lab_pin.sym} 2300 880 0 0 {name=l96 lab=trim2}
C {lab_pin.sym} 2300 900 0 0 {name=l97 lab=trim1}
C {lab_pin.sym} 2300 920 0 0 {name=l98 lab=trim0}
C {lab_pin.sym} 2300 940 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2300 960 0 0 {name=l100 lab=vss}
C {bb_capdac.sym} 0 1040 0 0 {name=xc2a0}
C {lab_pin.sym} -80 1060 0 0 {name=l101 lab=s2a}
C {lab_pin.sym} -80 1080 0 0 {name=l102 lab=outp}
C {lab_pin.sym} -80 1100 0 0 {name=l103 lab=trim4}
C {lab_pin.sym} -80 1120 0 0 {name=l104 lab=trim3}
C {lab_pin.sym} -80 1140 0 0 {name=l105 lab=trim2}
C {lab_pin.sym} -80 1160 0 0 {name=l106 lab=trim1}
C {lab_pin.sym} -80 1180 0 0 {name=l107 lab=trim0}
C {lab_pin.sym} -80 1200 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -80 1220 0 0 {name=l109 lab=vss}
T {C2, three arrays} -60 1085 0 0 0.2 0.2 {}
C {bb_capdac.sym} 340 1040 0 0 {name=xc2a1}
C {lab_pin.sym} 260 1060 0 0 {name=l110 lab=s2a}
C {lab_pin.sym} 260 1080 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 260 1100 0 0 {name=l112 lab=trim4}
C {lab_pin.sym} 260 1120 0 0 {name=l113 lab=trim3}
C {lab_pin.sym} 260 1140 0 0 {name=l114 lab=trim2}
C {lab_pin.sym} 260 1160 0 0 {name=l115 lab=trim1}
C {lab_pin.sym} 260 1180 0 0 {name=l116 lab=trim0}
C {lab_pin.sym} 260 1200 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 260 1220 0 0 {name=l118 lab=vss}
C {bb_capdac.sym} 680 1040 0 0 {name=xc2a2}
C {lab_pin.sym} 600 1060 0 0 {name=l119 lab=s2a}
C {lab_pin.sym} 600 1080 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 600 1100 0 0 {name=l121 lab=trim4}
C {lab_pin.sym} 600 1120 0 0 {name=l122 lab=trim3}
C {lab_pin.sym} 600 1140 0 0 {name=l123 lab=trim2}
C {lab_pin.sym} 600 1160 0 0 {name=l124 lab=trim1}
C {lab_pin.sym} 600 1180 0 0 {name=l125 lab=trim0}
C {lab_pin.sym} 600 1200 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 600 1220 0 0 {name=l127 lab=vss}
C {bb_capdac.sym} 1020 1040 0 0 {name=xc2b0}
C {lab_pin.sym} 940 1060 0 0 {name=l128 lab=s2b}
C {lab_pin.sym} 940 1080 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 940 1100 0 0 {name=l130 lab=trim4}
C {lab_pin.sym} 940 1120 0 0 {name=l131 lab=trim3}
C {lab_pin.sym} 940 1140 0 0 {name=l132 lab=trim2}
C {lab_pin.sym} 940 1160 0 0 {name=l133 lab=trim1}
C {lab_pin.sym} 940 1180 0 0 {name=l134 lab=trim0}
C {lab_pin.sym} 940 1200 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 940 1220 0 0 {name=l136 lab=vss}
C {bb_capdac.sym} 1360 1040 0 0 {name=xc2b1}
C {lab_pin.sym} 1280 1060 0 0 {name=l137 lab=s2b}
C {lab_pin.sym} 1280 1080 0 0 {name=l138 lab=outn}
C {lab_pin.sym} 1280 1100 0 0 {name=l139 lab=trim4}
C {lab_pin.sym} 1280 1120 0 0 {name=l140 lab=trim3}
C {lab_pin.sym} 1280 1140 0 0 {name=l141 lab=trim2}
C {lab_pin.sym} 1280 1160 0 0 {name=l142 lab=trim1}
C {lab_pin.sym} 1280 1180 0 0 {name=l143 lab=trim0}
C {lab_pin.sym} 1280 1200 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1280 1220 0 0 {name=l145 lab=vss}
C {bb_capdac.sym} 1700 1040 0 0 {name=xc2b2}
C {lab_pin.sym} 1620 1060 0 0 {name=l146 lab=s2b}
C {lab_pin.sym} 1620 1080 0 0 {name=l147 lab=outn}
C {lab_pin.sym} 1620 1100 0 0 {name=l148 lab=trim4}
C {lab_pin.sym} 1620 1120 0 0 {name=l149 lab=trim3}
C {lab_pin.sym} 1620 1140 0 0 {name=l150 lab=trim2}
C {lab_pin.sym} 1620 1160 0 0 {name=l151 lab=trim1}
C {lab_pin.sym} 1620 1180 0 0 {name=l152 lab=trim0}
C {lab_pin.sym} 1620 1200 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1620 1220 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 1040 0 0 {name=CWs1a model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2040 1010 0 0 {name=l155 lab=s1a}
C {lab_pin.sym} 2040 1070 0 0 {name=l156 lab=vss}
T {wire load estimates} 1980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2380 1040 0 0 {name=CWs1b model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2380 1010 0 0 {name=l157 lab=s1b}
C {lab_pin.sym} 2380 1070 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CWb1p model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 1270 0 0 {name=l159 lab=b1p}
C {lab_pin.sym} 0 1330 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 1300 0 0 {name=CWb1n model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 340 1270 0 0 {name=l161 lab=b1n}
C {lab_pin.sym} 340 1330 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 1300 0 0 {name=CWs2a model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 680 1270 0 0 {name=l163 lab=s2a}
C {lab_pin.sym} 680 1330 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1300 0 0 {name=CWs2b model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1020 1270 0 0 {name=l165 lab=s2b}
C {lab_pin.sym} 1020 1330 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1300 0 0 {name=CWoutp model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 1270 0 0 {name=l167 lab=outp}
C {lab_pin.sym} 1360 1330 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1300 0 0 {name=CWoutn model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1700 1270 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 1700 1330 0 0 {name=l170 lab=vss}
C {sg13g2_pr/rppd.sym} 2040 1300 0 0 {name=RCa0 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l171 lab=dcp}
C {lab_pin.sym} 2040 1330 0 0 {name=l172 lab=rca1}
T {Rc = 40 kOhm in four narrow strips, which keeps its noise at the input (R1^2/Rc) near 62 Ohm a side and sets the offset loop gain R3/Rc} 1980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 1300 0 0 {name=RCa1 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1270 0 0 {name=l173 lab=rca1}
C {lab_pin.sym} 2380 1330 0 0 {name=l174 lab=rca2}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RCa2 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l175 lab=rca2}
C {lab_pin.sym} 0 1590 0 0 {name=l176 lab=rca3}
C {sg13g2_pr/rppd.sym} 340 1560 0 0 {name=RCa3 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1530 0 0 {name=l177 lab=rca3}
C {lab_pin.sym} 340 1590 0 0 {name=l178 lab=s1a}
C {sg13g2_pr/rppd.sym} 680 1560 0 0 {name=RCb0 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1530 0 0 {name=l179 lab=dcn}
C {lab_pin.sym} 680 1590 0 0 {name=l180 lab=rcb1}
C {sg13g2_pr/rppd.sym} 1020 1560 0 0 {name=RCb1 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1530 0 0 {name=l181 lab=rcb1}
C {lab_pin.sym} 1020 1590 0 0 {name=l182 lab=rcb2}
C {sg13g2_pr/rppd.sym} 1360 1560 0 0 {name=RCb2 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1530 0 0 {name=l183 lab=rcb2}
C {lab_pin.sym} 1360 1590 0 0 {name=l184 lab=rcb3}
C {sg13g2_pr/rppd.sym} 1700 1560 0 0 {name=RCb3 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1530 0 0 {name=l185 lab=rcb3}
C {lab_pin.sym} 1700 1590 0 0 {name=l186 lab=s1b}
