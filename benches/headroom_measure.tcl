namespace eval headroom {
    # gates driven from the code pins are switches, and the start-up
    # devices are off in operation, so neither is held to the margin
    variable switch_gate {^(trim[0-3]|trim[0-3]_b)$}
    variable startup_devices {xbias.xmsp xbias.xmss xbias.xmsu}

    # the cold boost's sense device sinks its branch in triode whenever
    # the die is warm, which leaves the two diodes behind it without current
    variable cold_boost_devices {xbias.xmnt xbias.xmne xbias.xmpe}
}

# instance name of each leaf cell inside aruwa_core
proc headroom::cell_instances {core_text} {
    set instances [dict create]
    foreach instance [aruwa_bench::instances $core_text] {
        lassign $instance cell name fields
        if {$cell eq "aruwa_core"} {
            dict set instances [lindex $fields end] $name
        }
    }
    if {[dict size $instances] == 0} {
        error "no cell instance found in aruwa_core"
    }
    return $instances
}

# every MOS of the cells as {path model gate drain source}; path is the
# name under aruwa_core, such as xstage.xm1
proc headroom::devices {netlist_text core_text} {
    set instances [cell_instances $core_text]
    set devices {}
    foreach instance [aruwa_bench::instances $netlist_text] {
        lassign $instance cell name fields
        set model [lindex $fields 4]
        if {![dict exists $instances $cell] || ![regexp {^sg13_lv_(n|p)mos$} $model]} {
            continue
        }
        lassign $fields drain gate source
        lappend devices [list "[dict get $instances $cell].$name" $model $gate $drain $source]
    }
    if {[llength $devices] == 0} {
        error "no MOS found in the cells of aruwa_core"
    }
    return $devices
}

# reason a device is not held to the margin, or "" where it is
proc headroom::exemption {device} {
    variable switch_gate
    variable startup_devices
    variable cold_boost_devices
    lassign $device path model gate drain source
    if {[regexp $switch_gate [lindex [split $gate .] end]]} {
        return "switch"
    }
    if {$path in $startup_devices} {
        return "start-up"
    }
    if {$path in $cold_boost_devices} {
        return "cold boost"
    }
    if {$drain eq $source} {
        return "dummy"
    }
    return ""
}

proc headroom::probe {device} {
    lassign $device path model
    return "@n.xdut.xcore.$path.n$model\[vsat\]"
}

# least margin of {device value} pairs, as {value device}
proc headroom::least {margins} {
    if {[llength $margins] == 0} {
        error "no margin was read"
    }
    set worst {}
    foreach pair $margins {
        lassign $pair device value
        if {![aruwa_trim::is_number $value]} {
            error "margin of $device is not a number: '$value'"
        }
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $device]
        }
    }
    return $worst
}
