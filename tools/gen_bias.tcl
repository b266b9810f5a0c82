set root [file dirname [file dirname [file normalize [info script]]]]
set generator tools/gen_bias.tcl
set cell aruwa_bias
set ports {x vg1 vg2 iref vdd vss}
source [file join $root tools xschem_writer.tcl]

# micrometres; one pmos finger of the reference mirror carries iref/3
set pmos_finger 8.0
set pmos_length 1.0

# micrometres; one nmos finger of the reference, the start-up's release and the cold boost
set nmos_finger 1.0
set nmos_length 1.0

proc pmos_fingers {name x y drain gate fingers} {
    global pmos_finger pmos_length
    mos pmos $name $x $y $drain $gate vdd [expr {$pmos_finger * $fingers}] $pmos_length $fingers
}

proc nmos_fingers {name x y drain gate source fingers} {
    global nmos_finger nmos_length
    mos nmos $name $x $y $drain $gate $source [expr {$nmos_finger * $fingers}] $nmos_length $fingers
}

proc mirror {name x y drain fingers} {
    pmos_fingers $name $x $y $drain pgate $fingers
}

proc reference_nmos {name x y drain source fingers} {
    nmos_fingers $name $x $y $drain ngate $source $fingers
}

schematic_open [file join $root xschem $cell.sch] $generator
schematic_ports $ports {}

# constant-gm reference
note -40 -300 "constant-gm reference, its resistor the same rppd as RL"
mirror MPB 0 0 pgate 3
note 80 -60 "1 um mirror, 4.5 uA a finger at tt"
mirror MPA 300 0 ngate 3
reference_nmos MNA 0 400 ngate vss 4
note 80 340 "1 um long, so the current rises with temperature; 4 um wide against mismatch"
reference_nmos MNB 300 400 pgate r_top 16
note 380 340 "four MNA, gm of MNA is 1/RREF"
resistor RREF 300 700 r_top vss 0.5 13.4
note 380 640 "7 kohm rppd"
capacitor CNA 0 700 ngate vss 10.0

# start-up
note 1000 -300 "start-up"
mos pmos MSP 1000 0 startup vss vdd 0.15 10.0 1
note 1080 -60 "weak pull-up, 0.3 to 1.1 uA"
reference_nmos MSS 1000 400 startup vss 8
note 1080 340 "two MNA, so it sinks over 20 times MSP's current once the reference runs"
mos nmos MSU 1300 400 pgate startup vss 0.5 0.13 1
note 1380 340 "pulls pgate down while the reference is off"
capacitor CSU 1300 0 startup vdd 5.0
note 1380 -60 "startup follows a fast supply ramp"

# iref for the DAC
mirror MPI 1800 0 iref 16
note 1880 -60 "iref 72 uA at tt"

# vg1 replica
note 2300 -300 "vg1 replica"
mirror MPG1 2300 0 vg1_replica 44
note 2380 -60 "two fingers of M1 at its current density, 200 uA"
mos nmos MN1R 2300 400 vg1_replica vg1_replica vg1_source 4.0 0.13 2
note 2380 340 "two of M1's 50 fingers, against mismatch"
resistor R1R 2300 700 vg1_source vss 2.0 2.45
note 2380 640 "25 x 14 ohm, the dc drop of Ls"
resistor RF1 2700 400 vg1_replica vg1 0.5 19.19
capacitor CF1 2700 700 vg1 vss 20.0
note 2780 340 "10 kohm and 0.6 pF keep replica noise off vg1"

# vg2 replica
note 3300 -300 "vg2 replica"
resistor R2R 3300 0 x vg2_source 4.0 2.66
note 3380 -60 "15 x 12.6 ohm, the dc drop of Le"
mos pmos MP2R 3300 400 vg2_replica vg2_replica vg2_source 4.0 0.13 2 vg2_source
note 3380 340 "two of M2's 30 fingers, bulk on its source like M2"
mirror MPG2 3700 0 sink_gate 3
mos nmos MND 3700 400 sink_gate sink_gate vss 12.0 1.0 6
mos nmos MNS 4000 400 vg2_replica sink_gate vss 54.0 1.0 27
note 3780 340 "4.5 x MND, 61 uA sets I2 near 1 mA"
resistor RF2 4300 400 vg2_replica vg2 0.5 19.19
capacitor CF2 4300 700 vg2 vss 20.0
note 4380 340 "vg2 noise filter"

# cold boost of iref
note 4800 -300 "cold boost of iref"
mirror MPC 4800 0 cold 3
note 4880 -60 "one reference current into the sense node"
mos nmos MNT 4800 400 cold ngate vss 18.0 0.18 9
note 4880 340 "0.18 um at ngate, so its threshold rises in the cold past what ngate holds; below about 10 C at ss and -10 C at tt it no longer sinks all of MPC"
nmos_fingers MNE 5300 400 cold cold vss 2
note 5380 340 "takes what MNT leaves"
nmos_fingers MNF 5600 400 boost cold vss 10
note 5680 340 "five MNE"
pmos_fingers MPE 5600 0 boost boost 2
pmos_fingers MPF 5900 0 iref boost 2
note 5980 -60 "adds 38% to iref at ss_cold and 18% at tt, -40 C, 1.08 V"
schematic_close

symbol_write [file join $root xschem $cell.sym] $ports {} {
    x {-140 -100 left} vg1 {140 -100 right} vg2 {140 -40 right} iref {140 20 right}
    vdd {0 -160 top} vss {0 160 bottom}
} $generator
