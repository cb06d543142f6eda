package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $tests_folder] scripts cmp_latch.tcl]
source [file join $tests_folder waves.tcl]

# frames of the comparator alone, one dict each: cross is the time in ns at which INP rises through
# a 1.0 V threshold at 2 mV/ns (none if empty), LG rises at up and falls at down (ns, none if empty)
# to level, and stands at reset_level through reset
proc latch_waves {specs {vdd 3.3}} {
    synthetic [llength $specs] [list apply {{specs vdd t} {
        set frame [expr {min(int($t / 1e-6), [llength $specs] - 1)}]
        set local [expr {1e9 * ($t - $frame * 1e-6)}]
        set spec [dict merge [dict create cross "" up "" down "" level $vdd reset_level 0.0] [lindex $specs $frame]]
        dict with spec {
            set inp [expr {$cross eq "" ? 0.5 : 1.0 + 0.002 * ($local - $cross)}]
            set lg 0.0
            if {$local < 100} {
                set lg $reset_level
            } elseif {$up ne "" && $local >= $up && ($down eq "" || $local < $down)} {
                set lg $level
            }
        }
        dict create inp $inp vthr 1.0 lg $lg latch $lg
    }} $specs $vdd]
}

proc judged {specs settings} {
    set waves [latch_waves $specs]
    set index 0
    lmap setting $settings {
        set result [cmp_latch::judge $waves $index 3.3 $setting]
        incr index
        dict get $result faults
    }
}

test drive-1.1 {a step of 0.5 V above the pedestal with a 2 ns edge, back when the next frame starts} -body {
    cmp_latch::drive {{step 0.5 0}}
} -result {0 0.2 410.0000n 0.2 412.0000n 0.7 1000.0000n 0.7 1002.0000n 0.2}

test drive-1.2 {a ramp of 10 V/us in the second frame reaches the top 120 ns after the arrival} -body {
    cmp_latch::drive {{rest 0 0} {ramp 10 0}}
} -result {0 0.2 1410.0000n 0.2 1530.0000n 1.4 2000.0000n 1.4 2002.0000n 0.2}

test drive-1.3 {a garbled height is refused} -body {
    cmp_latch::drive {{step oops 0}}
} -returnCodes error -match glob -result {*not a drive*}

test drive-1.4 {a negative height is refused} -body {
    cmp_latch::drive {{rest 0 0} {step -0.1 0}}
} -returnCodes error -match glob -result {*frame 1 is not a drive*}

test drive-1.5 {an unknown shape is refused} -body {
    cmp_latch::drive {{square 0.5 0}}
} -returnCodes error -match glob -result {*no drive shape "square"*}

test drive-1.6 {a ramp with no slope is refused} -body {
    cmp_latch::drive {{ramp 0 0}}
} -returnCodes error -match glob -result {*ramp with no slope*}

test force-1.1 {FORCE from 500 to 900 ns of the second frame only} -body {
    cmp_latch::force {{rest 0 0} {rest 0 1}} 3.3
} -result {0 0 1500.0000n 0 1501.0000n 3.3 1900.0000n 3.3 1901.0000n 0}

test force-1.2 {a frame without a FORCE setting is refused} -body {
    cmp_latch::force {{rest 0}} 3.3
} -returnCodes error -match glob -result {*frame 0 has no FORCE setting*}

test crossing-1.1 {a rise through the threshold at 455 ns of the second frame} -body {
    cmp_latch::crossing [latch_waves {{} {cross 455}}] 1
} -match close -result 455e-9

test crossing-1.2 {a frame that stays below the threshold has no crossing} -body {
    cmp_latch::crossing [latch_waves {{cross 455} {}}] 1
} -result {}

test crossing-1.3 {a fall through the threshold is no crossing} -body {
    set waves [latch_waves {{cross 455}}]
    dict set waves inp [lmap value [dict get $waves inp] {expr {2.0 - $value}}]
    cmp_latch::crossing $waves 0
} -result {}

test crossing-1.4 {a garbled sample fails} -body {
    set waves [latch_waves {{cross 455}}]
    dict set waves inp [lreplace [dict get $waves inp] 300 300 oops]
    cmp_latch::crossing $waves 0
} -returnCodes error -match glob -result {*no number ("oops"*}

test lg-1.1 {LG rising at 460 ns and held: moved, complete, at the rail at the end} -body {
    set lg [cmp_latch::lg_frame [latch_waves {{up 460}}] 0 3.3]
    list [dict get $lg moved] [dict get $lg complete] [dict get $lg end] [expr {1e9 * [dict get $lg reached]}]
} -match close -result {1 1 3.3 460.0}

test lg-1.2 {LG falling back at 520 ns does not complete} -body {
    set lg [cmp_latch::lg_frame [latch_waves {{} {up 505 down 520}}] 1 3.3]
    list [dict get $lg moved] [dict get $lg complete] [dict get $lg end]
} -result {1 0 0.0}

test judge-1.1 {a crossing at 440 ns that sets and holds LG is no error} -body {
    judged {{cross 440 up 460}} {{step 1.0 0}}
} -result {{}}

test judge-1.2 {a crossing at 465 ns, 35 ns before the close, that leaves LG low} -body {
    judged {{cross 465}} {{step 0.6 0}}
} -result {{{a crossing well before the close left LG low}}}

test judge-1.3 {a crossing at 475 ns, inside the last 30 ns, may leave LG low} -body {
    judged {{cross 475}} {{step 0.6 0}}
} -result {{}}

test judge-1.4 {LG set and lost before reset} -body {
    judged {{cross 440 up 460 down 600}} {{step 1.0 0}}
} -result {{{LG moved and did not complete and hold until reset} {a crossing well before the close left LG low}}}

test judge-1.5 {LG resting at half the supply} -body {
    judged {{cross 490 up 505 level 1.65}} {{step 0.6 0}}
} -result {{{LG rests between the rails} {LG moved and did not complete and hold until reset}}}

test judge-1.6 {FORCE that leaves LG low, then FORCE that sets it} -body {
    judged {{} {up 510}} {{rest 0 1} {rest 0 1}}
} -result {{{FORCE left LG low}} {}}

test judge-1.7 {LG set with neither a crossing nor FORCE} -body {
    judged {{up 700}} {{rest 0 0}}
} -result {{{LG moved with neither a crossing nor FORCE}}}

test judge-1.8 {a latch that reset does not clear} -body {
    judged {{cross 440 up 460} {reset_level 3.3 cross 440 up 100}} {{step 1.0 0} {step 1.0 0}}
} -result {{} {{reset did not clear LG}}}

test judge-1.9 {the latch time is where the latch node first leaves rest} -body {
    set waves [latch_waves {{} {cross 440 up 463}}]
    dict get [cmp_latch::judge $waves 1 3.3 {step 1.0 0}] latch
} -match close -result 462.1e-9

test judge-1.10 {a run without LG fails} -body {
    set waves [latch_waves {{cross 440 up 460}}]
    cmp_latch::judge [dict remove $waves lg] 0 3.3 {step 1.0 0}
} -returnCodes error -match glob -result {*lg*}

# judged frames for the summary: charge, latch time in ns, LG at the end and faults, with an
# optional crossing in ns
proc results {rows} {
    lmap {charge latch end faults} $rows {
        set crossing ""
        if {[llength $charge] == 2} { lassign $charge charge crossing }
        dict create charge $charge latch [expr {$latch eq "" ? "" : $latch * 1e-9}] \
            crossing [expr {$crossing eq "" ? "" : $crossing * 1e-9}] \
            lg_end $end lg_reached "" set [expr {$end > 1.65}] faults $faults
    }
}

test summary-1.1 {frames in the window, their first and last latch moves and the widest step} -body {
    set figures [cmp_latch::summary step [results {
        0.60 470 3.3 {}
        0.58 490 3.3 {}
        0.57 495.5 3.3 {}
        0.56 "" 0.0 {}
    }] {480e-9 510e-9}]
    pick $figures {step_errors step_frames step_first_ns step_last_ns step_widest_step_ns}
} -match close -result {0 2 490.0 495.5 5.5}

test summary-1.2 {the lowest set LG and the highest clear LG, in both orders} -body {
    set one [cmp_latch::summary ramp [results {1 490 3.25 {} 2 485 3.29 {} 3 "" 0.01 {} 4 "" 0.002 {}}] {480e-9 510e-9}]
    set two [cmp_latch::summary ramp [results {1 490 3.29 {} 2 485 3.25 {} 3 "" 0.002 {} 4 "" 0.01 {}}] {480e-9 510e-9}]
    list {*}[pick $one {ramp_lg_set_min_v ramp_lg_clear_max_v}] {*}[pick $two {ramp_lg_set_min_v ramp_lg_clear_max_v}]
} -match close -result {3.25 0.01 3.25 0.01}

test summary-1.4 {the latest crossing that set LG and the earliest that left it low, in both orders} -body {
    set one [cmp_latch::summary step [results {
        {0.57 469.5} 499 3.3 {} {0.56 471.2} 502 0.0 {} {0.565 470.4} 501 0.0 {} {0.58 465.0} 490 3.3 {}
    }] {480e-9 510e-9}]
    set two [cmp_latch::summary step [results {
        {0.58 465.0} 490 3.3 {} {0.565 470.4} 501 0.0 {} {0.56 471.2} 502 0.0 {} {0.57 469.5} 499 3.3 {}
    }] {480e-9 510e-9}]
    set keys {step_latest_set_crossing_ns step_earliest_lost_crossing_ns}
    concat [pick $one $keys] [pick $two $keys]
} -match close -result {469.5 470.4 469.5 470.4}

test summary-1.3 {every fault of every frame counts} -body {
    dict get [cmp_latch::summary checks [results {
        0 "" 0.0 {{FORCE left LG low}}
        0 "" 1.6 {{LG rests between the rails} {LG moved and did not complete and hold until reset}}
    }]] checks_errors
} -result 3

test simulate-1.1 {outside signoff the testbench has no run folder and fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    cmp_latch::simulate checks {{rest 0 0}} 3.3
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

cleanupTests
