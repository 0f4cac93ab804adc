# mastrel replica bias for Rf, drawn with the kit's device procedures; sizes in um

# The replica units and both dummies are one call of the same device as the preamplifier's Rf.
set P 4.0               ;# replica pitch
set N 20                ;# replica units; a dummy at each end
set RF {w 1.26 l 3 nf 1 guard 0 topc 1 botc 0}

source [file join [file dirname [info script]] draw.tcl]

# devices, each in its own cell (drain/source m1 strips, gate contacts on m1)
device rfbias_rf   sky130_fd_pr__nfet_01v8_lvt $RF
device rfbias_mpc  sky130_fd_pr__pfet_01v8_lvt {w 7 l 1 nf 2 guard 1 topc 0 botc 1 viagt 100}
device rfbias_mn   sky130_fd_pr__nfet_01v8     {w 2 l 2 nf 2 guard 1 topc 1 botc 0 viagb 100}
device rfbias_link sky130_fd_pr__res_high_po_0p35 {l 2 guard 1 viagb 100}

load rfbias -silent

# ---- replica row: unit centre at (i P, 0); diffusion -0.785..0.475, strips at x -+1.53..1.76
proc unit {i dummy} {
    global P
    set x [expr {$i * $P}]
    place rfbias_rf $x 0
    rect metal1 [expr {$x - 1.76}] 0.40 [expr {$x - 1.40}] 0.865        ;# drain to gate
    rect metal1 [expr {$x + 1.53}] -1.30 [expr {$x + 1.76}] -0.785      ;# source to copy bus
    if {$dummy} {
        rect metal1 [expr {$x - 1.76}] -1.30 [expr {$x - 1.53}] -0.785  ;# drain and gate to copy too
    } else {
        rect metal1 [expr {$x - 0.30}] 0.80 [expr {$x + 0.30}] 1.30     ;# gate to irep bus
    }
}
proc row {} {
    global N
    unit 0 1
    for {set i 1} {$i <= $N} {incr i} { unit $i 0 }
    unit [expr {$N + 1}] 1
}
row
set xr [expr {($N + 1) * $P}]                                   ;# last dummy's centre, 84
rect metal1 -1.9 -1.75 [expr {$xr + 1.9}] -1.25                 ;# copy bus
contact subconn -1.5 -1.585 [expr {$xr + 1.5}] -1.415           ;# p-well tap under it
contact mcon    -1.5 -1.585 [expr {$xr + 1.5}] -1.415
contact deep_nwell -3.4 -3.2 [expr {$xr + 3.4}] 2.2             ;# dnwell, nwell ring and its n-tap
contact mcon -3.0 2.145 [expr {$xr + 3.0}] 2.315                ;# ring to vdd on metal1

# ---- poly link, PMOS diode, NMOS mirror
set xl [expr {$xr + 6.0}]     ;# link between the ring and the PMOS, whose n-well keeps 4.5 um from the dnwell
set xp [expr {$xr + 10.4}]
set xn 80.0
set yn -6.2
place rfbias_link $xl -0.5
place rfbias_mpc  $xp -0.5
place rfbias_mn   $xn $yn

# irep: replica gates and drains, on to the link's top end
rect metal1 2.1 1.25 [expr {$xl + 0.125}] 1.65

# vdd: ring to the PMOS guard ring; PMOS source up to it
rect metal1 [expr {$xr + 2.5}] 2.115 [expr {$xr + 3.06}] 3.77
rect metal1 [expr {$xr + 2.5}] 3.54 [expr {$xp - 1.8}] 3.77
rect metal1 [expr {$xp - 0.115}] 3.1 [expr {$xp + 0.115}] 3.6

# PMOS drains and gates joined below it (copy)
rect metal1 [expr {$xp - 1.405}] -4.5 [expr {$xp + 1.405}] -4.025
rect metal1 [expr {$xp - 1.405}] -4.1 [expr {$xp - 1.175}] -3.8
rect metal1 [expr {$xp + 1.175}] -4.1 [expr {$xp + 1.405}] -3.8

# NMOS mirror: gates joined, left drain to gates (ibias), source down to the guard ring (vss)
rect metal1 [expr {$xn - 2.125}] [expr {$yn + 1.005}] [expr {$xn + 2.125}] [expr {$yn + 1.235}]
rect metal1 [expr {$xn - 2.405}] [expr {$yn + 0.8}] [expr {$xn - 2.1}] [expr {$yn + 1.235}]
rect metal1 [expr {$xn - 0.115}] [expr {$yn - 1.55}] [expr {$xn + 0.115}] [expr {$yn - 1.155}]

# copy on metal2: replica bus, PMOS diode, NMOS right drain
set yc -4.2625
via1 [expr {$xr + 1.5}] -1.5
via1 $xp $yc
via1 [expr {$xn + 2.29}] [expr {$yn - 0.155}]
rect metal2 [expr {$xr + 1.32}] [expr {$yc - 0.18}] [expr {$xr + 1.68}] -1.37
rect metal2 [expr {$xn + 2.11}] [expr {$yc - 0.18}] [expr {$xp + 0.18}] [expr {$yc + 0.18}]
rect metal2 [expr {$xn + 2.11}] [expr {$yn - 0.335}] [expr {$xn + 2.47}] $yc

# vss: the link's guard ring to the mirror's
rect metal1 [expr {$xl - 0.15}] [expr {$yn - 1.745}] [expr {$xl + 0.15}] -4.03
rect metal1 [expr {$xn + 2.5}] [expr {$yn - 1.745}] [expr {$xl + 0.15}] [expr {$yn - 1.515}]

# ports, in the schematic's order
label_port vgrf metal1  $xl -2.5 1
label_port ibias metal1 $xn [expr {$yn + 1.12}] 2
label_port irep metal1  40.0 1.45 3
label_port vdd metal1   [expr {$xr + 2.78}] 3.0 4
label_port vss metal1   $xn [expr {$yn - 1.63}] 5

select top cell
gds write rfbias.gds
quit -noprompt
