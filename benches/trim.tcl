source [file join [file dirname [info script]] aruwa_bench.tcl]

aruwa_bench::run {
    set deck [aruwa_bench::write_deck trim $aruwa_bench::sparam_ports]
    lassign [aruwa_bench::trimmed_session $deck] session result

    # codes 0 and 15 for the span, beyond the production readings
    set span [aruwa_trim::span [list aruwa_ngspice::reading $session]]
    aruwa_ngspice::stop $session

    aruwa_bench::figure code [dict get $result code]
    aruwa_bench::figure gain6_db [dict get $result gain6_db]
    aruwa_bench::figure gain6_untrimmed_db [dict get $result gain6_untrimmed_db]
    aruwa_bench::figure span_db $span
}
