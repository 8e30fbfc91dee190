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
C {ipin.sym} -400 240 0 0 {name=p7 lab=senp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=senn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ib}
C {ipin.sym} -400 400 0 0 {name=p11 lab=cc2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=cc1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=cc0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, L 2u for mirror accuracy} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MT l=2u w=800u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
T {tail 25 ib} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MCT l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=ctail}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vss}
T {CMFB tail 2 ib} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MN1 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=pref1}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1040 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MN2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l17 lab=pref2}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1380 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN3 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 lab=vcasp}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1720 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MPD1 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 30 0 0 {name=l25 lab=pref1}
C {lab_pin.sym} 2020 0 0 0 {name=l26 lab=pref1}
C {lab_pin.sym} 2060 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l28 lab=vdd}
T {fold source reference, 1 ib} 1980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MPS1 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 30 0 0 {name=l29 lab=vcasn}
C {lab_pin.sym} 2360 0 0 0 {name=l30 lab=pref1}
C {lab_pin.sym} 2400 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2400 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MCN l=3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vcasn}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=vcasn}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {weak diode sets the NMOS cascode gate} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 260 0 0 {name=MCP l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l37 lab=vcasp}
C {lab_pin.sym} 320 260 0 0 {name=l38 lab=vcasp}
C {lab_pin.sym} 360 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 360 260 0 0 {name=l40 lab=vdd}
T {weak diode sets the PMOS cascode gate} 280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 260 0 0 {name=MPD2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l41 lab=pref2}
C {lab_pin.sym} 660 260 0 0 {name=l42 lab=pref2}
C {lab_pin.sym} 700 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 700 260 0 0 {name=l44 lab=vdd}
T {output stage reference} 620 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MIp l=1u w=90u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l45 lab=foldp}
C {lab_pin.sym} 1000 260 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1040 290 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1040 260 0 0 {name=l48 lab=vss}
T {input pair, W/L 90 at 36 uA of ib: widened with the bias so that its Vgs holds and the tail keeps most of its headroom at ss_hot (CM margin); a wider pair at the same current loses IM3 in moderate inversion; eight fingers, since twelve put more source capacitance on the tail} 960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 260 0 0 {name=MIn l=1u w=90u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 230 0 0 {name=l49 lab=foldn}
C {lab_pin.sym} 1340 260 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 1380 290 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1380 260 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MPTp l=2u w=174u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 0 {name=l53 lab=foldp}
C {lab_pin.sym} 1680 260 0 0 {name=l54 lab=pref1}
C {lab_pin.sym} 1720 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1720 260 0 0 {name=l56 lab=vdd}
T {fold source 14.5 ib, long L against 1/f noise; pref1 runs about 10% above ib} 1640 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 260 0 0 {name=MPTn l=2u w=174u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 290 0 0 {name=l57 lab=foldn}
C {lab_pin.sym} 2020 260 0 0 {name=l58 lab=pref1}
C {lab_pin.sym} 2060 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2060 260 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 260 0 0 {name=MPCp l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l61 lab=o1p}
C {lab_pin.sym} 2360 260 0 0 {name=l62 lab=vcasp}
C {lab_pin.sym} 2400 230 0 0 {name=l63 lab=foldp}
C {lab_pin.sym} 2400 260 0 0 {name=l64 lab=vdd}
T {PMOS cascode 3.5 ib} 2320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPCn l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l65 lab=o1n}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vcasp}
C {lab_pin.sym} 20 490 0 0 {name=l67 lab=foldn}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 520 0 0 {name=MNCp l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 490 0 0 {name=l69 lab=o1p}
C {lab_pin.sym} 320 520 0 0 {name=l70 lab=vcasn}
C {lab_pin.sym} 360 550 0 0 {name=l71 lab=sinkp}
C {lab_pin.sym} 360 520 0 0 {name=l72 lab=vss}
T {NMOS cascode} 280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=MNCn l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l73 lab=o1n}
C {lab_pin.sym} 660 520 0 0 {name=l74 lab=vcasn}
C {lab_pin.sym} 700 550 0 0 {name=l75 lab=sinkn}
C {lab_pin.sym} 700 520 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 520 0 0 {name=MBSp l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l77 lab=sinkp}
C {lab_pin.sym} 1000 520 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 1040 550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1040 520 0 0 {name=l80 lab=vss}
T {fixed sink 1 ib, under the fold excess even when the tail runs high, so the outputs cannot latch high} 960 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=MBSn l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 490 0 0 {name=l81 lab=sinkn}
C {lab_pin.sym} 1340 520 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 1380 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MBFp l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 490 0 0 {name=l85 lab=sinkp}
C {lab_pin.sym} 1680 520 0 0 {name=l86 lab=cmfb}
C {lab_pin.sym} 1720 550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1720 520 0 0 {name=l88 lab=vss}
T {CMFB sink 2.5 ib, range 0 to 5 ib; L 0.5u quarters the gate on cmfb} 1640 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 520 0 0 {name=MBFn l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 490 0 0 {name=l89 lab=sinkn}
C {lab_pin.sym} 2020 520 0 0 {name=l90 lab=cmfb}
C {lab_pin.sym} 2060 550 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2060 520 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 520 0 0 {name=MSp l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2360 520 0 0 {name=l94 lab=o1p}
C {lab_pin.sym} 2400 550 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2400 520 0 0 {name=l96 lab=vss}
T {output stage, about 25 ib; 80 um holds o1 low enough that the PMOS cascode stays saturated at ss_cold} 2320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MSn l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=outn}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=o1n}
C {lab_pin.sym} 20 810 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 780 0 0 {name=MLp l=0.3u w=84u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 810 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 320 780 0 0 {name=l102 lab=pref2}
C {lab_pin.sym} 360 750 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 360 780 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 780 0 0 {name=MLn l=0.3u w=84u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 810 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 660 780 0 0 {name=l106 lab=pref2}
C {lab_pin.sym} 700 750 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 700 780 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/rppd.sym} 1020 780 0 0 {name=RZp w=2u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 750 0 0 {name=l109 lab=o1p}
C {lab_pin.sym} 1020 810 0 0 {name=l110 lab=zp}
T {Rz cancels the RHP zero} 960 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 780 0 0 {name=RZn w=2u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 750 0 0 {name=l111 lab=o1n}
C {lab_pin.sym} 1360 810 0 0 {name=l112 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1700 780 0 0 {name=CC0p model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l113 lab=zp}
C {lab_pin.sym} 1700 810 0 0 {name=l114 lab=outp}
T {C0, always in} 1640 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 780 0 0 {name=CC0n model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 750 0 0 {name=l115 lab=zn}
C {lab_pin.sym} 2040 810 0 0 {name=l116 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 780 0 0 {name=MSW0p l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 750 0 0 {name=l117 lab=zp}
C {lab_pin.sym} 2360 780 0 0 {name=l118 lab=cc0}
C {lab_pin.sym} 2400 810 0 0 {name=l119 lab=k0p}
C {lab_pin.sym} 2400 780 0 0 {name=l120 lab=vss}
T {switches sit on the quiet first-stage side} 2320 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MSW0n l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l121 lab=zn}
C {lab_pin.sym} -20 1040 0 0 {name=l122 lab=cc0}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=k0n}
C {lab_pin.sym} 20 1040 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 1040 0 0 {name=CC1p model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l125 lab=k0p}
C {lab_pin.sym} 340 1070 0 0 {name=l126 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 680 1040 0 0 {name=CC1n model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1010 0 0 {name=l127 lab=k0n}
C {lab_pin.sym} 680 1070 0 0 {name=l128 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1040 0 0 {name=MSW1p l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l129 lab=zp}
C {lab_pin.sym} 1000 1040 0 0 {name=l130 lab=cc1}
C {lab_pin.sym} 1040 1070 0 0 {name=l131 lab=k1p}
C {lab_pin.sym} 1040 1040 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1040 0 0 {name=MSW1n l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 0 {name=l133 lab=zn}
C {lab_pin.sym} 1340 1040 0 0 {name=l134 lab=cc1}
C {lab_pin.sym} 1380 1070 0 0 {name=l135 lab=k1n}
C {lab_pin.sym} 1380 1040 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 1040 0 0 {name=CC2p model=cap_cmim w=20u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l137 lab=k1p}
C {lab_pin.sym} 1700 1070 0 0 {name=l138 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 2040 1040 0 0 {name=CC2n model=cap_cmim w=20u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1010 0 0 {name=l139 lab=k1n}
C {lab_pin.sym} 2040 1070 0 0 {name=l140 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1040 0 0 {name=MSW2p l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 0 {name=l141 lab=zp}
C {lab_pin.sym} 2360 1040 0 0 {name=l142 lab=cc2}
C {lab_pin.sym} 2400 1070 0 0 {name=l143 lab=k2p}
C {lab_pin.sym} 2400 1040 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MSW2n l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=zn}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=cc2}
C {lab_pin.sym} 20 1330 0 0 {name=l147 lab=k2n}
C {lab_pin.sym} 20 1300 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 1300 0 0 {name=CC3p model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l149 lab=k2p}
C {lab_pin.sym} 340 1330 0 0 {name=l150 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 680 1300 0 0 {name=CC3n model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1270 0 0 {name=l151 lab=k2n}
C {lab_pin.sym} 680 1330 0 0 {name=l152 lab=outn}
C {sg13g2_pr/rppd.sym} 1020 1300 0 0 {name=RSp w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1270 0 0 {name=l153 lab=senp}
C {lab_pin.sym} 1020 1330 0 0 {name=l154 lab=mid}
T {CM sense, about 21k} 960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1300 0 0 {name=RSn w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1270 0 0 {name=l155 lab=senn}
C {lab_pin.sym} 1360 1330 0 0 {name=l156 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 1700 1300 0 0 {name=CSp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l157 lab=senp}
C {lab_pin.sym} 1700 1330 0 0 {name=l158 lab=mid}
T {bypass 0.6 pF swamps the drawn wiring on mid (about 0.1 pF), whose pole with the sense resistors costs CM margin} 1640 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 1300 0 0 {name=CSn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1270 0 0 {name=l159 lab=senn}
C {lab_pin.sym} 2040 1330 0 0 {name=l160 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1300 0 0 {name=MC1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 0 {name=l161 lab=cd1}
C {lab_pin.sym} 2360 1300 0 0 {name=l162 lab=mid}
C {lab_pin.sym} 2400 1330 0 0 {name=l163 lab=ctail}
C {lab_pin.sym} 2400 1300 0 0 {name=l164 lab=vss}
T {fast CM pair: mid against MC2a (vcm) and MC2b (cmi) together; 1 ib a side at balance} 2320 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MC2a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l165 lab=cd2}
C {lab_pin.sym} -20 1560 0 0 {name=l166 lab=vcm}
C {lab_pin.sym} 20 1590 0 0 {name=l167 lab=ctail}
C {lab_pin.sym} 20 1560 0 0 {name=l168 lab=vss}
T {a quarter of the reference side at vcm} -60 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1560 0 0 {name=MCL1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1590 0 0 {name=l169 lab=cd1}
C {lab_pin.sym} 320 1560 0 0 {name=l170 lab=cd1}
C {lab_pin.sym} 360 1530 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 360 1560 0 0 {name=l172 lab=vdd}
T {balances the pair} 280 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1560 0 0 {name=MCL2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1590 0 0 {name=l173 lab=cd2}
C {lab_pin.sym} 660 1560 0 0 {name=l174 lab=cd2}
C {lab_pin.sym} 700 1530 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 700 1560 0 0 {name=l176 lab=vdd}
T {small devices keep the CM path poles high; the latch detectors copy these, so they keep their size} 620 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1560 0 0 {name=MCM l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1590 0 0 {name=l177 lab=cmfb}
C {lab_pin.sym} 1000 1560 0 0 {name=l178 lab=cd2}
C {lab_pin.sym} 1040 1530 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1040 1560 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1560 0 0 {name=MND l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1530 0 0 {name=l181 lab=cmfb}
C {lab_pin.sym} 1340 1560 0 0 {name=l182 lab=cmfb}
C {lab_pin.sym} 1380 1590 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1380 1560 0 0 {name=l184 lab=vss}
T {cmfb diode, the same L and 2 um fingers as MBF so that their 1 to 2.5 ratio holds with a quarter of the old gate} 1300 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1560 0 0 {name=MKP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1590 0 0 {name=l185 lab=lat}
C {lab_pin.sym} 1680 1560 0 0 {name=l186 lab=cd2}
C {lab_pin.sym} 1720 1530 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1720 1560 0 0 {name=l188 lab=vdd}
T {latch detector: copies the reference side of the pair, the same size as MCL2 so that its threshold holds} 1640 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1560 0 0 {name=MKN l=2u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1530 0 0 {name=l189 lab=lat}
C {lab_pin.sym} 2020 1560 0 0 {name=l190 lab=ib}
C {lab_pin.sym} 2060 1590 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2060 1560 0 0 {name=l192 lab=vss}
T {1.75 ib in 8 um fingers as MB0, so lat stays at ground until the reference side takes 1.75 of its 2 ib} 1980 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1560 0 0 {name=MALp l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1530 0 0 {name=l193 lab=sinkp}
C {lab_pin.sym} 2360 1560 0 0 {name=l194 lab=lat}
C {lab_pin.sym} 2400 1590 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2400 1560 0 0 {name=l196 lab=vss}
T {pulls the first stage down only when the outputs sit far below vcm} 2320 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MALn l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l197 lab=sinkn}
C {lab_pin.sym} -20 1820 0 0 {name=l198 lab=lat}
C {lab_pin.sym} 20 1850 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1820 0 0 {name=MKH l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1850 0 0 {name=l201 lab=lath}
C {lab_pin.sym} 320 1820 0 0 {name=l202 lab=cd1}
C {lab_pin.sym} 360 1790 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 360 1820 0 0 {name=l204 lab=vdd}
T {high-side detector: copies the sense side of the pair} 280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1820 0 0 {name=MKL l=2u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1790 0 0 {name=l205 lab=lath}
C {lab_pin.sym} 660 1820 0 0 {name=l206 lab=ib}
C {lab_pin.sym} 700 1850 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 700 1820 0 0 {name=l208 lab=vss}
T {1.75 ib, as MKN} 620 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=MAH l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1000 1820 0 0 {name=l210 lab=lath}
C {lab_pin.sym} 1040 1850 0 0 {name=l211 lab=tail}
C {lab_pin.sym} 1040 1820 0 0 {name=l212 lab=vss}
T {feeds the tail only with the outputs far above vcm, so the pair frees the fold current and the outputs cannot latch high} 960 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1820 0 0 {name=CWfoldp model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 1790 0 0 {name=l213 lab=foldp}
C {lab_pin.sym} 1360 1850 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1820 0 0 {name=CWfoldn model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1700 1790 0 0 {name=l215 lab=foldn}
C {lab_pin.sym} 1700 1850 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 1820 0 0 {name=CWo1p model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2040 1790 0 0 {name=l217 lab=o1p}
C {lab_pin.sym} 2040 1850 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2380 1820 0 0 {name=CWo1n model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2380 1790 0 0 {name=l219 lab=o1n}
C {lab_pin.sym} 2380 1850 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CWoutp model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 2050 0 0 {name=l221 lab=outp}
C {lab_pin.sym} 0 2110 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 2080 0 0 {name=CWoutn model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 340 2050 0 0 {name=l223 lab=outn}
C {lab_pin.sym} 340 2110 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2080 0 0 {name=MC2b l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2050 0 0 {name=l3001 lab=cd2}
C {lab_pin.sym} 660 2080 0 0 {name=l3002 lab=cmi}
C {lab_pin.sym} 700 2110 0 0 {name=l3003 lab=ctail}
C {lab_pin.sym} 700 2080 0 0 {name=l3004 lab=vss}
T {three quarters at cmi: the slow path shifts the fast pair split over 0.4 to 2 ib of cd2} 620 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2080 0 0 {name=MDT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2050 0 0 {name=l3005 lab=dtail}
C {lab_pin.sym} 1000 2080 0 0 {name=l3006 lab=ib}
C {lab_pin.sym} 1040 2110 0 0 {name=l3007 lab=vss}
C {lab_pin.sym} 1040 2080 0 0 {name=l3008 lab=vss}
T {slow path tail, 1/16 ib: cmi starts at vcm and needs only this to settle within a few microseconds of start-up} 960 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2080 0 0 {name=MD1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2050 0 0 {name=l3009 lab=cmi}
C {lab_pin.sym} 1340 2080 0 0 {name=l3010 lab=mid}
C {lab_pin.sym} 1380 2110 0 0 {name=l3011 lab=dtail}
C {lab_pin.sym} 1380 2080 0 0 {name=l3012 lab=vss}
T {slow CM pair, W/L 0.05 for low gm (crossover a decade under the CM loop), small gate on mid: mid high pulls cmi down} 1300 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2080 0 0 {name=MD2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2050 0 0 {name=l3013 lab=dd2}
C {lab_pin.sym} 1680 2080 0 0 {name=l3014 lab=vcm}
C {lab_pin.sym} 1720 2110 0 0 {name=l3015 lab=dtail}
C {lab_pin.sym} 1720 2080 0 0 {name=l3016 lab=vss}
T {vcm side of the slow pair} 1640 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2080 0 0 {name=MDL2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2110 0 0 {name=l3017 lab=dd2}
C {lab_pin.sym} 2020 2080 0 0 {name=l3018 lab=dd2}
C {lab_pin.sym} 2060 2050 0 0 {name=l3019 lab=vdd}
C {lab_pin.sym} 2060 2080 0 0 {name=l3020 lab=vdd}
T {slow pair mirror diode} 1980 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2080 0 0 {name=MDL1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2110 0 0 {name=l3021 lab=cmi}
C {lab_pin.sym} 2360 2080 0 0 {name=l3022 lab=dd2}
C {lab_pin.sym} 2400 2050 0 0 {name=l3023 lab=vdd}
C {lab_pin.sym} 2400 2080 0 0 {name=l3024 lab=vdd}
T {mirror output: cmi is a high-gain node, so the output CM settles on vcm with no static error} 2320 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CI model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l3025 lab=cmi}
C {lab_pin.sym} 0 2370 0 0 {name=l3026 lab=vcm}
T {3 pF integrates the slow path; tied to vcm so cmi starts at the balanced split} -60 2385 0 0 0.2 0.2 {}

