proc near {relative absolute expected actual} {
    foreach wanted $expected got $actual {
        if {![string is double -strict $got] || abs($got - $wanted) > $relative * abs($wanted) + $absolute} {
            return 0
        }
    }
    expr {[llength $expected] == [llength $actual]}
}
customMatch percent [list near 1e-2 0]

proc pick {result keys} {
    lmap key $keys {dict get $result $key}
}
customMatch close [list near 1e-6 1e-12]

# waves sampled every ns over whole frames: level(t) gives a dict of node values
proc synthetic {frames level} {
    set waves [dict create time {}]
    for {set step 0} {$step <= $frames * 1000} {incr step} {
        set t [expr {$step * 1e-9}]
        dict lappend waves time $t
        dict for {name value} [{*}$level $t] {
            dict lappend waves $name $value
        }
    }
    return $waves
}

# a 2 ns detector pulse of q fC at 410 ns in each listed frame
proc pulse {charges t} {
    set frame [expr {int($t / 1e-6)}]
    set local [expr {$t - $frame * 1e-6}]
    set q [lindex $charges $frame]
    expr {$q ne "" && $local >= 410e-9 && $local <= 412e-9 ? $q * 1e-15 / 2e-9 : 0.0}
}

# column level of a frame: 1.0 V plus gain times charge
proc column_level {charges gains t} {
    set frame [expr {int($t / 1e-6)}]
    set local [expr {$t - $frame * 1e-6}]
    if {$local < 900e-9} { return 0.2 }
    expr {1.0 + 1e-3 * [lindex $gains $frame] * [lindex $charges $frame]}
}
