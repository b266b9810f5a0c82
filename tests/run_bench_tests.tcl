set tests [file dirname [file normalize [info script]]]
source [file join $tests testlib.tcl]
set root [file dirname $tests]
set cases [file join $tests cases]
set scratch [scratch_folder aruwa_bench_tests]
set env(SIGNOFF_TEMP) 27

check "bench library loads" {
    source [file join $root benches aruwa_bench.tcl]
    source [file join $root benches noise_measure.tcl]
    source [file join $root benches headroom_measure.tcl]
}

# noise plots typed in: at 3.1 GHz F - 1 is 1 with a gain of 1, at 8 GHz
# F - 1 is 3 with a gain of 2, of which M1 gives 2 and Lc's loss 1
set noise_names {
    frequency
    inoise_spectrum
    onoise_n.xdut.xcore.xstage.xm1.nsg13_lv_nmos
    onoise_n.xdut.xcore.xstage.xm1.nsg13_lv_nmos_idid
    onoise_r.xdut.xlc.rcoil
    onoise_r.xdut.xlc.rcoil_thermal
    onoise_spectrum
}
set noise_low {3.1e9 8.9486112e-10 6.3276236e-10 6.3276236e-10 6.3276236e-10 6.3276236e-10 8.9486112e-10}
set noise_high {8e9 1.5499449e-09 2.5310495e-09 2.5310495e-09 1.7897222e-09 1.7897222e-09 3.0998898e-09}

proc noise_raw {name points {drop {}} {replace {}}} {
    set keep {}
    set names {}
    foreach vector $::noise_names {
        lappend keep [expr {$vector ni $drop}]
        if {$vector ni $drop} {
            lappend names $vector
        }
    }
    set text "Title: noise case\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach vector $names {
        append text "\t$index\t$vector\tvoltage-density\n"
        incr index
    }
    append text "Values:\n"
    set index 0
    foreach point $points {
        append text " $index"
        foreach value $point kept $keep {
            if {$kept} {
                append text "\t[string map $replace $value]\n"
            }
        }
        append text "\n"
        incr index
    }
    set path [file join $::scratch $name.raw]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc expect_noise {figures} {
    expect {[near [dict get $figures nf_max_db] 6.0206 1e-3]} "nf_max_db [dict get $figures nf_max_db], wanted 6.0206"
    expect {[near [dict get $figures nf_max_ghz] 8.0 1e-6]} "nf_max_ghz [dict get $figures nf_max_ghz], wanted 8"
    expect {[near [dict get $figures noise_total] 3.0 1e-4]} "noise_total [dict get $figures noise_total], wanted 3"
    set parts [dict get $figures parts]
    expect {[near [dict get $parts m1] 2.0 1e-4]} "m1 share [dict get $parts m1], wanted 2"
    expect {[near [dict get $parts coil_lc] 1.0 1e-4]} "coil_lc share [dict get $parts coil_lc], wanted 1"
    expect {[dict get $parts rl] == 0} "rl share [dict get $parts rl], wanted 0"
}

check "noise worst frequency, ascending points" {
    expect_noise [noise::figures [noise::read_raw [noise_raw ascending [list $noise_low $noise_high]]]]
}

check "noise worst frequency, descending points" {
    expect_noise [noise::figures [noise::read_raw [noise_raw descending [list $noise_high $noise_low]]]]
}

check "noise figure curve, points in either order" {
    foreach points [list [list $noise_low $noise_high] [list $noise_high $noise_low]] {
        set rows [noise::nf_curve [noise::read_raw [noise_raw curve $points]]]
        expect {[llength $rows] == 2} "[llength $rows] rows, wanted 2"
        foreach row $rows {
            lassign $row frequency nf
            set wanted [expr {$frequency < 5e9 ? 3.0103 : 6.0206}]
            expect {[near $nf $wanted 1e-3]} "NF $nf dB at $frequency Hz, wanted $wanted"
        }
    }
}

check "noise figure curve without input noise fails" {
    set path [noise_raw curve_missing [list $noise_low $noise_high] inoise_spectrum]
    expect {[catch {noise::nf_curve [noise::read_raw $path]} message]} "a curve from a plot without inoise"
    expect {[string match "*inoise_spectrum*" $message]} "failed for another reason: $message"
}

check "noise groups of an extracted stage by their nets" {
    noise::learn_stage {
.subckt aruwa_stage rfin x y z vg1 vg2 vss
X0 rfin vg1 x vss sg13_lv_nmos w=2u l=0.13u
X1 x vg1 rfin vss
+ sg13_lv_nmos w=2u l=0.13u
X2 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
X3 y vg2 z y sg13_lv_pmos w=2u l=0.13u
X4 z vss vss rppd w=2u l=4.75u
.ends
.subckt other a x rfin
X5 rfin vg1 x vss sg13_lv_nmos w=2u l=0.13u
.ends
}
    set names {}
    foreach device {x0 x1 x2 x3 x4} {
        lappend names [noise::group_of "onoise_n.xdut.xcore.xstage.$device.nsg13_lv_nmos"]
    }
    noise::learn_stage ""
    expect {$names eq {m1 m1 other m2 rl}} "groups $names"
    expect {[noise::group_of onoise_n.xdut.xcore.xstage.xm1.nsg13_lv_nmos] eq "m1"} "schematic M1 after an empty netlist"
}

check "noise without input noise fails" {
    set path [noise_raw missing [list $noise_low $noise_high] inoise_spectrum]
    expect {[catch {noise::figures [noise::read_raw $path]} message]} "figures from a plot without inoise"
    expect {[string match "*inoise_spectrum*" $message]} "failed for another reason: $message"
}

check "noise with a garbled value fails" {
    set path [noise_raw garbled [list $noise_low $noise_high] {} {1.7897222e-09 1.789x7e-09}]
    expect {[catch {noise::read_raw $path} message]} "read a garbled value"
    expect {[string match "*not a number*" $message]} "failed for another reason: $message"
}

check "noise with a cut-off file fails" {
    set path [noise_raw cut [list $noise_low $noise_high]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-40]
    close $channel
    expect {[catch {noise::read_raw $path} message]} "read a cut-off file"
    expect {[string match "*expected*" $message]} "failed for another reason: $message"
}

proc least_step {gains} {
    set readings {}
    foreach gain $gains {
        lappend readings [list [llength $readings] $gain]
    }
    return [dict get [aruwa_bench::steps $readings] least]
}

check "least rise over codes, the fall at either end" {
    expect {[near [least_step {8.0 8.3 8.5 8.6}] 0.1 1e-9]} "rising curve"
    expect {[near [least_step {8.0 7.9 8.2 8.4}] -0.1 1e-9]} "fall at the low end"
    expect {[near [least_step {8.0 8.2 8.4 8.3}] -0.1 1e-9]} "fall at the high end"
}

check "least rise of one gain or a garbled one fails" {
    expect {[catch {least_step {8.0}}]} "one gain gave a rise"
    expect {[catch {least_step {8.0 x 8.2}}]} "a garbled gain gave a rise"
}

# steps between codes: currents of a DAC whose step from code 2 to 3 is
# the least and from code 1 to 2 the largest
set dac_currents {{0 100.0} {1 110.0} {2 125.0} {3 126.0} {4 140.0}}

check "code steps of a known DAC" {
    set steps [aruwa_bench::steps $dac_currents]
    expect {[near [dict get $steps least] 1.0 1e-9]} "least [dict get $steps least], wanted 1"
    expect {[dict get $steps least_code] == 2} "least from code [dict get $steps least_code], wanted 2"
    expect {[near [dict get $steps largest] 15.0 1e-9]} "largest [dict get $steps largest], wanted 15"
    expect {[dict get $steps largest_code] == 1} "largest from code [dict get $steps largest_code], wanted 1"
    expect {[near [dict get $steps span] 40.0 1e-9]} "span [dict get $steps span], wanted 40"
    expect {[near [aruwa_bench::in_lsb 15.0 $steps] 1.5 1e-9]} "largest [aruwa_bench::in_lsb 15.0 $steps] LSB, wanted 1.5"
}

check "code steps, codes in either order" {
    set falling {{0 -6.0} {1 -5.8} {2 -5.9} {3 -5.7}}
    foreach readings [list $falling [lreverse $falling] [lreverse $dac_currents]] \
            least {-0.1 -0.1 1.0} code {1 1 2} {
        set steps [aruwa_bench::steps $readings]
        expect {[near [dict get $steps least] $least 1e-9]} "least [dict get $steps least] from $readings, wanted $least"
        expect {[dict get $steps least_code] == $code} "least from code [dict get $steps least_code] of $readings, wanted $code"
    }
    set steps [aruwa_bench::steps [lreverse $falling]]
    expect {[near [dict get $steps span] 0.3 1e-9]} "span [dict get $steps span] of reversed readings, wanted 0.3"
}

check "code steps of a missing, repeated or garbled code fail" {
    expect {[catch {aruwa_bench::steps {{0 1.0}}}]} "one code gave a step"
    expect {[catch {aruwa_bench::steps {{0 1.0} {2 1.2} {3 1.3}}} message]} "a missing code gave steps"
    expect {[string match "*run of codes*" $message]} "failed for another reason: $message"
    expect {[catch {aruwa_bench::steps {{0 1.0} {1 1.2} {1 1.2}}}]} "a repeated code gave steps"
    expect {[catch {aruwa_bench::steps {{0 1.0} {1 nan} {2 1.3}}} message]} "nan was taken as a value"
    expect {[string match "*not a number*" $message]} "failed for another reason: $message"
    expect {[catch {aruwa_bench::steps {{0 1.0} {one 1.2}}}]} "a garbled code gave steps"
    expect {[catch {aruwa_bench::steps {{0 1.0} {1}}}]} "a reading without a value gave steps"
}

check "a step in LSB over no span fails" {
    set steps [aruwa_bench::steps {{0 5.0} {1 5.5} {2 5.0}}]
    expect {[catch {aruwa_bench::in_lsb 0.5 $steps} message]} "a flat span gave an LSB"
    expect {[string match "*no LSB*" $message]} "failed for another reason: $message"
}

check "a missing schematic netlist fails" {
    expect {[catch {aruwa_bench::schematics {aruwa_nocell}} message]} "a missing netlist was taken"
    expect {[string match "*missing*" $message]} "failed for another reason: $message"
}

check "printed values: a missing one fails" {
    expect {[catch {aruwa_bench::values {{a = 1}} {a b}} message]} "b was taken as printed"
    expect {[string match "*no value for b*" $message]} "failed for another reason: $message"
}

check "printed values: a garbled one fails" {
    expect {[catch {aruwa_bench::values {{a = nan}} {a}} message]} "nan was taken as a number"
}

# headroom: a core of two cells, one with a switch, a dummy and a
# continued line, the other with a start-up device, a device of the cold
# boost and a resistor
set headroom_core {
.subckt aruwa_core a b vdd vss
xone a b vdd vss cell_one
xbias b vdd vss aruwa_bias
cw a vss 1f
.ends aruwa_core
}
set headroom_cells {
.subckt cell_one a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 b trim2_b vss vss sg13_lv_nmos w=1u l=0.13u
XM3 vss a vss vss sg13_lv_nmos w=1u l=0.13u
XM4 a b vdd vdd
+ sg13_lv_pmos w=1u l=0.13u
.ends
.subckt aruwa_bias b vdd vss
XMSU b vdd vss vss sg13_lv_nmos w=1u l=0.13u
XMNT vdd b vss vss sg13_lv_nmos w=1u l=0.18u
XR1 b vss vss rppd w=1u l=1u
.ends
}

check "headroom finds every MOS of the core's cells" {
    set devices [headroom::devices $headroom_cells $headroom_core]
    set paths [lmap device $devices {lindex $device 0}]
    expect {$paths eq {xone.xm1 xone.xm2 xone.xm3 xone.xm4 xbias.xmsu xbias.xmnt}} "devices $paths"
    expect {[headroom::probe [lindex $devices 3]] eq "@n.xdut.xcore.xone.xm4.nsg13_lv_pmos\[vsat\]"} "probe [headroom::probe [lindex $devices 3]]"
}

check "headroom exempts switches, start-up devices, the cold boost and dummies only" {
    set reasons [lmap device [headroom::devices $headroom_cells $headroom_core] {headroom::exemption $device}]
    expect {$reasons eq {{} switch dummy {} start-up {cold boost}}} "exemptions $reasons"
}

check "headroom least margin, values in both orders" {
    expect {[headroom::least {{a 0.12} {b -0.03}}] eq {-0.03 b}} "least [headroom::least {{a 0.12} {b -0.03}}]"
    expect {[headroom::least {{b -0.03} {a 0.12}}] eq {-0.03 b}} "least [headroom::least {{b -0.03} {a 0.12}}]"
}

check "headroom with no margin or a garbled one fails" {
    expect {[catch {headroom::least {}}]} "an empty list gave a margin"
    expect {[catch {headroom::least {{a 0.1} {b nan}}} message]} "nan was taken as a margin"
    expect {[catch {headroom::devices "" $headroom_core}]} "a netlist with no MOS gave devices"
    expect {[catch {headroom::devices $headroom_cells ""}]} "a core with no cells gave devices"
}

# deck measurements: the bench's own control block on a circuit with a known answer
proc control_block {bench} {
    set channel [open [file join $::root benches $bench] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.control$.*?^\.endc$} $text block]} {
        error "no control block in $bench"
    }
    return $block
}

proc run_deck {name circuit bench} {
    set path [file join $::scratch $name.cir]
    set channel [open $path w]
    puts $channel "$name\n$circuit\n[control_block $bench]\n.end"
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure_of {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# t pads whose attenuation depends on trim3: K is 1.25 at 3 dB and 2.125 at 6 dB
proc pad {three_db_when} {
    return "
.param trim0=0 trim1=0 trim2=0 trim3=0
.param through = {trim3 $three_db_when 0.5 ? 0.70710678 : 0.5}
.param series = {50*(1 - through)/(1 + through)}
.param shunt = {100*through/(1 - through*through)}
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
r1 p1 mid {series}
r2 mid 0 {shunt}
r3 mid p2 {series}
v2 p2 0 dc 0 ac 0 portnum 2 z0 50"
}

check "stability picks the least K, 3 dB pad at the upper codes" {
    set figures [run_deck pad_upper [pad >] stability.sp]
    expect {[near [figure_of $figures k_min] 1.25 1e-3]} "k_min [figure_of $figures k_min], wanted 1.25"
    expect {[figure_of $figures k_min_code] == 8} "k_min_code [figure_of $figures k_min_code], wanted 8"
}

check "stability picks the least K, 3 dB pad at the lower codes" {
    set figures [run_deck pad_lower [pad <] stability.sp]
    expect {[near [figure_of $figures k_min] 1.25 1e-3]} "k_min [figure_of $figures k_min], wanted 1.25"
    expect {[figure_of $figures k_min_code] == 0} "k_min_code [figure_of $figures k_min_code], wanted 0"
}

# a bias line that steps by 0.1 V a set time after the ramp, and a coil
# current that shows whether the reference is on
proc settling {fast slow current} {
    return "
.param ramp=10n vdd=1.2
.param delay = {ramp < 1u ? $fast : $slow}
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrfout rfout 0 dc 0.25
.subckt core
vvg1 vg1 0 pwl(0 0.5 {ramp + delay} 0.5 {ramp + delay + 10n} 0.6)
vvg2 vg2 0 dc 0.3
viref iref 0 dc 0.9
.ends
.subckt coil a b
lcoil a b 1n
.ends
.subckt macro
xcore core
xls feed 0 coil
ifeed 0 feed $current
.ends
xdut macro"
}

check "startup takes the slower ramp, fast ramp slower" {
    set figures [run_deck settle_fast [settling 3u 1u 4m] startup.sp]
    expect {[near [figure_of $figures settle_us] 3.0 0.03]} "settle_us [figure_of $figures settle_us], wanted 3"
    expect {[near [figure_of $figures settle_slow_us] 1.0 0.03]} "settle_slow_us [figure_of $figures settle_slow_us], wanted 1"
}

check "startup takes the slower ramp, slow ramp slower" {
    set figures [run_deck settle_slow [settling 1u 3u 4m] startup.sp]
    expect {[near [figure_of $figures settle_us] 3.0 0.03]} "settle_us [figure_of $figures settle_us], wanted 3"
    expect {[near [figure_of $figures settle_fast_us] 1.0 0.03]} "settle_fast_us [figure_of $figures settle_fast_us], wanted 1"
}

check "startup of a reference that stays off fails" {
    set figures [run_deck settle_off [settling 1u 1u 0.5m] startup.sp]
    expect {[figure_of $figures settle_us] >= 20} "settle_us [figure_of $figures settle_us], wanted 20"
}

# a 6 GHz tone of 31.62 mV at the load is 10 dB over -30 dBm from 50 ohm;
# with the bench runs' reltol the 10 pF charge makes the solver follow the
# tone, and 1 fF, below the charge tolerance, leaves the 1 ns step to sample
# zero crossings
proc tone {capacitance} {
    return "
.options reltol=1e-4
vtone tone 0 dc 0 sin(0 31.6227766m 6e9 3u)
rtone tone p2 0.1
ctone p2 0 $capacitance
.subckt coil a b
lcoil a b 1n
.ends
.subckt macro
xls input 0 coil
iinput 0 input 3m
xle fold 0 coil
ifold fold 0 1m
.ends
xdut macro"
}

check "function gain and coil currents of a known tone" {
    set figures [run_deck tone [tone 10p] function.sp]
    expect {[near [figure_of $figures gain6_db] 10.0 0.05]} "gain6_db [figure_of $figures gain6_db], wanted 10"
    expect {[near [figure_of $figures i1_ma] 3.0 1e-3]} "i1_ma [figure_of $figures i1_ma], wanted 3"
    expect {[near [figure_of $figures i2_ma] 1.0 1e-3]} "i2_ma [figure_of $figures i2_ma], wanted 1"
}

check "function prints no gain from an undersampled tone" {
    set figures [run_deck tone_undersampled [tone 1f] function.sp]
    expect {![dict exists $figures gain6_db]} "a gain was printed from [figure_of $figures samples] samples"
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# command bench measurements through an ngspice session
proc session_deck {name circuit} {
    set path [file join $::scratch $name.cir]
    set channel [open $path w]
    puts $channel "$name\n$circuit\n.end"
    close $channel
    return [aruwa_ngspice::start $path -measure {echo unused}]
}

# 2 nH in series between the ports: |S21| falls as 1/sqrt(1 + (wL/100)^2)
check "band limits of a series inductor" {
    set session [session_deck series_l "
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
l1 p1 p2 2n
v2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    set lines [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner {*}$aruwa_bench::band_measure]]
    aruwa_ngspice::stop $session
    set values [aruwa_bench::values $lines $aruwa_bench::band_figures]
    foreach {name wanted} {s21_min_db -3.0334 s11_max_db -2.9874 s21_min_wide_db -4.4316
                           s21_3g1_db -0.6136 s21_6g_db -1.9548 s21_8g_db -3.0334
                           droop_db 1.0786} {
        expect {[near [dict get $values $name] $wanted 2e-3]} "$name [dict get $values $name], wanted $wanted"
    }
}

check "band curves of a series inductor" {
    set env(SIGNOFF_DIR) $scratch
    set session [session_deck series_l_curve "
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
l1 p1 p2 2n
v2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    aruwa_ngspice::send $session {*}[aruwa_bench::at_corner {*}$aruwa_bench::band_measure]
    aruwa_ngspice::send $session {let s21_db = s21} {let s11_db = s11} \
        {*}[aruwa_bench::curve_commands sparam_band {s21_db s11_db}]
    aruwa_ngspice::stop $session

    set lines [split [string trim [read_file [file join $scratch sparam_band.dat]]] "\n"]
    expect {[regexp -all -inline {\S+} [lindex $lines 0]] eq {frequency s21_db s11_db}} "header '[lindex $lines 0]'"
    expect {[llength $lines] == 117} "[llength $lines] lines, wanted 117"
    lassign [regexp -all -inline {\S+} [lindex $lines 76]] frequency s21 s11
    expect {[near $frequency 8e9 1]} "row 76 at $frequency Hz, wanted 8 GHz"
    expect {[near $s21 -3.0334 2e-3]} "S21 $s21 dB at 8 GHz, wanted -3.0334"
}

check "curve file of numbers" {
    set env(SIGNOFF_DIR) $scratch
    set path [aruwa_bench::write_curve known {code gain6_db chosen} {{0 8.5 0} {1 8.75 1}}]
    set text [read_file $path]
    expect {$text eq "code gain6_db chosen\n0 8.5 0\n1 8.75 1\n"} "file reads '$text'"
}

check "curve file of a short row, a garbled value or no rows fails" {
    set env(SIGNOFF_DIR) $scratch
    expect {[catch {aruwa_bench::write_curve short {code gain6_db} {{0 8.5} {1}}} message]} "a short row was written"
    expect {[string match "*does not match*" $message]} "failed for another reason: $message"
    expect {[catch {aruwa_bench::write_curve garbled {code gain6_db} {{0 nan}}} message]} "nan was written"
    expect {[string match "*not a number*" $message]} "failed for another reason: $message"
    expect {[catch {aruwa_bench::write_curve empty {code gain6_db} {}}]} "a curve without rows was written"
}

check "idle current of a 120 ohm load" {
    set session [session_deck load "
vsupply vdd 0 dc 1.2 pwl(0 0 10n 1.2)
rload vdd 0 120"]
    set lines [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner {*}$aruwa_bench::idle_measure]]
    aruwa_ngspice::stop $session
    set current [dict get [aruwa_bench::values $lines idd_ma] idd_ma]
    expect {[near $current 10.0 1e-3]} "idd_ma $current, wanted 10"
}

summary
