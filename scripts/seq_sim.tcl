package require Tcl 8.6

namespace eval seq_sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # failures of both testbenches add up to one figure
    variable benches {
        sequencer_tb {rtl/sequencer.sv model/pixel.sv rtl/sequencer_tb.sv} {failures}
        sequencer_reset_tb {rtl/sequencer.sv rtl/sequencer_reset_tb.sv} {failures unknown_outputs}
    }
}

# a folder on the command line serves make targets; signoff gives SIGNOFF_DIR
proc seq_sim::run_folder {arguments} {
    if {[llength $arguments] == 1} {
        file mkdir [lindex $arguments 0]
        return [file normalize [lindex $arguments 0]]
    }
    if {[llength $arguments] > 1} {
        error "usage: tclsh $::argv0 ?FOLDER?"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set: run this as a signoff command bench or name a folder"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR \"$::env(SIGNOFF_DIR)\" is not a folder"
    }
    return [file normalize $::env(SIGNOFF_DIR)]
}

# the one count printed as "name = N"
proc seq_sim::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "no line \"$name = N\" in the output"
    }
    if {[llength $values] > 1} {
        error "$name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]{1,9}$} $value]} {
        error "$name = \"$value\" is not a count"
    }
    scan $value %d
}

proc seq_sim::read_text {path} {
    if {![file isfile $path]} {
        error "[file tail $path] was not written"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a non-zero exit fails the bench; the testbenches stop themselves after a fixed simulated time
proc seq_sim::execute {label command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        error "$label failed: $message (see $log)"
    }
    read_text $log
}

proc seq_sim::simulate {folder top sources names} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "$source is missing"
        }
        lappend paths $path
    }
    set image [file join $folder $top.vvp]
    execute "iverilog on $top" [list iverilog -g2012 -s $top -o $image {*}$paths] [file join $folder $top.compile.log]
    set text [execute "vvp on $top" [list vvp -n $image] [file join $folder $top.log]]
    lmap name $names {count $text $name}
}

proc seq_sim::main {arguments} {
    variable benches
    set folder [run_folder $arguments]
    set figures {}
    foreach {top sources names} $benches {
        foreach name $names value [simulate $folder $top $sources $names] {
            dict incr figures $name $value
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# the message alone, because the stack that tclsh prints quotes the source text
if {[info script] eq $::argv0} {
    if {[catch {seq_sim::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
