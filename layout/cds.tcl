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

# capacitors: C_CDS with A on top, C_B with its Metal5 plate on VSS
device C1 cap_cmim 7.65 9.45 w 14.1 l 14.1
device C2 cap_cmim 22.66 6.46 w 8.12 l 8.12

# follower in its own well, clamp below its gate
device M2 sg13_hv_pmos 5.0 9.5 w 8 l 1 guard 1
device M1 sg13_hv_nmos 4.585 2.2 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0

# current source, sharing the VDD well with the S/H PMOS and the inverter
device M3 sg13_hv_pmos 11.37 9.5 w 6 l 2 guard 1
device M5 sg13_hv_pmos 15.5 7.0 w 0.3 l 1 {*}$switch gbc 0
device M7 sg13_hv_pmos 19.1 7.0 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0

# S/H NMOS and inverter NMOS
device M4 sg13_hv_nmos 15.5 2.2 w 0.3 l 1 {*}$switch gbc 0
device M6 sg13_hv_nmos 19.1 2.2 w 0.3 l 0.45 {*}$switch gtc 0 gbc 0

# small device terminals
foreach {x y side} {
    4.17 2.2 -1  5.0 2.2 1
    14.81 2.2 -1  16.19 2.2 1  14.81 7.0 -1  16.19 7.0 1
    18.685 2.2 -1  19.515 2.2 1  18.685 7.0 -1  19.515 7.0 1
} {
    terminal $x $y $side
}

# minimum area on the unused gate contacts
rect m1 4.38 2.49 4.79 2.74
rect m1 18.895 7.29 19.305 7.54

# A: C_CDS top plate, clamp drain and follower gate. TopVia1 cannot land on the OUT plate,
# so A comes down just outside C_CDS, next to the clamp and away from SH.
rect m6 5.68 -0.12 7.32 3.2
topvia 6.5 0.7
via 6.5 0.7 2 5
vwire m2 6.5 0.7 3.7
hwire m2 5.0 6.5 3.7
vwire m2 5.0 2.2 5.28

# S1: follower source and well, current source drain, S/H
hwire m1 5.69 6.2 9.5 0.3
via 6.2 9.5 1 2
hwire m2 6.2 10.18 9.5
via 6.2 5.6 1 2
hwire m2 6.2 14.81 5.6
vwire m2 14.81 2.2 7.0

# B: S/H output up to C_B
vwire m2 16.19 2.2 8.6
hwire m2 16.19 16.9 8.6
via 16.9 8.6 2 5
topvia 16.9 8.6
rect m6 16.27 7.78 19.6 9.42

# SH to the S/H NMOS and the inverter, SHB back to the S/H PMOS
vwire m1 15.5 1.83 0.8
vwire m1 19.1 1.83 0.8
hwire m1 15.5 27.32 0.8
vwire m1 19.1 2.57 6.63
vwire m2 19.515 2.2 7.0
via 19.515 4.5 2 3
hwire m3 15.5 19.515 4.5
via 15.5 4.5 1 3
vwire m1 15.5 4.5 6.63

# clamp gate and reference
vwire m1 4.585 1.83 -0.12
vwire m2 4.17 2.2 -0.12

# VSS: clamp, S/H and inverter rings, follower drain, C_B bottom plate
hwire m2 2.0 4.31 12.0
vwire m2 2.0 -0.12 12.0
via 2.0 2.2 1 2
hwire m1 2.0 3.66 2.2
hwire m1 5.51 14.3 2.2
hwire m1 16.7 18.175 2.2
hwire m1 18.175 18.685 2.2
hwire m1 20.025 21.0 2.2
vwire m1 21.0 1.3 2.2

# Via4 must keep 0.81 um from the MIM, so the C_B bottom plate is reached through a Metal5 tab
rect m5 20.7 1.0 21.3 1.9
via 21.0 1.3 1 5

# VDD: current source source and ring, S/H PMOS and inverter rings
hwire m1 12.56 13.07 9.5 0.3
hwire m1 13.07 14.3 7.0
hwire m1 16.7 18.175 7.0
hwire m1 18.175 18.685 7.0
hwire m1 20.025 27.32 7.0

# VBSF
vwire m2 11.37 12.72 17.1

# ports on metal
pin OUT 1 m5 0.2 16.3 1.2 17.1
pin CDSG 2 m1 4.485 -0.12 4.685 0.2
pin VREF 3 m2 4.07 -0.12 4.27 0.2
pin SH 4 m1 26.9 0.7 27.32 0.9
pin B 5 m2 16.09 4.0 16.29 4.4
pin VBSF 6 m2 11.27 16.7 11.47 17.1
pin VDD 7 m1 26.9 6.9 27.32 7.1
pin VSS 8 m2 1.9 -0.12 2.1 0.2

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
