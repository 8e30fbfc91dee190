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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=out}
B 5 97.5 57.5 102.5 62.5 {name=outn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vcma dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vcmb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ib dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in}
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
T {vcma} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {vcmb} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {ib} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
T {en} -75 94 0 0 0.2 0.2 {}
T {bb_dcoc} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
