set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools dac_sizes.tcl]

# in batch, gencell places nothing until a cell is loaded and the box is set
load aruwa_dac

# geometry of the kit's mos generator (um)
set column_edge 0.15
set active_from_bottom 0.37
set poly_past_active 0.18
set well_margin 0.31
set contact_inset 0.07

set track_height 0.3
set track_space 0.4
set collector_width 0.5
set collector_pitch 0.9

# rfout metal carries 2.25 mA per um, the density of the stage's 4 um buses
set current_per_width 2.25
set rfout_current 9.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via_at {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {net layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make
}

# one generated device, its diffusion's left edge at x and its gate bar's
# bottom at y. the generator's w is the width of one finger.
proc mos {name type finger length fingers x y {cover 100}} {
    global column_edge active_from_bottom poly_past_active well_margin
    set params [sg13g2::sg13_lv_${type}_defaults]
    dict set params w $finger
    dict set params l $length
    dict set params nf $fingers
    dict set params topc 0
    dict set params botc 1
    dict set params conn_gates 1
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    dict set params doports 0
    dict set params diffcov $cover
    set offset [expr {$type eq "pmos" ? $well_margin : 0}]
    box values [snap [expr {$x - $offset}]]um [snap $y]um [snap [expr {$x - $offset}]]um [snap $y]um
    magic::gencell sg13g2::sg13_lv_$type $name {*}$params
    set pitch [expr {$length + 0.38}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x + $column_edge + $k * $pitch}]
    }
    set bottom [expr {$y + $active_from_bottom}]
    set top [expr {$bottom + $finger + ($type eq "pmos" ? $well_margin : $poly_past_active)}]
    return [dict create columns $columns bottom $bottom bar [expr {$y + 0.15}] \
                top $top right [expr {[lindex $columns end] + $column_edge}]]
}

proc mos_width {length fingers} {
    global column_edge
    return [expr {2 * $column_edge + $fingers * ($length + 0.38)}]
}

# tracks and collectors are painted once every row is known
set tracks {}
set straps {}
set drops {}

proc add_drop {net x y_from row} {
    global drops
    lappend drops [list $net $x $y_from $row]
}

# one row: a channel of metal3 tracks, the devices, a tie strip on top.
# the nets in over rise through stacked vias to a metal4 strap along the
# middle of the devices, which keeps them clear of the tracks.
# device: name type finger length fingers gap even_net odd_net gate_net ?tie_side? ?contact_cover?
proc build_row {row devices x0 y0 kind strap_net strap_height track_nets {over {}} {over_width 0}} {
    global tracks straps track_height track_space contact_inset
    set y $y0
    set track_y [dict create]
    foreach net [lreverse $track_nets] {
        set y [expr {$y + $track_space}]
        dict set track_y $net [list $y [expr {$y + $track_height}]]
        set y [expr {$y + $track_height}]
    }
    set device_y [expr {$y + 0.5}]

    set x $x0
    set placed {}
    set over_x [dict create]
    set top $device_y
    foreach device $devices {
        lassign $device name type finger length fingers gap even odd gate side cover
        if {$cover eq ""} {
            set cover 100
        }
        set x [expr {$x + $gap}]
        set info [mos $name $type $finger $length $fingers $x $device_y $cover]
        dict set info nets [list $even $odd $gate $side]
        lappend placed $info
        set top [expr {max($top, [dict get $info top])}]
        set x [dict get $info right]
    }
    set right $x
    set strap_bottom [expr {$top + 0.45}]
    set strap_top [expr {$strap_bottom + $strap_height}]
    set over_y {}

    foreach info $placed {
        lassign [dict get $info nets] even odd gate side
        set columns [dict get $info columns]
        set bottom [dict get $info bottom]
        set contact_bottom [expr {$bottom + $contact_inset}]
        set middle [expr {$bottom + ([dict get $info top] - $bottom) / 2.0 - 0.09}]
        set over_y $middle
        set k 0
        foreach column $columns {
            set net [expr {$k % 2 ? $odd : $even}]
            if {$net eq $strap_net} {
                rect m1 [expr {$column - 0.13}] $middle [expr {$column + 0.13}] $strap_bottom
            } elseif {$net in $over} {
                foreach layer {via1 via2 via3} {
                    via_at $layer $column $middle
                }
                foreach layer {m2 m3} {
                    rect $layer [expr {$column - 0.14}] [expr {$middle - 0.26}] [expr {$column + 0.14}] [expr {$middle + 0.26}]
                }
                dict lappend over_x $net $column
            } else {
                via_at via1 $column [expr {$contact_bottom + 0.15}]
                rect m2 [expr {$column - 0.14}] [expr {$contact_bottom + 0.3}] [expr {$column + 0.14}] $contact_bottom
                add_drop $net $column [expr {$contact_bottom + 0.3}] $row
            }
            incr k
        }

        # gate bar, tapped at column 0 when that column rises, else beside the device
        set bar [dict get $info bar]
        set first [lindex $columns 0]
        set last [lindex $columns end]
        rect m1 $first [expr {$bar - 0.08}] $last [expr {$bar + 0.08}]
        if {$gate eq $strap_net} {
            if {$side eq "right"} {
                rect m1 $last [expr {$bar - 0.08}] [expr {$last + 0.55}] [expr {$bar + 0.08}]
                rect m1 [expr {$last + 0.37}] [expr {$bar - 0.08}] [expr {$last + 0.55}] $strap_bottom
            } else {
                rect m1 [expr {$first - 0.55}] [expr {$bar - 0.08}] $first [expr {$bar + 0.08}]
                rect m1 [expr {$first - 0.55}] [expr {$bar - 0.08}] [expr {$first - 0.37}] $strap_bottom
            }
            continue
        }
        set tap $first
        if {$even ne $strap_net} {
            set tap [expr {$first - 0.6}]
            rect m1 [expr {$tap - 0.25}] [expr {$bar - 0.08}] $first [expr {$bar + 0.08}]
        }
        rect m1 [expr {$tap - 0.25}] [expr {$bar - 0.35}] [expr {$tap + 0.25}] [expr {$bar + 0.08}]
        via_at via1 $tap [expr {$bar - 0.18}]
        rect m2 [expr {$tap - 0.14}] [expr {$bar - 0.03}] [expr {$tap + 0.14}] [expr {$bar - 0.3}]
        add_drop $gate $tap [expr {$bar - 0.03}] $row
    }

    # tie strip
    set left [expr {$x0 - 0.5}]
    set strip_right [expr {$right + 0.5}]
    if {$kind eq "nmos"} {
        rect psd $left $strap_bottom $strip_right $strap_top
        rect psc [expr {$left + 0.07}] [expr {$strap_bottom + 0.07}] [expr {$strip_right - 0.07}] [expr {$strap_top - 0.07}]
    } else {
        rect nwell [expr {$left - 0.4}] [expr {$device_y + 0.06}] [expr {$strip_right + 0.4}] [expr {$strap_top + 0.4}]
        rect nsd $left $strap_bottom $strip_right $strap_top
        rect nsc [expr {$left + 0.07}] [expr {$strap_bottom + 0.07}] [expr {$strip_right - 0.07}] [expr {$strap_top - 0.07}]
    }
    rect m1 $left $strap_bottom $strip_right $strap_top

    foreach net $track_nets {
        lappend tracks [list $net $row {*}[dict get $track_y $net]]
    }

    dict for {net xs} $over_x {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set half [expr {$over_width / 2.0}]
        lappend straps [list $net $x1 [expr {$over_y - $half}] [expr {$over_y + $half}] $x2]
    }
    set edge [expr {$kind eq "nmos" ? $strap_top : $strap_top + 0.4}]
    return [dict create left $left right $strip_right strap [list $strap_bottom $strap_top] top $edge \
                device_y $device_y tracks $track_y]
}

# output cells in common centroid
set groups [list base vbn $base_cells]
set bit 0
foreach cells $bit_cells {
    lappend groups bit$bit gate$bit $cells
    incr bit
}
set group_names {}
set gate_nets {}
set total_cells 0
foreach {group gate cells} $groups {
    lappend group_names $group
    lappend gate_nets $gate
    incr total_cells $cells
}

set slot_width [expr {[mos_width $cell_length $cell_fingers] + 0.6}]
set row_height [expr {[llength $gate_nets] * ($track_height + $track_space) + 6.0}]
set rows [expr {max(1, round(sqrt($total_cells * $slot_width / $row_height / 2.0)))}]
if {$rows % 2 == 0} {
    set fewer [expr {$rows - 1}]
    set more [expr {$rows + 1}]
    set spare_fewer [expr {$fewer * int(ceil(double($total_cells) / $fewer)) - $total_cells}]
    set spare_more [expr {$more * int(ceil(double($total_cells) / $more)) - $total_cells}]
    set rows [expr {$fewer > 0 && $spare_fewer <= $spare_more ? $fewer : $more}]
}
set columns [expr {int(ceil(double($total_cells) / $rows))}]
# an odd count needs a centre slot
if {$total_cells % 2 && $rows * $columns % 2 == 0} {
    incr columns
}
set slots [expr {$rows * $columns}]

# point-symmetric slot pairs, nearest the centre first, dealt to the group furthest behind
set pairs {}
set centre {}
for {set s 0} {$s < $slots} {incr s} {
    set mirror [expr {$slots - 1 - $s}]
    if {$s == $mirror} {
        set centre $s
    } elseif {$s < $mirror} {
        set r [expr {$s / $columns}]
        set c [expr {$s % $columns}]
        set distance [expr {abs($r - ($rows - 1) / 2.0) + abs($c - ($columns - 1) / 2.0)}]
        lappend pairs [list $s $mirror $distance]
    }
}
set pairs [lsort -real -index 2 $pairs]
set owners [lrepeat $slots dummy]
set need [dict create]
set singles {}
foreach {group gate cells} $groups {
    dict set need $group [expr {$cells / 2}]
    if {$cells % 2} {
        lappend singles $group
    }
}
if {$centre ne "" && [llength $singles]} {
    lset owners $centre [lindex $singles 0]
    set singles [lrange $singles 1 end]
}
set given [dict create]
foreach group $group_names {
    dict set given $group 0
}
foreach pair $pairs {
    lassign $pair a b
    set best ""
    set best_lag -1.0
    foreach group $group_names {
        set wanted [dict get $need $group]
        if {$wanted == 0 || [dict get $given $group] >= $wanted} continue
        set lag [expr {1.0 - double([dict get $given $group]) / $wanted}]
        if {$lag > $best_lag} {
            set best $group
            set best_lag $lag
        }
    }
    if {$best ne ""} {
        lset owners $a $best
        lset owners $b $best
        dict incr given $best
    } elseif {[llength $singles]} {
        lset owners $a [lindex $singles 0]
        set singles [lrange $singles 1 end]
        if {[llength $singles]} {
            lset owners $b [lindex $singles 0]
            set singles [lrange $singles 1 end]
        }
    }
}
if {[llength $singles]} {
    error "no slot left for the odd cells of $singles"
}

set group_gate [dict create dummy vss]
foreach {group gate cells} $groups {
    dict set group_gate $group $gate
}

# floorplan in x: resistor, collectors, ring, rows
# the gate nets come first, since only their collectors rise to the caps.
set collector_nets [list {*}$gate_nets iref vdd]
for {set bit 0} {$bit < [llength $bit_cells]} {incr bit} {
    lappend collector_nets trim$bit trim${bit}_b
}
set resistor_x 0.5
set collector_x0 5.0
set collector_x [dict create]
set x $collector_x0
foreach net $collector_nets {
    dict set collector_x $net $x
    set x [expr {$x + $collector_pitch}]
}
set ring_left [expr {$x + 2.0}]
set ring_width 3.0
set rows_left [expr {$ring_left + $ring_width + 1.5}]
set array_width [expr {2 * ([mos_width $cell_length $dummy_fingers] + 0.6) + $columns * $slot_width}]
# the ring's pSD reaches 0.03 um past its diffusion, so the ring starts
# that far up and the port metal goes down to the cell edge below it
set cell_bottom 0.0
set ring_bottom 0.03

# a row carries the current of its own cells only
proc strap_width {cells} {
    global rfout_current total_cells current_per_width
    set width [expr {$rfout_current * $cells / $total_cells / $current_per_width}]
    return [expr {max(0.6, ceil($width * 10) / 10.0)}]
}

# array rows
set y [expr {$ring_bottom + $ring_width}]
set array_rows {}
set given_index [dict create]
foreach group $group_names {
    dict set given_index $group 0
}
for {set r 0} {$r < $rows} {incr r} {
    set devices [list [list dummy_left_$r nmos $cell_finger $cell_length $dummy_fingers 0.0 vss vss vss left]]
    set active 0
    for {set c 0} {$c < $columns} {incr c} {
        set index [expr {$r * $columns + $c}]
        set group [lindex $owners $index]
        if {$group eq "dummy"} {
            set name mdummy_$index
            set drain vss
        } else {
            set name mcell_${group}_[dict get $given_index $group]
            dict incr given_index $group
            set drain rfout
            incr active
        }
        lappend devices [list $name nmos $cell_finger $cell_length $cell_fingers 0.6 \
                             vss $drain [dict get $group_gate $group] "" $cell_contact_cover]
    }
    lappend devices [list dummy_right_$r nmos $cell_finger $cell_length $dummy_fingers 0.6 vss vss vss right]
    set info [build_row array$r $devices $rows_left $y nmos vss 2.0 $gate_nets rfout [strap_width $active]]
    lappend array_rows $info
    set y [dict get $info top]
}

# reference between dummies nearest the array, then the nmos switches
set devices [list \
    [list dummy_reference_left nmos $cell_finger $cell_length 1 0.0 vss vss vss left] \
    [list mreference nmos $cell_finger $cell_length $reference_fingers 0.6 vss iref iref] \
    [list dummy_reference_right nmos $cell_finger $cell_length 1 0.6 vss vss vss right]]
for {set bit 0} {$bit < [llength $bit_cells]} {incr bit} {
    lappend devices [list minverter_n_bit$bit nmos $inverter_n_width $switch_length 1 1.4 vss trim${bit}_b trim$bit]
    lappend devices [list mpass_n_bit$bit nmos $pass_width $switch_length 1 1.4 vbn gate$bit trim$bit]
    lappend devices [list mpulldown_bit$bit nmos $pulldown_width $switch_length 1 1.4 vss gate$bit trim${bit}_b]
}
set switch_nets {vbn}
for {set bit 0} {$bit < [llength $bit_cells]} {incr bit} {
    lappend switch_nets gate$bit trim$bit trim${bit}_b
}
set periphery [build_row periphery $devices $rows_left $y nmos vss 1.0 [list iref {*}$switch_nets]]
set y [dict get $periphery top]

# pmos switches in their own well
set devices {}
for {set bit 0} {$bit < [llength $bit_cells]} {incr bit} {
    lappend devices [list minverter_p_bit$bit pmos $inverter_p_width $switch_length 1 1.6 vdd trim${bit}_b trim$bit]
    lappend devices [list mpass_p_bit$bit pmos $pass_width $switch_length 1 1.6 vbn gate$bit trim${bit}_b]
}
set pmos_row [build_row pmos $devices $rows_left [expr {$y + 0.6}] pmos vdd 1.0 $switch_nets]

set ring_right [expr {$rows_left + max($array_width, [dict get $periphery right] - $rows_left) + 1.5 + $ring_width}]
set ring_top [expr {[dict get $pmos_row top] + 1.0 + $ring_width}]

# substrate ring on metal1 and metal2, joined by every nmos row's tie strip
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}] \
        $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top \
        [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# a strip's contacts stop 0.27 um short of the ring's. Magic's GDS output
# spaces the cuts of a contact area that holds a 1.52 um square at 0.2 um and
# the rest at 0.18 um, each on its own grid, so a 1 um strip run into the
# ring got cuts 0.13 um from the ring's.
set contact_left [expr {$ring_left + $ring_width + 0.2}]
set contact_right [expr {$ring_right - $ring_width - 0.2}]
foreach info [list {*}$array_rows $periphery] {
    lassign [dict get $info strap] bottom top
    rect psd $ring_left $bottom $ring_right $top
    rect psc $contact_left [expr {$bottom + 0.07}] $contact_right [expr {$top - 0.07}]
    rect m1 $ring_left $bottom $ring_right $top
}

# vdd strap out through the ring on metal3
lassign [dict get $pmos_row strap] vdd_bottom vdd_top
set vdd_y [expr {($vdd_bottom + $vdd_top) / 2.0}]
set vdd_x [expr {[dict get $pmos_row left] + 0.5}]
foreach layer {via1 via2} {
    via_at $layer $vdd_x $vdd_y
}
rect m2 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}]
lappend tracks [list vdd vdd_strap [expr {$vdd_y - 0.2}] [expr {$vdd_y + 0.2}]]
add_drop vdd $vdd_x $vdd_y vdd_strap

# drops onto tracks
foreach drop $drops {
    lassign $drop net x y_from row
    if {$row eq "vdd_strap"} continue
    foreach track $tracks {
        lassign $track track_net track_row bottom top
        if {$track_net ne $net || $track_row ne $row} continue
        rect m2 [expr {$x - 0.14}] $y_from [expr {$x + 0.14}] [expr {$bottom - 0.05}]
        via_at via2 $x [expr {($bottom + $top) / 2.0}]
    }
}

# tracks run from their collector to their last drop
set collector_span [dict create]
set painted {}
foreach track $tracks {
    lassign $track net row bottom top
    set xs {}
    foreach drop $drops {
        if {[lindex $drop 0] eq $net && [lindex $drop 3] eq $row} {
            lappend xs [lindex $drop 1]
        }
    }
    if {![llength $xs]} continue
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    lappend painted [list $net $bottom $top $x2]
    set cx [dict get $collector_x $net]
    via_at via3 $cx [expr {($bottom + $top) / 2.0}]
    dict lappend collector_span $net $bottom $top
    rect m3 [expr {$cx - 0.25}] $bottom $x2 $top
}

# rfout straps on metal4 over the drains, joined by a metal5 bus down the
# middle column to the bottom edge. the straps end at the outermost drains,
# which keeps their fringe to the substrate, the larger part of rfout's
# wiring capacitance, as short as the array allows.
set bus_x [expr {$rows_left + [mos_width $cell_length $dummy_fingers] + ($columns / 2 + 0.5) * $slot_width + 0.3}]
set bus_left [expr {$bus_x - $rfout_bus_width / 2.0}]
set bus_right [expr {$bus_x + $rfout_bus_width / 2.0}]
set bus_top $ring_bottom
foreach strap $straps {
    lassign $strap net x1 bottom top x2
    rect m4 $x1 $bottom $x2 $top
    rect via4 [expr {$bus_left + 0.2}] [expr {$bottom + 0.1}] [expr {$bus_right - 0.2}] [expr {$top - 0.1}]
    set bus_top [expr {max($bus_top, $top)}]
}
rect m5 $bus_left $cell_bottom $bus_right $bus_top
port_label rfout m5 $bus_left $cell_bottom $bus_right [expr {$cell_bottom + 0.5}]

# filter resistor left of the collectors, both its head lines clear of the tracks they cross
set params [sg13g2::rppd_defaults]
dict set params w $filter_width
dict set params l $filter_length
dict set params bar 0
dict set params doports 0
set resistor_bottom [expr {$ring_bottom + $ring_width + 0.7}]
while 1 {
    set clear 1
    foreach head [list [expr {$resistor_bottom + 0.75}] [expr {$resistor_bottom + $filter_length + 1.23}]] {
        foreach track $painted {
            lassign $track net bottom top
            if {$head + 0.7 > $bottom && $head - 0.7 < $top} {
                set clear 0
            }
        }
    }
    if {$clear} break
    set resistor_bottom [expr {$resistor_bottom + 0.1}]
}
set head_high [expr {$resistor_bottom + $filter_length + 1.23}]
box values [snap [expr {$resistor_x + 0.18}]]um [snap $resistor_bottom]um \
    [snap [expr {$resistor_x + 0.18}]]um [snap $resistor_bottom]um
magic::gencell sg13g2::rppd rfilter {*}$params
set head_x [expr {$resistor_x + 0.99}]
set head_low [expr {$resistor_bottom + 0.75}]
foreach {net head} [list iref $head_low vbn $head_high] {
    set cx [dict get $collector_x $net]
    rect m2 [expr {$head_x - 0.18}] [expr {$head - 0.185}] [expr {$head_x + 0.25}] [expr {$head + 0.185}]
    rect m2 $head_x [expr {$head - 0.15}] [expr {$head_x + 2.6}] [expr {$head + 0.15}]
    rect m2 [expr {$head_x + 2.3}] [expr {$head - 0.25}] [expr {$head_x + 2.8}] [expr {$head + 0.25}]
    via_at via2 [expr {$head_x + 2.55}] $head
    rect m3 [expr {$head_x + 2.3}] [expr {$head - 0.15}] [expr {$cx + 0.25}] [expr {$head + 0.15}]
    via_at via3 $cx $head
    dict lappend collector_span $net [expr {$head - 0.15}] [expr {$head + 0.15}]
}
rect m1 $resistor_x [expr {$ring_bottom + 0.5}] [expr {$resistor_x + 2.0}] [expr {$resistor_bottom + 0.1}]

# decoupling caps over the switches and collectors, clear of the rfout
# straps, top plates on vss. every unit is placed on its own, because an nx
# by ny array from the generator grows left and down from the box and joins
# the plates within a column only.
if {$decouple_side < 2.0 || $decouple_side > 30.0} {
    error "decouple_side of $decouple_side um is outside the 2 to 30 um of cap_cmim"
}
set cap_pitch [expr {$decouple_side + 2.0}]
set cap_plate [expr {$decouple_side + 1.2}]
set cap_row_pitch [expr {$cap_plate + 1.4}]
set cap_left 0.5
set cap_columns [expr {max(1, round(($ring_right - $cap_left) / $cap_pitch))}]

set cap_units [lrepeat $decouple_vbn_units vbn]
set bit [llength $bit_cells]
foreach cells [lreverse $bit_cells] {
    incr bit -1
    lappend cap_units {*}[lrepeat [expr {$cells / 2}] gate$bit]
}
# the lone unit of bit 0 goes first in its row, so that bit 1's line in the
# gap below reaches its own collector without crossing bit 0's
set last_row [expr {([llength $cap_units] - 1) / $cap_columns * $cap_columns}]
set tail [lrange $cap_units $last_row end]
set cap_units [list {*}[lrange $cap_units 0 [expr {$last_row - 1}]] {*}[lsort -dictionary $tail]]

lassign [dict get [lindex $array_rows end] strap] island_bottom island_top
set island [expr {$island_bottom + 1.1}]
set cap_bottom [expr {$island_top + 1.2}]
set params [sg13g2::cap_cmim_defaults]
dict set params w $decouple_side
dict set params l $decouple_side
dict set params doports 0
set k 0
set previous ""
set gap_lines {}
foreach net $cap_units {
    set row [expr {$k / $cap_columns}]
    set column [expr {$k % $cap_columns}]
    set x0 [expr {$cap_left + $column * $cap_pitch}]
    set y0 [expr {$cap_bottom + $row * $cap_row_pitch}]
    box values [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    magic::gencell sg13g2::cap_cmim cdecouple_$k {*}$params
    set centre_x [expr {$x0 + $cap_plate / 2.0}]
    set centre_y [expr {$y0 + $cap_plate / 2.0}]
    set cx [dict get $collector_x $net]

    # bottom plates of one net joined across the gap, the first of a run
    # tied down to its collector. via4 must keep 0.81 um from the MIM, so it
    # sits on a tab in the gap below the plate: over the collector in the
    # first column, else at the end of a metal4 line along the gap.
    if {$column > 0 && $net eq $previous} {
        rect m5 [expr {$x0 - 1.0}] $y0 [expr {$x0 + 0.2}] [expr {$y0 + $cap_plate}]
    } else {
        set x [expr {$column == 0 ? $cx : $x0 + 3.0}]
        if {$x < $x0 + 0.5 || $x > $x0 + $cap_plate - 0.5} {
            error "the $net collector does not lie under cap $k"
        }
        set gap_y [expr {$y0 - 0.35}]
        rect m5 [expr {$x - 0.25}] [expr {$y0 - 0.55}] [expr {$x + 0.25}] [expr {$y0 + 0.3}]
        via_at via4 $x $gap_y
        if {$x != $cx} {
            rect m4 $cx [expr {$gap_y - 0.15}] [expr {$x + 0.15}] [expr {$gap_y + 0.15}]
            lappend gap_lines [list $net $cx $x $gap_y]
        }
        dict lappend collector_span $net [expr {$gap_y - 0.15}] [expr {$gap_y + 0.15}]
    }
    set previous $net

    # top plates joined into one vss sheet, tied down to the last array row's tie strip
    if {$column > 0} {
        rect m6 [expr {$x0 - $cap_pitch + $cap_plate - 0.8}] [expr {$centre_y - 2.0}] [expr {$x0 + 0.8}] [expr {$centre_y + 2.0}]
    }
    if {$row > 0} {
        rect m6 [expr {$centre_x - 2.0}] [expr {$y0 - $cap_row_pitch + $cap_plate - 0.8}] [expr {$centre_x + 2.0}] [expr {$y0 + 0.8}]
    } elseif {$centre_x > $ring_left + 2.0 && $centre_x < $ring_right - 2.0} {
        rect m6 [expr {$centre_x - 1.0}] [expr {$island - 1.0}] [expr {$centre_x + 1.0}] [expr {$y0 + 0.8}]
        via_at via5 $centre_x $island 0.31
        foreach layer {m5 m4 m3 m2} {
            rect $layer [expr {$centre_x - 0.7}] [expr {$island - 0.7}] [expr {$centre_x + 0.7}] [expr {$island + 0.7}]
        }
        foreach layer {via4 via3 via2 via1} {
            via_at $layer $centre_x $island 0.5
        }
    }
    incr k
}

foreach line $gap_lines {
    lassign $line net x1 x2 y
    dict for {other span} $collector_span {
        set other_x [dict get $collector_x $other]
        if {$other ne $net && $other_x > $x1 && $other_x < $x2 && [tcl::mathfunc::max {*}$span] > $y - 0.5} {
            error "the $net line in the gap at $y um crosses the $other collector"
        }
    }
}

# collectors, the ports among them reaching the bottom edge
foreach net $collector_nets {
    if {![dict exists $collector_span $net]} continue
    set span [dict get $collector_span $net]
    set bottom [tcl::mathfunc::min {*}$span]
    set top [tcl::mathfunc::max {*}$span]
    if {$net ni $gate_nets} {
        set bottom $cell_bottom
    }
    set cx [dict get $collector_x $net]
    if {$bottom == $cell_bottom} {
        rect m4 [expr {$cx - $collector_width / 2}] $bottom [expr {$cx + $collector_width / 2}] [expr {$top + 0.2}]
        port_label $net m4 [expr {$cx - $collector_width / 2}] $cell_bottom [expr {$cx + $collector_width / 2}] [expr {$cell_bottom + 0.5}]
    } else {
        rect m4 [expr {$cx - $collector_width / 2}] [expr {$bottom - 0.2}] [expr {$cx + $collector_width / 2}] [expr {$top + 0.2}]
    }
}

# vss on the left edge
foreach layer {m1 m2} {
    rect $layer 0 $ring_bottom $ring_left [expr {$ring_bottom + $ring_width}]
}
rect via1 0.1 [expr {$ring_bottom + 0.1}] [expr {$ring_left - 0.1}] [expr {$ring_bottom + $ring_width - 0.1}]
port_label vss m1 0 $ring_bottom 0.5 [expr {$ring_bottom + $ring_width}]

select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds aruwa_dac.gds]
quit -noprompt
