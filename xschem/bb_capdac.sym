v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 300 80 300 {}
L 4 -80 -20 -80 300 {}
L 4 80 -20 80 300 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VQP dir=inout}
L 4 -100 40 -80 40 {}
T {VQP} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VQN dir=inout}
L 4 -100 60 -80 60 {}
T {VQN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VCM dir=inout}
L 4 -100 80 -80 80 {}
T {VCM} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IN dir=in}
L 4 -100 100 -80 100 {}
T {IN} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CLK dir=in}
L 4 -100 120 -80 120 {}
T {CLK} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=RST dir=in}
L 4 -100 140 -80 140 {}
T {RST} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=CAL dir=in}
L 4 -100 160 -80 160 {}
T {CAL} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=HOLD dir=in}
L 4 -100 180 -80 180 {}
T {HOLD} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=Y2 dir=in}
L 4 -100 200 -80 200 {}
T {Y2} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=Y1 dir=in}
L 4 -100 220 -80 220 {}
T {Y1} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=Y0 dir=in}
L 4 -100 240 -80 240 {}
T {Y0} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=THI dir=out}
L 4 -100 260 -80 260 {}
T {THI} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TLO dir=out}
L 4 -100 280 -80 280 {}
T {TLO} -75 274 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 305 0 0 0.2 0.2 {}
