# mastrel replica bias for Rf, drawn with the kit's device procedures; sizes in um
#
# Replica units: the preamplifier's Rf device, 4.0 um pitch, diffusion 2.0 um from the deep
# n-well's edge (0.97 um from the p-well's n-well edge) on every side; the preamplifier draws
# Rf's row with the same two numbers.

set pitch 4.0
set edge 2.0
set unit {w 1.26 l 3 nf 1 guard 0 topc 1 botc 0}
set units 10
set copy {w 7 l 1}          ;# input-node copy, one finger
set load {w 8 l 2}          ;# buffer mirror, one finger each side

source [file join [file dirname [info script]] draw.tcl]

# devices, each in its own cell
device rfbias_unit   sky130_fd_pr__nfet_01v8_lvt $unit
device rfbias_mirror sky130_fd_pr__nfet_01v8     {w 2 l 2 nf 2 guard 1 topc 1 botc 0 viagb 100}
device rfbias_tail   sky130_fd_pr__nfet_01v8     {w 2 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100}
device rfbias_pair   sky130_fd_pr__nfet_01v8_lvt {w 4 l 2 nf 2 guard 1 topc 1 botc 0 viagb 100}
device rfbias_load   sky130_fd_pr__pfet_01v8_lvt [dict merge $load {nf 2 guard 1 topc 0 botc 1 viagt 100}]
device rfbias_copy   sky130_fd_pr__pfet_01v8_lvt [dict merge $copy {nf 1 guard 1 topc 0 botc 1 viagt 100}]

load rfbias -silent

# unit geometry: strip edges, diffusion, gate line and source line
set ul [dict get $unit l]
set uw [dict get $unit w]
set s1 [expr {$ul / 2.0 + 0.03}]
set s2 [expr {$ul / 2.0 + 0.26}]
set yb [expr {-$uw / 2.0 - 0.155}]
set yt [expr {$uw / 2.0 - 0.155}]
set ygl [expr {$yt + 0.275}]
set ybl [expr {$yb - 0.385}]
set ytr [expr {$yt + $edge + 0.03}]         ;# n-tap ring's top side

# ---- replica row: gates on irep, sources on copy
set row "d[string repeat u $units]d"
unit_block rfbias_unit 0 0 $uw $ul $pitch $edge 0 [list $row]
set xe [expr {($units + 1) * $pitch}]       ;# right dummy's centre
set xr [expr {$xe + $ul / 2.0 + 0.29 + $edge}]   ;# deep n-well's right edge
for {set i 1} {$i <= $units} {incr i} {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - $s2}] [expr {$yt - 0.105}] [expr {$x - $s1}] [expr {$yt + 0.295}]   ;# drain to gate
}

# ---- NMOS under the row: ibias mirror, buffer tail and input pair, ring tops level
set xm [expr {$xe - 15.5}]
set xt [expr {$xe - 8.0}]
set xp [expr {$xe - 1.0}]
set yn [expr {$yb - $edge - 2.585}]
set yp [expr {$yn - 1.0}]
place rfbias_mirror $xm $yn
place rfbias_tail   $xt $yn
place rfbias_pair   $xp $yp

# ibias: mirror's left drain and both gates, on to the tail's gate
rect metal1 [expr {$xm - 2.125}] [expr {$yn + 1.005}] [expr {$xt + 1.98}] [expr {$yn + 1.235}]
rect metal1 [expr {$xm - 2.405}] [expr {$yn + 0.8}] [expr {$xm - 2.1}] [expr {$yn + 1.235}]

# vss: mirror and tail sources down to their rings, rings joined
rect metal1 [expr {$xm - 0.115}] [expr {$yn - 1.6}] [expr {$xm + 0.115}] [expr {$yn - 1.1}]
rect metal1 [expr {$xt - 2.26}] [expr {$yn - 1.6}] [expr {$xt - 2.03}] [expr {$yn - 1.1}]
rect metal1 [expr {$xm + 2.7}] [expr {$yn - 1.745}] [expr {$xt - 2.55}] [expr {$yn - 1.515}]
rect metal1 [expr {$xt + 2.5}] [expr {$yp - 2.745}] [expr {$xt + 2.8}] [expr {$yn - 1.515}]
rect metal1 [expr {$xt + 2.5}] [expr {$yp - 2.745}] [expr {$xp - 2.7}] [expr {$yp - 2.515}]

# copy: mirror's right drain up to the replica's source line
via1 [expr {$xm + 2.29}] [expr {$yn - 0.4}]
via1 [expr {$xm + 2.29}] $ybl
rect metal2 [expr {$xm + 2.16}] [expr {$yn - 0.4}] [expr {$xm + 2.42}] $ybl

# tail: tail drain to the pair's middle strip
via1 [expr {$xt + 2.145}] [expr {$yn - 0.5}]
via1 $xp [expr {$yn - 0.5}]
rect metal2 [expr {$xt + 2.145}] [expr {$yn - 0.63}] $xp [expr {$yn - 0.37}]

# irep: replica gate line down to the pair's left gate
set xi [expr {$units * $pitch + $ul / 2.0}]
via1 $xi $ygl
via1 [expr {$xp - 1.5}] [expr {$yp + 2.12}]
rect metal2 [expr {$xi - 0.13}] [expr {$yp + 1.99}] [expr {$xi + 0.13}] $ygl
rect metal2 [expr {$xi - 0.13}] [expr {$yp + 1.99}] [expr {$xp - 1.37}] [expr {$yp + 2.25}]

# vgrf: the pair's right gate to its right drain
rect metal1 [expr {$xp + 2.0}] [expr {$yp + 1.8}] [expr {$xp + 2.405}] [expr {$yp + 2.235}]

# ---- PMOS right of the row, their n-wells 4.5 um clear of the deep n-well
set cw [dict get $copy w]
set cs [expr {[dict get $copy l] / 2.0 + 0.145}]
set xc [expr {$xr + 5.03 + $cs + 0.835}]
set yc [expr {$ybl + $cw / 2.0 + 0.14}]
set xl [expr {$xc + 1.7}]
set lw [dict get $load w]
set yl [expr {$yp + 1.5 - $lw / 2.0}]     ;# drains reach the pair's vgrf strap
place rfbias_copy $xc $yc
place rfbias_load $xl $yl

# copy diode: the replica's source line runs on to its gate and drain
rect metal1 [expr {$xe + $ul / 2.0}] [expr {$ybl - 0.15}] [expr {$xc - 0.2}] [expr {$ybl + 0.15}]
rect metal1 [expr {$xc - $cs - 0.115}] [expr {$yc - $cw / 2.0 - 0.255}] [expr {$xc - 0.3}] [expr {$yc - $cw / 2.0 + 0.2}]

# load: gates joined, left drain to them (bd), middle strip to the ring
rect metal1 [expr {$xl - 2.125}] [expr {$yl - $lw / 2.0 - 0.255}] [expr {$xl + 2.125}] [expr {$yl - $lw / 2.0 - 0.025}]
rect metal1 [expr {$xl - 2.405}] [expr {$yl - $lw / 2.0 - 0.255}] [expr {$xl - 2.1}] [expr {$yl - $lw / 2.0 + 0.2}]
rect metal1 [expr {$xl - 0.115}] [expr {$yl + $lw / 2.0 + 0.1}] [expr {$xl + 0.115}] [expr {$yl + $lw / 2.0 + 0.6}]

# bd: the pair's left drain to the load's gates
via1 [expr {$xp - 2.29}] [expr {$yp - 1.5}]
via1 [expr {$xl - 1.5}] [expr {$yl - $lw / 2.0 - 0.14}]
rect metal2 [expr {$xp - 2.42}] [expr {$yp - 1.63}] [expr {$xl - 1.37}] [expr {$yp - 1.37}]
rect metal2 [expr {$xl - 1.63}] [expr {$yp - 1.63}] [expr {$xl - 1.37}] [expr {$yl - $lw / 2.0 - 0.14}]

# vgrf: the pair's right drain to the load's right drain
via1 [expr {$xp + 2.29}] [expr {$yp + 0.8}]
via1 [expr {$xl + 2.29}] [expr {$yp + 0.8}]
rect metal2 [expr {$xp + 2.29}] [expr {$yp + 0.67}] [expr {$xl + 2.29}] [expr {$yp + 0.93}]

# vdd: deep n-well ring, copy source and both PMOS rings
rect metal1 [expr {$xc + $cs - 0.115}] [expr {$yc + $cw / 2.0 + 0.1}] [expr {$xc + $cs + 0.115}] [expr {$yc + $cw / 2.0 + 0.6}]
set yvdd [expr {max($ytr, $yc + $cw / 2.0 + 0.655)}]    ;# clear of the copy's strips
rect metal1 [expr {$xr - 0.8}] [expr {$ytr - 0.115}] [expr {$xr - 0.5}] [expr {$yvdd + 0.115}]
rect metal1 [expr {$xr - 0.8}] [expr {$yvdd - 0.115}] [expr {$xl + 1.8}] [expr {$yvdd + 0.115}]
rect metal1 [expr {$xc - 0.15}] [expr {$yc + $cw / 2.0 + 0.6}] [expr {$xc + 0.15}] $yvdd
rect metal1 [expr {$xl + 1.5}] [expr {$yl + $lw / 2.0 + 0.6}] [expr {$xl + 1.8}] $yvdd

# ---- ports, in the schematic's order
label_port vgrf metal2  [expr {$xe + 8.0}] [expr {$yp + 0.8}] 1
label_port ibias metal1 [expr {$xm + 3.5}] [expr {$yn + 1.12}] 2
label_port irep metal1  [expr {$xe / 2.0}] $ygl 3
label_port vdd metal1   [expr {$xe / 2.0}] $ytr 4
label_port vss metal1   $xm [expr {$yn - 1.63}] 5

select top cell
gds write rfbias.gds
quit -noprompt
