package require Tcl 8.6
source [file join [file dirname [info script]] frames.tcl]

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pulse_ns 2.0
    variable arrival_ns 410.0
    variable tp_fall_ns 410.0
}

proc spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this must run as a signoff command bench"
    }
    return $::env($name)
}

# detector current of one pulse a frame, charges in fC; each frame's charge arrives over the
# given duration in ns, 2 ns where none is given
proc spice::detector {charges {durations {}}} {
    variable pulse_ns
    variable arrival_ns
    if {[llength $durations] > [llength $charges]} {
        error "[llength $durations] durations for [llength $charges] frames"
    }
    set points {0 0}
    set frame 0
    foreach charge $charges {
        if {![string is double -strict $charge] || $charge < 0} {
            error "charge \"$charge\" of frame $frame is not a charge in fC"
        }
        set duration [lindex $durations $frame]
        if {$duration eq ""} {
            set duration $pulse_ns
        } elseif {![string is double -strict $duration] || $duration < 1} {
            error "duration \"$duration\" of frame $frame is not a time of at least 1 ns"
        }
        if {$charge > 0} {
            set start [expr {1e3 * $frame + $arrival_ns}]
            set end [expr {$start + $duration}]
            set current [expr {$charge * 1e-15 / ($duration * 1e-9)}]
            lappend points [format %.4fn $start] 0 [format %.4fn [expr {$start + 0.1}]] [format %.9g $current] \
                [format %.4fn $end] [format %.9g $current] [format %.4fn [expr {$end + 0.1}]] 0
        }
        incr frame
    }
    return "idetector in charge pwl([join $points { }])"
}

# 1 when the netlist's pixel is the tile's flat extraction (its transistors directly inside it),
# 0 when it is made of the block subcircuits
proc spice::flat_pixel {text} {
    set inside 0
    set blocks 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "pixel"}]
        } elseif {$keyword eq ".ends"} {
            if {$inside} {
                if {$blocks} { return 0 }
                error "the pixel subcircuit holds neither transistors nor blocks"
            }
        } elseif {$inside && [string match x* $keyword] && [llength $words] > 5} {
            set model [string tolower [lindex $words 5]]
            if {[string match {sg13_hv_[np]mos} $model]} { return 1 }
        }
        if {$inside && [string match x* $keyword] && [string tolower [lindex $words end]] in {csa cds comparator precharge readout}} {
            set blocks 1
        }
    }
    error "the netlist holds no pixel subcircuit"
}

# flat_pixel for a netlist that may hold no pixel: signoff's netlist lacks it when the pixel is not
# drawn, and cells/pixel.sp then gives it with its blocks in their hierarchy
proc spice::flat {text} {
    expr {[regexp -nocase -line {^\s*\.subckt\s+pixel\s} $text] ? [flat_pixel $text] : 0}
}

# name of a net inside one block of the pixel instance xpix: the tile's extraction flattens
# instance/net to instance_net
proc spice::inner {instance net} {
    variable flat
    if {![info exists flat]} {
        set channel [open [setting SIGNOFF_NETLIST] r]
        set flat [spice::flat [read $channel]]
        close $channel
    }
    expr {$flat ? "xpix.${instance}_$net" : "xpix.$instance.$net"}
}

# one ngspice run in the run folder, on signoff's netlist or another; any error in its log fails
# the bench
proc spice::run {name body {netlist ""}} {
    variable root
    set folder [setting SIGNOFF_DIR]
    if {$netlist eq ""} {
        set netlist [setting SIGNOFF_NETLIST]
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "laurel-frontend $name"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include $netlist"
    puts $channel [string map [list @ROOT@ $root] $body]
    puts $channel ".end"
    close $channel

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $name.sp: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{\merror\M} {timestep too small} {simulation interrupted} {aborted}} {
        if {[regexp -nocase -line "^.*$pattern.*$" $text line]} {
            error "ngspice reported \"[string trim $line]\" in $name.sp (see $log)"
        }
    }
}

# a transient of the given deck lines in the run folder, with the named vectors written out;
# a failed operating point falls back to 50 us of transient, long enough for the bias lines
proc spice::transient {name lines vectors stop} {
    set data [file join [setting SIGNOFF_DIR] $name.txt]
    set names [lmap vector $vectors {lindex $vector 0}]
    set probes [join [lmap vector $vectors {lindex $vector 1}] { }]
    run $name [join [concat $lines [list \
        ".control" \
        "optran 1 1 1 10n 50u 0" \
        "save $probes" \
        "tran 0.5n $stop 0 1n" \
        "wrdata $data $probes" \
        ".endc"]] \n]
    frames::load $data $names
}

# test pulse as the sequencer drives it in the given frames: TP rises with the frame, while RST
# holds the csa, and falls at clock 41, through the sequencer's 1 kOhm with 1 ns edges
proc spice::test_pulse {frames vdd} {
    variable tp_fall_ns
    foreach frame $frames {
        if {![string is integer -strict $frame] || $frame < 0} {
            error "test-pulse frame \"$frame\" is not a frame number"
        }
    }
    set points {0 0}
    foreach frame [lsort -integer -unique $frames] {
        set start [expr {1e3 * $frame}]
        set end [expr {$start + $tp_fall_ns}]
        lappend points [format %.4fn [expr {$start + 0.1}]] 0 [format %.4fn [expr {$start + 1.1}]] $vdd \
            [format %.4fn $end] $vdd [format %.4fn [expr {$end + 1}]] 0
    }
    list "vtp tp_drive 0 pwl([join $points { }])" "rtp tp_drive tp 1k"
}

# frames of the given charges through the whole pixel, with the test pulse in tp_frames
proc spice::frames {name charges vectors {tp_frames {}} {durations {}}} {
    set stop [format %.0fn [expr {1e3 * [llength $charges]}]]
    set lines [list ".include @ROOT@/benches/frame.sp" "vforce force 0 0" [detector $charges $durations]]
    if {[llength $tp_frames]} {
        lappend lines {*}[test_pulse $tp_frames [frames::supply]]
    } else {
        lappend lines "vtp tp 0 0"
    }
    transient $name $lines $vectors $stop
}
