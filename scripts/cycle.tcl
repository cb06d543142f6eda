source [file join [file dirname [info script]] frames.tcl]

namespace eval cycle {
    # expected gain bit of each frame: 0 empty, 1 high gain, 3 low gain, 5 ramp, 6 either, 7 late charge
    variable bits {0 0 0 1 0 1 - 0}
    variable hg_window {90 270}
    variable lg_window {18 56}
    variable ghost_mv 10
    variable col_floor 0.25
    # decoded charge of the two-step frames, within 2% of the 21.9 fC range
    variable decode_fc 0.438
}

proc cycle::figures {waves vdd} {
    variable bits
    variable hg_window
    variable lg_window
    variable ghost_mv
    variable col_floor
    variable decode_fc

    set errors 0
    set idd 0.0
    foreach frame {0 1 2 3 4 5 6 7} wanted $bits {
        set t [frames::start $frame]
        lappend charge [expr {1e15 * [frames::integral $waves charge $t [expr {$t + 1e-6}]]}]
        lappend col [frames::at $waves col [expr {$t + 990e-9}]]
        set bit [expr {[frames::at $waves gcol [expr {$t + 990e-9}]] < $vdd / 2}]
        lappend bit_read $bit
        if {$wanted ne "-" && $bit != $wanted} { incr errors }
        if {$frame > 0 && [frames::at $waves lg [expr {$t + 50e-9}]] > $vdd / 2} { incr errors }
        if {[lindex $col end] < $col_floor} { incr errors }
        lappend pedestal [expr {[frames::at $waves out [expr {$t + 380e-9}]] - [frames::at $waves out [expr {$t + 90e-9}]]}]
        set current [expr {-1e6 * [frames::average $waves supply [expr {$t + 910e-9}] [expr {$t + 990e-9}]]}]
        set idd [expr {max($idd, $current)}]
    }

    # steps against the empty frame before the low-gain frame
    set empty [lindex $col 2]
    set hg [expr {1e3 * ([lindex $col 1] - $empty) / [lindex $charge 1]}]
    set lg [expr {1e3 * ([lindex $col 3] - $empty) / [lindex $charge 3]}]
    lassign $hg_window low high
    if {$hg < $low || $hg > $high} { incr errors }
    lassign $lg_window low high
    if {$lg < $low || $lg > $high} { incr errors }
    if {abs([lindex $col 4] - $empty) * 1e3 > $ghost_mv} { incr errors }

    # a value and its gain bit must decode to the charge, however late the decision
    foreach frame {6 7} {
        set gain [expr {[lindex $bit_read $frame] ? $lg : $hg}]
        set decoded [expr {1e3 * ([lindex $col $frame] - $empty) / $gain}]
        if {abs($decoded - [lindex $charge $frame]) > $decode_fc} { incr errors }
    }

    # switching point from the ramp frame
    set t [frames::start 5]
    set flip [measure::cross [dict get $waves time] [dict get $waves lg] [expr {$vdd / 2}] rise [expr {$t + 100e-9}]]
    set q_sw [expr {1e15 * [frames::integral $waves charge $t $flip]}]

    dict create errors $errors idd_ua $idd hg_mv_fc $hg pedestal_mv [expr {1e3 * $empty}] \
        q_sw_fc $q_sw p_mv [expr {1e3 * [lindex $pedestal 2]}] lg_mv_fc $lg \
        late_bit [lindex $bit_read 6]
}

if {[info script] eq $::argv0} {
    set waves [frames::load [file join [frames::run_folder] cycle.txt] {col gcol lg out charge supply}]
    frames::report [cycle::figures $waves [frames::supply]]
}
