source [file join [file dirname [file normalize [info script]]] .. trim aruwa_trim.tcl]

namespace eval aruwa_bench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

    variable sparam_ports ".include [file join $root benches ports_sparam.spice]"
    variable noise_ports ".include [file join $root benches ports_noise.spice]"

    # s21 at 6 GHz as the tester reads it, at the search's 27 C
    variable gain6_sparam {
option temp=27
sp lin 1 6e9 6e9
let gain6_db = db(S_2_1)
print gain6_db
}

    # the same at the corner's own temperature, after at_corner
    variable gain6_here {
        {sp lin 1 6e9 6e9}
        {let gain6_db = db(S_2_1)}
        {print gain6_db}
    }

    # the same from an ac source of 1 V behind 50 ohm into 50 ohm
    variable gain6_ac {
option temp=27
ac lin 1 6e9 6e9
let gain6_db = db(2*v(p2))
print gain6_db
}

    # band limits on a 0.1 GHz grid from 0.5 to 12 GHz, so the band edges are points
    variable band_measure {
        {sp lin 116 0.5e9 12e9}
        {let f = real(frequency)}
        {let band = (f ge 3.0999e9) and (f le 8.0001e9)}
        {let wide = (f ge 3.0999e9) and (f le 10.6001e9)}
        {let s21 = db(S_2_1)}
        {let s11 = db(S_1_1)}
        {let s21_min_db = vecmin(s21*band + 1e3*(1 - band))}
        {let s11_max_db = vecmax(s11*band - 1e3*(1 - band))}
        {let s21_min_wide_db = vecmin(s21*wide + 1e3*(1 - wide))}
        {let s21_3g1_db = s21[26]}
        {let s21_6g_db = s21[55]}
        {let s21_8g_db = s21[75]}
        {let droop_db = s21_6g_db - s21_8g_db}
        {print s21_min_db s11_max_db s21_min_wide_db s21_3g1_db s21_6g_db s21_8g_db droop_db}
    }
    variable band_figures {s21_min_db s11_max_db s21_min_wide_db s21_3g1_db s21_6g_db s21_8g_db droop_db}

    # idle current from a transient, because an operating point can settle a
    # self-biased reference in a wrong state
    variable idle_measure {
        {tran 10n 5u uic}
        {meas tran idd avg i(vsupply) from=4u to=5u}
        {let idd_ma = -1e3*idd}
        {print idd_ma}
    }
}

proc aruwa_bench::corner {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc aruwa_bench::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [regexp {^[0-9]+$} $::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

# deck of header, cells, levels above them and the bench's own ports;
# edits maps netlist or a level to regsub pairs applied to a copy of it
proc aruwa_bench::write_deck {name ports {edits {}}} {
    variable root

    set sources [dict create netlist [corner NETLIST]]
    foreach level {surroundings aruwa_core aruwa} {
        dict set sources $level [file join $root spice $level.spice]
    }
    dict for {source substitutions} $edits {
        set channel [open [dict get $sources $source] r]
        set text [read $channel]
        close $channel
        foreach {pattern replacement} $substitutions {
            if {![regsub -all -line $pattern $text $replacement text]} {
                error "edit '$pattern' matches nothing in $source"
            }
        }
        set copy [file join [corner DIR] $name.$source.spice]
        set channel [open $copy w]
        puts -nonewline $channel $text
        close $channel
        dict set sources $source $copy
    }

    set path [file join [corner DIR] $name.cir]
    set channel [open $path w]
    puts $channel "aruwa $name bench"
    puts $channel ".include [corner HEADER]"
    dict for {source file} $sources {
        puts $channel ".include $file"
    }
    puts $channel ".include [file join $root benches fixture.spice]"
    puts $channel $ports
    puts $channel ".end"
    close $channel
    return $path
}

# search at the corner's process, 27 C and 1.2 V, then leave the session
# at the chosen code with the corner's own supply for the next reset
proc aruwa_bench::trimmed_session {deck {measure sparam}} {
    variable gain6_$measure

    set session [aruwa_ngspice::start $deck -seed [seed] -measure [set gain6_$measure]]
    aruwa_ngspice::send $session {alterparam vdd=1.2}
    set result [aruwa_trim::search [list aruwa_ngspice::reading $session] 10.0]
    aruwa_ngspice::select $session [dict get $result code]
    aruwa_ngspice::send $session "alterparam vdd=[corner VDD]"
    return [list $session $result]
}

# commands that rerun the circuit at the corner's own temperature
proc aruwa_bench::at_corner {args} {
    return [list reset "option temp=[corner TEMP]" {*}$args]
}

proc aruwa_bench::values {lines names} {
    set values [dict create]
    foreach line $lines {
        foreach name $names {
            if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
                dict set values $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no value for $name"
        }
        if {![aruwa_trim::is_number [dict get $values $name]]} {
            error "$name is not a number: '[dict get $values $name]'"
        }
    }
    return $values
}

proc aruwa_bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# subcircuit instances of a netlist as {cell name fields}, continuation
# lines joined; name is in lower case and fields follow it
proc aruwa_bench::instances {netlist_text} {
    set found {}
    set cell ""
    foreach line [split [string map {"\n+" " "} $netlist_text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $fields 1]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $first 0] eq "x"} {
            lappend found [list $cell $first [lrange $fields 1 end]]
        }
    }
    return $found
}

# least rise from one code to the next of gains read in code order
proc aruwa_bench::least_rise {gains} {
    if {[llength $gains] < 2} {
        error "a rise needs two gains, got [llength $gains]"
    }
    set least {}
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        if {![aruwa_trim::is_number $low] || ![aruwa_trim::is_number $high]} {
            error "gain '$low' or '$high' is not a number"
        }
        set rise [expr {$high - $low}]
        if {$least eq "" || $rise < $least} {
            set least $rise
        }
    }
    return $least
}

proc aruwa_bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc aruwa_bench::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
}
