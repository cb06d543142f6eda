package require Tcl 8.6
namespace eval wires {
    # the nets between blocks, and each block's port on them
    variable nets {in out clf lg b}
    variable ports {
        csa        {in in out out clf clf lg lg}
        cds        {out out b b}
        readout    {b b lg lg inj in}
        comparator {inp out lg lg}
        precharge  {clf clf}
    }
    # couplings between these nets that the block runs carry as capacitors
    variable pairs {{in out} {in clf} {in b} {in lg} {out clf} {out b} {clf lg}}
    variable units {f 1e-15 p 1e-12 a 1e-18 n 1e-9 u 1e-6 {} 1}
}

# capacitors of an extracted netlist's text, or of one subcircuit in it: a dict by sorted pair of
# lower-case nets of farads; where names where the text came from in errors
proc wires::parse {text where {cell ""}} {
    variable units
    set result [dict create]
    set inside [expr {$cell eq ""}]
    set seen $inside
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$cell ne "" && $keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            if {$inside} { set seen 1 }
            continue
        }
        if {$cell ne "" && $keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $keyword] || [llength $words] < 4} continue
        if {![regexp -nocase {^([-+0-9.eE]+)([fpaun]?)$} [lindex $words 3] - number unit]
                || ![string is double -strict $number]} {
            error "capacitor \"[string trim $line]\" in $where has no value in farads"
        }
        set pair [lsort [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]]]]
        set previous [expr {[dict exists $result $pair] ? [dict get $result $pair] : 0.0}]
        dict set result $pair [expr {$previous + $number * [dict get $units [string tolower $unit]]}]
    }
    if {!$seen} {
        error "$where holds no $cell subcircuit"
    }
    return $result
}

# capacitors of an extracted netlist file, which must hold at least one
proc wires::capacitors {path} {
    if {![file readable $path]} {
        error "no extracted netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [parse $text $path]
    if {![dict size $result]} {
        error "no capacitor in $path"
    }
    return $result
}

# total capacitance on one net, and between two nets
proc wires::total {capacitors net} {
    set sum 0.0
    dict for {pair value} $capacitors {
        if {$net in $pair} { set sum [expr {$sum + $value}] }
    }
    return $sum
}

proc wires::between {capacitors a b} {
    set pair [lsort [list $a $b]]
    expr {[dict exists $capacitors $pair] ? [dict get $capacitors $pair] : 0.0}
}

# what the tile adds outside its blocks: couplings between the nets of the pairs, and each net's
# remaining load, all in farads; blocks is a dict of each block's capacitors
proc wires::outside {tile blocks} {
    variable nets
    variable ports
    variable pairs
    set result [dict create]
    foreach pair $pairs {
        lassign $pair a b
        set value [between $tile $a $b]
        dict for {block map} $ports {
            if {![dict exists $blocks $block]} {
                error "no extraction of $block"
            }
            set here [dict create]
            dict for {port net} $map {
                dict lappend here $net $port
            }
            if {[dict exists $here $a] && [dict exists $here $b]} {
                foreach port_a [dict get $here $a] {
                    foreach port_b [dict get $here $b] {
                        set value [expr {$value - [between [dict get $blocks $block] $port_a $port_b]}]
                    }
                }
            }
        }
        dict set result coupling $pair $value
    }
    foreach net $nets {
        set value [total $tile $net]
        dict for {block map} $ports {
            dict for {port mapped} $map {
                if {$mapped eq $net} {
                    set value [expr {$value - [total [dict get $blocks $block] $port]}]
                }
            }
        }
        foreach pair $pairs {
            if {$net in $pair} {
                set value [expr {$value - [dict get $result coupling $pair]}]
            }
        }
        dict set result load $net $value
    }
    return $result
}

# the include, in fF to a tenth of an aF; a value below zero is an error, because it would mean
# that the tile removed capacitance from a block
proc wires::include {outside source} {
    variable nets
    variable pairs
    set lines [list "* wire loads between the blocks, from the tile's extraction; written by scripts/wires.tcl" \
        "* from $source, do not edit" "" ".subckt wires IN OUT CLF LG B VSS"]
    foreach net $nets {
        set value [dict get $outside load $net]
        if {$value < -1e-19} {
            error "the tile leaves [format %.4f [expr {1e15 * $value}]] fF on [string toupper $net] outside its blocks"
        }
        if {$value > 1e-19} {
            lappend lines [format "xload_%s %s VSS cparasitic c=%.4ff" $net [string toupper $net] [expr {1e15 * $value}]]
        }
    }
    foreach pair $pairs {
        lassign $pair a b
        set value [dict get $outside coupling $pair]
        if {$value < -1e-19} {
            error "the tile couples [string toupper $a] to [string toupper $b] [format %.4f [expr {1e15 * $value}]] fF less than its blocks"
        }
        if {$value > 1e-19} {
            lappend lines [format "xcouple_%s_%s %s %s cparasitic c=%.4ff" $a $b [string toupper $a] [string toupper $b] \
                [expr {1e15 * $value}]]
        }
    }
    lappend lines ".ends wires"
    join $lines \n
}

proc wires::main {folder output} {
    variable ports
    set tile [capacitors [file join $folder pixel.spice]]
    set blocks [dict create]
    foreach block [dict keys $ports] {
        dict set blocks $block [capacitors [file join $folder $block.spice]]
    }
    set text [include [outside $tile $blocks] "the extracted netlists in $folder"]
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts $text
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/wires.tcl EXTRACTED_FOLDER OUTPUT"
        exit 2
    }
    if {[catch {wires::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
