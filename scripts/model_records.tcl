source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] linearity.tcl]

namespace eval records {
    variable transfer_step 0.05
    variable transfer_end 30.0
    variable fine_step 0.001
    variable fine_span 0.05
    variable sequence_frames 10000
    variable sequence_seed 20261221
    variable memory_after_fc 20.0
    variable electron_fc 1.602176634e-4
}

proc records::steps {from to step} {
    set result {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [format %.5f [expr {$from + $index * $step}]]
    }
    return $result
}

# every frame decoded with its own gain bit against the first empty frame's pedestal
proc records::decode {results} {
    set range_fc $linearity::range_fc
    set band_pct $linearity::band_pct
    set empty [lsearch -inline -exact -index 0 -real $results 0]
    if {$empty eq ""} {
        error "no empty frame to take the pedestal from"
    }
    set signal [linearity::signal $results]
    set figures [linearity::figures $results [lindex $empty 1]]
    set band [expr {$band_pct / 100.0 * $range_fc}]
    set errors 0
    foreach frame $signal decoded [dict get $figures decoded] {
        set charge [lindex $frame 0]
        if {$charge <= $range_fc && abs($decoded - $charge) > $band} {
            incr errors
        }
    }
    dict set figures errors $errors
    dict set figures worst_error_fc [expr {[dict get $figures inl_pct] / 100.0 * $range_fc}]
    dict set figures worst_charge_fc [dict get $figures worst_fc]
    return $figures
}

# switching point: midway between the largest high-gain and the smallest low-gain charge
proc records::switching_point {results} {
    lassign [linearity::bracket $results] high low
    expr {($high + $low) / 2.0}
}

# a model run leaves its parameters in RUN/spec/model/CORNER/parameters.txt, and every
# record names that corner and file
proc records::provenance {path} {
    set normal [file normalize $path]
    if {![regexp {/spec/model/([^/]+)/parameters\.txt$} $normal -> corner]} {
        error "$path is not the parameters of a model run (RUN/spec/model/CORNER/parameters.txt), so its corner is unknown"
    }
    set root [file split $model::root]
    set parts [file split $normal]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        set normal [file join {*}[lrange $parts [llength $root] end]]
    }
    dict create corner $corner parameters $normal
}

# the CSVs start with the same names as comments, ahead of their header
proc records::stamp {path provenance} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    dict for {name value} $provenance {
        puts $channel "# $name = $value"
    }
    puts -nonewline $channel $text
    close $channel
}

proc records::write_summary {path provenance figures names} {
    set channel [open $path w]
    dict for {name value} $provenance {
        puts $channel "$name = $value"
    }
    foreach name $names {
        set value [dict get $figures $name]
        puts $channel [format "%s = %s" $name [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]]
    }
    close $channel
}

# transfer curve from 0 to 30 fC across the switch, finer around the switching point
proc records::transfer {folder parameters provenance} {
    variable transfer_step
    variable transfer_end
    variable fine_step
    variable fine_span
    set coarse [steps 0 $transfer_end $transfer_step]
    set results [model::simulate $folder transfer_coarse $parameters $coarse]
    set switch [switching_point $results]
    set fine [steps [expr {$switch - $fine_span}] [expr {$switch + $fine_span}] $fine_step]
    lappend results {*}[model::simulate $folder transfer_fine $parameters [linsert $fine 0 0]]
    set results [lsort -real -index 0 $results]

    set figures [decode $results]
    dict set figures q_sw_fc [switching_point $results]
    dict set figures signal_frames [dict get $figures frames]
    dict set figures frames [llength $results]
    linearity::table [file join $folder transfer.csv] $results $figures
    foreach name {transfer_coarse transfer_fine transfer} {
        stamp [file join $folder $name.csv] $provenance
    }
    write_summary [file join $folder transfer.txt] $provenance $figures \
        {frames signal_frames errors q_sw_fc inl_pct worst_error_fc worst_charge_fc}
    return $figures
}

# a long run of frames from a fixed seed, with empty frames after large ones for the memory
proc records::sequence_charges {count seed} {
    expr {srand($seed)}
    set charges {0}
    for {set frame 1} {$frame < $count} {incr frame} {
        set draw [expr {rand()}]
        if {$draw < 0.3} {
            lappend charges 0
        } elseif {$draw < 0.6} {
            lappend charges [format %.4f [expr {3.0 * rand()}]]
        } else {
            lappend charges [format %.4f [expr {21.9 * rand()}]]
        }
    }
    return $charges
}

# deviation of empty frames after a large frame from empty frames after an empty one
proc records::memory {results} {
    variable memory_after_fc
    variable electron_fc
    set after_empty {}
    set after_large {}
    foreach previous [lrange $results 0 end-1] frame [lrange $results 1 end] {
        if {[lindex $frame 0] != 0} continue
        if {[lindex $previous 0] == 0} {
            lappend after_empty [lindex $frame 1]
        } elseif {[lindex $previous 0] >= $memory_after_fc} {
            lappend after_large [lindex $frame 1]
        }
    }
    if {![llength $after_empty] || ![llength $after_large]} {
        error "the sequence has no empty frame after an empty one or after a large one"
    }
    set reference [expr {[tcl::mathop::+ {*}$after_empty] / [llength $after_empty]}]
    set worst 0.0
    foreach value $after_large {
        set worst [expr {max($worst, abs($value - $reference))}]
    }
    list $worst [llength $after_large]
}

proc records::sequence {folder parameters provenance} {
    variable sequence_frames
    variable sequence_seed
    set charges [sequence_charges $sequence_frames $sequence_seed]
    set results [model::simulate $folder sequence $parameters $charges]
    stamp [file join $folder sequence.csv] $provenance
    set figures [decode $results]
    lassign [memory $results] worst count
    set hg [dict get $figures hg_slope]
    dict set figures memory_e [expr {$worst / $hg / $::records::electron_fc}]
    dict set figures memory_frames $count
    dict set figures seed $sequence_seed
    dict set figures signal_frames [dict get $figures frames]
    dict set figures frames [llength $results]
    write_summary [file join $folder sequence.txt] $provenance $figures \
        {frames signal_frames errors inl_pct worst_error_fc worst_charge_fc memory_e memory_frames seed}
    return $figures
}

proc records::main {arguments} {
    if {[llength $arguments] != 3 || [lindex $arguments 0] ni {transfer sequence}} {
        error "usage: tclsh scripts/model_records.tcl transfer|sequence PARAMETERS FOLDER"
    }
    lassign $arguments record path folder
    set provenance [provenance $path]
    set parameters [model::read_parameters $path]
    file mkdir $folder
    set figures [$record $folder $parameters $provenance]
    puts "$record at [dict get $provenance corner] on [dict get $provenance parameters]:\
        [dict get $figures frames] frames, [dict get $figures errors] outside the band"
    if {[dict get $figures errors] > 0} {
        exit 1
    }
}

if {[info script] eq $::argv0} {
    if {[catch {records::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
