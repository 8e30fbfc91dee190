v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=out}
B 5 97.5 57.5 102.5 62.5 {name=outn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=senp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=senn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=ib dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=cc2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=cc1 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=cc0 dir=in}
L 7 100 0 80 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
L 7 100 40 80 40 {}
T {outp} 75 34 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
T {outn} 75 54 0 1 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {senp} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {senn} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {vcm} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
T {ib} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
T {cc2} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
T {cc1} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
T {cc0} -75 154 0 0 0.2 0.2 {}
T {bb_ota1} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
