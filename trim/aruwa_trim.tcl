source [file join [file dirname [file normalize [info script]]] ngspice_reader.tcl]

namespace eval aruwa_trim {
    variable reset_code 8
    variable reversal_limit_db 0.2

    # readings written with a few decimals differ by rounding noise, so
    # ties and the reversal limit are judged with this much slack
    variable slack_db 1e-9

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable usage {usage: tclsh trim/aruwa_trim.tcl --tester FILE --out CODEFILE [--target DB]

Searches trim[3:0] for the code whose S21 at 6 GHz is nearest the target
(default 10 dB). The first reading is at the reset code 8; a binary search
then takes at most five readings in all, each code read once. A tie
between the codes either side of the target goes to the lower code.

FILE holds lines "code gain_db" in any order; '#' starts a comment.
A missing or garbled reading, or a reversal of more than 0.2 dB between
two readings (a higher code reading lower), stops the search and no code
file is written. A smaller reversal counts as a flat step.

On success CODEFILE gets the code, and code, gain6_db (at that code),
gain6_untrimmed_db (at code 8) and readings are printed as name = value.}
}

proc aruwa_trim::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc aruwa_trim::checked_reading {reader code} {
    if {[catch {{*}$reader $code} gain]} {
        error "reading at code $code failed: $gain"
    }
    if {![is_number $gain]} {
        error "reading at code $code is not a number: '$gain'"
    }
    return [scan $gain %g]
}

proc aruwa_trim::search {reader {target 10.0}} {
    variable reset_code
    variable reversal_limit_db
    variable slack_db

    if {![is_number $target]} {
        error "target '$target' is not a number"
    }
    set target [scan $target %g]

    # bisection
    set gains [dict create]
    set below -1
    set above 16
    set code $reset_code
    while 1 {
        set gain [checked_reading $reader $code]

        dict for {other other_gain} $gains {
            if {$other < $code} {
                set drop [expr {$other_gain - $gain}]
            } else {
                set drop [expr {$gain - $other_gain}]
            }
            if {$drop > $reversal_limit_db + $slack_db} {
                set low [expr {min($other, $code)}]
                set high [expr {max($other, $code)}]
                error [format "gain reversal of %.3f dB: code %d reads lower than code %d" $drop $high $low]
            }
        }
        dict set gains $code $gain

        if {$gain < $target} {
            set below $code
        } else {
            set above $code
        }
        if {$above - $below <= 1} {
            break
        }
        set code [expr {($below + $above + 1) / 2}]
    }

    # choice of neighbour
    if {$below < 0} {
        set code $above
    } elseif {$above > 15} {
        set code $below
    } else {
        set under [expr {$target - [dict get $gains $below]}]
        set over [expr {[dict get $gains $above] - $target}]
        set code [expr {$under <= $over + $slack_db ? $below : $above}]
    }

    return [dict create \
        code $code \
        gain6_db [dict get $gains $code] \
        gain6_untrimmed_db [dict get $gains $reset_code] \
        readings [dict size $gains] \
        gains $gains]
}

# characterisation only, not part of production: every code through the
# same reader, beyond the five readings of the search
proc aruwa_trim::curve {reader} {
    set gains [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set gains $code [checked_reading $reader $code]
    }
    return $gains
}

# span, largest step and the reach either way from the chosen code; the
# reach is held to 1 dB plus half the largest step
proc aruwa_trim::curve_figures {gains code} {
    for {set other 0} {$other < 16} {incr other} {
        if {![dict exists $gains $other]} {
            error "the curve has no reading at code $other"
        }
        if {![is_number [dict get $gains $other]]} {
            error "reading at code $other is not a number: '[dict get $gains $other]'"
        }
    }
    if {![regexp {^[0-9]+$} $code] || $code > 15} {
        error "code '$code' is not in 0..15"
    }
    set largest [expr {[dict get $gains 1] - [dict get $gains 0]}]
    for {set other 1} {$other < 15} {incr other} {
        set step [expr {[dict get $gains [expr {$other + 1}]] - [dict get $gains $other]}]
        set largest [expr {max($largest, $step)}]
    }
    set up [expr {[dict get $gains 15] - [dict get $gains $code]}]
    set down [expr {[dict get $gains $code] - [dict get $gains 0]}]
    return [dict create \
        span_db [expr {[dict get $gains 15] - [dict get $gains 0]}] \
        max_step_db $largest \
        reach_up_db $up \
        reach_down_db $down \
        reach_margin_db [expr {min($up, $down) - 1.0 - $largest / 2.0}]]
}

proc aruwa_trim::report {result} {
    foreach name {code gain6_db gain6_untrimmed_db readings} {
        puts "$name = [dict get $result $name]"
    }
}

# tester file
proc aruwa_trim::tester_readings {path} {
    set readings [dict create]
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} {
            continue
        }
        set where "garbled reading at $path line $number"
        if {[llength $fields] != 2} {
            close $channel
            error "$where: expected code and gain, got [llength $fields] fields"
        }
        lassign $fields code gain
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
            close $channel
            error "$where: code '$code' is not a whole number from 0 to 15"
        }
        if {![is_number $gain]} {
            close $channel
            error "$where: gain '$gain' is not a number"
        }
        set code [scan $code %d]
        set gain [scan $gain %g]
        if {[dict exists $readings $code] && [dict get $readings $code] != $gain} {
            close $channel
            error "$where: code $code read twice with different gains"
        }
        dict set readings $code $gain
    }
    close $channel
    return $readings
}

proc aruwa_trim::tester_reading {readings code} {
    if {![dict exists $readings $code]} {
        error "no reading for code $code"
    }
    return [dict get $readings $code]
}

# command line
proc aruwa_trim::fail {message} {
    puts stderr "aruwa_trim: [string map {"\n" "; "} $message]"
    exit 1
}

proc aruwa_trim::main {arguments} {
    variable usage

    # arguments
    set options [dict create --target 10.0]
    if {[llength $arguments] % 2 != 0} {
        puts stderr $usage
        exit 2
    }
    foreach {name value} $arguments {
        if {$name ni {--tester --out --target}} {
            puts stderr $usage
            exit 2
        }
        dict set options $name $value
    }
    if {![dict exists $options --tester] || ![dict exists $options --out]} {
        puts stderr $usage
        exit 2
    }

    # search
    if {[catch {
        set readings [tester_readings [dict get $options --tester]]
        set result [search [list aruwa_trim::tester_reading $readings] [dict get $options --target]]
    } message]} {
        fail $message
    }

    # code file
    if {[catch {
        set channel [open [dict get $options --out] w]
        puts $channel [dict get $result code]
        close $channel
    } message]} {
        fail "cannot write code file: $message"
    }
    report $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    aruwa_trim::main $::argv
}
