source [file join [file dirname [info script]] frames.tcl]

namespace eval pc_step {
    variable forced {2 3}
    variable unforced {1 4}
    # OUT is averaged late in the signal phase, and LG read in the middle of that window
    variable window {760e-9 790e-9}
    # the same average this much earlier may differ by at most this fraction of the smallest
    # disabled step, or OUT has not settled
    variable settle_lead 60e-9
    variable settle_fraction 0.02
    # a smaller disabled step means that the gain switch never closed, and leaves nothing to
    # compare the running step with
    variable smallest_disabled 10e-3
    variable floor_v 1e-6
}

proc pc_step::level {waves out frame {lead 0}} {
    variable window
    lassign $window from to
    set start [expr {[frames::start $frame] - $lead}]
    frames::average $waves $out [expr {$start + $from}] [expr {$start + $to}]
}

proc pc_step::gain_set {waves lg frame vdd} {
    variable window
    lassign $window from to
    expr {[frames::at $waves $lg [expr {[frames::start $frame] + ($from + $to) / 2}]] > $vdd / 2}
}

# steps of OUT in the forced frames against the mean of the unforced frames, and how far each
# forced level moved over the settle lead
proc pc_step::steps {waves out lg vdd} {
    variable forced
    variable unforced
    variable settle_lead
    set levels {}
    foreach frame $unforced {
        if {[gain_set $waves $lg $frame $vdd]} {
            error "unforced frame $frame has $lg set"
        }
        lappend levels [level $waves $out $frame]
    }
    set reference [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]

    set steps {}
    set drifts {}
    foreach frame $forced {
        if {![gain_set $waves $lg $frame $vdd]} {
            error "forced frame $frame has $lg low"
        }
        set value [level $waves $out $frame]
        lappend steps [expr {$value - $reference}]
        lappend drifts [expr {$value - [level $waves $out $frame $settle_lead]}]
    }
    dict create steps $steps drifts $drifts
}

proc pc_step::figures {waves vdd} {
    variable forced
    variable settle_lead
    variable settle_fraction
    variable smallest_disabled
    variable floor_v
    set running [steps $waves out lg $vdd]
    set disabled [steps $waves out_disabled lg_disabled $vdd]

    foreach frame $forced off [dict get $disabled steps] {
        if {abs($off) < $smallest_disabled} {
            error "disabled step of frame $frame is [format %.3g [expr {1e3 * $off}]] mV, below\
                [format %g [expr {1e3 * $smallest_disabled}]] mV: the gain switch did not close"
        }
    }

    set smallest [measure::worst [lmap step [dict get $disabled steps] {expr {abs($step)}}] min]
    set limit [expr {$settle_fraction * $smallest}]
    foreach name {out out_disabled} result [list $running $disabled] {
        foreach frame $forced drift [dict get $result drifts] {
            if {abs($drift) > $limit} {
                error "$name of frame $frame moved [format %.3g [expr {1e3 * $drift}]] mV in the\
                    [format %g [expr {1e9 * $settle_lead}]] ns before its window, so it has not settled"
            }
        }
    }

    set figures [dict create]
    set ratios {}
    foreach frame $forced on [dict get $running steps] off [dict get $disabled steps] {
        dict set figures step_frame${frame}_mv [expr {1e3 * $on}]
        dict set figures step_disabled_frame${frame}_mv [expr {1e3 * $off}]
        lappend ratios [expr {20 * log10(abs($off) / max(abs($on), $floor_v))}]
    }
    dict set figures suppression_db [measure::worst $ratios min]
    return $figures
}

if {[info script] eq $::argv0} {
    frames::bench {
        set waves [frames::load [file join [frames::run_folder] pc_step.txt] {out lg out_disabled lg_disabled}]
        frames::report [pc_step::figures $waves [frames::supply]]
    }
}
