source [file join [file dirname [info script]] aruwa_bench.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval model {
    variable tone 6e9
    variable grid {ac lin 50 3.1e9 8e9}
    variable grid_points {0 3.1e9 29 6e9 49 8e9}

    # single tones: a small and a large drive, each from the operating
    # point, read over the same window, so that the start of the tone
    # cancels and the slow bias states (Rb Cc is 10 ns) have not moved,
    # as they cannot follow two tones' 100 MHz beat either
    variable large_dbm -25.0
    variable small_ratio 0.1
    variable tone_window {1e-9 2e-9}
    variable tone_run {tran 2p 2n 0 2p}
    variable compression_codes {0 5 10 15}

    # largest difference of the model's single-tone compression at z and
    # p2 from the transistors', as a part of theirs
    variable compression_tolerance 0.1

    variable source_ohm 50.0

    variable sources {
.param ac_source=1 ac_probe=0 tone=0
vsource ps 0 dc 0 ac {ac_source} sin(0 {tone} 6e9 0 0)
rsource ps p1 50 noisy=0
cblock1 p1 pin 1n
cblock2 rfout p2 1n
rload p2 0 50 noisy=0
}
}

proc model::complex_at {lines name} {
    set values [aruwa_bench::values $lines [list ${name}_re ${name}_im]]
    return [complex::make [dict get $values ${name}_re] [dict get $values ${name}_im]]
}

# lets that split complex vectors at the grid's points into printed scalars
proc model::grid_prints {vectors} {
    variable grid_points
    set commands {}
    set names {}
    foreach {name expression} $vectors {
        foreach {index frequency} $grid_points {
            set point ${name}_[expr {round($frequency / 1e8)}]
            lappend commands "let ${point}_re = real($expression)\[$index\]"
            lappend commands "let ${point}_im = imag($expression)\[$index\]"
            lappend names ${point}_re ${point}_im
        }
    }
    lappend commands "print [join $names]"
    return $commands
}

proc model::on_grid {lines name} {
    variable grid_points
    set values {}
    foreach {index frequency} $grid_points {
        lappend values [complex_at $lines ${name}_[expr {round($frequency / 1e8)}]]
    }
    return $values
}

proc model::grid_frequencies {} {
    variable grid_points
    set frequencies {}
    foreach {index frequency} $grid_points {
        lappend frequencies $frequency
    }
    return $frequencies
}

# stage: the whole amplifier on transistors, with a probe at z
proc model::stage_deck {} {
    variable sources
    set edits {
        aruwa {{^\.subckt aruwa rfin (.*)$} ".subckt aruwa rfin_pin \\1\nvsense_rfin rfin_pin rfin 0"}
        aruwa_core {{^\.ends aruwa_core$} "iprobe_z vss z dc 0 ac {ac_probe}\n.ends aruwa_core"}
    }
    return [aruwa_bench::write_deck model_stage $sources $edits]
}

proc model::stage_small_signal {session temp vdd} {
    variable grid
    set driven [aruwa_bench::rerun $session $temp $vdd {ac_source=1 ac_probe=0} $grid {*}[grid_prints {
            input v.xdut.vsense_rfin#branch
            rfin v(rfin)
            z v(xdut.xcore.z)
        }]]
    set probed [aruwa_bench::rerun $session $temp $vdd {ac_source=0 ac_probe=1} $grid {*}[grid_prints {zz v(xdut.xcore.z)}]]

    set result [dict create frequencies [grid_frequencies]]
    foreach input [on_grid $driven input] rfin [on_grid $driven rfin] z [on_grid $driven z] \
            zz [on_grid $probed zz] {
        dict lappend result admittance [complex::div $input $rfin]
        dict lappend result fold [complex::div [complex::div $z $input] $zz]
        dict lappend result z_per_source $z
        dict lappend result input_per_source $input
        dict lappend result zz $zz
    }
    return $result
}

# follower: the drawn follower with the DAC and the bias, z driven
proc model::follower_deck {} {
    set circuit [string map [list @core [file join $aruwa_bench::root spice aruwa_core.spice]] {
.include @core
.param ac_z=1 ac_out=0 tone=0
xwell rfout 0 aruwa_well_rfout
xbuffer z rfout vfollower 0 aruwa_buffer
vfollower vfollower 0 dc {vdd}
xdac rfout iref trim3 trim2 trim1 trim0 vdd 0 aruwa_dac
xbias vdd vg1 vg2 iref vdd 0 aruwa_bias
vz z 0 dc 0 ac {ac_z} sin(0 {tone} 6e9 0 0)
iprobe 0 rfout dc 0 ac {ac_out}
cblock rfout port 1n
rport port 0 50
cmixer rfout 0 100f
}]
    return [aruwa_bench::block_deck model_follower {} $circuit]
}

proc model::follower_small_signal {session temp vdd} {
    variable tone
    set result [dict create]
    foreach code $aruwa_bench::all_codes {
        aruwa_ngspice::select $session $code
        set driven [aruwa_bench::rerun $session $temp $vdd {ac_z=1 ac_out=0} \
            op \
            {let tail_ma = -1e3*i(vfollower)} \
            {print tail_ma} \
            "ac lin 1 $tone $tone" \
            {let gain_re = real(v(rfout)/v(z))} \
            {let gain_im = imag(v(rfout)/v(z))} \
            {let input_re = real(-i(vz)/v(z))} \
            {let input_im = imag(-i(vz)/v(z))} \
            {print gain_re gain_im input_re input_im}]
        set held [aruwa_bench::rerun $session $temp $vdd {ac_z=0 ac_out=1} \
            "ac lin 1 $tone $tone" \
            {let output_re = real(v(rfout))} \
            {let output_im = imag(v(rfout))} \
            {print output_re output_im}]

        dict lappend result tail_ma [dict get [aruwa_bench::values $driven tail_ma] tail_ma]
        dict lappend result gain [complex_at $driven gain]
        dict lappend result fit [model_fit::follower $tone [complex_at $driven gain] \
            [complex_at $driven input] [complex_at $held output]]
    }
    return $result
}

# gains of vectors at the small and the large drive, each as a list of
# {small large} in the order of the vectors
proc model::tone_gains {session temp vdd parameters drive vectors name} {
    variable tone
    variable tone_run
    variable small_ratio
    variable tone_window
    lassign $tone_window start stop
    set gains [lrepeat [llength $vectors] {}]
    foreach amplitude [list [expr {$drive * $small_ratio}] $drive] {
        aruwa_bench::rerun $session $temp $vdd [list {*}$parameters tone=$amplitude] "save [join $vectors]" $tone_run
        set data [aruwa_bench::record $session $vectors $name]
        aruwa_ngspice::send $session {save all}
        set index 0
        foreach vector $vectors {
            set fundamental [aruwa_measure::tone [dict get $data time] [dict get $data $vector] $tone $start $stop]
            lset gains $index [list {*}[lindex $gains $index] [expr {[dict get $fundamental magnitude] / $amplitude}]]
            incr index
        }
    }
    return $gains
}

proc model::ratio {gains} {
    lassign $gains small large
    return [expr {$large / $small - 1.0}]
}

# noise referred to the source at 6 GHz, as a density in V/sqrt(Hz); a
# noise analysis of one point leaves its density as the current plot
proc model::input_noise {session temp vdd parameters} {
    variable tone
    set lines [aruwa_bench::rerun $session $temp $vdd $parameters "noise v(p2) vsource lin 1 $tone $tone" \
        {let input_noise = inoise_spectrum} {print input_noise}]
    return [dict get [aruwa_bench::values $lines input_noise] input_noise]
}

proc model::noise_figure {density} {
    variable source_ohm
    set reference [expr {4.0 * 1.380649e-23 * 290.0 * $source_ohm}]
    return [expr {10.0 * log10(1.0 + $density * $density / $reference)}]
}

# the follower's compression, driven at z as the stage drives it at the
# large tone
proc model::follower_compression {session drive temp vdd} {
    variable compression_codes
    set ratios {}
    foreach code $compression_codes {
        aruwa_ngspice::select $session $code
        lappend ratios [ratio [lindex [tone_gains $session $temp $vdd {ac_z=1 ac_out=0} $drive v(rfout) \
            follower_tone] 0]]
    }
    return $ratios
}

# the output's lines around the two tones into 50 ohm, up to the
# seventh order's, for the datasheet
proc model::write_lines {times values} {
    lassign $aruwa_bench::two_tone_window start stop
    set frequencies {}
    for {set line 0} {$line < 8} {incr line} {
        lappend frequencies [expr {5.65e9 + 1e8 * $line}]
    }
    set amplitudes [aruwa_measure::tones $times $values $frequencies $start $stop]
    aruwa_bench::write_curve model_two_tone {frequency_hz output_dbm} [lmap frequency $frequencies amplitude $amplitudes {
        list $frequency [aruwa_measure::dbm $amplitude 50.0]
    }]
}

# parameters of the model at one set of conditions from the two blocks
proc model::parameters {stage follower} {
    variable tone
    set codes $aruwa_bench::all_codes
    set base [model_fit::dac_base $codes [dict get $follower tail_ma]]

    set parameters [dict create dac_base $base]
    foreach {name law} {gm gm go go} {
        set values [lmap fit [dict get $follower fit] {dict get $fit $name}]
        set fitted [model_fit::law $base $codes $values]
        dict set parameters ${law}8 [dict get $fitted at8]
        dict set parameters ${law}_exp [dict get $fitted exponent]
    }
    foreach name {cgs cgd co} {
        set values [lmap fit [dict get $follower fit] {dict get $fit $name}]
        dict set parameters $name [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    set input [model_fit::input_admittance [dict get $stage frequencies] [dict get $stage admittance] $tone]
    set parameters [dict merge $parameters $input]

    set magnitudes [lmap fold [dict get $stage fold] {complex::abs $fold}]
    set parameters [dict merge $parameters [model_fit::fold [dict get $stage frequencies] $magnitudes $tone]]
    dict set parameters rs $model_fit::state_ohm

    # z less the model's own follower at code 8, the code of the stage's deck
    set index [lsearch -real -exact [dict get $stage frequencies] $tone]
    set zz [lindex [dict get $stage zz] $index]
    set response [model_fit::follower_response $tone [dict get $parameters gm8] [dict get $parameters go8] \
        [dict get $parameters cgs] [dict get $parameters cgd] [dict get $parameters co]]
    set own [complex::sub [complex::div {1.0 0.0} $zz] [dict get $response input]]
    dict set parameters gz [lindex $own 0]
    dict set parameters cz [expr {[lindex $own 1] / [model_fit::omega $tone]}]
    return $parameters
}

# the model in the fixture in place of the macro; in_noise, k3 and gm3_8
# are parameters of the deck, as model_in_noise and so on, for alterparam
proc model::model_deck {name parameters ports} {
    set card ".model aruwa_model aruwa_lna"
    set deck_parameters {}
    dict for {key value} $parameters {
        if {$key in {in_noise k3 gm3_8}} {
            append card " $key={model_$key}"
            lappend deck_parameters [format "model_%s=%.9g" $key $value]
        } else {
            append card [format " %s=%.9g" $key $value]
        }
    }
    set path [file join [aruwa_bench::corner DIR] $name.cir]
    set channel [open $path w]
    puts $channel "aruwa $name bench"
    puts $channel ".include [aruwa_bench::corner HEADER]"
    puts $channel ".include [file join $aruwa_bench::root spice surroundings.spice]"
    if {[llength $deck_parameters] > 0} {
        puts $channel ".param [join $deck_parameters]"
    }
    puts $channel ".subckt aruwa rfin rfout trim3 trim2 trim1 trim0 vdd vss"
    puts $channel "naruwa rfin rfout trim3 trim2 trim1 trim0 vdd vss aruwa_model"
    puts $channel $card
    puts $channel ".ends aruwa"
    puts $channel ".include [file join $aruwa_bench::root benches fixture.spice]"
    puts $channel $ports
    puts $channel ".end"
    close $channel
    return $path
}

# S21 at 6 GHz at every code, at the corner's own temperature
proc model::gains {session} {
    return [lmap reading [aruwa_bench::read_codes $session $aruwa_bench::all_codes gain6_db \
        $aruwa_bench::gain6_here] {lindex $reading 1}]
}

# S21 at the band's edges and the largest S11 in it, at the session's code
proc model::band {session temp vdd} {
    set names {s21_3g1_db s21_8g_db s11_max_db}
    set lines [aruwa_bench::rerun $session $temp $vdd {} {sp lin 50 3.1e9 8e9} {let s21 = db(S_2_1)} \
        {let s11 = db(S_1_1)} {let s21_3g1_db = s21[0]} {let s21_8g_db = s21[49]} {let s11_max_db = vecmax(s11)} \
        "print [join $names]"]
    return [aruwa_bench::values $lines $names]
}

# the time of each step in the log, since the steps differ by corner
proc model::stamp {what} {
    puts "[clock format [clock seconds] -format %T] $what"
}

aruwa_bench::run {
    model::stamp start
    set temp [aruwa_bench::corner TEMP]
    set vdd [aruwa_bench::corner VDD]
    set seed [aruwa_bench::seed]
    set same [expr {$temp == 27 && $vdd == 1.2}]

    # blocks at the search's conditions and at the corner's own
    set stage_session [aruwa_ngspice::start [model::stage_deck] -seed $seed -measure {echo unused}]
    set follower_session [aruwa_ngspice::start [model::follower_deck] -seed $seed -measure {echo unused}]
    foreach {label block_temp block_vdd} [list search 27 1.2 corner $temp $vdd] {
        if {$label eq "corner" && $same} {
            set stage(corner) $stage(search)
            set follower(corner) $follower(search)
            break
        }
        set stage($label) [model::stage_small_signal $stage_session $block_temp $block_vdd]
        set follower($label) [model::follower_small_signal $follower_session $block_temp $block_vdd]
    }
    foreach label {search corner} {
        set parameters($label) [model::parameters $stage($label) $follower($label)]
    }

    # trim search on the model
    model::stamp {trim search}
    set search_deck [model::model_deck model_search $parameters(search) $aruwa_bench::sparam_ports]
    set model_session [aruwa_ngspice::start $search_deck -seed $seed -measure $aruwa_bench::gain6_sparam]
    aruwa_ngspice::send $model_session {alterparam vdd=1.2}
    set result [aruwa_trim::search [list aruwa_ngspice::reading $model_session] 10.0]
    aruwa_ngspice::stop $model_session
    set code [dict get $result code]

    # cubic terms at the corner's own conditions from single tones
    model::stamp {stage tone}
    set large [aruwa_bench::source_amplitude $model::large_dbm]
    set index [lsearch -real -exact [dict get $stage(corner) frequencies] $model::tone]
    set z_drive [expr {$large * [complex::abs [lindex [dict get $stage(corner) z_per_source] $index]]}]
    set input_current [expr {$large * [complex::abs [lindex [dict get $stage(corner) input_per_source] $index]]}]
    aruwa_ngspice::select $stage_session $code
    lassign [model::tone_gains $stage_session $temp $vdd {ac_source=1 ac_probe=0} $large \
        {v(xdut.xcore.z) v(p2)} stage_tone] stage_gains output_gains
    set stage_ratio [model::ratio $stage_gains]
    set output_ratio [model::ratio $output_gains]
    set fold_share [expr {[model_fit::fold_at $parameters(corner) $model::tone] / [dict get $parameters(corner) h0]}]
    dict set parameters(corner) k3 [aruwa_measure::cubic_from_compression {*}$stage_gains \
        [expr {$input_current * $fold_share}]]
    aruwa_bench::figure stage_compression_db [aruwa_measure::db [expr {1.0 + $stage_ratio}]]
    aruwa_bench::figure output_compression_db [aruwa_measure::db [expr {1.0 + $output_ratio}]]

    model::stamp {follower tones}
    set ratios [model::follower_compression $follower_session $z_drive $temp $vdd]
    set cubics {}
    foreach ratio $ratios code_here $model::compression_codes {
        set fit [lindex [dict get $follower(corner) fit] $code_here]
        set gain [lindex [dict get $follower(corner) gain] $code_here]
        lappend cubics [model_fit::follower_cubic $model::tone $ratio $z_drive [dict get $fit gm] \
            [dict get $fit cgs] $gain]
    }
    puts "follower compression by code: $ratios"
    puts "follower cubic by code: $cubics"
    set law [model_fit::line_law [dict get $parameters(corner) dac_base] $model::compression_codes $cubics]
    dict set parameters(corner) gm3_8 [dict get $law at8]
    dict set parameters(corner) gm3_slope [dict get $law slope]

    # in the amplifier z's mean reaches g through Cc and the follower
    # expands where the block bench, driven from an ideal source, has it
    # compress, so k3 and gm3_8 are set so that the model's single tone
    # compresses z and p2 as the transistors' does. both are near linear
    # in the two, so three points give the solution, and a fourth run
    # holds the model to it
    model::stamp {model tones}
    set model_deck [model::model_deck model_tone $parameters(corner) $model::sources]
    set model_session [aruwa_ngspice::start $model_deck -seed $seed -measure {echo unused}]
    aruwa_ngspice::select $model_session $code
    set vectors [list n.xdut.naruwa#z v(p2)]
    set first_k3 [dict get $parameters(corner) k3]
    set first_gm3 [dict get $parameters(corner) gm3_8]
    set points {}
    foreach {k3 gm3} [list $first_k3 $first_gm3 0 $first_gm3 $first_k3 0] {
        set gains [model::tone_gains $model_session $temp $vdd [list model_k3=$k3 model_gm3_8=$gm3] $large \
            $vectors model_tone]
        lappend points [list $k3 $gm3 [model::ratio [lindex $gains 0]] [model::ratio [lindex $gains 1]]]
    }
    lassign [model_fit::two_terms $points $stage_ratio $output_ratio] k3 gm3
    dict set parameters(corner) k3 $k3
    dict set parameters(corner) gm3_8 $gm3
    set gains [model::tone_gains $model_session $temp $vdd [list model_k3=$k3 model_gm3_8=$gm3] $large \
        $vectors model_tone]
    aruwa_ngspice::stop $model_session
    foreach name {stage output} gain $gains {
        set ratio [model::ratio $gain]
        set wanted [set ${name}_ratio]
        aruwa_bench::figure model_${name}_compression_db [aruwa_measure::db [expr {1.0 + $ratio}]]
        if {abs($ratio - $wanted) > $model::compression_tolerance * abs($wanted)} {
            error [format "the model compresses the %s by %.4f dB, the transistors by %.4f dB" $name \
                [aruwa_measure::db [expr {1.0 + $ratio}]] [aruwa_measure::db [expr {1.0 + $wanted}]]]
        }
    }

    # input noise of the transistors at the trimmed code
    model::stamp {noise}
    aruwa_ngspice::select $stage_session $code
    set transistor_noise [model::input_noise $stage_session $temp $vdd {ac_source=1 ac_probe=0}]

    # the model's input noise from its density with the source off and at
    # a unit density, because the bond wire's resistor adds its own
    set unit 1e-11
    dict set parameters(corner) in_noise 0
    set model_deck [model::model_deck model_noise $parameters(corner) $aruwa_bench::two_tone_ports]
    set model_session [aruwa_ngspice::start $model_deck -seed $seed -measure {echo unused}]
    aruwa_ngspice::select $model_session $code
    set quiet [model::input_noise $model_session $temp $vdd {model_in_noise=0}]
    set noisy [model::input_noise $model_session $temp $vdd "model_in_noise=$unit"]
    set excess [expr {$transistor_noise ** 2 - $quiet ** 2}]
    if {$excess <= 0 || $noisy <= $quiet} {
        error "the model cannot carry the input noise: transistors $transistor_noise, model $quiet and $noisy V/sqrt(Hz)"
    }
    dict set parameters(corner) in_noise [expr {$unit * sqrt($excess / ($noisy ** 2 - $quiet ** 2))}]

    foreach name [lsort [dict keys $parameters(corner)]] {
        aruwa_bench::figure param_$name [dict get $parameters(corner) $name]
    }
    aruwa_bench::figure code [dict get $result code]
    aruwa_bench::figure nf6_transistors_db [model::noise_figure $transistor_noise]

    # noise figure and two tones on the model, in the noise deck's session
    model::stamp {two tones}
    aruwa_bench::figure nf6_model_db [model::noise_figure [model::input_noise $model_session $temp $vdd \
        "model_in_noise=[dict get $parameters(corner) in_noise]"]]
    lassign [aruwa_bench::two_tone $model_session $temp $vdd two_tone] times values trimmed
    model::write_lines $times $values
    aruwa_ngspice::select $model_session 0
    lassign [aruwa_bench::two_tone $model_session $temp $vdd two_tone] - - lowest
    aruwa_ngspice::stop $model_session
    aruwa_bench::figure iip3_dbm [dict get $trimmed iip3_dbm]
    aruwa_bench::figure iip3_code0_dbm [dict get $lowest iip3_dbm]

    # model against transistors at the corner's own conditions
    model::stamp {gains of the model}
    set model_deck [model::model_deck model_corner $parameters(corner) $aruwa_bench::sparam_ports]
    set model_session [aruwa_ngspice::start $model_deck -seed $seed -measure {echo unused}]
    set model_gains [model::gains $model_session]
    aruwa_ngspice::select $model_session $code
    set model_band [model::band $model_session $temp $vdd]
    aruwa_ngspice::stop $model_session

    model::stamp {gains of the transistors}
    set transistor_deck [aruwa_bench::write_deck model_transistors $aruwa_bench::sparam_ports]
    set transistor_session [aruwa_ngspice::start $transistor_deck -seed $seed -measure {echo unused}]
    set transistor_gains [model::gains $transistor_session]
    aruwa_ngspice::select $transistor_session $code
    set transistor_band [model::band $transistor_session $temp $vdd]
    aruwa_ngspice::stop $transistor_session
    foreach {source band} [list model $model_band transistors $transistor_band] {
        dict for {name value} $band {
            aruwa_bench::figure ${source}_$name $value
        }
    }

    foreach code_here $aruwa_bench::all_codes model_gain $model_gains transistor_gain $transistor_gains {
        puts [format "code %2d: model %.3f dB, transistors %.3f dB" $code_here $model_gain $transistor_gain]
    }
    set worst [model_fit::worst_error $aruwa_bench::all_codes $model_gains $transistor_gains]
    aruwa_bench::figure gain6_error_db [dict get $worst error]
    aruwa_bench::figure gain6_error_code [dict get $worst code]

    aruwa_ngspice::stop $stage_session
    aruwa_ngspice::stop $follower_session
}
