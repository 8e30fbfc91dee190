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
C {ipin.sym} -200 120 0 0 {name=p7 lab=vcma}
C {ipin.sym} -200 140 0 0 {name=p8 lab=vcmb}
C {ipin.sym} -200 160 0 0 {name=p9 lab=iba}
C {ipin.sym} -200 180 0 0 {name=p10 lab=ibb}
C {ipin.sym} -200 200 0 0 {name=p11 lab=trim4}
C {ipin.sym} -200 220 0 0 {name=p12 lab=trim3}
C {ipin.sym} -200 240 0 0 {name=p13 lab=trim2}
C {ipin.sym} -200 260 0 0 {name=p14 lab=trim1}
C {ipin.sym} -200 280 0 0 {name=p15 lab=trim0}
C {bb_ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 100.0 0.0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100.0 20.0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l3 lab=s1b}
C {lab_pin.sym} -100.0 20.0 0 0 {name=l4 lab=s1a}
C {lab_pin.sym} 100.0 40.0 0 0 {name=l5 lab=b1p}
C {lab_pin.sym} 100.0 60.0 0 0 {name=l6 lab=b1n}
C {lab_pin.sym} -100.0 40.0 0 0 {name=l7 lab=b1p}
C {lab_pin.sym} -100.0 60.0 0 0 {name=l8 lab=b1n}
C {lab_pin.sym} -100.0 80.0 0 0 {name=l9 lab=vcma}
C {lab_pin.sym} -100.0 100.0 0 0 {name=l10 lab=iba}
C {lab_pin.sym} -100.0 120.0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -100.0 140.0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -100.0 160.0 0 0 {name=l13 lab=vss}
T {lossy integrator, Cc code 4} 40 40 0 0 0.2 0.2 {}
C {bb_ota.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 400.0 20.0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 200.0 0.0 0 0 {name=l16 lab=s2b}
C {lab_pin.sym} 200.0 20.0 0 0 {name=l17 lab=s2a}
C {lab_pin.sym} 400.0 40.0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 400.0 60.0 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 200.0 40.0 0 0 {name=l20 lab=outp}
C {lab_pin.sym} 200.0 60.0 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 200.0 80.0 0 0 {name=l22 lab=vcmb}
C {lab_pin.sym} 200.0 100.0 0 0 {name=l23 lab=ibb}
C {lab_pin.sym} 200.0 120.0 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 200.0 140.0 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 200.0 160.0 0 0 {name=l26 lab=vss}
T {integrator, Cc code 4 against the CM load of the ADC} 340 40 0 0 0.2 0.2 {}
C {bb_capdac.sym} 1200 200 0 0 {name=xc1a0}
C {lab_pin.sym} 1120.0 220.0 0 0 {name=l43 lab=s1a}
C {lab_pin.sym} 1120.0 240.0 0 0 {name=l44 lab=b1p}
C {lab_pin.sym} 1120.0 260.0 0 0 {name=l45 lab=trim4}
C {lab_pin.sym} 1120.0 280.0 0 0 {name=l46 lab=trim3}
C {lab_pin.sym} 1120.0 300.0 0 0 {name=l47 lab=trim2}
C {lab_pin.sym} 1120.0 320.0 0 0 {name=l48 lab=trim1}
C {lab_pin.sym} 1120.0 340.0 0 0 {name=l49 lab=trim0}
C {lab_pin.sym} 1120.0 360.0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1120.0 380.0 0 0 {name=l51 lab=vss}
T {C1} 1240 240 0 0 0.2 0.2 {}
C {bb_capdac.sym} 1500 200 0 0 {name=xc1a1}
C {lab_pin.sym} 1420.0 220.0 0 0 {name=l52 lab=s1a}
C {lab_pin.sym} 1420.0 240.0 0 0 {name=l53 lab=b1p}
C {lab_pin.sym} 1420.0 260.0 0 0 {name=l54 lab=trim4}
C {lab_pin.sym} 1420.0 280.0 0 0 {name=l55 lab=trim3}
C {lab_pin.sym} 1420.0 300.0 0 0 {name=l56 lab=trim2}
C {lab_pin.sym} 1420.0 320.0 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 1420.0 340.0 0 0 {name=l58 lab=trim0}
C {lab_pin.sym} 1420.0 360.0 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420.0 380.0 0 0 {name=l60 lab=vss}
C {bb_capdac.sym} 0 400 0 0 {name=xc1b0}
C {lab_pin.sym} -80.0 420.0 0 0 {name=l61 lab=s1b}
C {lab_pin.sym} -80.0 440.0 0 0 {name=l62 lab=b1n}
C {lab_pin.sym} -80.0 460.0 0 0 {name=l63 lab=trim4}
C {lab_pin.sym} -80.0 480.0 0 0 {name=l64 lab=trim3}
C {lab_pin.sym} -80.0 500.0 0 0 {name=l65 lab=trim2}
C {lab_pin.sym} -80.0 520.0 0 0 {name=l66 lab=trim1}
C {lab_pin.sym} -80.0 540.0 0 0 {name=l67 lab=trim0}
C {lab_pin.sym} -80.0 560.0 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -80.0 580.0 0 0 {name=l69 lab=vss}
C {bb_capdac.sym} 300 400 0 0 {name=xc1b1}
C {lab_pin.sym} 220.0 420.0 0 0 {name=l70 lab=s1b}
C {lab_pin.sym} 220.0 440.0 0 0 {name=l71 lab=b1n}
C {lab_pin.sym} 220.0 460.0 0 0 {name=l72 lab=trim4}
C {lab_pin.sym} 220.0 480.0 0 0 {name=l73 lab=trim3}
C {lab_pin.sym} 220.0 500.0 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 220.0 520.0 0 0 {name=l75 lab=trim1}
C {lab_pin.sym} 220.0 540.0 0 0 {name=l76 lab=trim0}
C {lab_pin.sym} 220.0 560.0 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 220.0 580.0 0 0 {name=l78 lab=vss}
C {bb_capdac.sym} 600 400 0 0 {name=xc2a0}
C {lab_pin.sym} 520.0 420.0 0 0 {name=l79 lab=s2a}
C {lab_pin.sym} 520.0 440.0 0 0 {name=l80 lab=outp}
C {lab_pin.sym} 520.0 460.0 0 0 {name=l81 lab=trim4}
C {lab_pin.sym} 520.0 480.0 0 0 {name=l82 lab=trim3}
C {lab_pin.sym} 520.0 500.0 0 0 {name=l83 lab=trim2}
C {lab_pin.sym} 520.0 520.0 0 0 {name=l84 lab=trim1}
C {lab_pin.sym} 520.0 540.0 0 0 {name=l85 lab=trim0}
C {lab_pin.sym} 520.0 560.0 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 520.0 580.0 0 0 {name=l87 lab=vss}
T {C2} 640 440 0 0 0.2 0.2 {}
C {bb_capdac.sym} 900 400 0 0 {name=xc2b0}
C {lab_pin.sym} 820.0 420.0 0 0 {name=l88 lab=s2b}
C {lab_pin.sym} 820.0 440.0 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 820.0 460.0 0 0 {name=l90 lab=trim4}
C {lab_pin.sym} 820.0 480.0 0 0 {name=l91 lab=trim3}
C {lab_pin.sym} 820.0 500.0 0 0 {name=l92 lab=trim2}
C {lab_pin.sym} 820.0 520.0 0 0 {name=l93 lab=trim1}
C {lab_pin.sym} 820.0 540.0 0 0 {name=l94 lab=trim0}
C {lab_pin.sym} 820.0 560.0 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 820.0 580.0 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CWs1a C=15f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 370 0 0 {name=l97 lab=s1a}
C {lab_pin.sym} 1200 430 0 0 {name=l98 lab=vss}
T {wire load} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CWs1b C=15f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 370 0 0 {name=l99 lab=s1b}
C {lab_pin.sym} 1500 430 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWb1p C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 570 0 0 {name=l101 lab=b1p}
C {lab_pin.sym} 0 630 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CWb1n C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 570 0 0 {name=l103 lab=b1n}
C {lab_pin.sym} 300 630 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CWs2a C=15f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l105 lab=s2a}
C {lab_pin.sym} 600 630 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CWs2b C=15f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 570 0 0 {name=l107 lab=s2b}
C {lab_pin.sym} 900 630 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CWoutp C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 570 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 1200 630 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CWoutn C=20f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 570 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 1500 630 0 0 {name=l112 lab=vss}
T {Tow-Thomas at Q 1.307, f0 5 MHz, gain 0.5} -200 -100 0 0 0.3 0.3 {}
T {C1 two arrays, C2 one array (k = 2)} -200 -130 0 0 0.3 0.3 {}
T {resistors 0.73 of nominal with the 1.5 times larger array unit and 30 fixed units, so tt trims near code 14} -200 -160 0 0 0.3 0.3 {}
T {C1, further array} 1540 240 0 0 0.2 0.2 {}
T {C1 array, other side} 40 440 0 0 0.2 0.2 {}
T {C1 array, other side} 340 440 0 0 0.2 0.2 {}
T {C2 array, other side} 940 440 0 0 0.2 0.2 {}
T {wire load estimate} 1540 440 0 0 0.2 0.2 {}
T {wire load estimate} 40 640 0 0 0.2 0.2 {}
T {wire load estimate} 340 640 0 0 0.2 0.2 {}
T {wire load estimate} 640 640 0 0 0.2 0.2 {}
T {wire load estimate} 940 640 0 0 0.2 0.2 {}
T {wire load estimate} 1240 640 0 0 0.2 0.2 {}
T {wire load estimate} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1030.0 0 0 {name=R1a0 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1000.0 0 0 {name=l113 lab=inp}
C {lab_pin.sym} 0 1060.0 0 0 {name=l114 lab=r1a_1}
T {R1 = R/G, 9.02 kOhm in four strips} -60 1075.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1030.0 0 0 {name=R1a1 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1000.0 0 0 {name=l115 lab=r1a_1}
C {lab_pin.sym} 340 1060.0 0 0 {name=l116 lab=r1a_2}
C {sg13g2_pr/rppd.sym} 680 1030.0 0 0 {name=R1a2 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1000.0 0 0 {name=l117 lab=r1a_2}
C {lab_pin.sym} 680 1060.0 0 0 {name=l118 lab=r1a_3}
C {sg13g2_pr/rppd.sym} 1020 1030.0 0 0 {name=R1a3 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1000.0 0 0 {name=l119 lab=r1a_3}
C {lab_pin.sym} 1020 1060.0 0 0 {name=l120 lab=s1a}
C {sg13g2_pr/rppd.sym} 0 1460.0 0 0 {name=R1b0 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1430.0 0 0 {name=l121 lab=inn}
C {lab_pin.sym} 0 1490.0 0 0 {name=l122 lab=r1b_1}
C {sg13g2_pr/rppd.sym} 340 1460.0 0 0 {name=R1b1 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1430.0 0 0 {name=l123 lab=r1b_1}
C {lab_pin.sym} 340 1490.0 0 0 {name=l124 lab=r1b_2}
C {sg13g2_pr/rppd.sym} 680 1460.0 0 0 {name=R1b2 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1430.0 0 0 {name=l125 lab=r1b_2}
C {lab_pin.sym} 680 1490.0 0 0 {name=l126 lab=r1b_3}
C {sg13g2_pr/rppd.sym} 1020 1460.0 0 0 {name=R1b3 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1430.0 0 0 {name=l127 lab=r1b_3}
C {lab_pin.sym} 1020 1490.0 0 0 {name=l128 lab=s1b}
C {sg13g2_pr/rppd.sym} 0 1890.0 0 0 {name=RQa0 w=1u l=6.804u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1860.0 0 0 {name=l129 lab=b1p}
C {lab_pin.sym} 0 1920.0 0 0 {name=l130 lab=rqa_1}
T {RQ 3.64 kOhm in two strips of 6.804 um, low against Q enhancement (Q 1.381 at tt with 7.023 um strips against 1.307)} -60 1935.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1890.0 0 0 {name=RQa1 w=1u l=6.804u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1860.0 0 0 {name=l131 lab=rqa_1}
C {lab_pin.sym} 340 1920.0 0 0 {name=l132 lab=s1a}
C {sg13g2_pr/rppd.sym} 0 2320.0 0 0 {name=RQb0 w=1u l=6.804u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2290.0 0 0 {name=l133 lab=b1n}
C {lab_pin.sym} 0 2350.0 0 0 {name=l134 lab=rqb_1}
C {sg13g2_pr/rppd.sym} 340 2320.0 0 0 {name=RQb1 w=1u l=6.804u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2290.0 0 0 {name=l135 lab=rqb_1}
C {lab_pin.sym} 340 2350.0 0 0 {name=l136 lab=s1b}
C {sg13g2_pr/rppd.sym} 0 2750.0 0 0 {name=R3a0 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2720.0 0 0 {name=l137 lab=outn}
C {lab_pin.sym} 0 2780.0 0 0 {name=l138 lab=r3a_1}
T {R3 = R = 4.51 kOhm, crossed for the loop inversion} -60 2795.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2750.0 0 0 {name=R3a1 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2720.0 0 0 {name=l139 lab=r3a_1}
C {lab_pin.sym} 340 2780.0 0 0 {name=l140 lab=s1a}
C {sg13g2_pr/rppd.sym} 0 3180.0 0 0 {name=R3b0 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3150.0 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 0 3210.0 0 0 {name=l142 lab=r3b_1}
C {sg13g2_pr/rppd.sym} 340 3180.0 0 0 {name=R3b1 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3150.0 0 0 {name=l143 lab=r3b_1}
C {lab_pin.sym} 340 3210.0 0 0 {name=l144 lab=s1b}
C {sg13g2_pr/rppd.sym} 0 3610.0 0 0 {name=R2a0 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3580.0 0 0 {name=l145 lab=b1p}
C {lab_pin.sym} 0 3640.0 0 0 {name=l146 lab=r2a_1}
T {R2 = R} -60 3655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 3610.0 0 0 {name=R2a1 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3580.0 0 0 {name=l147 lab=r2a_1}
C {lab_pin.sym} 340 3640.0 0 0 {name=l148 lab=s2a}
C {sg13g2_pr/rppd.sym} 0 4040.0 0 0 {name=R2b0 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4010.0 0 0 {name=l149 lab=b1n}
C {lab_pin.sym} 0 4070.0 0 0 {name=l150 lab=r2b_1}
C {sg13g2_pr/rppd.sym} 340 4040.0 0 0 {name=R2b1 w=1u l=8.408u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 4010.0 0 0 {name=l151 lab=r2b_1}
C {lab_pin.sym} 340 4070.0 0 0 {name=l152 lab=s2b}
