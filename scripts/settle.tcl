source [file join [file dirname [info script]] frames.tcl]

namespace eval settle {
    # frame, transient and name
    variable cases {
        1 signal large
        2 signal back
        2 recovery back_recovery
        3 signal high_gain
    }
    # the return of B from SH closing until the clamp opens, the signal until SH opens
    variable windows {recovery {150e-9 389e-9} signal {410e-9 799e-9}}
}

# time until B stays within 0.5% of each transient's swing, and the worst as time_ns
proc settle::times {waves cases} {
    variable windows
    set figures [dict create]
    set times {}
    foreach {frame transient name} $cases {
        lassign [dict get $windows $transient] from to
        set t [frames::start $frame]
        set time [measure::settle_time [dict get $waves time] [dict get $waves b] \
            [expr {$t + $from}] [expr {$t + $to}] 0.005]
        dict set figures ${name}_ns [expr {1e9 * $time}]
        lappend times $time
    }
    dict set figures time_ns [expr {1e9 * [measure::worst $times]}]
    return $figures
}

proc settle::figures {waves} {
    variable cases
    times $waves $cases
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] settle.txt] {b charge}]
        frames::report [settle::figures $waves]
    }
}
