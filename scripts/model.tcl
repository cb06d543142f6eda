source [file join [file dirname [info script]] spice.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model frames]
    # OUT and A are read just before SH opens, B and COL where the column is read
    variable track_at 790e-9
    variable read_at 940e-9
    variable reset_at 95e-9
    variable baseline_at 380e-9
    # three equally spaced points of the baseline's settling after RST opens
    variable baseline_points {150e-9 250e-9 350e-9}
    variable arrival 411e-9
    variable gain_charges {0 0 0.2 0.4 0.6 0.8 1.0}
    variable pixel_probes {{col v(col)} {gcol v(gcol)} {charge i(vcharge)}}
    # exactly the parameters that model/pixel.sv requires, all of them from the block runs
    variable parameter_names {
        v_dd c_h c_l v_in pedestal v_pre v_thr_set v_thr_block tau_out tau_base
        g_div g_sf1 v_ref b_rest hold_step tau_b g_sf2 col_rest
    }
}

# mean delay of a settling edge: the area between its final value and the normalised
# response, which for a chain of poles is the sum of their time constants
proc model::delay {times values t0 t1} {
    measure::RequirePairs delay times $times values $values 2
    if {$t1 <= $t0} {
        error "delay: the window from $t0 to $t1 is empty"
    }
    set start [measure::interp $times $values $t0]
    set final [measure::interp $times $values $t1]
    set swing [expr {$final - $start}]
    if {$swing == 0} {
        error "delay: no step between $t0 and $t1"
    }
    set points [list [list $t0 1.0]]
    foreach t $times value $values {
        if {$t > $t0 && $t < $t1} {
            lappend points [list $t [expr {1.0 - ($value - $start) / $swing}]]
        }
    }
    lappend points [list $t1 0.0]
    set area 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left ta ya
        lassign $right tb yb
        set area [expr {$area + ($tb - $ta) * ($ya + $yb) / 2.0}]
    }
    return $area
}

# time constant and final value of a single-pole approach from three equally spaced points
proc model::approach {times values} {
    lassign $times t0 t1 t2
    lassign $values v0 v1 v2
    if {abs(($t2 - $t1) - ($t1 - $t0)) > 1e-6 * ($t2 - $t0)} {
        error "approach: the points are not equally spaced"
    }
    set first [expr {$v1 - $v0}]
    set second [expr {$v2 - $v1}]
    if {$first == 0 || $second / $first <= 0 || $second / $first > 0.999} {
        error "approach: $v0, $v1 and $v2 do not settle towards a final value"
    }
    set ratio [expr {$second / $first}]
    list [expr {($t1 - $t0) / log(1.0 / $ratio)}] [expr {$v2 + $second * $ratio / (1.0 - $ratio)}]
}

# a frame's wave less the reference frame's at the same time in the frame, from t0 to t1
proc model::difference {waves name frame reference t0 t1} {
    set all [dict get $waves time]
    set wave [dict get $waves $name]
    set shift [expr {[frames::start $reference] - [frames::start $frame]}]
    foreach t [list $t0 $t1 [expr {$t0 + $shift}] [expr {$t1 + $shift}]] {
        if {$t < [lindex $all 0] || $t > [lindex $all end]} {
            error "difference: $t lies outside the run"
        }
    }
    set times [list $t0]
    foreach t $all {
        if {$t > $t0 && $t < $t1} {
            lappend times $t
        }
    }
    lappend times $t1
    set values [lmap t $times {
        expr {[measure::Interpolate $all $wave $t] - [measure::Interpolate $all $wave [expr {$t + $shift}]]}
    }]
    list $times $values
}

proc model::level {waves name frame at} {
    frames::at $waves $name [expr {[frames::start $frame] + $at}]
}

proc model::charge {waves frame} {
    set t [frames::start $frame]
    expr {1e15 * [frames::integral $waves charge $t [expr {$t + 1e-6}]]}
}

# frames 1 to 4 of the csa run carry 0, 0.2, 0.6 and 1.0 fC in high gain, frames 5 and 6
# carry 0 and 10 fC with C_L switched in
proc model::csa_parameters {waves} {
    variable track_at
    variable reset_at
    variable baseline_at
    variable baseline_points
    variable arrival
    set empty [level $waves out 1 $track_at]
    foreach frame {1 2 3 4} {
        lappend charges [charge $waves $frame]
        lappend steps [expr {[level $waves out $frame $track_at] - $empty}]
    }
    set high [measure::fit $charges $steps]
    set low_charge [expr {[charge $waves 6] - [charge $waves 5]}]
    set low_step [expr {[level $waves out 6 $track_at] - [level $waves out 5 $track_at]}]
    foreach {name value} [list high_slope [dict get $high slope] low_step $low_step low_charge $low_charge] {
        if {$value <= 0} {
            error "csa run: $name is $value, so OUT did not rise with charge"
        }
    }
    set c_h [expr {1.0 / [dict get $high slope]}]
    set c_l [expr {$low_charge / $low_step - $c_h}]

    # the pedestal settles with C_CDS clamped on OUT, and is still settling when the clamp opens
    set v_in [level $waves out 1 $reset_at]
    set baseline [level $waves out 1 $baseline_at]
    lassign [approach $baseline_points [lmap t $baseline_points {level $waves out 1 $t}]] tau_base settled
    set v_pre [level $waves vpre 1 $baseline_at]
    set v_thr [level $waves vthr 1 $baseline_at]
    set v_thr_raised [level $waves vthr 1 $track_at]
    set t0 [expr {[frames::start 4] + $arrival}]
    set t1 [expr {[frames::start 4] + $track_at}]
    set tau_out [delay {*}[difference $waves out 4 1 $t0 $t1] $t0 $t1]

    dict create c_h $c_h c_l $c_l v_in $v_in pedestal [expr {$settled - $v_in}] \
        tau_base [expr {1e9 * $tau_base}] \
        v_pre $v_pre v_thr_set [expr {$v_thr - $v_pre}] v_thr_block [expr {$v_thr_raised - $v_thr}] \
        tau_out [expr {1e9 * $tau_out}] \
        baseline $baseline steps [lrange $steps 1 end]
}

# frames 1 to 4 of the cds run step OUT by the csa's steps; B is taken where the column
# is read, so its gain holds the S/H step and the kick of SEL through SF2
proc model::cds_parameters {waves} {
    variable track_at
    variable read_at
    variable arrival
    set out_empty [level $waves out 1 $track_at]
    set a_empty [level $waves a 1 $track_at]
    set b_empty [level $waves b 1 $read_at]
    foreach frame {2 3 4} {
        lappend out_steps [expr {[level $waves out $frame $track_at] - $out_empty}]
        lappend a_steps [expr {[level $waves a $frame $track_at] - $a_empty}]
        lappend b_steps [expr {[level $waves b $frame $read_at] - $b_empty}]
        lappend levels [level $waves b $frame $read_at]
    }
    set t0 [expr {[frames::start 4] + $arrival}]
    set t1 [expr {[frames::start 4] + $track_at}]
    set tau_b [expr {[delay {*}[difference $waves b 4 1 $t0 $t1] $t0 $t1] - \
        [delay {*}[difference $waves out 4 1 $t0 $t1] $t0 $t1]}]
    if {$tau_b <= 0} {
        error "cds run: B leads OUT by [expr {-1e9 * $tau_b}] ns"
    }
    set b_rest [level $waves b 1 $track_at]
    dict create g_div [measure::slope_gain $out_steps $a_steps] \
        g_sf1 [measure::slope_gain $a_steps $b_steps] \
        v_ref [level $waves vref 1 $track_at] b_rest $b_rest \
        hold_step [expr {$b_empty - $b_rest}] tau_b [expr {1e9 * $tau_b}] \
        levels [linsert $levels 0 $b_empty]
}

# frames 1 to 4 of the readout run hold B at the cds run's levels
proc model::readout_parameters {waves} {
    variable read_at
    foreach frame {1 2 3 4} {
        lappend levels [level $waves b $frame $read_at]
        lappend columns [level $waves col $frame $read_at]
    }
    set fit [measure::fit [lmap level $levels {expr {$level - [lindex $levels 0]}}] \
        [lmap column $columns {expr {$column - [lindex $columns 0]}}]]
    dict create g_sf2 [dict get $fit slope] col_rest [lindex $columns 0] b_read [lindex $levels 0]
}

# the model's own settings, from the three block runs; the model holds B at the value read
# with the column, so b_rest is the level at the read less the S/H step
proc model::parameters {csa cds readout vdd} {
    set result [dict create v_dd $vdd]
    foreach name {c_h c_l v_in pedestal v_pre v_thr_set v_thr_block tau_out tau_base} {
        dict set result $name [dict get $csa $name]
    }
    foreach name {g_div g_sf1 v_ref b_rest hold_step tau_b} {
        dict set result $name [dict get $cds $name]
    }
    dict set result g_sf2 [dict get $readout g_sf2]
    dict set result col_rest [expr {[dict get $readout col_rest] - [dict get $readout g_sf2] * \
        ([dict get $readout b_read] - [dict get $cds b_rest])}]
    return $result
}

# a set that lacks a parameter or holds one the model does not know fails, naming them
proc model::check_names {where parameters} {
    variable parameter_names
    set problems {}
    set unknown [lmap name [dict keys $parameters] {
        if {$name in $parameter_names} continue
        set name
    }]
    if {[llength $unknown]} {
        lappend problems "[listed $unknown] unknown to the model"
    }
    set missing [lmap name $parameter_names {
        if {[dict exists $parameters $name]} continue
        set name
    }]
    if {[llength $missing]} {
        lappend problems "[listed $missing] missing"
    }
    if {[llength $problems]} {
        error "$where: [join $problems {, and }]"
    }
}

proc model::listed {names} {
    if {[llength $names] == 1} {
        return "model parameter [lindex $names 0] is"
    }
    return "model parameters [join [lrange $names 0 end-1] {, }] and [lindex $names end] are"
}

proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s = %.6g" $name $value]
    }
    close $channel
}

proc model::read_parameters {path} {
    set channel [open $path r]
    set result [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            close $channel
            error "$path:$number: \"$line\" is not a setting"
        }
        if {[dict exists $result $name]} {
            close $channel
            error "$path:$number: $name is set twice"
        }
        dict set result $name $value
    }
    close $channel
    if {[dict size $result] == 0} {
        error "$path holds no setting"
    }
    check_names $path $result
    return $result
}

# frames of the given charges through the model; one list of charge, column value and
# gain bit a frame
proc model::simulate {folder name parameters charges} {
    variable binary
    check_names "parameters of $name" $parameters
    if {![file executable $binary]} {
        error "the model is not built ($binary is missing): run make model first"
    }
    set charges_path [file join $folder $name.charges]
    set values_path [file join $folder $name.csv]
    set channel [open $charges_path w]
    foreach charge $charges {
        puts $channel $charge
    }
    close $channel
    file delete $values_path
    set arguments [list +charges=$charges_path +values=$values_path]
    dict for {setting value} $parameters {
        lappend arguments +$setting=$value
    }
    if {[catch {exec $binary {*}$arguments >& [file join $folder $name.log]} message]} {
        error "the model failed on $name: $message (see [file join $folder $name.log])"
    }
    read_values $values_path [llength $charges]
}

proc model::read_values {path count} {
    set channel [open $path r]
    gets $channel header
    if {$header ne "frame,charge_fc,col_v,gain_bit"} {
        close $channel
        error "$path: header \"$header\" is not the model's"
    }
    set results {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            close $channel
            error "$path:$number: \"$line\" has not four fields"
        }
        lassign $fields frame charge value bit
        if {$frame != [llength $results] || ![string is double -strict $charge] ||
            ![string is double -strict $value] || $bit ni {0 1}} {
            close $channel
            error "$path:$number: \"$line\" is not a frame"
        }
        lappend results [list $charge $value $bit]
    }
    close $channel
    if {[llength $results] != $count} {
        error "$path holds [llength $results] frames, not $count"
    }
    return $results
}

# high-gain slope in mV/fC against the first empty frame; every frame must be in high gain
proc model::high_gain {charges values bits} {
    foreach charge $charges value $values bit $bits {
        if {$bit} {
            error "the $charge fC frame set the gain bit, so it was read in low gain"
        }
        if {$charge == 0 && ![info exists empty]} {
            set empty $value
        }
    }
    if {![info exists empty]} {
        error "no empty frame to take the pedestal from"
    }
    expr {1e3 * [measure::slope_gain $charges [lmap value $values {expr {$value - $empty}}]]}
}

proc model::error_pct {model transistors} {
    if {$transistors <= 0} {
        error "transistor gain $transistors is not positive"
    }
    expr {100.0 * abs($model - $transistors) / $transistors}
}

proc model::main {} {
    variable gain_charges
    variable pixel_probes
    set folder [frames::run_folder]
    set vdd [frames::supply]

    set csa [csa_parameters [block model_csa {} {{out v(out)} {vpre v(vpre)} {vthr v(vthr)} {charge i(vcharge)}} 7u]]
    set steps [dict get $csa steps]
    set cds [cds_parameters [block model_cds [list base [dict get $csa baseline] \
        step1 [lindex $steps 0] step2 [lindex $steps 1] step3 [lindex $steps 2]] \
        {{out v(out)} {a v(xdut.a)} {b v(b)} {vref v(vref)}} 5u]]
    set levels [dict get $cds levels]
    set readout [readout_parameters [block model_readout [list level0 [lindex $levels 0] \
        level1 [lindex $levels 1] level2 [lindex $levels 2] level3 [lindex $levels 3]] \
        {{b v(b)} {col v(col)}} 5u]]
    set parameters [parameters $csa $cds $readout $vdd]
    write_parameters [file join $folder parameters.txt] $parameters

    set frames [simulate $folder model_gain $parameters $gain_charges]
    set model_gain [high_gain $gain_charges [lmap frame $frames {lindex $frame 1}] [lmap frame $frames {lindex $frame 2}]]

    set waves [spice::frames pixel_gain $gain_charges $pixel_probes]
    set frame 0
    foreach charge $gain_charges {
        lappend charges [charge $waves $frame]
        lappend values [frames::read $waves col $frame]
        lappend bits [frames::bit $waves gcol $frame $vdd]
        incr frame
    }
    set pixel_gain [high_gain $charges $values $bits]

    dict for {name value} $parameters {
        puts [format "parameter %s = %.6g" $name $value]
    }
    frames::report [dict create gain_error_pct [error_pct $model_gain $pixel_gain] \
        model_mv_fc $model_gain pixel_mv_fc $pixel_gain]
}

# one block deck in the run folder, with its settings
proc model::block {name settings vectors stop} {
    set lines {}
    dict for {setting value} $settings {
        lappend lines [format ".param %s=%.9g" $setting $value]
    }
    lappend lines ".include @ROOT@/benches/$name.sp"
    spice::transient $name $lines $vectors $stop
}

if {[info script] eq $::argv0} {
    frames::bench model::main
}
