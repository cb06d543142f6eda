# a device cell from the kit's generator; every cell is centred on its own origin
proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] \
        {viasrc 0 viadrn 0 viagate 0 guard 0 doports 0} $params]
}

# place a device cell with its origin at x y of the top cell, whose name the script sets in top
proc put {name x y} {
    load $::top -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut of via n (1: Metal1-Metal2 ... 4: Metal4-Metal5, 5: TopVia1) centred at x y, with metal pads
# large enough for the enclosure and minimum-area rules
proc via {n x y} {
    if {$n == 5} {
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    foreach m [list m$n m[expr {$n + 1}]] {
        set h [expr {$m eq "m1" ? 0.15 : 0.2}]
        rect $m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal a up to metal b at one place
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y }
}

# a port label on metal, in the top cell
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}
