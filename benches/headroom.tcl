source [file join [file dirname [info script]] aruwa_bench.tcl]
source [file join [file dirname [info script]] headroom_measure.tcl]

aruwa_bench::run {
    set core [aruwa_bench::read_text [file join $aruwa_bench::root spice aruwa_core.spice]]
    set held {}
    foreach device [headroom::devices [aruwa_bench::read_text [aruwa_bench::corner NETLIST]] $core] {
        set reason [headroom::exemption $device]
        if {$reason eq ""} {
            lappend held $device
        } else {
            puts "not held, $reason: [lindex $device 0]"
        }
    }

    set deck [aruwa_bench::write_deck headroom $aruwa_bench::sparam_ports]
    set session [aruwa_ngspice::start $deck -seed [aruwa_bench::seed] -measure {echo unused}]
    set save "save [join [lmap device $held {headroom::probe $device}]]"

    # margins at the end of a settled transient from zero
    set least {}
    foreach code {0 8 15} {
        aruwa_ngspice::select $session $code
        # reset drops the save list, so it follows the reset
        set commands [aruwa_bench::at_corner $save {tran 10n 5u uic} {let last = length(time) - 1}]
        foreach device $held {
            lappend commands "let margin = [headroom::probe $device]\[last\]" "echo margin [lindex $device 0] \$&margin"
        }
        set margins {}
        foreach line [aruwa_ngspice::send $session {*}$commands] {
            if {[regexp {^margin (\S+) (\S+)$} $line -> device value]} {
                lappend margins [list $device $value]
            }
        }
        if {[llength $margins] != [llength $held]} {
            error "read [llength $margins] margins at code $code, expected [llength $held]"
        }
        lassign [headroom::least $margins] value device
        aruwa_bench::figure margin_code${code}_mv [expr {1e3 * $value}]
        puts "least margin at code $code: $device"
        lappend least [list "$device at code $code" $value]
    }
    aruwa_ngspice::stop $session

    lassign [headroom::least $least] value device
    puts "least margin: $device"
    aruwa_bench::figure margin_mv [expr {1e3 * $value}]
}
