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
L 4 60 0 60 360 {}
L 4 60 360 -60 360 {}
L 4 -60 360 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 7 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 7 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=in}
L 7 -80 60 -60 60 {}
T {inp} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=in}
L 7 -80 80 -60 80 {}
T {inn} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=outp dir=out}
L 7 -80 100 -60 100 {}
T {outp} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=outn dir=out}
L 7 -80 120 -60 120 {}
T {outn} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vcma dir=in}
L 7 -80 140 -60 140 {}
T {vcma} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vcmb dir=in}
L 7 -80 160 -60 160 {}
T {vcmb} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=iba dir=in}
L 7 -80 180 -60 180 {}
T {iba} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ibb dir=in}
L 7 -80 200 -60 200 {}
T {ibb} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=trim4 dir=in}
L 7 -80 220 -60 220 {}
T {trim4} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=trim3 dir=in}
L 7 -80 240 -60 240 {}
T {trim3} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=trim2 dir=in}
L 7 -80 260 -60 260 {}
T {trim2} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=trim1 dir=in}
L 7 -80 280 -60 280 {}
T {trim1} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=trim0 dir=in}
L 7 -80 300 -60 300 {}
T {trim0} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=dcp dir=in}
L 7 -80 320 -60 320 {}
T {dcp} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=dcn dir=in}
L 7 -80 340 -60 340 {}
T {dcn} -55 334 0 0 0.15 0.15 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 0 -20 0 0 0.2 0.2 {}
