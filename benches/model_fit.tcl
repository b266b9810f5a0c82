source [file join [file dirname [file normalize [info script]]] aruwa_measure.tcl]

# complex numbers as {re im}
namespace eval complex {}

proc complex::make {re {im 0.0}} {
    foreach part [list $re $im] {
        if {![aruwa_trim::is_number $part]} {
            error "complex part '$part' is not a number"
        }
    }
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc complex::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc complex::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi) / $norm}] [expr {($ai*$br - $ar*$bi) / $norm}]]
}

proc complex::abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

namespace eval model_fit {
    variable two_pi 6.283185307179586

    # the fixture's load at rfout: 50 ohm behind 1 nF, and the mixer's 100 fF
    variable load_ohm 50.0
    variable block_farad 1e-9
    variable mixer_farad 100e-15

    # the tail current is scaled from code 8
    variable reference_code 8

    # scale of the model's internal current states, its parameter rs
    variable state_ohm 50.0
}

proc model_fit::omega {frequency} {
    variable two_pi
    return [expr {$two_pi * $frequency}]
}

proc model_fit::load_admittance {frequency} {
    variable load_ohm
    variable block_farad
    variable mixer_farad
    set w [omega $frequency]
    set port [complex::div {1.0 0.0} [list $load_ohm [expr {-1.0 / ($w * $block_farad)}]]]
    return [complex::add $port [list 0.0 [expr {$w * $mixer_farad}]]]
}

# y = g + jwc + 1/(jwl), exact at the reference frequency, with l taken by
# least squares over the other frequencies
proc model_fit::input_admittance {frequencies admittances reference} {
    if {[llength $frequencies] != [llength $admittances] || [llength $frequencies] < 2} {
        error "input admittance needs two or more frequencies, each with an admittance"
    }
    foreach admittance $admittances {
        complex::make {*}$admittance
    }
    set index [lsearch -real -exact $frequencies $reference]
    if {$index < 0} {
        error "no admittance at the reference frequency $reference"
    }
    set wr [omega $reference]
    lassign [lindex $admittances $index] g imag_ref

    set sum_rs 0.0
    set sum_ss 0.0
    foreach frequency $frequencies admittance $admittances {
        if {$frequency == $reference} {
            continue
        }
        set w [omega $frequency]
        set r [expr {$w / $wr * $imag_ref - [lindex $admittance 1]}]
        set s [expr {$w / ($wr * $wr) - 1.0 / $w}]
        set sum_rs [expr {$sum_rs + $r * $s}]
        set sum_ss [expr {$sum_ss + $s * $s}]
    }
    if {$sum_ss == 0} {
        error "input admittance needs a second frequency"
    }
    set inverse_l [expr {-$sum_rs / $sum_ss}]
    if {$inverse_l <= 0} {
        error "input admittance has no inductive part (1/l = $inverse_l)"
    }
    set c [expr {($imag_ref + $inverse_l / $wr) / $wr}]
    return [dict create gin $g cin $c lin [expr {1.0 / $inverse_l}]]
}

proc model_fit::input_admittance_at {fit frequency} {
    set w [omega $frequency]
    return [list [dict get $fit gin] [expr {$w * [dict get $fit cin] - 1.0 / ($w * [dict get $fit lin])}]]
}

# fold current gain |h|^2 = h0^2 / (1 + rs^2 (w c - 1/(w l))^2), a tank of
# conductance 1/rs, from 1/|h|^2 = a + b u^2 + c / u^2 with u = w / w_ref.
# three points are met exactly; where they give b < 0 the tank has no
# capacitance, and c is taken by least squares with the reference met
proc model_fit::fold {frequencies magnitudes reference} {
    variable state_ohm
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 3} {
        error "fold fit needs three or more frequencies, each with a magnitude"
    }
    if {[lsearch -real -exact $frequencies $reference] < 0} {
        error "no fold reading at the reference frequency $reference"
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "fold fit has a frequency twice: $frequencies"
    }
    set rows {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "fold frequency '$frequency' is not a positive number"
        }
        if {![string is double -strict $magnitude] || $magnitude <= 0} {
            error "fold magnitude '$magnitude' at $frequency is not a positive number"
        }
        set u [expr {double($frequency) / $reference}]
        lappend rows [list $u [expr {1.0 / ($magnitude * $magnitude)}]]
    }

    lassign [least_squares [lmap row $rows {
        lassign $row u y
        list 1.0 [expr {$u * $u}] [expr {1.0 / ($u * $u)}] $y
    }]] a b c
    if {$b < 0} {
        set y_ref [lindex [lsearch -index 0 -real -exact -inline $rows 1.0] 1]
        set sum_ry 0.0
        set sum_ss 0.0
        foreach row $rows {
            lassign $row u y
            set s [expr {1.0 / ($u * $u) - 1.0}]
            set sum_ry [expr {$sum_ry + ($y - $y_ref) * $s}]
            set sum_ss [expr {$sum_ss + $s * $s}]
        }
        set b 0.0
        set c [expr {$sum_ry / $sum_ss}]
        set a [expr {$y_ref - $c}]
    }
    if {$c <= 0} {
        error "fold gain is no tank's: it does not fall towards the band's low end (c = $c)"
    }
    set peak [expr {$a + 2.0 * sqrt($b * $c)}]
    if {$peak <= 0} {
        error "fold fit has no finite peak (a + 2 sqrt(b c) = $peak)"
    }
    set w [omega $reference]
    set h0 [expr {1.0 / sqrt($peak)}]
    return [dict create h0 $h0 \
        cfold [expr {sqrt($b) * $h0 / ($state_ohm * $w)}] \
        lfold [expr {$state_ohm / ($h0 * sqrt($c) * $w)}]]
}

proc model_fit::fold_at {fit frequency} {
    variable state_ohm
    set w [omega $frequency]
    set reactance [expr {$w * [dict get $fit cfold] - 1.0 / ($w * [dict get $fit lfold])}]
    return [expr {[dict get $fit h0] / sqrt(1.0 + pow($state_ohm * $reactance, 2))}]
}

# least squares solution of rows {x1 .. xn y} by the normal equations
proc model_fit::least_squares {rows} {
    set count [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $count} {
        error "least squares needs $count rows, got [llength $rows]"
    }
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set vector [lrepeat $count 0.0]
    foreach row $rows {
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * [lindex $row $count]}]
        }
    }
    return [aruwa_measure::solve $matrix $vector]
}

# the follower at one code from three readings with z driven: gain into
# the fixture's load, admittance at z, and impedance at rfout with z held
proc model_fit::follower {frequency gain input_admittance output_impedance} {
    set w [omega $frequency]
    set load [load_admittance $frequency]
    set output [complex::sub [complex::div {1.0 0.0} $output_impedance] $load]
    set forward [complex::mul $gain [complex::add $output $load]]
    set gm [lindex $forward 0]
    set cgs [expr {[lindex $forward 1] / $w}]
    set go [expr {[lindex $output 0] - $gm}]
    set co [expr {[lindex $output 1] / $w - $cgs}]
    set bootstrapped [complex::mul [list 0.0 [expr {$w * $cgs}]] [complex::sub {1.0 0.0} $gain]]
    set cgd [expr {([lindex $input_admittance 1] - [lindex $bootstrapped 1]) / $w}]
    if {$gm <= 0} {
        error "follower transconductance is not positive ($gm S)"
    }
    return [dict create gm $gm go $go cgs $cgs cgd $cgd co $co]
}

# gain into the fixture's load and admittance at z, of the model's follower
proc model_fit::follower_response {frequency gm go cgs cgd co} {
    set w [omega $frequency]
    set forward [list $gm [expr {$w * $cgs}]]
    set output [complex::add $forward [list $go [expr {$w * $co}]]]
    set gain [complex::div $forward [complex::add $output [load_admittance $frequency]]]
    set input [complex::add [list 0.0 [expr {$w * $cgd}]] \
        [complex::mul [list 0.0 [expr {$w * $cgs}]] [complex::sub {1.0 0.0} $gain]]]
    return [dict create gain $gain input $input]
}

# the follower's cubic from its compression: the drain current's third
# order term that reduces the output as measured, to first order
proc model_fit::follower_cubic {frequency ratio drive gm cgs gain} {
    set w [omega $frequency]
    set swing [complex::sub {1.0 0.0} $gain]
    set vgs [expr {$drive * [complex::abs $swing]}]
    set weight [complex::div $swing [list $gm [expr {$w * $cgs}]]]
    set real_weight [expr {$vgs * $vgs * [lindex $weight 0]}]
    if {$real_weight == 0} {
        error "follower cubic has no weight at this drive"
    }
    return [expr {4.0 / 3.0 * $ratio / $real_weight}]
}

# tail current of each code against code 8, from the DAC's line of
# currents, as its base in units of the step
proc model_fit::dac_base {codes currents} {
    set line [aruwa_measure::line_fit $codes $currents]
    set slope [dict get $line slope]
    if {$slope <= 0} {
        error "tail current does not rise with code (slope $slope)"
    }
    return [expr {[dict get $line intercept] / $slope}]
}

proc model_fit::tail {base code} {
    variable reference_code
    set tail [expr {(double($base) + $code) / ($base + $reference_code)}]
    if {$tail <= 0} {
        error "tail of code $code is not positive with base $base"
    }
    return $tail
}

# value = value8 * tail^exponent over the codes, for a figure of one sign
proc model_fit::law {base codes values} {
    set sign [expr {[lindex $values 0] < 0 ? -1.0 : 1.0}]
    set tails {}
    set sizes {}
    foreach code $codes value $values {
        if {$value * $sign <= 0} {
            error "values change sign over the codes: $values"
        }
        lappend tails [tail $base $code]
        lappend sizes [expr {$value * $sign}]
    }
    set fit [aruwa_measure::power_fit $tails $sizes]
    return [dict create at8 [expr {$sign * [dict get $fit a]}] exponent [dict get $fit p]]
}

# value = value8 + slope (tail - 1) over the codes, for a figure that may
# change sign, such as the follower's cubic at a low tail current
proc model_fit::line_law {base codes values} {
    set offsets [lmap code $codes {expr {[tail $base $code] - 1.0}}]
    set line [aruwa_measure::line_fit $offsets $values]
    return [dict create at8 [dict get $line intercept] slope [dict get $line slope]]
}

proc model_fit::law_at {law base code} {
    return [expr {[dict get $law at8] * pow([tail $base $code], [dict get $law exponent])}]
}

# largest difference of two gain lists over their codes, with its code;
# the lower code wins a tie
proc model_fit::worst_error {codes model transistors} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $model] || [llength $codes] != [llength $transistors]} {
        error "gain lists of [llength $model] and [llength $transistors] values for [llength $codes] codes"
    }
    set worst ""
    foreach code $codes model_gain $model transistor_gain $transistors {
        foreach value [list $model_gain $transistor_gain] {
            if {![aruwa_trim::is_number $value]} {
                error "gain '$value' at code $code is not a number"
            }
        }
        set error [expr {abs($model_gain - $transistor_gain)}]
        if {$worst eq "" || $error > $worst || ($error == $worst && $code < $worst_code)} {
            set worst $error
            set worst_code $code
        }
    }
    return [dict create error $worst code $worst_code]
}

# a and b of two figures that are linear in a and b, from three points
# {a b first second}, so that the figures reach their wanted values
proc model_fit::two_terms {points first_wanted second_wanted} {
    if {[llength $points] != 3} {
        error "two terms need three points, got [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 4} {
            error "point '$point' is not {a b first second}"
        }
        foreach value $point {
            if {![aruwa_trim::is_number $value]} {
                error "point '$point' holds '$value', not a number"
            }
        }
    }
    set rows {}
    foreach figure {2 3} {
        set system {}
        set values {}
        foreach point $points {
            lappend system [list 1.0 [lindex $point 0] [lindex $point 1]]
            lappend values [lindex $point $figure]
        }
        lappend rows [aruwa_measure::solve $system $values]
    }
    lassign [lindex $rows 0] first_0 first_a first_b
    lassign [lindex $rows 1] second_0 second_a second_b
    set determinant [expr {$first_a * $second_b - $first_b * $second_a}]
    if {$determinant == 0} {
        error "the two figures do not depend on a and b apart"
    }
    set first [expr {$first_wanted - $first_0}]
    set second [expr {$second_wanted - $second_0}]
    return [list [expr {($first * $second_b - $first_b * $second) / $determinant}] \
        [expr {($first_a * $second - $first * $second_a) / $determinant}]]
}
