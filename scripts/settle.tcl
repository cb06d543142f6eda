source [file join [file dirname [info script]] frames.tcl]

namespace eval settle {
    variable cases {1 large 2 back 3 high_gain}
    variable recovery {2 back}
    variable sh_close 150e-9
    variable clamp_open 389e-9
    variable arrival 410e-9
    variable sh_open 799e-9
}

# B within 0.5% of each transient: the signal from its arrival until SH opens, and the
# return of B from the last frame's value from SH closing until the clamp opens
proc settle::figures {waves} {
    variable cases
    variable recovery
    variable sh_close
    variable clamp_open
    variable arrival
    variable sh_open
    set figures [dict create]
    set times {}
    foreach {frame name} $cases {
        set t [frames::start $frame]
        set time [measure::settle_time [dict get $waves time] [dict get $waves b] \
            [expr {$t + $arrival}] [expr {$t + $sh_open}] 0.005]
        dict set figures ${name}_ns [expr {1e9 * $time}]
        lappend times $time
    }
    foreach {frame name} $recovery {
        set t [frames::start $frame]
        set time [measure::settle_time [dict get $waves time] [dict get $waves b] \
            [expr {$t + $sh_close}] [expr {$t + $clamp_open}] 0.005]
        dict set figures ${name}_recovery_ns [expr {1e9 * $time}]
        lappend times $time
    }
    dict set figures time_ns [expr {1e9 * [measure::worst $times]}]
    return $figures
}

if {[info script] eq $::argv0} {
    set waves [frames::load [file join [frames::run_folder] settle.txt] {b charge}]
    frames::report [settle::figures $waves]
}
