source [file join [file dirname [info script]] frames.tcl]

namespace eval settle {
    variable cases {1 large 2 back 3 high_gain}
}

# time from SH closing (380 ns) until B stays within 0.5% of its step
proc settle::figures {waves} {
    variable cases
    set figures [dict create]
    set times {}
    foreach {frame name} $cases {
        set t [frames::start $frame]
        set time [measure::settle_time [dict get $waves time] [dict get $waves b] \
            [expr {$t + 380e-9}] [expr {$t + 800e-9}] 0.005]
        dict set figures ${name}_ns [expr {1e9 * $time}]
        lappend times $time
    }
    dict set figures time_ns [expr {1e9 * [measure::worst $times]}]
    return $figures
}

if {[info script] eq $::argv0} {
    set waves [frames::load [file join [frames::run_folder] settle.txt] {b charge}]
    frames::report [settle::figures $waves]
}
