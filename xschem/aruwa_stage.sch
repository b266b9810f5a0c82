v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded common-gate input stage} -300 -320 0 0 0.5 0.5 {}
T {about 30 ohm in at 5.2 mA, 2 um
fingers, one finger is the vg1 replica} -60 80 0 0 0.25 0.25 {}
T {fold branch near 0.7 mA so that z stays
under 0.5 V, bulk on y} 240 80 0 0 0.25 0.25 {}
T {with pad and M1, about
0.19 pF at rfin} 560 80 0 0 0.25 0.25 {}
T {smallest cmim, M2 and the
n-well load y already} 860 80 0 0 0.25 0.25 {}
T {gain load 600 ohm, z near
0.53 V at 0.9 mA, M2 keeps 50 mV at ss_hot} 1010 80 0 0 0.25 0.25 {}
T {gate bypass, keeps the
CG source impedance positive} 1160 80 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 -150 0 0 {name=p4 lab=z}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vg1}
C {devices/iopin.sym} -300 -90 0 0 {name=p6 lab=vg2}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X
as=19.6p ad=19.0p ps=123.6u pd=119.0u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
as=12.0p ad=11.4p ps=76.0u pd=71.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vg2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=y}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cin model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ce model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=RL w=2e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l15 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cg1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=Cg2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l19 sig_type=std_logic lab=vg2}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l20 sig_type=std_logic lab=vss}
