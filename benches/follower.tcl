source [file join [file dirname [info script]] aruwa_bench.tcl]

# the drawn follower with the DAC and the bias from their schematics,
# driven at z and loaded by the port and the mixer; x of the bias feeds
# only the vg2 replica, so it is tied to vdd. the well junction on rfout
# comes from aruwa_core, since the extraction leaves it out
set circuit [string map [list @core [file join $aruwa_bench::root spice aruwa_core.spice]] {
.include @core
xwell rfout 0 aruwa_well_rfout
xbuffer z rfout vdd 0 aruwa_buffer
xdac rfout iref trim3 trim2 trim1 trim0 vdd 0 aruwa_dac
xbias vdd vg1 vg2 iref vdd 0 aruwa_bias
vz z 0 dc 0 ac 1
cblock rfout port 1n
rport port 0 50
cmixer rfout 0 100f
}]

aruwa_bench::run {
    set deck [aruwa_bench::block_deck follower {aruwa_dac aruwa_bias} $circuit]
    set session [aruwa_ngspice::start $deck -seed [aruwa_bench::seed] -measure {echo unused}]
    set gains [aruwa_bench::read_codes $session $aruwa_bench::all_codes follower_gain_db {
        {ac lin 1 6e9 6e9}
        {let follower_gain_db = db(v(rfout)/v(z))}
        {print follower_gain_db}
    }]
    aruwa_ngspice::stop $session

    set steps [aruwa_bench::code_figures $gains gain6 db]
    aruwa_bench::figure span_db [dict get $steps span]
    aruwa_bench::figure min_step_db [dict get $steps least]
}
