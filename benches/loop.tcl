source [file join [file dirname [info script]] aruwa_bench.tcl]

# the reference's loop is opened at the gate of MNB: a large coil keeps it
# closed at dc and a large capacitor feeds the test voltage in; the loop
# is positive, so it is stable while its gain stays below 0 dB
set break_loop {
    {^(XMNB \S+) ngate } {\1 loop_in }
    {^(\.ends aruwa_bias)$} "lbreak ngate loop_in 1g\ncinject loop_in loop_test 1\nvinject loop_test 0 dc 0 ac 1\n\\1"
}

aruwa_bench::run {
    set deck [aruwa_bench::write_deck loop $aruwa_bench::sparam_ports [list netlist $break_loop]]
    set session [aruwa_ngspice::start $deck -seed [aruwa_bench::seed] -measure {echo unused}]
    set lines [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner \
        {ac dec 20 1e3 1e10} \
        {let loop = v(xdut.xcore.xbias.ngate)/v(xdut.xcore.xbias.loop_in)} \
        {let loop_gain_db = db(loop)} \
        {let loop_gain_max_db = vecmax(loop_gain_db)} \
        {let loop_gain_dc_db = loop_gain_db[0]} \
        {let phase = 180/pi*cph(loop)} \
        {let loop_phase_dc_deg = phase[0]} \
        {print loop_gain_max_db loop_gain_dc_db loop_phase_dc_deg}]]
    aruwa_ngspice::stop $session

    dict for {name value} [aruwa_bench::values $lines {loop_gain_max_db loop_gain_dc_db loop_phase_dc_deg}] {
        aruwa_bench::figure $name $value
    }
}
