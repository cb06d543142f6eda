# helpers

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

# one cut of via n (1: Metal1-Metal2 ... 4: Metal4-Metal5) with metal just around it
proc cut {n x y} {
    rect m$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m[expr {$n + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal a up to metal b (at most 5) at one place, the metals between them padded to their
# minimum area
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} {
        cut $n $x $y
        if {$n > $a} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# TopVia1 from Metal5 to a TopMetal1 pad
proc topvia1 {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# TopVia2 from TopMetal1 to TopMetal2
proc topvia2 {x y} {
    rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# from metal a up to TopMetal2
proc riser {x y a} {
    if {$a < 5} { stack $x $y $a 5 }
    topvia1 $x $y
    topvia2 $x $y
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# place a block so that its outline w x h, after the orientation, has its lower-left corner at x y
proc place {cell orient w h x y} {
    switch $orient {
        0 { set corner {0 0} }
        h { set corner [list $w 0] }
        v { set corner [list 0 $h] }
        90 { set corner [list $w 0] }
    }
    load pixel -silent
    box values 0 0 0 0
    getcell $cell $orient child [lindex $corner 0]um [lindex $corner 1]um parent ${x}um ${y}um
}

# blocks, kept with their own layers
gds readonly true
gds rescale false
foreach cell {csa cds readout precharge comparator} {
    gds read $cell.gds
}
load pixel -silent

# outline, the tile's pitch
set width 43.0
set height 48.1

# floor plan
# csa mirrored at the bottom, with C_H under the readout's C_inj so that IN rises straight
# between them; cds upside down on top, with its B right above the readout's B and its OUT plate
# reaching down to the csa's OUT stack; the comparator turned on the right, under the right lines
place csa h 18.8 10.7 5.6 4.6
place readout h 13.9 8.8 16.25 17.0
place cds v 22.65 18.4 5.6 27.3
place comparator 90 23.2 9.45 32.6 4.6
place precharge 0 2.5 2.9 27.8 10.65
load pixel -silent

# lines
# row lines on Metal3 along the bottom, left column lines on Metal2 and right ones on Metal4
set rows {RST 0.9 BLINE 1.4 CDSG 1.9 SH 2.4 SEL 2.9 FORCE 3.4 TP 3.9}
set left_columns {COL 1.0 GCOL 1.5 VREF 2.0 VBP 2.5 VCASP 3.0 VCASN 3.5 VBSF 4.0 VOF 4.5}
set right_columns {VPRE 33.5 VTHR 34.0 VBN 34.5}
foreach {name y} $rows {
    set row($name) $y
    rect m3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    pin $name m3 20.0 $y
}
foreach {name x} $left_columns {
    set column($name) $x
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    pin $name m2 $x 30.0
}
foreach {name x} $right_columns {
    set column($name) $x
    rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    pin $name m4 $x 2.0
}
# row stubs: Metal5 up the left channel, Metal4 up over the comparator
set left_stubs {SEL 1.25 SH 2.0 TP 2.75 CDSG 4.25}
set right_stubs {RST 35.0 SH 35.5 FORCE 36.0 BLINE 36.5}

# ring, rails and mesh
# a VSS ring of every metal at the outline, open only where the lines leave the tile
foreach layer {m1 m2 m3 m4 m5} {
    rect $layer 0 0 $width 0.5
    rect $layer 0 [expr {$height - 0.5}] $width $height
    rect $layer 0 0 0.5 $height
    rect $layer [expr {$width - 0.5}] 0 $width $height
}
box values 0.5um 0um 4.85um 0.5um
erase m2
box values 0.5um [expr {$height - 0.5}]um 4.85um ${height}um
erase m2
foreach x {0 0.5} {
    box values [expr {$x == 0 ? 0 : $width - 0.5}]um 0.55um [expr {$x == 0 ? 0.5 : $width}]um 4.25um
    erase m3
}
foreach y [list 0 [expr {$height - 0.5}]] {
    box values 33.15um ${y}um 34.85um [expr {$y + 0.5}]um
    erase m4
}
# the openings cut the lines' ends too, so the lines are drawn again to the outline
foreach {name y} $rows { rect m3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}] }
foreach {name x} $left_columns { rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height }
foreach {name x} $right_columns { rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height }
# TopMetal1: VSS along the bottom and top, up the sides above the VDD rail
rect m6 0 0 $width 1.64
rect m6 0 [expr {$height - 1.64}] $width $height
rect m6 0 6.84 1.64 $height
rect m6 [expr {$width - 1.64}] 6.84 $width $height
# TopMetal2: VSS up the sides and along the top and bottom, open for the VDD rail
set vdd_x1 33.5
set vdd_x2 38.4
rect m7 0 0 2.4 $height
rect m7 [expr {$width - 2.4}] 0 $width $height
foreach y [list 0 [expr {$height - 2.0}]] {
    rect m7 0 $y [expr {$vdd_x1 - 2.0}] [expr {$y + 2.0}]
    rect m7 [expr {$vdd_x2 + 2.0}] $y $width [expr {$y + 2.0}]
}
# ring layers joined
foreach x {10.0 20.0 30.0} {
    stack $x 0.25 1 5
    stack $x [expr {$height - 0.25}] 1 5
    rect m5 [expr {$x - 0.31}] 0 [expr {$x + 0.31}] 1.13
    topvia1 $x 0.82
    rect m5 [expr {$x - 0.31}] [expr {$height - 1.13}] [expr {$x + 0.31}] $height
    topvia1 $x [expr {$height - 0.82}]
}
foreach y {10.0 25.0 40.0} {
    stack 0.25 $y 1 5
    stack [expr {$width - 0.25}] $y 1 5
}
foreach y {30.0 40.0} {
    foreach x [list 0.82 [expr {$width - 0.82}]] {
        rect m5 [expr {$x < 1 ? 0 : $x - 0.31}] [expr {$y - 0.31}] [expr {$x < 1 ? 1.13 : $width}] [expr {$y + 0.31}]
        topvia1 $x $y
    }
}
foreach y {20.0 32.0 42.0} {
    topvia2 1.0 $y
    topvia2 [expr {$width - 1.0}] $y
}

# VDD: TopMetal2 down over the comparator, TopMetal1 across the bottom
rect m7 $vdd_x1 0 $vdd_x2 $height
rect m6 0 3.3 $width 5.2
topvia2 36.0 4.25

# VSS walls along the left channel
rect m4 4.85 0 5.05 $height
rect m5 4.85 0 5.05 $height

# IN
# C_H's bottom plate rises on Metal5 to the readout's INJ stack, between VSS Metal5 walls and over
# a VSS Metal4 plate that also covers the lines in the gap
vwire m5 17.7 12.0 17.7 0.4
rect m5 17.5 12.0 17.9 17.7
rect m5 15.8 12.9 16.05 16.95
rect m5 19.3 12.9 19.55 16.95
rect m4 15.8 13.7 19.55 17.0
# landing: TopVia2 on the readout's C_inj tab, and a TopMetal2 pad with a VSS frame around it
# The pad stays below C_inj's TP plate, so that only IN lies under it.
topvia2 17.7 17.45
pin IN m7 16.72 16.47
rect m7 0 12.0 22.7 14.45
rect m7 12.7 12.0 14.7 22.45
rect m7 20.7 12.0 22.7 22.45
rect m7 12.7 20.45 22.7 22.45
# VSS Metal3 around the end of the readout's INJ pin, closing its walls above the lines in the gap
rect m3 16.75 16.55 18.65 16.75
rect m3 16.75 16.55 17.2 17.05
rect m3 18.2 16.55 18.65 17.05

# CLF: out of C_L's plate on Metal5 over a VSS Metal4 cover, down to the pre-charge switch
rect m5 24.0 12.1 27.5 12.5
rect m4 24.3 11.9 25.3 12.7
stack 27.25 12.3 2 5
hwire m2 27.25 28.0 12.3

# VSS Metal3 walls around the pre-charge switch and CLF's stack, and Metal4 over LG's drop beside
# C_L: Magic couples facing edges out to 8 um unless a VSS wire stands between, and LG's charge
# on CLF reaches IN when the gain switch closes
rect m3 25.9 10.0 26.1 14.1
rect m3 25.9 9.9 30.95 10.1
rect m3 30.75 9.9 30.95 14.1
rect m3 25.9 13.9 30.95 14.1
rect m4 24.3 11.9 26.2 12.7
cut 3 26.0 11.0
rect m4 25.85 10.85 26.2 12.7
rect m4 24.3 6.8 25.2 12.7

# OUT: up the left edge on Metal5 from the csa's stack into the cds's plate; to the comparator on
# TopMetal1 from C3's plate, then on Metal5 over the right lines
rect m5 6.2 10.5 6.8 28.0
rect m6 25.5 37.98 30.02 39.62
topvia1 29.2 38.8
hwire m5 29.2 37.72 38.8 0.4
vwire m5 37.72 28.2 38.8 0.4
stack 37.72 28.2 3 5
vwire m3 37.72 27.7 28.2

# B: from the readout's right edge up to the cds's right edge, beside the comparator
hwire m2 30.05 30.55 24.57
vwire m2 30.55 24.57 28.8
hwire m2 28.15 30.55 28.8

# LG: the readout's LG over to the free side, down under the VSS plate of the gap, and down beside
# the comparator, away from C_L, whose plate edge it would couple into: that coupling lands on IN
# as a pedestal when the gain switch closes. Then into the csa and across to the comparator
vwire m2 19.65 25.8 25.95
cut 2 19.65 25.95
hwire m3 14.5 19.65 25.95
cut 2 14.5 25.95
vwire m2 14.5 16.22 25.95
cut 2 14.5 16.22
hwire m3 14.5 31.3 16.22
vwire m3 31.3 7.185 16.22
hwire m3 24.0 24.65 9.6
vwire m3 24.65 7.185 9.6
hwire m3 24.65 32.2 7.185
cut 2 32.2 7.185
hwire m2 32.2 32.8 7.185

# left column stubs on Metal3
# COL under the gap's VSS plate
vwire m2 27.035 15.76 17.1
hwire m2 24.0 27.035 15.76
cut 2 24.0 15.76
hwire m3 $column(COL) 24.0 15.76
cut 2 $column(COL) 15.76
# GCOL and VBSF between the readout and the cds
vwire m2 20.865 25.8 26.45
cut 2 20.865 26.45
hwire m3 $column(GCOL) 20.865 26.45
cut 2 $column(GCOL) 26.45
vwire m2 14.17 26.95 27.4
cut 2 14.17 26.95
hwire m3 $column(VBSF) 14.17 26.95
cut 2 $column(VBSF) 26.95
# VREF over the cds
vwire m2 6.97 45.6 46.25
cut 2 6.97 46.25
hwire m3 $column(VREF) 6.97 46.25
cut 2 $column(VREF) 46.25
# VOF under the gap's VSS plate; VBP and VCASP up into the free side
hwire m3 $column(VOF) 19.07 15.3
cut 2 $column(VOF) 15.3
foreach {name x y} {VBP 13.8 17.2 VCASP 9.53 17.7} {
    vwire m1 $x 15.2 15.5
    cut 1 $x 15.45
    vwire m2 $x 15.45 $y
    cut 2 $x $y
    hwire m3 $column($name) $x $y
    cut 2 $column($name) $y
}
# VCASN below the csa
vwire m2 8.7 4.45 4.7
cut 2 8.7 4.45
hwire m3 $column(VCASN) 8.7 4.45
cut 2 $column(VCASN) 4.45

# right column stubs on Metal5 over the right lines, then Metal2 into the pins
foreach {name x y} {VTHR 34.0 22.87 VBN 34.5 14.3} {
    cut 4 $x $y
    hwire m5 32.2 $x $y
    stack 32.2 $y 2 5
    hwire m2 32.2 32.8 $y
}
cut 4 $column(VPRE) 12.3
hwire m5 32.2 $column(VPRE) 12.3
stack 32.2 12.3 2 5
hwire m2 30.1 32.2 12.3

# row stubs
# left: from the row up a Metal5 stub, then Metal3 into the readout's and the cds's pins
foreach {name x} $left_stubs {
    cut 3 $x $row($name)
    cut 4 $x $row($name)
    rect m4 [expr {$x - 0.2}] [expr {$row($name) - 0.2}] [expr {$x + 0.2}] [expr {$row($name) + 0.2}]
    set stub($name) $x
}
foreach {name y} {SEL 23.57 SH 22.3 TP 19.7} {
    vwire m5 $stub($name) $row($name) $y
    stack $stub($name) $y 3 5
    hwire m3 $stub($name) 16.35 $y
}
vwire m5 $stub(CDSG) $row(CDSG) 47.05
stack $stub(CDSG) 47.05 3 5
hwire m3 $stub(CDSG) 7.385 47.05
stack 7.385 47.05 1 3
vwire m1 7.385 45.6 47.05
# right: up a Metal4 stub, then Metal3 or Metal5 into the pins
foreach {name x} $right_stubs {
    cut 3 $x $row($name)
    set stub($name) $x
}
foreach {name y} {RST 42.7 SH 36.1} {
    vwire m4 $stub($name) $row($name) $y
    cut 3 $stub($name) $y
    hwire m3 28.6 $stub($name) $y
    stack 28.6 $y 1 3
    hwire m1 28.15 28.6 $y
}
vwire m4 $stub(FORCE) $row(FORCE) 20.2
cut 4 $stub(FORCE) 20.2
hwire m5 32.2 $stub(FORCE) 20.2
stack 32.2 20.2 2 5
hwire m2 32.2 32.8 20.2
vwire m4 $stub(BLINE) $row(BLINE) 11.55
cut 4 $stub(BLINE) 11.55
hwire m5 32.2 $stub(BLINE) 11.55
stack 32.2 11.55 2 5
hwire m2 30.1 32.2 11.55
# RST of the csa and the comparator straight down on Metal2
foreach x {10.2 32.8} {
    vwire m3 $x 4.45 4.8
    cut 2 $x 4.45
    vwire m2 $x $row(RST) 4.45
    cut 2 $x $row(RST)
}

# VDD of the blocks up to the TopMetal2 rail
# csa's VDD leaves its inner rail on Metal1 and joins the pre-charge switch's rail on Metal2
hwire m1 23.8 25.05 11.75 0.4
cut 1 25.05 11.75
vwire m2 25.05 11.75 13.15
hwire m2 25.05 27.8 13.15 0.4
stack 26.6 13.15 2 5
hwire m5 26.6 34.8 13.15 0.4
riser 34.8 13.15 5
# readout
hwire m2 30.05 30.8 17.77 0.4
stack 30.8 17.77 2 5
hwire m5 30.8 34.8 17.77 0.4
riser 34.8 17.77 5
# cds
hwire m1 28.15 28.9 29.9
stack 28.9 29.9 1 5
hwire m5 28.9 34.8 29.9 0.4
riser 34.8 29.9 5
# comparator
stack 41.15 26.0 2 5
hwire m5 36.3 41.15 26.0 0.4
riser 36.3 26.0 5

# VSS of the blocks to the ring
rect m1 14.0 0.5 14.5 5.3
rect m1 28.1 5.05 28.5 10.8
rect m1 24.0 5.05 28.5 5.45
rect m1 33.05 0.5 33.35 5.6
rect m2 5.9 45.6 6.1 $height

pin VDD m7 36.0 24.0
pin VSS m7 1.2 24.0

select top cell
gds write pixel.gds
quit -noprompt
