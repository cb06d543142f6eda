source [file join [file dirname [info script]] settle.tcl]

namespace eval cds_settle {
    # frame, transient and name; a return is measured only after a frame with a step
    variable cases {
        1 signal large
        2 recovery large_back
        2 signal small
        3 recovery small_back
        3 signal full_scale
        4 recovery full_scale_back
        4 signal small_after_full_scale
    }
}

proc cds_settle::figures {waves} {
    variable cases
    settle::times $waves $cases
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] cds_settle.txt] {b}]
        frames::report [cds_settle::figures $waves]
    }
}
