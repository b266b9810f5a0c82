v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=rfin dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=x dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=y dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=z dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vg1 dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vg2 dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=vss dir=inout}
T {rfin} -95 -107 0 0 0.2 0.2 {}
T {x} 95 -107 0 1 0.2 0.2 {}
T {y} 95 -67 0 1 0.2 0.2 {}
T {z} 95 -27 0 1 0.2 0.2 {}
T {vg1} -95 13 0 0 0.2 0.2 {}
T {vg2} -95 53 0 0 0.2 0.2 {}
T {vss} -95 93 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -100 -140 0 0 0.2 0.2 {}
