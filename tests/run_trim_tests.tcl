set tests [file dirname [file normalize [info script]]]
source [file join $tests testlib.tcl]
set root [file dirname $tests]
set cases [file join $tests cases]
set trim_script [file join $root trim aruwa_trim.tcl]
set divider_measure "op\nlet gain6_db = db(v(out)/v(in))\nprint gain6_db"

# scratch folder
set scratch [scratch_folder aruwa_trim_tests]
set code_file [file join $scratch code.txt]

check "trim procedure loads" {
    source $trim_script
}

# case helpers
proc run_trim {args} {
    set stdout_file [file join $::scratch stdout.txt]
    set stderr_file [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::trim_script {*}$args > $stdout_file 2> $stderr_file} message options]} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "trim script did not run: $message"
        }
        set status [lindex $reason 2]
    }
    set channel [open $stdout_file r]
    set stdout [read $channel]
    close $channel
    set channel [open $stderr_file r]
    set stderr [string trim [read $channel]]
    close $channel
    return [dict create status $status stdout $stdout stderr $stderr]
}

proc figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# known answers
set known_answers {
    {known curve}                   trim_curve_known.txt         10.0  7 4
    {descending lines}              trim_curve_descending.txt    10.0  7 4
    {shuffled lines with comments}  trim_curve_shuffled.txt      10.0  7 4
    {unread code absent}            trim_unread_code_absent.txt  10.0  7 4
    {target 8 dB}                   trim_curve_known.txt         8.0   4 4
    {target 12.5 dB}                trim_curve_known.txt         12.5 14 4
    {lower end}                     trim_curve_all_high.txt      10.0  0 5
    {upper end}                     trim_curve_all_low.txt       10.0 15 4
    {tie goes to the lower code}    trim_curve_tie.txt           10.0  3 4
    {reversal of 0.19 dB}           trim_reversal_inside.txt     10.0  3 4
}

foreach {name file target code readings} $known_answers {
    check $name {
        set path [case_path $file]
        file delete $code_file
        set run [run_trim --tester $path --out $code_file --target $target]
        expect {[dict get $run status] == 0} "search failed: [dict get $run stderr]"
        set figures [figures [dict get $run stdout]]
        expect {[lsort [dict keys $figures]] eq {code gain6_db gain6_untrimmed_db readings}} \
            "figures printed: [dict keys $figures]"
        expect {[dict get $figures code] == $code} \
            "wrong code: expected $code, got [dict get $figures code]"
        expect {[file exists $code_file]} "no code file"
        set channel [open $code_file r]
        set written [read $channel]
        close $channel
        expect {$written eq "$code\n"} "wrong code: code file holds '[string trim $written]', expected $code"
        set gains [aruwa_trim::tester_readings $path]
        expect {[dict get $figures gain6_db] == [dict get $gains $code]} \
            "gain6_db [dict get $figures gain6_db] is not the reading at code $code"
        expect {[dict get $figures gain6_untrimmed_db] == [dict get $gains 8]} \
            "gain6_untrimmed_db [dict get $figures gain6_untrimmed_db] is not the reading at code 8"
        expect {[dict get $figures readings] == $readings} \
            "expected $readings readings, got [dict get $figures readings]"
    }
}

# failures
set failures {
    {missing reading}               trim_missing_reading.txt     {no reading for code 4}
    {garbled code}                  trim_garbled_code.txt        {garbled reading}
    {code out of range}             trim_garbled_range.txt       {garbled reading}
    {garbled gain}                  trim_garbled_gain.txt        {garbled reading}
    {wrong field count}             trim_garbled_fields.txt      {garbled reading}
    {duplicated code}               trim_garbled_duplicate.txt   {garbled reading}
    {reversal of 0.21 dB}           trim_reversal_outside.txt    {gain reversal}
}

foreach {name file reason} $failures {
    check $name {
        set path [case_path $file]
        file delete $code_file
        set run [run_trim --tester $path --out $code_file]
        expect {[dict get $run status] != 0} "search passed: [dict get $run stdout]"
        expect {[string first $reason [dict get $run stderr]] >= 0} \
            "failed for another reason: [dict get $run stderr]"
        expect {[llength [split [dict get $run stderr] "\n"]] == 1} "reason is not one line"
        expect {[dict size [figures [dict get $run stdout]]] == 0} "figures printed after a failure"
        expect {![file exists $code_file]} "code file written after a failure"
    }
}

# command line
check "failure leaves an old code file alone" {
    set path [case_path trim_missing_reading.txt]
    set channel [open $code_file w]
    puts $channel 11
    close $channel
    set run [run_trim --tester $path --out $code_file]
    expect {[dict get $run status] != 0} "search passed"
    set channel [open $code_file r]
    set written [read $channel]
    close $channel
    expect {$written eq "11\n"} "old code file changed to '[string trim $written]'"
    file delete $code_file
}

check "bad arguments give the usage" {
    set run [run_trim --tester [case_path trim_curve_known.txt]]
    expect {[dict get $run status] != 0} "search ran without --out"
    expect {[string match usage:* [dict get $run stderr]]} "no usage text"
}

# five readings for every answer
proc counting_reader {gains code} {
    lappend ::codes_read $code
    return [dict get $gains $code]
}

for {set answer 0} {$answer < 16} {incr answer} {
    check "at most five readings, answer $answer" {
        foreach offset {-0.24 -0.1 0.0 0.1 0.24} {
            set gains [dict create]
            for {set code 0} {$code < 16} {incr code} {
                dict set gains $code [expr {10.0 + 0.5 * ($code - $answer) + $offset}]
            }
            set codes_read {}
            set result [aruwa_trim::search [list counting_reader $gains] 10.0]
            expect {[dict get $result code] == $answer} \
                "wrong code: expected $answer, got [dict get $result code] (offset $offset)"
            expect {[llength $codes_read] <= 5} "[llength $codes_read] readings: $codes_read"
            expect {[llength [lsort -unique $codes_read]] == [llength $codes_read]} \
                "a code read twice: $codes_read"
            expect {[lindex $codes_read 0] == 8} "first reading at code [lindex $codes_read 0]"
            expect {[dict get $result readings] == [llength $codes_read]} \
                "readings figure [dict get $result readings] for [llength $codes_read] readings"
        }
    }
}

# ngspice reader
proc with_session {options body} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    set session [aruwa_ngspice::start [case_path trim_divider.cir] {*}$options]
    try {
        uplevel 1 [list set session $session]
        uplevel 1 $body
    } finally {
        aruwa_ngspice::stop $session
    }
}

check "ngspice reader search" {
    with_session [list -measure $divider_measure] {
        set result [aruwa_trim::search [list aruwa_ngspice::reading $session] 10.0]
        expect {[dict get $result code] == 6} "wrong code: expected 6, got [dict get $result code]"
        expect {[dict get $result readings] == 4} "[dict get $result readings] readings"
        expect {[near [dict get $result gain6_db] 9.946493]} "gain6_db [dict get $result gain6_db]"
        expect {[near [dict get $result gain6_untrimmed_db] 10.607335]} \
            "gain6_untrimmed_db [dict get $result gain6_untrimmed_db]"
    }
}

check "ngspice commands after the search" {
    with_session [list -measure $divider_measure] {
        set result [aruwa_trim::search [list aruwa_ngspice::reading $session] 10.0]
        aruwa_ngspice::select $session [dict get $result code]
        set lines [aruwa_ngspice::send $session reset {option temp=125} op \
            {let gain6_db = db(v(out)/v(in))} {print gain6_db}]
        expect {[lsearch -glob $lines {*TEMP = 125.0*}] >= 0} "no analysis at 125 C: $lines"
        expect {[regexp {gain6_db = (\S+)} [lsearch -inline -glob $lines {gain6_db =*}] -> hot]} \
            "no gain6_db line: $lines"
        expect {[near $hot 9.171441]} "gain at 125 C is $hot"
    }
}

check "ngspice one mismatch draw per session" {
    with_session [list -measure $divider_measure -seed 5] {
        aruwa_ngspice::send $session {alterparam spread=0.05} reset
        set first [aruwa_ngspice::reading $session 8]
        aruwa_ngspice::reading $session 3
        set again [aruwa_ngspice::reading $session 8]
        expect {![near $first 10.607335]} "no mismatch at code 8: $first"
        expect {$first == $again} "code 8 read $first, then $again"
    }
}

check "ngspice curve of the divider" {
    with_session [list -measure $divider_measure] {
        set figures [aruwa_trim::curve_figures [aruwa_trim::curve [list aruwa_ngspice::reading $session]] 6]
        expect {[near [dict get $figures span_db] 6.020600]} "span [dict get $figures span_db]"
        expect {[near [dict get $figures max_step_db] 1.023050]} "largest step [dict get $figures max_step_db]"
    }
}

# a straight curve of 0.2 dB steps from 8 dB: from code 10 the reach is
# 1 dB up and 2 dB down, and 0.1 dB short of 1 dB plus half a step
proc straight_curve {} {
    set gains [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set gains $code [expr {8.0 + 0.2 * $code}]
    }
    return $gains
}

check "curve figures of a straight curve" {
    set figures [aruwa_trim::curve_figures [straight_curve] 10]
    foreach {name wanted} {span_db 3.0 max_step_db 0.2 reach_up_db 1.0 reach_down_db 2.0 reach_margin_db -0.1} {
        expect {[near [dict get $figures $name] $wanted]} "$name [dict get $figures $name], wanted $wanted"
    }
}

check "curve figures take the largest step at either end" {
    set low [dict replace [straight_curve] 0 7.5]
    set high [dict replace [straight_curve] 15 11.3]
    expect {[near [dict get [aruwa_trim::curve_figures $low 5] max_step_db] 0.7]} "largest step at the low end"
    expect {[near [dict get [aruwa_trim::curve_figures $high 5] max_step_db] 0.5]} "largest step at the high end"
    expect {[near [dict get [aruwa_trim::curve_figures $low 5] reach_down_db] 1.5]} "reach down from 7.5 dB"
}

check "curve with a missing or garbled code fails" {
    expect {[catch {aruwa_trim::curve_figures [dict remove [straight_curve] 9] 5} message]} "a curve without code 9"
    expect {[string match "*code 9*" $message]} "failed for another reason: $message"
    expect {[catch {aruwa_trim::curve_figures [dict replace [straight_curve] 3 x] 5}]} "a garbled reading"
    expect {[catch {aruwa_trim::curve_figures [straight_curve] 16}]} "a code past 15"
}

check "ngspice error fails the reading" {
    with_session [list -measure "op\nlet gain6_db = db(v(nonode))\nprint gain6_db"] {
        expect {[catch {aruwa_trim::search [list aruwa_ngspice::reading $session] 10.0} message]} \
            "search passed"
        expect {[string match "*Error*" $message]} "failed for another reason: $message"
    }
}

check "ngspice exit fails the reading" {
    with_session [list -measure quit] {
        expect {[catch {aruwa_trim::search [list aruwa_ngspice::reading $session] 10.0} message]} \
            "search passed"
        expect {[string match "*ngspice exited*" $message]} "failed for another reason: $message"
    }
}

check "ngspice line limit fails the reading" {
    with_session [list -measure $divider_measure -line-limit 40] {
        expect {[catch {aruwa_ngspice::send $session {*}[lrepeat 45 {echo filler}]} message]} \
            "45 lines passed a limit of 40"
        expect {[string match "*no answer within 40 lines*" $message]} \
            "failed for another reason: $message"
        expect {[catch {aruwa_ngspice::reading $session 8}]} "session still used after the limit"
    }
}

summary
