# mastrel pbias: preamplifier bias and its noise filters; sizes in um

source [file join [file dirname [info script]] draw.tcl]

# metal2 riser from a terminal at (x, y1) to the metal1 track at y2
proc riser {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# reference row sizes, from the schematic; w is per finger, the PMOS have four fingers
set mnb {w 12 l 4}
set mnm {w 3 l 4}
set mnd {w 8 l 2}
set mpb {w 20 l 8}
set mpv {w 20 l 8}
set mpc {w 20 l 8}
set res 36                  ;# rnb; rnm is four in series
set rfd 35                  ;# eight in series

# devices
device pbias_cn   sky130_fd_pr__nfet_01v8     {w 20 l 20 nf 2 botc 0 viagb 100}
device pbias_cnt  sky130_fd_pr__nfet_01v8     {w 20 l 20 nf 2 botc 0 viagb 100 viagt 100}
device pbias_cp   sky130_fd_pr__pfet_01v8_lvt {w 20 l 20 nf 2 botc 0 viagb 100}
device pbias_pf   sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 20 nf 2 botc 0 viagb 100}
device pbias_mnb  sky130_fd_pr__nfet_01v8     [dict merge $mnb {nf 1 botc 0 viagb 100}]
device pbias_mnm  sky130_fd_pr__nfet_01v8     [dict merge $mnm {nf 1 botc 0 viagb 100}]
device pbias_mnd  sky130_fd_pr__nfet_01v8     [dict merge $mnd {nf 1 botc 0 viagb 100}]
device pbias_mpb  sky130_fd_pr__pfet_01v8_lvt [dict merge $mpb {nf 4 botc 0 viagb 100}]
device pbias_mpv  sky130_fd_pr__pfet_01v8_lvt [dict merge $mpv {nf 4 botc 0 viagb 100}]
device pbias_mpc  sky130_fd_pr__pfet_01v8_lvt [dict merge $mpc {nf 4 botc 0 viagb 100}]
device pbias_tn   sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
device pbias_tp   sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
device pbias_res  sky130_fd_pr__res_high_po_0p35 [list l $res guard 0]
device pbias_rfd  sky130_fd_pr__res_high_po_0p35 [list l $rfd guard 0]

load pbias -silent

# ---- gate capacitors
# Neighbours share their guard rings: 41.72 apart across, 21.26 down. The two PMOS ones sit apart in their own n-well.
proc ncap {cell x y} {
    place $cell $x $y
    foreach dx {-20.29 0 20.29} {
        rect metal1 [expr {$x + $dx - 0.115}] [expr {$y - 10.515}] [expr {$x + $dx + 0.115}] [expr {$y - 10.155}]
    }
    rect metal1 [expr {$x - 0.165}] [expr {$y + 10.005}] [expr {$x + 0.165}] [expr {$y + 10.235}]
}
foreach x {0 41.72 83.44} {
    ncap pbias_cnt $x 0
    ncap pbias_cn $x -21.26
}
ncap pbias_cn 0 -42.52
foreach x {42.67 84.39} {
    place pbias_cp $x -43.5
    foreach dx {-20.29 0 20.29} {
        rect metal1 [expr {$x + $dx - 0.115}] -54.04 [expr {$x + $dx + 0.115}] -53.68
    }
    rect metal1 [expr {$x - 0.165}] -33.475 [expr {$x + 0.165}] -33.245
}

# gate bars: nsink and vfsf left and right, vfold and vbpf in the bottom row
rect metal1 -22.68 10.005 103.565 10.235
rect metal1 -22.68 -11.255 20.125 -11.025
rect metal1 21.595 -11.255 107.18 -11.025
rect metal1 -23.68 -32.515 20.125 -32.285
rect metal1 22.545 -33.475 108.18 -33.245

# shared rings: metal1 whole along each row, vss out at the top left, vdd at the bottom right
foreach y {10.515 -10.745 -32.005} {
    rect metal1 -20.835 $y 104.275 [expr {$y + 0.23}]
}
rect metal1 -25.68 10.515 -20.8 10.745
rect metal1 21.835 -54.27 109.18 -54.04

# ---- pass devices, two in series in each cell, their middle strip left open
# left stack: nsink|nsf, ibias|nsf, vfold|vfd; right stack: vfs|vfsf, vbp|vbpf
proc pass {x y} {
    place pbias_pf $x $y
    rect metal1 [expr {$x - 0.165}] [expr {$y + 0.235}] [expr {$x + 0.165}] [expr {$y + 0.465}]
    via1 [expr {$x - 10}] [expr {$y + 0.35}]
}
foreach y {12.5 14.23 15.96} { pass 0 $y }
foreach y {12.5 14.23} { pass 83.44 $y }

# gates to the top capacitor ring (vss)
foreach x {-10 73.44} top {16.31 14.58} {
    via1 $x 10.63
    rect metal2 [expr {$x - 0.13}] 10.63 [expr {$x + 0.13}] $top
}

# outer strips
rect metal1 -22.68 12.11 -20.175 12.53
rect metal1 -24.68 13.84 -20.175 14.26
rect metal1 -23.68 15.57 -20.175 15.99
rect metal1 20.175 12.11 21.3 12.53
rect metal1 20.175 13.84 21.3 14.26
rect metal1 21.0 12.11 21.3 14.26
rect metal1 20.175 15.57 45.18 15.99
rect metal1 59.82 12.11 63.265 12.53
rect metal1 57.82 13.84 63.265 14.26
rect metal1 103.615 12.11 107.18 12.53
rect metal1 103.615 13.84 108.18 14.26

# n-well rings of both stacks to vdd
rect metal1 20.8 11.52 62.7 11.75
rect metal1 104.2 11.52 109.18 11.75

# ---- degeneration resistors beside the capacitors: rnb, then rnm as four in series
set yres -27.05
set yrt [expr {$yres + $res / 2.0 + 1.65}]     ;# upper ends
set yrb [expr {$yres - $res / 2.0 - 1.35}]     ;# lower ends
foreach x {-28 -30 -32 -34 -36} { place pbias_res $x $yres }
rect metal1 -30.125 [expr {$yrt - 0.2}] -25.3 [expr {$yrt + 0.2}]
rect metal1 -32.125 [expr {$yrb - 0.2}] -29.875 [expr {$yrb + 0.2}]
rect metal1 -34.125 [expr {$yrt - 0.2}] -31.875 [expr {$yrt + 0.2}]
rect metal1 -36.125 [expr {$yrb - 0.2}] -33.875 [expr {$yrb + 0.2}]

# ---- folding-node reference rfd, left of them, both ends at the top
set xfd {-39 -41 -43 -45 -47 -49 -51 -53}
set yrt2 [expr {$yres + $rfd / 2.0 + 1.65}]
set yrb2 [expr {$yres - $rfd / 2.0 - 1.35}]
foreach x $xfd { place pbias_rfd $x $yres }
foreach {a b} {0 1 2 3 4 5 6 7} {
    set x1 [lindex $xfd $a]
    set x2 [lindex $xfd $b]
    rect metal1 [expr {$x2 - 0.125}] [expr {$yrb2 - 0.2}] [expr {$x1 + 0.125}] [expr {$yrb2 + 0.2}]
}
foreach {a b} {1 2 3 4 5 6} {
    set x1 [lindex $xfd $a]
    set x2 [lindex $xfd $b]
    rect metal1 [expr {$x2 - 0.125}] [expr {$yrt2 - 0.2}] [expr {$x1 + 0.125}] [expr {$yrt2 + 0.2}]
}

# ---- references and start-up bypass on one row, rings on a common line at yring
# A kit guard ring reaches 0.655 beyond half the fingers' span. Neighbouring rings keep 0.85
# apart on NMOS, 0.96 on PMOS and 1.805 across the n-well's edge.
set yring 27.0
proc ring {p nf} { expr {$nf * ([dict get $p l] + 0.29) / 2.0 + 0.655} }
proc half {p} { expr {([dict get $p l] + 0.29) / 2.0} }
proc strip {name p nf k} { global at; expr {$at($name) + ($k - $nf / 2.0) * ([dict get $p l] + 0.29)} }
proc ny {p} { global yring; expr {$yring + [dict get $p w] / 2.0 + 0.745} }
proc py {p} { global yring; expr {$yring + [dict get $p w] / 2.0 + 0.77} }
set bypass {w 0.42 l 0.5}

set x -6.575
set prev {}
foreach {name p nf gap} [list mnb $mnb 1 0.85 mnm $mnm 1 0.85 mnd $mnd 1 0.85 \
        tn1 $bypass 1 0.85 tn2 $bypass 1 0.85 tn3 $bypass 1 0.85 tn4 $bypass 1 1.805 \
        tp1 $bypass 1 0.96 tp2 $bypass 1 0.96 tp3 $bypass 1 0.96 tp4 $bypass 1 0.96 \
        mpb $mpb 4 0.96 mpv $mpv 4 0.96 mpc $mpc 4 0] {
    if {$prev ne ""} { set x [expr {$x + $prev + [ring $p $nf]}] }
    set at($name) $x
    set prev [expr {[ring $p $nf] + $gap}]
}
foreach name {mnb mnm mnd} { place pbias_$name $at($name) [ny [set $name]] }
foreach name {mpb mpv mpc} { place pbias_$name $at($name) [py [set $name]] }
set bypass_n [list $at(tn1) $at(tn2) $at(tn3) $at(tn4)]
set bypass_p [list $at(tp1) $at(tp2) $at(tp3) $at(tp4)]
foreach x $bypass_n { place pbias_tn $x [ny $bypass] }
foreach x $bypass_p { place pbias_tp $x [py $bypass] }
set xvdd [expr {$at(mpc) + [ring $mpc 4] + 1.63}]

rect metal1 [expr {$at(mnb) - [ring $mnb 1] + 0.11}] $yring [expr {$at(tn4) + [ring $bypass 1] - 0.11}] [expr {$yring + 0.23}]
rect metal1 [expr {$at(tp1) - [ring $bypass 1] + 0.11}] $yring [expr {$xvdd + 0.2}] [expr {$yring + 0.23}]

# one n-well over the PMOS row
set xw2 [expr {$at(mpc) + [ring $mpc 4] + 0.18}]
rect nwell [expr {$at(tp1) - [ring $bypass 1] - 0.18}] [expr {$yring - 0.15}] $xw2 [expr {[py $bypass] + 0.21 + 0.92}]
rect nwell [expr {$at(mpb) - [ring $mpb 4] - 0.18}] [expr {$yring - 0.15}] $xw2 [expr {[py $mpb] + [dict get $mpb w] / 2.0 + 0.92}]

# diodes: mnb and mnd drain to gate
foreach {name p} [list mnb $mnb mnd $mnd] {
    set top [expr {[ny $p] + [dict get $p w] / 2.0}]
    set xs [expr {$at($name) - [half $p]}]
    rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.155}] [expr {$xs + 0.115}] [expr {$top + 0.235}]
    rect metal1 [expr {$xs - 0.115}] [expr {$top + 0.005}] [expr {$at($name) - [dict get $p l] / 2.0 + 0.02}] [expr {$top + 0.235}]
}

# PMOS: gates joined, mpb's drains up to them
foreach {name p} [list mpb $mpb mpv $mpv mpc $mpc] {
    set top [expr {[py $p] + [dict get $p w] / 2.0}]
    rect metal1 [expr {[strip $name $p 4 0] + 0.165}] [expr {$top + 0.025}] [expr {[strip $name $p 4 4] - 0.165}] [expr {$top + 0.255}]
}
set top [expr {[py $mpb] + [dict get $mpb w] / 2.0}]
foreach k {1 3} {
    set xs [strip mpb $mpb 4 $k]
    rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.18}] [expr {$xs + 0.115}] [expr {$top + 0.1}]
}

# sources on their rings
set xs [expr {$at(mnd) + [half $mnd]}]
rect metal1 [expr {$xs - 0.115}] [expr {$yring + 0.23}] [expr {$xs + 0.115}] [expr {$yring + 0.59}]
foreach {name p} [list mpb $mpb mpv $mpv mpc $mpc] {
    foreach k {0 2 4} {
        set xs [strip $name $p 4 $k]
        rect metal1 [expr {$xs - 0.115}] [expr {$yring + 0.23}] [expr {$xs + 0.115}] [expr {$yring + 0.59}]
    }
}

# por and por_n along the bypass gates
set yn [expr {[ny $bypass] + 0.21}]
set yp [expr {[py $bypass] + 0.21}]
rect metal1 [expr {$at(tn1) - 0.23}] [expr {$yn + 0.005}] [expr {$at(tn4) + 0.23}] [expr {$yn + 0.235}]
rect metal1 [expr {$at(tp1) - 0.23}] [expr {$yp + 0.025}] [expr {$at(tp4) + 0.23}] [expr {$yp + 0.255}]

# ---- channel: one metal1 track a net, metal2 risers from trunks and terminals
set nets {vss ibias vfold nsink nsb nsm vbp vfs vfd vbpf vfsf vdd}
set k 0
foreach net $nets {
    set track($net) [expr {18.0 + 0.7 * $k}]
    incr k
}

# trunks from the filters, capacitors and resistors
set risers [list \
    vss -25.5 $yrt  ibias -24.5 14.05  vfold -23.5 -32.4  nsink -22.5 -11.14 \
    nsb -28 $yrb  nsm -36 $yrt  vbp 58 14.05  vfs 60 12.32  vfd 45 15.78 \
    vfd [lindex $xfd 0] $yrt2  vss [lindex $xfd end] $yrt2 \
    vbpf 108 -33.36  vfsf 107 -11.14  vdd 109 -54.155]
foreach {x y0} {-25.5 10.63 -22.5 10.12 -22.5 12.32 -23.5 15.78 107 12.32 108 14.05 109 11.635} {
    via1 $x $y0
}

# device terminals down to the channel
set yt [expr {$yring + 0.945}]
lappend risers \
    ibias [expr {$at(mnb) - [half $mnb]}] $yt  nsb [expr {$at(mnb) + [half $mnb]}] $yt \
    vbp [expr {$at(mnm) - [half $mnm]}] $yt  nsink $at(mnm) [expr {[ny $mnm] + [dict get $mnm w] / 2.0 + 0.12}] \
    nsm [expr {$at(mnm) + [half $mnm]}] $yt \
    vfs [expr {$at(mnd) - [half $mnd]}] $yt  vss [expr {$at(mnd) + [half $mnd]}] [expr {$yring + 0.115}] \
    vbp [strip mpb $mpb 4 1] $yt  vfs [strip mpv $mpv 4 1] $yt  vfd [strip mpc $mpc 4 1] $yt \
    vbp [strip mpb $mpb 4 3] $yt  vfs [strip mpv $mpv 4 3] $yt  vfd [strip mpc $mpc 4 3] $yt \
    vbpf [expr {([strip mpv $mpv 4 2] + [strip mpv $mpv 4 3]) / 2.0}] [expr {[py $mpv] + [dict get $mpv w] / 2.0 + 0.14}] \
    vbpf [expr {([strip mpc $mpc 4 2] + [strip mpc $mpc 4 3]) / 2.0}] [expr {[py $mpc] + [dict get $mpc w] / 2.0 + 0.14}] \
    vdd $xvdd [expr {$yring + 0.115}]
foreach x [concat $bypass_n $bypass_p] a {ibias vbp vfs vfd ibias vbp vfs vfd} b {nsink vbpf vfsf vfold nsink vbpf vfsf vfold} {
    lappend risers $a [expr {$x - [half $bypass]}] [expr {$yring + 0.8}] $b [expr {$x + [half $bypass]}] [expr {$yring + 0.8}]
}
foreach {net x y0} $risers {
    riser $x $y0 $track($net)
    lappend reach($net) $x
}
foreach net $nets {
    rect metal1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] [expr {$track($net) - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] [expr {$track($net) + 0.15}]
}

# ---- ports, in the schematic's order
label_port ibias metal1 -15.0 $track(ibias) 1
label_port nsink metal1 -15.0 $track(nsink) 2
label_port vbpf metal1  80.0 $track(vbpf) 3
label_port vfold metal1 -15.0 $track(vfold) 4
label_port vfsf metal1  80.0 $track(vfsf) 5
label_port por metal1   [expr {($at(tn1) + $at(tn4)) / 2.0}] [expr {$yn + 0.12}] 6
label_port por_n metal1 [expr {($at(tp1) + $at(tp4)) / 2.0}] [expr {$yp + 0.14}] 7
label_port vdd metal1   [expr {$xvdd - 1.0}] $track(vdd) 8
label_port vss metal1   -15.0 $track(vss) 9

select top cell
gds write pbias.gds
quit -noprompt
