source [file join [file dirname [info script]] aruwa_bench.tcl]

proc supply_ma {session} {
    set lines [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner {*}$aruwa_bench::idle_measure]]
    return [dict get [aruwa_bench::values $lines idd_ma] idd_ma]
}

aruwa_bench::run {
    set deck [aruwa_bench::write_deck supply $aruwa_bench::sparam_ports]
    lassign [aruwa_bench::trimmed_session $deck] session result

    set trimmed [supply_ma $session]
    aruwa_ngspice::select $session 15
    set highest [supply_ma $session]
    aruwa_ngspice::stop $session

    aruwa_bench::figure code [dict get $result code]
    aruwa_bench::figure idd_ma $trimmed
    aruwa_bench::figure idd_code15_ma $highest
}
