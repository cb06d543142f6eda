source [file join [file dirname [info script]] frames.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable t_cds 410e-9
    variable gain_frequency 100e3
    # sampled capacitors: clamp on C_CDS, hold on C_B, pre-charge on C_L plus its plate
    variable c_clamp 300e-15
    variable c_hold 100e-15
    variable c_precharge 19e-15
}

# output density at B and the transimpedance from IN, as .noise writes them
proc noise::spectrum {path} {
    set rows [measure::read_columns $path 4]
    set frequencies [measure::column $rows 0]
    set output [measure::column $rows 1]
    set input [measure::column $rows 3]
    foreach f $frequencies out $output in $input {
        if {$in <= 0} {
            error "$path: input-referred noise is not positive at $f Hz"
        }
        lappend transimpedance [expr {$out / $in}]
    }
    list $frequencies $output $transimpedance
}

# charge gain at B, taken where the CSA integrates and the CDS passes
proc noise::charge_gain {frequencies transimpedance} {
    variable gain_frequency
    expr {2 * acos(-1) * $gain_frequency * [measure::interp $frequencies $transimpedance $gain_frequency]}
}

proc noise::enc {path kelvin {extra_charge 0}} {
    variable boltzmann
    variable electron
    variable t_cds
    variable c_clamp
    variable c_hold
    lassign [spectrum $path] frequencies density transimpedance
    set gain [charge_gain $frequencies $transimpedance]
    set sampled [expr {$boltzmann * $kelvin * (1 / $c_clamp + 1 / $c_hold)}]
    set electrons [measure::enc $frequencies $density $t_cds $gain $sampled]
    list [expr {sqrt($electrons ** 2 + ($extra_charge / $electron) ** 2)}] $gain
}

proc noise::figures {high low celsius} {
    variable boltzmann
    variable c_precharge
    set kelvin [expr {$celsius + 273.15}]
    lassign [enc $high $kelvin] high_e high_gain
    set precharge [expr {sqrt($boltzmann * $kelvin * $c_precharge)}]
    lassign [enc $low $kelvin $precharge] low_e low_gain
    dict create enc_e $high_e enc_lg_e $low_e \
        gain_b_mv_fc [expr {$high_gain * 1e-12}] gain_b_lg_mv_fc [expr {$low_gain * 1e-12}]
}

if {[info script] eq $::argv0} {
    set folder [frames::run_folder]
    frames::report [noise::figures [file join $folder noise_high.txt] [file join $folder noise_low.txt] [frames::temperature]]
}
