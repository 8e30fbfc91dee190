v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib2}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib3}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib4}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib5}
C {opin.sym} -400 320 0 0 {name=p9 lab=vcm1}
C {opin.sym} -400 360 0 0 {name=p10 lab=vcm2}
C {opin.sym} -400 400 0 0 {name=p11 lab=ib6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR0 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {iref diode, 10 uA} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MR1 l=2u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
T {narrowed to cancel the drain-voltage error against MR0} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MQ0 l=2u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vdd}
T {2 uA a finger, L 2u for output resistance} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MQ1 l=2u w=54u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 lab=ib1}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vdd}
T {ib1, 36 uA: the first op-amp sets the noise and the IM3 at ss_hot; its pair widens with it to keep the tail's headroom} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MQ2 l=2u w=21u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l17 lab=ib2}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=vdd}
T {ib2, 14 uA} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MQ3 l=2u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l21 lab=ib3}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l24 lab=vdd}
T {ib3, 24 uA for the PGA bandwidth at 24 dB} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MQ4 l=2u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=ib4}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {ib4, 12 uA} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 260 0 0 {name=MQ5 l=2u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l29 lab=ib5}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 360 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 360 260 0 0 {name=l32 lab=vdd}
T {ib5, 16 uA} 280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=RD1T w=1u l=17.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 680 290 0 0 {name=l34 lab=vcm1}
T {0.62 vdd divider} 620 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 260 0 0 {name=RD1B w=1u l=28.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=vcm1}
C {lab_pin.sym} 1020 290 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 260 0 0 {name=CD1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 230 0 0 {name=l37 lab=vcm1}
C {lab_pin.sym} 1360 290 0 0 {name=l38 lab=vss}
T {decoupling, about 2 pF} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=RD2T w=1u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 290 0 0 {name=l40 lab=vcm2}
T {0.5 vdd divider} 1640 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RD2B w=1u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=vcm2}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 520 0 0 {name=CD2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l43 lab=vcm2}
C {lab_pin.sym} 340 550 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=MQ6 l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 550 0 0 {name=l45 lab=ib6}
C {lab_pin.sym} 660 520 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 700 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 700 520 0 0 {name=l48 lab=vdd}
T {ib6, 4 uA for the offset loop's integrator} 620 565 0 0 0.2 0.2 {}
