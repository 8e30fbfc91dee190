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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
B 5 97.5 37.5 102.5 42.5 {name=ib1 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ib2 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=ib3 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=ib4 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=ib5 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=vcm1 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=vcm2 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=ib6 dir=out}
L 7 100 0 80 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {iref} -75 -6 0 0 0.2 0.2 {}
L 7 100 40 80 40 {}
T {ib1} 75 34 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
T {ib2} 75 54 0 1 0.2 0.2 {}
L 7 100 80 80 80 {}
T {ib3} 75 74 0 1 0.2 0.2 {}
L 7 100 100 80 100 {}
T {ib4} 75 94 0 1 0.2 0.2 {}
L 7 100 120 80 120 {}
T {ib5} 75 114 0 1 0.2 0.2 {}
L 7 100 140 80 140 {}
T {vcm1} 75 134 0 1 0.2 0.2 {}
L 7 100 160 80 160 {}
T {vcm2} 75 154 0 1 0.2 0.2 {}
L 7 100 180 80 180 {}
T {ib6} 75 174 0 1 0.2 0.2 {}
T {bb_bias} -40 205 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
