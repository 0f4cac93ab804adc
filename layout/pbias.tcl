# mastrel pbias: preamplifier bias and its noise filters; sizes in um

source [file join [file dirname [info script]] draw.tcl]

# metal2 riser from a terminal at (x, y1) to the metal1 track at y2
proc riser {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# devices
device pbias_cn   sky130_fd_pr__nfet_01v8     {w 20 l 20 nf 2 botc 0 viagb 100}
device pbias_cnt  sky130_fd_pr__nfet_01v8     {w 20 l 20 nf 2 botc 0 viagb 100 viagt 100}
device pbias_cp   sky130_fd_pr__pfet_01v8_lvt {w 20 l 20 nf 2 botc 0 viagb 100}
device pbias_pf   sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 20 nf 2 botc 0 viagb 100}
device pbias_mnb  sky130_fd_pr__nfet_01v8     {w 8 l 4 nf 1 botc 0 viagb 100}
device pbias_mnm  sky130_fd_pr__nfet_01v8     {w 2 l 4 nf 1 botc 0 viagb 100}
device pbias_mnd  sky130_fd_pr__nfet_01v8     {w 8 l 2 nf 1 botc 0 viagb 100}
device pbias_mnv  sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.5 nf 2 botc 0 viagb 100}
device pbias_mp   sky130_fd_pr__pfet_01v8_lvt {w 4 l 2 nf 1 botc 0 viagb 100}
device pbias_tn   sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
device pbias_tp   sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
device pbias_res  sky130_fd_pr__res_high_po_0p35 {l 26 guard 0}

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

# gate bars: nsink and vfsf left and right, vcn and vbpf in the bottom row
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
# left stack: nsink|nsf, ibias|nsf, vcn|vcnd; right stack: vfs|vfsf, vbp|vbpf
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
foreach x {-28 -30 -32 -34 -36} { place pbias_res $x -27.05 }
rect metal1 -30.125 -12.6 -25.3 -12.2
rect metal1 -32.125 -41.6 -29.875 -41.2
rect metal1 -34.125 -12.6 -31.875 -12.2
rect metal1 -36.125 -41.6 -33.875 -41.2

# ---- references and start-up bypass on one row, rings on a common bottom line at 27
place pbias_mnb -6.575 31.745
place pbias_mnm -0.125 28.745
place pbias_mnd 5.325 31.745
place pbias_mnv 9.42 30.745
set bypass_n {12.765 15.715 18.665 21.615}
set bypass_p {25.52 28.58 31.64 34.7}
foreach x $bypass_n { place pbias_tn $x 27.955 }
foreach x $bypass_p { place pbias_tp $x 27.98 }
place pbias_mp 38.51 29.77
place pbias_mp 43.07 29.77

rect metal1 -9.265 27.0 22.555 27.23
rect metal1 24.58 27.0 46.7 27.23

# one n-well over the PMOS row
rect nwell 24.29 26.85 45.05 29.11
rect nwell 36.53 26.85 45.05 32.69

# diodes: mnb, mnd and mpb drain to gate, mnv middle strip to gate
rect metal1 -8.835 35.59 -8.605 35.98
rect metal1 -8.835 35.75 -8.555 35.98
rect metal1 4.065 35.59 4.295 35.98
rect metal1 4.065 35.75 4.345 35.98
rect metal1 9.305 33.59 9.535 33.98
rect metal1 9.255 33.75 9.585 33.98
rect metal1 37.25 31.59 37.48 32.025
rect metal1 37.25 31.795 37.53 32.025

# sources on their rings: mnd, mpb, mpv
rect metal1 6.355 27.23 6.585 27.59
rect metal1 39.54 27.23 39.77 27.59
rect metal1 44.1 27.23 44.33 27.59

# por and por_n along the bypass gates
rect metal1 12.535 28.17 21.845 28.4
rect metal1 25.29 28.215 34.93 28.445

# ---- channel: one metal1 track a net, metal2 risers
set nets {vss ibias vcn nsink nsb nsm vbp vfs vcnd vbpf vfsf vdd}
set spans {
    vss {-25.7 6.7} ibias {-24.7 25.33} vcn {-23.7 35.3} nsink {-22.7 26.12}
    nsb {-28.2 -4.23} nsm {-36.2 2.22} vbp {-2.47 58.2} vfs {3.98 60.2}
    vcnd {9.22 45.2} vbpf {15.9 108.2} vfsf {18.85 107.2} vdd {46.3 109.2}
}
set k 0
foreach net $nets {
    set track($net) [expr {18.0 + 0.7 * $k}]
    lassign [dict get $spans $net] x1 x2
    rect metal1 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
    incr k
}

# trunks from the filters, capacitors and resistors
foreach {net x y0} {
    vss -25.5 -12.4  ibias -24.5 14.05  vcn -23.5 -32.4  nsink -22.5 -11.14
    nsb -28 -41.4  nsm -36 -12.4  vbp 58 14.05  vfs 60 12.32  vcnd 45 15.78
    vbpf 108 -33.36  vfsf 107 -11.14  vdd 109 -54.155
} {
    riser $x $y0 $track($net)
}
foreach {x y0} {-25.5 10.63 -22.5 10.12 -22.5 12.32 -23.5 15.78 107 12.32 108 14.05 109 11.635} {
    via1 $x $y0
}

# device terminals down to the channel
foreach {net x y0} {
    ibias -8.72 27.945  nsb -4.43 27.945
    vbp -2.27 27.945  nsink -0.125 29.865  nsm 2.02 27.945
    vfs 4.18 27.945  vss 6.5 27.115
    vfs 8.63 27.945  vcnd 9.42 27.945  vfs 10.21 27.945
    vbp 37.365 27.97  vcnd 41.925 27.97  vbpf 43.07 31.91  vdd 46.5 27.115
} {
    riser $x $y0 $track($net)
}
foreach x $bypass_n a {ibias vbp vfs vcnd} b {nsink vbpf vfsf vcn} {
    riser [expr {$x - 0.395}] 27.8 $track($a)
    riser [expr {$x + 0.395}] 27.8 $track($b)
}
foreach x $bypass_p a {ibias vbp vfs vcnd} b {nsink vbpf vfsf vcn} {
    riser [expr {$x - 0.395}] 27.8 $track($a)
    riser [expr {$x + 0.395}] 27.8 $track($b)
}

# ---- ports, in the schematic's order
label_port ibias metal1 -15.0 $track(ibias) 1
label_port nsink metal1 -15.0 $track(nsink) 2
label_port vbpf metal1  80.0 $track(vbpf) 3
label_port vcn metal1   -15.0 $track(vcn) 4
label_port vfsf metal1  80.0 $track(vfsf) 5
label_port por metal1   17.19 28.285 6
label_port por_n metal1 30.11 28.33 7
label_port vdd metal1   80.0 $track(vdd) 8
label_port vss metal1   -15.0 $track(vss) 9

select top cell
gds write pbias.gds
quit -noprompt
