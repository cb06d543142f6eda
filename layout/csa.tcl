# helpers shared by csa and readout
set top csa
source [file join [file dirname [info script]] draw.tcl]

# devices
# sizes as in the schematic; gate contacts on one side only (topc/botc), no vias or guard rings
# (the wiring below adds them); M1 has 6 fingers of 4 um, the outer two being dummies

device m1_input sg13_hv_nmos {w 4 l 0.6 nf 6 topc 1 botc 0 gate_ring 0 conn_gates 0}
device m2_cascode sg13_hv_nmos {w 2 l 0.45 topc 0 botc 1}
device m3_load sg13_hv_pmos {w 1 l 6 topc 1 botc 0}
device m4_cascode sg13_hv_pmos {w 2 l 0.45 topc 1 botc 0}
device m5_reset sg13_hv_nmos {w 0.3 l 0.45 topc 0 botc 1}
device m6_gain sg13_hv_nmos {w 1 l 0.45 topc 0 botc 1}
device m78_dummy sg13_hv_nmos {w 0.5 l 0.45 topc 0 botc 1}
device m9_drive sg13_hv_pmos {w 0.6 l 0.45 topc 1 botc 0}
device m10_drive sg13_hv_nmos {w 0.3 l 0.45 topc 1 botc 0}
device m11_overflow sg13_hv_nmos {w 1 l 0.45 topc 1 botc 0}
device c1_high cap_cmim {w 1.5 l 1.5 cap_surround 0}
device c2_low cap_cmim {w 3.2 l 3.2}

# placement
# A transistor is placed by the centre x of its gate and the bottom y of its diffusion; the kit's
# generator shifts the diffusion by 0.095 um away from a one-sided gate contact.
# name: cell x ybottom w l contact-side
set devices {
    M10 m10_drive   1.0  1.5 0.3 0.45 t
    M7  m78_dummy   3.0  4.5 0.5 0.45 b
    M6  m6_gain     4.5  4.5 1.0 0.45 b
    M8  m78_dummy   6.0  4.5 0.5 0.45 b
    M1  m1_input   10.2  1.5 4.0 0.6  t
    M5  m5_reset   14.2  5.2 0.3 0.45 b
    M2  m2_cascode 15.7  1.5 2.0 0.45 b
    M9  m9_drive    1.5  7.9 0.6 0.45 t
    M3  m3_load    10.6  7.9 1.0 6.0  t
    M4  m4_cascode 14.87 7.9 2.0 0.45 t
    M11 m11_overflow 5.33 6.5 1.0 0.45 t
}
foreach {name cell x yb w l side} $devices {
    set dev($name) [list $x $yb $w $l $side]
    put $cell $x [expr {$yb + $w / 2 + ($side eq "t" ? 0.095 : -0.095)}]
}

# x of the source/drain contact column k (0 at the left) of a device of nf fingers
proc column {name k {nf 1}} {
    lassign $::dev($name) x yb w l
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}
# x of gate k, and y of the gate contacts
proc gate {name {k 0} {nf 1}} {
    lassign $::dev($name) x yb w l
    expr {$x + ($k - $nf / 2.0 + 0.5) * ($l + 0.38)}
}
proc gate_y {name} {
    lassign $::dev($name) x yb w l side
    expr {$side eq "t" ? $yb + $w + 0.22 : $yb - 0.22}
}
# Metal1 on a column from y1 to y2 (the column's own Metal1 is 0.26 wide)
proc column_wire {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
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

load csa -silent

# wells and ties
# substrate tie and VSS rail along the bottom, with its stack up to the Metal4 shield
box values 0.3um 0.58um 18.4um 0.74um
sg13g2::hvsubconn_draw
rect m1 0.2 0.45 18.5 0.85
stack 8.75 0.65 1 4
# NWell over the PMOS row, with its VDD tie rail in two parts around the overflow device
rect nwell 0.2 6.35 16.2 10.6
rect hvnsc 0.9 7.07 3.45 7.23
rect hvnsd 0.83 7.0 3.52 7.3
rect hvnsc 7.21 7.07 15.5 7.23
rect hvnsd 7.14 7.0 15.57 7.3
rect m1 0.5 6.95 4.0 7.35
rect m1 [column M11 1] 6.95 16.0 7.35

# NMOS row
# M1: fingers 1-4 are the input, 0 and 5 are dummies with gate, source and drain on VSS;
# columns 0 1 3 5 6 are VSS, 2 and 4 CASCODE
foreach k {0 1 3 5 6} { column_wire [column M1 $k 6] 0.85 1.6 }
foreach k {0 6} { column_wire [column M1 $k 6] 5.4 5.8 }
rect m1 [expr {[column M1 0 6] - 0.13}] 5.64 [expr {[gate M1 0 6] + 0.28}] 5.8
rect m1 [expr {[gate M1 5 6] - 0.28}] 5.64 [expr {[column M1 6 6] + 0.13}] 5.8
column_wire [column M10 1] 0.85 1.6

# IN bar: gates 1-4 of M1, M6's source, M5's source
rect m1 [expr {[column M6 1] - 0.13}] 6.0 [expr {[column M5 0] + 0.13}] 6.3
foreach k {1 2 3 4} {
    set g [gate M1 $k 6]
    rect m1 [expr {$g - 0.28}] 5.64 [expr {$g + 0.28}] 6.3
}
foreach {name k} {M6 1 M5 0} { column_wire [column $name $k] 5.4 6.3 }
# CLF bar: M6's drain
rect m1 2.1 6.0 [expr {[column M6 0] + 0.13}] 6.3
column_wire [column M6 0] 5.4 6.3

# dummies M7 and M8: their columns leave sideways and a VSS plate sits between each gate and the
# bar, so that LG_B couples no more into IN and CLF than LG does. The difference would land on IN
# as a pedestal when the gain switch closes.
rect m1 2.1 4.6 [expr {[column M7 0] + 0.13}] 4.95
rect m1 2.1 4.6 2.36 6.3
rect m1 [expr {[column M7 1] - 0.13}] 4.6 [expr {[column M6 0] + 0.13}] 4.95
rect m1 [expr {[column M6 1] - 0.13}] 4.6 [expr {[column M8 0] + 0.13}] 4.95
rect m1 [expr {[column M8 1] - 0.13}] 4.6 6.9 4.95
rect m1 6.64 4.6 6.9 6.3
foreach {x1 x2 xv} {2.75 3.25 3.0 5.75 6.25 6.0} {
    rect m1 $x1 5.25 $x2 5.78
    stack $xv 5.55 1 4
    rect m2 [expr {$xv - 0.2}] 5.35 [expr {$xv + 0.2}] 6.0
}

# CASCODE on Metal2 across the middle of M1 to M2's source
rect m2 [expr {[column M1 2 6] - 0.2}] 2.3 [expr {[column M2 1] + 0.2}] 2.7
foreach x [list [column M1 2 6] [column M1 4 6] [column M2 1]] { via 1 $x 2.5 }

# OUT: M5's drain to M2's drain, up on Metal2 to M4's drain, right to the capacitors' plate
column_wire [column M2 0] 3.4 5.5
rect m1 [expr {[column M5 1] - 0.13}] 5.27 [expr {[column M2 0] + 0.13}] 5.5
via 1 [column M2 0] 5.3
via 1 [column M4 1] 8.9
rect m2 [expr {[column M2 0] - 0.1}] 5.1 [expr {[column M2 0] + 0.1}] 9.1
rect m2 [expr {[column M2 0] - 0.1}] 5.95 18.1 6.35
stack 17.9 6.15 2 6

# RST on Metal3 straight down from M5's gate; VCASN on Metal2 straight down from M2's gate
set y [gate_via M5]
via 2 [gate M5] $y
rect m3 [expr {[gate M5] - 0.1}] 0 [expr {[gate M5] + 0.1}] $y
set y [gate_via M2]
rect m2 [expr {[gate M2] - 0.1}] 0 [expr {[gate M2] + 0.1}] $y

# LG: down from M6's gate on Metal2, along the bottom on Metal1 to M10's gate, up the left edge on
# Metal3 to M9's gate
set y6 [gate_via M6]
set y10 [gate_via M10 0.2 0.2]
set y9 [gate_via M9 0.2]
via 1 [gate M6] $y10
rect m2 [expr {[gate M6] - 0.1}] $y10 [expr {[gate M6] + 0.1}] $y6
rect m1 [expr {[gate M10] + 0.2}] [expr {$y10 - 0.1}] [expr {[gate M6] + 0.15}] [expr {$y10 + 0.1}]
via 2 [expr {[gate M10] + 0.2}] $y10
via 2 [gate M9] $y9
rect m3 0.2 [expr {$y10 - 0.1}] [expr {[gate M10] + 0.2}] [expr {$y10 + 0.1}]
rect m3 0.2 [expr {$y9 - 0.1}] [gate M9] [expr {$y9 + 0.1}]
rect m3 0.2 [expr {$y10 - 0.1}] 0.4 [expr {$y9 + 0.1}]

# LG_B: drains of M10 and M9 on Metal2, across under the switches on Metal1 to the dummies' gates
via 1 [column M10 0] 1.6
via 1 [column M9 0] 8.2
set xb [column M10 0]
rect m2 [expr {$xb - 0.1}] 1.6 [expr {$xb + 0.1}] 8.2
rect m2 [expr {$xb - 0.1}] 8.0 [column M9 0] 8.4
via 1 $xb 3.3
rect m1 [expr {$xb - 0.15}] 3.2 [expr {[gate M8] + 0.15}] 3.4
foreach name {M7 M8} {
    set y [gate_via $name]
    via 1 [gate $name] 3.3
    rect m2 [expr {[gate $name] - 0.1}] 3.3 [expr {[gate $name] + 0.1}] $y
}

# VSS walls between the phase lines and the switches
rect m1 0.9 3.7 [column M1 0 6] 3.9
rect m2 1.4 3.75 1.6 7.0
rect m3 1.4 3.75 1.6 7.0
stack 1.5 4.0 2 4

# overflow device M11, right above the IN bar with its source on M6's IN column
# The NWell is notched to keep 0.62 um from its diffusion (NW.d1), and its drain splits the VDD
# rail, so the rail's left part is joined again on Metal2 above the gate. VOF leaves upwards on
# Metal3 under the VSS shield, away from IN and CLF.
box values 4.145um 6.35um 6.515um 8.12um
erase nwell
column_wire [column M11 0] 6.3 6.6
set y [gate_via M11]
via 2 [gate M11] $y
rect m3 [expr {[gate M11] - 0.1}] $y [expr {[gate M11] + 0.1}] 10.7
foreach x {2.5 6.3} {
    via 1 $x 7.15
    rect m2 [expr {$x - 0.1}] 7.15 [expr {$x + 0.1}] 8.5
}
rect m2 2.4 8.3 6.4 8.5

# NWell row
# M3: left end VDD, right end LOAD; M4: left end LOAD, right end OUT; M9: right end VDD
column_wire [column M3 0] 7.3 8.0
column_wire [column M9 1] 7.3 8.0
rect m1 [expr {[column M3 1] - 0.13}] 8.2 [expr {[column M4 0] + 0.13}] 8.5
# bias gates up to the top edge
rect m1 [expr {[gate M3] - 0.1}] 9.04 [expr {[gate M3] + 0.1}] 10.7
rect m1 [expr {[gate M4] - 0.1}] 10.04 [expr {[gate M4] + 0.1}] 10.7

# capacitors over the transistors
# C_L over the switches and C_H beside it over the IN bar, with a VSS Metal5 strip between their
# bottom plates (CLF and IN)
set xl 2.4
set xh 6.7
set yc 6.15
put c2_low $xl $yc
put c1_high $xh $yc
load csa -silent
# VSS Metal4 shield under C_L and C_H and over the phase lines, and a VSS Metal2 cover over the
# IN bar, with holes where the CLF and IN stacks rise to the bottom plates; the shield reaches
# down to the rail's stack and right under the OUT plate, over M1's gates and the reset switch
rect m4 0.1 0.45 9.2 9.3
rect m4 9.2 5.0 16.6 7.3
rect m2 [expr {[column M6 1] - 0.1}] 5.9 [expr {[column M5 0] + 0.1}] 6.4
foreach x [list 3.75 $xh] {
    box values [expr {$x - 0.5}]um [expr {$yc - 0.5}]um [expr {$x + 0.5}]um [expr {$yc + 0.5}]um
    erase m4
    erase m2
    stack $x $yc 1 5
}
# VSS Metal5 strips on both sides of C_H's bottom plate, down to the shield
rect m5 4.85 3.95 5.1 8.35
rect via4 4.875 4.2 5.075 4.4
rect m5 8.35 3.95 8.6 8.35
rect via4 8.375 4.2 8.575 4.4
stack 5.45 $yc 2 4
stack 8.5 $yc 2 4
# one TopMetal1 plate on OUT over both top plates and the OUT stack
rect m6 $xl [expr {$yc - 0.82}] 18.72 [expr {$yc + 0.82}]

# ports
pin IN m1 10.2 6.15
pin OUT m2 17.0 6.15
pin CLF m1 3.0 6.15
pin LG m3 0.3 5.0
pin RST m3 [gate M5] 0.2
pin VBP m1 [gate M3] 10.6
pin VCASP m1 [gate M4] 10.6
pin VCASN m2 [gate M2] 0.2
pin VOF m3 [gate M11] 10.6
pin VDD m1 8.0 6.98
pin VSS m1 9.0 0.5

select top cell
gds write csa.gds
quit -noprompt
