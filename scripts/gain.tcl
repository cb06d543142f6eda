source [file join [file dirname [info script]] frames.tcl]

namespace eval gain {}

# frame 1 is the empty reference, frames 2 to 6 carry 0.2 to 1.0 fC
proc gain::figures {waves vdd} {
    foreach frame {1 2 3 4 5 6} {
        set t [frames::start $frame]
        if {[frames::bit $waves gcol $frame $vdd]} {
            error "frame $frame set the gain bit, so a high-gain frame was read in low gain"
        }
        lappend charges [expr {1e15 * [frames::integral $waves charge $t [expr {$t + 1e-6}]]}]
        lappend levels [expr {1e3 * [frames::read $waves col $frame]}]
    }
    set empty [lindex $levels 0]
    foreach level $levels { lappend steps [expr {$level - $empty}] }
    dict create hg_mv_fc [measure::slope_gain $charges $steps]
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] gain.txt] {col gcol charge}]
        frames::report [gain::figures $waves [frames::supply]]
    }
}
