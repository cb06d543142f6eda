# helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut of via 1 or 2 centred at x y, with metal pads large enough for the enclosure and
# minimum-area rules
proc via {n x y} {
    foreach m [list m$n m[expr {$n + 1}]] {
        set h [expr {$m eq "m1" ? 0.15 : 0.2}]
        rect $m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# switch
# The generator widens the 0.15 um channel to a dog-bone under the contacts and puts the
# columns 0.445 um from the gate's centre; the gate contact is below, towards VSS.
set x 1.2
set y 1.3
load msw -silent
box values 0 0 0 0
sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
    {viasrc 0 viadrn 0 viagate 0 guard 0 doports 0} {w 0.15 l 0.45 topc 0 botc 1}]
load precharge -silent
box values 0 0 0 0
getcell msw child 0 0 parent $x $y
set clf [expr {$x - 0.445}]
set vpre [expr {$x + 0.445}]

# substrate tie and VSS rail along the bottom, on Metal1 and Metal2
box values 0.3um 0.12um 2.1um 0.28um
sg13g2::hvsubconn_draw
rect m1 0 0 2.4 0.4
rect m2 0 0 2.4 0.4
foreach xv {0.5 1.9} {
    rect via1 [expr {$xv - 0.1}] 0.1 [expr {$xv + 0.1}] 0.3
}

# VDD rail along the top, on Metal1 and Metal2; nothing in the cell draws from it
rect m1 0 2.3 2.4 2.7
rect m2 0 2.3 2.4 2.7
foreach xv {0.5 1.9} {
    rect via1 [expr {$xv - 0.1}] 2.4 [expr {$xv + 0.1}] 2.6
}

# CLF to the left edge and VPRE to the right edge on Metal2, from the columns drawn up to
# the Metal1 minimum area
foreach column [list $clf $vpre] {
    rect m1 [expr {$column - 0.13}] [expr {$y + 0.02}] [expr {$column + 0.13}] [expr {$y + 0.5}]
    via 1 $column [expr {$y + 0.35}]
}
rect m2 0 [expr {$y + 0.25}] $clf [expr {$y + 0.45}]
rect m2 $vpre [expr {$y + 0.25}] 2.4 [expr {$y + 0.45}]

# BLINE from the gate contact, down and towards the VPRE side, so that its pads keep away
# from CLF's, then out at the right edge on Metal2 below VPRE
set xb [expr {$x + 0.25}]
set yb [expr {$y - 0.4}]
rect m1 [expr {$x - 0.205}] [expr {$yb - 0.15}] [expr {$x + 0.205}] [expr {$y - 0.125}]
via 1 $xb $yb
rect m2 $xb [expr {$yb - 0.1}] 2.4 [expr {$yb + 0.1}]

# ports
pin CLF m2 0.1 [expr {$y + 0.35}]
pin VPRE m2 2.3 [expr {$y + 0.35}]
pin BLINE m2 2.3 $yb
pin VDD m2 1.2 2.5
pin VSS m2 1.2 0.2

select top cell
gds write precharge.gds
quit -noprompt
