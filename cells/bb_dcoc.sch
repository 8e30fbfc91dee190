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
C {ipin.sym} -400 320 0 0 {name=p9 lab=ib}
C {ipin.sym} -400 360 0 0 {name=p10 lab=en}
C {bb_ota2.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=sump}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=sumn}
C {lab_pin.sym} 100 40 0 0 {name=l5 lab=ampp}
C {lab_pin.sym} 100 60 0 0 {name=l6 lab=ampn}
C {lab_pin.sym} -100 40 0 0 {name=l7 lab=ampp}
C {lab_pin.sym} -100 60 0 0 {name=l8 lab=ampn}
C {lab_pin.sym} -100 80 0 0 {name=l9 lab=vref}
C {lab_pin.sym} -100 100 0 0 {name=l10 lab=ib}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=RIp w=0.5u l=1019u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 340 30 0 0 {name=l12 lab=sumn}
T {R, about 530 kOhm: RC 2.65 us (60 kHz), because a faster loop lifts the 1 MHz gain at 24 dB and pulls that corner below 4.6 MHz at ff_cold} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RIn w=0.5u l=1019u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 680 30 0 0 {name=l14 lab=sump}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=CIp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=sumn}
C {lab_pin.sym} 1020 30 0 0 {name=l16 lab=ampp}
T {C, about 5 pF} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CIn model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l17 lab=sump}
C {lab_pin.sym} 1360 30 0 0 {name=l18 lab=ampn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MRNp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l19 lab=sumn}
C {lab_pin.sym} 1680 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1720 30 0 0 {name=l21 lab=ampp}
C {lab_pin.sym} 1720 0 0 0 {name=l22 lab=vss}
T {shorts C with en low, so the op-amp becomes a follower} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MRPp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 30 0 0 {name=l23 lab=sumn}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=en}
C {lab_pin.sym} 2060 -30 0 0 {name=l25 lab=ampp}
C {lab_pin.sym} 2060 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=MRNn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l27 lab=sump}
C {lab_pin.sym} 2360 0 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 2400 30 0 0 {name=l29 lab=ampn}
C {lab_pin.sym} 2400 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MRPn l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=sump}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=ampn}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MONp l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l35 lab=ampp}
C {lab_pin.sym} 320 260 0 0 {name=l36 lab=en}
C {lab_pin.sym} 360 290 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 360 260 0 0 {name=l38 lab=vss}
T {output switch, open with en low so that BQ1 sees no load and no current} 280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 260 0 0 {name=MOPp l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l39 lab=ampp}
C {lab_pin.sym} 660 260 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 700 230 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 700 260 0 0 {name=l42 lab=vdd}
T {PMOS carries the switch near 0.62 vdd, where the NMOS is weak at 1.08 V} 620 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MONn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l43 lab=ampn}
C {lab_pin.sym} 1000 260 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1040 290 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1040 260 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=MOPn l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 0 {name=l47 lab=ampn}
C {lab_pin.sym} 1340 260 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1380 230 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1380 260 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MANa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 1680 260 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1720 290 0 0 {name=l53 lab=vcma}
C {lab_pin.sym} 1720 260 0 0 {name=l54 lab=vss}
T {vcma with en high} 1640 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 260 0 0 {name=MAPa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 290 0 0 {name=l55 lab=vref}
C {lab_pin.sym} 2020 260 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 2060 230 0 0 {name=l57 lab=vcma}
C {lab_pin.sym} 2060 260 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 260 0 0 {name=MANb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l59 lab=vref}
C {lab_pin.sym} 2360 260 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 2400 290 0 0 {name=l61 lab=vcmb}
C {lab_pin.sym} 2400 260 0 0 {name=l62 lab=vss}
T {vcmb with en low, since the PMOS pair cannot follow 0.62 vdd at 1.08 V} 2320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MAPb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l63 lab=vref}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=en}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=vcmb}
C {lab_pin.sym} 20 520 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 520 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 490 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 320 520 0 0 {name=l68 lab=en}
C {lab_pin.sym} 360 550 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 360 520 0 0 {name=l70 lab=vss}
T {en inverter} 280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 550 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 660 520 0 0 {name=l72 lab=en}
C {lab_pin.sym} 700 490 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 700 520 0 0 {name=l74 lab=vdd}
