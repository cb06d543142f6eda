source [file join [file dirname [info script]] frames.tcl]

namespace eval swpt {}

proc swpt::figures {waves vdd} {
    set flip [measure::cross [dict get $waves time] [dict get $waves lg] [expr {$vdd / 2}] rise 400e-9]
    dict create q_sw_fc [expr {1e15 * [frames::integral $waves charge 0 $flip]}]
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] swpt.txt] {lg charge}]
        frames::report [swpt::figures $waves [frames::supply]]
    }
}
