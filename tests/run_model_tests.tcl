set tests [file dirname [file normalize [info script]]]
source [file join $tests testlib.tcl]
set root [file dirname $tests]
set cases [file join $tests cases]
set scratch [scratch_folder aruwa_model_tests]
set pi [expr {acos(-1.0)}]

check "measurement library loads" {
    source [file join $root benches aruwa_measure.tcl]
}

proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error from: [string trim $body]"
    }
    if {![string match $pattern $message]} {
        error "failed for another reason: $message"
    }
}

proc near_ratio {value wanted slack} {
    return [expr {abs($value / $wanted - 1) <= $slack}]
}

# samples of a command prefix of the time, count steps from begin
proc record {begin step count function} {
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$begin + $index * $step}]
        lappend times $time
        lappend values [{*}$function $time]
    }
    return [list $times $values]
}

proc cubic {a1 a3 x} {
    return [expr {$a1 * $x + $a3 * $x ** 3}]
}

proc cubic_two_tone {a1 a3 amplitude f1 f2 time} {
    set x [expr {$amplitude * (cos(2 * $::pi * $f1 * $time) + cos(2 * $::pi * $f2 * $time + 0.7))}]
    return [cubic $a1 $a3 $x]
}

proc cubic_one_tone {a1 a3 amplitude frequency time} {
    return [cubic $a1 $a3 [expr {$amplitude * cos(2 * $::pi * $frequency * $time + 0.3)}]]
}

proc tone_sum {tones time} {
    set sum 0.0
    foreach {amplitude frequency phase} $tones {
        set sum [expr {$sum + $amplitude * cos(2 * $::pi * $frequency * $time + $phase)}]
    }
    return $sum
}

proc dbm_of {amplitude} {
    return [expr {10 * log10($amplitude ** 2 / 100.0 / 1e-3)}]
}

# two tones at 6 GHz, 10 MHz apart, so two beat periods are 200 ns and
# hold the line midway; 20 ps keeps the third harmonic of the upper tone
# below half the sample rate
set low_tone 6.00e9
set high_tone 6.01e9
set begin 1e-6
set step 20e-12
set window_start [expr {$begin + 250 * $step}]
set window_stop [expr {$window_start + 200e-9}]

proc two_tone_of {a1 a3 amplitude {f1 ""} {f2 ""}} {
    if {$f1 eq ""} {
        set f1 $::low_tone
        set f2 $::high_tone
    }
    lassign [record $::begin $::step 10500 [list cubic_two_tone $a1 $a3 $amplitude $::low_tone $::high_tone]] times values
    return [aruwa_measure::two_tone $times $values $f1 $f2 [dbm_of $amplitude] $::window_start $::window_stop]
}

# y = 3 x - 0.4 x^3 meets its intercept at sqrt(10) V, 20 dBm in 50 ohm
set intercept_dbm 20.0
set drive [expr {sqrt(10.0) / 30}]

# two-tone intercept
check "two-tone IIP3 of a compressive cubic" {
    set result [two_tone_of 3.0 -0.4 $drive]
    foreach key {iip3_dbm iip3_low_dbm iip3_high_dbm} {
        expect {[near [dict get $result $key] $intercept_dbm 0.1]} "$key [dict get $result $key], wanted $intercept_dbm"
    }
    expect {[near_ratio [dict get $result fundamental_low] [expr {3 * $drive}] 0.01]} "fundamental_low [dict get $result fundamental_low]"
    expect {[near_ratio [dict get $result im3_high] [expr {0.3 * $drive ** 3}] 0.01]} "im3_high [dict get $result im3_high]"
}

check "twice the cubic term takes 3 dB from IIP3" {
    set iip3 [dict get [two_tone_of 3.0 -0.8 $drive] iip3_dbm]
    set wanted [expr {$intercept_dbm - 10 * log10(2)}]
    expect {[near $iip3 $wanted 0.1]} "iip3_dbm $iip3, wanted $wanted"
}

check "expansive cubic has the IIP3 of the compressive one" {
    set expansive [dict get [two_tone_of 3.0 0.4 $drive] iip3_dbm]
    set compressive [dict get [two_tone_of 3.0 -0.4 $drive] iip3_dbm]
    expect {[near $expansive $intercept_dbm 0.1]} "expansive iip3_dbm $expansive, wanted $intercept_dbm"
    expect {[near $expansive $compressive 0.05]} "expansive $expansive against compressive $compressive"
}

check "two-tone IIP3 with the upper tone given first" {
    set forward [two_tone_of 3.0 -0.4 $drive $low_tone $high_tone]
    set backward [two_tone_of 3.0 -0.4 $drive $high_tone $low_tone]
    dict for {key value} $forward {
        expect {[near $value [dict get $backward $key] 1e-9]} "$key $value, reversed [dict get $backward $key]"
    }
    expect {[near [dict get $backward iip3_dbm] $intercept_dbm 0.1]} "iip3_dbm [dict get $backward iip3_dbm]"
}

# a record built from its four lines, with the lower tone twice the upper
proc built_two_tone {im3_low im3_high f1 f2} {
    set lines [list 1.0 $::low_tone 0.2 0.5 $::high_tone -1.1 \
        $im3_low [expr {2 * $::low_tone - $::high_tone}] 2.0 \
        $im3_high [expr {2 * $::high_tone - $::low_tone}] -0.4]
    lassign [record $::begin $::step 10500 [list tone_sum $lines]] times values
    return [aruwa_measure::two_tone $times $values $f1 $f2 -30.0 $::window_start $::window_stop]
}

check "two-tone IIP3 takes the worse side, upper product larger" {
    set low_side [expr {-30 + (0 - 20 * log10(1e-3)) / 2}]
    set high_side [expr {-30 + (20 * log10(0.5) - 20 * log10(4e-3)) / 2}]
    foreach order [list [list $low_tone $high_tone] [list $high_tone $low_tone]] {
        set result [built_two_tone 1e-3 4e-3 {*}$order]
        expect {[near [dict get $result iip3_low_dbm] $low_side 1e-6]} "iip3_low_dbm [dict get $result iip3_low_dbm], wanted $low_side"
        expect {[near [dict get $result iip3_high_dbm] $high_side 1e-6]} "iip3_high_dbm [dict get $result iip3_high_dbm], wanted $high_side"
        expect {[near [dict get $result iip3_dbm] $high_side 1e-6]} "iip3_dbm [dict get $result iip3_dbm] for $order, wanted $high_side"
        expect {[near [dict get $result fundamental_high] 0.5 1e-9]} "fundamental_high [dict get $result fundamental_high]"
    }
}

check "two-tone IIP3 takes the worse side, lower product larger" {
    set low_side [expr {-30 + (0 - 20 * log10(8e-3)) / 2}]
    set high_side [expr {-30 + (20 * log10(0.5) - 20 * log10(1e-3)) / 2}]
    foreach order [list [list $low_tone $high_tone] [list $high_tone $low_tone]] {
        set result [built_two_tone 8e-3 1e-3 {*}$order]
        expect {[near [dict get $result iip3_dbm] $low_side 1e-6]} "iip3_dbm [dict get $result iip3_dbm] for $order, wanted $low_side"
        expect {[near [dict get $result iip3_high_dbm] $high_side 1e-6]} "iip3_high_dbm [dict get $result iip3_high_dbm], wanted $high_side"
        expect {[near [dict get $result im3_low] 8e-3 1e-9]} "im3_low [dict get $result im3_low]"
    }
}

check "two-tone window of half a beat fails" {
    lassign [record $begin $step 10500 [list cubic_two_tone 3.0 -0.4 $drive $low_tone $high_tone]] times values
    fails {aruwa_measure::two_tone $times $values $low_tone $high_tone -30 $window_start [expr {$window_start + 50e-9}]} \
        "*6.01e+09 Hz, not a whole number*"
}

# compression of one tone: 24 samples a period, four periods
set period_step [expr {1.0 / (6e9 * 24)}]
set period_stop [expr {96 * $period_step}]

proc gain_at {a1 a3 amplitude} {
    lassign [record 0.0 $::period_step 96 [list cubic_one_tone $a1 $a3 $amplitude 6e9]] times values
    return [expr {[dict get [aruwa_measure::tone $times $values 6e9 0.0 $::period_stop] magnitude] / $amplitude}]
}

check "cubic from compression recovers k" {
    foreach k {-0.1 0.1} {
        set found [aruwa_measure::cubic_from_compression [gain_at 2.0 [expr {2.0 * $k}] 0.01] \
            [gain_at 2.0 [expr {2.0 * $k}] 0.6] 0.6]
        expect {[near_ratio $found $k 0.02]} "k $found, wanted $k"
    }
}

check "intercept of the compression cubic matches the two-tone one" {
    set k [aruwa_measure::cubic_from_compression [gain_at 3.0 -0.4 0.01] [gain_at 3.0 -0.4 0.6] 0.6]
    set amplitude [aruwa_measure::iip3_amplitude $k]
    expect {[near_ratio $amplitude [expr {sqrt(10.0)}] 0.01]} "intercept amplitude $amplitude, wanted sqrt(10)"
    set two_tone [dict get [two_tone_of 3.0 -0.4 [expr {$amplitude / 30}]] iip3_dbm]
    set from_k [aruwa_measure::dbm $amplitude 50]
    expect {[near $two_tone $from_k 0.1]} "two-tone $two_tone dBm against $from_k dBm from k"
}

check "power of a sine and its amplitude" {
    expect {[near [aruwa_measure::dbm 1.0 50] 10.0 1e-9]} "1 V in 50 ohm, [aruwa_measure::dbm 1.0 50] dBm"
    expect {[near [aruwa_measure::amplitude_of_dbm 10.0 50] 1.0 1e-9]} "10 dBm, [aruwa_measure::amplitude_of_dbm 10.0 50] V"
    expect {[near [aruwa_measure::dbm [aruwa_measure::amplitude_of_dbm -23.5 100] 100] -23.5 1e-9]} "round trip at 100 ohm"
    expect {[near [aruwa_measure::iip3_amplitude 0.75] [expr {sqrt(16.0 / 9)}] 1e-12]} "intercept of k = 0.75"
}

check "compression and power without a logarithm fail" {
    fails {aruwa_measure::cubic_from_compression 0 1.0 0.5} "*small-signal gain 0 is not positive*"
    fails {aruwa_measure::cubic_from_compression 1.0 0.9 0} "*amplitude 0 is not positive*"
    fails {aruwa_measure::iip3_amplitude 0} "*no intercept*"
    fails {aruwa_measure::iip3_amplitude x} "*not a number*"
    fails {aruwa_measure::dbm 0 50} "*amplitude 0 is not positive*"
    fails {aruwa_measure::dbm 1 -50} "*resistance -50 is not positive*"
}

# wrdata records
check "tones of a wrdata record" {
    set data [aruwa_measure::read_wrdata [case_path model_wrdata_tone.txt] {v(out) v(in)}]
    expect {[lsort [dict keys $data]] eq {time v(in) v(out)}} "columns [dict keys $data]"
    expect {[llength [dict get $data v(out)]] == 41} "[llength [dict get $data v(out)]] rows, wanted 41"
    set times [dict get $data time]
    set first [aruwa_measure::tone $times [dict get $data v(out)] 1e9]
    expect {[near [dict get $first magnitude] 0.25 1e-6]} "magnitude at 1 GHz [dict get $first magnitude]"
    expect {[near [dict get $first phase_deg] 30.0 1e-4]} "phase at 1 GHz [dict get $first phase_deg]"
    expect {[near [dict get $first re] [expr {0.25 * cos($pi / 6)}] 1e-6]} "re at 1 GHz [dict get $first re]"
    expect {[near [dict get $first im] 0.125 1e-6]} "im at 1 GHz [dict get $first im]"
    set second [aruwa_measure::tone $times [dict get $data v(out)] 2e9 0 1e-9]
    expect {[near [dict get $second magnitude] 0.1 1e-6]} "magnitude at 2 GHz [dict get $second magnitude]"
    expect {[near [dict get $second phase_deg] -45.0 1e-4]} "phase at 2 GHz [dict get $second phase_deg]"
    set input [aruwa_measure::tone $times [dict get $data v(in)] 1e9]
    expect {[near [dict get $input magnitude] 0.1 1e-6] && [near [dict get $input phase_deg] 0 1e-4]} "input $input"
    set magnitudes [aruwa_measure::tones $times [dict get $data v(out)] {1e9 2e9 3e9} 0 1e-9]
    foreach magnitude $magnitudes wanted {0.25 0.1 0} {
        expect {[near $magnitude $wanted 1e-6]} "magnitudes $magnitudes, wanted 0.25 0.1 0"
    }
}

check "times printed to 9 digits at an odd step are uniform" {
    set step [expr {1.0 / (6e9 * 40)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 2400} {incr index} {
        set time [format %.8e [expr {$index * $step}]]
        lappend times $time
        lappend values [expr {0.3 * cos(2 * $pi * 6e9 * $time)}]
    }
    set magnitude [dict get [aruwa_measure::tone $times $values 6e9] magnitude]
    expect {[near $magnitude 0.3 1e-6]} "magnitude $magnitude, wanted 0.3"
}

check "a missing wrdata file fails" {
    fails {aruwa_measure::read_wrdata [file join $scratch absent.txt] {v(out)}} "*absent.txt is missing*"
}

check "a garbled wrdata row fails" {
    fails {aruwa_measure::read_wrdata [case_path model_wrdata_garbled.txt] {v(out)}} "*line 4: '3.24x0817e-01' is not a number*"
}

check "a wrdata row with a field missing fails" {
    fails {aruwa_measure::read_wrdata [case_path model_wrdata_short_row.txt] {v(out)}} "*line 5 has 2 fields, expected 3*"
}

check "a missing wrdata column fails" {
    fails {aruwa_measure::read_wrdata [case_path model_wrdata_tone.txt] {v(out) v(rfout)}} "*no column v(rfout)*"
}

check "wrdata without a header or wr_singlescale fails" {
    fails {aruwa_measure::read_wrdata [case_path model_wrdata_no_header.txt] {v(out)}} "*no header*"
    fails {aruwa_measure::read_wrdata [case_path model_wrdata_two_scales.txt] {v(a)}} "*repeats a column*"
}

check "wrdata of one row fails" {
    fails {aruwa_measure::read_wrdata [case_path model_wrdata_one_row.txt] {v(out)}} "*1 rows of numbers, at least 2*"
}

check "non-uniform samples fail" {
    set data [aruwa_measure::read_wrdata [case_path model_wrdata_nonuniform.txt] {v(out)}]
    fails {aruwa_measure::tone [dict get $data time] [dict get $data v(out)] 4e9} "*not uniform*"
}

check "a window that is not a whole number of periods fails" {
    set data [aruwa_measure::read_wrdata [case_path model_wrdata_tone.txt] {v(out)}]
    set times [dict get $data time]
    set values [dict get $data v(out)]
    fails {aruwa_measure::tone $times $values 1.5e9} "*1.500000 periods of 1.5e+09 Hz, not a whole number*"
    fails {aruwa_measure::tones $times $values {1e9 2.5e9} 0 1e-9} "*not a whole number*"
}

check "a window off the samples or outside the record fails" {
    set data [aruwa_measure::read_wrdata [case_path model_wrdata_tone.txt] {v(out)}]
    set times [dict get $data time]
    set values [dict get $data v(out)]
    fails {aruwa_measure::tone $times $values 1e9 10e-12 1.01e-9} "*start 10e-12 s is not on a sample*"
    fails {aruwa_measure::tone $times $values 1e9 0 2e-9} "*not inside the record*"
    fails {aruwa_measure::tone $times $values 1e9 1e-9 0} "*empty*"
    fails {aruwa_measure::tone $times $values 40e9} "*not below half the sample rate*"
    fails {aruwa_measure::tone $times $values 0} "*frequency 0 is not positive*"
    fails {aruwa_measure::tone $times [lrange $values 1 end] 1e9} "*41 times but 40 values*"
    fails {aruwa_measure::tones $times $values {} 0 1e-9} "*no frequencies*"
}

# line and power fits
check "line fit of known points" {
    set line [aruwa_measure::line_fit {1 2 3 4} {3 5 7 9}]
    expect {[near [dict get $line slope] 2 1e-12] && [near [dict get $line intercept] 1 1e-12]} "line $line"
    set line [aruwa_measure::line_fit {2 0 1} {1 0 1}]
    expect {[near [dict get $line slope] 0.5 1e-12] && [near [dict get $line intercept] [expr {1 / 6.0}] 1e-12]} "least squares $line"
}

check "power fit of known points" {
    set xs {1 2 4 8}
    set fit [aruwa_measure::power_fit $xs [lmap x $xs {expr {3 * $x ** 1.5}}]]
    expect {[near [dict get $fit a] 3 1e-9] && [near [dict get $fit p] 1.5 1e-9]} "power $fit"
}

check "fits of one point, equal x or a non-positive value fail" {
    fails {aruwa_measure::line_fit {1} {2}} "*needs 2 points, got 1*"
    fails {aruwa_measure::power_fit {1} {2}} "*needs 2 points, got 1*"
    fails {aruwa_measure::line_fit {2 2.0 2} {1 2 3}} "*no slope*"
    fails {aruwa_measure::line_fit {1 2 3} {1 2}} "*3 x values but 2 y values*"
    fails {aruwa_measure::line_fit {1 2 x} {1 2 3}} "*'x' is not a number*"
    fails {aruwa_measure::power_fit {0 1 2} {1 2 3}} "*x 0 is not positive*"
    fails {aruwa_measure::power_fit {1 2 3} {1 -2 3}} "*y -2 is not positive*"
}

# model fits
check "model fit library loads" {
    source [file join $root benches model_fit.tcl]
}

check "input admittance of a known g, c and l, in any order" {
    set known {gin 0.025 cin 30e-15 lin 4.5e-9}
    set frequencies {8e9 3.1e9 6e9}
    set admittances [lmap frequency $frequencies {model_fit::input_admittance_at $known $frequency}]
    set fit [model_fit::input_admittance $frequencies $admittances 6e9]
    foreach key {gin cin lin} {
        expect {[near_ratio [dict get $fit $key] [dict get $known $key] 1e-9]} "$key [dict get $fit $key]"
    }
    fails {model_fit::input_admittance {3.1e9 8e9} [lrange $admittances 0 1] 6e9} "*no admittance at the reference*"
    fails {model_fit::input_admittance $frequencies [lmap frequency $frequencies {list 0.02 0.01}] 6e9} "*no inductive part*"
    fails {model_fit::input_admittance $frequencies [list {0.02 x} {0.02 0} {0.02 0}] 6e9} "*'x' is not a number*"
}

check "fold of a known tank, and of a tank with no capacitance" {
    foreach known {{h0 1.7 cfold 0.2e-12 lfold 3e-9} {h0 1.9 cfold 0 lfold 1.2e-9}} {
        foreach frequencies {{3.1e9 6e9 8e9} {8e9 4.5e9 6e9 3.1e9}} {
            set magnitudes [lmap frequency $frequencies {model_fit::fold_at $known $frequency}]
            set fit [model_fit::fold $frequencies $magnitudes 6e9]
            foreach key {h0 lfold} {
                expect {[near_ratio [dict get $fit $key] [dict get $known $key] 1e-6]} "$key [dict get $fit $key] of $known"
            }
            expect {[near [dict get $fit cfold] [dict get $known cfold] 1e-18]} "cfold [dict get $fit cfold] of $known"
        }
    }
}

check "fold with a dip, or of bad points, fails" {
    fails {model_fit::fold {3.1e9 6e9 8e9} {2 1 2} 6e9} "*no tank*"
    fails {model_fit::fold {3.1e9 6e9} {1 2} 6e9} "*three or more*"
    fails {model_fit::fold {3.1e9 6e9 8e9} {1 2} 6e9} "*three or more*"
    fails {model_fit::fold {3.1e9 5e9 8e9} {1 2 3} 6e9} "*no fold reading at the reference*"
    fails {model_fit::fold {3.1e9 6e9 6e9} {1 2 2} 6e9} "*frequency twice*"
    fails {model_fit::fold {3.1e9 6e9 8e9} {1 -2 3} 6e9} "*magnitude '-2'*not a positive number*"
    fails {model_fit::fold {3.1e9 6e9 8e9} {1 two 3} 6e9} "*magnitude 'two'*"
}

check "follower of known elements from its three readings" {
    set known {gm 0.03 go 0.006 cgs 60e-15 cgd 40e-15 co 350e-15}
    set frequency 6e9
    set w [model_fit::omega $frequency]
    set response [model_fit::follower_response $frequency {*}[dict values $known]]
    set output [list [expr {[dict get $known gm] + [dict get $known go]}] \
        [expr {$w * ([dict get $known cgs] + [dict get $known co])}]]
    set impedance [complex::div {1.0 0.0} [complex::add $output [model_fit::load_admittance $frequency]]]
    set fit [model_fit::follower $frequency [dict get $response gain] [dict get $response input] $impedance]
    foreach key {gm go cgs cgd co} {
        expect {[near_ratio [dict get $fit $key] [dict get $known $key] 1e-9]} "$key [dict get $fit $key]"
    }
    fails {model_fit::follower $frequency {0 0} [dict get $response input] $impedance} "*not positive*"
}

# memoryless follower into a resistive load, solved by Newton at each sample
proc follower_output {gm gm3 conductance vz} {
    set vo [expr {$gm * $vz / ($gm + $conductance)}]
    for {set step 0} {$step < 50} {incr step} {
        set vgs [expr {$vz - $vo}]
        set residual [expr {$gm * $vgs + $gm3 * $vgs ** 3 - $conductance * $vo}]
        set slope [expr {-$gm - 3 * $gm3 * $vgs ** 2 - $conductance}]
        set vo [expr {$vo - $residual / $slope}]
    }
    return $vo
}

check "follower cubic recovered from a simulated compression, of either sign" {
    set saved [list $model_fit::mixer_farad $model_fit::block_farad]
    set model_fit::mixer_farad 0.0
    set model_fit::block_farad 1.0
    set frequency 6e9
    set gm 0.03
    set conductance [lindex [model_fit::load_admittance $frequency] 0]
    set gain [list [expr {$gm / ($gm + $conductance)}] 0.0]
    foreach gm3 {-0.08 0.08 -0.16} {
        set gains {}
        foreach drive {0.005 0.05} {
            lassign [record 0.0 [expr {1.0 / ($frequency * 64)}] 640 [list apply {{gm gm3 conductance drive frequency time} {
                follower_output $gm $gm3 $conductance [expr {$drive * cos(6.283185307179586 * $frequency * $time)}]
            }} $gm $gm3 $conductance $drive $frequency]] times values
            lappend gains [expr {[dict get [aruwa_measure::tone $times $values $frequency] magnitude] / $drive}]
        }
        set ratio [expr {[lindex $gains 1] / [lindex $gains 0] - 1}]
        set fit [model_fit::follower_cubic $frequency $ratio 0.05 $gm 0.0 $gain]
        expect {[near_ratio $fit $gm3 0.02]} "gm3 $fit, wanted $gm3"
    }
    lassign $saved model_fit::mixer_farad model_fit::block_farad
}

check "tail law of the DAC, and a power law over codes in any order" {
    set codes {0 3 8 15}
    set base [model_fit::dac_base $codes [lmap code $codes {expr {0.2 * (9 + $code)}}]]
    expect {[near $base 9 1e-9]} "base $base"
    fails {model_fit::dac_base $codes [lmap code $codes {expr {2.0 - 0.1 * $code}}]} "*does not rise*"
    foreach order [list $codes [lreverse $codes]] {
        set values [lmap code $order {expr {-0.05 * pow((9.0 + $code) / 17.0, 0.6)}}]
        set law [model_fit::law 9 $order $values]
        expect {[near [dict get $law at8] -0.05 1e-12] && [near [dict get $law exponent] 0.6 1e-9]} "law $law"
        expect {[near [model_fit::law_at $law 9 15] [lindex $values [lsearch $order 15]] 1e-12]} "law at code 15"
    }
    fails {model_fit::law 9 {0 8 15} {0.01 -0.02 0.03}} "*change sign*"
    set values [lmap code $order {expr {-0.03 + 0.05 * ((9.0 + $code) / 17.0 - 1.0)}}]
    set line [model_fit::line_law 9 $order $values]
    expect {[near [dict get $line at8] -0.03 1e-12] && [near [dict get $line slope] 0.05 1e-12]} "line law $line"
    fails {model_fit::tail -12 15} "*not positive*"
}

check "worst gain error over codes given in both orders" {
    set codes {0 1 2 3}
    set model {8.0 8.5 9.1 9.4}
    set transistors {8.1 8.5 8.8 9.7}
    foreach order {{0 1 2 3} {3 2 1 0}} {
        set worst [model_fit::worst_error [lmap index $order {lindex $codes $index}] \
            [lmap index $order {lindex $model $index}] [lmap index $order {lindex $transistors $index}]]
        expect {[dict get $worst code] == 2 && [near [dict get $worst error] 0.3 1e-9]} "worst $worst in order $order"
    }
    fails {model_fit::worst_error {0 1} {8.0} {8.0 8.1}} "*gain lists*"
    fails {model_fit::worst_error {0 1} {8.0 nan} {8.0 8.1}} "*not a number*"
    fails {model_fit::worst_error {} {} {}} "*gain lists*"
}

check "two tones with no third-order product fail" {
    set lines [list 1.0 6.00e9 0.2 0.5 6.01e9 -1.1]
    lassign [record 1e-6 20e-12 10500 [list tone_sum $lines]] times values
    fails {aruwa_measure::two_tone $times $values 6.00e9 6.01e9 -30.0 1.005e-6 1.205e-6} "*not above the floor*"
}

check "source amplitude of an available power behind 50 ohm" {
    source [file join $root benches aruwa_bench.tcl]
    expect {[near [aruwa_bench::source_amplitude -30.0] 0.02 1e-12]} "amplitude [aruwa_bench::source_amplitude -30.0] at -30 dBm"
    expect {[near [aruwa_bench::source_amplitude 0.0] [expr {sqrt(0.4)}] 1e-12]} "amplitude at 0 dBm"
}

# follower with cgs and co into a resistive load, by backward Euler with a
# Newton step at each sample; the fundamental is read over two periods
# after four
proc follower_with_cgs {gm gm3 cgs co conductance drive frequency} {
    set samples 400
    set step [expr {1.0 / ($frequency * $samples)}]
    set vo 0.0
    set vz_old 0.0
    set times {}
    set values {}
    for {set index 1} {$index <= 6 * $samples} {incr index} {
        set time [expr {$index * $step}]
        set vz [expr {$drive * cos(6.283185307179586 * $frequency * $time)}]
        set vo_old $vo
        for {set newton 0} {$newton < 20} {incr newton} {
            set vgs [expr {$vz - $vo}]
            set residual [expr {$gm * $vgs + $gm3 * $vgs ** 3 + $cgs * ($vz - $vz_old) / $step \
                - $conductance * $vo - ($cgs + $co) * ($vo - $vo_old) / $step}]
            set slope [expr {-$gm - 3 * $gm3 * $vgs ** 2 - $conductance - ($cgs + $co) / $step}]
            set vo [expr {$vo - $residual / $slope}]
        }
        set vz_old $vz
        if {$index > 4 * $samples} {
            lappend times $time
            lappend values $vo
        }
    }
    # a sample at the window's end, which the sum leaves out, closes it
    set start [lindex $times 0]
    set stop [expr {$start + 2.0 / $frequency}]
    lappend times $stop
    lappend values $vo
    return [expr {[dict get [aruwa_measure::tone $times $values $frequency $start $stop] magnitude] / $drive}]
}

check "follower cubic with cgs and a complex gain recovered from a simulated compression" {
    set frequency 6e9
    set w [model_fit::omega $frequency]
    lassign {0.03 200e-15 300e-15 0.02} gm cgs co conductance
    set gain [complex::div [list $gm [expr {$w * $cgs}]] \
        [list [expr {$gm + $conductance}] [expr {$w * ($cgs + $co)}]]]
    foreach gm3 {-0.08 0.08} {
        set small [follower_with_cgs $gm $gm3 $cgs $co $conductance 0.005 $frequency]
        set large [follower_with_cgs $gm $gm3 $cgs $co $conductance 0.05 $frequency]
        set fit [model_fit::follower_cubic $frequency [expr {$large / $small - 1}] 0.05 $gm $cgs $gain]
        expect {[near_ratio $fit $gm3 0.03]} "gm3 $fit, wanted $gm3"
    }
}

# the compiled model's own cubic terms: a current into rfin passes the fold
# unchanged when its tank is open, so z holds h0 c(x, k3) / gz, and rfout
# the follower's response to z
proc model_tones {osdi parameters amplitude} {
    set deck [file join $::scratch model_tone.cir]
    set record [file join $::scratch model_tone.txt]
    set channel [open $deck w]
    puts $channel "model cubic test
.subckt aruwa rfin rfout trim3 trim2 trim1 trim0 vdd vss
naruwa rfin rfout trim3 trim2 trim1 trim0 vdd vss aruwa_model
.model aruwa_model aruwa_lna $parameters
.ends aruwa
iin 0 rfin dc 0 sin(0 $amplitude 6e9 0 0)
xdut rfin rfout vdd vdd vdd vdd vdd 0 aruwa
vdd vdd 0 1.2
rload rfout 0 50
.control
set num_threads=1
pre_osdi $osdi
tran 0.5p 2n 0 0.5p
linearize n.xdut.naruwa#z v(rfout)
set wr_singlescale
set wr_vecnames
wrdata $record n.xdut.naruwa#z v(rfout)
.endc
.end"
    close $channel
    exec ngspice -b $deck >& [file join $::scratch model_tone.log]
    set data [aruwa_measure::read_wrdata $record {n.xdut.naruwa#z v(rfout)}]
    set gains {}
    foreach vector {n.xdut.naruwa#z v(rfout)} {
        set tone [aruwa_measure::tone [dict get $data time] [dict get $data $vector] 6e9 1e-9 2e-9]
        lappend gains [expr {[dict get $tone magnitude] / $amplitude}]
    }
    return $gains
}

check "the compiled model compresses as its cubic terms say" {
    set osdi [file join $scratch aruwa_lna.osdi]
    exec openvaf [file join $root model aruwa_lna.va] -o $osdi >& [file join $scratch openvaf.log]
    set open "lin=1 cin=0 cfold=0 lfold=1e3 h0=1 gz=0.02 cz=0 gm_exp=0 go8=0 cgs=0 cgd=0 co=0 gm8=0.03"
    foreach k3 {-1e5 1e5} {
        set drive [expr {sqrt(0.01 / (0.75 * abs($k3)))}]
        lassign [model_tones $osdi "$open k3=$k3" [expr {$drive / 10}]] small
        lassign [model_tones $osdi "$open k3=$k3" $drive] large
        set fit [aruwa_measure::cubic_from_compression $small $large $drive]
        expect {[near_ratio $fit $k3 0.03]} "k3 $fit, wanted $k3"
    }
    set gm3 -0.05
    set drive 4e-4
    lassign [model_tones $osdi "$open k3=0 gm3_8=$gm3" [expr {$drive / 10}]] - small
    lassign [model_tones $osdi "$open k3=0 gm3_8=$gm3" $drive] - large
    set gain [list [expr {0.03 / (0.03 + 0.02)}] 0.0]
    set fit [model_fit::follower_cubic 6e9 [expr {$large / $small - 1}] [expr {50 * $drive}] 0.03 0.0 $gain]
    expect {[near_ratio $fit $gm3 0.03]} "gm3 $fit, wanted $gm3"
}

summary
