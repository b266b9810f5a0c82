set passed 0
set failed 0
set misses {}

proc check {name body} {
    if {[catch {uplevel 1 $body} message]} {
        incr ::failed
        lappend ::misses "$name: $message"
        puts "MISS $name: $message"
    } else {
        incr ::passed
        puts "ok   $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc near {value wanted {slack 1e-4}} {
    return [expr {abs($value - $wanted) <= $slack}]
}

proc scratch_folder {name} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] $name.[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc case_path {name} {
    set path [file join $::cases $name]
    if {![file readable $path]} {
        error "case file $path is missing"
    }
    return $path
}

proc summary {} {
    file delete -force $::scratch
    if {[llength $::misses] > 0} {
        puts ""
        puts "misses:"
        foreach miss $::misses {
            puts "  $miss"
        }
    }
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
