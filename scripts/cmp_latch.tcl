source [file join [file dirname [info script]] cycle.tcl]

namespace eval cmp_latch {
    # OUT rests this far above V_PRE in the signal phase (the reset pedestal)
    variable pedestal 0.2
    variable arrival 410e-9
    variable edge 2e-9
    # a ramp rises until it is this far above the pedestal, below the raised threshold
    variable ramp_top 1.2
    variable close 500e-9
    variable force_window {500e-9 900e-9}
    # a crossing this long before the close must set LG
    variable early 30e-9
    # LG rests within this fraction of the supply from a rail
    variable rail 0.1
    # LG must be low at the end of reset, and rest at either rail at the end of the frame
    variable reset_end 95e-9
    variable frame_end 995e-9

    # frames of the first deck: power-up with the latch set, a crossing well before the close,
    # an empty frame, FORCE alone, an empty frame
    variable checks {
        {rest 0 0}
        {step 1.0 0}
        {rest 0 0}
        {rest 0 1}
        {rest 0 0}
    }

    # race searches on the step's height in V and on the ramp's slope in V/us: first values and
    # resolution
    variable race_start {step {0.45 0.55 0.6 0.7 1.0} ramp {4 8 12 16 24 40}}
    variable race_resolution {step 5e-5 ramp 2e-3}
    variable race_window {480e-9 510e-9}
    variable race_step 1e-9
    variable race_rounds 24

    variable probes {{inp v(inp)} {vthr v(vthr)} {latch v(xdut.decision)} {lg v(lg)}}
}

# the drive behind the csa's output resistance, in V above V_PRE: each frame is {shape value force},
# a rest, a step of value V with a 2 ns edge at the charge's arrival, or a ramp of value V/us from the
# arrival up to ramp_top; every frame returns to the pedestal when the next frame starts
proc cmp_latch::drive {frames} {
    variable pedestal
    variable arrival
    variable edge
    variable ramp_top
    set points [list 0 $pedestal]
    set index 0
    foreach frame $frames {
        lassign $frame shape value
        if {![string is double -strict $value] || $value < 0} {
            error "value \"$value\" of frame $index is not a drive"
        }
        set start [frames::start $index]
        switch -- $shape {
            rest { set rise "" }
            step {
                set rise $edge
                set top [expr {$pedestal + $value}]
            }
            ramp {
                if {$value == 0} {
                    error "frame $index is a ramp with no slope"
                }
                set rise [expr {$ramp_top / $value * 1e-6}]
                set top [expr {$pedestal + $ramp_top}]
            }
            default { error "frame $index has no drive shape \"$shape\"" }
        }
        if {$rise ne ""} {
            set begin [expr {$start + $arrival}]
            set end [expr {$start + $frames::period}]
            lappend points [Time $begin] $pedestal [Time [expr {$begin + $rise}]] $top \
                [Time $end] $top [Time [expr {$end + $edge}]] $pedestal
        }
        incr index
    }
    return $points
}

# FORCE through the sequencer's 1 kOhm with 1 ns edges, in the frames that ask for it
proc cmp_latch::force {frames vdd} {
    variable force_window
    lassign $force_window from to
    set points {0 0}
    set index 0
    foreach frame $frames {
        if {[lindex $frame 2] ni {0 1}} {
            error "frame $index has no FORCE setting"
        }
        if {[lindex $frame 2]} {
            set start [frames::start $index]
            lappend points [Time [expr {$start + $from}]] 0 [Time [expr {$start + $from + 1e-9}]] $vdd \
                [Time [expr {$start + $to}]] $vdd [Time [expr {$start + $to + 1e-9}]] 0
        }
        incr index
    }
    return $points
}

proc cmp_latch::Time {t} {
    format %.4fn [expr {1e9 * $t}]
}

# a PWL source on continuation lines, since ngspice misreads lines of about 1 kB
proc cmp_latch::Source {head points} {
    set lines [list "$head pwl("]
    foreach {time level} $points {
        lappend lines [format "+ %s %.8g" $time $level]
    }
    lappend lines "+ )"
}

# the comparator alone at the pixel's OUT, with the fixture's VBN and VTHR and the loads of OUT and LG
proc cmp_latch::deck {frames vdd {powerup 0}} {
    set lines {
        ".include @ROOT@/benches/fixture.sp"
        ".include @ROOT@/benches/phases.sp"
        ".include @ROOT@/cells/wires.sp"
        "vdd vdd 0 {vdd}"
        "vddf vddf 0 {vdd}"
        "xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture"
        "xphases rst bline cdsg sh sel 0 phases"
        "xdut inp vthr rst force lg vbn vdd 0 comparator"
        "xwires 0 inp 0 lg 0 0 wires"
        "xout_load inp cdsg vref vbsf vdd 0 out_load"
        "xlg_load lg rest vdd 0 lg_load"
    }
    lappend lines {*}{
        "* OUT's load in the signal phase: the cds input, C_CDS onto A with the clamp and SF1, and the"
        "* 86 fF noise band on VSS, sizes as in cells/cds.sch"
        ".subckt out_load OUT CDSG VREF VBSF VDD VSS"
        "xc_cds a OUT cap_cmim w=10u l=10u m=1"
        "xclamp a CDSG VREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"
        "xsf1 VSS a s1 s1 sg13_hv_pmos w=8u l=1u ng=1 m=1"
        "xsf1_bias s1 VBSF VDD VDD sg13_hv_pmos w=6u l=2u ng=1 m=1"
        "xband OUT VSS cap_cmim w=7.5u l=7.5u m=1"
        ".ends out_load"
        "* LG's load: the csa's gain switch M6 and its inverter M9 and M10, and the readout's LG buffer"
        "* input, sizes as in cells/csa.sch and cells/readout.sch; the switch sits on IN and CLF at V_PRE"
        ".subckt lg_load LG REST VDD VSS"
        "xgain_switch REST LG REST VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
        "xgain_p lg_b LG VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1"
        "xgain_n lg_b LG VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"
        "xbuffer_p lg_n LG VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1"
        "xbuffer_n lg_n LG VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"
        ".ends lg_load"
        "* csa stand-in as in benches/cds_settle.sp: a source at OUT's rest behind a p+ poly resistor"
        "* of about 200 kOhm; the rest follows V_PRE, as the csa's reset level does"
        "erest rest 0 vpre 0 1"
        "xcsa_resistance drive inp 0 rppd w=0.4u l=370u"
    }
    lappend lines {*}[Source "vdrive drive rest" [drive $frames]]
    lappend lines {*}[Source "vforce force_drive 0" [force $frames $vdd]] "rforce force_drive force 1k"
    if {$powerup} {
        lappend lines ".ic v(xdut.decision)=$vdd"
    }
    return $lines
}

# as spice::transient, with steps of up to 2 ns: the latch moves within 0.1 ns of the 1 ns runs,
# in two thirds of the time
proc cmp_latch::simulate {name frames vdd {powerup 0}} {
    variable probes
    set data [file join [spice::setting SIGNOFF_DIR] $name.txt]
    set names [lmap probe $probes {lindex $probe 0}]
    set vectors [join [lmap probe $probes {lindex $probe 1}] { }]
    set stop [format %.0fn [expr {1e9 * [llength $frames] * $frames::period}]]
    spice::run $name [join [concat [deck $frames $vdd $powerup] [list \
        ".control" \
        "optran 1 1 1 10n 50u 0" \
        "save $vectors" \
        "tran 0.5n $stop 0 2n" \
        "wrdata $data $vectors" \
        ".endc"]] \n]
    frames::load $data $names
}

# time of the first rise of INP through V_THR after reset in a frame, or an empty string
proc cmp_latch::crossing {waves frame} {
    set t [frames::start $frame]
    set times [dict get $waves time]
    set difference [lmap inp [dict get $waves inp] vthr [dict get $waves vthr] {
        if {![string is double -strict $inp] || ![string is double -strict $vthr]} {
            error "INP or VTHR is no number (\"$inp\", \"$vthr\")"
        }
        expr {$inp - $vthr}
    }]
    if {[catch {measure::cross $times $difference 0.0 rise [expr {$t + 100e-9}]} crossing]} {
        if {[string match "measure::cross: no rise crossing*" $crossing]} {
            return ""
        }
        error $crossing
    }
    if {$crossing >= $t + $frames::period} {
        return ""
    }
    expr {$crossing - $t}
}

# LG over a frame: its level at the end of reset and of the frame, whether it moved after reset,
# and whether it then reached the upper rail and stayed there until the next reset
proc cmp_latch::lg_frame {waves frame vdd} {
    variable rail
    variable reset_end
    variable frame_end
    set t [frames::start $frame]
    set low [expr {$rail * $vdd}]
    set high [expr {(1 - $rail) * $vdd}]
    set from [expr {$t + $reset_end + 5e-9}]
    set to [expr {$t + $frames::period}]
    set moved 0
    set reached ""
    set held 1
    foreach time [dict get $waves time] level [dict get $waves lg] {
        if {$time < $from} continue
        if {$time > $to} break
        if {$level > $low} { set moved 1 }
        if {$reached eq "" && $level >= $high} {
            set reached [expr {$time - $t}]
        } elseif {$reached ne "" && $level < $high} {
            set held 0
        }
    }
    dict create reset [frames::at $waves lg [expr {$t + $reset_end}]] \
        end [frames::at $waves lg [expr {$t + $frame_end}]] \
        moved $moved complete [expr {$reached ne "" && $held}] reached $reached
}

# the errors of one frame, with what was seen; a frame is {shape value force}
proc cmp_latch::judge {waves frame vdd setting} {
    variable rail
    variable close
    variable early
    set force [lindex $setting 2]
    set lg [lg_frame $waves $frame $vdd]
    set crossing [crossing $waves $frame]
    set low [expr {$rail * $vdd}]
    set high [expr {(1 - $rail) * $vdd}]
    set end [dict get $lg end]
    set set [expr {$end >= $high}]
    set faults {}
    if {[dict get $lg reset] > $low} {
        lappend faults "reset did not clear LG"
    }
    if {$end > $low && $end < $high} {
        lappend faults "LG rests between the rails"
    }
    if {[dict get $lg moved] && ![dict get $lg complete]} {
        lappend faults "LG moved and did not complete and hold until reset"
    }
    if {$crossing ne "" && $crossing <= $close - $early && !$set} {
        lappend faults "a crossing well before the close left LG low"
    }
    if {$force && !$set} {
        lappend faults "FORCE left LG low"
    }
    if {$crossing eq "" && !$force && [dict get $lg moved]} {
        lappend faults "LG moved with neither a crossing nor FORCE"
    }
    dict create charge [lindex $setting 1] latch [cycle::latch_time $waves $frame $vdd] \
        crossing $crossing lg_end $end lg_reached [dict get $lg reached] set $set faults $faults
}

# one deck of race frames of one shape, as cycle::search asks for them
proc cmp_latch::race {shape vdd heights} {
    variable round
    set frames [lmap height $heights {list $shape $height 0}]
    set waves [simulate ${shape}_[incr round] $frames $vdd]
    set results {}
    set index 0
    foreach frame $frames {
        lappend results [judge $waves $index $vdd $frame]
        incr index
    }
    return $results
}

# errors, frame counts, latch-move times and LG levels of a list of judged frames
proc cmp_latch::summary {name results {window {}}} {
    set errors 0
    set times {}
    set highs {}
    set lows {}
    set kept {}
    set lost {}
    foreach result $results {
        incr errors [llength [dict get $result faults]]
        set latch [dict get $result latch]
        if {[llength $window] && $latch ne "" && $latch >= [lindex $window 0] && $latch <= [lindex $window 1]} {
            lappend times $latch
        }
        set crossing [dict get $result crossing]
        if {[dict get $result set]} {
            lappend highs [dict get $result lg_end]
            if {$crossing ne ""} { lappend kept $crossing }
        } else {
            lappend lows [dict get $result lg_end]
            if {$crossing ne ""} { lappend lost $crossing }
        }
    }
    set figures [dict create ${name}_errors $errors]
    if {[llength $window]} {
        set times [lsort -real $times]
        set widest 0.0
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            set widest [expr {max($widest, $later - $earlier)}]
        }
        dict set figures ${name}_frames [llength $times]
        if {[llength $times]} {
            dict set figures ${name}_first_ns [expr {1e9 * [lindex $times 0]}]
            dict set figures ${name}_last_ns [expr {1e9 * [lindex $times end]}]
            dict set figures ${name}_widest_step_ns [expr {1e9 * $widest}]
        }
    }
    # the latest crossing that set LG and the earliest that left it low bracket the decision's
    # last moment, which must lie after the close less 30 ns
    if {[llength $kept]} {
        dict set figures ${name}_latest_set_crossing_ns [expr {1e9 * [measure::worst $kept max]}]
    }
    if {[llength $lost]} {
        dict set figures ${name}_earliest_lost_crossing_ns [expr {1e9 * [measure::worst $lost min]}]
    }
    if {[llength $highs]} {
        dict set figures ${name}_lg_set_min_v [measure::worst $highs min]
    }
    if {[llength $lows]} {
        dict set figures ${name}_lg_clear_max_v [measure::worst $lows max]
    }
    return $figures
}

proc cmp_latch::describe {name results} {
    foreach result $results {
        dict with result {
            set moves [expr {$latch eq "" ? "no latch move" : [format "latch moves at %.2f ns" [expr {1e9 * $latch}]]}]
            set crosses [expr {$crossing eq "" ? "no crossing" : [format "crossing at %.2f ns" [expr {1e9 * $crossing}]]}]
            puts [format "%s: %.5f, %s, %s, LG %.3f V%s" $name $charge $crosses $moves $lg_end \
                [expr {[llength $faults] ? ", [join $faults {, }]" : ""}]]
        }
    }
}

proc cmp_latch::main {} {
    variable checks
    variable race_start
    variable race_window
    variable race_step
    variable race_resolution
    variable race_rounds
    set vdd [frames::supply]

    set waves [simulate checks $checks $vdd 1]
    if {[frames::at $waves lg 0.0] < (1 - $cmp_latch::rail) * $vdd} {
        error "the latch was not set at power-up (LG [frames::at $waves lg 0.0] V), so reset's clear went untested"
    }
    set results {}
    set index 0
    foreach frame $checks {
        lappend results [judge $waves $index $vdd $frame]
        incr index
    }
    describe checks $results
    set figures [summary checks $results]
    set errors [dict get $figures checks_errors]

    variable round 0
    foreach shape {step ramp} {
        set search [cycle::search [list cmp_latch::race $shape $vdd] [dict get $race_start $shape] \
            $race_window $race_step [dict get $race_resolution $shape] $race_rounds]
        set frames [dict get $search frames]
        describe $shape $frames
        set part [summary $shape $frames $race_window]
        if {![dict get $search closed]} {
            puts "$shape: the search did not close in $race_rounds rounds"
            dict incr part ${shape}_errors
        }
        incr errors [dict get $part ${shape}_errors]
        dict set part ${shape}_rounds [dict get $search rounds]
        set figures [dict merge $figures $part]
    }
    frames::report [dict merge [dict create errors $errors] $figures]
}

if {[info script] eq $::argv0} {
    frames::bench cmp_latch::main
}
