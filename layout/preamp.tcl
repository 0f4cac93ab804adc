# mastrel preamp: charge-sensitive preamplifier, drawn with the kit's device procedures; sizes in um
#
# Rf: the replica bias's unit device between two dummies, 4.0 um pitch, diffusion 2.0 um from the
# deep n-well's edge (0.97 um from the p-well's n-well edge) on every side, as in rfbias.

set pitch 4.0
set edge 2.0
set unit {w 1.26 l 3 nf 1 guard 0 topc 1 botc 0}

# core sizes, from the schematic; w is per finger. The input device keeps a dummy at each end.
set input    {w 20 l 1 nf 42}
set sink     {w 12 l 4}
set sink_res 36
set cf       8.48
set cc       14

# right of the input device, one row; nf fingers make the schematic's width
set cascode  {w 8 l 0.5 nf 2}
set tail     {w 8 l 2 nf 2}
set gatecap  {w 20 l 15 nf 2}
set fsink    {w 12 l 4 nf 1}
set fswitch  {w 2 l 0.15 nf 1}
set xswitch  {w 0.42 l 0.15 nf 1}
set pswitch  {w 0.42 l 0.35 nf 1}
set osink    {w 8 l 2 nf 4}
set pair     {w 10 l 0.9 nf 2}
set native   {w 25 l 0.9 nf 16}
set mirror   {w 24 l 4 nf 2}
set load     {w 20 l 8 nf 6}
set follower {w 10 l 0.15 nf 1}

source [file join [file dirname [info script]] draw.tcl]

# devices
device preamp_m1   sky130_fd_pr__pfet_01v8_lvt [dict merge $input {botc 0 viagl 100 viagr 100}]
device preamp_sink sky130_fd_pr__nfet_01v8     [dict merge $sink {nf 16 doverlap 0 botc 0 viagl 100 viagr 100}]
device preamp_rns  sky130_fd_pr__res_high_po_0p35 [list l $sink_res guard 0]
device preamp_unit sky130_fd_pr__nfet_01v8_lvt $unit
device preamp_srn  sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 botc 0}
device preamp_srp  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35 nf 1 botc 0}
device preamp_cc   sky130_fd_pr__cap_mim_m3_1 [list w $cc l $cc]
device preamp_cf   sky130_fd_pr__cap_mim_m3_1 [list w $cf l $cf]
foreach {cell type p} [list \
        mnc sky130_fd_pr__nfet_01v8_lvt $cascode  mbt sky130_fd_pr__nfet_01v8 $tail \
        cb sky130_fd_pr__nfet_01v8 $gatecap  mfs sky130_fd_pr__nfet_01v8 $fsink \
        sf sky130_fd_pr__nfet_01v8 $fswitch  sxn sky130_fd_pr__nfet_01v8_lvt $xswitch \
        sxp sky130_fd_pr__pfet_01v8_lvt $pswitch  mnf sky130_fd_pr__nfet_01v8 $osink \
        mb sky130_fd_pr__nfet_03v3_nvt $pair  mf sky130_fd_pr__nfet_03v3_nvt $native \
        mbd sky130_fd_pr__pfet_01v8_lvt $mirror  mpl sky130_fd_pr__pfet_01v8_lvt $load \
        mo sky130_fd_pr__nfet_01v8_lvt $follower] {
    device preamp_$cell $type [dict merge $p {botc 0}]
    set kind($cell) [string range $type 14 end]
    set size($cell) $p
}

load preamp -silent

# ---- input device at the origin
# Strip k sits at (k - nf/2)(l + 0.29); strips 0, 1, nf - 1, nf and the odd ones are vdd, the
# even ones fold. The two outer fingers are dummies.
place preamp_m1 0 0
set iw [dict get $input w]
set nf [dict get $input nf]
set pm [expr {[dict get $input l] + 0.29}]
proc strip {k} { global pm nf; expr {($k - $nf / 2) * $pm} }
set xi [strip $nf]                          ;# outer strip
set yg [expr {$iw / 2.0}]                   ;# gate contacts just above
set yv [expr {$yg - 3.0}]                   ;# vdd line
set yfold [expr {-$yg + 0.9}]               ;# fold line

# gates to in, dummy gates to the guard ring
rect metal1 [expr {[strip 1] + 0.165}] [expr {$yg + 0.025}] [expr {[strip [expr {$nf - 1}]] - 0.165}] [expr {$yg + 0.5}]
foreach s {-1 1} {
    rect metal1 [expr {$s * ($xi + 0.685)}] [expr {$yg + 0.025}] [expr {$s * ($xi - 0.59)}] [expr {$yg + 0.255}]
    rect metal1 [expr {$s * $xi - 0.115}] [expr {$yg - 0.2}] [expr {$s * $xi + 0.115}] [expr {$yg + 0.1}]
}

# sources and guard ring to vdd, drains to fold
for {set k 1} {$k < $nf} {incr k 2} {
    contact via1 [expr {[strip $k] - 0.13}] [expr {$yv - 0.4}] [expr {[strip $k] + 0.13}] [expr {$yv + 0.4}]
}
foreach x [list [expr {-$xi - 0.57}] [expr {-$xi}] $xi [expr {$xi + 0.57}]] {
    contact via1 [expr {$x - 0.13}] [expr {$yv - 0.4}] [expr {$x + 0.13}] [expr {$yv + 0.4}]
}
for {set k 2} {$k < $nf - 1} {incr k 2} {
    contact via1 [expr {[strip $k] - 0.13}] [expr {$yfold - 0.4}] [expr {[strip $k] + 0.13}] [expr {$yfold + 0.4}]
}

# ---- folding sink: 16 single fingers, source strip on the left, its resistor below
set sw [dict get $sink w]
set sl [dict get $sink l]
set fp [expr {$sl + 0.86}]
set sd [expr {$sl / 2.0 + 0.145}]
set ys [expr {-$iw / 2.0 - $sw / 2.0 - 5.0}]
set yr [expr {$ys - $sw / 2.0 - $sink_res / 2.0 - 4.2}]
set yrb [expr {$yr - $sink_res / 2.0}]      ;# resistors' lower ends
place preamp_sink 0 $ys
proc finger {j} { global fp; expr {($j - 7.5) * $fp} }

# gates to nsink, drains to fold, each source to its resistor
rect metal1 [expr {[finger 0] - $sl / 2.0 + 0.02}] [expr {$ys + $sw / 2.0 + 0.005}] \
    [expr {[finger 15] + $sl / 2.0 - 0.02}] [expr {$ys + $sw / 2.0 + 0.235}]
for {set j 0} {$j < 16} {incr j} {
    set xs [expr {[finger $j] - $sd}]
    set xd [expr {[finger $j] + $sd}]
    contact via1 [expr {$xd - 0.13}] [expr {$ys + 1.1}] [expr {$xd + 0.13}] [expr {$ys + 2.4}]
    place preamp_rns $xs $yr
    rect metal1 [expr {$xs - 0.125}] [expr {$yr + $sink_res / 2.0 + 0.2}] [expr {$xs + 0.125}] [expr {$ys - $sw / 2.0 - 0.1}]
}
rect metal2 [expr {[finger 0] + $sd - 0.245}] [expr {$ys + 1.0}] [expr {[finger 15] + $sd + 0.255}] [expr {$ys + 2.5}]
foreach j {3 7 11} {
    set xd [expr {[finger $j] + $sd}]
    rect metal2 [expr {$xd - 0.5}] [expr {$ys + 2.0}] [expr {$xd + 0.5}] [expr {$yfold + 0.1}]
}

# resistor ends and the sink's guard ring to vss
set xg [expr {[finger 15] + $sd + 0.57}]
rect metal1 [expr {-$xg - 0.115}] [expr {$yrb - 2.05}] [expr {$xg + 0.115}] [expr {$yrb - 1.55}]
foreach x [list [expr {-$xg}] $xg] {
    rect metal1 [expr {$x - 0.115}] [expr {$yrb - 1.8}] [expr {$x + 0.115}] [expr {$ys - $sw / 2.0 - 0.5}]
}

# vdd and fold on metal2 along the input device
set x0 [expr {[finger 15] + $sd + 5.4}]     ;# the row's left edge, clear of the sinks' ring
rect metal2 [expr {-$xi - 5.71}] [expr {$yv - 0.5}] [expr {$x0 - 0.87}] [expr {$yv + 0.5}]
rect metal2 [expr {[strip 2] - 0.13}] [expr {$yfold - 0.5}] [expr {[strip [expr {$nf - 2}]] + 0.13}] [expr {$yfold + 0.5}]

# ---- right of the input device: one row of devices over a channel
# Every ring's lower edge sits on yrow. Each terminal drops on metal2 to its net's metal1 track;
# gates leave their devices sideways on metal1, over the rings, which carry no metal of their own.
set nets {nsink vdd vss x vcg bd fold bt amp fd1 fd2 nf1 nf2 vfold vfsf vbpf por por_n out}
set ysink [expr {$ys + $sw / 2.0 + 0.12}]   ;# the sinks' gate line, level with the nsink track
set k 0
foreach net $nets {
    set track($net) [expr {$ysink - 0.7 * $k}]
    incr k
}
set yrow [expr {$ysink + 1.0}]

# ring below the diffusion, strip offset and ring beyond the outer strips, by kind
array set below {nfet_01v8 0.715 nfet_01v8_lvt 0.715 pfet_01v8_lvt 0.74 nfet_03v3_nvt 0.955}
array set shift {nfet_01v8 0.155 nfet_01v8_lvt 0.155 pfet_01v8_lvt 0.18 nfet_03v3_nvt 0.155}
array set beyond {nfet_01v8 0.655 nfet_01v8_lvt 0.655 pfet_01v8_lvt 0.655 nfet_03v3_nvt 0.815}
array set tapw {nfet_01v8 0.17 nfet_01v8_lvt 0.17 pfet_01v8_lvt 0.17 nfet_03v3_nvt 0.29}

proc drop {net x y} {
    global track reach
    via1 $x $y
    via1 $x $track($net)
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $track($net))}] [expr {$x + 0.13}] [expr {max($y, $track($net))}]
    lappend reach($net) $x
}

# place a device with its ring's left edge at x and its lower edge at y; returns its ring's right edge
proc row_device {name cell x y} {
    global kind size below beyond at of
    set p $size($cell)
    set half [expr {[dict get $p nf] * ([dict get $p l] + 0.29) / 2.0 + $beyond($kind($cell))}]
    set xc [expr {$x + $half}]
    set yc [expr {$y + [dict get $p w] / 2.0 + $below($kind($cell))}]
    place preamp_$cell $xc $yc
    set at($name) [list $xc $yc $half]
    set of($name) $cell
    expr {$xc + $half}
}

# strip k of a placed device to a net; a lift staggers the vias of short channels,
# and a negative one runs the strip down over the ring first
proc strip_to {name k net {lift 0}} {
    global kind size shift at of
    lassign $at($name) xc yc
    set cell $of($name)
    set p $size($cell)
    set x [expr {$xc + ($k - [dict get $p nf] / 2.0) * ([dict get $p l] + 0.29)}]
    set y0 [expr {$yc - [dict get $p w] / 2.0 - $shift($kind($cell))}]
    set y [expr {$y0 + 0.2 + $lift}]
    if {$lift < 0} { rect metal1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] [expr {$y0 + 0.1}] }
    drop $net $x $y
}

# gate contacts of fingers j1 to j2 joined and led out to one side
proc gate_to {name j1 j2 side net} {
    global kind size at of
    lassign $at($name) xc yc half
    set cell $of($name)
    set p $size($cell)
    set pitch [expr {[dict get $p l] + 0.29}]
    set nf [dict get $p nf]
    set y1 [expr {$yc + [dict get $p w] / 2.0 + ($kind($cell) eq "pfet_01v8_lvt" ? 0.025 : 0.005)}]
    set xa [expr {$xc + ($j1 - $nf / 2.0) * $pitch + 0.165}]
    set xb [expr {$xc + ($j2 + 1 - $nf / 2.0) * $pitch - 0.165}]
    if {$side eq "right"} {
        set xg [expr {$xc + $half + 0.45}]
        set xb [expr {$xg + 0.13}]
    } else {
        set xg [expr {$xc - $half - 0.45}]
        set xa [expr {$xg - 0.13}]
    }
    rect metal1 $xa $y1 $xb [expr {$y1 + 0.23}]
    drop $net $xg [expr {$y1 + 0.115}]
}

# the ring's left side to a net
proc ring_to {name net} {
    global kind tapw at of yrow
    lassign $at($name) xc yc half
    set x [expr {$xc - $half + $tapw($kind($of($name))) / 2.0}]
    contact mcon [expr {$x - 0.085}] [expr {$yrow + 0.35}] [expr {$x + 0.085}] [expr {$yrow + 0.95}]
    drop $net $x [expr {$yrow + 0.65}]
}

# ---- NMOS: cascode, regulator tail and gate capacitors, follower sinks and switches, output sink
set x [expr {$x0 + 0.5}]
foreach {name cell} {mnc mnc mbt mbt cb cb mfs1 mfs mfs2 mfs sf1 sf sf2 sf sxn sxn mnf mnf} {
    set x [expr {[row_device $name $cell $x $yrow] + 1.0}]
}
foreach name {mnc mbt cb mfs1 mfs2 sf1 sf2 sxn mnf} { ring_to $name vss }
strip_to mnc 0 fold
strip_to mnc 1 x
strip_to mnc 2 fold
gate_to mnc 0 1 right vcg
strip_to mbt 0 bt
strip_to mbt 1 vss
strip_to mbt 2 bt
gate_to mbt 0 1 right vfsf
foreach k {0 1 2} { strip_to cb $k vss }
gate_to cb 0 1 right vcg
foreach n {1 2} {
    strip_to mfs$n 0 fd$n
    strip_to mfs$n 1 nf$n
    gate_to mfs$n 0 0 right nsink
    strip_to sf$n 0 amp
    strip_to sf$n 1 fd$n 0.4
    gate_to sf$n 0 0 right por_n
}
strip_to sxn 0 x -0.96
strip_to sxn 1 amp
gate_to sxn 0 0 right por
foreach k {0 2 4} { strip_to mnf $k vss }
foreach k {1 3} { strip_to mnf $k out }
gate_to mnf 0 3 right vfsf

# ---- natives, thick oxide, apart from the thin devices
set x [expr {$x + 1.5}]
set x [expr {[row_device mb mb $x $yrow] + 1.0}]
set x [expr {[row_device mf mf $x $yrow] + 1.0}]
ring_to mb vss
ring_to mf vss
strip_to mb 0 bd
strip_to mb 1 bt
strip_to mb 2 vcg
gate_to mb 0 0 left vfold
gate_to mb 1 1 right fold
for {set k 0} {$k <= 16} {incr k} { strip_to mf $k [expr {$k % 2 ? "amp" : "vdd"}] }
gate_to mf 0 15 right x

# ---- PMOS in one n-well: transmission-gate half, regulator mirror, load
set x [expr {$x + 2.5}]
set xw1 [expr {$x - 0.5}]
foreach {name cell} {sxp sxp mbd mbd mpl mpl} {
    set x [expr {[row_device $name $cell $x $yrow] + 1.0}]
}
rect nwell $xw1 [expr {$yrow - 0.18}] [expr {$x - 0.5}] [expr {[lindex $at(mbd) 1] + [dict get $mirror w] / 2.0 + 1.2}]
foreach name {sxp mbd mpl} { ring_to $name vdd }
strip_to sxp 0 x
strip_to sxp 1 amp
gate_to sxp 0 0 right por_n
strip_to mbd 0 bd
strip_to mbd 1 vdd
strip_to mbd 2 vcg
gate_to mbd 0 1 right bd
foreach k {0 2 4 6} { strip_to mpl $k vdd }
foreach k {1 3 5} { strip_to mpl $k x }
gate_to mpl 0 5 right vbpf

# ---- output follower in a p-well of its own, body on its source
set x [expr {$x + 5.0}]
set ybox [expr {$yrow + 0.2}]
set xbox $x
set x [expr {[row_device mo mo [expr {$x + 1.655}] [expr {$ybox + 1.655}]] + 1.655}]
lassign $at(mo) xc yc
contact deep_nwell $xbox $ybox $x [expr {$yc + [dict get $follower w] / 2.0 + 0.715 + 1.655}]
contact mcon [expr {$xbox - 0.115}] [expr {$ybox + 1.0}] [expr {$xbox + 0.055}] [expr {$ybox + 2.0}]
drop vdd [expr {$xbox - 0.03}] [expr {$ybox + 1.5}]
set xm [expr {$xc - [lindex $at(mo) 2] + 0.085}]
contact mcon [expr {$xm - 0.085}] [expr {$ybox + 2.0}] [expr {$xm + 0.085}] [expr {$ybox + 2.6}]
drop out $xm [expr {$ybox + 2.3}]
strip_to mo 0 vdd
strip_to mo 1 out 0.4
gate_to mo 0 0 right amp
set xe [expr {$x + 2.0}]

# ---- channel ends: Cc, the follower sinks' resistors, vss from below
set yres [expr {$track(out) - 2.0 - $sink_res / 2.0 - 1.65}]
set yfb [expr {$yres - $sink_res / 2.0 - 1.35}]
foreach n {1 2} xr [list [expr {$xe + 2.0}] [expr {$xe + 4.0}]] {
    place preamp_rns $xr $yres
    drop nf$n $xr [expr {$yres + $sink_res / 2.0 + 1.65}]
    rect metal1 [expr {$xr - 0.125}] [expr {$yrb - 1.8}] [expr {$xr + 0.125}] $yfb
}
rect metal1 $xg [expr {$yrb - 2.05}] [expr {$xe + 4.5}] [expr {$yrb - 1.55}]
drop vss [expr {$xe + 0.5}] [expr {$yrb - 1.8}]

set xcc [expr {$xe + 6.0 + $cc / 2.0}]
set ycc [expr {$track(fd1)}]
place preamp_cc $xcc $ycc
set xb [expr {$xcc + $cc / 2.0 + 1.5}]
stack13 $xb $track(vss)
rect metal3 $xcc [expr {$track(vss) - 0.25}] [expr {$xb + 0.2}] [expr {$track(vss) + 0.25}]
lappend reach(vss) $xb
rect metal4 [expr {$xe + 1.3}] [expr {$ycc - 0.5}] $xcc [expr {$ycc + 0.5}]
set xt [expr {$xe + 1.5}]
via3 $xt $ycc
rect metal3 [expr {$xt - 0.25}] [expr {$ycc - 0.25}] [expr {$xt + 0.25}] $track(x)
stack13 $xt $track(x)
lappend reach(x) $xt

# ---- joins to the left: fold and nsink over the sinks' ring on metal3, vdd down from the input's line
set xj [expr {$x0 - 3.5}]
via2 [expr {[finger 15] + $sd}] [expr {$ys + 1.75}]
stack13 [finger 15] $ysink
foreach {net y0 xin} [list fold [expr {$ys + 1.75}] [expr {[finger 15] + $sd}] nsink $ysink [finger 15]] {
    stack13 $xj $track($net)
    rect metal3 [expr {$xin - 0.2}] [expr {$y0 - 0.2}] [expr {$xj + 0.2}] [expr {$y0 + 0.2}]
    rect metal3 [expr {$xj - 0.2}] [expr {min($y0, $track($net)) - 0.2}] [expr {$xj + 0.2}] [expr {max($y0, $track($net)) + 0.2}]
    lappend reach($net) $xj
}
via1 [expr {$x0 - 1.0}] $track(vdd)
rect metal2 [expr {$x0 - 1.13}] $track(vdd) [expr {$x0 - 0.87}] $yv
lappend reach(vdd) [expr {$x0 - 1.0}]

# por and por_n over the input device on metal3, from the reset switches
foreach {net xs y} [list por -18.0 [expr {$yg + 3.6}] por_n -22.0 [expr {$yg + 4.4}]] xv [list [expr {$x0 - 2.4}] [expr {$x0 - 1.7}]] {
    stack13 $xs $y
    rect metal3 [expr {$xs - 0.2}] [expr {$y - 0.2}] [expr {$xv + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$xv - 0.2}] [expr {$track($net) - 0.2}] [expr {$xv + 0.2}] [expr {$y + 0.2}]
    stack13 $xv $track($net)
    lappend reach($net) $xv
}
rect metal1 -22.155 [expr {$yg + 3.8}] -21.845 [expr {$yg + 4.6}]

# tracks
foreach net $nets {
    rect metal1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}] [expr {$track($net) - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}] [expr {$track($net) + 0.15}]
}

# ---- feedback: Rf between two dummies in a deep n-well of its own, left of the input device
# unit geometry: strip centres, diffusion, gate line and source line
set ul [dict get $unit l]
set uw [dict get $unit w]
set sc [expr {$ul / 2.0 + 0.145}]
set yb [expr {-$uw / 2.0 - 0.155}]
set yt [expr {$uw / 2.0 - 0.155}]
set ygl [expr {$yt + 0.275}]
set ybl [expr {$yb - 0.385}]
set xrr [expr {-$xi - 5.59}]                ;# Rf's n-tap ring, right side, 4.5 um from the input's n-well
set xf [expr {$xrr - 0.03 - $edge - $ul / 2.0 - 0.29 - $pitch}]
set yf [expr {$yg - 2.0}]
unit_block preamp_unit [expr {$xf - $pitch}] $yf $uw $ul $pitch $edge 0 dud

# drain to in
via1 [expr {$xf - $sc}] [expr {$yf - 0.155}]
rect metal2 [expr {$xf - $sc - 0.13}] [expr {$yf - 0.155}] [expr {$xf - $sc + 0.13}] [expr {$yg + 0.5}]
rect metal2 [expr {$xf - $sc - 0.13}] [expr {$yg + 0.025}] [expr {-$xi + 3.34}] [expr {$yg + 0.5}]
via1 [expr {-$xi + 3.09}] [expr {$yg + 0.2625}]

# n-tap ring to vdd
contact mcon [expr {$xrr - 0.085}] [expr {$yv - 0.4}] [expr {$xrr + 0.085}] [expr {$yv + 0.4}]
via1 $xrr $yv

# fb: source line to Cf's bottom plate and up to the switches
set xb [expr {$xf + $pitch + $ul / 2.0}]
set xw [expr {-$xi - 3.41}]
stack13 $xb [expr {$yf + $ybl}]
set xc [expr {$xf - 0.8}]
set ycf [expr {$yf - 10.0}]
place preamp_cf $xc $ycf
rect metal3 [expr {$xc + $cf / 2.0 + 0.54}] [expr {$ycf - 0.2}] [expr {$xb + 0.2}] [expr {$ycf + 0.2}]
rect metal3 [expr {$xb - 0.2}] [expr {$ycf - 0.2}] [expr {$xb + 0.2}] [expr {$yf + $ybl + 0.2}]
rect metal3 [expr {$xb - 0.2}] [expr {$yf + $ybl - 0.2}] [expr {$xw + 0.2}] [expr {$yf + $ybl + 0.2}]
rect metal3 [expr {$xw - 0.2}] [expr {$yf + $ybl - 0.2}] [expr {$xw + 0.2}] [expr {$yg + 2.35}]
via2 $xw [expr {$yg + 2.15}]
rect metal2 [expr {$xw - 0.25}] [expr {$yg + 1.65}] -18.05 [expr {$yg + 2.65}]

# Cf's top plate to in on metal4
rect metal4 [expr {$xc + 1.0}] $ycf [expr {$xc + 2.0}] [expr {$yg + 0.5}]
via3 [expr {$xc + 1.5}] [expr {$yg + 0.2625}]
via2 [expr {$xc + 1.5}] [expr {$yg + 0.2625}]
rect metal3 [expr {$xc + 1.25}] [expr {$yg + 0.0125}] [expr {$xc + 1.75}] [expr {$yg + 0.5125}]

# reset switches: one side to in on metal1, the other to fb on metal2
place preamp_srp -22.0 [expr {$yg + 2.0}]
place preamp_srn -18.0 [expr {$yg + 2.6}]
rect metal1 -21.795 [expr {$yg + 0.4}] -21.565 [expr {$yg + 1.7}]
rect metal1 -17.895 [expr {$yg + 0.4}] -17.665 [expr {$yg + 2.3}]
via1 -22.32 [expr {$yg + 1.82}]
via1 -18.22 [expr {$yg + 2.445}]
rect metal1 -22.155 [expr {$yg + 2.4}] -21.845 [expr {$yg + 3.8}]
rect metal1 -18.145 [expr {$yg + 3.0}] -17.855 [expr {$yg + 3.8}]

# ---- ports, in the schematic's order
label_port in    metal1 0 [expr {$yg + 0.26}] 1
label_port amp   metal1 [lindex $reach(amp) 0] $track(amp) 2
label_port fb    metal2 -25.0 [expr {$yg + 2.15}] 3
label_port out   metal1 [lindex $reach(out) 0] $track(out) 4
label_port vgrf  metal1 [expr {$xf + 1.0}] [expr {$yf + $ygl}] 5
label_port nsink metal1 0 $ysink 6
label_port vbpf  metal1 [lindex $reach(vbpf) 0] $track(vbpf) 7
label_port vfold metal1 [lindex $reach(vfold) 0] $track(vfold) 8
label_port vfsf  metal1 [lindex $reach(vfsf) 0] $track(vfsf) 9
label_port por   metal1 -18.0 [expr {$yg + 3.6}] 10
label_port por_n metal1 -22.0 [expr {$yg + 3.6}] 11
label_port vdd   metal2 0 $yv 12
label_port vss   metal1 0 [expr {$yrb - 1.8}] 13

select top cell
gds write preamp.gds
quit -noprompt
