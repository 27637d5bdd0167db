# Painting and via primitives shared by the block layouts, in um

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc cbox {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc via1 {x y} {
    cbox metal1 $x $y 0.13 0.19
    cbox metal2 $x $y 0.19 0.13
    cbox via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    cbox metal2 $x $y 0.23 0.2
    cbox metal3 $x $y 0.22 0.22
    cbox via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    cbox metal3 $x $y 0.22 0.22
    cbox metal4 $x $y 0.22 0.22
    cbox via3 $x $y 0.16 0.16
}

# li to metal1 and up to metal2
proc litap {x y} {
    cbox metal1 $x $y 0.13 0.19
    cbox mcon $x $y 0.085 0.085
    via1 $x $y
}

# Tap strip along x, contacted on li and strapped in metal1. The strap breaks
# around metal1 that crosses the strip (risers at the x positions in cross).
proc tapstrip {type x1 x2 y {cross {}}} {
    rect ${type}diff [expr {$x1 - 1.0}] [expr {$y - 0.085}] [expr {$x2 + 1.0}] [expr {$y + 0.085}]
    rect ${type}diffcont [expr {$x1 - 0.5}] [expr {$y - 0.085}] [expr {$x2 + 0.5}] [expr {$y + 0.085}]
    rect locali [expr {$x1 - 1.0}] [expr {$y - 0.085}] [expr {$x2 + 1.0}] [expr {$y + 0.085}]
    set lo [expr {$x1 - 1.0}]
    foreach xc [concat [lsort -real $cross] [expr {$x2 + 1.27}]] {
        set hi [expr {$xc - 0.27}]
        if {$hi - $lo >= 0.4} { m1strap $lo $y $hi $y }
        set lo [expr {$xc + 0.27}]
    }
}

# Metal1 over a contacted li run, with mcon along it
proc m1strap {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect metal1 $x1 [expr {$y1 - 0.17}] $x2 [expr {$y1 + 0.17}]
        rect mcon [expr {$x1 + 0.06}] [expr {$y1 - 0.085}] [expr {$x2 - 0.06}] [expr {$y1 + 0.085}]
    } else {
        rect metal1 [expr {$x1 - 0.17}] $y1 [expr {$x1 + 0.17}] $y2
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.06}] [expr {$x1 + 0.085}] [expr {$y2 - 0.06}]
    }
}

# Dummy poly strip tied through a poly contact and li to the tap at ytap
proc polytie {x ypoly ytap} {
    cbox polycont $x $ypoly 0.085 0.085
    set far [expr {$ypoly > $ytap ? $ypoly + 0.165 : $ypoly - 0.165}]
    rect locali [expr {$x - 0.085}] $far [expr {$x + 0.085}] $ytap
}
