package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $tests_folder] scripts measure.tcl]
set cases [file join $tests_folder cases]

# tolerance matchers
proc near {relative absolute expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $wanted) > $relative * abs($wanted) + $absolute} {
            return 0
        }
    }
    return 1
}
customMatch tight [list near 1e-9 1e-15]
customMatch percent [list near 1e-2 0]

# data generators
proc evenly_spaced {first last count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + ($last - $first) * $index / double($count - 1)}]
    }
    return $values
}

proc map_values {parameters body values} {
    set result {}
    foreach value $values {
        lappend result [apply [list $parameters $body] $value]
    }
    return $result
}

proc pick {result keys} {
    set values {}
    foreach key $keys {
        lappend values [dict get $result $key]
    }
    return $values
}

set electron 1.602176634e-19

# read_columns

test read_columns-1.1 {ngspice pairs with blank line} -body {
    concat {*}[measure::read_columns [file join $cases two_vectors.txt]]
} -match tight -result {0 0 0 1.8 1e-9 0.25 1e-9 -3.5 2e-9 0.5 2e-9 1.7}

test read_columns-1.2 {row and column counts} -body {
    set rows [measure::read_columns [file join $cases two_vectors.txt] 4]
    list [llength $rows] [llength [lindex $rows 0]]
} -result {3 4}

test read_columns-1.3 {carriage returns and leading zeros} -setup {
    set channel [file tempfile path]
    puts -nonewline $channel "0.0e+00 010\r\n1.0e-09 2.5e+00\r\n"
    close $channel
} -body {
    concat {*}[measure::read_columns $path]
} -cleanup {
    file delete $path
} -match tight -result {0 10 1e-9 2.5}

test read_columns-2.1 {missing file} -body {
    measure::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {measure::read_columns: file not found:*no_such_file.txt}

test read_columns-2.2 {empty file} -body {
    measure::read_columns [file join $cases empty.txt]
} -returnCodes error -match glob -result {measure::read_columns: file is empty*empty.txt}

test read_columns-2.3 {blank lines only} -body {
    measure::read_columns [file join $cases blank.txt]
} -returnCodes error -match glob -result {measure::read_columns: file is empty*blank.txt}

test read_columns-2.4 {text line} -body {
    measure::read_columns [file join $cases garbled_text.txt]
} -returnCodes error -match glob -result {measure::read_columns: *garbled_text.txt line 3: not a finite number: "time"}

test read_columns-2.5 {wrong column count} -body {
    measure::read_columns [file join $cases wrong_columns.txt]
} -returnCodes error -match glob -result {measure::read_columns: *wrong_columns.txt line 2: expected 2 columns, found 3}

test read_columns-2.6 {nan} -body {
    measure::read_columns [file join $cases nan.txt]
} -returnCodes error -match glob -result {measure::read_columns: *nan.txt line 2: not a finite number: "nan"}

test read_columns-2.7 {infinity} -body {
    measure::read_columns [file join $cases inf.txt]
} -returnCodes error -match glob -result {measure::read_columns: *inf.txt line 3: not a finite number: "-inf"}

test read_columns-2.8 {overflow} -body {
    measure::read_columns [file join $cases overflow.txt]
} -returnCodes error -match glob -result {measure::read_columns: *overflow.txt line 2: number out of range: "1e999"}

test read_columns-2.9 {given column count differs from first row} -body {
    measure::read_columns [file join $cases two_vectors.txt] 2
} -returnCodes error -match glob -result {measure::read_columns: *two_vectors.txt line 1: expected 2 columns, found 4}

test read_columns-2.10 {bad column count argument} -body {
    measure::read_columns [file join $cases two_vectors.txt] 0
} -returnCodes error -match glob -result {measure::read_columns: column count must be a positive integer*}

test read_columns-2.11 {folder instead of file} -body {
    measure::read_columns $cases
} -returnCodes error -match glob -result {measure::read_columns: not a regular file:*}

# column

test column-1.1 {second vector} -body {
    measure::column [measure::read_columns [file join $cases two_vectors.txt]] 3
} -match tight -result {1.8 -3.5 1.7}

test column-1.2 {first column} -body {
    measure::column {{1 2} {3 4}} 0
} -result {1 3}

test column-2.1 {index past the row} -body {
    measure::column {{1 2} {3 4}} 2
} -returnCodes error -match glob -result {measure::column: row 0 has 2 columns, no column 2}

test column-2.2 {negative index} -body {
    measure::column {{1 2}} -1
} -returnCodes error -match glob -result {measure::column: column index must be a non-negative integer*}

test column-2.3 {no rows} -body {
    measure::column {} 0
} -returnCodes error -match glob -result {measure::column: no rows}

# interp

test interp-1.1 {inside segments and at ends} -body {
    set xs {0 1 3}
    set ys {5 15 -5}
    list [measure::interp $xs $ys 0] [measure::interp $xs $ys 0.5] \
        [measure::interp $xs $ys 2] [measure::interp $xs $ys 3]
} -match tight -result {5 10 5 -5}

test interp-2.1 {below range} -body {
    measure::interp {0 1 3} {5 15 -5} -0.1
} -returnCodes error -match glob -result {measure::interp: x = -0.1 outside data range*}

test interp-2.2 {above range} -body {
    measure::interp {0 1 3} {5 15 -5} 3.5
} -returnCodes error -match glob -result {measure::interp: x = 3.5 outside data range*}

test interp-2.3 {descending xs} -body {
    measure::interp {0 2 1} {0 1 2} 0.5
} -returnCodes error -match glob -result {measure::interp: xs not ascending at element 2*}

test interp-2.4 {length mismatch} -body {
    measure::interp {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {measure::interp: xs and ys differ in length (3 and 2)}

test interp-2.5 {no points} -body {
    measure::interp {} {} 0
} -returnCodes error -match glob -result {measure::interp: too few points*got 0}

# cross

set pulse_xs {0 1 2 3 4 5}
set pulse_ys {0 0 1 1 0 0}
set train_xs {0 1 2 3 4 5 6 7 8 9}
set train_ys {0 0 1 1 0 0 1 1 0 0}

test cross-1.1 {rising edge} -body {
    measure::cross $pulse_xs $pulse_ys 0.25 rise
} -match tight -result 1.25

test cross-1.2 {falling edge} -body {
    measure::cross $pulse_xs $pulse_ys 0.25 fall
} -match tight -result 3.75

test cross-1.3 {second rise after a time} -body {
    measure::cross $train_xs $train_ys 0.75 rise 2
} -match tight -result 5.75

test cross-1.4 {second fall after a time} -body {
    measure::cross $train_xs $train_ys 0.75 fall 4
} -match tight -result 7.25

test cross-1.5 {crossing exactly at after counts} -body {
    measure::cross $train_xs $train_ys 0.25 rise 1.25
} -match tight -result 1.25

test cross-1.6 {after just past a crossing} -body {
    measure::cross $train_xs $train_ys 0.25 rise 1.3
} -match tight -result 5.25

test cross-1.7 {sine rise and fall} -body {
    set frequency 1e6
    set times [evenly_spaced 0 2e-6 2001]
    set volts [map_values t "expr {sin(2 * acos(-1) * $frequency * \$t)}" $times]
    list [measure::cross $times $volts 0.5 rise] \
        [measure::cross $times $volts 0.5 fall] \
        [measure::cross $times $volts 0.5 rise 1e-6] \
        [measure::cross $times $volts -0.5 fall]
} -match percent -result [list [expr {1e-6 / 12}] [expr {5e-6 / 12}] \
                              [expr {13e-6 / 12}] [expr {7e-6 / 12}]]

test cross-2.1 {level never reached} -body {
    measure::cross $pulse_xs $pulse_ys 1.5 rise
} -returnCodes error -match glob -result {measure::cross: no rise crossing of level 1.5 at x >= 0*}

test cross-2.2 {no fall after the last one} -body {
    measure::cross $pulse_xs $pulse_ys 0.5 fall 4
} -returnCodes error -match glob -result {measure::cross: no fall crossing of level 0.5 at x >= 4*}

test cross-2.3 {after beyond data} -body {
    measure::cross $pulse_xs $pulse_ys 0.5 rise 10
} -returnCodes error -match glob -result {measure::cross: no rise crossing*at x >= 10*}

test cross-2.4 {unknown edge} -body {
    measure::cross $pulse_xs $pulse_ys 0.5 up
} -returnCodes error -match glob -result {measure::cross: unknown edge "up": use rise or fall}

test cross-2.5 {one point} -body {
    measure::cross {0} {1} 0.5 rise
} -returnCodes error -match glob -result {measure::cross: too few points: need at least 2, got 1}

test cross-2.6 {non-number level} -body {
    measure::cross $pulse_xs $pulse_ys half rise
} -returnCodes error -match glob -result {measure::cross: level is not a finite number: "half"}

# fit

test fit-1.1 {exact line} -body {
    pick [measure::fit {1 2 3 4} {1 4 7 10}] {slope intercept}
} -match tight -result {3 -2}

test fit-1.2 {scattered points} -body {
    pick [measure::fit {0 1 2 3} {1 2 5 6}] {slope intercept}
} -match tight -result {1.8 0.8}

test fit-1.3 {order does not matter} -body {
    pick [measure::fit {3 0 2 1} {6 1 5 2}] {slope intercept}
} -match tight -result {1.8 0.8}

test fit-2.1 {one point} -body {
    measure::fit {1} {2}
} -returnCodes error -match glob -result {measure::fit: too few points: need at least 2, got 1}

test fit-2.2 {all x equal} -body {
    measure::fit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {measure::fit: all x values are equal*}

test fit-2.3 {length mismatch} -body {
    measure::fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {measure::fit: xs and ys differ in length*}

test fit-2.4 {non-number} -body {
    measure::fit {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {measure::fit: xs element 2 is not a finite number: "x"}

# slope_gain

test slope_gain-1.1 {millivolt per femtocoulomb} -body {
    measure::slope_gain {0 10 20} {5 25 45}
} -match tight -result 2

test slope_gain-1.2 {falling output} -body {
    measure::slope_gain {20 0 10} {-35 5 -15}
} -match tight -result -2

test slope_gain-2.1 {one point} -body {
    measure::slope_gain {1} {1}
} -returnCodes error -match glob -result {measure::slope_gain: too few points*got 1}

test slope_gain-2.2 {same charge} -body {
    measure::slope_gain {3 3} {1 2}
} -returnCodes error -match glob -result {measure::slope_gain: all x values are equal*}

# decoded_linearity

# an ideal pixel: 180 mV/fC up to 2.5 fC, then 37 mV/fC, on a 100 mV pedestal
proc two_gain {charges {offset 0}} {
    set values {}
    set bits {}
    foreach charge $charges {
        set bit [expr {$charge > 2.5}]
        lappend bits $bit
        lappend values [expr {100 + ($bit ? 37 * $charge + $offset : 180 * $charge)}]
    }
    list $charges $values $bits
}

test decoded_linearity-1.1 {ideal pixel, shuffled} -body {
    lassign [two_gain {16 0.5 3 21.9 1 2 26 8 2.6}] charges values bits
    set result [measure::decoded_linearity $charges $values $bits 100]
    list {*}[pick $result {hg_slope lg_slope range_fc}] [expr {[dict get $result inl_pct] < 1e-9}]
} -match tight -result {180 37 26 1}

test decoded_linearity-1.2 {a frame with a wrong gain bit} -body {
    lassign [two_gain {0.5 1 2 3 8 16 21.9}] charges values bits
    lset bits 3 0
    # the 3 fC frame joins the high-gain fit with slope 1278/14.25, so 2 fC decodes as
    # 360/slope and 0.5 fC is already outside the band
    pick [measure::decoded_linearity $charges $values $bits 100] {hg_slope inl_pct worst_fc range_fc}
} -match tight -result [list [expr {1278 / 14.25}] [expr {100 * (360 / (1278 / 14.25) - 2) / 21.9}] 2 0]

test decoded_linearity-1.3 {low-gain line offset at the switch} -body {
    # 20 mV left at the switch: the low-gain slope through the pedestal tilts, and the
    # first low-gain frame reads high
    lassign [two_gain {1 2 3 8 16 21.9} 20] charges values bits
    set squares [expr {9 + 64 + 256 + 21.9 ** 2}]
    set slope [expr {37 + 20 * (3 + 8 + 16 + 21.9) / $squares}]
    set error [expr {(37 * 3 + 20) / $slope - 3}]
    pick [measure::decoded_linearity $charges $values $bits 100] {lg_slope inl_pct worst_fc}
} -match tight -result [list [expr {37 + 20 * 48.9 / (329 + 21.9 ** 2)}] \
    [expr {100 * ((37 * 3 + 20) / (37 + 20 * 48.9 / (329 + 21.9 ** 2)) - 3) / 21.9}] 3]

test decoded_linearity-1.4 {range ends below the first frame outside the band} -body {
    lassign [two_gain {1 2 3 8 16 21.9 24 26 28}] charges values bits
    # 26 fC clipped to the 24 fC level, 28 fC back on the line
    lset values 7 [lindex $values 6]
    dict get [measure::decoded_linearity $charges $values $bits 100] range_fc
} -match tight -result 24

test decoded_linearity-1.5 {worst frame picked in either order} -body {
    lassign [two_gain {1 2 3 8 16 21.9}] charges values bits
    lset values 1 [expr {[lindex $values 1] + 9}]
    lset values 4 [expr {[lindex $values 4] + 3.7}]
    set forward [dict get [measure::decoded_linearity $charges $values $bits 100] worst_fc]
    set backward [dict get [measure::decoded_linearity [lreverse $charges] [lreverse $values] [lreverse $bits] 100] worst_fc]
    list $forward $backward
} -result {16.0 16.0}

test decoded_linearity-2.1 {a missing frame value} -body {
    lassign [two_gain {1 2 3 8}] charges values bits
    measure::decoded_linearity $charges [lrange $values 0 end-1] $bits 100
} -returnCodes error -match glob -result {measure::decoded_linearity: charges and values differ in length*}

test decoded_linearity-2.2 {a garbled gain bit} -body {
    lassign [two_gain {1 2 3 8}] charges values bits
    measure::decoded_linearity $charges $values {0 0 1 x} 100
} -returnCodes error -match glob -result {measure::decoded_linearity: bits element 3 is not a finite number*}

test decoded_linearity-2.3 {no low-gain frame} -body {
    lassign [two_gain {0.5 1 2}] charges values bits
    measure::decoded_linearity $charges $values $bits 100
} -returnCodes error -match glob -result {measure::decoded_linearity: no frame within the range was read with gain bit 1}

test decoded_linearity-2.4 {an empty frame among the signal frames} -body {
    lassign [two_gain {0 1 3}] charges values bits
    measure::decoded_linearity $charges $values $bits 100
} -returnCodes error -match glob -result {measure::decoded_linearity: charge 0 fC is not a signal frame}

# settle_time

set tau 1e-9
set settle_times [evenly_spaced 0 30e-9 30001]

test settle_time-1.1 {first-order rise} -body {
    set volts [map_values t "expr {1 - exp(-\$t / $tau)}" $settle_times]
    measure::settle_time $settle_times $volts 0 20e-9 0.005
} -match percent -result [expr {$tau * log(200)}]

test settle_time-1.2 {first-order fall after a delay} -body {
    set start 5e-9
    set volts [map_values t "expr {\$t < $start ? 1.7 : 0.2 + 1.5 * exp(-(\$t - $start) / $tau)}" \
                   $settle_times]
    measure::settle_time $settle_times $volts $start 30e-9 0.005
} -match percent -result [expr {$tau * log(200)}]

test settle_time-1.3 {one percent band} -body {
    set volts [map_values t "expr {1 - exp(-\$t / $tau)}" $settle_times]
    measure::settle_time $settle_times $volts 0 20e-9 0.01
} -match percent -result [expr {$tau * log(100)}]

test settle_time-1.4 {last exit above the band} -body {
    measure::settle_time {0 1 2 3 4 5 6} {0 1 0.9 1.1 1.0 1.0 1.0} 0 6 0.05
} -match tight -result 3.5

test settle_time-1.5 {last exit below the band} -body {
    measure::settle_time {0 1 2 3 4 5 6} {0 1.2 1.1 0.92 1.0 1.0 1.0} 0 6 0.05
} -match tight -result 3.375

test settle_time-1.6 {band wider than the step} -body {
    measure::settle_time {0 1 2} {0 1 1} 0 2 1.5
} -result 0.0

test settle_time-2.1 {no step} -body {
    measure::settle_time {0 1 2} {1 1 1} 0 2 0.01
} -returnCodes error -match glob -result {measure::settle_time: no step*}

test settle_time-2.2 {t0 outside data} -body {
    measure::settle_time {0 1 2} {0 1 1} -1 2 0.01
} -returnCodes error -match glob -result {measure::settle_time: t0 = -1 outside data range*}

test settle_time-2.3 {t_end outside data} -body {
    measure::settle_time {0 1 2} {0 1 1} 0 3 0.01
} -returnCodes error -match glob -result {measure::settle_time: t_end = 3 outside data range*}

test settle_time-2.4 {t0 after t_end} -body {
    measure::settle_time {0 1 2} {0 1 1} 2 1 0.01
} -returnCodes error -match glob -result {measure::settle_time: t0 (2) must be before t_end (1)}

test settle_time-2.5 {non-positive fraction} -body {
    measure::settle_time {0 1 2} {0 1 1} 0 2 0
} -returnCodes error -match glob -result {measure::settle_time: frac must be positive*}

test settle_time-2.6 {too few points} -body {
    measure::settle_time {0} {0} 0 0 0.01
} -returnCodes error -match glob -result {measure::settle_time: too few points*}

# enc

set noise_density 10e-9
set conversion_gain [expr {50e-6 / $electron}]

test enc-1.1 {white noise over whole periods} -body {
    set t_cds 1e-6
    set frequencies [evenly_spaced 0 100e6 10001]
    set density [lrepeat 10001 $noise_density]
    measure::enc $frequencies $density $t_cds $conversion_gain
} -match percent -result [expr {sqrt(2 * 10e-9 ** 2 * 100e6) / 50e-6}]

test enc-1.2 {white noise over a quarter period} -body {
    set t_cds 1e-6
    set frequencies [evenly_spaced 0 [expr {0.25 / $t_cds}] 1001]
    set density [lrepeat 1001 $noise_density]
    measure::enc $frequencies $density $t_cds $conversion_gain
} -match percent -result [expr {
    sqrt(10e-9 ** 2 * (acos(-1) - 2) / (2 * acos(-1) * 1e-6)) / 50e-6}]

test enc-1.3 {sampled kT/C only} -body {
    measure::enc {1 10 100} {0 0 0} 1e-6 $conversion_gain [expr {100e-6 ** 2}]
} -match tight -result 2

test enc-1.4 {white noise plus kT/C} -body {
    set frequencies [evenly_spaced 0 100e6 10001]
    set density [lrepeat 10001 $noise_density]
    measure::enc $frequencies $density 1e-6 $conversion_gain [expr {100e-6 ** 2}]
} -match percent -result [expr {sqrt(2e-8 + 1e-8) / 50e-6}]

test cds_variance-1.1 {white power over whole periods} -body {
    measure::cds_variance [evenly_spaced 0 100e6 10001] [lrepeat 10001 1e-16] 1e-6
} -match percent -result [expr {2 * 1e-16 * 100e6}]

test cds_variance-1.2 {a negative power fails} -body {
    measure::cds_variance {1 10 100} {1e-16 -1e-16 1e-16} 1e-6
} -returnCodes error -match glob -result {measure::cds_variance: power element 1 is negative*}

test enc-2.1 {zero gain} -body {
    measure::enc {1 10} {1e-9 1e-9} 1e-6 0
} -returnCodes error -match glob -result {measure::enc: gain must be positive, got 0*}

test enc-2.2 {negative gain} -body {
    measure::enc {1 10} {1e-9 1e-9} 1e-6 -3e14
} -returnCodes error -match glob -result {measure::enc: gain must be positive, got -3e14*}

test enc-2.3 {unsorted frequencies} -body {
    measure::enc {1 100 10} {1e-9 1e-9 1e-9} 1e-6 3e14
} -returnCodes error -match glob -result {measure::enc: freqs not strictly ascending at element 2*}

test enc-2.4 {duplicated frequency} -body {
    measure::enc {1 10 10} {1e-9 1e-9 1e-9} 1e-6 3e14
} -returnCodes error -match glob -result {measure::enc: freqs not strictly ascending at element 2 (10 after 10)}

test enc-2.5 {one point} -body {
    measure::enc {1} {1e-9} 1e-6 3e14
} -returnCodes error -match glob -result {measure::enc: too few points: need at least 2, got 1}

test enc-2.6 {negative density} -body {
    measure::enc {1 10} {1e-9 -1e-9} 1e-6 3e14
} -returnCodes error -match glob -result {measure::enc: density element 1 is negative*}

test enc-2.7 {zero sampling interval} -body {
    measure::enc {1 10} {1e-9 1e-9} 0 3e14
} -returnCodes error -match glob -result {measure::enc: t_cds must be positive*}

test enc-2.8 {negative kT/C variance} -body {
    measure::enc {1 10} {1e-9 1e-9} 1e-6 3e14 -1e-9
} -returnCodes error -match glob -result {measure::enc: ktc_v2 must not be negative*}

# worst

test worst-1.1 {max first} -body {
    measure::worst {7.5 1 3}
} -result 7.5

test worst-1.2 {max last} -body {
    measure::worst {1 3 7.5} max
} -result 7.5

test worst-1.3 {min first} -body {
    measure::worst {-2 1 3} min
} -result -2

test worst-1.4 {min last} -body {
    measure::worst {1 3 -2} min
} -result -2

test worst-2.1 {empty list} -body {
    measure::worst {}
} -returnCodes error -match glob -result {measure::worst: empty list*}

test worst-2.2 {unknown choice} -body {
    measure::worst {1 2} largest
} -returnCodes error -match glob -result {measure::worst: unknown choice "largest": use max or min}

test worst-2.3 {non-number} -body {
    measure::worst {1 nan 2}
} -returnCodes error -match glob -result {measure::worst: values element 1 is not a finite number: "nan"}

cleanupTests
