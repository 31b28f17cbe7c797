v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 117.5 7.5 122.5 12.5 {name=VDDA dir=inout sim_pinnumber=1}
L 4 120 10 100 10 {}
T {VDDA} 95 4 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 120 50 100 50 {}
T {VSS} 95 44 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=INN dir=inout sim_pinnumber=3}
L 4 120 90 100 90 {}
T {INN} 95 84 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=INP dir=in sim_pinnumber=4}
L 4 -120 10 -100 10 {}
T {INP} -95 4 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=OUT dir=out sim_pinnumber=5}
L 4 120 130 100 130 {}
T {OUT} 95 124 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IB dir=in sim_pinnumber=6}
L 4 -120 50 -100 50 {}
T {IB} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CAL dir=in sim_pinnumber=7}
L 4 -120 90 -100 90 {}
T {CAL} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=CRST dir=in sim_pinnumber=8}
L 4 -120 130 -100 130 {}
T {CRST} -95 124 0 0 0.2 0.2 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -95 -40 0 0 0.25 0.25 {}
