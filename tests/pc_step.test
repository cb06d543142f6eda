package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests_folder] scripts]
source [file join $scripts pc_step.tcl]
source [file join $tests_folder waves.tcl]

# five frames of the bench: LG rises at 500 ns in frames 2 and 3 and falls 5 ns into the next
# frame, and OUT steps from the frame's level towards the given step with time constant tau
proc forced_frames {on off args} {
    set options [dict merge {levels {0.86 0.86 0.86 0.86 0.86} tau 20e-9 tau_disabled 20e-9
        lg_running {2 3} lg_disabled {2 3}} $args]
    synthetic 5 [list apply {{on off options t} {
        set frame [expr {min(int($t / 1e-6), 4)}]
        set local [expr {$t - $frame * 1e-6}]
        set base [lindex [dict get $options levels] $frame]
        set values [dict create]
        foreach name {out out_disabled} steps [list $on $off] lg {lg_running lg_disabled} \
            tau {tau tau_disabled} {
            set forced [expr {$frame in [dict get $options $lg]}]
            set held [expr {$frame - 1 in [dict get $options $lg]}]
            set level $base
            if {$forced && $local >= 500e-9} {
                set step [lindex $steps [expr {$frame - 2}]]
                if {$step eq ""} {
                    set step 0.0
                }
                set rise [expr {1 - exp(-($local - 500e-9) / [dict get $options $tau])}]
                set level [expr {$base + $step * $rise}]
            }
            dict set values $name $level
            set high [expr {($forced && $local >= 500e-9) || ($held && $local < 5e-9)}]
            dict set values [expr {$name eq "out" ? "lg" : "lg_disabled"}] [expr {$high ? 3.3 : 0.0}]
        }
        return $values
    }} $on $off $options]
}

proc suppression {on off} {
    dict get [pc_step::figures [forced_frames $on $off] 3.3] suppression_db
}

proc write_waves {path waves} {
    set channel [open $path w]
    foreach t [dict get $waves time] out [dict get $waves out] lg [dict get $waves lg] \
        off [dict get $waves out_disabled] lg_off [dict get $waves lg_disabled] {
        puts $channel "$t $out $t $lg $t $off $t $lg_off"
    }
    close $channel
}

# the post script in a run folder; gives its exit code and what it printed
proc run_script {folder} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 3.3
    set code [catch {exec [info nameofexecutable] [file join $::scripts pc_step.tcl] 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    array set ::env $saved
    list $code $output
}

test pc_step-1.1 {worst suppression of two forced frames, worst first} -body {
    suppression {0.010 0.002} {-0.100 -0.100}
} -match percent -result 20.0

test pc_step-1.2 {worst suppression of two forced frames, worst last} -body {
    suppression {0.002 -0.010} {-0.100 -0.100}
} -match percent -result 20.0

test pc_step-1.3 {each step in mV with its sign, and the worst ratio from unequal disabled steps} -body {
    set figures [pc_step::figures [forced_frames {0.4e-3 -1.5e-3} {-0.160 -0.120}] 3.3]
    pick $figures {step_frame2_mv step_frame3_mv step_disabled_frame2_mv step_disabled_frame3_mv suppression_db}
} -match percent -result [list 0.4 -1.5 -160 -120 [expr {20 * log10(120 / 1.5)}]]

test pc_step-1.4 {steps against the mean of frames 1 and 4, whatever frame 0 rests at} -body {
    set waves [forced_frames {1e-3 2e-3} {-0.1 -0.1} levels {0.5 0.858 0.86 0.86 0.862}]
    pick [pc_step::figures $waves 3.3] {step_frame2_mv step_frame3_mv}
} -match percent -result {1.0 2.0}

test pc_step-1.5 {a step that has settled by the window is read whole} -body {
    set waves [forced_frames {2e-3 2e-3} {-0.15 -0.15} tau 40e-9 tau_disabled 40e-9]
    pick [pc_step::figures $waves 3.3] {step_frame2_mv step_disabled_frame3_mv}
} -match percent -result {2.0 -150}

test pc_step-2.1 {OUT still moving late in the signal phase fails} -body {
    pc_step::figures [forced_frames {1e-3 1e-3} {-0.15 -0.15} tau_disabled 100e-9] 3.3
} -returnCodes error -match glob -result {out_disabled of frame 2 moved * so it has not settled}

test pc_step-2.2 {a forced frame whose LG stays low fails} -body {
    pc_step::figures [forced_frames {1e-3 1e-3} {-0.15 -0.15} lg_running {3}] 3.3
} -returnCodes error -result {forced frame 2 has lg low}

test pc_step-2.3 {LG set in an unforced frame fails} -body {
    pc_step::figures [forced_frames {1e-3 1e-3} {-0.15 -0.15} lg_disabled {2 3 4}] 3.3
} -returnCodes error -result {unforced frame 4 has lg_disabled set}

test pc_step-2.4 {a disabled step too small to compare with fails} -body {
    pc_step::figures [forced_frames {1e-4 1e-4} {-0.15 -0.005}] 3.3
} -returnCodes error -match glob -result {disabled step of frame 3 is -5 mV*did not close}

test pc_step-3.1 {the script prints each step and the suppression} -setup {
    set folder [makeDirectory pc_step_good]
    write_waves [file join $folder pc_step.txt] [forced_frames {0.010 0.002} {-0.100 -0.100}]
} -body {
    lassign [run_script $folder] code output
    regexp -line {^suppression_db = (\S+)$} $output -> worst
    list $code [llength [split $output \n]] [near 1e-2 0 20.0 $worst]
} -cleanup {
    removeDirectory pc_step_good
} -result {0 5 1}

test pc_step-3.2 {a missing wave file fails the script} -setup {
    set folder [makeDirectory pc_step_missing]
} -body {
    run_script $folder
} -cleanup {
    removeDirectory pc_step_missing
} -match glob -result {1 *file not found*pc_step.txt*}

test pc_step-3.3 {a garbled wave file fails the script} -setup {
    set folder [makeDirectory pc_step_garbled]
    file copy [file join $tests_folder cases garbled_text.txt] [file join $folder pc_step.txt]
} -body {
    run_script $folder
} -cleanup {
    removeDirectory pc_step_garbled
} -match glob -result {1 *expected 8 columns*}

test pc_step-3.4 {a run that stops before the last frame's window fails the script} -setup {
    set folder [makeDirectory pc_step_short]
    set waves [forced_frames {0.010 0.002} {-0.100 -0.100}]
    set last [lsearch -real -sorted [dict get $waves time] 4.7e-6]
    dict for {name values} $waves {
        dict set waves $name [lrange $values 0 $last]
    }
    write_waves [file join $folder pc_step.txt] $waves
} -body {
    run_script $folder
} -cleanup {
    removeDirectory pc_step_short
} -match glob -result {1 *outside data range*}

test pc_step-3.5 {a file without the disabled pair's LG fails the script} -setup {
    set folder [makeDirectory pc_step_three]
    set waves [forced_frames {0.010 0.002} {-0.100 -0.100}]
    set channel [open [file join $folder pc_step.txt] w]
    foreach t [dict get $waves time] out [dict get $waves out] lg [dict get $waves lg] \
        off [dict get $waves out_disabled] {
        puts $channel "$t $out $t $lg $t $off"
    }
    close $channel
} -body {
    run_script $folder
} -cleanup {
    removeDirectory pc_step_three
} -match glob -result {1 *expected 8 columns, found 6*}

cleanupTests
