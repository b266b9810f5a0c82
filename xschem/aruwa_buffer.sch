v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output source follower} -300 -320 0 0 0.5 0.5 {}
T {gain near 0.5 into 50 ohm and 100 fF, 2 um
fingers; a wider device loads z more than its gm is worth} -60 80 0 0 0.25 0.25 {}
T {bulk tied to rfout in an isolated p-well,
which removes the body effect} -60 120 0 0 0.25 0.25 {}
T {1 pF, top plate on z; its bottom plate's
substrate load at g acts at z, so it is kept small} 240 80 0 0 0.25 0.25 {}
T {gate at vdd, so rfout sits one vgs
below the supply and leaves the DAC its headroom} 440 80 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=rfout}
C {devices/iopin.sym} -300 -150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X
as=13.68p ad=14.22p ps=85.68u pd=89.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=g}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=Rb w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 sig_type=std_logic lab=g}
