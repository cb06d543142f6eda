source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] cycle.tcl]
source [file join [file dirname [info script]] wires.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable t_cds 410e-9
    variable gain_frequency 100e3
    variable sweep {dec 100 100 10g}
    variable detector 70
    variable detectors {30 50 70 90 110 130 150}
    # the baseline's time from reset opening to the clamp opening, for the sweep's residual
    variable baseline_time 290e-9

    # hg_enc takes the two-phase estimate, which the seeded transient of the input device's channel
    # noise has checked (make noise-check)
    variable row_estimate two_phase

    # noise mechanisms of the kit's MOS devices, as ngspice names their vectors
    variable mechanisms {flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell}

    # configurations: rst, bline and cdsg levels (fractions of VDD), force, comparator load on
    variable configurations {
        signal   {0 0 0 0 1}
        baseline {0 1 1 0 1}
        reset    {1 1 1 0 1}
        low      {0 0 0 1 0}
    }
}

# the netlist with a 0 V source in series with the gates of the input device (gate IN, a terminal
# on the csa's CASCODE) and of the load (gate VBP, a terminal on the csa's LOAD), for transfers and
# sources; these devices are in the csa, or in the pixel where it is the tile's flat extraction,
# whose nets inside the csa are named xcsa_NET. input_transient is added to the input device's
# source, such as a trrandom term
proc noise::probe_netlist {text {input_transient ""}} {
    if {[spice::flat $text]} {
        set cell pixel
        set prefix xcsa_
    } else {
        set cell csa
        set prefix ""
    }
    set lines [split $text \n]
    set result {}
    set inside 0
    set seen 0
    set found [dict create input 0 load 0]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
            set seen 1
        } elseif {$inside && $keyword eq ".ends"} {
            if {![dict get $found input] || ![dict get $found load]} {
                error "the $cell holds no input device (gate IN, CASCODE) or no load (gate VBP, LOAD)"
            }
            lappend result [string trimright "vprobe_input input_gate IN dc 0 ac {probe_input} $input_transient"] \
                "vprobe_load load_gate VBP dc 0 ac {probe_load}"
            set inside 0
        } elseif {$inside && [string match -nocase x* $keyword] && [llength $words] > 5 \
                && [string match -nocase {sg13_hv_[np]mos} [lindex $words 5]]} {
            lassign [lmap word [lrange $words 1 3] {string tolower $word}] drain gate source
            if {$gate eq "in" && "${prefix}cascode" in [list $drain $source]} {
                lset words 2 input_gate
                dict incr found input
                set line [join $words { }]
            } elseif {$gate eq "vbp" && "${prefix}load" in [list $drain $source]} {
                lset words 2 load_gate
                dict incr found load
                set line [join $words { }]
            }
        }
        lappend result $line
    }
    if {$inside} {
        error "the $cell subcircuit has no .ends"
    }
    if {!$seen} {
        error "the netlist holds no csa subcircuit"
    }
    dict create text [join $result \n] input [dict get $found input] load [dict get $found load]
}

# transistors of one subcircuit, as ngspice names their noise vectors under the given prefix
# (n.xpix.xcsa for the csa in the pixel), each with its gate, drain and source
proc noise::devices {text cell prefix} {
    set names {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $keyword] && [llength $words] > 5} {
            set model [string tolower [lindex $words 5]]
            if {[string match {sg13_hv_[np]mos} $model]} {
                lappend names [list $prefix.$keyword.n$model \
                    [string tolower [lindex $words 2]] [string tolower [lindex $words 1]] \
                    [string tolower [lindex $words 3]]]
            }
        }
    }
    if {![llength $names]} {
        error "no transistor found in $cell"
    }
    return $names
}

# deck lines of one configuration at one detector capacitance
proc noise::circuit {configuration cdet {probes {}}} {
    variable configurations
    lassign [dict get $configurations $configuration] rst bline cdsg force unlatched
    set vdd [frames::supply]
    set parameters [dict merge {detector_ac 0 probe_input 0 probe_load 0} $probes]
    set line [format ".param cdet=%gf rst_level=%g bline_level=%g cdsg_level=%g force_level=%g unlatched=%g" \
        $cdet [expr {$rst * $vdd}] [expr {$bline * $vdd}] [expr {$cdsg * $vdd}] \
        [expr {$force * $vdd}] [expr {$unlatched * $vdd}]]
    dict for {name value} $parameters {
        append line " $name=$value"
    }
    list ".include @ROOT@/benches/noise.sp" $line "rhold [a_node] vref 100g noisy=0"
}

# A inside cds, and OUT of the pixel
proc noise::a_node {} {
    spice::inner xcds a
}

# one ngspice run on the probed netlist
proc noise::run {name lines} {
    variable netlist
    spice::run $name [join $lines \n] $netlist
    spice::setting SIGNOFF_DIR
}

# signoff's netlist with the probe sources, written into the run folder, and the budget's groups
# of noise vectors; returns the netlist's text
proc noise::prepare {} {
    variable netlist
    variable groups
    set channel [open [spice::setting SIGNOFF_NETLIST] r]
    set text [read $channel]
    close $channel
    set netlist [file join [spice::setting SIGNOFF_DIR] probed.spice]
    set channel [open $netlist w]
    puts $channel [dict get [probe_netlist $text] text]
    close $channel
    set groups [budget_groups $text]
    return $text
}

# complex gain from OUT to B at the gain frequency, from the detector's AC response
proc noise::out_to_b {signal} {
    variable gain_frequency
    lassign [at [dict get $signal detector_ac xpix.b] $gain_frequency] br bi
    lassign [at [dict get $signal detector_ac xpix.out] $gain_frequency] or oi
    set magnitude [expr {$or * $or + $oi * $oi}]
    list [expr {($br * $or + $bi * $oi) / $magnitude}] [expr {($bi * $or - $br * $oi) / $magnitude}]
}

# complex AC response of the named nodes to each source in turn: a dict by source of dicts by
# node of {frequencies re im}
proc noise::transfers {name configuration cdet sources nodes} {
    variable sweep
    set lines {".control"}
    set folder [spice::setting SIGNOFF_DIR]
    set index 0
    foreach source $sources {
        set probes [dict create $source 1]
        if {$index == 0} {
            set circuit [circuit $configuration $cdet $probes]
        } else {
            lappend lines "alterparam detector_ac=0" "alterparam probe_input=0" "alterparam probe_load=0" \
                "alterparam $source=1" "reset"
        }
        set data [file join $folder ${name}_$source.txt]
        lappend lines "ac $sweep" "wrdata $data [join [lmap node $nodes {format "v(%s)" $node}] { }]" "destroy all"
        incr index
    }
    lappend lines ".endc"
    run $name [concat $circuit $lines]
    set result [dict create]
    foreach source $sources {
        set rows [measure::read_columns [file join $folder ${name}_$source.txt] [expr {3 * [llength $nodes]}]]
        set frequencies [measure::column $rows 0]
        set column 1
        foreach node $nodes {
            dict set result $source $node [list $frequencies [measure::column $rows $column] \
                [measure::column $rows [expr {$column + 1}]]]
            incr column 3
        }
    }
    return $result
}

# integrated output noise, V rms, at an output such as in or xpix.out,xpix.xcds_a: of every source, or
# of one device's
proc noise::integrated {name configuration cdet output {device ""}} {
    variable sweep
    set folder [spice::setting SIGNOFF_DIR]
    set data [file join $folder $name.txt]
    variable mechanisms
    if {$device eq ""} {
        set total "let selected = onoise_total"
    } else {
        set total "let selected = sqrt([join [lmap mechanism $mechanisms {format "onoise_total_%s_%s^2" $device $mechanism}] { + }])"
    }
    run $name [concat [circuit $configuration $cdet {detector_ac 1}] [list ".control" \
        "noise v($output) idetector $sweep [expr {$device eq "" ? "" : 1}]" "setplot noise2" \
        $total "wrdata $data selected" ".endc"]]
    set rows [measure::read_columns $data 2]
    set value [lindex [measure::column $rows 1] 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name: integrated noise of [expr {$device eq "" ? "every source" : $device}] at $output is \"$value\""
    }
    return $value
}

# output noise density at B, squared, in groups: the total and, for the named groups of devices
# and mechanisms, their sums
proc noise::spectra {name configuration cdet groups} {
    variable sweep
    set folder [spice::setting SIGNOFF_DIR]
    set data [file join $folder $name.txt]
    set lets {}
    set names {}
    dict for {group vectors} $groups {
        lappend lets "let $group = [join [lmap vector $vectors {format "onoise_%s^2" $vector}] { + }]"
        lappend names $group
    }
    run $name [concat [circuit $configuration $cdet {detector_ac 1}] [list ".control" \
        "noise v(xpix.b) idetector $sweep 1" "setplot noise1" {*}$lets \
        "let total = onoise_spectrum^2" "wrdata $data total [join $names { }]" ".endc"]]
    set rows [measure::read_columns $data [expr {2 * ([llength $names] + 1)}]]
    set result [dict create frequencies [measure::column $rows 0] total [measure::column $rows 1]]
    set column 3
    foreach group $names {
        dict set result $group [measure::column $rows $column]
        incr column 2
    }
    return $result
}

# the baseline sample that C_CDS stores, V(OUT) - V(A), from the transfers to both
proc noise::stored {transfers} {
    lassign [dict get $transfers xpix.out] frequencies out_re out_im
    lassign [dict get $transfers [a_node]] - a_re a_im
    list $frequencies [lmap o $out_re a $a_re {expr {$o - $a}}] [lmap o $out_im a $a_im {expr {$o - $a}}]
}

# value of a transfer at one frequency, interpolated on its real and imaginary parts
proc noise::at {transfer frequency} {
    lassign $transfer frequencies re im
    list [measure::interp $frequencies $re $frequency] [measure::interp $frequencies $im $frequency]
}

# trapezoid over frequency
proc noise::integral {frequencies values} {
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($f1 - $f0)}]
    }
    return $sum
}

# variance at B of a source whose output density squared at B in the signal phase is density:
# statically weighted, each CDS sample through the signal-phase transfer; and in two phases, the
# baseline sample through the baseline-phase transfer to OUT times the gain from OUT to B, with
# its phase, 410 ns before the signal sample
proc noise::variances {frequencies density signal baseline out_to_b t_cds} {
    set pi [expr {acos(-1)}]
    lassign $signal - signal_re signal_im
    lassign $baseline - baseline_re baseline_im
    lassign $out_to_b gain_re gain_im
    set two_phase {}
    foreach f $frequencies value $density sr $signal_re si $signal_im br $baseline_re bi $baseline_im {
        set magnitude [expr {$sr * $sr + $si * $si}]
        if {$magnitude <= 0} {
            error "the signal-phase transfer is zero at $f Hz"
        }
        set source [expr {$value / $magnitude}]
        # baseline sample at B: gain times the baseline transfer, delayed by the CDS time
        set gr [expr {$gain_re * $br - $gain_im * $bi}]
        set gi [expr {$gain_re * $bi + $gain_im * $br}]
        set phase [expr {-2 * $pi * $f * $t_cds}]
        set dr [expr {$sr - ($gr * cos($phase) - $gi * sin($phase))}]
        set di [expr {$si - ($gr * sin($phase) + $gi * cos($phase))}]
        lappend two_phase [expr {$source * ($dr * $dr + $di * $di)}]
    }
    list [measure::cds_variance $frequencies $density $t_cds] [integral $frequencies $two_phase]
}

# charge gain at B in V/C from the detector's AC current
proc noise::charge_gain {transfer} {
    variable gain_frequency
    lassign [at $transfer $gain_frequency] re im
    expr {2 * acos(-1) * $gain_frequency * hypot($re, $im)}
}

# feedback and total input capacitance fitted to V(IN) and V(OUT) as in the loop testbench
proc noise::capacitances {transfers} {
    lassign [dict get $transfers in] frequencies in_re in_im
    lassign [dict get $transfers xpix.out] - out_re out_im
    lassign [loop::gain $frequencies $in_re $in_im $out_re $out_im] - feedback total
    list $feedback $total
}

# the baseline's closed-loop pole from its AC response to the detector: the frequency at which
# the response to a current into IN has fallen 3 dB below its integrating slope
proc noise::baseline_pole {transfer} {
    variable gain_frequency
    lassign $transfer frequencies re im
    set pi [expr {acos(-1)}]
    lassign [at $transfer $gain_frequency] r0 i0
    set reference [expr {2 * $pi * $gain_frequency * hypot($r0, $i0)}]
    foreach f $frequencies r $re i $im {
        if {$f <= $gain_frequency} continue
        if {2 * $pi * $f * hypot($r, $i) < $reference / sqrt(2)} {
            return [expr {1 / (2 * $pi * $f)}]
        }
    }
    error "the baseline response does not roll off within the sweep"
}

# every estimate at one detector capacitance, with the reset step left at the clamp's opening
# (residual, in percent); with no residual given, the one that the baseline's AC pole gives
# times scale
proc noise::estimate {tag cdet residual {scale 1}} {
    variable electron
    variable t_cds
    variable groups
    variable baseline_time

    set signal [transfers ${tag}_signal signal $cdet {detector_ac probe_input probe_load} [list xpix.b xpix.out in [a_node]]]
    set baseline [transfers ${tag}_baseline baseline $cdet {detector_ac probe_input probe_load} [list xpix.out [a_node]]]
    set spectra [spectra ${tag}_spectra signal $cdet $groups]
    set frequencies [dict get $spectra frequencies]

    set gain [charge_gain [dict get $signal detector_ac xpix.b]]
    set out_to_b [out_to_b $signal]

    # dominant sources: each with the transfers of the probe that stands for it
    set sources {
        input_channel probe_input
        input_flicker probe_input
        input_gate detector_ac
        load_channel probe_load
        load_flicker probe_load
    }
    set static_total [measure::cds_variance $frequencies [dict get $spectra total] $t_cds]
    set static_rest $static_total
    set two_phase_total 0.0
    set figures [dict create]
    foreach {source probe} $sources {
        lassign [variances $frequencies [dict get $spectra $source] [dict get $signal $probe xpix.b] \
            [stored [dict get $baseline $probe]] $out_to_b $t_cds] static two
        set static_rest [expr {$static_rest - $static}]
        set two_phase_total [expr {$two_phase_total + $two}]
        dict set figures $source [list $static $two]
    }
    if {$static_rest < 0} {
        error "the dominant sources exceed the total noise at B"
    }

    # the rest, statically weighted: cds and everything else
    set cds [measure::cds_variance $frequencies [dict get $spectra cds] $t_cds]
    dict set figures cds [list $cds $cds]
    set other [expr {$static_rest - $cds}]
    dict set figures other [list $other $other]

    # kT/C of the clamp: its own noise on C_CDS at the baseline, referred to B
    variable clamp_device
    set clamp [expr {([integrated ${tag}_clamp baseline $cdet xpix.out,[a_node] $clamp_device] * hypot(
        [lindex $out_to_b 0], [lindex $out_to_b 1])) ** 2}]
    dict set figures clamp [list $clamp $clamp]

    # the reset switch's frozen charge: IN's noise in reset on the capacitance from IN to ground
    lassign [capacitances [dict get $signal detector_ac]] c_h total
    set c_ground [expr {$total - $c_h}]
    set frozen [expr {$c_ground * [integrated ${tag}_reset reset $cdet in]}]
    set tau [baseline_pole [dict get $baseline detector_ac xpix.out]]
    set pole_residual [expr {100 * exp(-$baseline_time / $tau)}]
    if {$residual eq ""} {
        set residual [expr {$scale * $pole_residual}]
    }
    set reset [expr {($frozen * $gain * $residual / 100) ** 2}]
    dict set figures reset [list $reset $reset]

    set static [expr {$static_total + $clamp + $reset}]
    set two_phase [expr {$two_phase_total + $static_rest + $clamp + $reset}]
    set result [dict create gain $gain c_h $c_h c_total $total residual $residual pole_residual $pole_residual \
        frozen_e [expr {$frozen / $electron}] \
        static_e [expr {sqrt($static) / $gain / $electron}] \
        two_phase_e [expr {sqrt($two_phase) / $gain / $electron}] \
        rest_e [expr {sqrt($static_rest) / $gain / $electron}]]
    dict for {name pair} $figures {
        lassign $pair one two
        dict set result ${name}_static_e [expr {sqrt(max($one, 0)) / $gain / $electron}]
        dict set result ${name}_e [expr {sqrt(max($two, 0)) / $gain / $electron}]
    }
    return $result
}

# low gain, statically weighted: the gain switch forced, plus the clamp, the charge sampled on
# CLF when the pre-charge switch opens, and the reset term; with pre-charging disabled, C_L is
# reset with C_H and the frozen charge reaches the output C_L / C_H times over
proc noise::low_gain {cdet high} {
    variable boltzmann
    variable electron
    variable t_cds
    set kelvin [expr {[frames::temperature] + 273.15}]
    set signal [transfers low_signal low $cdet {detector_ac} {xpix.b xpix.out in}]
    set spectra [spectra low_spectra low $cdet {}]
    set frequencies [dict get $spectra frequencies]
    set gain [charge_gain [dict get $signal detector_ac xpix.b]]
    set static [measure::cds_variance $frequencies [dict get $spectra total] $t_cds]

    lassign [capacitances [dict get $signal detector_ac]] feedback total
    set c_l [expr {$feedback - [dict get $high c_h]}]
    set c_p [expr {($total - $feedback) - ([dict get $high c_total] - [dict get $high c_h])}]
    if {$c_l <= 0 || $c_p < 0} {
        error "low gain adds no capacitance to the feedback (C_L $c_l F, C_P $c_p F)"
    }
    set clf [expr {$boltzmann * $kelvin * ($c_l + $c_p)}]
    set clamp_e [dict get $high clamp_e]
    set frozen [expr {[dict get $high frozen_e] * $electron}]
    set residual [expr {[dict get $high residual] / 100}]
    set amplifier [expr {$static / $gain ** 2 + $clf + ($clamp_e * $electron) ** 2}]
    set enabled [expr {sqrt($amplifier + ($frozen * $residual) ** 2) / $electron}]
    set disabled [expr {sqrt($amplifier + ($frozen * ($c_l / [dict get $high c_h] - $residual)) ** 2) / $electron}]
    dict create enc_lg_e $enabled enc_lg_no_precharge_e $disabled c_l_ff [expr {1e15 * $c_l}] \
        c_p_ff [expr {1e15 * $c_p}] clf_e [expr {sqrt($clf) / $electron}] gain_b_lg_mv_fc [expr {$gain * 1e-12}]
}

# extracted wiring capacitance on one net of one subcircuit, in farads: the C elements that touch it
proc noise::wiring {text cell net} {
    wires::total [wires::parse $text "the netlist" $cell] $net
}

# noise groups of the budget, from the devices of the netlist: in the csa and cds subcircuits, or
# in the tile's flat pixel, where a net inside a block is named after its instance (xcds_a)
proc noise::budget_groups {text} {
    set groups [dict create]
    if {[spice::flat $text]} {
        set all [devices $text pixel n.xpix]
        set csa $all
        set cds [lsearch -all -inline -regexp $all {xcds_}]
        set names {cascode xcsa_cascode load xcsa_load a xcds_a}
    } else {
        set csa [devices $text csa n.xpix.xcsa]
        set cds [devices $text cds n.xpix.xcds]
        set names {cascode cascode load load a a}
    }
    set roles {input_channel idid input_flicker flicker input_gate igig load_channel idid load_flicker flicker}
    foreach {group mechanism} $roles {
        set role [lindex [split $group _] 0]
        set vectors {}
        foreach device $csa {
            lassign $device name gate drain source
            set terminals [list $drain $source]
            if {($role eq "input" && $gate eq "in" && [dict get $names cascode] in $terminals) ||
                ($role eq "load" && $gate eq "vbp" && [dict get $names load] in $terminals)} {
                lappend vectors ${name}_$mechanism
            }
        }
        if {![llength $vectors]} {
            error "no $role device found in csa"
        }
        dict set groups $group $vectors
    }
    if {![llength $cds]} {
        error "no transistor found in cds"
    }
    variable mechanisms
    dict set groups cds [concat {*}[lmap device $cds {
        lmap mechanism $mechanisms {format %s_%s [lindex $device 0] $mechanism}}]]
    variable clamp_device ""
    foreach device $cds {
        lassign $device name gate drain source
        if {$gate eq "cdsg" && [dict get $names a] in [list $drain $source]} {
            set clamp_device $name
        }
    }
    if {$clamp_device eq ""} {
        error "no clamp (gate CDSG, a terminal on A) found in cds"
    }
    return $groups
}

proc noise::main {} {
    variable detector
    variable detectors
    variable row_estimate
    set text [prepare]

    # the reset step left when the clamp opens, measured as the cycle testbench does
    set residual [cycle::frame_residual [spice::frames baseline {0 0} {{out v(xpix.out)}}] 1]

    set high [estimate hg $detector $residual]
    set low [low_gain $detector $high]

    set figures [dict create]
    dict set figures enc_e [dict get $high [expr {$row_estimate eq "two_phase" ? "two_phase_e" : "static_e"}]]
    dict set figures enc_lg_e [dict get $low enc_lg_e]
    dict set figures enc_static_e [dict get $high static_e]
    dict set figures enc_two_phase_e [dict get $high two_phase_e]
    foreach name {input_channel input_gate input_flicker load_channel load_flicker} {
        dict set figures ${name}_static_e [dict get $high ${name}_static_e]
        dict set figures ${name}_e [dict get $high ${name}_e]
    }
    foreach name {cds other clamp reset} {
        dict set figures ${name}_e [dict get $high ${name}_e]
    }
    dict set figures residual_pct $residual
    dict set figures reset_charge_e [dict get $high frozen_e]
    dict set figures c_h_ff [expr {1e15 * [dict get $high c_h]}]
    dict set figures c_in_ff [expr {1e15 * [dict get $high c_total]}]
    # IN's extracted wiring, where the pixel is the tile's extraction: the landing, its riser and
    # the blocks' own wiring on IN
    if {[spice::flat $text]} {
        dict set figures c_in_wiring_ff [expr {1e15 * [wiring $text pixel in]}]
    }
    dict set figures gain_b_mv_fc [expr {[dict get $high gain] * 1e-12}]
    foreach name {enc_lg_no_precharge_e gain_b_lg_mv_fc c_l_ff c_p_ff clf_e} {
        dict set figures $name [dict get $low $name]
    }

    # against the detector's capacitance; the reset term takes the residual that the baseline's
    # AC pole gives, scaled to the transient's at the nominal detector
    set scale [expr {$residual / [dict get $high pole_residual]}]
    foreach cdet $detectors {
        if {$cdet == $detector} {
            set sweep $high
        } else {
            set sweep [estimate c$cdet $cdet "" $scale]
        }
        dict set figures enc_static_c${cdet}_e [dict get $sweep static_e]
        dict set figures enc_two_phase_c${cdet}_e [dict get $sweep two_phase_e]
        dict set figures residual_c${cdet}_pct [dict get $sweep residual]
    }
    frames::report $figures
}

if {[info script] eq $::argv0} {
    frames::bench noise::main
}
