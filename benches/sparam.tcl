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

    # 0.1 GHz grid from 0.5 to 12 GHz, so the band edges are points
    set lines [aruwa_ngspice::send $session {*}[aruwa_bench::at_corner \
        {sp lin 116 0.5e9 12e9} \
        {let f = real(frequency)} \
        {let band = (f ge 3.0999e9) and (f le 8.0001e9)} \
        {let wide = (f ge 3.0999e9) and (f le 10.6001e9)} \
        {let s21 = db(S_2_1)} \
        {let s11 = db(S_1_1)} \
        {let s21_min_db = vecmin(s21*band + 1e3*(1 - band))} \
        {let s11_max_db = vecmax(s11*band - 1e3*(1 - band))} \
        {let s21_min_wide_db = vecmin(s21*wide + 1e3*(1 - wide))} \
        {let s21_3g1_db = s21[26]} \
        {let s21_6g_db = s21[55]} \
        {let s21_8g_db = s21[75]} \
        {print s21_min_db s11_max_db s21_min_wide_db s21_3g1_db s21_6g_db s21_8g_db}]]
    aruwa_ngspice::stop $session

    set values [aruwa_bench::values $lines {s21_min_db s11_max_db s21_min_wide_db s21_3g1_db s21_6g_db s21_8g_db}]
    aruwa_bench::figure code [dict get $result code]
    dict for {name value} $values {
        aruwa_bench::figure $name $value
    }
}
