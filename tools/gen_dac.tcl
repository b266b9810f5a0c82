set root [file dirname [file dirname [file normalize [info script]]]]
set generator tools/gen_dac.tcl
set cell aruwa_dac
set ports {rfout iref trim3 trim2 trim1 trim0 vdd vss}
set inputs {trim3 trim2 trim1 trim0}
source [file join $root tools xschem_writer.tcl]
source [file join $root tools dac_sizes.tcl]

schematic_open [file join $root xschem $cell.sch] $generator
schematic_ports $ports $inputs

# reference
mos nmos mreference 0 -700 iref iref vss [expr {$reference_fingers * $cell_finger}] $cell_length $reference_fingers
note 80 -760 "two cell fingers against mismatch, diode, cell current [expr {$cell_fingers / $reference_fingers}] x iref"
resistor rfilter 500 -700 iref vbn $filter_width $filter_length
note 440 -800 "10 k with cdecouple_vbn, corner near 4 MHz"
capacitor cdecouple_vbn 900 -700 vss vbn $decouple_side $decouple_vbn_units
note 840 -800 "0.6 pF units against cgd feedthrough from rfout"

# output cells, one instance each
set groups [list base vbn $base_cells]
set bit 0
foreach cells $bit_cells {
    lappend groups bit$bit gate$bit $cells
    incr bit
}
set y -300
foreach {group gate cells} $groups {
    set x 0
    for {set k 0} {$k < $cells} {incr k} {
        mos nmos mcell_${group}_$k $x $y rfout $gate vss \
            [expr {$cell_finger * $cell_fingers}] $cell_length $cell_fingers
        incr x 260
    }
    if {$group eq "base"} {
        note -300 [expr {$y - 60}] "short cells hold saturation at 1.08 V and 125 C, where rfout is lowest"
    }
    incr y 200
}

# gate switches
set bit 0
foreach cells $bit_cells {
    set x [expr {1800 + 700 * $bit}]
    mos nmos minverter_n_bit$bit $x -700 trim${bit}_b trim$bit vss $inverter_n_width $switch_length 1
    mos pmos minverter_p_bit$bit $x -900 trim${bit}_b trim$bit vdd $inverter_p_width $switch_length 1
    mos nmos mpass_n_bit$bit [expr {$x + 260}] -900 gate$bit trim$bit vbn $pass_width $switch_length 1
    mos pmos mpass_p_bit$bit [expr {$x + 260}] -700 gate$bit trim${bit}_b vbn $pass_width $switch_length 1
    mos nmos mpulldown_bit$bit [expr {$x + 260}] -500 gate$bit trim${bit}_b vss $pulldown_width $switch_length 1
    capacitor cdecouple_bit$bit [expr {$x + 480}] -700 vss gate$bit $decouple_side [expr {$cells / 2}]
    incr bit
}
note 1800 -1020 "minimum switches, no dc current through them"
note 2200 -820 "0.3 pF for each cell, top plates on vss"
schematic_close

symbol_write [file join $root xschem $cell.sym] $ports $inputs {
    rfout {140 -60 right} iref {-140 -100 left}
    trim3 {-140 -20 left} trim2 {-140 20 left} trim1 {-140 60 left} trim0 {-140 100 left}
    vdd {0 -160 top} vss {0 160 bottom}
} $generator
