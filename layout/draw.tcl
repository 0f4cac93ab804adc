# mastrel layout helpers shared by the cell scripts; sizes in um

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# a kit contact drawn on a box: mcon, via1, via2, via3, subconn or deep_nwell
proc contact {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

proc via1 {x y} { contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# metal1 up to metal3 at one point
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.19}] [expr {$x + 0.18}] [expr {$y + 0.19}]
}

# one kit device at the origin of its own cell
proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y n} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $n
}

# ---- rows of one nf 1 device (gate contact on top) at a fixed pitch, in one deep n-well
# Each row is a p-well of its own, closed by n-well at the same distance from the diffusion on
# every side, so that every unit sees the same well edges. A dummy ends each row. A p-well tap
# runs under the row, with a metal1 line over it that takes the dummies and the units' right
# strips; the units' gates are joined along the row on metal1. Rows are strings of u (unit)
# and d (dummy), bottom row first; the caller wires the left strips.
proc unit_block {cell x0 y0 w l pitch edge rowpitch rows} {
    set half [expr {$l / 2.0 + 0.29}]
    set s1 [expr {$l / 2.0 + 0.03}]
    set s2 [expr {$l / 2.0 + 0.26}]
    set yb [expr {-$w / 2.0 - 0.155}]
    set yt [expr {$w / 2.0 - 0.155}]
    set g [expr {$l / 2.0 - 0.02}]
    set reach [expr {$pitch / 2.0 - 0.15}]
    set nslot [string length [lindex $rows 0]]
    set xl [expr {$x0 - $half}]
    set xr [expr {$x0 + ($nslot - 1) * $pitch + $half}]
    set r 0
    foreach row $rows {
        set y [expr {$y0 + $r * $rowpitch}]
        set first [string first u $row]
        set last [string last u $row]
        for {set i 0} {$i < $nslot} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            place $cell $x $y
            rect metal1 [expr {$x + $s1}] [expr {$y + $yb - 0.3}] [expr {$x + $s2}] [expr {$y + $yb + 0.05}]
            if {[string index $row $i] eq "d"} {
                rect metal1 [expr {$x - $s2}] [expr {$y + $yb - 0.3}] [expr {$x - $s1}] [expr {$y + $yb + 0.05}]
                rect metal1 [expr {$x - $s2}] [expr {$y + $yt - 0.1}] [expr {$x - $g + 0.08}] [expr {$y + $yt + 0.3}]
            }
        }
        # gate line
        rect metal1 [expr {$x0 + $first * $pitch - $reach}] [expr {$y + $yt + 0.16}] \
            [expr {$x0 + $last * $pitch + $reach}] [expr {$y + $yt + 0.39}]
        # tap and the bottom line
        contact subconn $xl [expr {$y + $yb - 0.47}] $xr [expr {$y + $yb - 0.3}]
        contact mcon $xl [expr {$y + $yb - 0.47}] $xr [expr {$y + $yb - 0.3}]
        rect metal1 $xl [expr {$y + $yb - 0.535}] $xr [expr {$y + $yb - 0.235}]
        incr r
    }
    # deep n-well, its n-well ring and n-tap, and n-well between the rows
    set dx1 [expr {$x0 - $half - $edge}]
    set dy1 [expr {$y0 + $yb - $edge}]
    set dx2 [expr {$x0 + ($nslot - 1) * $pitch + $half + $edge}]
    set dy2 [expr {$y0 + ($r - 1) * $rowpitch + $yt + $edge}]
    contact deep_nwell $dx1 $dy1 $dx2 $dy2
    # The kit's n-well ring reaches 1.03 inside the deep n-well; the strips between rows keep the same margin.
    set margin [expr {$edge - 1.03}]
    for {set k 0} {$k < $r - 1} {incr k} {
        rect nwell [expr {$dx1 + 0.5}] [expr {$y0 + $k * $rowpitch + $yt + $margin}] \
            [expr {$dx2 - 0.5}] [expr {$y0 + ($k + 1) * $rowpitch + $yb - $margin}]
    }
    # n-tap ring's top side on metal1
    contact mcon [expr {$dx1 + 0.5}] [expr {$dy2 - 0.055}] [expr {$dx2 - 0.5}] [expr {$dy2 + 0.115}]
}
