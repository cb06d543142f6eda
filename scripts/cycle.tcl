source [file join [file dirname [info script]] spice.tcl]

namespace eval cycle {
    # charge of each frame in fC, and the gain bit that it must give
    variable frames {
        0    0
        0.5  0
        0    0
        10   1
        0    0
        21.9 1
        0    0
        0    0
        0    1
    }
    variable reference 7
    variable tp_frame 8
    # OUT in the reference frame: the reset level, and three points of the baseline's approach
    variable reset_at 90e-9
    variable baseline_points {189e-9 289e-9 389e-9}
    variable residual_limit_pct 1
    variable after_frames {2 4 6}
    variable hg_window {90 270}
    variable lg_window {18 56}
    variable col_floor 0.25
    variable range_fc 21.9
    variable band_pct 2
    variable memory_limit_e 20
    # GCOL's precharge turns on 955 ns into each frame and must restore it within 20 ns after the
    # largest low-gain frame
    variable gcol_frame 5
    variable gcol_precharge 955e-9
    variable gcol_limit_ns 20

    # race search through the close of the decision window
    variable race_start {1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0}
    variable race_window {480e-9 510e-9}
    variable race_step 1e-9
    variable race_resolution_fc 2e-4
    variable race_rounds 24
    variable probes {
        {col v(col)} {gcol v(gcol)} {lg v(xpix.lg)} {out v(xpix.out)} {supply i(vdd)}
        {latch "v([spice::inner xcomparator decision])"}
    }
    # nodes of a frame, kept in the first deck for the datasheet's waveforms
    variable frame_probes {{a "v([spice::inner xcds a])"} {b v(xpix.b)} {gh "v([spice::inner xreadout gh])"}}

    # over range: multiples of full scale and the time a sensor takes to deliver them (ns), each
    # frame followed by an empty one, after two empty frames whose second is the reference. IN or
    # CLF below the floor is an error; an empty frame further than overrange_memory_e from the
    # reference is printed and counted in overrange_misses, apart from the errors, because the
    # fixture's bias lines still carry part of the over-range frame into the next one
    variable full_scale_fc 21.9
    variable overrange {10 20 50 20 500 200}
    variable overrange_floor -0.3
    variable overrange_memory_e 1
    variable overrange_probes {{col v(col)} {gcol v(gcol)} {in v(in)} {clf v(xpix.clf)}}
}

# the reset step's final value and what is left of it at the last point, from three equally
# spaced points of a single-pole approach; the residual is in percent of the step from the reset level
proc cycle::residual {reset points} {
    lassign $points first second third
    set early [expr {$second - $first}]
    set late [expr {$third - $second}]
    # a ratio near 1 is a ramp, which no single pole within the frame explains
    if {$early == 0 || $late / $early <= 0 || $late / $early > 0.9} {
        error "the baseline does not approach a final value (OUT at [join $points {, }] V)"
    }
    set ratio [expr {$late / $early}]
    set remaining [expr {$late * $ratio / (1 - $ratio)}]
    set step [expr {$third + $remaining - $reset}]
    if {$step == 0} {
        error "OUT does not step when reset opens"
    }
    expr {100.0 * $remaining / $step}
}

# the residual of the reset step in one empty frame of a run
proc cycle::frame_residual {waves frame} {
    variable reset_at
    variable baseline_points
    set t [frames::start $frame]
    residual [frames::at $waves out [expr {$t + $reset_at}]] \
        [lmap point $baseline_points {frames::at $waves out [expr {$t + $point}]}]
}

proc cycle::charges {} {
    variable frames
    lmap {charge bit} $frames {set charge}
}

proc cycle::decode {value bit pedestal hg lg} {
    expr {1e3 * ($value - $pedestal) / ($bit ? $lg : $hg)}
}

proc cycle::figures {waves vdd} {
    variable frames
    variable reference
    variable after_frames
    variable hg_window
    variable lg_window
    variable col_floor
    variable memory_limit_e
    variable tp_frame
    variable residual_limit_pct

    set errors 0
    set idd 0.0
    set frame 0
    foreach {charge wanted} $frames {
        set t [frames::start $frame]
        lappend col [frames::read $waves col $frame]
        set bit [frames::bit $waves gcol $frame $vdd]
        if {$bit != $wanted} { incr errors }
        if {$frame > 0 && [frames::at $waves lg [expr {$t + 50e-9}]] > $vdd / 2} { incr errors }
        if {[lindex $col end] < $col_floor} { incr errors }
        lappend pedestal [expr {[frames::at $waves out [expr {$t + 389e-9}]] - [frames::at $waves out [expr {$t + 90e-9}]]}]
        lassign $frames::select from to
        set current [expr {-1e6 * [frames::average $waves supply [expr {$t + $from}] [expr {$t + $to}]]}]
        set idd [expr {max($idd, $current)}]
        incr frame
    }

    set charges [charges]
    set empty [lindex $col $reference]
    set hg [expr {1e3 * ([lindex $col 1] - $empty) / [lindex $charges 1]}]
    set lg [expr {1e3 * ([lindex $col 3] - $empty) / [lindex $charges 3]}]
    lassign $hg_window low high
    if {$hg < $low || $hg > $high} { incr errors }
    lassign $lg_window low high
    if {$lg < $low || $lg > $high} { incr errors }

    # an empty frame must not remember the frame before it
    set memory {}
    foreach frame $after_frames {
        lappend memory [expr {abs([lindex $col $frame] - $empty) / ($hg * 1e-3) * 1e-15 / $measure::electron_charge}]
    }
    set memory [measure::worst $memory]
    if {$memory > $memory_limit_e} { incr errors }

    # reset step left when the clamp opens
    set residual [frame_residual $waves $reference]
    if {$residual > $residual_limit_pct} { incr errors }

    # test pulse decoded with its own gain bit
    set tp [decode [lindex $col $tp_frame] [frames::bit $waves gcol $tp_frame $vdd] $empty $hg $lg]

    # GCOL restored after a low-gain frame, to within 1% of the supply
    variable gcol_frame
    variable gcol_precharge
    variable gcol_limit_ns
    set from [expr {[frames::start $gcol_frame] + $gcol_precharge}]
    set restored [measure::cross [dict get $waves time] [dict get $waves gcol] [expr {0.99 * $vdd}] rise $from]
    set gcol_ns [expr {1e9 * ($restored - $from)}]
    if {$gcol_ns > $gcol_limit_ns} { incr errors }

    # highest level of the held gain bit above the supply
    set gh_over [expr {1e3 * ([measure::worst [dict get $waves gh]] - $vdd)}]

    dict create errors $errors idd_ua $idd hg_mv_fc $hg lg_mv_fc $lg \
        pedestal_mv [expr {1e3 * $empty}] p_mv [expr {1e3 * [lindex $pedestal $reference]}] \
        memory_e $memory residual_pct $residual tp_fc $tp gh_over_mv $gh_over gcol_restore_ns $gcol_ns
}

proc cycle::overrange_frames {} {
    variable full_scale_fc
    variable overrange
    set charges {0 0}
    set durations {{} {}}
    foreach {multiple duration} $overrange {
        lappend charges [expr {$multiple * $full_scale_fc}] 0
        lappend durations $duration {}
    }
    list $charges $durations
}

# lowest IN and CLF in each over-range frame, and how far the empty frame after it reads from the
# empty frame after an empty one, in electrons at the high-gain gain
proc cycle::overrange_figures {waves hg_mv_fc} {
    variable overrange
    variable overrange_floor
    variable overrange_memory_e
    if {![string is double -strict $hg_mv_fc] || $hg_mv_fc <= 0} {
        error "high-gain gain \"$hg_mv_fc\" is not a gain in mV/fC"
    }
    set reference [frames::read $waves col 1]
    set errors 0
    set misses 0
    set lines {}
    set lowest_in {}
    set lowest_clf {}
    set memory {}
    set frame 2
    foreach {multiple duration} $overrange {
        set from [frames::start $frame]
        set to [frames::start [expr {$frame + 1}]]
        set in [frames::minimum $waves in $from $to]
        set clf [frames::minimum $waves clf $from $to]
        set after [expr {abs([frames::read $waves col [expr {$frame + 1}]] - $reference) \
            / ($hg_mv_fc * 1e-3) * 1e-15 / $measure::electron_charge}]
        if {$in < $overrange_floor} { incr errors }
        if {$clf < $overrange_floor} { incr errors }
        if {$after > $overrange_memory_e} { incr misses }
        lappend lowest_in $in
        lappend lowest_clf $clf
        lappend memory $after
        lappend lines [format "overrange: %g x full scale over %g ns, lowest IN %.3f V, lowest CLF %.3f V, next frame %.2f e-%s" \
            $multiple $duration $in $clf $after [expr {$after > $overrange_memory_e ? " (more than $overrange_memory_e e-)" : ""}]]
        incr frame 2
    }
    dict create errors $errors overrange_misses $misses overrange_in_v [measure::worst $lowest_in min] \
        overrange_clf_v [measure::worst $lowest_clf min] overrange_memory_e [measure::worst $memory] lines $lines
}

# time at which the latch node first leaves its rest, or an empty string
proc cycle::latch_time {waves frame vdd} {
    set t [frames::start $frame]
    set times [dict get $waves time]
    set level [expr {$vdd / 10}]
    if {[catch {measure::cross $times [dict get $waves latch] $level rise [expr {$t + 400e-9}]} crossing]} {
        if {[string match "measure::cross: no rise crossing*" $crossing]} {
            return ""
        }
        error $crossing
    }
    if {$crossing >= $t + $frames::read_at} {
        return ""
    }
    expr {$crossing - $t}
}

proc cycle::race_frames {waves charges vdd} {
    set frame 0
    set results {}
    foreach charge $charges {
        lappend results [dict create charge $charge latch [latch_time $waves $frame $vdd] \
            value [frames::read $waves col $frame] bit [frames::bit $waves gcol $frame $vdd]]
        incr frame
    }
    return $results
}

# bisection on the charge between frames whose latch times are more than a step apart
# inside the window, where a missing latch time counts as late; simulate takes a list
# of charges and returns one dict a frame with its charge and latch time
proc cycle::search {simulate start window step resolution rounds} {
    lassign $window from to
    set by_charge [list apply {{a b} {
        expr {[dict get $a charge] < [dict get $b charge] ? -1 : [dict get $a charge] > [dict get $b charge]}
    }}]
    set results [{*}$simulate $start]
    for {set round 0} {$round < $rounds} {incr round} {
        set results [lsort -command $by_charge $results]
        set next {}
        foreach low [lrange $results 0 end-1] high [lrange $results 1 end] {
            set late [dict get $low latch]
            set early [dict get $high latch]
            if {$early eq "" || $early > $to} continue
            if {$late ne "" && ($late < $from || $late - $early <= $step)} continue
            set q_low [dict get $low charge]
            set q_high [dict get $high charge]
            if {$q_high - $q_low <= $resolution} continue
            lappend next [expr {($q_low + $q_high) / 2.0}]
        }
        if {![llength $next]} {
            return [dict create frames $results closed 1 rounds $round]
        }
        lappend results {*}[{*}$simulate $next]
    }
    dict create frames [lsort -command $by_charge $results] closed 0 rounds $rounds
}

# every frame of the search decoded with its own gain bit; those whose latch moved in the window are listed
proc cycle::race_figures {search figures} {
    variable range_fc
    variable band_pct
    variable race_window
    lassign $race_window from to
    set band [expr {$band_pct / 100.0 * $range_fc}]
    set pedestal [expr {1e-3 * [dict get $figures pedestal_mv]}]
    set errors [expr {[dict get $search closed] ? 0 : 1}]
    set worst 0.0
    set count 0
    set lines {}
    set q_sw ""
    foreach frame [dict get $search frames] {
        dict with frame {
            set decoded [decode $value $bit $pedestal [dict get $figures hg_mv_fc] [dict get $figures lg_mv_fc]]
            set error_fc [expr {$decoded - $charge}]
            if {$bit && $q_sw eq ""} { set q_sw $charge }
            set worst [expr {max($worst, abs($error_fc))}]
            if {abs($error_fc) > $band} { incr errors }
            if {$latch eq "" || $latch < $from || $latch > $to} continue
            incr count
            lappend lines [format "race: %.5f fC, latch moves at %.2f ns, gain bit %d, decoded %.4f fC" \
                $charge [expr {1e9 * $latch}] $bit $decoded]
        }
    }
    if {$q_sw eq ""} {
        error "no race frame set the gain bit"
    }
    dict create errors $errors race_frames $count race_worst_fc $worst q_sw_fc $q_sw lines $lines
}

proc cycle::main {} {
    variable probes
    variable frame_probes
    variable race_start
    variable race_window
    variable race_step
    variable race_resolution_fc
    variable race_rounds
    set vdd [frames::supply]

    variable tp_frame
    set nodes [subst $probes]
    set figures [figures [spice::frames cycle [charges] [concat $nodes [subst $frame_probes]] $tp_frame] $vdd]

    variable round 0
    set simulate [list apply {{vdd probes charges} {
        set waves [spice::frames race_[incr ::cycle::round] $charges $probes]
        cycle::race_frames $waves $charges $vdd
    }} $vdd $nodes]
    set race [race_figures [search $simulate $race_start $race_window $race_step $race_resolution_fc $race_rounds] $figures]

    variable overrange_probes
    lassign [overrange_frames] charges durations
    set over [overrange_figures [spice::frames overrange $charges $overrange_probes {} $durations] \
        [dict get $figures hg_mv_fc]]

    foreach line [concat [dict get $race lines] [dict get $over lines]] { puts $line }
    dict set figures errors [expr {[dict get $figures errors] + [dict get $race errors] + [dict get $over errors]}]
    foreach name {overrange_in_v overrange_clf_v overrange_memory_e overrange_misses} {
        dict set figures $name [dict get $over $name]
    }
    foreach name {race_frames race_worst_fc q_sw_fc} {
        dict set figures $name [dict get $race $name]
    }
    frames::report $figures
}

if {[info script] eq $::argv0} {
    frames::bench cycle::main
}
