v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=inout}
L 7 -80 20 -60 20 {}
T {a} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=inout}
L 7 -80 40 -60 40 {}
T {b} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t4 dir=in}
L 7 -80 60 -60 60 {}
T {t4} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t3 dir=in}
L 7 -80 80 -60 80 {}
T {t3} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t2 dir=in}
L 7 -80 100 -60 100 {}
T {t2} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=t1 dir=in}
L 7 -80 120 -60 120 {}
T {t1} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t0 dir=in}
L 7 -80 140 -60 140 {}
T {t0} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vdd dir=inout}
L 7 -80 160 -60 160 {}
T {vdd} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vss dir=inout}
L 7 -80 180 -60 180 {}
T {vss} -55 174 0 0 0.15 0.15 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 0 -20 0 0 0.2 0.2 {}
