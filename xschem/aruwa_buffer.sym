v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=z dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=rfout dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
T {z} -95 -67 0 0 0.2 0.2 {}
T {rfout} 95 -67 0 1 0.2 0.2 {}
T {vdd} -95 13 0 0 0.2 0.2 {}
T {vss} -95 53 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -100 -100 0 0 0.2 0.2 {}
