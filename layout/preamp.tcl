# mastrel preamp: charge-sensitive preamplifier, drawn with the kit's device procedures; sizes in um
#
# Rf and its pole-zero copies: the replica bias's unit device, 4.0 um pitch, diffusion 2.0 um
# from the deep n-well's edge (0.97 um from the p-well's n-well edge) on every side, as in rfbias.

set pitch 4.0
set edge 2.0
set unit {w 1.26 l 3 nf 1 guard 0 topc 1 botc 0}
set copies 101              ;# copy A's 100 units and copy B
set per_row 21

# core sizes, from the schematic; w is per finger. The input device keeps a dummy at each end,
# the load and the cascode two fingers, the follower's sink four.
set input    {w 20 l 1 nf 42}
set sink     {w 8 l 4}
set sink_res 26
set cascode  {w 5 l 0.5 nf 2}
set load     {w 8 l 2 nf 2}
set cc       22.2
set cf       6.92
set follower {w 10 l 0.15}
set fsink    {w 8 l 2 nf 4}

source [file join [file dirname [info script]] draw.tcl]

# devices
device preamp_m1   sky130_fd_pr__pfet_01v8_lvt [dict merge $input {botc 0 viagl 100 viagr 100}]
device preamp_sink sky130_fd_pr__nfet_01v8     [dict merge $sink {nf 16 doverlap 0 botc 0 viagl 100 viagr 100}]
device preamp_rns  sky130_fd_pr__res_high_po_0p35 [list l $sink_res guard 0]
device preamp_mnc  sky130_fd_pr__nfet_01v8_lvt [dict merge $cascode {botc 0}]
device preamp_mpl  sky130_fd_pr__pfet_01v8_lvt [dict merge $load {botc 0}]
device preamp_mo   sky130_fd_pr__nfet_01v8_lvt [dict merge $follower {nf 1 botc 0 viagl 100 viagr 100}]
device preamp_mnf  sky130_fd_pr__nfet_01v8     [dict merge $fsink {botc 0 viagl 100 viagr 100}]
device preamp_unit sky130_fd_pr__nfet_01v8_lvt $unit
device preamp_srn  sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 botc 0}
device preamp_srp  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35 nf 1 botc 0}
device preamp_cc   sky130_fd_pr__cap_mim_m3_1 [list w $cc l $cc]
device preamp_cf   sky130_fd_pr__cap_mim_m3_1 [list w $cf l $cf]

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

# ---- cascode, load and compensation, right of the input device, the load in its n-well
set lw [dict get $load w]
set pl [expr {[dict get $load l] + 0.29}]
set cw [dict get $cascode w]
set pc [expr {[dict get $cascode l] + 0.29}]
set xcas [expr {$xi + 0.835 + $pl + 0.785}]
set yl [expr {$yv - $lw / 2.0 + 1.0}]
set yc [expr {$yfold + $cw / 2.0 - 1.4}]
set xcc [expr {$xcas + 4.93 + $cc / 2.0}]
place preamp_mpl $xcas $yl
place preamp_mnc $xcas $yc
place preamp_cc $xcc 0

# load: gates to vbpf, sources to vdd
rect metal1 [expr {$xcas - $pl + 0.165}] [expr {$yl + $lw / 2.0 + 0.025}] [expr {$xcas + $pl - 0.165}] [expr {$yl + $lw / 2.0 + 0.255}]
foreach x [list [expr {$xcas - $pl}] [expr {$xcas + $pl}]] {
    contact via1 [expr {$x - 0.13}] [expr {$yv - 0.4}] [expr {$x + 0.13}] [expr {$yv + 0.4}]
}

# cascode: gates to vcn, sources to fold
rect metal1 [expr {$xcas - $pc + 0.165}] [expr {$yc + $cw / 2.0 + 0.005}] [expr {$xcas + $pc - 0.165}] [expr {$yc + $cw / 2.0 + 0.235}]
foreach x [list [expr {$xcas - $pc}] [expr {$xcas + $pc}]] {
    contact via1 [expr {$x - 0.13}] [expr {$yfold - 0.4}] [expr {$x + 0.13}] [expr {$yfold + 0.4}]
}

# vdd and fold on metal2
rect metal2 [expr {-$xi - 5.71}] [expr {$yv - 0.5}] [expr {$xcas + 11.8}] [expr {$yv + 0.5}]
rect metal2 [expr {[strip 2] - 0.13}] [expr {$yfold - 0.5}] [expr {$xcas + $pc + 0.21}] [expr {$yfold + 0.5}]

# amp on metal3: cascode and load drains, compensation top plate, follower gate
set yo_gate [expr {-$cc / 2.0 - 1.7}]
stack13 $xcas [expr {$yc + $cw / 2.0 - 1.25}]
stack13 $xcas [expr {$yl - $lw / 2.0 + 1.0}]
rect metal3 [expr {$xcas - 0.2}] [expr {$yo_gate - 0.2}] [expr {$xcas + 0.2}] [expr {$yl - $lw / 2.0 + 1.2}]
via3 $xcas -3.0
rect metal4 [expr {$xcas - 0.2}] -3.3 [expr {$xcas + 5.0}] -2.7

# ---- source follower in its own p-well, and its sink
set ow [dict get $follower w]
set xo [expr {$xcas + 14.0}]
set yo [expr {$yo_gate - 7.2}]
place preamp_mo $xo $yo
contact deep_nwell [expr {$xo - 2.53}] [expr {$yo - $ow / 2.0 - 2.37}] [expr {$xo + 2.53}] [expr {$yo + $ow / 2.0 + 2.37}]
contact mcon [expr {$xo - 2.645}] [expr {$yo - $ow / 2.0 + 1.0}] [expr {$xo - 2.475}] [expr {$yo + $ow / 2.0 - 1.0}]

# gate up to amp
rect metal1 [expr {$xo - 0.15}] [expr {$yo + $ow / 2.0}] [expr {$xo + 0.15}] [expr {$yo_gate + 0.2}]
stack13 $xo $yo_gate
rect metal3 [expr {$xcas - 0.2}] [expr {$yo_gate - 0.2}] [expr {$xo + 0.2}] [expr {$yo_gate + 0.2}]

# body to source
rect metal1 [expr {$xo + 0.105}] [expr {$yo - $ow / 2.0 + 0.1}] [expr {$xo + 0.905}] [expr {$yo - $ow / 2.0 + 0.6}]

# drain and the n-well ring to vdd
rect metal2 [expr {$xo - 2.8}] [expr {$yo + 2.8}] [expr {$xo - 2.2}] [expr {$yv + 0.5}]
via1 [expr {$xo - 2.56}] [expr {$yo + 3.0}]
via1 [expr {$xo - 0.22}] [expr {$yo + 3.0}]
rect metal2 [expr {$xo - 2.8}] [expr {$yo + 2.85}] [expr {$xo - 0.05}] [expr {$yo + 3.15}]

set nw [dict get $fsink w]
set pn [expr {[dict get $fsink l] + 0.29}]
set xn [expr {$xo + 9.5}]
set xv [expr {$xn + 6.9}]                   ;# vss riser's right edge
place preamp_mnf $xn $yo

# sink: gates to vfsf, sources and guard ring to vss, drains to out
rect metal1 [expr {$xn - 2 * $pn + 0.165}] [expr {$yo + $nw / 2.0 + 0.005}] [expr {$xn + 2 * $pn - 0.165}] [expr {$yo + $nw / 2.0 + 0.235}]
foreach dx [list [expr {-2 * $pn - 0.57}] [expr {-2 * $pn}] 0 [expr {2 * $pn}] [expr {2 * $pn + 0.57}]] {
    via1 [expr {$xn + $dx}] [expr {$yo + 2.5}]
}
foreach dx [list [expr {-$pn}] $pn] {
    via1 [expr {$xn + $dx}] [expr {$yo - 3.0}]
}
via1 [expr {$xo + 0.22}] [expr {$yo - 3.0}]
rect metal2 [expr {$xo + 0.05}] [expr {$yo - 3.18}] [expr {$xn + $pn + 0.18}] [expr {$yo - 2.82}]
rect metal2 [expr {$xn - 2 * $pn - 0.75}] [expr {$yo + 2.32}] $xv [expr {$yo + 2.68}]

# compensation bottom plate and the follower's sink to the resistors' vss
rect metal3 [expr {$xn - 0.2}] [expr {$yo + 2.2}] [expr {$xn + 0.2}] [expr {-$cc / 2.0 + 0.1}]
via2 $xn [expr {$yo + 2.5}]
rect metal2 [expr {$xv - 0.8}] [expr {$yrb - 2.15}] $xv [expr {$yo + 2.68}]
rect metal2 [expr {$xg - 0.2}] [expr {$yrb - 2.15}] $xv [expr {$yrb - 1.45}]
via1 $xg [expr {$yrb - 1.8}]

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

# gate: vgrf on metal3, up to the copies
stack13 $xf [expr {$yf + $ygl}]

# n-tap ring to vdd
contact mcon [expr {$xrr - 0.085}] [expr {$yv - 0.4}] [expr {$xrr + 0.085}] [expr {$yv + 0.4}]
via1 $xrr $yv

# fb: source line to Cf's bottom plate and up to the switches
set xb [expr {$xf + $pitch + $ul / 2.0}]
set xw [expr {-$xi - 3.41}]
stack13 $xb [expr {$yf + $ybl}]
set xc $xf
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

# ---- pole-zero copies: rows of units between two dummies, in one deep n-well
# Copy B sits in the middle of the top row, the spare slots at the end of the bottom row.
set nrows [expr {($copies + $per_row - 1) / $per_row}]
set spare [expr {$nrows * $per_row - $copies}]
set nslot [expr {$per_row + 2}]
set rowpitch [expr {$uw + 2 * ($edge - 1.03) + 0.9}]
set xa [expr {$xf - $pitch}]
set ya [expr {$yg + 7.785 + $edge - $yb}]   ;# deep n-well 4.5 um above the switches' n-well
set rows [list "d[string repeat u [expr {$per_row - $spare}]][string repeat d [expr {$spare + 1}]]"]
for {set r 1} {$r < $nrows} {incr r} { lappend rows "d[string repeat u $per_row]d" }
unit_block preamp_unit $xa $ya $uw $ul $pitch $edge $rowpitch $rows
set xz [expr {$xa + ($nslot - 1) * $pitch}] ;# right dummies' centre
set ib [expr {1 + $per_row / 2}]            ;# copy B's slot
set xpzb [expr {$xa + $ib * $pitch}]
set ytop [expr {$ya + ($nrows - 1) * $rowpitch}]

set r 0
foreach row $rows {
    set y [expr {$ya + $r * $rowpitch}]
    for {set i 0} {$i < $nslot} {incr i} {
        set x [expr {$xa + $i * $pitch}]
        if {[string index $row $i] ne "u" || ($r == $nrows - 1 && $i == $ib)} continue
        via1 [expr {$x - $sc}] [expr {$y - 0.155}]
        rect metal2 [expr {$x - $sc - 0.13}] [expr {$y + $yb - 0.935}] [expr {$x - $sc + 0.13}] [expr {$y - 0.155}]
    }
    # pz line, vgrf and amp trunks
    rect metal2 [expr {$xf - $sc - 0.13}] [expr {$y + $yb - 0.935}] [expr {$xz + 0.13}] [expr {$y + $yb - 0.635}]
    stack13 $xf [expr {$y + $ygl}]
    stack13 [expr {$xz + $ul / 2.0}] [expr {$y + $ybl}]
    incr r
}
rect metal2 [expr {$xz - 0.13}] [expr {$ya + $yb - 0.935}] [expr {$xz + 0.13}] [expr {$ytop + $yb - 0.635}]
rect metal3 [expr {$xf - 0.2}] [expr {$yf + $ygl}] [expr {$xf + 0.2}] [expr {$ytop + $ygl}]
rect metal3 [expr {$xz + $ul / 2.0 - 0.2}] [expr {$ya + $ybl}] [expr {$xz + $ul / 2.0 + 0.2}] [expr {$ytop + $ybl}]

# copy B's drain up out of the block
set yzb [expr {$ytop + $yt + $edge + 1.3}]
via1 [expr {$xpzb - $sc}] [expr {$ytop - 0.155}]
rect metal2 [expr {$xpzb - $sc - 0.13}] [expr {$ytop - 0.155}] [expr {$xpzb - $sc + 0.13}] $yzb

# amp up from the cascode to the trunk
rect metal3 [expr {$xcas - 0.2}] 1.0 [expr {$xcas + 0.2}] [expr {$ya + $ybl + 0.2}]
rect metal3 [expr {$xcas - 0.2}] [expr {$ya + $ybl - 0.2}] [expr {$xz + $ul / 2.0 + 0.2}] [expr {$ya + $ybl + 0.2}]

# n-tap ring to vdd, down to the input device's vdd line
set xd [expr {-$xi - 3.91}]
set yd [expr {$ya + $yb - $edge - 0.03}]
contact mcon [expr {$xd - 0.3}] [expr {$yd - 0.085}] [expr {$xd + 0.3}] [expr {$yd + 0.085}]
rect metal1 [expr {$xd - 0.115}] $yv [expr {$xd + 0.115}] $yd
via1 $xd $yv

# ---- ports, in the schematic's order
label_port in    metal1 0 [expr {$yg + 0.26}] 1
label_port amp   metal3 $xcas [expr {$yo_gate + 2.8}] 2
label_port fb    metal2 -25.0 [expr {$yg + 2.15}] 3
label_port out   metal2 [expr {$xo + 5.0}] [expr {$yo - 3.0}] 4
label_port pz    metal2 $xz [expr {$ya + $rowpitch / 2.0}] 5
label_port pzb   metal2 [expr {$xpzb - $sc}] [expr {$yzb - 0.2}] 6
label_port vgrf  metal1 [expr {$xf + 1.0}] [expr {$yf + $ygl}] 7
label_port nsink metal1 0 [expr {$ys + $sw / 2.0 + 0.12}] 8
label_port vbpf  metal1 $xcas [expr {$yl + $lw / 2.0 + 0.14}] 9
label_port vcn   metal1 $xcas [expr {$yc + $cw / 2.0 + 0.12}] 10
label_port vfsf  metal1 $xn [expr {$yo + $nw / 2.0 + 0.12}] 11
label_port por   metal1 -18.0 [expr {$yg + 3.6}] 12
label_port por_n metal1 -22.0 [expr {$yg + 3.6}] 13
label_port vdd   metal2 0 $yv 14
label_port vss   metal1 0 [expr {$yrb - 1.8}] 15

select top cell
gds write preamp.gds
quit -noprompt
