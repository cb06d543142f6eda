load cds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack between two metal levels, pads at the minimum areas
proc via {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        set pad [expr {$level == 1 ? 0.15 : 0.2}]
        rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# TopVia1 from a Metal5 landing to a TopMetal1 tab
proc topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# kit device centered on x y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select clear
}

# Metal1 and Metal2 on a small device terminal, up to the minimum areas
proc terminal {x y side} {
    set x0 [expr {$x + $side * 0.06}]
    rect m1 [expr {$x0 - 0.09}] [expr {$y - 0.25}] [expr {$x0 + 0.09}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# The generator's 0.3 um devices with vias on both gate and drain break the Metal1 spacing,
# so their gates carry no via and leave in Metal1 through a ring side drawn without contacts.
set switch {guard 1 viagate 0 full_metal 0}

# capacitors: C_CDS with A on top, C_B with its Metal5 plate on VSS, and below C_B the noise
# band's 86 fF with BAND on its Metal5 plate
device C1 cap_cmim 5.7 12.8 w 10 l 10
device C2 cap_cmim 16.56 13.74 w 8.12 l 8.12
device C3 cap_cmim 16.95 4.45 w 7.5 l 7.5

# follower in its own well and current source under C_CDS, clamp below the follower's gate
device M2 sg13_hv_pmos 2.2 13.04 w 8 l 1 guard 1
device M3 sg13_hv_pmos 8.57 14.04 w 6 l 2 guard 1
device M1 sg13_hv_nmos 1.785 5.0 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0

# S/H and its inverter under C_B
device M5 sg13_hv_pmos 13.9 15.8 w 0.3 l 1 {*}$switch gbc 0
device M7 sg13_hv_pmos 17.5 15.8 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0
device M4 sg13_hv_nmos 13.9 11.0 w 0.3 l 1 {*}$switch gbc 0
device M6 sg13_hv_nmos 17.5 11.0 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0

# noise band switches and the CDSG inverter under the 86 fF
device M10 sg13_hv_pmos 15.805 5.6 w 0.3 l 4 {*}$switch gbc 0
device M11 sg13_hv_nmos 13.2 2.0 w 1 l 0.45 {*}$switch gtc 0 gbc 0
device M9 sg13_hv_nmos 17.5 2.0 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0
device M8 sg13_hv_nmos 20.19 2.0 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0

# small device terminals
foreach {x y side} {
    1.37 5.0 -1  2.2 5.0 1
    13.21 11.0 -1  14.59 11.0 1  13.21 15.8 -1  14.59 15.8 1
    17.085 11.0 -1  17.915 11.0 1  17.085 15.8 -1  17.915 15.8 1
    13.615 5.6 -1  17.995 5.6 1
    17.085 2.0 -1  17.915 2.0 1  19.775 2.0 -1  20.605 2.0 1
} {
    terminal $x $y $side
}

# minimum area on the unused gate contacts
rect m1 1.58 5.29 1.99 5.54
rect m1 17.295 16.09 17.705 16.34
rect m1 17.295 1.46 17.705 1.71
rect m1 19.985 1.46 20.395 1.71

# A: C_CDS top plate, clamp drain and follower gate. TopVia1 cannot land on the OUT plate, so A
# comes down at the plate's lower left corner, onto the clamp with VSS on both sides.
rect m6 1.38 5.58 3.02 8.1
topvia 2.2 6.4
via 2.2 6.4 2 5
vwire m2 2.2 5.0 8.82

# OUT: a TopMetal1 tab from the 86 fF's top plate to a finger of C_CDS's bottom plate. It must
# stay 1.64 um from A's TopMetal1, so it lands below C_CDS and not between the plates.
rect m5 10.29 4.95 10.91 7.3
topvia 10.6 5.3
rect m6 9.87 4.48 13.5 6.12

# S1: follower source and well, current source drain, S/H
hwire m1 2.89 3.4 13.04 0.3
via 3.4 13.04 1 2
hwire m2 3.4 7.38 13.04
via 7.38 12.5 2 3
hwire m3 7.38 13.21 12.5
via 13.21 12.5 2 3
vwire m2 13.21 11.0 15.8

# B: S/H output to a TopVia1 right of C_B, and out at the edge
vwire m2 14.59 11.0 16.9
hwire m2 14.59 22.55 16.9
via 21.92 16.9 2 5
topvia 21.92 16.9
rect m6 20.3 15.96 22.65 17.6

# SH to the S/H NMOS and the inverter, SHB back to the S/H PMOS
vwire m1 13.9 10.63 9.6
vwire m1 17.5 10.63 9.6
hwire m1 13.9 22.55 9.6
vwire m1 17.5 11.37 15.43
vwire m2 17.915 11.0 15.8
via 17.915 13.3 2 3
hwire m3 13.9 17.915 13.3
via 13.9 13.3 1 3
vwire m1 13.9 13.3 15.43

# clamp gate and reference. CDSG runs on Metal2 below the clamp's VSS line to the inverter.
vwire m1 1.785 4.63 0.1
hwire m1 1.785 2.6 0.75
via 2.6 0.75 1 2
hwire m2 2.6 13.2 0.75
via 13.2 0.75 1 2
vwire m1 13.2 0.75 1.28
vwire m2 1.37 5.0 0.1

# CDSG through the inverter, CDSGB to M9's gate
vwire m1 13.2 2.72 3.3
hwire m1 13.2 14.3 3.3
vwire m1 14.3 3.3 5.23
vwire m2 13.615 2.0 5.6
hwire m2 13.615 17.5 3.7
via 17.5 3.7 1 2
vwire m1 17.5 2.37 3.7

# RST to M8's gate, out at the right edge
vwire m1 20.19 2.37 3.0
hwire m1 20.19 22.55 3.0

# BAND: drains of M8 and M9 to a Metal5 tab on the 86 fF's bottom plate. Via4 must keep
# 0.81 um from the MIM, so the plate is reached outside it.
hwire m2 17.915 19.775 2.0
via 18.845 2.0 2 3
hwire m3 18.845 21.8 2.0
rect m5 21.2 1.69 22.1 2.31
via 21.8 2.0 3 5

# VSS: follower drain, clamp ring, inverter, M8 and M9, S/H rings, C_B bottom plate
hwire m2 0.4 1.51 15.5
vwire m2 0.4 0.1 15.5
via 0.4 5.0 1 2
hwire m1 0.4 0.86 5.0
hwire m1 2.71 11.9 5.0
vwire m1 11.9 0.25 5.0
hwire m1 11.9 12.785 2.0
hwire m1 11.9 21.6 0.25 0.3
vwire m1 16.575 0.25 2.0
hwire m1 16.575 17.085 2.0
vwire m1 21.115 0.25 2.0
hwire m1 20.605 21.115 2.0
via 21.6 0.25 1 2
vwire m2 21.6 0.25 12.0
hwire m1 15.1 17.085 11.0
hwire m1 18.425 21.6 11.0
vwire m1 21.6 11.0 12.0
rect m5 21.1 11.7 21.9 12.3
via 21.6 12.0 1 5

# VDD: current source, S/H PMOS and SH inverter rings, CDSG inverter
hwire m1 9.76 10.27 14.04 0.3
hwire m1 10.27 12.7 15.8
hwire m1 15.1 17.085 15.8
hwire m1 18.425 22.55 15.8
hwire m1 17.995 19.0 5.6
via 19.0 5.6 1 3
hwire m3 19.0 22.25 5.6
vwire m3 22.25 5.6 15.8
via 22.25 15.8 1 3

# VBSF
vwire m2 8.57 17.26 18.3

# ports on metal
pin OUT 1 m5 0.2 17.5 1.2 18.3
pin CDSG 2 m1 1.685 0.0 1.885 0.3
pin RST 3 m1 22.25 2.9 22.65 3.1
pin VREF 4 m2 1.27 0.0 1.47 0.3
pin SH 5 m1 22.25 9.5 22.65 9.7
pin B 6 m2 22.25 16.8 22.65 17.0
pin VBSF 7 m2 8.47 18.1 8.67 18.4
pin VDD 8 m1 22.25 15.7 22.65 15.9
pin VSS 9 m2 0.3 0.0 0.5 0.3

# magic's own rules, for the log
select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: $boxes"
}

gds write cds
quit -noprompt
