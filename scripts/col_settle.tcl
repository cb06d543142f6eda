source [file join [file dirname [info script]] frames.tcl]

namespace eval col_settle {
    # frame and name of each case
    variable cases {
        1 top_gain_set
        2 bottom
        3 top
        4 bottom_gain_set
    }
    # SEL rises at 870 ns into the frame and starts to fall at 950 ns
    variable window {870e-9 949e-9}
    variable fraction 0.005
    # SEL must cross half the supply within this of its edge
    variable edge_delay 3e-9
    # COL must keep inside its band for this long before SEL falls, or it has not settled
    variable hold 5e-9
    variable smallest_rise 0.05
}

# time from SEL rising until COL stays within 0.5% of its step, each case and the worst as time_ns
proc col_settle::figures {waves vdd} {
    variable cases
    variable window
    variable fraction
    variable edge_delay
    variable hold
    variable smallest_rise
    lassign $window from to
    set times [dict get $waves time]
    set figures [dict create]
    set worst {}
    foreach {frame name} $cases {
        set t0 [expr {[frames::start $frame] + $from}]
        set t_end [expr {[frames::start $frame] + $to}]

        # SEL at its edge
        set edge [measure::cross $times [dict get $waves sel] [expr {$vdd / 2.0}] rise \
            [expr {$t0 - 50e-9}]]
        if {$edge < $t0 || $edge > $t0 + $edge_delay} {
            error "SEL of frame $frame rose at [format %.1f [expr {1e9 * $edge}]] ns, not at its edge"
        }

        set start [frames::at $waves col $t0]
        set final [frames::at $waves col $t_end]
        if {$final - $start < $smallest_rise} {
            error "COL of frame $frame moved from [format %.4f $start] to [format %.4f $final] V\
                after SEL, not up by $smallest_rise V"
        }
        set time [measure::settle_time $times [dict get $waves col] $t0 $t_end $fraction]
        if {$time > $t_end - $t0 - $hold} {
            error "COL of frame $frame did not settle before SEL fell"
        }

        dict set figures ${name}_ns [expr {1e9 * $time}]
        dict set figures ${name}_b_v [frames::at $waves b $t0]
        dict set figures ${name}_col_v $final
        lappend worst $time
    }
    dict set figures time_ns [expr {1e9 * [measure::worst $worst]}]
    return $figures
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] col_settle.txt] {col sel b}]
        frames::report [col_settle::figures $waves [frames::supply]]
    }
}
