source [file join [file dirname [info script]] aruwa_bench.tcl]

# recorded variants outside the rows: a single 1 nH bond wire, and the
# fold without its band-pass section (Le shorted, Ce removed)
set variant [lindex $argv 0]

aruwa_bench::run {
    set ports $aruwa_bench::sparam_ports
    set edits {}
    switch -- $variant {
        "" {}
        single_wire {
            append ports "\n.param wire_l=1n wire_r=0.2\n"
        }
        without_le {
            set edits {
                netlist {{^XCe .*$} {}}
                aruwa {{^xle x y coil .*$} {vle_short x y 0}}
            }
        }
        default {
            error "unknown variant '$variant'"
        }
    }
    set deck [aruwa_bench::write_deck sparam $ports $edits]
    lassign [aruwa_bench::trimmed_session $deck] session result

    set lines [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner {*}$aruwa_bench::band_measure]]

    # band curves for the datasheet
    aruwa_ngspice::send $session {let s21_db = s21} {let s11_db = s11} \
        {*}[aruwa_bench::curve_commands sparam_band {s21_db s11_db}]

    # the gain must still rise with code up to the trimmed one at the
    # corner's own temperature and supply
    set codes [lrange $aruwa_bench::all_codes 0 [expr {max(1, [dict get $result code])}]]
    set gains [aruwa_bench::read_codes $session $codes gain6_db $aruwa_bench::gain6_here]
    aruwa_ngspice::stop $session

    set values [aruwa_bench::values $lines $aruwa_bench::band_figures]
    aruwa_bench::figure code [dict get $result code]
    dict for {name value} $values {
        aruwa_bench::figure $name $value
    }
    aruwa_bench::figure gain_rise_db [dict get [aruwa_bench::steps $gains] least]
}
