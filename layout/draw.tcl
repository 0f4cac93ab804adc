# mastrel layout helpers shared by the cell scripts; sizes in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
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
