# device sizes (um)
set m1_w 100
set m1_l 0.13
set m1_nf 50
set m2_w 60
set m2_l 0.13
set m2_nf 30
set cin_side 6.3
set ce_side 2.0
set rl_w 2
set rl_l 4.4
set cg_side 25.8
set cg_columns 2
set cg_rows 2

# contacts cover part of each finger's width (%), which shortens the run of
# drain metal beside source metal. 20% leaves one contact per column of M2.
set m1_coverage 50
set m2_coverage 20
set column_vias 2

# M2 carries under 1 mA, so its buses are narrow
set bus_width 4.0
set m2_bus_width 1.0
set ring 0.6

# z leaves M2 on a strap across the middle of the device. its end carries
# all of M2's current, which the width keeps under 2.25 mA per um up to 1.35 mA.
set strap_metal 3
set strap_width 0.6

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc place {device name x y settings} {
    box values 0 0 0 0
    set parameters [sg13g2::${device}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    move to [snap $x] [snap $y]
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# fingers share drains, gates joined on metal1 below only, since a top gate
# bar loads the upper columns more than its halving of the gate resistance
# is worth. x is the left edge of the diffusion, which the pmos generator
# insets by its well.
proc mos {device name x y w l nf coverage} {
    set finger [expr {double($w) / $nf}]
    set well [expr {$device eq "sg13_lv_pmos" ? 0.31 : 0}]
    return [place $device $name [expr {$x - $well}] $y \
        [list w $finger l $l nf $nf conn_gates 1 gate_ring 0 viagate 0 \
            viasrc 0 viadrn 0 diffcov $coverage topc 0]]
}

# one finger, gate, source and drain shorted under a metal1 plate
proc dummy {device name x y w l} {
    set well [expr {$device eq "sg13_lv_pmos" ? 0.31 : 0}]
    place $device $name [expr {$x - $well}] $y \
        [list w $w l $l nf 1 viagate 0 viasrc 0 viadrn 0]
    rect m1 $x $y [expr {$x + $l + 0.68}] [expr {$y + $w + 0.74}]
}

# the top metals need 0.32 um or more around their vias
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level >= 6 ? 0.5 : 0.05}]
        rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# diffusion ring with contacts, metal1 left open over the gap in the bottom side
proc tie_ring {diffusion contact x1 y1 x2 y2 width gap} {
    set inset 0.15
    set edge 0.05
    set a [expr {$x1 + $edge}]
    set b [expr {$y1 + $edge}]
    set c [expr {$x2 - $edge}]
    set d [expr {$y2 - $edge}]
    rect $diffusion $a $b $c [expr {$y1 + $width}]
    rect $diffusion $a [expr {$y2 - $width}] $c $d
    rect $diffusion $a $b [expr {$x1 + $width}] $d
    rect $diffusion [expr {$x2 - $width}] $b $c $d

    set lanes [list \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2]
    if {[llength $gap] == 2} {
        lappend lanes $x1 $y1 [lindex $gap 0] [expr {$y1 + $width}] \
            [lindex $gap 1] $y1 $x2 [expr {$y1 + $width}]
    } else {
        lappend lanes $x1 $y1 $x2 [expr {$y1 + $width}]
    }
    foreach {a b c d} $lanes {
        rect m1 $a $b $c $d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc finish {cell} {
    select top cell
    gds write build/gds/$cell.gds
    quit -noprompt
}

# a multi-finger device with a dummy at each end, its buses and its tie
# ring, and the gate leaving through a gap in the bottom of the ring. a
# pmos sits in an n-well with an n-tap ring, inside a substrate tie ring of
# its own. the columns of parity upper go up and the others down, each
# through vias at its own end of the column, so that drain and source
# columns run side by side over the contacted length alone. when stacked
# is set, the upper columns climb to a metal5 bar over the device instead
# of a bus above it. when strap names a metal, the lower columns rise
# through vias on their own contacts to a strap of that metal across the
# middle of the device in place of the lower bus, and the upper columns end
# in one via, which keeps their metal2 away from the strap's pads.
proc block {device name x y w l nf coverage bus_width stacked upper strap} {
    global ring column_vias strap_width
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    set width [expr {$pitch * $nf + 0.3}]
    set height [expr {$finger + 0.74}]
    set dummy_width [expr {$pitch + 0.3}]
    set pmos [expr {$device eq "sg13_lv_pmos"}]
    set well_gap [expr {$pmos ? $ring + 1.5 : 0}]
    set high_width [expr {$stacked ? 0.6 : $bus_width}]

    set x0 [expr {$x + $well_gap}]
    set y0 [expr {$y + $well_gap}]
    set low_bottom [expr {$y0 + $ring + 0.4}]
    set low_top [expr {$low_bottom + ($strap ? 0 : $bus_width)}]
    set device_y [expr {$low_top + 0.6}]
    set high_bottom [expr {$device_y + $height + 0.6}]
    set high_top [expr {$high_bottom + $high_width}]
    set ring_top [expr {$high_top + 0.4 + $ring}]
    set left_dummy [expr {$x0 + $ring + 0.6}]
    set device_x [expr {$left_dummy + $dummy_width + 0.3}]
    set right_dummy [expr {$device_x + $width + 0.3}]
    set ring_right [expr {$right_dummy + $dummy_width + 0.6 + $ring}]

    mos $device $name $device_x $device_y $w $l $nf $coverage
    dummy $device ${name}_dummy_left $left_dummy $device_y $finger $l
    dummy $device ${name}_dummy_right $right_dummy $device_y $finger $l

    set gate_left [expr {$device_x + 0.15}]
    set gate_right [expr {$gate_left + 0.6}]
    set gap [list [expr {$gate_left - 0.4}] [expr {$gate_right + 0.4}]]
    set outer_right [expr {$ring_right + $well_gap}]
    set outer_top [expr {$ring_top + $well_gap}]
    if {$pmos} {
        tie_ring nsd nsc $x0 $y0 $ring_right $ring_top $ring $gap
        rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
    }
    tie_ring psd psc $x $y $outer_right $outer_top $ring $gap

    set link_bottom [expr {$device_y + 0.8}]
    set link_top [expr {$device_y + 1.4}]
    rect m1 [expr {$x0 + $ring / 2}] $link_bottom $left_dummy $link_top
    rect m1 [expr {$right_dummy + $dummy_width}] $link_bottom [expr {$ring_right - $ring / 2}] $link_top
    rect m1 $gate_left $y $gate_right [expr {$device_y + 0.23}]

    # metal1 only over the contacts, stretched to the column's own end
    set middle [expr {$device_y + 0.37 + $finger / 2}]
    set contacted [expr {($finger - 0.14) * $coverage / 100.0}]
    set contact_top [expr {$middle + $contacted / 2}]
    set contact_bottom [expr {$middle - $contacted / 2}]
    set cut [expr {0.41 * ($strap ? 1 : $column_vias) - 0.21}]
    set high_via [expr {$device_y + $finger + 0.255 - $cut}]
    set low_via [expr {$device_y + 0.485}]
    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$device_x + $pitch * $i + 0.05}]
        set metal [expr {$column - 0.03}]
        if {$i % 2 == $upper} {
            rect m1 $metal $contact_top [expr {$metal + 0.26}] [expr {$device_y + $finger + 0.3}]
            rect via1 $column $high_via [expr {$column + 0.2}] [expr {$high_via + $cut}]
            if {$stacked} {
                foreach level {2 3 4} {
                    rect m$level $column [expr {$high_via - 0.1}] [expr {$column + 0.2}] [expr {$high_via + $cut + 0.045}]
                    rect via$level $column $high_via [expr {$column + 0.2}] [expr {$high_via + $cut}]
                }
            } else {
                rect m2 $column [expr {$high_via - 0.045}] [expr {$column + 0.2}] $high_bottom
            }
        } elseif {$strap} {
            for {set level 1} {$level < $strap} {incr level} {
                rect via$level $column [expr {$middle - 0.1}] [expr {$column + 0.2}] [expr {$middle + 0.1}]
                if {$level > 1} {
                    rect m$level $metal [expr {$middle - 0.29}] [expr {$metal + 0.26}] [expr {$middle + 0.29}]
                }
            }
        } else {
            rect m1 $metal [expr {$device_y + 0.44}] [expr {$metal + 0.26}] $contact_bottom
            rect via1 $column $low_via [expr {$column + 0.2}] [expr {$low_via + $cut}]
            rect m2 $column $low_top [expr {$column + 0.2}] [expr {$low_via + $cut + 0.045}]
        }
    }

    # buses, or a bar or strap in place of one
    if {$strap} {
        set low_bottom [expr {$middle - $strap_width / 2}]
        set low_top [expr {$middle + $strap_width / 2}]
        rect m$strap $device_x $low_bottom [expr {$device_x + $width}] $low_top
    } else {
        rect m2 $device_x $low_bottom [expr {$device_x + $width}] $low_top
    }
    if {$stacked} {
        set high_bottom [expr {$high_via + $cut / 2 - 0.95}]
        set high_top [expr {$high_bottom + 1.9}]
        rect m5 [expr {$device_x - 0.6}] $high_bottom [expr {$device_x + $width + 0.6}] $high_top
    } else {
        rect m2 $device_x $high_bottom [expr {$device_x + $width}] $high_top
    }

    return [dict create left $x bottom $y right $outer_right top $outer_top \
        inner_right $ring_right inner_top $ring_top \
        device_left $device_x device_right [expr {$device_x + $width}] \
        gate_left $gate_left gate_right $gate_right \
        low_bottom $low_bottom low_top $low_top \
        high_bottom $high_bottom high_top $high_top]
}

# the generator joins the plates of each column of a bank through narrow
# tabs, so the columns are joined here: bottom plates across the gap, top
# plates by a bar above the bank, far enough up to leave no notch
proc bank {name x y side columns rows} {
    set bounds [place cap_cmim $name $x $y [list w $side l $side nx $columns ny $rows]]
    lassign $bounds x0 y0 x1 y1
    set pitch [expr {$side + 1.8}]
    for {set column 0} {$column < $columns} {incr column} {
        set edge [expr {$x0 + $column * $pitch}]
        if {$column > 0} {
            rect m5 [expr {$edge - 0.6}] $y0 $edge $y1
        }
        set middle [expr {$edge + ($side + 1.2) / 2}]
        rect m6 [expr {$middle - 0.82}] [expr {$y1 - 0.3}] [expr {$middle + 0.82}] [expr {$y1 + 0.6}]
    }
    rect m6 [expr {$x0 + 0.8}] [expr {$y1 + 0.6}] [expr {$x1 - 0.8}] [expr {$y1 + 2.4}]
    return $bounds
}

load aruwa_stage
box 0 0 0 0

# gate bypass banks along the bottom
set cg1 [bank Cg1 0 0 $cg_side $cg_columns $cg_rows]
set cg2 [bank Cg2 [expr {[lindex $cg1 2] + 2.0}] 0 $cg_side $cg_columns $cg_rows]
rect m5 [expr {[lindex $cg1 2] - 1.0}] [expr {[lindex $cg1 1] + 2.0}] [expr {[lindex $cg2 0] + 1.0}] [expr {[lindex $cg1 3] - 2.0}]
set caps_top [expr {max([lindex $cg1 3], [lindex $cg2 3])}]
set channel [expr {$caps_top + 1.2}]
set row [expr {$caps_top + 4.6}]

# input device M1 above Cg1. its drains on x climb to the bar, and x
# takes the inner columns, which keeps it clear of the dummies.
set m1 [block sg13_lv_nmos M1 0 $row $m1_w $m1_l $m1_nf $m1_coverage $bus_width 1 1 0]
set gate [dict get $m1 gate_left]
stack 1 6 $gate $channel [expr {$gate + 2.0}] [expr {$channel + 2.0}]
rect m1 $gate $channel [expr {$gate + 0.6}] $row
set tie [expr {[dict get $m1 right] - 2.0}]
rect m1 $tie $channel [expr {$tie + 1.0}] [expr {$row + $ring}]
stack 1 5 $tie $channel [expr {$tie + 1.0}] [expr {$channel + 2.0}]
rect m5 $tie [expr {$caps_top - 0.5}] [expr {$tie + 1.0}] $channel

# Cin beside it, fed from the source bus
set cin [place cap_cmim Cin [expr {[dict get $m1 right] + 3.2}] $row [list w $cin_side l $cin_side]]
set feed [expr {[dict get $m1 right] + 0.8}]
set low_bottom [dict get $m1 low_bottom]
set low_top [dict get $m1 low_top]
rect m2 0 $low_bottom $feed $low_top
stack 2 6 $feed $low_bottom [expr {$feed + 1.2}] $low_top
rect m6 $feed [expr {$low_bottom - 0.5}] [expr {[lindex $cin 0] + 1.5}] [expr {$low_top + 0.5}]
rect m5 [expr {[lindex $cin 0] + 1.0}] [expr {$caps_top - 0.5}] [expr {[lindex $cin 0] + 3.0}] [expr {[lindex $cin 1] + 0.6}]

# fold device M2 above Cg2
set m2 [block sg13_lv_pmos M2 [expr {[lindex $cg2 0] + 1.0}] $row $m2_w $m2_l $m2_nf $m2_coverage $m2_bus_width 0 0 $strap_metal]
set gate [dict get $m2 gate_left]
stack 1 6 $gate $channel [expr {$gate + 2.0}] [expr {$channel + 2.0}]
rect m1 $gate $channel [expr {$gate + 0.6}] $row
set tie [expr {[dict get $m2 right] - 2.0}]
rect m1 $tie $channel [expr {$tie + 1.0}] [expr {$row + $ring}]
stack 1 5 $tie $channel [expr {$tie + 1.0}] [expr {$channel + 2.0}]
rect m5 $tie [expr {$caps_top - 0.5}] [expr {$tie + 1.0}] $channel

# source bus of M2 on its n-tap ring, which is its bulk
set high_top [dict get $m2 high_top]
set well_ring [expr {[dict get $m2 inner_top] - $ring}]
rect m2 [dict get $m2 device_left] $high_top [dict get $m2 device_right] [dict get $m2 inner_top]
rect via1 [dict get $m2 device_left] [expr {$well_ring + 0.15}] [dict get $m2 device_right] [expr {$well_ring + 0.45}]

# Ce on y, left of M2 over the gap between the banks
set y_left [expr {([dict get $m2 device_left] + [dict get $m2 device_right]) / 2 - 2.0}]
set y_bottom [dict get $m2 high_bottom]
# topvia2 needs 1.9 um, more than the narrow bus
stack 2 7 $y_left $y_bottom [expr {$y_left + 4.0}] [expr {max($high_top, $y_bottom + 2.0)}]
set ce [place cap_cmim Ce [expr {[lindex $cg2 0] - 3.0}] [expr {($y_bottom + $high_top - $ce_side) / 2 - 0.6}] [list w $ce_side l $ce_side]]
set ce_middle [expr {([lindex $ce 1] + [lindex $ce 3]) / 2}]
rect m6 [expr {([lindex $ce 0] + [lindex $ce 2]) / 2}] [expr {$ce_middle - 0.82}] $y_left [expr {$ce_middle + 0.82}]
set ce_tie [expr {[lindex $ce 0] + 0.2}]
rect m5 $ce_tie [expr {[lindex $cg1 3] - 2.5}] [expr {$ce_tie + 1.0}] [expr {[lindex $ce 1] + 0.6}]

# load RL beside M2, its upper end level with the z strap. the generator
# puts the middle of that end 1.21 um below the top of the cell. the guard's
# upper side, which runs beside z, has no contacts and no metal.
set z_bottom [dict get $m2 low_bottom]
set z_top [dict get $m2 low_top]
set z_middle [expr {($z_bottom + $z_top) / 2}]
set rl [place rppd RL [dict get $m2 right] $row [list w $rl_w l $rl_l bar 0 gtc 0 full_metal 0]]
select cell RL
move to [lindex $rl 0] [snap [expr {$z_middle + 1.21 - [lindex $rl 3] + [lindex $rl 1]}]]
set rl [box values]
select clear
lassign $rl rl_left rl_bottom rl_right rl_top
set rl_x [expr {$rl_left + 1.02 + $rl_w / 2.0}]
rect m$strap_metal [dict get $m2 device_right] $z_bottom [expr {$rl_x + $strap_width / 2}] $z_top
stack 2 $strap_metal [expr {$rl_x - 0.2}] [expr {$z_middle - 0.1}] [expr {$rl_x + 0.2}] [expr {$z_middle + 0.1}]
rect m1 [expr {$rl_x - 0.6}] [expr {$rl_bottom + 0.45}] [expr {$rl_x + 0.6}] [expr {$rl_bottom + 1.3}]
rect m1 [expr {[dict get $m2 right] - $ring / 2}] [expr {$row + 0.2}] [expr {$rl_left + 0.6}] [expr {$row + 0.65}]

# ports
set top [expr {max([dict get $m1 top], [dict get $m2 top], $rl_top) + 1.0}]
set right [expr {max([lindex $cg2 2], $rl_right)}]
set x_left [expr {([dict get $m1 device_left] + [dict get $m1 device_right]) / 2 - 1.0}]
stack 5 7 $x_left [dict get $m1 high_bottom] [expr {$x_left + 2.0}] [dict get $m1 high_top]
rect m7 $x_left [dict get $m1 high_bottom] [expr {$x_left + 2.0}] $top
pin x m7 $x_left [expr {$top - 0.5}] [expr {$x_left + 2.0}] $top
rect m7 $y_left $y_bottom [expr {$y_left + 4.0}] $top
pin y m7 $y_left [expr {$top - 0.5}] [expr {$y_left + 4.0}] $top
rect m2 [expr {$rl_x - 0.15}] $z_middle [expr {$rl_x + 0.15}] $top
pin z m2 [expr {$rl_x - 0.5}] [expr {$top - 0.5}] [expr {$rl_x + 0.5}] $top
pin rfin m2 0 $low_bottom 0.5 $low_top
set middle [expr {[lindex $cg1 1] + 0.9 + $cg_side / 2}]
rect m6 0 [expr {$middle - 1.0}] 1.8 [expr {$middle + 1.0}]
pin vg1 m6 0 [expr {$middle - 1.0}] 0.5 [expr {$middle + 1.0}]
rect m6 [expr {[lindex $cg2 2] - 1.8}] [expr {$middle - 1.0}] $right [expr {$middle + 1.0}]
pin vg2 m6 [expr {$right - 0.5}] [expr {$middle - 1.0}] $right [expr {$middle + 1.0}]
pin vss m5 2.0 0 6.0 0.5

finish aruwa_stage
