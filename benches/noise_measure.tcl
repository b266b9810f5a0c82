namespace eval noise {
    variable boltzmann 1.380649e-23
    variable source_ohm 50.0

    # device groups by instance path, first match wins
    variable groups {
        m1       {xstage.xm1.}
        m2       {xstage.xm2.}
        rl       {xstage.xrl.}
        coil_lc  {xdut.xlc.}
        coil_ls  {xdut.xls.}
        coil_le  {xdut.xle.}
        bondwire {xbond.}
        buffer   {xbuffer.}
        dac      {xdac.}
        bias     {xbias.}
        other    {}
    }

    # instance paths of an extracted stage's fingers and load, by group
    variable stage_devices {}
}

# an extracted stage names its devices by number, so M1's fingers, M2's
# fingers and RL are found by the nets they join; shorted dummies join none
proc noise::learn_stage {netlist_text} {
    variable stage_devices
    set stage_devices {}
    foreach instance [aruwa_bench::instances $netlist_text] {
        lassign $instance cell name fields
        if {$cell ne "aruwa_stage"} {
            continue
        }
        set model [lindex $fields 4]
        set ends [lsort [list [lindex $fields 0] [lindex $fields 2]]]
        if {$model eq "sg13_lv_nmos" && $ends eq {rfin x}} {
            lappend stage_devices "xstage.$name." m1
        } elseif {$model eq "sg13_lv_pmos" && $ends eq {y z}} {
            lappend stage_devices "xstage.$name." m2
        } elseif {[lindex $fields 3] eq "rppd" && "z" in [lrange $fields 0 1]} {
            lappend stage_devices "xstage.$name." rl
        }
    }
}

# ascii raw file of one plot: names and one list of values per vector
proc noise::read_raw {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "raw file $path has no variable or point count"
    }
    set start [string first "Variables:\n" $text]
    set values_at [string first "Values:\n" $text]
    if {$start < 0 || $values_at < 0} {
        error "raw file $path has no variable or value section"
    }
    set names {}
    foreach line [lrange [split [string range $text $start $values_at] "\n"] 1 $count] {
        if {![regexp {^\s*\d+\s+(.+?)\s+\S+\s*$} $line -> name]} {
            error "raw file $path: unreadable variable line '$line'"
        }
        lappend names $name
    }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 8}] end]]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "raw file $path holds [llength $numbers] numbers, expected [expr {$points * ($count + 1)}]"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $numbers [expr {$point * ($count + 1) + 1}] [expr {($point + 1) * ($count + 1) - 1}]]
        foreach name $names value $row {
            if {![aruwa_trim::is_number $value]} {
                error "raw file $path: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# a device's total is the vector that no other vector's name extends by _suffix
proc noise::device_totals {data} {
    set names [lsearch -all -inline -glob [dict keys $data] onoise_*]
    set totals {}
    foreach name $names {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        set total 1
        foreach other $names {
            if {$other ne $name && [string first $other $name] == 0 && [string index $name [string length $other]] eq "_"} {
                set total 0
                break
            }
        }
        if {$total} {
            lappend totals $name
        }
    }
    return $totals
}

proc noise::group_of {name} {
    variable groups
    variable stage_devices
    foreach {pattern group} $stage_devices {
        if {[string first $pattern $name] >= 0} {
            return $group
        }
    }
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string first $pattern $name] >= 0} {
                return $group
            }
        }
    }
    return other
}

# NF in dB at every point of the plot, referred to 290 K
proc noise::nf_curve {data} {
    variable boltzmann
    variable source_ohm

    foreach name {frequency inoise_spectrum} {
        if {![dict exists $data $name]} {
            error "noise plot has no vector $name"
        }
    }
    set reference [expr {4.0 * $boltzmann * 290.0 * $source_ohm}]

    set rows {}
    foreach frequency [dict get $data frequency] input [dict get $data inoise_spectrum] {
        if {$input <= 0} {
            error "input noise at [expr {$frequency / 1e9}] GHz is not positive"
        }
        lappend rows [list $frequency [expr {10.0 * log10(1.0 + $input * $input / $reference)}]]
    }
    if {[llength $rows] == 0} {
        error "noise plot has no points"
    }
    return $rows
}

# NF and the share of F - 1 of each group at the worst frequency, referred
# to 290 K; the gain from the source to the load is onoise over inoise
proc noise::figures {data} {
    variable boltzmann
    variable source_ohm
    variable groups

    foreach name {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $data $name]} {
            error "noise plot has no vector $name"
        }
    }
    set reference [expr {4.0 * $boltzmann * 290.0 * $source_ohm}]

    set worst -1
    set point 0
    foreach output [dict get $data onoise_spectrum] input [dict get $data inoise_spectrum] {
        if {$input <= 0} {
            error "input noise at point $point is not positive"
        }
        set excess [expr {$input * $input / $reference}]
        if {$worst < 0 || $excess > $worst_excess} {
            set worst $point
            set worst_excess $excess
            set worst_gain [expr {$output / $input}]
        }
        incr point
    }
    if {$worst < 0} {
        error "noise plot has no points"
    }

    set parts [dict create]
    foreach {group patterns} $groups {
        dict set parts $group 0.0
    }
    foreach name [device_totals $data] {
        set density [lindex [dict get $data $name] $worst]
        set group [group_of $name]
        dict set parts $group [expr {[dict get $parts $group] + $density * $density / ($reference * $worst_gain * $worst_gain)}]
    }
    return [dict create \
        nf_max_db [expr {10.0 * log10(1.0 + $worst_excess)}] \
        nf_max_ghz [expr {[lindex [dict get $data frequency] $worst] / 1e9}] \
        noise_total $worst_excess \
        parts $parts]
}
