source [file join [file dirname [info script]] aruwa_bench.tcl]

# the drawn stage in the whole amplifier, with the follower, the DAC at
# the reset code and the bias from their schematics; a source in the rfin
# pin reads the current that enters the macro past the pad
set sense_rfin {
    {^\.subckt aruwa rfin (.*)$} ".subckt aruwa rfin_pin \\1\nvsense_rfin rfin_pin rfin 0"
}

# names on one line, because a newline inside a command stalls the session
set small_signal_figures {transimpedance_3g1_dbohm transimpedance_6g_dbohm transimpedance_8g_dbohm input_resistance_6g_ohm}

aruwa_bench::run {
    set deck [aruwa_bench::write_deck stage $aruwa_bench::sparam_ports [list aruwa $sense_rfin] \
        {aruwa_buffer aruwa_dac aruwa_bias}]
    set session [aruwa_ngspice::start $deck -seed [aruwa_bench::seed] -measure {echo unused}]

    set band [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner {*}$aruwa_bench::band_measure]]

    # 0.1 GHz grid from 3.1 GHz
    set small_signal [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner \
        {ac lin 50 3.1e9 8e9} \
        {let input = v.xdut.vsense_rfin#branch} \
        {let transimpedance = db(v(xdut.xcore.z)/input)} \
        {let transimpedance_3g1_dbohm = transimpedance[0]} \
        {let transimpedance_6g_dbohm = transimpedance[29]} \
        {let transimpedance_8g_dbohm = transimpedance[49]} \
        {let resistance = real(v(xdut.rfin)/input)} \
        {let input_resistance_6g_ohm = resistance[29]} \
        "print $small_signal_figures"]]

    set idle [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner \
        {tran 10n 5u uic} \
        {meas tran i1 avg l.xdut.xls.lcoil#branch from=4u to=5u} \
        {meas tran i2 avg l.xdut.xle.lcoil#branch from=4u to=5u} \
        {let i1_ma = 1e3*abs(i1)} \
        {let i2_ma = 1e3*abs(i2)} \
        {print i1_ma i2_ma}]]
    aruwa_ngspice::stop $session

    foreach {lines names} [list $band {s11_max_db} $small_signal $small_signal_figures $idle {i1_ma i2_ma}] {
        dict for {name value} [aruwa_bench::values $lines $names] {
            aruwa_bench::figure $name $value
        }
    }
}
