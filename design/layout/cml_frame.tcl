# frame of the unit CML cells: finger rows, stripe buses, taps and pins

# via1 on a gate pad, its m1 along the pad to clear the stripes below
proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

# p-tap strip along x
proc tap {x0 y0 x1 y1} {
    rect psubdiff $x0 $y0 $x1 $y1
    set yc [expr {($y0 + $y1) / 2.0}]
    rect psubdiffcont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
}

# finger and stripe offsets
proc finger_x {nf i {pitch 0.48}} {
    expr {($i - ($nf - 1) / 2.0) * $pitch}
}

proc stripe_x {nf j {pitch 0.48}} {
    expr {($j - $nf / 2.0) * $pitch}
}

# the generator contacts the fingers at top and bottom in turn, so a poly bar over the top
# heads joins each two-finger letter and its lone lower pad is widened to the m1 minimum area.
# The dummies have a source on both sides and are tied to it, which leaves them shorted.
proc row {name model width letters} {
    set nf [expr {2 * $letters + 2}]
    device $name $model [list w $width l 0.15 nf $nf guard 0]
    set top [expr {$width / 2.0}]
    for {set k 1} {$k <= $letters} {incr k} {
        set first [finger_x $nf [expr {2 * $k - 1}]]
        set second [finger_x $nf [expr {2 * $k}]]
        rect poly [expr {$first - 0.165}] [expr {$top + 0.11}] [expr {$second + 0.075}] [expr {$top + 0.44}]
        rect metal1 [expr {$second - 0.2}] [expr {-$top - 0.39}] [expr {$second + 0.2}] [expr {-$top - 0.16}]
    }
    set x [finger_x $nf 0]
    rect metal1 [expr {$x - 0.355}] [expr {-$top - 0.39}] $x [expr {-$top - 0.16}]
    rect metal1 [expr {$x - 0.355}] [expr {-$top - 0.39}] [expr {$x - 0.125}] [expr {-$top + 0.1}]
    set x [finger_x $nf [expr {$nf - 1}]]
    rect metal1 $x [expr {$top + 0.16}] [expr {$x + 0.355}] [expr {$top + 0.39}]
    rect metal1 [expr {$x + 0.125}] [expr {$top - 0.1}] [expr {$x + 0.355}] [expr {$top + 0.39}]
}

# m2 bus onto row stripes
proc bus {x_row nf stripes y x0 x1 {pitch 0.48}} {
    rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    foreach j $stripes {
        via1_cross [expr {$x_row + [stripe_x $nf $j $pitch]}] $y
    }
}

# ports on the cell's edges
proc pin {name layer x0 y0 x1 y1} {
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $name c $layer
}
