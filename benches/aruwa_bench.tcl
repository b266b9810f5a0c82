source [file join [file dirname [file normalize [info script]]] .. trim aruwa_trim.tcl]
source [file join [file dirname [file normalize [info script]]] aruwa_measure.tcl]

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

    variable all_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # two tones 100 MHz apart behind 50 ohm, read over one 20 ns beat after
    # 10 ns, at -30 dBm of available power each
    variable tones {5.95e9 6.05e9}
    variable two_tone_dbm -30.0
    variable two_tone_window {10e-9 30e-9}
    variable two_tone_run {tran 2p 30n 0 2p}
    variable two_tone_ports [string map [list @low [lindex $tones 0] @high [lindex $tones 1]] {
.param tone_low=0 tone_high=0
vsource ps ps_high dc 0 ac 1 sin(0 {tone_low} @low 0 0)
vsource_high ps_high 0 dc 0 sin(0 {tone_high} @high 0 0)
rsource ps p1 50 noisy=0
cblock1 p1 pin 1n
cblock2 rfout p2 1n
rload p2 0 50 noisy=0
}]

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

# schematic netlists of cells that the configuration leaves out, for a
# block bench that simulates one drawn cell among the others
proc aruwa_bench::schematics {cells} {
    variable root
    set paths {}
    foreach cell $cells {
        set path [file join $root build netlist $cell.spice]
        if {![file readable $path]} {
            error "schematic netlist $path is missing"
        }
        lappend paths $path
    }
    return $paths
}

# deck of header, cells, levels above them and the bench's own ports;
# edits maps netlist or a level to regsub pairs applied to a copy of it,
# and cells names schematic netlists to add to the configuration's
proc aruwa_bench::write_deck {name ports {edits {}} {cells {}}} {
    variable root

    set sources [dict create netlist [corner NETLIST]]
    foreach path [schematics $cells] {
        dict set sources [file rootname [file tail $path]] $path
    }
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

# deck of header, the drawn cell, schematic cells, supply and trim pins
# and a circuit of the bench's own, with no level above the cells
proc aruwa_bench::block_deck {name cells circuit} {
    variable root

    set path [file join [corner DIR] $name.cir]
    set channel [open $path w]
    puts $channel "aruwa $name bench"
    puts $channel ".include [corner HEADER]"
    puts $channel ".include [corner NETLIST]"
    foreach schematic [schematics $cells] {
        puts $channel ".include $schematic"
    }
    puts $channel ".include [file join $root benches pins.spice]"
    puts $channel $circuit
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

# a rerun at temp and vdd, with the supply starting at vdd in a transient
# and more parameters given as name=value pairs, then commands
proc aruwa_bench::rerun {session temp vdd parameters args} {
    set commands [list "alterparam vdd=$vdd" "alterparam supply_start=$vdd"]
    foreach parameter $parameters {
        lappend commands "alterparam $parameter"
    }
    return [aruwa_ngspice::send $session {*}$commands reset "option temp=$temp" {*}$args]
}

# commands that rerun the circuit at the corner's own temperature
proc aruwa_bench::at_corner {args} {
    return [list reset "option temp=[corner TEMP]" {*}$args]
}

# one printed value at each code as {code value} pairs, every reading
# rerun at the corner's own temperature
proc aruwa_bench::read_codes {session codes name commands} {
    set readings {}
    foreach code $codes {
        aruwa_ngspice::select $session $code
        set lines [aruwa_ngspice::send $session {*}[at_corner {*}$commands]]
        lappend readings [list $code [dict get [values $lines $name] $name]]
    }
    return $readings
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

# steps between neighbouring codes of {code value} pairs, which may come
# in any order but must cover a run of codes once each
proc aruwa_bench::steps {readings} {
    if {[llength $readings] < 2} {
        error "steps need two codes, got [llength $readings]"
    }
    foreach reading $readings {
        if {[llength $reading] != 2} {
            error "reading '$reading' is not a code and a value"
        }
        lassign $reading code value
        if {![string is integer -strict $code]} {
            error "code '$code' is not a whole number"
        }
        if {![aruwa_trim::is_number $value]} {
            error "value at code $code is not a number: '$value'"
        }
    }
    set sorted [lsort -integer -index 0 $readings]
    set codes [lmap reading $sorted {lindex $reading 0}]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        if {[lindex $codes $index] != [lindex $codes $index-1] + 1} {
            error "codes $codes are not a run of codes once each"
        }
    }

    set least {}
    set largest {}
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        set step [expr {[lindex $high 1] - [lindex $low 1]}]
        if {$least eq "" || $step < $least} {
            set least $step
            set least_code [lindex $low 0]
        }
        if {$largest eq "" || $step > $largest} {
            set largest $step
            set largest_code [lindex $low 0]
        }
    }
    return [dict create least $least least_code $least_code largest $largest largest_code $largest_code \
        span [expr {[lindex $sorted end 1] - [lindex $sorted 0 1]}] count [llength $sorted]]
}

# a step in units of the mean step over the codes of steps
proc aruwa_bench::in_lsb {step steps} {
    set span [dict get $steps span]
    if {$span <= 0} {
        error "no LSB: the span over the codes is $span"
    }
    return [expr {$step * ([dict get $steps count] - 1) / $span}]
}

# ngspice commands that write vectors of the current plot against its
# scale into NAME.dat in the run folder, under a line of their names
proc aruwa_bench::curve_commands {name vectors} {
    set path [file join [corner DIR] $name.dat]
    if {[regexp {\s} $path]} {
        error "curve path $path contains white space"
    }
    return [list {set wr_singlescale} {set wr_vecnames} "wrdata $path [join $vectors]"]
}

# rows of numbers under a line of column names into NAME.dat in the run folder
proc aruwa_bench::write_curve {name columns rows} {
    if {[llength $rows] == 0} {
        error "curve $name has no rows"
    }
    set lines [list [join $columns " "]]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "curve $name: row '$row' does not match the columns $columns"
        }
        foreach value $row {
            if {![aruwa_trim::is_number $value]} {
                error "curve $name: '$value' is not a number"
            }
        }
        lappend lines [join [lmap value $row {format %.10g $value}] " "]
    }
    set path [file join [corner DIR] $name.dat]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc aruwa_bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# a figure for each code's reading, named PREFIX_codeN_UNIT, and the steps
# between them, with the codes of the least step printed
proc aruwa_bench::code_figures {readings prefix unit} {
    foreach reading $readings {
        lassign $reading code value
        figure ${prefix}_code${code}_$unit $value
    }
    set steps [steps $readings]
    puts "least step: code [dict get $steps least_code] to [expr {[dict get $steps least_code] + 1}]"
    return $steps
}

# peak voltage of a source behind 50 ohm with this available power, twice
# what it delivers into a matched load
proc aruwa_bench::source_amplitude {dbm} {
    return [expr {2.0 * [aruwa_measure::amplitude_of_dbm $dbm 50.0]}]
}

# uniform record of vectors of a transient in NAME.dat in the run folder,
# read back as a dict of time and each vector
proc aruwa_bench::record {session vectors name} {
    aruwa_ngspice::send $session "linearize [join $vectors]" {*}[curve_commands $name $vectors]
    return [aruwa_measure::read_wrdata [file join [corner DIR] $name.dat] $vectors]
}

# two tones from the operating point at the session's code, as the iip3
# of the output at p2 and its record; the supply starts at vdd, because
# a transient takes its operating point at the sources' time-zero values
proc aruwa_bench::two_tone {session temp vdd name} {
    variable tones
    variable two_tone_dbm
    variable two_tone_window
    variable two_tone_run
    set amplitude [source_amplitude $two_tone_dbm]
    rerun $session $temp $vdd [list tone_low=$amplitude tone_high=$amplitude] {save v(p2)} $two_tone_run
    set data [record $session v(p2) $name]
    set times [dict get $data time]
    set values [dict get $data v(p2)]
    lassign $two_tone_window start stop
    lassign $tones low high
    return [list $times $values [aruwa_measure::two_tone $times $values $low $high $two_tone_dbm $start $stop]]
}

proc aruwa_bench::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
}
