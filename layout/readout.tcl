# helpers shared by csa and readout
set top readout
source [file join [file dirname [info script]] draw.tcl]

# devices
# sizes as in the schematic; gate contacts on one side only, no vias or guard rings
device readout_follower sg13_hv_nmos {w 4 l 0.45 topc 1 botc 0}
device readout_select sg13_hv_nmos {w 3 l 0.45 topc 1 botc 0}
device readout_pulldown_top sg13_hv_nmos {w 1 l 0.45 topc 1 botc 0}
device readout_pulldown_bottom sg13_hv_nmos {w 1 l 0.45 topc 0 botc 1}
device readout_nmos sg13_hv_nmos {w 0.3 l 0.45 topc 0 botc 1}
device readout_pmos sg13_hv_pmos {w 0.3 l 0.45 topc 1 botc 0}
device readout_preset sg13_hv_pmos {w 0.3 l 0.45 topc 0 botc 1}
device readout_hold cap_cmim {w 2 l 2}
device readout_inject cap_cmim {w 1.37 l 1.37 cap_surround 0}

# placement
# A transistor is placed by the centre x of its gate and the bottom y of its diffusion; the kit's
# generator shifts the diffusion by 0.095 um away from a one-sided gate contact.
# The PMOS row runs along the bottom in one NWell, each inverter's NMOS above its PMOS with the
# gate contacts facing, and the follower and select switch stand at the left with B at the top.
# name: cell x ybottom w l contact-side
set devices {
    M1  readout_follower        1.2  3.3  4.0 0.45 t
    M3  readout_preset          1.2  1.5  0.3 0.45 b
    M2  readout_select          2.7  3.3  3.0 0.45 t
    M7  readout_pmos            4.8  1.5  0.3 0.45 t
    M6  readout_nmos            4.8  3.42 0.3 0.45 b
    M5  readout_pmos            6.6  1.5  0.3 0.45 t
    M4  readout_nmos            6.6  3.42 0.3 0.45 b
    M12 readout_pmos            8.3  1.5  0.3 0.45 t
    M13 readout_nmos            8.3  3.42 0.3 0.45 b
    M10 readout_pmos           10.3  1.5  0.3 0.45 t
    M11 readout_nmos           10.3  3.42 0.3 0.45 b
    M9  readout_pulldown_bottom 9.7  4.72 1.0 0.45 b
    M8  readout_pulldown_top    9.7  6.3  1.0 0.45 t
}
foreach {name cell x yb w l side} $devices {
    set dev($name) [list $x $yb $w $l $side]
    put $cell $x [expr {$yb + $w / 2 + ($side eq "t" ? 0.095 : -0.095)}]
}

# x of the source/drain contact column k (0 at the left)
proc column {name k} {
    lassign $::dev($name) x yb w l
    expr {$x + ($k - 0.5) * ($l + 0.38)}
}
proc gate {name} {
    lindex $::dev($name) 0
}
proc gate_y {name} {
    lassign $::dev($name) x yb w l side
    expr {$side eq "t" ? $yb + $w + 0.22 : $yb - 0.22}
}
# middle of the diffusion, where a column is joined sideways
proc middle {name} {
    lassign $::dev($name) x yb w
    expr {$yb + $w / 2.0}
}
# Metal1 on a column from y1 to y2 (the column's own Metal1 is 0.26 wide)
proc column_wire {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
# Metal1 bar across from x1 to x2 at the middle of a 0.3 um diffusion
proc bar {name x1 x2} {
    set y [middle $name]
    rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.08}]
}
# a via 1 on a gate contact, moved off um away from the diffusion and dx um along the gate contact
proc gate_via {name {off 0.05} {dx 0}} {
    lassign $::dev($name) x yb w l side
    set g [gate $name]
    set gy [gate_y $name]
    set y [expr {$gy + ($side eq "t" ? $off : -$off)}]
    via 1 [expr {$g + $dx}] $y
    set h [expr {$l / 2 - 0.02}]
    rect m1 [expr {min($g - $h, $g + $dx - 0.15)}] [expr {min($gy - 0.08, $y - 0.15)}] \
        [expr {max($g + $h, $g + $dx + 0.15)}] [expr {max($gy + 0.08, $y + 0.15)}]
    return $y
}

load readout -silent
set width 13.9
set height 8.8

# wells and ties
# NWell over the PMOS row with its VDD tie rail along the bottom edge
rect nwell 0 0 11.5 2.6
rect hvnsc 0.69 0.69 10.81 0.85
rect hvnsd 0.62 0.62 10.88 0.92
rect m1 0.1 0.57 11.2 0.97
# substrate tie and VSS rail along the top edge
box values 0.4um 8.27um [expr {$width - 0.4}]um 8.43um
sg13g2::hvsubconn_draw
rect m1 0.1 8.15 [expr {$width - 0.1}] 8.55

# follower, select switch and S2 preset
# M3 stands under M1 with the same columns: VDD on the left, S2 on the right. VDD reaches the rail
# on Metal2, which also runs along the rail at the left edge.
foreach k {0 1} { column_wire [column M1 $k] 1.6 3.4 }
set xd [column M1 0]
via 1 $xd 2.5
via 1 $xd 0.77
rect m2 [expr {$xd - 0.1}] 0.77 [expr {$xd + 0.1}] 2.5
rect m2 0.1 0.57 2.5 0.97
via 1 1.8 0.77
# S2 across to the select switch's drain
rect m1 [column M1 1] 4.4 [column M2 0] 4.6

# B from the left edge onto M1's gate; SEL from M2's gate up to Metal3
set yb [gate_via M1]
rect m2 0 [expr {$yb - 0.1}] [gate M1] [expr {$yb + 0.1}]
set ysel [gate_via M2]
stack [gate M2] $ysel 2 3
# VSS finger between B and SEL
rect m1 1.82 7.42 2.08 8.15
rect m2 1.85 6.0 2.05 8.55
via 1 1.95 8.35

# COL down from the select switch's source to the bottom edge
via 1 [column M2 1] 4.7
rect m2 [expr {[column M2 1] - 0.1}] 0 [expr {[column M2 1] + 0.1}] 4.7

# SH inverter M7/M6: SHB on the left, VDD and VSS on the right
set xshb 3.95
bar M7 $xshb [column M7 0]
bar M6 $xshb [column M6 0]
rect m1 [expr {$xshb - 0.13}] 1.2 [expr {$xshb + 0.13}] [expr {[middle M6] + 0.08}]
column_wire [gate M7] [gate_y M7] [gate_y M6]
column_wire [column M7 1] 0.75 1.6
column_wire [column M6 1] 3.5 8.3

# SHB to the preset's gate, along Metal1 under its S2 column
rect m1 [gate M3] 1.2 $xshb 1.36

# transmission gate M5/M4: GH on the left, LG_BUF on the right
set xgh 5.75
bar M5 $xgh [column M5 0]
bar M4 $xgh [column M4 0]
rect m1 [expr {$xgh - 0.13}] [expr {[middle M5] - 0.08}] [expr {$xgh + 0.13}] 4.4

# LG buffer M12/M13: LG_BUF on the left, shared with the gate's right columns
set xbuf 7.45
bar M5 [column M5 1] [column M12 0]
bar M4 [column M4 1] [column M13 0]
rect m1 [expr {$xbuf - 0.13}] [middle M5] [expr {$xbuf + 0.13}] [middle M4]
column_wire [gate M12] [gate_y M12] [gate_y M13]
column_wire [column M12 1] 0.75 1.6
column_wire [column M13 1] 3.5 8.3

# LG inverter M10/M11: LG_N on the left, across to the buffer's gate
set xlgn 9.3
bar M10 $xlgn [column M10 0]
bar M11 $xlgn [column M11 0]
rect m1 [expr {$xlgn - 0.13}] [middle M10] [expr {$xlgn + 0.13}] [middle M11]
rect m1 [gate M12] 2.5 $xlgn 2.7
column_wire [gate M10] [gate_y M10] [gate_y M11]
column_wire [column M10 1] 0.75 1.6
column_wire [column M11 1] 3.5 8.3

# SH: the inverter's gate and M4's gate on Metal2, up on Metal3 to the right edge
via 1 [gate M7] 3.1
set ysh [gate_via M4 0.1]
rect m2 [gate M7] [expr {$ysh - 0.1}] [gate M4] [expr {$ysh + 0.1}]
via 2 [gate M4] $ysh
set ysh_edge 5.3
rect m3 [expr {[gate M4] - 0.1}] $ysh [expr {[gate M4] + 0.1}] $ysh_edge
rect m3 [expr {[gate M4] - 0.1}] [expr {$ysh_edge - 0.1}] $width [expr {$ysh_edge + 0.1}]

# SHB on Metal2 to M5's gate
set yshb [gate_via M5 0.1]
via 1 $xshb $yshb
rect m2 $xshb [expr {$yshb - 0.1}] [gate M5] [expr {$yshb + 0.1}]

# LG from the top edge down on Metal2 to the inverter's gate
set xlg 10.5
via 1 [gate M10] 2.6
rect m2 [gate M10] 2.5 $xlg 2.7
rect m2 [expr {$xlg - 0.1}] 2.5 [expr {$xlg + 0.1}] $height

# gain-bit pull-down: M8 on top with GCOL, M9 below on GH, PD between their right columns
column_wire [column M9 1] 5.6 6.4
rect m1 [column M13 1] [expr {[middle M9] - 0.1}] [column M9 0] [expr {[middle M9] + 0.1}]
via 1 [column M8 0] 6.8
rect m2 [expr {[column M8 0] - 0.1}] 6.8 [expr {[column M8 0] + 0.1}] $height
set ypull [gate_via M8 0.1 0.25]
stack [expr {[gate M8] + 0.25}] $ypull 2 3

# SEL on Metal3 from the select switch to the pull-down and the right edge
rect m3 [gate M2] [expr {$ysel - 0.1}] $width [expr {$ysel + 0.1}]
rect m3 [expr {[gate M8] + 0.15}] $ysel [expr {[gate M8] + 0.35}] $ypull

# hold capacitor C1 over the gain-bit logic: GH on the top plate, taken down beside the transmission
# gate through a TopMetal1 tab, and VSS on the Metal5 plate, tied to the rail above
set xc1 5.75
set yc1 6.45
put readout_hold $xc1 $yc1
load readout -silent
set ygh [expr {$yc1 - 2.2}]
rect m6 [expr {$xc1 - 0.82}] [expr {$ygh - 0.63}] [expr {$xc1 + 0.82}] $yc1
via 5 $xgh $ygh
stack $xgh $ygh 1 5
rect m2 $xgh [expr {$ygh + 0.05}] [gate M9] [expr {$ygh + 0.25}]
gate_via M9 0.1
rect m5 6.8 7.9 7.2 8.55
stack 7.0 8.35 1 5

# injection capacitor C2 in the bottom right corner: TP on its Metal5 plate to the right edge,
# INJ from the top plate through a TopMetal1 tab down to the bottom edge
set xc2 12.45
set yc2 2.7
set yinj [expr {$yc2 - 1.845}]

# VSS around INJ: Metal1 and Metal2 under it, Metal3 on both sides and above, and a Metal4 plate
# over the gain-bit logic and over LG, SH and SEL beside C2, open only around the INJ and TP
# stacks. The plate is drawn before the stacks, because opening it would erase their Metal4 pads.
rect m1 11.5 0.1 [expr {$width - 0.1}] 1.9
rect m2 11.35 0 [expr {$width - 0.05}] 1.9
rect m2 13.55 0 [expr {$width - 0.05}] $height
via 1 13.7 8.35
rect m3 11.5 0 11.95 1.6
rect m3 12.95 0 13.4 1.6
rect m3 11.5 1.3 13.4 1.6
rect m4 10.2 0 [expr {$width - 0.05}] 6.9
rect m4 3.6 0 10.2 3.8
foreach y [list $yinj $yc2] {
    box values [expr {$xc2 - 0.45}]um [expr {$y - 0.45}]um [expr {$xc2 + 0.45}]um [expr {$y + 0.45}]um
    erase m4
}
foreach x {11.72 13.17} {
    stack $x 0.5 1 4
}

put readout_inject $xc2 $yc2
load readout -silent
stack $xc2 $yc2 3 5
rect m3 $xc2 [expr {$yc2 - 0.1}] $width [expr {$yc2 + 0.1}]
rect m6 [expr {$xc2 - 0.82}] [expr {$yinj - 0.63}] [expr {$xc2 + 0.82}] $yc2
via 5 $xc2 $yinj
stack $xc2 $yinj 3 5
rect m3 [expr {$xc2 - 0.1}] 0 [expr {$xc2 + 0.1}] $yinj

# ports
pin B m2 0.1 $yb
pin SEL m3 [expr {$width - 0.1}] $ysel
pin SH m3 [expr {$width - 0.1}] $ysh_edge
pin TP m3 [expr {$width - 0.1}] $yc2
pin COL m2 [column M2 1] 0.1
pin INJ m3 $xc2 0.1
pin GCOL m2 [column M8 0] [expr {$height - 0.1}]
pin LG m2 $xlg [expr {$height - 0.1}]
pin VDD m1 5.0 0.6
pin VSS m1 5.0 8.2

select top cell
gds write readout.gds
quit -noprompt
