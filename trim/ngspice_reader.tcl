namespace eval aruwa_ngspice {
    variable sessions
    variable session_count 0
    variable defaults {-measure {} -seed 1 -ngspice ngspice -line-limit 10000}
    variable prompt_pattern {^(ngspice \d+ -> )+}
    variable error_pattern {(?i)\merror\M|\mfailed\M|no such command|interrupted}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc aruwa_ngspice::start {deck args} {
    variable sessions
    variable session_count
    variable defaults

    # options
    set options $defaults
    foreach {name value} $args {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    set measure {}
    foreach line [split [dict get $options -measure] "\n"] {
        if {[string trim $line] ne ""} {
            lappend measure [string trim $line]
        }
    }
    if {[llength $measure] == 0} {
        error "no measurement command given (-measure)"
    }
    set limit [dict get $options -line-limit]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "line limit must be a positive integer, not '$limit'"
    }
    if {![regexp {^[0-9]+$} [dict get $options -seed]]} {
        error "seed must be a whole number, not '[dict get $options -seed]'"
    }
    set deck [file normalize $deck]
    if {![file readable $deck]} {
        error "deck $deck is not readable"
    }

    # ngspice's source command cannot take a quoted path
    if {[regexp {\s} $deck]} {
        error "deck path $deck contains white space"
    }

    set program [auto_execok [dict get $options -ngspice]]
    if {$program eq ""} {
        error "ngspice program '[dict get $options -ngspice]' not found"
    }

    # stderr shares the pipe so that a flood of messages cannot block ngspice
    set channel [::open |[list {*}$program -p 2>@1] r+]
    fconfigure $channel -buffering line -blocking 1

    # session
    set session aruwa_ngspice[incr session_count]
    set sessions($session) [dict create \
        channel $channel \
        seed [dict get $options -seed] \
        measure $measure \
        limit $limit \
        sync 0 \
        broken ""]

    if {[catch {exchange $session [list "set num_threads=1" "setseed [dict get $options -seed]" "source $deck"]} message]} {
        stop $session
        error "ngspice could not load $deck: $message"
    }
    return $session
}

proc aruwa_ngspice::state {session} {
    variable sessions
    if {![info exists sessions($session)]} {
        error "no ngspice session '$session'"
    }
    return $sessions($session)
}

proc aruwa_ngspice::code_commands {code} {
    if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
        error "trim code '$code' is not in 0..15"
    }
    set code [scan $code %d]
    set commands {}
    foreach bit {0 1 2 3} {
        lappend commands "alterparam trim$bit=[expr {($code >> $bit) & 1}]"
    }
    return $commands
}

# the session keeps the code of its last reading, which after a search
# is not always the chosen one; this sets a code for the next reset
proc aruwa_ngspice::select {session code} {
    return [send $session {*}[code_commands $code]]
}

proc aruwa_ngspice::reading {session code} {
    variable number_pattern

    set commands [code_commands $code]
    lappend commands reset
    lappend commands {*}[dict get [state $session] measure]

    # gain line
    set values {}
    foreach line [send $session {*}$commands] {
        if {[regexp {^\s*gain6_db\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "expected one gain6_db line at code $code, got [llength $values]"
    }
    set value [lindex $values 0]
    if {![regexp $number_pattern $value]} {
        error "gain6_db at code $code is not a number: '$value'"
    }
    return $value
}

# every reset redraws agauss() values, so a bare reset is preceded by
# setseed with the session's seed to keep one mismatch draw for the
# whole session; reset also drops an earlier "option temp=...", so such
# options go after the reset, before the analysis
proc aruwa_ngspice::send {session args} {
    set seed [dict get [state $session] seed]
    set commands {}
    foreach command $args {
        if {[string trim $command] eq "reset"} {
            lappend commands "setseed $seed"
        }
        lappend commands $command
    }
    return [exchange $session $commands]
}

proc aruwa_ngspice::exchange {session commands} {
    variable sessions
    variable prompt_pattern
    variable error_pattern

    set state [state $session]
    if {[dict get $state broken] ne ""} {
        error "ngspice session is unusable: [dict get $state broken]"
    }
    set channel [dict get $state channel]
    set sync [expr {[dict get $state sync] + 1}]
    dict set sessions($session) sync $sync

    # commands and sync marker
    set marker "aruwa_sync_$sync"
    set echoes [list {*}$commands "echo $marker"]

    if {[catch {
        foreach command $echoes {
            puts $channel $command
        }
        flush $channel
    } message]} {
        dict set sessions($session) broken "ngspice does not take input: $message"
        error [dict get $sessions($session) broken]
    }

    # answer up to the marker
    set lines {}
    set errors {}
    for {set count 0} {$count < [dict get $state limit]} {incr count} {
        if {[gets $channel line] < 0} {
            dict set sessions($session) broken "ngspice exited"
            set reason "ngspice exited"
            if {[llength $errors] > 0} {
                append reason ": [join $errors {; }]"
            }
            error $reason
        }
        regsub $prompt_pattern $line {} line
        if {$line eq $marker} {
            if {[llength $errors] > 0} {
                error "ngspice: [join $errors {; }]"
            }
            return $lines
        }
        if {[string trim $line] eq "" || $line in $echoes} {
            continue
        }
        if {[regexp $error_pattern $line]} {
            lappend errors [string trim $line]
        }
        lappend lines $line
    }
    dict set sessions($session) broken "no answer within [dict get $state limit] lines"
    error [dict get $sessions($session) broken]
}

proc aruwa_ngspice::stop {session} {
    variable sessions

    set state [state $session]
    set channel [dict get $state channel]

    # orderly quit
    if {[dict get $state broken] eq ""} {
        catch {
            puts $channel quit
            flush $channel
            for {set count 0} {$count < [dict get $state limit]} {incr count} {
                if {[gets $channel line] < 0} {
                    break
                }
            }
        }
    }

    # a session that ran past its line limit may still be simulating
    if {![eof $channel]} {
        catch {exec kill {*}[pid $channel]}
    }
    catch {close $channel}
    unset sessions($session)
}
