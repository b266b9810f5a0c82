source [file join [file dirname [info script]] aruwa_bench.tcl]
source [file join [file dirname [info script]] noise_measure.tcl]

aruwa_bench::run {
    noise::learn_stage [aruwa_bench::read_text [aruwa_bench::corner NETLIST]]

    set deck [aruwa_bench::write_deck noise $aruwa_bench::noise_ports]
    lassign [aruwa_bench::trimmed_session $deck ac] session result

    set raw [file join [aruwa_bench::corner DIR] noise.raw]
    aruwa_ngspice::send $session {*}[aruwa_bench::at_corner \
        {noise v(p2) vsource lin 50 3.1e9 8e9 1} \
        {setplot previous} \
        {set filetype=ascii} \
        "write $raw"]
    aruwa_ngspice::stop $session

    set data [noise::read_raw $raw]
    set figures [noise::figures $data]
    aruwa_bench::write_curve noise_band {frequency nf_db} [noise::nf_curve $data]

    aruwa_bench::figure code [dict get $result code]
    foreach name {nf_max_db nf_max_ghz noise_total} {
        aruwa_bench::figure $name [dict get $figures $name]
    }
    dict for {group part} [dict get $figures parts] {
        aruwa_bench::figure noise_$group $part
    }
}
