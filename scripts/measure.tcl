package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_columns column interp cross fit decoded_linearity \
        settle_time enc worst slope_gain
    variable electron_charge 1.602176634e-19
    variable largest_double 1.7976931348623157e308
    variable decimal_pattern \
        {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# shared checks

proc measure::Fail {caller message} {
    throw [list MEASURE $caller] "measure::$caller: $message"
}

proc measure::IsFinite {value} {
    variable largest_double
    if {![string is double -strict $value]} {
        return 0
    }
    if {[regexp -nocase {nan|inf} $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= $largest_double}]
}

proc measure::RequireNumber {caller name value} {
    if {![IsFinite $value]} {
        Fail $caller "$name is not a finite number: \"$value\""
    }
}

proc measure::RequireNumbers {caller name values} {
    set position 0
    foreach value $values {
        if {![IsFinite $value]} {
            Fail $caller "$name element $position is not a finite number:\
                \"$value\""
        }
        incr position
    }
}

proc measure::RequirePairs {caller first_name first second_name second minimum} {
    RequireNumbers $caller $first_name $first
    RequireNumbers $caller $second_name $second
    set count [llength $first]
    if {$count != [llength $second]} {
        Fail $caller "$first_name and $second_name differ in length\
            ($count and [llength $second])"
    }
    if {$count < $minimum} {
        Fail $caller "too few points: need at least $minimum, got $count"
    }
}

proc measure::RequireAscending {caller name values strict} {
    set previous [lindex $values 0]
    set position 0
    foreach value [lrange $values 1 end] {
        incr position
        if {$strict ? $value <= $previous : $value < $previous} {
            set order [expr {$strict ? "strictly ascending" : "ascending"}]
            Fail $caller "$name not $order at element $position\
                ($value after $previous)"
        }
        set previous $value
    }
}

# segment search

proc measure::Locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$high < 1} {
        return 0
    }
    if {$x <= [lindex $xs 0]} {
        return 0
    }
    if {$x >= [lindex $xs end]} {
        return [expr {$high - 1}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::Interpolate {xs ys x} {
    if {[llength $xs] == 1} {
        return [expr {double([lindex $ys 0])}]
    }
    set index [Locate $xs $x]
    set left [lindex $xs $index]
    set right [lindex $xs $index+1]
    set bottom [lindex $ys $index]
    set top [lindex $ys $index+1]
    if {$right == $left} {
        return [expr {double($top)}]
    }
    return [expr {$bottom + ($top - $bottom) * ($x - $left) / double($right - $left)}]
}

proc measure::FitLine {caller xs ys} {
    RequirePairs $caller xs $xs ys $ys 2
    if {[llength [lsort -real -unique $xs]] < 2} {
        Fail $caller "all x values are equal ([lindex $xs 0]), no slope"
    }
    set count [llength $xs]
    set x_sum 0.0
    set y_sum 0.0
    foreach x $xs y $ys {
        set x_sum [expr {$x_sum + $x}]
        set y_sum [expr {$y_sum + $y}]
    }
    set x_mean [expr {$x_sum / $count}]
    set y_mean [expr {$y_sum / $count}]
    set spread 0.0
    set covariance 0.0
    foreach x $xs y $ys {
        set offset [expr {$x - $x_mean}]
        set spread [expr {$spread + $offset * $offset}]
        set covariance [expr {$covariance + $offset * ($y - $y_mean)}]
    }
    set slope [expr {$covariance / $spread}]
    set intercept [expr {$y_mean - $slope * $x_mean}]
    return [dict create slope $slope intercept $intercept]
}

# file reading

proc measure::ParseToken {path line_number token} {
    variable decimal_pattern
    variable largest_double
    if {[regexp $decimal_pattern $token]} {
        scan $token %g value
    } elseif {[string is double -strict $token]
              && ![regexp -nocase {nan|inf} $token]} {
        set value [expr {double($token)}]
    } else {
        Fail read_columns "$path line $line_number: not a finite number:\
            \"$token\""
    }
    if {abs($value) > $largest_double} {
        Fail read_columns "$path line $line_number: number out of range:\
            \"$token\""
    }
    return $value
}

proc measure::read_columns {path {ncols ""}} {
    if {$ncols ne ""
        && (![string is integer -strict $ncols] || $ncols < 1)} {
        Fail read_columns "column count must be a positive integer,\
            got \"$ncols\""
    }
    if {![file exists $path]} {
        Fail read_columns "file not found: $path"
    }
    if {![file isfile $path]} {
        Fail read_columns "not a regular file: $path"
    }
    if {[catch {open $path r} channel]} {
        Fail read_columns "cannot open $path: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set expected $ncols
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set row {}
        foreach token $tokens {
            lappend row [ParseToken $path $line_number $token]
        }
        if {$expected eq ""} {
            set expected [llength $row]
        } elseif {[llength $row] != $expected} {
            Fail read_columns "$path line $line_number: expected $expected\
                columns, found [llength $row]"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        Fail read_columns "file is empty (no data rows): $path"
    }
    return $rows
}

proc measure::column {rows index} {
    if {![string is integer -strict $index] || $index < 0} {
        Fail column "column index must be a non-negative integer,\
            got \"$index\""
    }
    if {[llength $rows] == 0} {
        Fail column "no rows"
    }
    set values {}
    set row_number 0
    foreach row $rows {
        if {$index >= [llength $row]} {
            Fail column "row $row_number has [llength $row] columns,\
                no column $index"
        }
        lappend values [lindex $row $index]
        incr row_number
    }
    return $values
}

# waveform measures

proc measure::interp {xs ys x} {
    RequirePairs interp xs $xs ys $ys 1
    RequireAscending interp xs $xs 0
    RequireNumber interp x $x
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        Fail interp "x = $x outside data range \[$first, $last\]"
    }
    return [Interpolate $xs $ys $x]
}

proc measure::cross {xs ys level edge {after ""}} {
    if {$edge ni {rise fall}} {
        Fail cross "unknown edge \"$edge\": use rise or fall"
    }
    RequirePairs cross xs $xs ys $ys 2
    RequireAscending cross xs $xs 0
    RequireNumber cross level $level
    if {$after eq ""} {
        set after [lindex $xs 0]
    }
    RequireNumber cross after $after
    set count [llength $xs]
    for {set index [Locate $xs $after]} {$index < $count - 1} {incr index} {
        set left [lindex $xs $index]
        set right [lindex $xs $index+1]
        set bottom [lindex $ys $index]
        set top [lindex $ys $index+1]
        if {$edge eq "rise"} {
            set crossed [expr {$bottom < $level && $top >= $level}]
        } else {
            set crossed [expr {$bottom > $level && $top <= $level}]
        }
        if {!$crossed} {
            continue
        }
        set x [expr {$left + ($level - $bottom) * ($right - $left)
                     / double($top - $bottom)}]
        if {$x >= $after} {
            return $x
        }
    }
    Fail cross "no $edge crossing of level $level at x >= $after\
        (data x from [lindex $xs 0] to [lindex $xs end])"
}

proc measure::fit {xs ys} {
    return [FitLine fit $xs $ys]
}

proc measure::slope_gain {charges values} {
    return [dict get [FitLine slope_gain $charges $values] slope]
}

# frames decoded with their own gain bit: each gain's slope is fitted through the pedestal
# over the frames up to the range, INL is the worst decoded error up to the range in percent
# of it, and the range ends below the first frame, in charge order, outside the band; the
# decoded charges come back in the order of the frames
proc measure::decoded_linearity {charges values bits pedestal {range_fc 21.9} {band_pct 2}} {
    RequirePairs decoded_linearity charges $charges values $values 1
    RequirePairs decoded_linearity charges $charges bits $bits 1
    RequireNumber decoded_linearity pedestal $pedestal
    RequireNumber decoded_linearity range_fc $range_fc
    RequireNumber decoded_linearity band_pct $band_pct
    if {$range_fc <= 0 || $band_pct <= 0} {
        Fail decoded_linearity "range_fc and band_pct must be positive"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            Fail decoded_linearity "gain bit \"$bit\" is neither 0 nor 1"
        }
    }
    foreach charge $charges {
        if {$charge <= 0} {
            Fail decoded_linearity "charge $charge fC is not a signal frame"
        }
    }

    foreach gain {0 1} {
        set moment 0.0
        set square 0.0
        foreach charge $charges value $values bit $bits {
            if {$bit == $gain && $charge <= $range_fc} {
                set moment [expr {$moment + $charge * ($value - $pedestal)}]
                set square [expr {$square + $charge * $charge}]
            }
        }
        if {$square == 0 || $moment == 0} {
            Fail decoded_linearity "no frame within the range was read with gain bit $gain"
        }
        lappend slopes [expr {$moment / $square}]
    }

    set points {}
    set decoded_charges {}
    foreach charge $charges value $values bit $bits {
        set decoded [expr {($value - $pedestal) / [lindex $slopes $bit]}]
        lappend decoded_charges $decoded
        lappend points [list $charge [expr {$decoded - $charge}]]
    }
    set points [lsort -real -index 0 $points]

    set worst 0.0
    set worst_charge [lindex $points 0 0]
    set band [expr {$band_pct / 100.0 * $range_fc}]
    set range 0.0
    set inside 1
    foreach point $points {
        lassign $point charge error
        if {$charge <= $range_fc && abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set worst_charge $charge
        }
        if {$inside && abs($error) > $band} {
            set inside 0
        }
        if {$inside} {
            set range $charge
        }
    }
    dict create hg_slope [lindex $slopes 0] lg_slope [lindex $slopes 1] \
        inl_pct [expr {100.0 * $worst / $range_fc}] worst_fc [expr {double($worst_charge)}] \
        range_fc [expr {double($range)}] decoded $decoded_charges
}

proc measure::settle_time {ts vs t0 t_end frac} {
    RequirePairs settle_time ts $ts vs $vs 2
    RequireAscending settle_time ts $ts 0
    RequireNumber settle_time t0 $t0
    RequireNumber settle_time t_end $t_end
    RequireNumber settle_time frac $frac
    if {$frac <= 0} {
        Fail settle_time "frac must be positive, got $frac"
    }
    set first [lindex $ts 0]
    set last [lindex $ts end]
    foreach name {t0 t_end} {
        set time [set $name]
        if {$time < $first || $time > $last} {
            Fail settle_time "$name = $time outside data range\
                \[$first, $last\]"
        }
    }
    if {$t0 >= $t_end} {
        Fail settle_time "t0 ($t0) must be before t_end ($t_end)"
    }
    set final [Interpolate $ts $vs $t_end]
    set initial [Interpolate $ts $vs $t0]
    set step [expr {abs($final - $initial)}]
    if {$step == 0} {
        Fail settle_time "no step: v(t0) equals v(t_end) ($final)"
    }
    set band [expr {$frac * $step}]
    # window from t0 to t_end
    set times [list $t0]
    set volts [list $initial]
    foreach time $ts volt $vs {
        if {$time > $t0 && $time < $t_end} {
            lappend times $time
            lappend volts $volt
        }
    }
    lappend times $t_end
    lappend volts $final
    set outside -1
    set index 0
    foreach volt $volts {
        if {abs($volt - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    set left [lindex $times $outside]
    set right [lindex $times $outside+1]
    set before [lindex $volts $outside]
    set after [lindex $volts $outside+1]
    set edge [expr {$before > $final ? $final + $band : $final - $band}]
    set time [expr {$left + ($edge - $before) * ($right - $left)
                    / double($after - $before)}]
    return [expr {$time - $t0}]
}

proc measure::enc {freqs density t_cds gain {ktc_v2 0}} {
    variable electron_charge
    RequirePairs enc freqs $freqs density $density 2
    RequireAscending enc freqs $freqs 1
    RequireNumber enc t_cds $t_cds
    RequireNumber enc gain $gain
    RequireNumber enc ktc_v2 $ktc_v2
    if {$gain <= 0} {
        Fail enc "gain must be positive, got $gain V/C"
    }
    if {$t_cds <= 0} {
        Fail enc "t_cds must be positive, got $t_cds s"
    }
    if {$ktc_v2 < 0} {
        Fail enc "ktc_v2 must not be negative, got $ktc_v2 V^2"
    }
    if {[lindex $freqs 0] < 0} {
        Fail enc "negative frequency [lindex $freqs 0] Hz"
    }
    set position 0
    foreach value $density {
        if {$value < 0} {
            Fail enc "density element $position is negative: $value"
        }
        incr position
    }
    set variance [cds_variance $freqs [lmap value $density {expr {$value * $value}}] $t_cds]
    set variance [expr {$variance + $ktc_v2}]
    return [expr {sqrt($variance) / $gain / $electron_charge}]
}

# variance of a power density (V^2/Hz) through two samples t_cds apart, subtracted: the trapezoid
# of the density weighted by 4 sin^2(pi f t_cds)
proc measure::cds_variance {freqs power t_cds} {
    RequirePairs cds_variance freqs $freqs power $power 2
    RequireAscending cds_variance freqs $freqs 1
    RequireNumber cds_variance t_cds $t_cds
    if {$t_cds <= 0} {
        Fail cds_variance "t_cds must be positive, got $t_cds s"
    }
    if {[lindex $freqs 0] < 0} {
        Fail cds_variance "negative frequency [lindex $freqs 0] Hz"
    }
    set pi [expr {acos(-1.0)}]
    set variance 0.0
    set previous_frequency ""
    set position 0
    foreach frequency $freqs value $power {
        if {$value < 0} {
            Fail cds_variance "power element $position is negative: $value"
        }
        set integrand [expr {$value * 4.0 * sin($pi * $frequency * $t_cds) ** 2}]
        if {$previous_frequency ne ""} {
            set variance [expr {$variance + 0.5 * ($integrand + $previous_integrand)
                                * ($frequency - $previous_frequency)}]
        }
        set previous_frequency $frequency
        set previous_integrand $integrand
        incr position
    }
    return $variance
}

proc measure::worst {values {which max}} {
    if {$which ni {max min}} {
        Fail worst "unknown choice \"$which\": use max or min"
    }
    if {[llength $values] == 0} {
        Fail worst "empty list, nothing to pick"
    }
    RequireNumbers worst values $values
    return [::tcl::mathfunc::$which {*}$values]
}
