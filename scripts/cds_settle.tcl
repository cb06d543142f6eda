source [file join [file dirname [info script]] frames.tcl]

namespace eval cds_settle {
    # frame, transient and name; a recovery is measured only after a frame with a step
    variable cases {
        1 signal large
        2 recovery large_back
        2 signal small
        3 recovery small_back
        3 signal full_scale
        4 recovery full_scale_back
        4 signal small_after_full_scale
    }
    # ends just before the clamp and SH open
    variable windows {recovery {150e-9 389e-9} signal {410e-9 799e-9}}
}

# time from SH closing, or from the step, until B stays within 0.5% of that transient's swing
proc cds_settle::figures {waves} {
    variable cases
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

if {[info script] eq $::argv0} {
    set waves [frames::load [file join [frames::run_folder] cds_settle.txt] {b}]
    frames::report [cds_settle::figures $waves]
}
