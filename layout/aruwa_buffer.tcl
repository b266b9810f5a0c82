# device sizes (um)
set m3_w 72
set m3_l 0.13
set m3_nf 36
set cc_side 25.8
set rb_w 0.5
set rb_l 19.2

# each column ends in four vias, which spare its metal1 most of the
# follower's 9 mA
set bus_width 4.0
set column_vias 4
set shield_overhang 0.3
set ring 0.6

# isolated p-well. a tap's diffusion stops 0.05 um inside its metal1, so
# the p-tap metal lies 1.19 um in from the deep n-well's edge for the
# 1.24 um of nmosi.b. the n-well encloses its taps by 0.24 um on both
# sides, and the substrate ring keeps the 0.5 um of NBL.f.
set tap_ring 0.46
set tap_gap 0.22
set well_enclosure 1.19
set well_space 0.5
set nwell_outside 0.24
set nwell_inside 0.65

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc place {device name x y settings {turn 0}} {
    box values 0 0 0 0
    set parameters [sg13g2::${device}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    if {$turn != 0} {
        rotate $turn
    }
    move to [snap $x] [snap $y]
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# fingers share drains, gates joined on metal1 below only. the columns carry
# metal1 alone, and their vias are drawn with the wiring.
proc mos {device name x y w l nf} {
    set finger [expr {double($w) / $nf}]
    return [place $device $name $x $y \
        [list w $finger l $l nf $nf conn_gates 1 gate_ring 0 viagate 0 \
            viasrc 0 viadrn 0 topc 0]]
}

# one finger, gate, source and drain shorted under a metal1 plate
proc dummy {device name x y w l} {
    set bounds [place $device $name $x $y \
        [list w $w l $l nf 1 viagate 0 viasrc 0 viadrn 0]]
    rect m1 {*}$bounds
    return $bounds
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# diffusion ring with contacts under metal1
proc tie_ring {diffusion contact x1 y1 x2 y2 width} {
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
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2]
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

load aruwa_buffer
box 0 0 0 0

# coupling capacitor, top plate on z. a metal1 shield on rfout lies under
# its bottom plate, so that the plate's load at g swings with the
# follower's output instead of sitting on the substrate. extraction showed
# no gain from a wider overhang.
set cc [place cap_cmim Cc $shield_overhang $shield_overhang [list w $cc_side l $cc_side]]
set plate_right [lindex $cc 2]
set plate_top [lindex $cc 3]
set shield_right [expr {$plate_right + $shield_overhang}]
set shield_top [expr {$plate_top + $shield_overhang}]
rect m1 0 0 $shield_right $shield_top

# follower M3 with a dummy at each end, in a p-well isolated by a deep
# n-well. the p-taps around M3 and the n-well ring are both on rfout, so
# only the deep n-well's junction to the substrate loads the output.
# the generator's finger pitch is l plus 0.38 um, its end columns 0.3 um wide
set finger [expr {double($m3_w) / $m3_nf}]
set pitch [expr {$m3_l + 0.38}]
set m3_width [expr {$pitch * $m3_nf + 0.3}]
set dummy_width [expr {$pitch + 0.3}]
set m3_height [expr {$finger + 0.74}]

# substrate ring, n-well ring, p-tap ring, then the devices
set well_margin [expr {$ring + $well_space}]
set tap_margin [expr {$well_margin + $well_enclosure}]
set left_dummy [expr {$tap_margin + $tap_ring + $tap_gap}]
set m3_x [expr {$left_dummy + $dummy_width + 0.3}]
set right_dummy [expr {$m3_x + $m3_width + 0.3}]
set ring_right [expr {$right_dummy + $dummy_width + $tap_gap + $tap_ring + $tap_margin}]
set gate_left [expr {$m3_x + 0.15}]

# the gate's via stack sits below M3, inside the p-tap ring
set gate_depth [expr {0.82 + $tap_gap}]
set block_y [expr {$shield_top + 0.6}]
set m3_y [expr {$block_y + $tap_margin + $tap_ring + $gate_depth}]
set tap_bottom [expr {$m3_y - $gate_depth - $tap_ring}]
set tap_top [expr {$m3_y + $m3_height + $tap_gap + $tap_ring}]
set well_left [expr {$tap_margin - $well_enclosure}]
set well_right [expr {$ring_right - $well_margin}]
set well_bottom [expr {$tap_bottom - $well_enclosure}]
set well_top [expr {$tap_top + $well_enclosure}]
set ring_top [expr {$well_top + $well_space + $ring}]

# the source bus lies over the isolated well, which is rfout too, and the
# drain bus starts past the n-well ring, so vdd does not load the well
set source_top [expr {$m3_y - 0.6}]
set source_bottom [expr {$source_top - $bus_width}]
set drain_bottom [expr {$well_top + $nwell_outside}]
set drain_top [expr {$drain_bottom + $bus_width}]

mos sg13_lv_nmos M3 $m3_x $m3_y $m3_w $m3_l $m3_nf
dummy sg13_lv_nmos D1 $left_dummy $m3_y $finger $m3_l
dummy sg13_lv_nmos D2 $right_dummy $m3_y $finger $m3_l

# deep n-well with its n-well ring. the n-taps lie wholly inside the deep
# n-well. sg13g2::deep_nwell_draw centres them on its edge, and such a tap
# reads back from GDS as two contact types that fail Cnt.a.
rect dnwell $well_left $well_bottom $well_right $well_top
frame nwell [expr {$well_left - $nwell_outside}] [expr {$well_bottom - $nwell_outside}] \
    [expr {$well_right + $nwell_outside}] [expr {$well_top + $nwell_outside}] \
    [expr {$nwell_outside + $nwell_inside}]
tie_ring nsd nsc [expr {$well_left - 0.05}] [expr {$well_bottom - 0.05}] \
    [expr {$well_right + 0.05}] [expr {$well_top + 0.05}] $tap_ring

# p-taps of the isolated well, with the dummies strapped to them
set tap_right [expr {$ring_right - $tap_margin}]
tie_ring psd psc $tap_margin $tap_bottom $tap_right $tap_top $tap_ring
set strap_bottom [expr {$m3_y + 0.8}]
set strap_top [expr {$m3_y + 1.4}]
rect m1 [expr {$tap_margin + $tap_ring / 2}] $strap_bottom $left_dummy $strap_top
rect m1 [expr {$right_dummy + $dummy_width}] $strap_bottom [expr {$tap_right - $tap_ring / 2}] $strap_top

# both rings up to the source bus
set via_left [expr {$m3_x + $pitch + 0.3}]
set via_right [expr {$m3_x + $m3_width - 0.3}]
stack 1 2 $via_left [expr {$tap_bottom + 0.13}] $via_right [expr {$tap_bottom + 0.33}]
stack 1 2 $via_left [expr {$well_bottom + 0.08}] $via_right [expr {$well_bottom + 0.28}]

# substrate ring on vss
tie_ring psd psc 0 $block_y $ring_right $ring_top $ring

# gate bias resistor standing beside the ring, its upper pad inside the
# drain bus. the generator's box ends 0.43 um past the body and the pads
# sit 0.19 um in from its ends. guard 0 as in the kit's own rppd cell,
# because the guard ring loaded the pad on g.
set rb_x [expr {max($shield_right + 0.3, $ring_right + 0.5)}]
set rb_y [expr {$drain_top - 0.3 + 0.19 - 0.86 - $rb_l}]
set rb [place rppd Rb $rb_x $rb_y [list w $rb_w l $rb_l bar 0 guard 0]]
set rb_pad_x [expr {([lindex $rb 0] + [lindex $rb 2]) / 2}]
set rb_g_y [expr {[lindex $rb 1] + 0.19}]
set rb_vdd_y [expr {[lindex $rb 3] - 0.19}]
set right [expr {[lindex $rb 2] + 0.3}]

# sources down to rfout, drains up to vdd, each through vias at the end of
# its column. the end columns are drains, so the larger junction sits on
# vdd, and only the source columns face the gate bar below.
rect m2 [expr {$m3_x + $pitch}] $source_bottom $right $source_top
rect m2 $m3_x $drain_bottom [expr {$m3_x + $m3_width}] $drain_top
set column_top [expr {$m3_y + $finger + 0.3}]
set column_bottom [expr {$m3_y + 0.44}]
set cut [expr {0.41 * $column_vias - 0.21}]
for {set i 0} {$i <= $m3_nf} {incr i} {
    set x [expr {$m3_x + $pitch * $i + 0.05}]
    if {$i % 2 == 0} {
        set via_top [expr {$column_top - 0.045}]
        rect via1 $x [expr {$via_top - $cut}] [expr {$x + 0.2}] $via_top
        rect m2 $x [expr {$via_top - $cut - 0.045}] [expr {$x + 0.2}] $drain_bottom
    } else {
        set via_bottom [expr {$column_bottom + 0.045}]
        rect via1 $x $via_bottom [expr {$x + 0.2}] [expr {$via_bottom + $cut}]
        rect m2 $x $source_top [expr {$x + 0.2}] [expr {$via_bottom + $cut + 0.045}]
    }
}

# net g: the gate bar's end climbs to metal5 left of the first source stub
# and drops straight onto the plate. Rb's lower pad joins the plate's right
# edge on metal5.
set stack_left [expr {$gate_left - 0.56}]
set stack_right [expr {$gate_left - 0.06}]
set stack_bottom [expr {$m3_y - 0.77}]
stack 1 5 $stack_left $stack_bottom $stack_right [expr {$m3_y - 0.27}]
rect m1 [expr {$stack_left - 0.05}] $stack_bottom [expr {$gate_left + 0.24}] [expr {$m3_y - 0.22}]
rect m1 $gate_left $stack_bottom [expr {$gate_left + 0.24}] [expr {$m3_y + 0.23}]
rect m5 [expr {$stack_left - 0.05}] [expr {$plate_top - 0.6}] [expr {$stack_right + 0.05}] $stack_bottom
stack 2 5 [expr {$rb_pad_x - 0.25}] [expr {$rb_g_y - 0.25}] [expr {$rb_pad_x + 0.25}] [expr {$rb_g_y + 0.25}]
rect m5 [expr {$plate_right - 0.6}] [expr {$rb_g_y - 0.3}] [expr {$rb_pad_x + 0.3}] [expr {$rb_g_y + 0.3}]

# vdd across to Rb's upper pad, rfout down to the shield
rect m2 [expr {$m3_x + $m3_width}] [expr {$rb_vdd_y - 0.3}] [expr {$rb_pad_x + 0.3}] $drain_top
set tap_left [expr {$m3_x + $m3_width - 2.0}]
rect m2 [expr {$tap_left - 0.05}] [expr {$shield_top - 1.6}] [expr {$m3_x + $m3_width + 0.05}] $source_bottom
stack 1 2 $tap_left [expr {$shield_top - 1.55}] [expr {$m3_x + $m3_width}] [expr {$shield_top - 0.25}]

# ports
pin rfout m2 [expr {$right - 2.0}] $source_bottom $right $source_top
pin vdd m2 $m3_x [expr {$drain_top - 0.5}] [expr {$m3_x + $m3_width}] $drain_top
pin vss m1 0 [expr {$block_y + 1.0}] $ring [expr {$block_y + 2.0}]
set z_y [expr {[lindex $cc 1] + 0.9 + $cc_side / 2}]
rect m6 0 [expr {$z_y - 1.0}] [expr {[lindex $cc 0] + 1.64}] [expr {$z_y + 1.0}]
pin z m6 0 [expr {$z_y - 1.0}] 0.5 [expr {$z_y + 1.0}]

finish aruwa_buffer
