v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=x}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=vg1}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=vg2}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=irep}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {reference} -40 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB
l=2u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=pgate}
C {devices/lab_pin.sym} 20 60 1 1 {name=l2 sig_type=std_logic lab=pgate}
N -20 0 -40 0 {lab=pgate}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=pgate}
N 20 0 20 -30 {lab=vdd}
T {reference mirror diode, 3 units} 130 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MPA
l=2u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 -30 580 -60 {lab=vdd}
C {devices/lab_pin.sym} 580 -60 1 0 {name=l4 sig_type=std_logic lab=vdd}
N 580 30 580 60 {lab=ngate}
C {devices/lab_pin.sym} 580 60 1 1 {name=l5 sig_type=std_logic lab=ngate}
N 540 0 520 0 {lab=pgate}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=pgate}
N 580 0 580 -30 {lab=vdd}
T {reference mirror, 3 units of 3 uA} 690 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNBC
l=0.13u
w=16u
ng=8
m=1
as=3.64p
ad=3.04p
ps=23.64u
pd=19.04u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 370 20 340 {lab=pgate}
C {devices/lab_pin.sym} 20 340 1 0 {name=l7 sig_type=std_logic lab=pgate}
N 20 430 20 460 {lab=b_drain}
C {devices/lab_pin.sym} 20 460 1 1 {name=l8 sig_type=std_logic lab=b_drain}
N -20 400 -40 400 {lab=ngate}
C {devices/lab_pin.sym} -40 400 0 0 {name=l9 sig_type=std_logic lab=ngate}
N 20 400 26 400 {lab=vss}
N 26 400 26 452 {lab=vss}
N 26 452 110 452 {lab=vss}
C {devices/lab_pin.sym} 110 452 0 1 {name=l10 sig_type=std_logic lab=vss}
T {cascode, removes supply dependence} 130 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MNAC
l=0.13u
w=4u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 370 580 340 {lab=ngate}
C {devices/lab_pin.sym} 580 340 1 0 {name=l11 sig_type=std_logic lab=ngate}
N 580 430 580 460 {lab=a_drain}
C {devices/lab_pin.sym} 580 460 1 1 {name=l12 sig_type=std_logic lab=a_drain}
N 540 400 520 400 {lab=ngate}
C {devices/lab_pin.sym} 520 400 0 0 {name=l13 sig_type=std_logic lab=ngate}
N 580 400 586 400 {lab=vss}
N 586 400 586 452 {lab=vss}
N 586 452 670 452 {lab=vss}
C {devices/lab_pin.sym} 670 452 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cascode, holds MNA drain low like MNB} 690 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNB
l=0.13u
w=2u
ng=4
m=1
as=0.53p
ad=0.38p
ps=5.12u
pd=3.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 770 20 740 {lab=b_drain}
C {devices/lab_pin.sym} 20 740 1 0 {name=l15 sig_type=std_logic lab=b_drain}
N 20 830 20 860 {lab=r_top}
C {devices/lab_pin.sym} 20 860 1 1 {name=l16 sig_type=std_logic lab=r_top}
N -20 800 -40 800 {lab=ngate}
C {devices/lab_pin.sym} -40 800 0 0 {name=l17 sig_type=std_logic lab=ngate}
N 20 800 26 800 {lab=vss}
N 26 800 26 852 {lab=vss}
N 26 852 110 852 {lab=vss}
C {devices/lab_pin.sym} 110 852 0 1 {name=l18 sig_type=std_logic lab=vss}
T {4x MNA, beta multiplier} 130 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 770 580 740 {lab=a_drain}
C {devices/lab_pin.sym} 580 740 1 0 {name=l19 sig_type=std_logic lab=a_drain}
N 580 830 580 860 {lab=vss}
C {devices/lab_pin.sym} 580 860 1 1 {name=l20 sig_type=std_logic lab=vss}
N 540 800 520 800 {lab=ngate}
C {devices/lab_pin.sym} 520 800 0 0 {name=l21 sig_type=std_logic lab=ngate}
N 580 800 580 830 {lab=vss}
T {gm device at the current density of M1} 690 730 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RREF
w=0.5u
l=20.785u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 1170 0 1140 {lab=r_top}
C {devices/lab_pin.sym} 0 1140 1 0 {name=l22 sig_type=std_logic lab=r_top}
N 0 1230 0 1260 {lab=vss}
C {devices/lab_pin.sym} 0 1260 1 1 {name=l23 sig_type=std_logic lab=vss}
T {sets gm of MNA near 0.9/R} 60 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 1200 0 0 {name=CNA
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 560 1170 560 1140 {lab=ngate}
C {devices/lab_pin.sym} 560 1140 1 0 {name=l24 sig_type=std_logic lab=ngate}
N 560 1230 560 1260 {lab=vss}
C {devices/lab_pin.sym} 560 1260 1 1 {name=l25 sig_type=std_logic lab=vss}
T {keeps ngate low during a fast ramp} 620 1130 0 0 0.25 0.25 {}
T {start-up} 1200 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MSP
l=10u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1260 -30 1260 -60 {lab=vdd}
C {devices/lab_pin.sym} 1260 -60 1 0 {name=l26 sig_type=std_logic lab=vdd}
N 1260 30 1260 60 {lab=startup}
C {devices/lab_pin.sym} 1260 60 1 1 {name=l27 sig_type=std_logic lab=startup}
N 1220 0 1200 0 {lab=vss}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1260 0 1260 -30 {lab=vdd}
T {weak pull-up, about 0.5 uA} 1370 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MSS
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1260 370 1260 340 {lab=startup}
C {devices/lab_pin.sym} 1260 340 1 0 {name=l29 sig_type=std_logic lab=startup}
N 1260 430 1260 460 {lab=vss}
C {devices/lab_pin.sym} 1260 460 1 1 {name=l30 sig_type=std_logic lab=vss}
N 1220 400 1200 400 {lab=ngate}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l31 sig_type=std_logic lab=ngate}
N 1260 400 1260 430 {lab=vss}
T {turns the start-up off once ngate is up} 1370 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MSU
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1260 770 1260 740 {lab=pgate}
C {devices/lab_pin.sym} 1260 740 1 0 {name=l32 sig_type=std_logic lab=pgate}
N 1260 830 1260 860 {lab=vss}
C {devices/lab_pin.sym} 1260 860 1 1 {name=l33 sig_type=std_logic lab=vss}
N 1220 800 1200 800 {lab=startup}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l34 sig_type=std_logic lab=startup}
N 1260 800 1260 830 {lab=vss}
T {start-up device, pulls pgate down} 1370 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MBL
l=1u
w=0.3u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1260 1170 1260 1140 {lab=ngate}
C {devices/lab_pin.sym} 1260 1140 1 0 {name=l35 sig_type=std_logic lab=ngate}
N 1260 1230 1260 1260 {lab=vss}
C {devices/lab_pin.sym} 1260 1260 1 1 {name=l36 sig_type=std_logic lab=vss}
N 1220 1200 1200 1200 {lab=startup}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l37 sig_type=std_logic lab=startup}
N 1260 1200 1260 1230 {lab=vss}
T {holds ngate low while the reference is off} 1370 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1600 0 0 {name=CSU
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
N 1240 1570 1240 1540 {lab=startup}
C {devices/lab_pin.sym} 1240 1540 1 0 {name=l38 sig_type=std_logic lab=startup}
N 1240 1630 1240 1660 {lab=vdd}
C {devices/lab_pin.sym} 1240 1660 1 1 {name=l39 sig_type=std_logic lab=vdd}
T {startup follows a fast supply ramp} 1300 1530 0 0 0.25 0.25 {}
T {iref and vg1 replica} 1880 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MPI
l=2u
w=44u
ng=11
m=1
as=8.96p
ad=8.96p
ps=52.48u
pd=52.48u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 -30 1940 -60 {lab=vdd}
C {devices/lab_pin.sym} 1940 -60 1 0 {name=l40 sig_type=std_logic lab=vdd}
N 1940 30 1940 60 {lab=iref}
C {devices/lab_pin.sym} 1940 60 1 1 {name=l41 sig_type=std_logic lab=iref}
N 1900 0 1880 0 {lab=pgate}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l42 sig_type=std_logic lab=pgate}
N 1940 0 1940 -30 {lab=vdd}
T {iref 33 uA, 11 units} 2050 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=MPG1
l=2u
w=128u
ng=32
m=1
as=25.52p
ad=24.32p
ps=148.76u
pd=140.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 370 1940 340 {lab=vdd}
C {devices/lab_pin.sym} 1940 340 1 0 {name=l43 sig_type=std_logic lab=vdd}
N 1940 430 1940 460 {lab=vg1_replica}
C {devices/lab_pin.sym} 1940 460 1 1 {name=l44 sig_type=std_logic lab=vg1_replica}
N 1900 400 1880 400 {lab=pgate}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l45 sig_type=std_logic lab=pgate}
N 1940 400 1940 370 {lab=vdd}
T {vg1 replica 96 uA, 32 units} 2050 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MN1R
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 770 1940 740 {lab=vg1_replica}
C {devices/lab_pin.sym} 1940 740 1 0 {name=l46 sig_type=std_logic lab=vg1_replica}
N 1940 830 1940 860 {lab=vg1_source}
C {devices/lab_pin.sym} 1940 860 1 1 {name=l47 sig_type=std_logic lab=vg1_source}
N 1900 800 1880 800 {lab=vg1_replica}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l48 sig_type=std_logic lab=vg1_replica}
N 1940 800 1946 800 {lab=vss}
N 1946 800 1946 852 {lab=vss}
N 1946 852 2030 852 {lab=vss}
C {devices/lab_pin.sym} 2030 852 0 1 {name=l49 sig_type=std_logic lab=vss}
T {one finger of M1, ratio 1:40} 2050 730 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1920 1200 0 0 {name=RF1
w=0.5u
l=19.19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 1170 1920 1140 {lab=vg1_replica}
C {devices/lab_pin.sym} 1920 1140 1 0 {name=l50 sig_type=std_logic lab=vg1_replica}
N 1920 1230 1920 1260 {lab=vg1}
C {devices/lab_pin.sym} 1920 1260 1 1 {name=l51 sig_type=std_logic lab=vg1}
T {vg1 noise filter} 1980 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1920 1600 0 0 {name=R1R
w=2u
l=11.365u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 1570 1920 1540 {lab=vg1_source}
C {devices/lab_pin.sym} 1920 1540 1 0 {name=l52 sig_type=std_logic lab=vg1_source}
N 1920 1630 1920 1660 {lab=vss}
C {devices/lab_pin.sym} 1920 1660 1 1 {name=l53 sig_type=std_logic lab=vss}
T {40 x 37.7 ohm, Ls drop} 1980 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2000 0 0 {name=CF1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 1920 1970 1920 1940 {lab=vg1}
C {devices/lab_pin.sym} 1920 1940 1 0 {name=l54 sig_type=std_logic lab=vg1}
N 1920 2030 1920 2060 {lab=vss}
C {devices/lab_pin.sym} 1920 2060 1 1 {name=l55 sig_type=std_logic lab=vss}
T {vg1 noise filter} 1980 1930 0 0 0.25 0.25 {}
T {vg2 replica} 2560 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=R2R
w=2u
l=3.925u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2600 -30 2600 -60 {lab=x}
C {devices/lab_pin.sym} 2600 -60 1 0 {name=l56 sig_type=std_logic lab=x}
N 2600 30 2600 60 {lab=vg2_source}
C {devices/lab_pin.sym} 2600 60 1 1 {name=l57 sig_type=std_logic lab=vg2_source}
T {40 x 13.6 ohm, Le drop} 2660 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 0 0 0 {name=MPG2
l=2u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3180 -30 3180 -60 {lab=vdd}
C {devices/lab_pin.sym} 3180 -60 1 0 {name=l58 sig_type=std_logic lab=vdd}
N 3180 30 3180 60 {lab=sink_gate}
C {devices/lab_pin.sym} 3180 60 1 1 {name=l59 sig_type=std_logic lab=sink_gate}
N 3140 0 3120 0 {lab=pgate}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l60 sig_type=std_logic lab=pgate}
N 3180 0 3180 -30 {lab=vdd}
T {vg2 sink mirror input, 2 units} 3290 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MP2R
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2620 370 2620 340 {lab=vg2_source}
C {devices/lab_pin.sym} 2620 340 1 0 {name=l61 sig_type=std_logic lab=vg2_source}
N 2620 430 2620 460 {lab=vg2_replica}
C {devices/lab_pin.sym} 2620 460 1 1 {name=l62 sig_type=std_logic lab=vg2_replica}
N 2580 400 2560 400 {lab=vg2_replica}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l63 sig_type=std_logic lab=vg2_replica}
N 2620 400 2620 370 {lab=vg2_source}
T {1/40 of M2, bulk to source like M2} 2730 330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3160 400 0 0 {name=RF2
w=0.5u
l=19.19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 3160 370 3160 340 {lab=vg2_replica}
C {devices/lab_pin.sym} 3160 340 1 0 {name=l64 sig_type=std_logic lab=vg2_replica}
N 3160 430 3160 460 {lab=vg2}
C {devices/lab_pin.sym} 3160 460 1 1 {name=l65 sig_type=std_logic lab=vg2}
T {vg2 noise filter} 3220 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MND
l=1u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2620 770 2620 740 {lab=sink_gate}
C {devices/lab_pin.sym} 2620 740 1 0 {name=l66 sig_type=std_logic lab=sink_gate}
N 2620 830 2620 860 {lab=vss}
C {devices/lab_pin.sym} 2620 860 1 1 {name=l67 sig_type=std_logic lab=vss}
N 2580 800 2560 800 {lab=sink_gate}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l68 sig_type=std_logic lab=sink_gate}
N 2620 800 2620 830 {lab=vss}
T {vg2 sink mirror diode} 2730 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 800 0 0 {name=MNS
l=1u
w=8u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3180 770 3180 740 {lab=vg2_replica}
C {devices/lab_pin.sym} 3180 740 1 0 {name=l69 sig_type=std_logic lab=vg2_replica}
N 3180 830 3180 860 {lab=vss}
C {devices/lab_pin.sym} 3180 860 1 1 {name=l70 sig_type=std_logic lab=vss}
N 3140 800 3120 800 {lab=sink_gate}
C {devices/lab_pin.sym} 3120 800 0 0 {name=l71 sig_type=std_logic lab=sink_gate}
N 3180 800 3180 830 {lab=vss}
T {vg2 replica sink 24 uA, 4x MND} 3290 730 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1200 0 0 {name=CF2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 2600 1170 2600 1140 {lab=vg2}
C {devices/lab_pin.sym} 2600 1140 1 0 {name=l72 sig_type=std_logic lab=vg2}
N 2600 1230 2600 1260 {lab=vss}
C {devices/lab_pin.sym} 2600 1260 1 1 {name=l73 sig_type=std_logic lab=vss}
T {vg2 noise filter} 2660 1130 0 0 0.25 0.25 {}
T {vb replica} 3800 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MPD
l=0.3u
w=300u
ng=60
m=1
as=58.5p
ad=57p
ps=333.4u
pd=322.8u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3860 -30 3860 -60 {lab=vdd}
C {devices/lab_pin.sym} 3860 -60 1 0 {name=l74 sig_type=std_logic lab=vdd}
N 3860 30 3860 60 {lab=irep}
C {devices/lab_pin.sym} 3860 60 1 1 {name=l75 sig_type=std_logic lab=irep}
N 3820 0 3800 0 {lab=irep}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l76 sig_type=std_logic lab=irep}
N 3860 0 3860 -30 {lab=vdd}
T {irep diode, wide for headroom at vb} 3970 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MPO
l=0.3u
w=150u
ng=30
m=1
as=30p
ad=28.5p
ps=172u
pd=161.4u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 4420 -30 4420 -60 {lab=vdd}
C {devices/lab_pin.sym} 4420 -60 1 0 {name=l77 sig_type=std_logic lab=vdd}
N 4420 30 4420 60 {lab=vb_replica}
C {devices/lab_pin.sym} 4420 60 1 1 {name=l78 sig_type=std_logic lab=vb_replica}
N 4380 0 4360 0 {lab=irep}
C {devices/lab_pin.sym} 4360 0 0 0 {name=l79 sig_type=std_logic lab=irep}
N 4420 0 4420 -30 {lab=vdd}
T {half of MPD, carries I_tail/60} 4530 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 400 0 0 {name=MPF1
l=2u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3860 370 3860 340 {lab=vdd}
C {devices/lab_pin.sym} 3860 340 1 0 {name=l80 sig_type=std_logic lab=vdd}
N 3860 430 3860 460 {lab=follower}
C {devices/lab_pin.sym} 3860 460 1 1 {name=l81 sig_type=std_logic lab=follower}
N 3820 400 3800 400 {lab=pgate}
C {devices/lab_pin.sym} 3800 400 0 0 {name=l82 sig_type=std_logic lab=pgate}
N 3860 400 3860 370 {lab=vdd}
T {follower bias, 2 units} 3970 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 400 0 0 {name=MPF2
l=2u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 4420 370 4420 340 {lab=vdd}
C {devices/lab_pin.sym} 4420 340 1 0 {name=l83 sig_type=std_logic lab=vdd}
N 4420 430 4420 460 {lab=level_gate}
C {devices/lab_pin.sym} 4420 460 1 1 {name=l84 sig_type=std_logic lab=level_gate}
N 4380 400 4360 400 {lab=pgate}
C {devices/lab_pin.sym} 4360 400 0 0 {name=l85 sig_type=std_logic lab=pgate}
N 4420 400 4420 370 {lab=vdd}
T {level bias, 2 units} 4530 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 800 0 0 {name=M3R
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3860 770 3860 740 {lab=vb_replica}
C {devices/lab_pin.sym} 3860 740 1 0 {name=l86 sig_type=std_logic lab=vb_replica}
N 3860 830 3860 860 {lab=rfout_replica}
C {devices/lab_pin.sym} 3860 860 1 1 {name=l87 sig_type=std_logic lab=rfout_replica}
N 3820 800 3800 800 {lab=vb_replica}
C {devices/lab_pin.sym} 3800 800 0 0 {name=l88 sig_type=std_logic lab=vb_replica}
N 3860 800 3866 800 {lab=vss}
N 3866 800 3866 852 {lab=vss}
N 3866 852 3950 852 {lab=vss}
C {devices/lab_pin.sym} 3950 852 0 1 {name=l89 sig_type=std_logic lab=vss}
T {1/60 of M3 at its current density} 3970 730 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4400 800 0 0 {name=RFB
w=0.5u
l=19.19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 4400 770 4400 740 {lab=vb_replica}
C {devices/lab_pin.sym} 4400 740 1 0 {name=l90 sig_type=std_logic lab=vb_replica}
N 4400 830 4400 860 {lab=vb}
C {devices/lab_pin.sym} 4400 860 1 1 {name=l91 sig_type=std_logic lab=vb}
T {vb noise filter} 4460 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1200 0 0 {name=MNC
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3860 1170 3860 1140 {lab=follower}
C {devices/lab_pin.sym} 3860 1140 1 0 {name=l92 sig_type=std_logic lab=follower}
N 3860 1230 3860 1260 {lab=rfout_replica}
C {devices/lab_pin.sym} 3860 1260 1 1 {name=l93 sig_type=std_logic lab=rfout_replica}
N 3820 1200 3800 1200 {lab=level_gate}
C {devices/lab_pin.sym} 3800 1200 0 0 {name=l94 sig_type=std_logic lab=level_gate}
N 3860 1200 3866 1200 {lab=vss}
N 3866 1200 3866 1252 {lab=vss}
N 3866 1252 3950 1252 {lab=vss}
C {devices/lab_pin.sym} 3950 1252 0 1 {name=l95 sig_type=std_logic lab=vss}
T {senses rfout_replica against MNC2} 3970 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1200 0 0 {name=MNC2
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 4420 1170 4420 1140 {lab=level_gate}
C {devices/lab_pin.sym} 4420 1140 1 0 {name=l96 sig_type=std_logic lab=level_gate}
N 4420 1230 4420 1260 {lab=level_source}
C {devices/lab_pin.sym} 4420 1260 1 1 {name=l97 sig_type=std_logic lab=level_source}
N 4380 1200 4360 1200 {lab=level_gate}
C {devices/lab_pin.sym} 4360 1200 0 0 {name=l98 sig_type=std_logic lab=level_gate}
N 4420 1200 4426 1200 {lab=vss}
N 4426 1200 4426 1252 {lab=vss}
N 4426 1252 4510 1252 {lab=vss}
C {devices/lab_pin.sym} 4510 1252 0 1 {name=l99 sig_type=std_logic lab=vss}
T {matches MNC} 4530 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1600 0 0 {name=MNF
l=0.13u
w=10u
ng=5
m=1
as=2.2p
ad=2.2p
ps=14.2u
pd=14.2u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3860 1570 3860 1540 {lab=rfout_replica}
C {devices/lab_pin.sym} 3860 1540 1 0 {name=l100 sig_type=std_logic lab=rfout_replica}
N 3860 1630 3860 1660 {lab=vss}
C {devices/lab_pin.sym} 3860 1660 1 1 {name=l101 sig_type=std_logic lab=vss}
N 3820 1600 3800 1600 {lab=follower}
C {devices/lab_pin.sym} 3800 1600 0 0 {name=l102 sig_type=std_logic lab=follower}
N 3860 1600 3860 1630 {lab=vss}
T {follower sink, holds rfout_replica} 3970 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4400 1600 0 0 {name=CFB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 4400 1570 4400 1540 {lab=vb}
C {devices/lab_pin.sym} 4400 1540 1 0 {name=l103 sig_type=std_logic lab=vb}
N 4400 1630 4400 1660 {lab=vss}
C {devices/lab_pin.sym} 4400 1660 1 1 {name=l104 sig_type=std_logic lab=vss}
T {vb noise filter} 4460 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3840 2000 0 0 {name=RT
w=0.5u
l=95.87u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 3840 1970 3840 1940 {lab=level_source}
C {devices/lab_pin.sym} 3840 1940 1 0 {name=l105 sig_type=std_logic lab=level_source}
N 3840 2030 3840 2060 {lab=vss}
C {devices/lab_pin.sym} 3840 2060 1 1 {name=l106 sig_type=std_logic lab=vss}
T {sets rfout_replica, the rfout level} 3900 1930 0 0 0.25 0.25 {}
