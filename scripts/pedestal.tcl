source [file join [file dirname [info script]] frames.tcl]

namespace eval pedestal {
    variable floor_v 1e-6
}

# frames 1 and 4 unforced, 2 and 3 forced; steps against the mean unforced level
proc pedestal::steps {waves col gcol vdd} {
    foreach frame {1 4} {
        lappend unforced [frames::read $waves $col $frame]
    }
    set reference [expr {([lindex $unforced 0] + [lindex $unforced 1]) / 2}]
    set steps {}
    foreach frame {2 3} {
        if {![frames::bit $waves $gcol $frame $vdd]} {
            error "forced frame $frame of $col was read in high gain"
        }
        lappend steps [expr {[frames::read $waves $col $frame] - $reference}]
    }
    return $steps
}

proc pedestal::figures {waves vdd} {
    variable floor_v
    set running [steps $waves col gcol $vdd]
    set disabled [steps $waves col_disabled gcol_disabled $vdd]
    foreach on $running off $disabled {
        lappend ratios [expr {20 * log10(abs($off) / max(abs($on), $floor_v))}]
    }
    dict create suppression_db [measure::worst $ratios min] \
        step_mv [expr {1e3 * [measure::worst [lmap step $running {expr {abs($step)}}]]}] \
        step_disabled_mv [expr {1e3 * [measure::worst [lmap step $disabled {expr {abs($step)}}] min]}]
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] pedestal.txt] {col gcol col_disabled gcol_disabled}]
        frames::report [pedestal::figures $waves [frames::supply]]
    }
}
