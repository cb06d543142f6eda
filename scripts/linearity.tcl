source [file join [file dirname [info script]] spice.tcl]

namespace eval linearity {
    # frame 1 is the empty pedestal
    variable coarse {0 0 0.25 0.5 1 1.5 2 2.5 3 3.5 4 5 6.5 8 10 12 14 16 18 20 21.9 24 26 28 30}
    variable bracket_fc 0.01
    variable fine_step 0.01
    variable fine_span 0.3
    variable range_fc 21.9
    variable band_pct 2
    variable extend_step 2.0
    variable range_step 0.1
    variable bracket_runs 10
    variable range_runs 12
    variable probes {{col v(col)} {gcol v(gcol)}}
}

proc linearity::read {waves charges vdd} {
    set frame 0
    set results {}
    foreach charge $charges {
        lappend results [list $charge [frames::read $waves col $frame] [frames::bit $waves gcol $frame $vdd]]
        incr frame
    }
    return $results
}

proc linearity::signal {results} {
    lsearch -all -inline -exact -index 0 -real -not $results 0
}

# decoded figures of every signal frame against the pedestal
proc linearity::figures {results pedestal} {
    variable range_fc
    variable band_pct
    set signal [signal $results]
    set figures [measure::decoded_linearity [lmap frame $signal {lindex $frame 0}] \
        [lmap frame $signal {lindex $frame 1}] [lmap frame $signal {lindex $frame 2}] \
        $pedestal $range_fc $band_pct]
    dict set figures frames [llength $signal]
    return $figures
}

# highest high-gain frame below the lowest low-gain frame
proc linearity::bracket {results} {
    set results [lsort -real -index 0 $results]
    set first_low [lsearch -inline -index 2 $results 1]
    if {$first_low eq ""} {
        error "no frame set the gain bit"
    }
    set high_gain 0.0
    foreach frame $results {
        lassign $frame charge value bit
        if {$charge >= [lindex $first_low 0]} break
        if {!$bit} { set high_gain $charge }
    }
    list $high_gain [lindex $first_low 0]
}

# first frame, in charge order, outside the band, and the last one inside it
proc linearity::range_edge {results pedestal} {
    set figures [figures $results $pedestal]
    set inside [dict get $figures range_fc]
    set next ""
    foreach frame [lsort -real -index 0 $results] {
        if {[lindex $frame 0] > $inside} {
            set next [lindex $frame 0]
            break
        }
    }
    list $inside $next
}

# every frame decoded with its own gain bit, for plots and review
proc linearity::table {path results figures} {
    set rows {}
    foreach frame [signal $results] decoded [dict get $figures decoded] {
        lassign $frame charge value bit
        lappend rows [list $charge $value $bit $decoded]
    }
    set channel [open $path w]
    puts $channel "charge_fc,col_v,gain_bit,decoded_fc,error_fc"
    foreach row [lsort -real -index 0 $rows] {
        lassign $row charge value bit decoded
        puts $channel [format "%.5f,%.6f,%d,%.5f,%.5f" $charge $value $bit $decoded [expr {$decoded - $charge}]]
    }
    close $channel
}

proc linearity::main {} {
    variable coarse
    variable bracket_fc
    variable fine_step
    variable fine_span
    variable extend_step
    variable range_step
    variable bracket_runs
    variable range_runs
    variable probes
    set vdd [frames::supply]
    set simulate {{name charges} {
        upvar 1 probes probes vdd vdd
        linearity::read [spice::frames $name $charges $probes] $charges $vdd
    }}

    set results [apply $simulate coarse $coarse]
    set pedestal [lindex $results 1 1]

    # switching point to within the fine step
    lassign [bracket $results] low high
    set round 0
    while {$high - $low > $bracket_fc} {
        if {[incr round] > $bracket_runs} {
            error "switching point not bracketed within $bracket_runs runs"
        }
        set middle [expr {($low + $high) / 2.0}]
        lappend results {*}[apply $simulate bracket_$round [list $middle]]
        lassign [bracket $results] low high
    }

    # fine frames through the first part of the low-gain range
    set fine {}
    for {set step 1} {$low + $step * $fine_step <= $high + $fine_span + 1e-9} {incr step} {
        lappend fine [expr {$low + $step * $fine_step}]
    }
    lappend results {*}[apply $simulate fine $fine]

    # charges beyond the largest one applied until a frame leaves the band, then its edge
    lassign [range_edge $results $pedestal] inside outside
    set round 0
    while {$outside eq "" || $outside - $inside > $range_step} {
        if {[incr round] > $range_runs} {
            error "end of range not found within $range_runs runs"
        }
        if {$outside eq ""} {
            set next [expr {$inside + $extend_step}]
        } else {
            set next [expr {($inside + $outside) / 2.0}]
        }
        lappend results {*}[apply $simulate range_$round [list $next]]
        lassign [range_edge $results $pedestal] inside outside
    }

    set figures [figures $results $pedestal]
    table [file join [spice::setting SIGNOFF_DIR] linearity.csv] $results $figures
    dict set figures q_sw_fc [expr {($low + $high) / 2.0}]
    dict set figures hg_mv_fc [expr {1e3 * [dict get $figures hg_slope]}]
    dict set figures lg_mv_fc [expr {1e3 * [dict get $figures lg_slope]}]
    frames::report [dict remove $figures hg_slope lg_slope decoded]
}

if {[info script] eq $::argv0} {
    frames::bench {
        linearity::main
    }
}
