v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=x dir=inout sim_pinnumber=1}
L 7 -120 -60 -100 -60 {}
T {x} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vg1 dir=out sim_pinnumber=2}
L 7 100 -60 120 -60 {}
T {vg1} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vg2 dir=out sim_pinnumber=3}
L 7 100 -20 120 -20 {}
T {vg2} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vb dir=out sim_pinnumber=4}
L 7 100 20 120 20 {}
T {vb} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=irep dir=inout sim_pinnumber=5}
L 7 -120 -20 -100 -20 {}
T {irep} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=iref dir=out sim_pinnumber=6}
L 7 100 60 120 60 {}
T {iref} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout sim_pinnumber=7}
L 7 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout sim_pinnumber=8}
L 7 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.25 0.25 {}
