source [file join [file dirname [info script]] aruwa_bench.tcl]

# the drawn DAC with the bias from its schematic, rfout held at the low
# end of its range; x of the bias feeds only the vg2 replica, so it is
# tied to vdd
set circuit {
xdac rfout iref trim3 trim2 trim1 trim0 vdd 0 aruwa_dac
xbias vdd vg1 vg2 iref vdd 0 aruwa_bias
vrfout rfout 0 dc 0.2
}

aruwa_bench::run {
    set deck [aruwa_bench::block_deck dac {aruwa_bias} $circuit]
    set session [aruwa_ngspice::start $deck -seed [aruwa_bench::seed] -measure {echo unused}]

    # currents at the end of a settled transient from zero, because an
    # operating point can leave the reference off
    set currents [aruwa_bench::read_codes $session $aruwa_bench::all_codes dac_ua {
        {save vrfout#branch}
        {tran 10n 5u uic}
        {meas tran sink avg vrfout#branch from=4u to=5u}
        {let dac_ua = -1e6*sink}
        {print dac_ua}
    }]
    aruwa_ngspice::stop $session

    set steps [aruwa_bench::code_figures $currents current ua]
    aruwa_bench::figure min_step_ua [dict get $steps least]
    aruwa_bench::figure max_step_lsb [aruwa_bench::in_lsb [dict get $steps largest] $steps]
    puts "largest step: code [dict get $steps largest_code] to [expr {[dict get $steps largest_code] + 1}]"
}
