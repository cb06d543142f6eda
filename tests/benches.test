package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests_folder] scripts]
foreach script {frames cycle gain swpt settle linearity pedestal noise loop cds_settle} {
    source [file join $scripts $script.tcl]
}

source [file join $tests_folder waves.tcl]

test integral-1.1 {charge of a 2 ns pulse} -body {
    set waves [synthetic 2 {apply {t {dict create i [pulse {0 3} $t]}}}]
    expr {1e15 * [frames::integral $waves i 1e-6 2e-6]}
} -match percent -result 3.0

test integral-1.2 {a window outside the run is refused} -body {
    set waves [synthetic 1 {apply {t {dict create i 0}}}]
    frames::integral $waves i 0 2e-6
} -returnCodes error -match glob -result {*outside the run*}

test load-1.1 {a missing file is refused} -body {
    frames::load [file join $tests_folder cases no_such_file.txt] {a b}
} -returnCodes error -match glob -result {*no_such_file*}

test load-1.2 {two vectors read from wrdata columns} -body {
    set waves [frames::load [file join $tests_folder cases two_vectors.txt] {a b}]
    list [llength [dict get $waves time]] [dict keys $waves]
} -match glob -result {* {time a b}}

test gain-1.1 {slope of 180 mV/fC over 0.2 to 1.0 fC} -body {
    set charges {0 0 0.2 0.4 0.6 0.8 1.0}
    set waves [synthetic 7 [list apply {{charges t} {
        dict create charge [pulse $charges $t] col [column_level $charges {180 180 180 180 180 180 180} $t] gcol 3.3
    }} $charges]]
    dict get [gain::figures $waves 3.3] hg_mv_fc
} -match percent -result 180

test gain-1.2 {a high-gain frame with its gain bit set fails the bench} -body {
    set charges {0 0 0.2 0.4 0.6 0.8 1.0}
    set waves [synthetic 7 [list apply {{charges t} {
        dict create charge [pulse $charges $t] col [column_level $charges {180 180 180 180 180 180 180} $t] \
            gcol [expr {$t > 6.5e-6 ? 0.0 : 3.3}]
    }} $charges]]
    gain::figures $waves 3.3
} -returnCodes error -match glob -result {frame 6 set the gain bit*}

test gain-2.1 {a bench that fails prints its message, with the frame number, as its only line} -setup {
    set folder [file join [temporaryDirectory] gain_run_[pid]]
    file mkdir $folder
    set charges {0 0 0.2 0.4 0.6 0.8 1.0}
    set waves [synthetic 7 [list apply {{charges t} {
        dict create col [column_level $charges {180 180 180 180 180 180 180} $t] \
            gcol [expr {$t > 6.5e-6 ? 0.0 : 3.3}] charge [pulse $charges $t]
    }} $charges]]
    set channel [open [file join $folder gain.txt] w]
    foreach t [dict get $waves time] col [dict get $waves col] gcol [dict get $waves gcol] \
            charge [dict get $waves charge] {
        puts $channel "$t $col $t $gcol $t $charge"
    }
    close $channel
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 3.3
} -body {
    set messages [file join $folder stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $scripts gain.tcl] 2> $messages} output options]
    set status [dict get $options -errorcode]
    set channel [open $messages r]
    set text [read $channel]
    close $channel
    list $code [lindex $status 0] [lindex $status 2] $text
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    array set ::env $saved
    file delete -force $folder
} -result {1 CHILDSTATUS 1 {frame 6 set the gain bit, so a high-gain frame was read in low gain
}}

test swpt-1.1 {charge at the flip of a known ramp} -body {
    # 10 nA from 410 ns, flip at 610 ns: 2 fC
    set waves [synthetic 1 {apply {t {dict create \
        charge [expr {$t >= 410e-9 && $t <= 790e-9 ? 10e-9 : 0.0}] \
        lg [expr {$t >= 610e-9 ? 3.3 : 0.0}]}}}]
    dict get [swpt::figures $waves 3.3] q_sw_fc
} -match percent -result 2.0

test swpt-1.2 {no flip fails the bench} -body {
    set waves [synthetic 1 {apply {t {dict create charge 0.0 lg 0.0}}}]
    swpt::figures $waves 3.3
} -returnCodes error -match glob -result {*cross*}

test settle-1.1 {worst of the signal steps and the return of B, both directions} -body {
    # signal tau of 10, 20 and 15 ns in frames 1 to 3; B returns with 25 ns after SH closes in frame 2
    set waves [synthetic 4 {apply {t {
        set frame [expr {min(int($t / 1e-6), 3)}]
        set local [expr {$t - $frame * 1e-6}]
        set tau [lindex {10e-9 10e-9 20e-9 15e-9} $frame]
        set signal [lindex {0 1.2 -0.1 0.3} $frame]
        set held [lindex {0 0 1.2 -0.1} $frame]
        if {$local < 150e-9} {
            set b [expr {1.2 + $held}]
        } elseif {$local < 410e-9} {
            set b [expr {1.2 + ($frame == 2 ? $held * exp(-($local - 150e-9) / 25e-9) : 0)}]
        } else {
            set b [expr {1.2 + $signal * (1 - exp(-($local - 410e-9) / $tau))}]
        }
        dict create b $b charge 0.0
    }}}]
    set figures [settle::figures $waves]
    pick $figures {time_ns large_ns back_ns high_gain_ns back_recovery_ns}
} -match percent -result [list [expr {25 * log(200)}] [expr {10 * log(200)}] [expr {20 * log(200)}] \
    [expr {15 * log(200)}] [expr {25 * log(200)}]]

test cds_settle-1.1 {worst of the block's steps and returns, each against its own swing} -body {
    # steps of 1.1, 0.061, 0.6 and 0.061 V in frames 1 to 4 with 20, 30, 25 and 15 ns; B returns
    # with 12 ns after SH closes in frames 2 to 4
    set waves [synthetic 5 {apply {t {
        set frame [expr {min(int($t / 1e-6), 4)}]
        set local [expr {$t - $frame * 1e-6}]
        set steps {0 1.1 0.061 0.6 0.061}
        set taus {1e-9 20e-9 30e-9 25e-9 15e-9}
        set held [expr {$frame > 0 ? [lindex $steps $frame-1] : 0}]
        if {$local < 150e-9} {
            set b [expr {1.2 + $held}]
        } elseif {$local < 410e-9} {
            set b [expr {1.2 + $held * exp(-($local - 150e-9) / 12e-9)}]
        } else {
            set b [expr {1.2 + [lindex $steps $frame] * (1 - exp(-($local - 410e-9) / [lindex $taus $frame]))}]
        }
        dict create b $b
    }}}]
    pick [cds_settle::figures $waves] {time_ns large_ns small_ns large_back_ns full_scale_ns}
} -match percent -result [list [expr {30 * log(200)}] [expr {20 * log(200)}] [expr {30 * log(200)}] \
    [expr {12 * log(200)}] [expr {25 * log(200)}]]

# results of frames as charge, column value and gain bit, 180 and 37 mV/fC on 0.4 V
proc frames_of {charges {switch 2.5}} {
    lmap charge $charges {
        set bit [expr {$charge > $switch}]
        list $charge [expr {0.4 + 1e-3 * ($bit ? 37 : 180) * $charge}] $bit
    }
}

test linearity-1.1 {decoded figures skip the empty frames} -body {
    set figures [linearity::figures [frames_of {0 0 1 2 3 8 16 21.9 24}] 0.4]
    list {*}[pick $figures {hg_slope lg_slope range_fc frames}] [expr {[dict get $figures inl_pct] < 1e-9}]
} -match percent -result {0.18 0.037 24 7 1}

test linearity-1.2 {switching bracket from unordered frames} -body {
    linearity::bracket [frames_of {4 0 2.4 1 2.6 3}]
} -result {2.4 2.6}

test linearity-1.3 {a frame read in high gain above the switch does not move the bracket} -body {
    set results [frames_of {1 2.4 2.6 3 4}]
    lset results 3 2 0
    linearity::bracket $results
} -result {2.4 2.6}

test linearity-1.4 {no frame set the gain bit} -body {
    linearity::bracket [frames_of {0 1 2}]
} -returnCodes error -result {no frame set the gain bit}

test linearity-1.5 {edge of the range between the last frame inside the band and the next} -body {
    set results [frames_of {0 1 2 3 8 16 21.9 24 26 28}]
    lset results 8 1 [lindex $results 7 1]
    linearity::range_edge $results 0.4
} -result {24.0 26}

test linearity-1.7 {table of decoded frames in charge order, empty frames left out} -setup {
    set path [makeFile {} linearity_table.csv]
} -body {
    set results [frames_of {0 3 0 1}]
    lset results 1 1 [expr {[lindex $results 1 1] + 3.7e-3}]
    set results [linsert $results end {2 0.76 0}]
    linearity::table $path $results [linearity::figures $results 0.4]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    # the only low-gain frame, 3.7 mV high, sets the low-gain slope and so decodes exactly
    lrange $lines 0 end
} -cleanup {
    removeFile linearity_table.csv
} -result {charge_fc,col_v,gain_bit,decoded_fc,error_fc 1.00000,0.580000,0,1.00000,0.00000 2.00000,0.760000,0,2.00000,0.00000 3.00000,0.514700,1,3.00000,0.00000}

test linearity-1.6 {range not yet left} -body {
    linearity::range_edge [frames_of {0 1 2 3 8 16 21.9 24}] 0.4
} -result {24.0 {}}

# forced frames 2 and 3 step by the given volts on each pixel
proc forced {on off} {
    synthetic 5 [list apply {{on off t} {
        set frame [expr {int($t / 1e-6)}]
        set local [expr {$t - $frame * 1e-6}]
        set forced [expr {$frame == 2 || $frame == 3}]
        set bit [expr {$forced && $local >= 900e-9 ? 0.0 : 3.3}]
        set index [expr {$frame - 2}]
        dict create \
            col [expr {1.0 + ($forced ? [lindex $on $index] : 0)}] gcol $bit \
            col_disabled [expr {1.0 + ($forced ? [lindex $off $index] : 0)}] gcol_disabled $bit
    }} $on $off]
}

test pedestal-1.1 {worst suppression of two forced frames, worst first} -body {
    dict get [pedestal::figures [forced {-0.010 -0.002} {-0.100 -0.100}] 3.3] suppression_db
} -match percent -result 20.0

test pedestal-1.2 {worst suppression of two forced frames, worst last} -body {
    dict get [pedestal::figures [forced {0.002 0.010} {0.100 0.100}] 3.3] suppression_db
} -match percent -result 20.0

test pedestal-1.3 {a forced frame read in high gain fails} -body {
    set waves [forced {0.001 0.001} {0.1 0.1}]
    dict set waves gcol [lrepeat [llength [dict get $waves time]] 3.3]
    pedestal::figures $waves 3.3
} -returnCodes error -match glob -result {forced frame 2 of col was read in high gain}

# closed loop of an amplifier with two poles and a capacitive network, as the bench sees it
proc closed_loop {a0 p1 p2 feedback input} {
    set pi [expr {acos(-1)}]
    set frequencies {}
    foreach name {in_re in_im out_re out_im} { set $name {} }
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 40.0)}]
        set w [expr {2 * $pi * $f}]
        # A = a0 / ((1 + jw/p1)(1 + jw/p2))
        set dr [expr {1 - $w * $w / ($p1 * $p2)}]
        set di [expr {$w / $p1 + $w / $p2}]
        set d2 [expr {$dr * $dr + $di * $di}]
        set ar [expr {$a0 * $dr / $d2}]
        set ai [expr {-$a0 * $di / $d2}]
        # V_in = 1 / (jw (C_in + C_f (1 + A)))
        set sr [expr {-$w * $feedback * $ai}]
        set si [expr {$w * ($input + $feedback * (1 + $ar))}]
        set s2 [expr {$sr * $sr + $si * $si}]
        set vr [expr {$sr / $s2}]
        set vi [expr {-$si / $s2}]
        lappend frequencies $f
        lappend in_re $vr
        lappend in_im $vi
        lappend out_re [expr {-($ar * $vr - $ai * $vi)}]
        lappend out_im [expr {-($ar * $vi + $ai * $vr)}]
    }
    list $frequencies $in_re $in_im $out_re $out_im
}

# crossover of a0 beta over two poles, by bisection in log frequency
proc two_pole_margin {gain first second} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($f / $first) ** 2) * (1 + ($f / $second) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    expr {180 - (atan($f / $first) + atan($f / $second)) * 180 / acos(-1)}
}

test loop-1.1 {phase margin of a known two-pole loop} -body {
    # beta 0.1, loop gain 100 with poles at 10 kHz and 2 MHz: about 52 degrees
    set pi [expr {acos(-1)}]
    lassign [closed_loop 1000.0 [expr {2 * $pi * 10e3}] [expr {2 * $pi * 2e6}] 4e-15 36e-15] f vr vi or oi
    lassign [loop::gain $f $vr $vi $or $oi] gain feedback total
    lassign [loop::margin $gain] degrees crossing
    list $feedback $total $degrees
} -match percent -result [list 4e-15 40e-15 [two_pole_margin 100.0 10e3 2e6]]

test loop-1.2 {a loop that never reaches unity fails} -body {
    loop::margin {{1e3 0.5 0} {1e4 0.2 0}}
} -returnCodes error -match glob -result {*below 1 at the lowest frequency*}

# frames of the cycle testbench with their gain bits and extra volts on each column value; GCOL
# steps back to the supply at gcol_end into a low-gain frame; OUT
# steps by 150 mV when reset opens at 100 ns and settles with a pole of tau_ns, the test pulse
# frame carries 9.9 fC and GH peaks 100 mV above the supply
proc cycle_waves {bits {extra {0 0 0 0 0 0 0 0 0}} {tau_ns 50} {gcol_end 965e-9}} {
    set charges {0 0.5 0 10 0 21.9 0 0 9.9}
    synthetic 9 [list apply {{charges bits extra tau gcol_end t} {
        set frame [expr {min(int($t / 1e-6), 8)}]
        set local [expr {$t - $frame * 1e-6}]
        set bit [lindex $bits $frame]
        set gain [expr {$bit ? 37 : 180}]
        set out [expr {$local < 100e-9 ? 0.7 : 0.85 - 0.15 * exp(-($local - 100e-9) / ($tau * 1e-9))}]
        dict create col [expr {$local < 880e-9 ? 0.3 : 1.0 + 1e-3 * $gain * [lindex $charges $frame] + [lindex $extra $frame]}] \
            gcol [expr {$bit && $local >= 880e-9 && $local < $gcol_end ? 0.0 : 3.3}] lg 0.0 \
            out $out supply -15e-6 latch 0.0 gh [expr {$local > 900e-9 && $local < 910e-9 ? 3.4 : 0.0}]
    }} $charges $bits $extra $tau_ns $gcol_end]
}

test cycle-1.1 {figures of a working pixel} -body {
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1}] 3.3] {errors hg_mv_fc lg_mv_fc p_mv idd_ua pedestal_mv tp_fc gh_over_mv}
} -match percent -result {0 180 37 150 15 1000 9.9 100}

test cycle-1.9 {GCOL restored 10 ns after its precharge turns on} -body {
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1}] 3.3] {errors gcol_restore_ns}
} -match percent -result {0 10}

test cycle-1.10 {GCOL restored 30 ns after its precharge turns on is an error} -body {
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1} {0 0 0 0 0 0 0 0 0} 50 985e-9] 3.3] {errors gcol_restore_ns}
} -match percent -result {1 30}

test cycle-1.2 {a missing gain bit counts one error} -body {
    dict get [cycle::figures [cycle_waves {0 0 0 0 0 1 0 0 1}] 3.3] errors
} -result 2

test cycle-1.3 {an empty frame 1 mV low after the largest frame is remembered} -body {
    # 1 mV at 180 mV/fC is 34.7 electrons
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1} {0 0 0 0 0 0 -1e-3 0 0}] 3.3] {errors memory_e}
} -match percent -result [list 1 [expr {1e-18 / 180e-3 / 1.602176634e-19}]]

test cycle-1.4 {half a millivolt is within the limit} -body {
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1} {0 0 0.5e-3 0 0 0 0 0 0}] 3.3] {errors memory_e}
} -match percent -result [list 0 [expr {0.5e-18 / 180e-3 / 1.602176634e-19}]]

test cycle-1.5 {the reset step left at 389 ns, with a 50 ns pole} -body {
    dict get [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1}] 3.3] residual_pct
} -match percent -result [expr {100 * exp(-289.0 / 50)}]

test cycle-1.6 {a 100 ns pole leaves more than 1% and counts one error} -body {
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 1} {0 0 0 0 0 0 0 0 0} 100] 3.3] {errors residual_pct}
} -match percent -result [list 1 [expr {100 * exp(-289.0 / 100)}]]

test cycle-1.7 {a test pulse read in high gain counts one error and decodes with the high-gain slope} -body {
    pick [cycle::figures [cycle_waves {0 0 0 1 0 1 0 0 0}] 3.3] {errors tp_fc}
} -match percent -result {1 9.9}

test residual-1.1 {known residual of an exponential approach} -body {
    # 1 V step from 0, tau 50 ns, points 100 ns apart from 100 ns after the step
    cycle::residual 0.0 [lmap t {100 200 300} {expr {1 - exp(-$t / 50.0)}}]
} -match percent -result [expr {100 * exp(-300.0 / 50)}]

test residual-1.2 {a falling approach gives the same residual} -body {
    cycle::residual 1.0 [lmap t {100 200 300} {expr {exp(-$t / 50.0)}}]
} -match percent -result [expr {100 * exp(-300.0 / 50)}]

test residual-1.3 {a straight ramp does not approach a final value} -body {
    cycle::residual 0.0 {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*does not approach a final value*}

test residual-1.4 {an overshoot does not approach a final value} -body {
    cycle::residual 0.0 {0.9 1.1 1.0}
} -returnCodes error -match glob -result {*does not approach a final value*}

test residual-1.5 {a garbled point fails} -body {
    cycle::residual 0.0 {0.9 oops 1.0}
} -returnCodes error -match glob -result {*}

# latch time 410 + 30 ln(1/(q - 2.5)) ns, none for a crossing after 505 ns
proc late_latch {charges} {
    lmap charge $charges {
        set latch ""
        if {$charge > 2.5} {
            set latch [expr {(410 + 30 * log(1.0 / ($charge - 2.5))) * 1e-9}]
            if {$latch > 505e-9} { set latch "" }
        }
        dict create charge $charge latch $latch value 0.0 bit [expr {$latch ne ""}]
    }
}

test cycle-2.1 {race search closes with steps of 1 ns or less through the window} -body {
    set search [cycle::search late_latch {1 2 3 4 5} {480e-9 510e-9} 1e-9 2e-4 24]
    set times {}
    foreach frame [dict get $search frames] {
        set latch [dict get $frame latch]
        if {$latch ne "" && $latch >= 479e-9} { lappend times $latch }
    }
    set times [lsort -real $times]
    set widest 0
    foreach early [lrange $times 0 end-1] late [lrange $times 1 end] {
        set widest [expr {max($widest, $late - $early)}]
    }
    list [dict get $search closed] [expr {[lindex $times 0] < 480e-9}] \
        [expr {[lindex $times end] > 504e-9}] [expr {$widest <= 1e-9}]
} -result {1 1 1 1}

test cycle-2.2 {a search cut short is not closed} -body {
    dict get [cycle::search late_latch {1 2 3 4 5} {480e-9 510e-9} 1e-9 2e-4 3] closed
} -result 0

test cycle-2.3 {a race frame read with a value its gain bit does not decode} -body {
    # the second frame moved part of its charge onto C_L and then read high gain, 344 mV low
    set frames [list \
        [dict create charge 2.48 latch "" value 1.4464 bit 0] \
        [dict create charge 2.50 latch 499e-9 value 0.656 bit 0] \
        [dict create charge 2.55 latch 495e-9 value [expr {1.0 + 0.037 * 2.55}] bit 1] \
        [dict create charge 2.70 latch 470e-9 value [expr {1.0 + 0.037 * 2.7}] bit 1]]
    set figures [dict create pedestal_mv 1000 hg_mv_fc 180 lg_mv_fc 37]
    pick [cycle::race_figures [dict create frames $frames closed 1] $figures] {errors race_frames race_worst_fc q_sw_fc}
} -match percent -result [list 1 2 [expr {0.344 / 0.18 + 2.5}] 2.55]

test cycle-2.4 {an open search counts as an error} -body {
    set frames [list [dict create charge 3.0 latch 490e-9 value [expr {1.0 + 0.037 * 3}] bit 1]]
    set figures [dict create pedestal_mv 1000 hg_mv_fc 180 lg_mv_fc 37]
    dict get [cycle::race_figures [dict create frames $frames closed 0] $figures] errors
} -result 1

cleanupTests

# frames of the over-range deck: two empty frames, then 10, 50 and 500 times full scale each
# followed by an empty one; IN falls to the given lowest level in each over-range frame and
# CLF stays 0.2 V above it, and each empty frame reads the given extra volts
proc overrange_waves {lowest extra} {
    synthetic 8 [list apply {{lowest extra t} {
        set frame [expr {min(int($t / 1e-6), 7)}]
        set local [expr {$t - $frame * 1e-6}]
        set low [lindex $lowest [expr {($frame - 2) / 2}]]
        set in [expr {$frame >= 2 && $frame % 2 == 0 && $local > 420e-9 && $local < 700e-9 ? $low : 0.7}]
        dict create col [expr {$local < 880e-9 ? 0.3 : 1.0 + [lindex $extra $frame]}] gcol 3.3 \
            in $in clf [expr {$in + 0.2}]
    }} $lowest $extra]
}

test overrange-1.1 {charges and durations of the over-range deck} -body {
    cycle::overrange_frames
} -result {{0 0 219.0 0 1095.0 0 10950.0 0} {{} {} 20 {} 20 {} 200 {}}}

test overrange-1.2 {lowest IN and CLF and the next frame in electrons} -body {
    # 0.2 mV at 200 mV/fC is 1 aC, 6.24 electrons
    set result [cycle::overrange_figures [overrange_waves {-0.1 -0.25 0.05} {0 0 0 0 0 0 0 0.2e-3}] 200]
    pick $result {errors overrange_misses overrange_in_v overrange_clf_v overrange_memory_e}
} -match percent -result {0 1 -0.25 -0.05 6.24}

test overrange-1.3 {IN below -0.3 V is an error wherever it falls} -body {
    pick [cycle::overrange_figures [overrange_waves {-0.35 0.0 0.0} {0 0 0 0 0 0 0 0}] 200] {errors overrange_in_v}
} -result {1 -0.35}

test overrange-1.4 {IN below -0.3 V in the last frame, and CLF too} -body {
    pick [cycle::overrange_figures [overrange_waves {0.0 0.0 -0.6} {0 0 0 0 0 0 0 0}] 200] {errors overrange_in_v overrange_clf_v}
} -match percent -result {2 -0.6 -0.4}

test overrange-1.5 {the empty frame after the first over-range frame is compared too} -body {
    pick [cycle::overrange_figures [overrange_waves {0.0 0.0 0.0} {0 0 0 -0.1e-3 0 0 0 0}] 200] {overrange_misses overrange_memory_e}
} -match percent -result {1 3.12}

test overrange-1.6 {a gain that is no gain is refused} -body {
    cycle::overrange_figures [overrange_waves {0.0 0.0 0.0} {0 0 0 0 0 0 0 0}] oops
} -returnCodes error -match glob -result {*not a gain*}

test minimum-1.1 {lowest sample inside a window, ends interpolated} -body {
    set waves [dict create time {0 1 2 3 4} v {5 3 4 1 2}]
    list [frames::minimum $waves v 0.5 2.5] [frames::minimum $waves v 0 4]
} -result {2.5 1}

test minimum-1.2 {a window outside the run is refused} -body {
    frames::minimum [dict create time {0 1} v {1 2}] v 0 3
} -returnCodes error -match glob -result {*outside the run*}

test detector-1.1 {a 2 ns pulse by default and a 20 ns pulse where given} -body {
    spice::detector {0 1 10} {{} {} 20}
} -result {idetector in charge pwl(0 0 1410.0000n 0 1410.1000n 5e-07 1412.0000n 5e-07 1412.1000n 0 2410.0000n 0 2410.1000n 5e-07 2430.0000n 5e-07 2430.1000n 0)}

test detector-1.2 {a duration that is no time is refused} -body {
    spice::detector {0 1} {{} 0.5}
} -returnCodes error -match glob -result {*not a time*}

test detector-1.3 {more durations than frames are refused} -body {
    spice::detector {1} {2 2}
} -returnCodes error -match glob -result {*2 durations for 1 frames*}
