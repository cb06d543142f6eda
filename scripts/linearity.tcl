source [file join [file dirname [info script]] frames.tcl]

namespace eval linearity {
    variable frames 22
}

# frame 1 is the empty reference, later frames carry rising charges
proc linearity::figures {waves vdd} {
    variable frames
    set empty [frames::at $waves col [expr {[frames::start 1] + 990e-9}]]
    set switched 0
    for {set frame 2} {$frame < $frames} {incr frame} {
        set t [frames::start $frame]
        set charge [expr {1e15 * [frames::integral $waves charge $t [expr {$t + 1e-6}]]}]
        set step [expr {1e3 * ([frames::at $waves col [expr {$t + 990e-9}]] - $empty)}]
        set bit [expr {[frames::at $waves gcol [expr {$t + 990e-9}]] < $vdd / 2}]
        if {$switched && !$bit} {
            error "frame $frame ([format %.3g $charge] fC) is read in high gain above a switched frame"
        }
        if {$bit} {
            set switched 1
            lappend charges $charge
            lappend steps $step
        }
    }
    if {!$switched} {
        error "no frame switched to low gain"
    }
    set fit [measure::linearity $charges $steps 21.9 2]
    dict create range_fc [dict get $fit range_fc] inl_pct [dict get $fit inl_pct] \
        lg_mv_fc [dict get $fit slope] first_lg_fc [lindex $charges 0]
}

if {[info script] eq $::argv0} {
    set waves [frames::load [file join [frames::run_folder] linearity.txt] {col gcol charge}]
    frames::report [linearity::figures $waves [frames::supply]]
}
