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

# Tap strip along x, contacted on li
proc tapstrip {type x1 x2 y} {
    rect ${type}diff [expr {$x1 - 1.0}] [expr {$y - 0.085}] [expr {$x2 + 1.0}] [expr {$y + 0.085}]
    rect ${type}diffcont [expr {$x1 - 0.5}] [expr {$y - 0.085}] [expr {$x2 + 0.5}] [expr {$y + 0.085}]
    rect locali [expr {$x1 - 1.0}] [expr {$y - 0.085}] [expr {$x2 + 1.0}] [expr {$y + 0.085}]
}
