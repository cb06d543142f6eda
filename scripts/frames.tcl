package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval frames {
    variable period 1e-6
    variable read_at 940e-9
    variable select {915e-9 945e-9}
}

# an uncaught error makes tclsh print the stack, which quotes the failing line's source text,
# so a bench that fails prints its message alone
proc frames::bench {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $message
        exit 1
    }
}

proc frames::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name the run folder"
    }
    return $::env(SIGNOFF_DIR)
}

proc frames::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD does not give the supply"
    }
    return $::env(SIGNOFF_VDD)
}

# wrdata puts the time column before every vector
proc frames::load {path names} {
    set rows [measure::read_columns $path [expr {2 * [llength $names]}]]
    set waves [dict create time [measure::column $rows 0]]
    set index 1
    foreach name $names {
        dict set waves $name [measure::column $rows $index]
        incr index 2
    }
    return $waves
}

proc frames::at {waves name t} {
    measure::interp [dict get $waves time] [dict get $waves $name] $t
}

proc frames::start {frame} {
    variable period
    expr {$frame * $period}
}

# column value and gain bit, read late in the SEL window
proc frames::read {waves name frame} {
    variable read_at
    at $waves $name [expr {[start $frame] + $read_at}]
}

proc frames::bit {waves name frame vdd} {
    expr {[read $waves $name $frame] < $vdd / 2}
}

proc frames::integral {waves name t0 t1} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "integral of $name from $t0 to $t1 lies outside the run"
    }
    set sum 0.0
    set previous_t $t0
    set previous_v [measure::interp $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [measure::interp $times $values $t1]
    expr {$sum + 0.5 * ($last + $previous_v) * ($t1 - $previous_t)}
}

proc frames::average {waves name t0 t1} {
    expr {[integral $waves $name $t0 $t1] / ($t1 - $t0)}
}

# lowest sample from t0 to t1, with both ends interpolated
proc frames::minimum {waves name t0 t1} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "minimum of $name from $t0 to $t1 lies outside the run"
    }
    set lowest [expr {min([measure::interp $times $values $t0], [measure::interp $times $values $t1])}]
    foreach t $times v $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set lowest [expr {min($lowest, $v)}]
    }
    return $lowest
}

proc frames::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc frames::temperature {} {
    if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP does not give the temperature"
    }
    return $::env(SIGNOFF_TEMP)
}
