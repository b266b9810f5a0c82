source [file join [file dirname [info script]] aruwa_bench.tcl]

aruwa_bench::run {
    set deck [aruwa_bench::write_deck trim $aruwa_bench::sparam_ports]
    lassign [aruwa_bench::trimmed_session $deck] session result

    set curve [aruwa_trim::curve [list aruwa_ngspice::reading $session]]
    aruwa_ngspice::stop $session
    set figures [aruwa_trim::curve_figures $curve [dict get $result code]]

    set rows {}
    dict for {code gain} $curve {
        lappend rows [list $code $gain [expr {$code == [dict get $result code]}]]
    }
    aruwa_bench::write_curve trim_curve {code gain6_db chosen} $rows

    aruwa_bench::figure code [dict get $result code]
    aruwa_bench::figure gain6_db [dict get $result gain6_db]
    aruwa_bench::figure gain6_untrimmed_db [dict get $result gain6_untrimmed_db]
    dict for {name value} $figures {
        aruwa_bench::figure $name $value
    }
}
