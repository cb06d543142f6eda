source [file join [file dirname [info script]] noise.tcl]

namespace eval check {
    variable folders 9
    variable frames 50
    variable first_seed 101
    variable step 0.5e-9
    # where B is held after SH opens, in each frame
    variable read_at 860e-9
    # white level of the gate-referred channel density, taken between these frequencies
    variable white {100e3 10e6}
}

# 95% interval of an rms taken from count values about their own mean, from the chi-square
# distribution of count - 1 degrees of freedom (Wilson and Hilferty)
proc check::interval {rms count} {
    if {$count < 3} {
        error "an interval needs at least 3 values, got $count"
    }
    set freedom [expr {$count - 1}]
    set bounds {}
    foreach z {1.959964 -1.959964} {
        set a [expr {2.0 / (9 * $freedom)}]
        set chi [expr {$freedom * (1 - $a + $z * sqrt($a)) ** 3}]
        lappend bounds [expr {$rms * sqrt($freedom / $chi)}]
    }
    return $bounds
}

# rms of values about their mean
proc check::rms {values} {
    set count [llength $values]
    if {$count < 2} {
        error "an rms needs at least 2 values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# the median of a list
proc check::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        error "no values to take a median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

# white gate-referred density of the input device's channel noise, V^2/Hz, from .noise at B
# over the probe's transfer to B
proc check::density {spectra transfer} {
    variable white
    lassign $white from to
    lassign $transfer frequencies re im
    set values {}
    foreach f $frequencies value [dict get $spectra input_channel] r $re i $im {
        if {$f >= $from && $f <= $to} {
            lappend values [expr {$value / ($r * $r + $i * $i)}]
        }
    }
    median $values
}

proc check::main {} {
    variable folders
    variable frames
    variable first_seed
    variable step
    variable read_at
    set folder [spice::setting SIGNOFF_DIR]

    # estimates for the input device's white channel noise alone
    set text [noise::prepare]
    set cdet $::noise::detector
    set signal [noise::transfers check_signal signal $cdet {detector_ac probe_input} {xpix.b xpix.out}]
    set baseline [noise::transfers check_baseline baseline $cdet {probe_input} [list xpix.out [noise::a_node]]]
    set spectra [noise::spectra check_spectra signal $cdet [dict create input_channel \
        [dict get $::noise::groups input_channel]]]
    set density [density $spectra [dict get $signal probe_input xpix.b]]
    set gain [noise::charge_gain [dict get $signal detector_ac xpix.b]]
    set out_to_b [noise::out_to_b $signal]
    lassign [dict get $signal probe_input xpix.b] frequencies re im
    set white [lmap r $re i $im {expr {$density * ($r * $r + $i * $i)}}]
    lassign [noise::variances $frequencies $white [dict get $signal probe_input xpix.b] \
        [noise::stored [dict get $baseline probe_input]] $out_to_b $::noise::t_cds] static two_phase
    set to_electrons [expr {1.0 / $gain / $::noise::electron}]

    # the same source as a seeded random gate voltage in transient, one run folder and seed a worker
    set sigma [expr {sqrt($density / (2 * $step))}]
    set transient_netlist [file join $folder probed_transient.spice]
    set channel [open $transient_netlist w]
    puts $channel [dict get [noise::probe_netlist $text [format "trrandom(2 %g 0 %g 0)" $step $sigma]] text]
    close $channel
    set stop [format %.0fn [expr {1e3 * $frames}]]
    set jobs {}
    for {set index 0} {$index < $folders} {incr index} {
        set run [file join $folder run_$index]
        file mkdir $run
        set seed [expr {$first_seed + $index}]
        set channel [open [file join $run check.sp] w]
        puts $channel "laurel-frontend noise check, seed $seed"
        puts $channel ".include [spice::setting SIGNOFF_HEADER]"
        puts $channel ".include $transient_netlist"
        puts $channel ".include $::spice::root/benches/frame.sp"
        puts $channel ".param probe_input=0 probe_load=0\nvforce force 0 0\nvtp tp 0 0\nidetector in charge 0"
        set measures {}
        for {set frame 1} {$frame < $frames} {incr frame} {
            lappend measures [format "meas tran held_%d find v(xpix.b) at=%.1fn" $frame \
                [expr {1e9 * ([frames::start $frame] + $read_at)}]]
        }
        puts $channel [join [list ".control" "set rndseed=$seed" "optran 1 1 1 10n 50u 0" \
            "save v(xpix.b)" "tran 0.1n $stop 0 [format %g $step]" {*}$measures ".endc" ".end"] \n]
        close $channel
        lappend jobs [open "|ngspice -b [file join $run check.sp] 2>@1" r]
    }
    set failed {}
    set index 0
    foreach job $jobs {
        set log [read $job]
        set channel [open [file join $folder run_$index check.log] w]
        puts -nonewline $channel $log
        close $channel
        if {[catch {close $job} message] || [regexp -nocase {\merror\M|timestep too small} $log]} {
            lappend failed "run $index (see [file join $folder run_$index check.log])"
        }
        incr index
    }
    if {[llength $failed]} {
        error "ngspice failed in the noise check: [join $failed {; }]"
    }

    # held value of B in every frame but each run's first
    set values {}
    for {set index 0} {$index < $folders} {incr index} {
        set path [file join $folder run_$index check.log]
        set channel [open $path r]
        set log [read $channel]
        close $channel
        for {set frame 1} {$frame < $frames} {incr frame} {
            if {![regexp -line "^held_$frame\\s*=\\s*(\\S+)" $log - value] || ![string is double -strict $value]} {
                error "$path: no held value of B in frame $frame"
            }
            lappend values $value
        }
    }
    set measured [expr {[rms $values] * $to_electrons}]
    lassign [interval $measured [llength $values]] low high
    set two_phase_e [expr {sqrt($two_phase) * $to_electrons}]
    frames::report [dict create frames [llength $values] transient_e $measured transient_low_e $low \
        transient_high_e $high two_phase_e $two_phase_e static_e [expr {sqrt($static) * $to_electrons}] \
        density_nv [expr {1e9 * sqrt($density)}] passed [expr {$two_phase_e >= $low}]]
}

if {[info script] eq $::argv0} {
    frames::bench check::main
}
