package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests_folder] scripts]
source [file join $scripts noise_check.tcl]
source [file join $tests_folder waves.tcl]

# a csa with two input fingers, a load and a reset switch, as the extraction writes it
set csa_text {* csa, extracted
.subckt csa IN OUT CLF LG RST VBP VCASP VCASN VDD VSS
X0 VSS IN cascode VSS sg13_hv_nmos w=4u l=0.6u
X1 load VBP VDD VDD sg13_hv_pmos w=1u l=6u
X2 cascode IN VSS VSS sg13_hv_nmos w=4u l=0.6u
X3 OUT RST IN VSS sg13_hv_nmos w=0.3u l=0.45u
X4 OUT IN cap_cmim l=1.5u w=1.5u
.ends
.subckt cds OUT CDSG RST VREF SH B VBSF VDD VSS
X0 a CDSG VREF VSS sg13_hv_nmos w=0.3u l=0.45u
X1 VSS a s1 s1 sg13_hv_pmos w=8u l=1u
.ends}

# the same devices as the tile's flat extraction writes them: nets inside a block carry its
# instance name, and readout's own SHB must not count as cds's
set tile_text {* pixel, extracted
.subckt pixel IN COL GCOL RST BLINE CDSG SH SEL FORCE TP VTHR VPRE VREF VBP VCASP VCASN VBN VBSF VOF VDD VSS
X0 VSS IN xcsa_cascode VSS sg13_hv_nmos w=4u l=0.6u
X1 xcsa_load VBP VDD VDD sg13_hv_pmos w=1u l=6u
X2 xcsa_cascode IN VSS VSS sg13_hv_nmos w=4u l=0.6u
X3 OUT RST IN VSS sg13_hv_nmos w=0.3u l=0.45u
X4 OUT IN cap_cmim l=1.5u w=1.5u
X5 xcds_a CDSG VREF VSS sg13_hv_nmos w=0.3u l=0.45u
X6 VSS xcds_a xcds_s1 xcds_s1 sg13_hv_pmos w=8u l=1u
X7 xreadout_shb SH VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends}

# frequencies from 1 kHz to 1 GHz, n points a decade
proc decades {n} {
    lmap k [lrepeat [expr {6 * $n + 1}] 0] {
        expr {1e3 * 10 ** ([incr ::decade_index] / double($n) - 1.0 / $n)}
    }
}

# a transfer of 1 / (jwC (1 + jw tau)) over the given frequencies
proc integrator {frequencies capacitance tau} {
    set pi [expr {acos(-1)}]
    set re {}
    set im {}
    foreach f $frequencies {
        set w [expr {2 * $pi * $f}]
        # 1 / (jwC - w^2 C tau)
        set dr [expr {-$w * $w * $capacitance * $tau}]
        set di [expr {$w * $capacitance}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend re [expr {$dr / $d}]
        lappend im [expr {-$di / $d}]
    }
    list $frequencies $re $im
}

test integral-1.1 {trapezoid of a straight line} -body {
    noise::integral {0 1 3} {0 2 6}
} -match close -result 9.0

test variances-1.1 {with no baseline transfer the two-phase variance is the signal sample alone} -body {
    set frequencies {1e3 1e5 1e6 2e6 3e6}
    set signal [list $frequencies {2 2 2 2 2} {0 0 0 0 0}]
    set baseline [list $frequencies {0 0 0 0 0} {0 0 0 0 0}]
    # density at B of 4e-16 V^2/Hz, flat
    lassign [noise::variances $frequencies {4e-16 4e-16 4e-16 4e-16 4e-16} $signal $baseline {1 0} 410e-9] static two
    set two
} -match percent -result [expr {4e-16 * (3e6 - 1e3)}]

test variances-1.2 {a baseline sample through the signal transfer gives the static weighting} -body {
    set ::decade_index 0
    set frequencies [decades 200]
    set signal [integrator $frequencies 4e-15 30e-9]
    lassign $signal - re im
    # the same transfer seen at OUT, with a gain of 0.8 from OUT to B
    set baseline [list $frequencies [lmap value $re {expr {$value / 0.8}}] [lmap value $im {expr {$value / 0.8}}]]
    set density [lmap r $re i $im {expr {1e-18 * ($r * $r + $i * $i)}}]
    lassign [noise::variances $frequencies $density $signal $baseline {0.8 0} 410e-9] static two
    expr {$two / $static}
} -match percent -result 1.0

test variances-1.3 {a baseline sample of opposite sign gives the cosine weighting} -body {
    set frequencies {}
    for {set k 0} {$k <= 20000} {incr k} { lappend frequencies [expr {$k * 500.0}] }
    set ones [lrepeat [llength $frequencies] 1.0]
    set zeros [lrepeat [llength $frequencies] 0.0]
    set signal [list $frequencies $ones $zeros]
    set baseline [list $frequencies [lrepeat [llength $frequencies] -1.0] $zeros]
    lassign [noise::variances $frequencies $ones $signal $baseline {1 0} 410e-9] static two
    list $static $two
} -match percent -result [list [expr {2e7 - sin(2 * acos(-1) * 1e7 * 410e-9) / (acos(-1) * 410e-9)}] \
    [expr {2e7 + sin(2 * acos(-1) * 1e7 * 410e-9) / (acos(-1) * 410e-9)}]]

test variances-1.4 {a zero signal transfer fails} -body {
    noise::variances {1 2} {1 1} {{1 2} {0 0} {0 0}} {{1 2} {0 0} {0 0}} {1 0} 410e-9
} -returnCodes error -match glob -result {*transfer is zero*}

test stored-1.1 {the stored sample is OUT less A, with the blocks' A} -body {
    set ::spice::flat 0
    noise::stored [dict create xpix.out {{1 2} {1.0 2.0} {0.5 0.5}} xpix.xcds.a {{1 2} {0.25 0.5} {0.5 0.0}}]
} -cleanup {unset ::spice::flat} -result {{1 2} {0.75 1.5} {0.0 0.5}}

test stored-1.2 {the stored sample is OUT less A, with the tile's flat A} -body {
    set ::spice::flat 1
    noise::stored [dict create xpix.out {{1 2} {1.0 2.0} {0.5 0.5}} xpix.xcds_a {{1 2} {0.5 0.5} {0.5 0.0}}]
} -cleanup {unset ::spice::flat} -result {{1 2} {0.5 1.5} {0.0 0.5}}

test charge_gain-1.1 {an integrator on 4 fF gives 0.25 V/fC} -body {
    set ::decade_index 0
    expr {1e-15 * [noise::charge_gain [integrator [decades 40] 4e-15 1e-9]]}
} -match percent -result 0.25

test baseline_pole-1.1 {the pole of an integrator with a 50 ns pole} -body {
    set ::decade_index 0
    noise::baseline_pole [integrator [decades 400] 4e-15 50e-9]
} -match percent -result 50e-9

test baseline_pole-1.2 {a response that never rolls off fails} -body {
    set ::decade_index 0
    noise::baseline_pole [integrator [decades 40] 4e-15 0]
} -returnCodes error -match glob -result {*does not roll off*}

test probe_netlist-1.1 {sources in series with the input device's and the load's gates} -body {
    set probed [noise::probe_netlist $csa_text]
    set text [dict get $probed text]
    list [dict get $probed input] [dict get $probed load] \
        [regexp -all {input_gate} $text] [regexp -all {load_gate} $text] \
        [regexp -line {^vprobe_input input_gate IN dc 0 ac \{probe_input\}$} $text] \
        [regexp -line {^X3 OUT RST IN VSS} $text]
} -result {2 1 3 2 1 1}

test probe_netlist-1.2 {a transient term is added to the input device's source} -body {
    set text [dict get [noise::probe_netlist $csa_text "trrandom(2 5e-10 0 1e-4 0)"] text]
    regexp -line {^vprobe_input .* trrandom\(2 5e-10 0 1e-4 0\)$} $text
} -result 1

test probe_netlist-1.3 {a csa without a load fails} -body {
    noise::probe_netlist [string map {"X1 load VBP VDD VDD" "X1 other VBP VDD VDD"} $csa_text]
} -returnCodes error -match glob -result {*no input device*or no load*}

test probe_netlist-1.4 {a netlist without a csa fails} -body {
    noise::probe_netlist {.subckt cds A B
.ends}
} -returnCodes error -match glob -result {*no csa subcircuit*}

test probe_netlist-1.5 {a csa with no .ends fails} -body {
    noise::probe_netlist [string range $csa_text 0 [string first .ends $csa_text]-1]
} -returnCodes error -match glob -result {*no .ends*}

test budget_groups-1.1 {input and load mechanisms and every cds device, clamp found} -body {
    set groups [noise::budget_groups $csa_text]
    list [dict get $groups input_channel] [dict get $groups load_flicker] \
        [llength [dict get $groups cds]] $noise::clamp_device
} -result {{n.xpix.xcsa.x0.nsg13_hv_nmos_idid n.xpix.xcsa.x2.nsg13_hv_nmos_idid} n.xpix.xcsa.x1.nsg13_hv_pmos_flicker 30 n.xpix.xcds.x0.nsg13_hv_nmos}

test probe_netlist-1.6 {the tile's flat pixel is probed in place} -body {
    set probed [noise::probe_netlist $tile_text]
    set text [dict get $probed text]
    list [dict get $probed input] [dict get $probed load] [regexp -line {^X1 xcsa_load load_gate VDD} $text] \
        [regexp -line {^vprobe_load load_gate VBP dc 0 ac \{probe_load\}$} $text]
} -result {2 1 1 1}

test probe_netlist-1.7 {a flat pixel whose csa nets lack the instance name has no input device} -body {
    noise::probe_netlist [string map {xcsa_cascode cascode} $tile_text]
} -returnCodes error -match glob -result {*the pixel holds no input device*}

test budget_groups-1.3 {the flat pixel's groups: cds is the devices on cds's own nets} -body {
    set groups [noise::budget_groups $tile_text]
    list [dict get $groups input_channel] [dict get $groups load_channel] \
        [llength [dict get $groups cds]] $noise::clamp_device
} -result {{n.xpix.x0.nsg13_hv_nmos_idid n.xpix.x2.nsg13_hv_nmos_idid} n.xpix.x1.nsg13_hv_pmos_idid 30 n.xpix.x5.nsg13_hv_nmos}

test wiring-1.1 {a capacitor after the pixel's .ends does not count} -body {
    expr {1e15 * [noise::wiring "$tile_text
C0 IN VSS 1f" pixel in]}
} -result 0.0

test wiring-1.2 {capacitors on IN in the pixel add up} -body {
    set text [string map [list .ends "Cw0 IN VSS 1.5f\nCw1 OUT IN 250a\nCw2 OUT VSS 2f\n.ends"] $tile_text]
    expr {1e15 * [noise::wiring $text pixel in]}
} -match percent -result 1.75

test wiring-1.3 {a netlist without the subcircuit fails} -body {
    noise::wiring $csa_text pixel in
} -returnCodes error -match glob -result {*no pixel subcircuit*}

test wiring-1.4 {a capacitor with no value in farads fails} -body {
    noise::wiring [string map [list .ends "Cw0 IN VSS big\n.ends"] $tile_text] pixel in
} -returnCodes error -match glob -result {*no value in farads*}

test flat_pixel-1.1 {blocks, a flat tile, and neither} -body {
    list [spice::flat_pixel {.subckt pixel IN VDD VSS
xcsa IN OUT VDD VSS csa
.ends}] [spice::flat_pixel $tile_text] \
        [catch {spice::flat_pixel {.subckt pixel IN
R1 IN 0 1k
.ends}} message] $message
} -result {0 1 1 {the pixel subcircuit holds neither transistors nor blocks}}

test flat_pixel-1.2 {a netlist with no pixel fails} -body {
    spice::flat_pixel $csa_text
} -returnCodes error -match glob -result {*no pixel subcircuit*}

test budget_groups-1.2 {a cds without a clamp fails} -body {
    noise::budget_groups [string map {"X0 a CDSG VREF" "X0 a SH VREF"} $csa_text]
} -returnCodes error -match glob -result {*no clamp*}

test interval-1.1 {95% interval of an rms from 101 values} -body {
    # chi-square quantiles of 100 degrees of freedom: 74.222 and 129.561
    check::interval 1.0 101
} -match percent -result [list [expr {sqrt(100 / 129.561)}] [expr {sqrt(100 / 74.222)}]]

test interval-1.2 {too few values fail} -body {
    check::interval 1.0 2
} -returnCodes error -match glob -result {*at least 3*}

test rms-1.1 {rms about the mean} -body {
    check::rms {1 2 3 4 5}
} -match close -result [expr {sqrt(2.5)}]

test rms-1.2 {one value fails} -body {
    check::rms {1}
} -returnCodes error -match glob -result {*at least 2*}

test median-1.1 {median of an even and an odd count, in either order} -body {
    list [check::median {4 1 3 2}] [check::median {5 1 3}] [check::median {1 3 5}]
} -result {2.5 3 3}

test density-1.1 {white gate density from the output density and the probe's transfer} -body {
    set frequencies {1e4 1e5 1e6 1e7 1e8}
    set transfer [list $frequencies {3 3 3 3 3} {4 4 4 4 4}]
    set spectra [dict create frequencies $frequencies input_channel {1 25e-16 25e-16 25e-16 1}]
    check::density $spectra $transfer
} -match percent -result 1e-16

cleanupTests
