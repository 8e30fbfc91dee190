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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, L 8u so the sinks match} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MN1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
T {ib/8 into the PMOS reference} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MPD l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vdd}
T {PMOS reference, wide for a low Vdsat on the tail} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MT l=2u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vdd}
T {tail 3.25 ib, set by the input noise at ss_hot} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MPS l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l17 lab=vcasn}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=vdd}
T {quarter ib into the NMOS cascode diode} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MCN l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 lab=vcasn}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=vcasn}
C {lab_pin.sym} 1720 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l24 lab=vss}
T {weak diode sets the NMOS cascode gate} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=MN3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=l25 lab=vcasp}
C {lab_pin.sym} 2020 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 2060 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l28 lab=vss}
T {quarter ib into the PMOS cascode diode} 1980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MCP l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 30 0 0 {name=l29 lab=vcasp}
C {lab_pin.sym} 2360 0 0 0 {name=l30 lab=vcasp}
C {lab_pin.sym} 2400 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2400 0 0 0 {name=l32 lab=vdd}
T {weak diode sets the PMOS cascode gate} 2320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MIp l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=foldp}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=tail}
T {input pair deep in weak inversion for the most gm per current, well at the tail so the pair fits at vdd/2 and 1.08 V; 120 um2 holds the offset} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 260 0 0 {name=MIn l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l37 lab=foldn}
C {lab_pin.sym} 320 260 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 360 230 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 360 260 0 0 {name=l40 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MN4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 0 {name=l41 lab=pt}
C {lab_pin.sym} 660 260 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 700 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 700 260 0 0 {name=l44 lab=vss}
T {ib/8 into the top source reference} 620 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 260 0 0 {name=MPR l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l45 lab=pt}
C {lab_pin.sym} 1000 260 0 0 {name=l46 lab=pt}
C {lab_pin.sym} 1040 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1040 260 0 0 {name=l48 lab=vdd}
T {top source reference, W/L 1/8 for a low gm} 960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=MPTp l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 0 {name=l49 lab=topp}
C {lab_pin.sym} 1340 260 0 0 {name=l50 lab=pt}
C {lab_pin.sym} 1380 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l52 lab=vdd}
T {top source 0.5 ib in strong inversion against noise and offset; it must beat the least CMFB sink current, so that with the pair off the outputs cannot latch high} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MPTn l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 0 {name=l53 lab=topn}
C {lab_pin.sym} 1680 260 0 0 {name=l54 lab=pt}
C {lab_pin.sym} 1720 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1720 260 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 260 0 0 {name=MPCp l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 290 0 0 {name=l57 lab=o1p}
C {lab_pin.sym} 2020 260 0 0 {name=l58 lab=vcasp}
C {lab_pin.sym} 2060 230 0 0 {name=l59 lab=topp}
C {lab_pin.sym} 2060 260 0 0 {name=l60 lab=vdd}
T {PMOS cascode} 1980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 260 0 0 {name=MPCn l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l61 lab=o1n}
C {lab_pin.sym} 2360 260 0 0 {name=l62 lab=vcasp}
C {lab_pin.sym} 2400 230 0 0 {name=l63 lab=topn}
C {lab_pin.sym} 2400 260 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNCp l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=o1p}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vcasn}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=foldp}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {NMOS cascode} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 520 0 0 {name=MNCn l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 490 0 0 {name=l69 lab=o1n}
C {lab_pin.sym} 320 520 0 0 {name=l70 lab=vcasn}
C {lab_pin.sym} 360 550 0 0 {name=l71 lab=foldn}
C {lab_pin.sym} 360 520 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=MBFp l=8u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l73 lab=foldp}
C {lab_pin.sym} 660 520 0 0 {name=l74 lab=cmfb}
C {lab_pin.sym} 700 550 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 700 520 0 0 {name=l76 lab=vss}
T {CMFB sink, 2 ib at balance, W/L 1/4 for low gm and noise, L 8u so that the gate load on cmfb keeps the CM margin; no fixed sink, so that with the pair off the top source wins and the outputs cannot latch high} 620 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 520 0 0 {name=MBFn l=8u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l77 lab=foldn}
C {lab_pin.sym} 1000 520 0 0 {name=l78 lab=cmfb}
C {lab_pin.sym} 1040 550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1040 520 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=MSp l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 550 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1340 520 0 0 {name=l82 lab=o1p}
C {lab_pin.sym} 1380 490 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1380 520 0 0 {name=l84 lab=vdd}
T {output stage, 3 ib at balance; wide so that o1 stays above the NMOS cascode limit at full swing} 1300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MSn l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 1680 520 0 0 {name=l86 lab=o1n}
C {lab_pin.sym} 1720 490 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1720 520 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 520 0 0 {name=MLp l=8u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 490 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 2020 520 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 2060 550 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2060 520 0 0 {name=l92 lab=vss}
T {output sink 3 ib: 0.3 V a side into 40 kOhm takes 8.3 uA and leaves MSp enough gm} 1980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 520 0 0 {name=MLn l=8u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 2360 520 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 2400 550 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2400 520 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RZp w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l97 lab=o1p}
C {lab_pin.sym} 0 810 0 0 {name=l98 lab=zp}
T {Rz about 16 kOhm, above 1/gm of MSp so that the zero sits in the left half-plane} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 780 0 0 {name=RZn w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 750 0 0 {name=l99 lab=o1n}
C {lab_pin.sym} 340 810 0 0 {name=l100 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 680 780 0 0 {name=CCp model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 680 750 0 0 {name=l101 lab=zp}
C {lab_pin.sym} 680 810 0 0 {name=l102 lab=outp}
T {Miller capacitor, about 3.2 pF} 620 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 780 0 0 {name=CCn model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l103 lab=zn}
C {lab_pin.sym} 1020 810 0 0 {name=l104 lab=outn}
C {sg13g2_pr/rppd.sym} 1360 780 0 0 {name=RSp w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 750 0 0 {name=l105 lab=senp}
C {lab_pin.sym} 1360 810 0 0 {name=l106 lab=mid}
T {CM sense, about 400 kOhm, light beside the 40 kOhm load} 1300 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 780 0 0 {name=RSn w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 750 0 0 {name=l107 lab=senn}
C {lab_pin.sym} 1700 810 0 0 {name=l108 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 2040 780 0 0 {name=CSp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 750 0 0 {name=l109 lab=senp}
C {lab_pin.sym} 2040 810 0 0 {name=l110 lab=mid}
T {sense bypass} 1980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 780 0 0 {name=CSn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2380 750 0 0 {name=l111 lab=senn}
C {lab_pin.sym} 2380 810 0 0 {name=l112 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MCTa l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l113 lab=ca}
C {lab_pin.sym} -20 1040 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 20 1070 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l116 lab=vss}
T {CMFB tail, a quarter ib a side} -60 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1040 0 0 {name=MCTb l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l117 lab=cb}
C {lab_pin.sym} 320 1040 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 360 1070 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 360 1040 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 680 1040 0 0 {name=RDG w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1010 0 0 {name=l121 lab=ca}
C {lab_pin.sym} 680 1070 0 0 {name=l122 lab=cb}
T {degeneration, 200 kOhm: cuts the fast CM loop gain fourfold for margin, and the slow path removes the static error it leaves} 620 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1040 0 0 {name=MC1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l123 lab=cd1}
C {lab_pin.sym} 1000 1040 0 0 {name=l124 lab=mid}
C {lab_pin.sym} 1040 1070 0 0 {name=l125 lab=ca}
C {lab_pin.sym} 1040 1040 0 0 {name=l126 lab=vss}
T {CMFB pair} 960 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1040 0 0 {name=MC2a l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 0 {name=l127 lab=cd2}
C {lab_pin.sym} 1340 1040 0 0 {name=l128 lab=vcm}
C {lab_pin.sym} 1380 1070 0 0 {name=l129 lab=cb}
C {lab_pin.sym} 1380 1040 0 0 {name=l130 lab=vss}
T {half of the reference side at vcm} 1300 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1040 0 0 {name=MC2b l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 0 {name=l131 lab=cd2}
C {lab_pin.sym} 1680 1040 0 0 {name=l132 lab=cmi}
C {lab_pin.sym} 1720 1070 0 0 {name=l133 lab=cb}
C {lab_pin.sym} 1720 1040 0 0 {name=l134 lab=vss}
T {half at cmi, where the slow path trims the split over every corner} 1640 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1040 0 0 {name=MCL1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1070 0 0 {name=l135 lab=cd1}
C {lab_pin.sym} 2020 1040 0 0 {name=l136 lab=cd1}
C {lab_pin.sym} 2060 1010 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2060 1040 0 0 {name=l138 lab=vdd}
T {balances the pair} 1980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1040 0 0 {name=MCL2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l139 lab=cd2}
C {lab_pin.sym} 2360 1040 0 0 {name=l140 lab=cd2}
C {lab_pin.sym} 2400 1010 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2400 1040 0 0 {name=l142 lab=vdd}
T {reference side of the pair} 2320 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MCM l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l143 lab=cmfb}
C {lab_pin.sym} -20 1300 0 0 {name=l144 lab=cd2}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l146 lab=vdd}
T {mirrors the reference side 1 to 2} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1300 0 0 {name=MND l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1270 0 0 {name=l147 lab=cmfb}
C {lab_pin.sym} 320 1300 0 0 {name=l148 lab=cmfb}
C {lab_pin.sym} 360 1330 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 360 1300 0 0 {name=l150 lab=vss}
T {cmfb diode, one finger of MBF} 280 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1300 0 0 {name=MDT l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1270 0 0 {name=l151 lab=dt}
C {lab_pin.sym} 660 1300 0 0 {name=l152 lab=ib}
C {lab_pin.sym} 700 1330 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 700 1300 0 0 {name=l154 lab=vss}
T {slow path tail, 1/16 ib} 620 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1300 0 0 {name=MD1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 0 {name=l155 lab=cmi}
C {lab_pin.sym} 1000 1300 0 0 {name=l156 lab=mid}
C {lab_pin.sym} 1040 1330 0 0 {name=l157 lab=dt}
C {lab_pin.sym} 1040 1300 0 0 {name=l158 lab=vss}
T {slow CM pair, W/L 0.05 for low gm: mid high pulls cmi down} 960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=MD2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1270 0 0 {name=l159 lab=dl}
C {lab_pin.sym} 1340 1300 0 0 {name=l160 lab=vcm}
C {lab_pin.sym} 1380 1330 0 0 {name=l161 lab=dt}
C {lab_pin.sym} 1380 1300 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1300 0 0 {name=MDL2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 0 {name=l163 lab=dl}
C {lab_pin.sym} 1680 1300 0 0 {name=l164 lab=dl}
C {lab_pin.sym} 1720 1270 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1720 1300 0 0 {name=l166 lab=vdd}
T {slow pair mirror, L 8u so that its Vds mismatch leaves well under 1 mV of CM error} 1640 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1300 0 0 {name=MDL1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1330 0 0 {name=l167 lab=cmi}
C {lab_pin.sym} 2020 1300 0 0 {name=l168 lab=dl}
C {lab_pin.sym} 2060 1270 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2060 1300 0 0 {name=l170 lab=vdd}
T {cmi is a high-gain node, so the output CM settles on vcm with no static error} 1980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 1300 0 0 {name=CI model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2380 1270 0 0 {name=l171 lab=cmi}
C {lab_pin.sym} 2380 1330 0 0 {name=l172 lab=vcm}
T {1 pF puts the slow path crossover about a decade under the CM loop and settles the output CM within 10 us of the supply ramp at ss_hot} 2320 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CWfoldp model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 1530 0 0 {name=l173 lab=foldp}
C {lab_pin.sym} 0 1590 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 1560 0 0 {name=CWfoldn model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 340 1530 0 0 {name=l175 lab=foldn}
C {lab_pin.sym} 340 1590 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 1560 0 0 {name=CWo1p model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 680 1530 0 0 {name=l177 lab=o1p}
C {lab_pin.sym} 680 1590 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1560 0 0 {name=CWo1n model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1020 1530 0 0 {name=l179 lab=o1n}
C {lab_pin.sym} 1020 1590 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1560 0 0 {name=CWoutp model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 1530 0 0 {name=l181 lab=outp}
C {lab_pin.sym} 1360 1590 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1560 0 0 {name=CWoutn model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1700 1530 0 0 {name=l183 lab=outn}
C {lab_pin.sym} 1700 1590 0 0 {name=l184 lab=vss}
