package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $tests_folder] scripts wires.tcl]
source [file join $tests_folder waves.tcl]

# a folder of extracted netlists: the tile and its five blocks
proc extracted {tile {csa {}}} {
    set folder [makeDirectory extracted]
    set texts [dict create pixel $tile csa $csa cds {} readout {} comparator {} precharge {}]
    dict for {name lines} $texts {
        if {![llength $lines]} {
            set lines {"Cw0 VDD VSS 1e-15"}
        }
        set channel [open [file join $folder $name.spice] w]
        puts $channel "* $name, extracted\n.subckt $name A B"
        puts $channel [join $lines \n]
        puts $channel ".ends"
        close $channel
    }
    return $folder
}

test capacitors-1.1 {units and repeated pairs in either order add up} -body {
    set folder [extracted {"Cw0 IN OUT 0.25f" "Cw1 OUT IN 250a" "C5 in vss 1e-15" "Cw2 B VSS 0.002p"}]
    set caps [wires::capacitors [file join $folder pixel.spice]]
    list [expr {1e15 * [wires::between $caps in out]}] [expr {1e15 * [wires::between $caps vss in]}] \
        [expr {1e15 * [wires::between $caps b vss]}]
} -match close -result {0.5 1.0 2.0}

test capacitors-1.2 {a capacitor with no value in farads fails} -body {
    set folder [extracted {"Cw0 IN OUT 0.25ff"}]
    wires::capacitors [file join $folder pixel.spice]
} -returnCodes error -match glob -result {*no value in farads*}

test capacitors-1.3 {a netlist without capacitors fails} -body {
    set folder [extracted {"X0 IN OUT VSS VSS sg13_hv_nmos w=1u l=1u"}]
    wires::capacitors [file join $folder pixel.spice]
} -returnCodes error -match glob -result {no capacitor in*}

test capacitors-1.4 {a missing netlist fails} -body {
    wires::capacitors [file join [temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {no extracted netlist at*}

test outside-1.1 {the tile's coupling and load less those in the blocks, INJ counted as IN} -body {
    # tile: IN-OUT 0.3 fF, IN-VSS 2.0 fF, IN-TP 0.4 fF; csa: IN-OUT 0.2 fF, IN-VSS 1.0 fF;
    # readout's INJ-VSS 0.5 fF. Outside: IN-OUT 0.1 fF, and IN's load 2.7 - 1.2 - 0.5 - 0.1 = 0.9 fF
    set folder [extracted {"C0 IN OUT 0.3f" "C1 IN VSS 2f" "C2 IN TP 0.4f"} {"C0 IN OUT 0.2f" "C1 IN VSS 1f"}]
    set channel [open [file join $folder readout.spice] w]
    puts $channel ".subckt readout INJ\nC0 INJ VSS 0.5f\n.ends"
    close $channel
    set tile [wires::capacitors [file join $folder pixel.spice]]
    set blocks [dict create]
    foreach block {csa cds readout comparator precharge} {
        dict set blocks $block [wires::capacitors [file join $folder $block.spice]]
    }
    set outside [wires::outside $tile $blocks]
    list [expr {1e15 * [dict get $outside coupling {in out}]}] [expr {1e15 * [dict get $outside load in]}] \
        [expr {1e15 * [dict get $outside load out]}]
} -match close -result {0.1 0.9 0.0}

test outside-1.2 {a block without its extraction fails} -body {
    wires::outside [dict create {in out} 1e-15] [dict create csa {}]
} -returnCodes error -match glob -result {no extraction of *}

test include-1.1 {loads and couplings in fF, zeros left out} -body {
    set outside [dict create load {in 0.9e-15 out 0 clf 0 lg 2e-15 b 0} \
        coupling {{in out} 0.1e-15 {in clf} 0 {in b} 0 {in lg} 0 {out clf} 0 {out b} 0 {clf lg} 0}]
    lrange [split [wires::include $outside here] \n] 3 end
} -result {{.subckt wires IN OUT CLF LG B VSS} {xload_in IN VSS cparasitic c=0.9000f} {xload_lg LG VSS cparasitic c=2.0000f} {xcouple_in_out IN OUT cparasitic c=0.1000f} {.ends wires}}

test include-1.2 {a negative load is an error} -body {
    set outside [dict create load {in -0.2e-15 out 0 clf 0 lg 0 b 0} \
        coupling {{in out} 0 {in clf} 0 {in b} 0 {in lg} 0 {out clf} 0 {out b} 0 {clf lg} 0}]
    wires::include $outside here
} -returnCodes error -match glob -result {the tile leaves -0.2000 fF on IN*}

test include-1.3 {a coupling smaller than the blocks' is an error} -body {
    set outside [dict create load {in 0 out 0 clf 0 lg 0 b 0} \
        coupling {{in out} -0.1e-15 {in clf} 0 {in b} 0 {in lg} 0 {out clf} 0 {out b} 0 {clf lg} 0}]
    wires::include $outside here
} -returnCodes error -match glob -result {the tile couples IN to OUT -0.1000 fF less*}

cleanupTests
