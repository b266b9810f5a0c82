source [file join [file dirname [info script]] aruwa_bench.tcl]

# two tones into the extracted transistors at the trimmed code, as the
# model bench runs them on the model

# the transistors' bias moves for about 50 ns after the tones start, so the
# record runs to 100 ns and is read over its last two beats
set aruwa_bench::two_tone_run {tran 2p 100n 0 2p}
set aruwa_bench::two_tone_window {60e-9 100e-9}

aruwa_bench::run {
    set deck [aruwa_bench::write_deck two_tone $aruwa_bench::two_tone_ports]
    lassign [aruwa_bench::trimmed_session $deck ac] session result
    lassign [aruwa_bench::two_tone $session [aruwa_bench::corner TEMP] [aruwa_bench::corner VDD] two_tone] \
        times values figures
    aruwa_ngspice::stop $session

    aruwa_bench::figure code [dict get $result code]
    foreach name {iip3_dbm iip3_low_dbm iip3_high_dbm} {
        aruwa_bench::figure $name [dict get $figures $name]
    }
}
