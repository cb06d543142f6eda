# helpers

# a device cell from the kit's generator, centred on its own origin
proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] \
        {viasrc 0 viadrn 0 viagate 0 guard 0 doports 0} $params]
}

proc put {name x y} {
    load comparator -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a wire of the given width between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# one cut of via n centred at x y (drawn 0.2 um, as Magic counts the enclosure), each pad stretched
# along its wire, v or h; Metal1 pads are large enough for the minimum area on their own
proc via {n x y {lower v} {upper v}} {
    set half [dict create m1v {0.13 0.18} m1h {0.18 0.13} v {0.1 0.145} h {0.145 0.1}]
    set key [expr {$n == 1 ? "m1$lower" : $lower}]
    pad m$n $x $y {*}[dict get $half $key]
    pad m[expr {$n + 1}] $x $y {*}[dict get $half $upper]
    pad via$n $x $y 0.1 0.1
}
proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
# vias 1 and 2 stacked, with Metal2 enough for its minimum area
proc stack {x y {lower v} {upper v}} {
    via 1 $x $y $lower v
    via 2 $x $y v $upper
    pad m2 $x $y 0.1 0.36
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# devices
# single fingers where the schematic has them; the input pair and the mirror load are four fingers
# each, BAAB, with dummies of their own size on separate diffusion at both ends

device pair sg13_hv_nmos {w 1 l 2 nf 4 topc 1 botc 0 gate_ring 0 conn_gates 0}
device pair_dummy sg13_hv_nmos {w 1 l 2 topc 1 botc 0}
device load sg13_hv_pmos {w 0.5 l 2 nf 4 topc 0 botc 1 gate_ring 0 conn_gates 1}
device load_dummy sg13_hv_pmos {w 0.5 l 2 topc 0 botc 1}
device n_w10_l4 sg13_hv_nmos {w 1 l 4 topc 1 botc 0}
device n_w15_l4 sg13_hv_nmos {w 1.5 l 4 topc 1 botc 0}
device n_w3_l45 sg13_hv_nmos {w 0.3 l 0.45 topc 1 botc 0}
device n_w5_l45 sg13_hv_nmos {w 0.5 l 0.45 topc 1 botc 0}
device n_w5_l45_b sg13_hv_nmos {w 0.5 l 0.45 topc 0 botc 1}
device n_w6_l45 sg13_hv_nmos {w 0.6 l 0.45 topc 1 botc 0}
device n_w3_l1_b sg13_hv_nmos {w 0.3 l 1 topc 0 botc 1}
device n_w3_l2 sg13_hv_nmos {w 0.3 l 2 topc 1 botc 0}
device p_w3_l45 sg13_hv_pmos {w 0.3 l 0.45 topc 0 botc 1}
device p_w5_l45_t sg13_hv_pmos {w 0.5 l 0.45 topc 1 botc 0}
device p_w6_l45 sg13_hv_pmos {w 0.6 l 0.45 topc 0 botc 1}
device p_w10_l45 sg13_hv_pmos {w 1 l 0.45 topc 0 botc 1}

# placement
# x of the middle of the cell, bottom of the diffusion, w, l, fingers and gate-contact side; the
# generator shifts the diffusion 0.095 um away from a one-sided gate contact.
# drive is the pair's and the load's middle column, and every device on it sits right below or
# above that column, because each fF on drive delays a slow decision by about 4 ns
set devices {
    MTAIL    n_w10_l4    4.485 2.0 1.0 4    1 t
    MFORCE   n_w5_l45_b  7.6   2.86 0.5 0.45 1 b
    MFB      n_w3_l1_b   9.45  3.06 0.3 1    1 b
    MCLR     n_w5_l45_b 11.1   2.86 0.5 0.45 1 b
    MSINK    n_w10_l4   14.515 2.0 1.0 4    1 t
    MFBS     n_w15_l4   19.405 1.5 1.5 4    1 t
    DUMMYL   pair_dummy  2.04  3.9 1.0 2    1 t
    PAIR     pair        8.5   3.9 1.0 2    4 t
    DUMMYR   pair_dummy 14.96  3.9 1.0 2    1 t
    MBUF1N   n_w3_l2    18.0   3.9 0.3 2    1 t
    MBUF2N   n_w6_l45   20.2   3.9 0.6 0.45 1 t
    MINVN    n_w3_l45   21.6   3.9 0.3 0.45 1 t
    LOADL    load_dummy  2.04  6.2 0.5 2    1 b
    LOAD     load        8.5   6.2 0.5 2    4 b
    LOADR    load_dummy 14.96  6.2 0.5 2    1 b
    MBUF1P   p_w10_l45  18.0   6.2 1.0 0.45 1 b
    MBUF2P   p_w6_l45   20.2   6.2 0.6 0.45 1 b
    MINVP    p_w3_l45   21.6   6.2 0.3 0.45 1 b
    MRST     p_w5_l45_t  7.16  7.3  0.5 0.45 1 t
    MOUT     p_w3_l45    8.5   7.45 0.3 0.45 1 b
}
foreach {name cell x yb w l nf side} $devices {
    set dev($name) [list $x $yb $w $l $nf $side]
    put $cell $x [expr {$yb + $w / 2 + ($side eq "t" ? 0.095 : -0.095)}]
}

# x of contact column k and of gate k, counted from the left, and y of the gate contacts
proc column {name {k 0}} {
    lassign $::dev($name) x yb w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}
proc gate {name {k 0}} {
    lassign $::dev($name) x yb w l nf
    expr {$x + ($k - $nf / 2.0 + 0.5) * ($l + 0.38)}
}
proc gate_y {name} {
    lassign $::dev($name) x yb w l nf side
    expr {$side eq "t" ? $yb + $w + 0.22 : $yb - 0.22}
}
# Metal1 on column k from y1 to y2
proc column_wire {name k y1 y2} {
    set x [column $name $k]
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}
# Metal1 over a dummy's gate contact and both columns, which shorts the three
proc dummy_cap {name} {
    lassign $::dev($name) x yb w l nf side
    set gy [gate_y $name]
    if {$side eq "t"} {
        rect m1 [expr {[column $name 0] - 0.13}] [expr {$yb + $w / 2}] [expr {[column $name 1] + 0.13}] [expr {$gy + 0.08}]
    } else {
        rect m1 [expr {[column $name 0] - 0.13}] [expr {$gy - 0.08}] [expr {[column $name 1] + 0.13}] [expr {$yb + $w / 2}]
    }
}

load comparator -silent

set x0 [column PAIR 2]
set right 23.0

# rails and wells
# substrate tie and VSS rail along the bottom; the NWell over both PMOS rows, with its VDD tie rail
# on top; both rails also on Metal2 where no port crosses them
set vss_top 0.85
set vdd_bottom 8.35
box values 0.3um 0.58um [expr {$right - 0.3}]um 0.74um
sg13g2::hvsubconn_draw
rect m1 0.2 0.45 [expr {$right - 0.2}] $vss_top
rect nwell 0.0 5.52 $right 9.35
rect hvnsc 0.7 8.47 [expr {$right - 0.7}] 8.63
rect hvnsd 0.63 8.4 [expr {$right - 0.63}] 8.7
rect m1 0.2 $vdd_bottom [expr {$right - 0.2}] 8.75
rect m2 0.2 $vdd_bottom [expr {$right - 0.2}] 8.75
for {set x 1.0} {$x < $right - 0.5} {set x [expr {$x + 2.0}]} {
    via 1 $x 8.55 h h
}

# sources to the rails
column_wire MTAIL 0 $vss_top 2.5
column_wire MSINK 1 $vss_top 2.5
column_wire MFBS 1 $vss_top 2.25
foreach k {1 3} { column_wire LOAD $k 6.4 $vdd_bottom }
foreach name {MBUF1P MBUF2P MINVP} { column_wire $name 0 6.4 $vdd_bottom }
column_wire MOUT 0 7.55 $vdd_bottom
# MRST's gate contact is on top, so its source reaches the rail on Metal2
set x [column MRST 0]
via 1 $x 7.55
wire m2 $x 7.55 $x $vdd_bottom
# the buffers' and MCLR's NMOS sources on Metal2, over MFBS and past MCLR's gate contact
foreach {name k y} {MBUF1N 1 3.95 MBUF2N 0 3.95 MINVN 0 3.95 MCLR 0 3.1} {
    set x [column $name $k]
    via 1 $x $y
    wire m2 $x 0.65 $x $y
    via 1 $x 0.65 h v
}

# dummies: each shorted on itself, the NMOS pair's to VSS and the load's to VDD
foreach name {DUMMYL DUMMYR LOADL LOADR} { dummy_cap $name }
column_wire DUMMYL 0 $vss_top 4.4
set x [column DUMMYR 1]
via 1 $x 4.4
wire m2 $x 0.65 $x 4.4
via 1 $x 0.65 h v
column_wire LOADL 0 6.4 $vdd_bottom
column_wire LOADR 1 6.4 $vdd_bottom

# VBN: MSINK's and MFBS's gate contacts on one Metal1 line, down to the bottom edge on Metal2;
# MTAIL's gate joins it on Metal3 below MFORCE and MFB, where drive does not reach, so that
# drive crosses no bias line
set gy [gate_y MTAIL]
rect m1 [expr {[gate MSINK] - 1.98}] [expr {$gy - 0.08}] [expr {[gate MFBS] + 1.98}] [expr {$gy + 0.08}]
set vbn_x 13.5
via 1 $vbn_x $gy h v
wire m2 $vbn_x 0.1 $vbn_x $gy
set vbn_y 1.3
set x 5.5
via 1 $x $gy h v
wire m2 $x $vbn_y $x $gy
via 2 $x $vbn_y v h
via 2 $vbn_x $vbn_y v h
wire m3 $x $vbn_y $vbn_x $vbn_y

# tail: the pair's columns 1 and 3 joined on Metal3, which crosses drive higher than any Metal1
# bar would, with MTAIL's drain up to it on Metal2
set tail_y 4.0
foreach k {1 3} { stack [column PAIR $k] $tail_y v h }
set x [column MTAIL 1]
via 1 $x 2.5
wire m2 $x 2.5 $x $tail_y
via 2 $x $tail_y v h
wire m3 [column PAIR 1] $tail_y [column PAIR 3] $tail_y

# diode: the pair's outer columns up to the load's, which reach the load's gate bar
foreach k {0 4} {
    set x [column PAIR $k]
    via 1 $x 4.4
    via 1 $x 6.45
    wire m2 $x 4.4 $x 6.45
    column_wire LOAD $k [gate_y LOAD] 6.45
}
# the bar ends at the outer columns' middle, so the corner is filled
foreach k {0 4} {
    set x [column LOAD $k]
    set side [expr {$k == 0 ? 1 : -1}]
    rect m1 [expr {min($x, $x + $side * 0.3)}] 5.9 [expr {max($x, $x + $side * 0.3)}] 6.27
}

# drive: one Metal2 line on the middle column from the drains of MFORCE and MFB below the pair,
# through the pair's column to the load's, then Metal1 up to MOUT's gate and across to MRST's drain
set bridge_y 3.21
rect m1 [expr {[column MFORCE 1] - 0.13}] [expr {$bridge_y - 0.08}] [expr {[column MFB 0] + 0.13}] [expr {$bridge_y + 0.08}]
via 1 $x0 $bridge_y
via 1 $x0 4.4
via 1 $x0 6.45
set top_y [gate_y MOUT]
wire m2 $x0 $bridge_y $x0 6.45
# the load's middle column up to MOUT's gate contact on Metal1; the load's gate bar is below
rect m1 [expr {$x0 - 0.13}] 6.45 [expr {$x0 + 0.13}] $top_y
# MRST's drain on Metal1 under its gate to MOUT's gate contact
set x [column MRST 1]
rect m1 [expr {$x - 0.13}] [expr {$top_y - 0.08}] [expr {$x + 0.13}] 7.5
rect m1 [expr {$x - 0.13}] [expr {$top_y - 0.08}] [expr {[gate MOUT] - 0.2}] [expr {$top_y + 0.08}]

# INP: gates 1 and 2 joined, out to the left edge on Metal3; VTHR: gates 0 and 3 joined on Metal3
# above them, down to the bottom edge on Metal2
set gy [gate_y PAIR]
rect m1 [expr {[gate PAIR 1] - 0.98}] [expr {$gy - 0.08}] [expr {[gate PAIR 2] + 0.98}] [expr {$gy + 0.08}]
stack [gate PAIR 1] $gy h h
wire m3 0.1 $gy [gate PAIR 1] $gy
set vthr_y 5.55
foreach k {0 3} {
    set x [gate PAIR $k]
    rect m1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] $vthr_y
    stack $x $vthr_y h h
}
wire m3 [gate PAIR 0] $vthr_y [gate PAIR 3] $vthr_y
set vthr_x [gate PAIR 0]
wire m2 $vthr_x 0.1 $vthr_x $vthr_y

# fb_tail: MFBS's drain on Metal3 to the sources of MFORCE and MFB
set fb_y 0.7
foreach {name k y} {MFORCE 0 3.2 MFB 1 3.35 MFBS 0 2.0} {
    set x [column $name $k]
    via 1 $x $y
    wire m2 $x $fb_y $x $y
    via 2 $x $fb_y v h
}
wire m3 [column MFORCE 0] $fb_y [column MFBS 0] $fb_y

# decision: MOUT's drain down past the pair to MFB's gate, and on Metal3 to the drains of MCLR and
# MSINK below and to the gates of the first buffer above
set decision_x [gate PAIR 2]
set decision_y 1.8
set x [column MOUT 1]
via 1 $x 7.75
wire m2 $x 7.75 $decision_x 7.75
via 1 $decision_x [gate_y MFB]
wire m2 $decision_x $decision_y $decision_x 7.75
via 2 $decision_x $decision_y v h
set x [column MCLR 1]
via 1 $x 3.1
wire m2 $x $decision_y $x 3.1
via 2 $x $decision_y v h
set x [column MSINK 0]
via 1 $x 2.2
wire m2 $x $decision_y $x 2.2
pad m2 $x 2.0 0.1 0.36
via 2 $x $decision_y v h
wire m3 $decision_x $decision_y [column MSINK 0] $decision_y
# to the first buffer over the load, away from the bias lines
set up_y 6.9
via 2 $decision_x $up_y v h
set x [gate MBUF1N]
via 1 $x 5.6
wire m2 $x 5.6 $x $up_y
via 2 $x $up_y v h
wire m3 $decision_x $up_y $x $up_y

# gates of the buffers and the reset inverter, each NMOS joined to its PMOS on Metal1
foreach {n p} {MBUF1N MBUF1P MBUF2N MBUF2P MINVN MINVP} {
    rect m1 [expr {[gate $n] - 0.2}] [gate_y $n] [expr {[gate $n] + 0.2}] [gate_y $p]
}

# decision_b: the first buffer's drains on Metal3 to the second buffer's gates
set db_y 5.3
set xn [column MBUF1N 0]
set xp [column MBUF1P 1]
via 1 $xn 3.95
via 1 $xp 6.5
set jog_y 5.1
wire m2 $xn 3.95 $xn $jog_y
wire m2 $xn $jog_y $xp $jog_y
wire m2 $xp $jog_y $xp 6.5
via 2 $xp $db_y v h
stack [gate MBUF2N] $db_y v h
wire m3 $xp $db_y [gate MBUF2N] $db_y

# LG: the second buffer's drains, down to the bottom edge on Metal2
set lg_x [column MBUF2N 1]
via 1 $lg_x 4.1
via 1 $lg_x 6.55
wire m2 $lg_x 0.1 $lg_x 6.55

# rst_b: the reset inverter's drains on Metal3 to MRST's gate
set rb_y [gate_y MRST]
set x [column MINVN 1]
via 1 $x 3.95
via 1 $x 6.45
wire m2 $x 3.95 $x $rb_y
via 2 $x $rb_y h h
# MRST's gate contact sits 0.185 um above its columns and 0.23 um below the VDD rail's Metal2,
# so its via has bare enclosures and a Metal2 pad stretched right, away from the source's riser
set x [expr {[gate MRST] + 0.1}]
rect m1 [expr {[gate MRST] - 0.205}] [expr {$rb_y - 0.105}] [expr {$x + 0.145}] [expr {$rb_y + 0.105}]
rect via1 [expr {$x - 0.1}] [expr {$rb_y - 0.1}] [expr {$x + 0.1}] [expr {$rb_y + 0.1}]
rect m2 [expr {$x - 0.2}] [expr {$rb_y - 0.1}] [expr {$x + 0.52}] [expr {$rb_y + 0.1}]
via 2 $x $rb_y h h
wire m3 $x $rb_y [column MINVN 1] $rb_y

# RST on Metal3 along the bottom edge from the right to MCLR's gate and the reset inverter's gates
set rst_y 0.2
set x [gate MCLR]
via 1 $x 2.4
wire m2 $x $rst_y $x 2.4
via 2 $x $rst_y v h
set x [gate MINVN]
via 1 $x 5.0
wire m2 $x $rst_y $x 5.0
via 2 $x $rst_y v h
wire m3 [gate MCLR] $rst_y [expr {$right - 0.1}] $rst_y

# FORCE down to the bottom edge on Metal2
set force_x [gate MFORCE]
set y [expr {[gate_y MFORCE] - 0.23}]
via 1 $force_x $y
wire m2 $force_x 0.1 $force_x $y

# VSS on Metal2 too, at the left end of its rail
rect m2 0.2 0.45 [expr {$vthr_x - 0.4}] $vss_top
for {set x 0.6} {$x < $vthr_x - 0.5} {set x [expr {$x + 1.0}]} {
    via 1 $x 0.65 h h
}

# ports
pin INP m3 0.1 [gate_y PAIR]
pin VTHR m2 $vthr_x 0.1
pin RST m3 [expr {$right - 0.1}] $rst_y
pin FORCE m2 $force_x 0.1
pin LG m2 $lg_x 0.1
pin VBN m2 $vbn_x 0.1
pin VDD m1 1.0 8.55
pin VSS m1 1.0 0.55

select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"
}

gds write comparator.gds
quit -noprompt
