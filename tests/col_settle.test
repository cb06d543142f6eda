package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests_folder] scripts]
source [file join $scripts col_settle.tcl]
source [file join $tests_folder waves.tcl]

# five frames of the bench: SEL rises over 1 ns from 870 ns, COL rises from zero towards the
# frame's level with the frame's time constant while SEL is high, and B holds the frame's level
proc column_frames {taus levels {holds {0 2.4 1.0 2.4 1.0}} {sel_at 870e-9}} {
    synthetic 5 [list apply {{taus levels holds sel_at t} {
        set frame [expr {min(int($t / 1e-6), 4)}]
        set local [expr {$t - $frame * 1e-6}]
        set sel [expr {3.3 * min(max(($local - $sel_at) / 1e-9, 0.0), 1.0)}]
        if {$local >= 950e-9} {
            set sel 0.0
        }
        set col 0.0
        if {$local >= 870e-9 && $local < 950e-9} {
            set col [expr {[lindex $levels $frame] * (1 - exp(-($local - 870e-9) / [lindex $taus $frame]))}]
        }
        dict create col $col sel $sel b [lindex $holds $frame]
    }} $taus $levels $holds $sel_at]
}

# settling time of such a rise, measured against COL 79 ns after SEL
proc expected_ns {tau_ns} {
    set rest [expr {exp(-79.0 / $tau_ns)}]
    expr {-$tau_ns * log(0.005 * (1 - $rest) + $rest)}
}

proc write_waves {path waves} {
    set channel [open $path w]
    foreach t [dict get $waves time] col [dict get $waves col] sel [dict get $waves sel] b [dict get $waves b] {
        puts $channel "$t $col $t $sel $t $b"
    }
    close $channel
}

# the post script in a run folder; gives its exit code and what it printed
proc run_script {folder} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 3.3
    set code [catch {exec [info nameofexecutable] [file join $::scripts col_settle.tcl] 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    array set ::env $saved
    list $code $output
}

test col_settle-1.1 {each case against its own rise, the slowest in the middle} -body {
    set waves [column_frames {1e-9 8e-9 12e-9 10e-9 6e-9} {0 1.4 0.3 1.4 0.3}]
    pick [col_settle::figures $waves 3.3] {time_ns top_gain_set_ns bottom_ns top_ns bottom_gain_set_ns}
} -match percent -result [lmap tau {12 8 12 10 6} {expected_ns $tau}]

test col_settle-1.2 {the slowest case last} -body {
    set waves [column_frames {1e-9 6e-9 8e-9 10e-9 12e-9} {0 0.3 1.4 0.3 1.4}]
    pick [col_settle::figures $waves 3.3] {time_ns top_gain_set_ns bottom_gain_set_ns}
} -match percent -result [lmap tau {12 6 12} {expected_ns $tau}]

test col_settle-1.3 {the slowest case first} -body {
    set waves [column_frames {1e-9 12e-9 6e-9 8e-9 10e-9} {0 1.4 0.3 1.4 0.3}]
    pick [col_settle::figures $waves 3.3] {time_ns top_gain_set_ns}
} -match percent -result [lmap tau {12 12} {expected_ns $tau}]

test col_settle-1.4 {B and COL of each case at SEL and at the end of its window} -body {
    set waves [column_frames {1e-9 8e-9 8e-9 8e-9 8e-9} {0 1.4 0.3 1.5 0.25} {0 2.4 1.0 2.3 0.9}]
    pick [col_settle::figures $waves 3.3] {top_gain_set_b_v bottom_b_v top_b_v bottom_gain_set_b_v \
        top_col_v bottom_gain_set_col_v}
} -match percent -result {2.4 1.0 2.3 0.9 1.5 0.25}

test col_settle-2.1 {COL falling after SEL fails} -body {
    set waves [column_frames {1e-9 8e-9 8e-9 8e-9 8e-9} {0 1.4 -0.3 1.4 0.3}]
    col_settle::figures $waves 3.3
} -returnCodes error -match glob -result {COL of frame 2 moved from *not up by*}

test col_settle-2.2 {a SEL that never rises fails} -body {
    set waves [column_frames {1e-9 8e-9 8e-9 8e-9 8e-9} {0 1.4 0.3 1.4 0.3} {0 2.4 1.0 2.4 1.0} 960e-9]
    col_settle::figures $waves 3.3
} -returnCodes error -match glob -result {*no rise crossing*}

test col_settle-2.3 {a SEL that rises late fails} -body {
    set waves [column_frames {1e-9 8e-9 8e-9 8e-9 8e-9} {0 1.4 0.3 1.4 0.3} {0 2.4 1.0 2.4 1.0} 880e-9]
    col_settle::figures $waves 3.3
} -returnCodes error -match glob -result {SEL of frame 1 rose at 1880.5 ns, not at its edge}

test col_settle-2.4 {COL still rising when SEL falls fails} -body {
    set waves [column_frames {1e-9 8e-9 8e-9 300e-9 8e-9} {0 1.4 0.3 1.4 0.3}]
    col_settle::figures $waves 3.3
} -returnCodes error -result {COL of frame 3 did not settle before SEL fell}

test col_settle-3.1 {the script prints every case and the worst} -setup {
    set folder [makeDirectory col_settle_good]
    write_waves [file join $folder col_settle.txt] [column_frames {1e-9 8e-9 12e-9 10e-9 6e-9} {0 1.4 0.3 1.4 0.3}]
} -body {
    lassign [run_script $folder] code output
    regexp -line {^time_ns = (\S+)$} $output -> worst
    list $code [llength [split $output \n]] [near 1e-2 0 [expected_ns 12] $worst]
} -cleanup {
    removeDirectory col_settle_good
} -result {0 13 1}

test col_settle-3.2 {a missing wave file fails the script} -setup {
    set folder [makeDirectory col_settle_missing]
} -body {
    run_script $folder
} -cleanup {
    removeDirectory col_settle_missing
} -match glob -result {1 *file not found*col_settle.txt*}

test col_settle-3.3 {a garbled wave file fails the script} -setup {
    set folder [makeDirectory col_settle_garbled]
    file copy [file join $tests_folder cases garbled_text.txt] [file join $folder col_settle.txt]
} -body {
    run_script $folder
} -cleanup {
    removeDirectory col_settle_garbled
} -match glob -result {1 *expected 6 columns*}

test col_settle-3.4 {a run that stops before the last case fails the script} -setup {
    set folder [makeDirectory col_settle_short]
    set waves [column_frames {1e-9 8e-9 12e-9 10e-9 6e-9} {0 1.4 0.3 1.4 0.3}]
    set last [lsearch -real -sorted [dict get $waves time] 4.5e-6]
    dict for {name values} $waves {
        dict set waves $name [lrange $values 0 $last]
    }
    write_waves [file join $folder col_settle.txt] $waves
} -body {
    run_script $folder
} -cleanup {
    removeDirectory col_settle_short
} -match glob -result {1 *no rise crossing*}

test col_settle-3.5 {a file without the B column fails the script} -setup {
    set folder [makeDirectory col_settle_two]
    set waves [column_frames {1e-9 8e-9 12e-9 10e-9 6e-9} {0 1.4 0.3 1.4 0.3}]
    set channel [open [file join $folder col_settle.txt] w]
    foreach t [dict get $waves time] col [dict get $waves col] sel [dict get $waves sel] {
        puts $channel "$t $col $t $sel"
    }
    close $channel
} -body {
    run_script $folder
} -cleanup {
    removeDirectory col_settle_two
} -match glob -result {1 *expected 6 columns, found 4*}

cleanupTests
