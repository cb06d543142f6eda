package require Tcl 8.6
source [file join [file dirname [info script]] seq_sim.tcl]

namespace eval seq_flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stem results/ihp-sg13g2/sequencer/base
    variable route_log logs/ihp-sg13g2/sequencer/base/5_2_route.log
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc seq_flow::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# the detailed router reports its count after every iteration, and the flow routes again
# after antenna repair, so the last count of the last pass stands
proc seq_flow::violations {text} {
    set starts [regexp -all -indices -inline {Start detail routing} $text]
    set ends [regexp -all -indices -inline {Complete detail routing} $text]
    if {![llength $ends]} {
        error "the detailed router did not complete"
    }
    if {![llength $starts]} {
        error "the detailed router completed a pass that it never started"
    }
    set begin [lindex $starts end 0]
    set end [lindex $ends end 0]
    if {$begin > $end} {
        error "the last detailed routing pass did not complete"
    }

    set count ""
    foreach line [split [string range $text $begin $end] \n] {
        if {[regexp {Number of violations\s*=\s*(\S*?)\.?\s*$} $line -> value]} {
            if {![regexp {^[0-9]{1,9}$} $value]} {
                error "unreadable violation count \"$value\""
            }
            set count [scan $value %d]
        }
    }
    if {$count eq ""} {
        error "the detailed router reported no violation count"
    }
    return $count
}

# worst slack of one kind (max for setup, min for hold) in an OpenSTA report
proc seq_flow::slack {text kind} {
    set values [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $text]
    if {![llength $values]} {
        error "no worst $kind slack in the timing report"
    }
    if {[llength $values] > 2} {
        error "worst $kind slack is reported [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        error "worst $kind slack \"$value\" is not a time"
    }
    return $value
}

proc seq_flow::worst {values} {
    if {![llength $values]} {
        error "no slack to compare"
    }
    set result ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "slack \"$value\" is not a number"
        }
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

# one corner loaded at a time, with the 5% derate
proc seq_flow::timing_script {library odb sdc spef} {
    join [list \
        "read_liberty $library" \
        "read_db $odb" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef $spef" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "exit"] \n
}

proc seq_flow::main {arguments} {
    variable root
    variable stem
    variable route_log
    variable corners
    set folder [seq_sim::run_folder $arguments]
    set work [file join $folder flow]
    set platform [file join [setting FLOW_HOME] platforms ihp-sg13g2 lib]

    seq_sim::execute "the flow" [list bash [file join $root flow run.sh] $work] [file join $folder flow.log]
    set figures [dict create route_violations [violations [seq_sim::read_text [file join $work $route_log]]]]

    set results [file join $work $stem]
    foreach file {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $file]]} {
            error "the flow wrote no $file"
        }
    }
    set slacks {}
    foreach {corner library} $corners {
        set script [file join $folder timing_$corner.tcl]
        set channel [open $script w]
        puts $channel [timing_script [file join $platform $library] [file join $results 6_final.odb] \
            [file join $root flow sequencer.sdc] [file join $results 6_final.spef]]
        close $channel
        set report [seq_sim::execute "timing at $corner" [list openroad -no_init -no_splash -exit $script] \
            [file join $folder timing_$corner.log]]
        foreach kind {max min} name {setup hold} {
            set value [slack $report $kind]
            dict set figures ${name}_slack_${corner}_ns $value
            lappend slacks $value
        }
    }
    dict set figures worst_slack_ns [worst $slacks]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# the message alone, because the stack that tclsh prints quotes the source text
if {[info script] eq $::argv0} {
    if {[catch {seq_flow::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
