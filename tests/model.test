package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $tests_folder] scripts model_records.tcl]
source [file join $tests_folder waves.tcl]
set cases [file join $tests_folder cases]

# runs of the model binary and record folders, away from the working tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# response of poles in series to a unit step at t0, time constants in s
proc poles {taus t t0} {
    if {$t < $t0} { return 0.0 }
    set x [expr {$t - $t0}]
    if {[llength $taus] == 1} {
        return [expr {1.0 - exp(-$x / [lindex $taus 0])}]
    }
    lassign $taus first second
    expr {1.0 - ($first * exp(-$x / $first) - $second * exp(-$x / $second)) / ($first - $second)}
}

# csa run: 0.9 V in reset, 0.15 V pedestal settling with 110 ns, C_H 4 fF and C_L 16 fF,
# a 12 ns pole for the signal
proc csa_level {t} {
    set charges {0 0 0.2 0.6 1.0 0 10}
    set frame [expr {min(int($t / 1e-6), 6)}]
    set local [expr {$t - $frame * 1e-6}]
    set feedback [expr {$frame >= 5 ? 20.0 : 4.0}]
    set out [expr {0.9 + 0.15 * [poles {110e-9} $local 100e-9]}]
    set out [expr {$out + [lindex $charges $frame] / $feedback * [poles {12e-9} $local 411e-9]}]
    dict create out $out vpre 0.88 vthr [expr {$local < 500e-9 ? 1.58 : 2.58}] \
        charge [pulse $charges $t]
}

# cds run: OUT steps of 0.05, 0.15 and 0.25 V through a 10 ns pole, a divider of 0.9, SF1 of
# 0.95 through a further 20 ns pole, and 10 mV of S/H step once SH opens at 800 ns
proc cds_level {t} {
    set steps {0 0 0.05 0.15 0.25}
    set frame [expr {min(int($t / 1e-6), 4)}]
    set local [expr {$t - $frame * 1e-6}]
    set step [lindex $steps $frame]
    set out [expr {1.05 + $step * [poles {10e-9} $local 411e-9]}]
    set a [expr {0.4 + 0.9 * $step * [poles {10e-9} $local 411e-9]}]
    set b [expr {1.3 + 0.95 * 0.9 * $step * [poles {10e-9 20e-9} $local 411e-9] + ($local > 800e-9 ? 0.01 : 0.0)}]
    dict create out $out a $a b $b vref 0.4
}

# readout run: COL is 0.5 V plus 0.85 of B above 1.31 V during SEL
proc readout_level {t} {
    set levels {1.31 1.31 1.36 1.46 1.56}
    set frame [expr {min(int($t / 1e-6), 4)}]
    set local [expr {$t - $frame * 1e-6}]
    set b [lindex $levels $frame]
    dict create b $b col [expr {$local > 870e-9 ? 0.5 + 0.85 * ($b - 1.31) : 0.05}]
}

test delay-1.1 {one pole gives its time constant} -body {
    set times {}
    for {set step 0} {$step <= 400} {incr step} { lappend times [expr {$step * 1e-9}] }
    set values [lmap t $times {expr {2.0 + 0.5 * [poles {20e-9} $t 0]}}]
    model::delay $times $values 0 400e-9
} -match percent -result 20e-9

test delay-1.2 {poles in series add, for a falling edge too} -body {
    set times {}
    for {set step 0} {$step <= 600} {incr step} { lappend times [expr {$step * 1e-9}] }
    set values [lmap t $times {expr {1.0 - 0.3 * [poles {10e-9 30e-9} $t 0]}}]
    model::delay $times $values 0 600e-9
} -match percent -result 40e-9

test delay-1.3 {a window with no step fails} -body {
    model::delay {0 1e-9 2e-9} {1.0 1.0 1.0} 0 2e-9
} -returnCodes error -match glob -result {*no step*}

test delay-1.4 {an empty window fails} -body {
    model::delay {0 1e-9 2e-9} {1.0 1.5 2.0} 2e-9 1e-9
} -returnCodes error -match glob -result {*empty*}

test csa-1.1 {csa run gives C_H, C_L, levels, threshold and poles} -body {
    set csa [model::csa_parameters [synthetic 7 csa_level]]
    pick $csa {c_h c_l v_in pedestal v_pre v_thr_set v_thr_block tau_out tau_base baseline}
} -match percent -result [list 4.0 16.0 0.9 0.15 0.88 0.7 1.0 12.0 110.0 [expr {0.9 + 0.15 * (1 - exp(-280.0 / 110))}]]

test approach-1.1 {a single pole's time constant and final value, rising and falling} -body {
    set times {100e-9 200e-9 300e-9}
    concat [model::approach $times [lmap t $times {expr {0.8 - 0.2 * exp(-$t / 70e-9)}}]] \
        [model::approach $times [lmap t $times {expr {0.5 + 0.3 * exp(-$t / 150e-9)}}]]
} -match percent -result {70e-9 0.8 150e-9 0.5}

test approach-1.2 {a ramp does not settle and fails} -body {
    model::approach {0 1e-7 2e-7} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*do not settle*}

test difference-1.1 {a frame less the reference frame at the same time in the frame} -body {
    set waves [synthetic 3 {apply {t {
        set frame [expr {min(int($t / 1e-6), 2)}]
        dict create v [expr {0.1 * $frame + 1e6 * ($t - $frame * 1e-6)}]
    }}}]
    lindex [model::difference $waves v 2 0 2.1e-6 2.5e-6] 1
} -match glob -result {0.2* * 0.2*}

test difference-1.2 {a reference frame outside the run fails} -body {
    set waves [synthetic 2 {apply {t {dict create v 0.0}}}]
    model::difference $waves v 1 2 1.1e-6 1.5e-6
} -returnCodes error -match glob -result {*outside the run}

test approach-1.3 {unequal spacing fails} -body {
    model::approach {0 1e-7 3e-7} {0.1 0.2 0.25}
} -returnCodes error -match glob -result {*not equally spaced}

test csa-1.2 {csa run hands its OUT steps to the cds run} -body {
    dict get [model::csa_parameters [synthetic 7 csa_level]] steps
} -match percent -result {0.05 0.15 0.25}

test csa-1.3 {OUT that falls with charge fails} -body {
    model::csa_parameters [synthetic 7 {apply {t {
        set level [csa_level $t]
        dict set level out [expr {2.0 - [dict get $level out]}]
        return $level
    }}}]
} -returnCodes error -match glob -result {*did not rise*}

test cds-1.1 {cds run gives divider, SF1, levels and the B pole} -body {
    pick [model::cds_parameters [synthetic 5 cds_level]] {g_div g_sf1 v_ref b_rest hold_step tau_b}
} -match percent -result {0.9 0.95 0.4 1.3 0.01 20.0}

test cds-1.2 {cds run hands the held B levels to the readout run} -body {
    dict get [model::cds_parameters [synthetic 5 cds_level]] levels
} -match percent -result [list 1.31 [expr {1.31 + 0.855 * 0.05}] [expr {1.31 + 0.855 * 0.15}] [expr {1.31 + 0.855 * 0.25}]]

test readout-1.1 {readout run gives SF2 and the column level} -body {
    pick [model::readout_parameters [synthetic 5 readout_level]] {g_sf2 col_rest b_read}
} -match percent -result {0.85 0.5 1.31}

test parameters-1.1 {column level is carried back to B before the S/H step} -body {
    set csa [model::csa_parameters [synthetic 7 csa_level]]
    set cds [model::cds_parameters [synthetic 5 cds_level]]
    set readout [model::readout_parameters [synthetic 5 readout_level]]
    pick [model::parameters $csa $cds $readout 3.3] {v_dd c_h tau_base g_sf2 b_rest col_rest}
} -match percent -result [list 3.3 4.0 110.0 0.85 1.3 [expr {0.5 - 0.85 * 0.01}]]

test settings-1.1 {settings are written and read back} -setup {
    set path [makeFile {} model_settings.txt]
} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    model::write_parameters $path $parameters
    expr {[model::read_parameters $path] eq $parameters}
} -cleanup {
    removeFile model_settings.txt
} -result 1

test settings-1.2 {a garbled setting fails} -setup {
    set path [makeFile "c_h = 4.1\ng_sf2 = 0.8.5\n" model_settings.txt]
} -body {
    model::read_parameters $path
} -cleanup {
    removeFile model_settings.txt
} -returnCodes error -match glob -result {*:2: *not a setting}

test settings-1.3 {a setting given twice fails} -setup {
    set path [makeFile "c_h = 4.1\nc_h = 4.2\n" model_settings.txt]
} -body {
    model::read_parameters $path
} -cleanup {
    removeFile model_settings.txt
} -returnCodes error -match glob -result {*set twice}

test settings-1.4 {an empty file fails} -setup {
    set path [makeFile "" model_settings.txt]
} -body {
    model::read_parameters $path
} -cleanup {
    removeFile model_settings.txt
} -returnCodes error -match glob -result {*no setting}

test settings-2.1 {a parameter missing from the file fails and is named} -body {
    model::read_parameters [file join $cases model_parameters_missing.txt]
} -returnCodes error -match glob -result {*model_parameters_missing.txt: model parameter c_h is missing}

test settings-2.2 {a misspelt parameter fails, named with the one it leaves missing} -body {
    model::read_parameters [file join $cases model_parameters_misspelt.txt]
} -returnCodes error -match glob -result {*: model parameter taub is unknown to the model, and model parameter tau_b is missing}

test settings-2.3 {parameters for a run are checked before the model starts} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    model::simulate $scratch model_check [dict remove $parameters c_h g_sf1] {0}
} -returnCodes error -result {parameters of model_check: model parameters c_h and g_sf1 are missing}

# the model binary itself, as make model builds it; a missing binary fails these cases
proc model_binary {} {
    if {![file executable $model::binary]} {
        error "$model::binary is missing: make build/model/frames"
    }
    return $model::binary
}

test binary-1.1 {the model runs frames on a whole parameter set} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    model_binary
    lmap frame [model::simulate $scratch model_whole $parameters {0 1 10}] {lindex $frame 2}
} -result {0 0 1}

test binary-2.1 {the model stops on a missing plusarg and names it} -setup {
    set charges [file join $scratch model_stop.charges]
    set channel [open $charges w]
    puts $channel 0
    close $channel
} -body {
    set arguments [list +charges=$charges +values=[file join $scratch model_stop.csv]]
    dict for {name value} [model::read_parameters [file join $cases model_parameters.txt]] {
        if {$name ne "g_sf1"} {
            lappend arguments +$name=$value
        }
    }
    set code [catch {exec [model_binary] {*}$arguments 2>@1} message]
    list $code [regexp {model parameter g_sf1 is missing} $message]
} -result {1 1}

test values-1.1 {the model's frames are read} -setup {
    set path [makeFile "frame,charge_fc,col_v,gain_bit\n0,0.000000,0.500000,0\n1,10.000000,0.842000,1" model_values.csv]
} -body {
    model::read_values $path 2
} -cleanup {
    removeFile model_values.csv
} -result {{0.000000 0.500000 0} {10.000000 0.842000 1}}

test values-1.2 {a missing frame fails} -setup {
    set path [makeFile "frame,charge_fc,col_v,gain_bit\n0,0.000000,0.500000,0" model_values.csv]
} -body {
    model::read_values $path 2
} -cleanup {
    removeFile model_values.csv
} -returnCodes error -match glob -result {*holds 1 frames, not 2}

test values-1.3 {a garbled gain bit fails} -setup {
    set path [makeFile "frame,charge_fc,col_v,gain_bit\n0,0.000000,0.500000,x" model_values.csv]
} -body {
    model::read_values $path 1
} -cleanup {
    removeFile model_values.csv
} -returnCodes error -match glob -result {*not a frame}

test values-1.4 {another header fails} -setup {
    set path [makeFile "charge_fc,col_v,gain_bit\n0.000000,0.500000,0" model_values.csv]
} -body {
    model::read_values $path 1
} -cleanup {
    removeFile model_values.csv
} -returnCodes error -match glob -result {*not the model's}

test gain-2.1 {high-gain slope against the first empty frame} -body {
    model::high_gain {0 0 0.2 0.6 1.0} {0.5 0.5 0.536 0.608 0.68} {0 0 0 0 0}
} -match percent -result 180.0

test gain-2.2 {a frame read in low gain fails} -body {
    model::high_gain {0 0.2 1.0} {0.5 0.536 0.53} {0 0 1}
} -returnCodes error -match glob -result {*set the gain bit*}

test gain-2.3 {frames without an empty one fail} -body {
    model::high_gain {0.2 1.0} {0.536 0.68} {0 0}
} -returnCodes error -match glob -result {*no empty frame*}

test agreement-1.1 {error in percent of the transistors, low and high} -body {
    list [model::error_pct 194.0 200.0] [model::error_pct 206.0 200.0]
} -match percent -result {3.0 3.0}

test agreement-1.2 {a transistor gain that is not positive fails} -body {
    model::error_pct 194.0 0.0
} -returnCodes error -match glob -result {*not positive}

# frames of a pixel with 180 and 37 mV/fC, 0.5 V pedestal and its switch at 2.3 fC
proc transfer_frames {charges {offset 0}} {
    lmap charge $charges {
        if {$charge < 2.3} {
            list $charge [expr {0.5 + 0.18 * $charge}] 0
        } else {
            list $charge [expr {0.5 + 0.037 * $charge + $offset}] 1
        }
    }
}

test records-1.1 {steps reach their end without drift} -body {
    set steps [records::steps 0 30 0.05]
    list [llength $steps] [lindex $steps 0] [lindex $steps end]
} -result {601 0.00000 30.00000}

test records-1.2 {frames of both gains decode with no error} -body {
    pick [records::decode [transfer_frames {0 0.5 1 2 2.5 5 10 21.9}]] {hg_slope lg_slope inl_pct errors frames}
} -match close -result {0.18 0.037 0 0 7}

test records-1.3 {a low-gain line 30 mV high puts its small frames outside the band} -body {
    # the slope fit through the pedestal takes up part of the offset, and leaves 0.67 and
    # 0.65 fC at 2.5 and 3 fC against a band of 0.438 fC
    pick [records::decode [transfer_frames {0 0.5 1 2 2.5 3 21.9} 0.03]] {errors worst_error_fc worst_charge_fc}
} -match percent -result {2 0.6686 2.5}

test records-1.4 {frames without an empty one fail} -body {
    records::decode [transfer_frames {0.5 1 2.5 5}]
} -returnCodes error -match glob -result {*no empty frame*}

test records-1.5 {switching point between the last high-gain and the first low-gain frame} -body {
    records::switching_point [transfer_frames {0 1 2.2 2.4 5}]
} -match percent -result 2.3

test records-1.6 {a fixed seed gives the same sequence} -body {
    set first [records::sequence_charges 200 17]
    set second [records::sequence_charges 200 17]
    list [expr {$first eq $second}] [llength $first] [lindex $first 0]
} -result {1 200 0}

test records-2.1 {memory of empty frames after a large frame, either way} -body {
    set frames {{0 0.500 0} {0 0.502 0} {21 1.28 1} {0 0.497 0} {0 0.498 0} {22 1.32 1} {0 0.506 0}}
    records::memory $frames
} -match percent -result {0.006 2}

test records-2.2 {a sequence with no empty frame after a large one fails} -body {
    records::memory {{0 0.5 0} {0 0.5 0} {21 1.28 1} {5 0.68 1}}
} -returnCodes error -match glob -result {*no empty frame*}

# a parameter file where a model run leaves it
proc run_parameters {case corner} {
    set folder [file join $::scratch run spec model $corner]
    file mkdir $folder
    file copy -force [file join $::cases $case] [file join $folder parameters.txt]
    file join $folder parameters.txt
}

test records-3.1 {a record names the corner and the file of its parameters} -body {
    records::provenance [run_parameters model_parameters.txt slow]
} -match glob -result {corner slow parameters /*/run/spec/model/slow/parameters.txt}

test records-3.2 {a record inside the project names its parameters from the project's root} -body {
    dict get [records::provenance [file join $model::root build signoff pixel spec model typ parameters.txt]] parameters
} -result build/signoff/pixel/spec/model/typ/parameters.txt

test records-3.3 {parameters outside a model run have no corner and fail} -body {
    records::provenance [file join $cases model_parameters.txt]
} -returnCodes error -match glob -result {*model_parameters.txt is not the parameters of a model run*}

test records-3.4 {the records stop on a missing parameter before any frame} -body {
    records::main [list transfer [run_parameters model_parameters_missing.txt typ] [file join $scratch records]]
} -returnCodes error -match glob -result {*parameters.txt: model parameter c_h is missing}

test records-3.5 {the records stop on a misspelt parameter} -body {
    records::main [list sequence [run_parameters model_parameters_misspelt.txt typ] [file join $scratch records]]
} -returnCodes error -match glob -result {*parameters.txt: model parameter taub is unknown to the model, *}

test records-3.6 {CSVs carry the provenance as comments ahead of their header} -setup {
    set path [file join $scratch stamp.csv]
    set channel [open $path w]
    puts $channel "charge_fc,col_v\n1,2"
    close $channel
} -body {
    records::stamp $path {corner typ parameters build/signoff/pixel/spec/model/typ/parameters.txt}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trim $text] \n
} -result {{# corner = typ} {# parameters = build/signoff/pixel/spec/model/typ/parameters.txt} charge_fc,col_v 1,2}

file delete -force $scratch
cleanupTests
