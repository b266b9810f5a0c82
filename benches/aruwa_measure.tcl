source [file join [file dirname [file normalize [info script]]] .. trim aruwa_trim.tcl]

namespace eval aruwa_measure {
    variable tolerance 1e-6
    variable pi [expr {acos(-1.0)}]

    # wrdata prints 9 significant digits unless numdgt is raised, so a
    # printed time is good only to 5e-9 of itself. The step check allows
    # for this, because a linearized record of a few thousand points at an
    # odd step would otherwise read as non-uniform.
    variable print_precision 5e-9
}

# checked list of numbers
proc aruwa_measure::numbers {what values} {
    foreach value $values {
        if {![aruwa_trim::is_number $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

proc aruwa_measure::number {what value} {
    if {[llength $value] != 1 || ![aruwa_trim::is_number $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

proc aruwa_measure::positive {what value} {
    number $what $value
    if {$value <= 0} {
        error "$what $value is not positive"
    }
    return $value
}

proc aruwa_measure::db {amplitude} {
    positive "amplitude for a logarithm" $amplitude
    return [expr {20.0 * log10($amplitude)}]
}

# columns of a file that wrdata wrote with wr_singlescale and wr_vecnames
proc aruwa_measure::read_wrdata {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "wrdata file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    # header
    set header {}
    set number 0
    foreach line $lines {
        incr number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header] > 0} {
            break
        }
    }
    if {[llength $header] == 0} {
        error "wrdata file $path is empty"
    }
    foreach column $header {
        if {[aruwa_trim::is_number $column]} {
            error "wrdata file $path has no header of vector names (wr_vecnames not set)"
        }
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "wrdata file $path repeats a column in '$header' (wr_singlescale not set)"
    }
    foreach name $names {
        if {$name ni $header} {
            error "wrdata file $path has no column $name, only $header"
        }
    }

    # rows
    set columns [lrepeat [llength $header] {}]
    set rows 0
    foreach line [lrange $lines $number end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "wrdata file $path line $number has [llength $fields] fields, expected [llength $header]"
        }
        set index 0
        foreach field $fields {
            if {![aruwa_trim::is_number $field]} {
                error "wrdata file $path line $number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
        incr rows
    }
    if {$rows < 2} {
        error "wrdata file $path has $rows rows of numbers, at least 2 are needed"
    }

    set scale [lindex $header 0]
    set result [dict create $scale [lindex $columns 0]]
    foreach name $names {
        dict set result $name [lindex $columns [lsearch -exact $header $name]]
    }
    return $result
}

# samples of [start, stop) of a uniform record, with the window's start,
# length, sample count and step
proc aruwa_measure::window {times values start stop} {
    variable tolerance
    variable print_precision

    numbers time $times
    numbers value $values
    set count [llength $times]
    if {[llength $values] != $count} {
        error "record has [llength $times] times but [llength $values] values"
    }
    if {$count < 2} {
        error "record has $count samples, at least 2 are needed"
    }

    # uniform step
    set first [lindex $times 0]
    set last [lindex $times end]
    set step [expr {double($last - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "record times do not rise from $first to $last s"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set gap [expr {$later - $earlier}]
        set slack [expr {$tolerance * $step + 2 * $print_precision * (abs($earlier) + abs($later))}]
        if {abs($gap - $step) > $slack} {
            error "samples are not uniform: a step of $gap s at $earlier s, against $step s on average"
        }
    }

    # window on the samples
    if {$start eq ""} {
        set start $first
    }
    if {$stop eq ""} {
        set stop $last
    }
    number "window start" $start
    number "window stop" $stop
    set length [expr {double($stop - $start)}]
    if {$length <= 0} {
        error "window from $start to $stop s is empty"
    }
    set offset [expr {round(($start - $first) / $step)}]
    set samples [expr {round($length / $step)}]
    set slack [expr {$tolerance * $step + $print_precision * (abs($first) + abs($start) + abs($stop))}]
    if {abs($start - $first - $offset * $step) > $slack} {
        error "window start $start s is not on a sample"
    }
    if {abs($length - $samples * $step) > $slack} {
        error "window stop $stop s is not on a sample"
    }
    if {$offset < 0 || $offset + $samples > $count - 1} {
        error "window from $start to $stop s is not inside the record from $first to $last s"
    }
    if {$samples < 2} {
        error "window from $start to $stop s holds $samples samples, at least 2 are needed"
    }

    return [dict create start $start length $length samples $samples step $step \
        values [lrange $values $offset [expr {$offset + $samples - 1}]]]
}

proc aruwa_measure::check_periods {window frequency} {
    variable tolerance

    positive frequency $frequency
    if {2.0 * $frequency * [dict get $window step] >= 1} {
        error "frequency $frequency Hz is not below half the sample rate of [expr {1.0 / [dict get $window step]}] Hz"
    }
    set periods [expr {$frequency * [dict get $window length]}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > $tolerance * $periods} {
        error [format "window of %g s holds %.6f periods of %g Hz, not a whole number" \
            [dict get $window length] $periods $frequency]
    }
}

# peak complex amplitude at one frequency, as {re im}
proc aruwa_measure::fourier {window frequency} {
    variable pi

    set samples [dict get $window samples]
    set origin [expr {2 * $pi * $frequency * [dict get $window start]}]
    set advance [expr {2 * $pi * $frequency * [dict get $window length] / $samples}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value [dict get $window values] {
        set angle [expr {$origin + $index * $advance}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [list [expr {2 * $real / $samples}] [expr {2 * $imaginary / $samples}]]
}

proc aruwa_measure::tone {times values frequency {start ""} {stop ""}} {
    variable pi

    set window [window $times $values $start $stop]
    check_periods $window $frequency
    lassign [fourier $window $frequency] real imaginary
    return [dict create magnitude [expr {hypot($real, $imaginary)}] \
        phase_deg [expr {atan2($imaginary, $real) * 180 / $pi}] re $real im $imaginary]
}

proc aruwa_measure::tones {times values frequencies start stop} {
    if {[llength $frequencies] == 0} {
        error "no frequencies to measure"
    }
    set window [window $times $values $start $stop]
    foreach frequency $frequencies {
        check_periods $window $frequency
    }
    set magnitudes {}
    foreach frequency $frequencies {
        lassign [fourier $window $frequency] real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    return $magnitudes
}

# intercept of each side from the fundamental beside its product
proc aruwa_measure::two_tone {times values f1 f2 pin_dbm start stop} {
    positive "first tone" $f1
    positive "second tone" $f2
    number "input power" $pin_dbm
    if {$f1 == $f2} {
        error "the two tones are both at $f1 Hz"
    }
    set low [expr {min($f1, $f2)}]
    set high [expr {max($f1, $f2)}]
    set product_low [expr {2 * $low - $high}]
    set product_high [expr {2 * $high - $low}]
    if {$product_low <= 0} {
        error "tones at $low and $high Hz put the lower product at $product_low Hz"
    }

    # midway between the tones no product of any order falls, so that line
    # is the record's floor, which the products must stand well above
    set middle [expr {($low + $high) / 2.0}]
    lassign [tones $times $values [list $low $high $product_low $product_high $middle] $start $stop] \
        fundamental_low fundamental_high im3_low im3_high floor
    foreach amplitude [list $fundamental_low $fundamental_high $im3_low $im3_high] \
            frequency [list $low $high $product_low $product_high] {
        if {$amplitude <= 10.0 * $floor} {
            error "output at $frequency Hz ($amplitude) is not above the floor midway between the tones ($floor)"
        }
    }
    set iip3_low [expr {$pin_dbm + ([db $fundamental_low] - [db $im3_low]) / 2}]
    set iip3_high [expr {$pin_dbm + ([db $fundamental_high] - [db $im3_high]) / 2}]

    return [dict create iip3_dbm [expr {min($iip3_low, $iip3_high)}] \
        iip3_low_dbm $iip3_low iip3_high_dbm $iip3_high \
        fundamental_low $fundamental_low fundamental_high $fundamental_high \
        im3_low $im3_low im3_high $im3_high]
}

# k of y = c (x + k x^3), the small drive's gain taken as linear
proc aruwa_measure::cubic_from_compression {gain_small gain_large amplitude} {
    positive "small-signal gain" $gain_small
    positive "large-signal gain" $gain_large
    positive amplitude $amplitude
    return [expr {4.0 / 3.0 * ($gain_large / double($gain_small) - 1) / ($amplitude * $amplitude)}]
}

proc aruwa_measure::iip3_amplitude {k} {
    number k $k
    if {$k == 0} {
        error "a cubic term of 0 has no intercept"
    }
    return [expr {sqrt(4.0 / (3.0 * abs($k)))}]
}

proc aruwa_measure::dbm {amplitude resistance} {
    positive amplitude $amplitude
    positive resistance $resistance
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

proc aruwa_measure::amplitude_of_dbm {dbm resistance} {
    number power $dbm
    positive resistance $resistance
    return [expr {sqrt(2.0 * $resistance * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# solution of a square system by elimination with partial pivoting
proc aruwa_measure::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "least-squares system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set other $column} {$other < $size} {incr other} {
                lset matrix $row $other [expr {[lindex $matrix $row $other] - $factor * [lindex $matrix $column $other]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set other [expr {$row + 1}]} {$other < $size} {incr other} {
            set sum [expr {$sum - [lindex $matrix $row $other] * [lindex $result $other]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc aruwa_measure::check_pairs {xs ys} {
    numbers x $xs
    numbers y $ys
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values but [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "a fit needs 2 points, got [llength $xs]"
    }
    if {[llength [lsort -real -unique $xs]] < 2} {
        error "every x is [lindex $xs 0], so no slope can be fitted"
    }
}

proc aruwa_measure::line_fit {xs ys} {
    check_pairs $xs $ys
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set spread 0.0
    set covariance 0.0
    foreach x $xs y $ys {
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$covariance / $spread}]
    return [dict create slope $slope intercept [expr {$mean_y - $slope * $mean_x}]]
}

# y = a x^p, fitted on logarithms
proc aruwa_measure::power_fit {xs ys} {
    check_pairs $xs $ys
    set logs_x [lmap x $xs {expr {log([positive x $x])}}]
    set logs_y [lmap y $ys {expr {log([positive y $y])}}]
    set line [line_fit $logs_x $logs_y]
    return [dict create a [expr {exp([dict get $line intercept])}] p [dict get $line slope]]
}
