# mastrel preamp: charge-sensitive preamplifier, drawn with the kit's device procedures; sizes in um

source [file join [file dirname [info script]] draw.tcl]

# devices
# Rf is the same call as the replica units in rfbias (rfbias_rf), so that the replica tracks it.
device preamp_m1   sky130_fd_pr__pfet_01v8_lvt {w 20 l 1 nf 42 botc 0 viagl 100 viagr 100}
device preamp_sink sky130_fd_pr__nfet_01v8     {w 8 l 4 nf 16 doverlap 0 botc 0 viagl 100 viagr 100}
device preamp_rns  sky130_fd_pr__res_high_po_0p35 {l 26 guard 0}
device preamp_mnc  sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.5 nf 2 botc 0}
device preamp_mpl  sky130_fd_pr__pfet_01v8_lvt {w 8 l 2 nf 2 botc 0}
device preamp_mo   sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 1 botc 0 viagl 100 viagr 100}
device preamp_mnf  sky130_fd_pr__nfet_01v8     {w 8 l 2 nf 4 botc 0 viagl 100 viagr 100}
device preamp_rf   sky130_fd_pr__nfet_01v8_lvt {w 1.26 l 3 nf 1 guard 0 topc 1 botc 0}
device preamp_srn  sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 botc 0}
device preamp_srp  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35 nf 1 botc 0}
device preamp_cc   sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2}
device preamp_cf   sky130_fd_pr__cap_mim_m3_1 {w 6.92 l 6.92}

load preamp -silent

# ---- input device: 42 fingers at 1.29 pitch, the outer two are dummies
# Strip k sits at (k - 21) 1.29; strips 0, 1, 41, 42 and the odd ones are vdd, the even ones fold.
place preamp_m1 0 0
set pm 1.29
proc strip {k} { global pm; expr {($k - 21) * $pm} }

# gates to in, dummy gates to the guard ring
rect metal1 -25.635 10.025 25.635 10.5
rect metal1 -27.775 10.025 -26.5 10.255
rect metal1 -27.205 9.8 -26.975 10.1
rect metal1 26.5 10.025 27.775 10.255
rect metal1 26.975 9.8 27.205 10.1

# sources and guard ring to vdd, drains to fold
for {set k 1} {$k <= 41} {incr k 2} {
    contact via1 [expr {[strip $k] - 0.13}] 6.6 [expr {[strip $k] + 0.13}] 7.4
}
foreach x {-27.66 -27.09 27.09 27.66} {
    contact via1 [expr {$x - 0.13}] 6.6 [expr {$x + 0.13}] 7.4
}
for {set k 2} {$k <= 40} {incr k 2} {
    contact via1 [expr {[strip $k] - 0.13}] -9.5 [expr {[strip $k] + 0.13}] -8.7
}
rect metal2 -32.8 6.5 42.8 7.5
rect metal2 -24.7 -9.6 32.0 -8.6

# in on metal2 from the gate bar's end
rect metal2 -37.825 10.025 -23.75 10.5
via1 -24.0 10.2625

# ---- folding sink: 16 single fingers at 4.86 pitch, source strip on the left, its resistor below
set ys -19.0
set yr -40.2
place preamp_sink 0 $ys
proc finger {j} { expr {($j - 7.5) * 4.86} }

# gates to nsink, drains to fold, each source to its resistor
rect metal1 [expr {[finger 0] - 1.98}] [expr {$ys + 4.005}] [expr {[finger 15] + 1.98}] [expr {$ys + 4.235}]
for {set j 0} {$j < 16} {incr j} {
    set xs [expr {[finger $j] - 2.145}]
    set xd [expr {[finger $j] + 2.145}]
    contact via1 [expr {$xd - 0.13}] [expr {$ys + 1.1}] [expr {$xd + 0.13}] [expr {$ys + 2.4}]
    place preamp_rns $xs $yr
    rect metal1 [expr {$xs - 0.125}] [expr {$yr + 13.2}] [expr {$xs + 0.125}] [expr {$ys - 4.1}]
}
rect metal2 [expr {[finger 0] + 1.9}] [expr {$ys + 1.0}] [expr {[finger 15] + 2.4}] [expr {$ys + 2.5}]
foreach j {3 7 11} {
    set xd [expr {[finger $j] + 2.145}]
    rect metal2 [expr {$xd - 0.5}] [expr {$ys + 2.0}] [expr {$xd + 0.5}] -9.0
}

# resistor ends and the sink's guard ring to vss
set xg 39.165
rect metal1 [expr {-$xg - 0.115}] [expr {$yr - 15.05}] [expr {$xg + 0.115}] [expr {$yr - 14.55}]
rect metal1 [expr {-$xg - 0.115}] [expr {$yr - 14.8}] [expr {-$xg + 0.115}] [expr {$ys - 4.5}]
rect metal1 [expr {$xg - 0.115}] [expr {$yr - 14.8}] [expr {$xg + 0.115}] [expr {$ys - 4.5}]

# ---- cascode, load and compensation
place preamp_mpl 31.0 4.0
place preamp_mnc 31.0 -8.0
place preamp_cc 47.03 0

# load: gates to vbpf, sources to vdd
rect metal1 28.875 8.025 33.125 8.255
foreach x {28.71 33.29} {
    contact via1 [expr {$x - 0.13}] 6.6 [expr {$x + 0.13}] 7.4
}

# cascode: gates to vcn, sources to fold
rect metal1 30.375 -5.495 31.625 -5.265
foreach x {30.21 31.79} {
    contact via1 [expr {$x - 0.13}] -9.5 [expr {$x + 0.13}] -8.7
}

# amp on metal3: cascode and load drains, compensation top plate, follower gate
stack13 31.0 -6.75
stack13 31.0 1.0
rect metal3 30.8 -13.0 31.2 1.2
via3 31.0 -3.0
rect metal4 30.8 -3.3 36.0 -2.7
rect metal3 30.8 -13.0 45.2 -12.6

# ---- source follower in its own p-well, and its sink
set xo 45.0
set yo -20.0
place preamp_mo $xo $yo
contact deep_nwell [expr {$xo - 2.53}] [expr {$yo - 7.37}] [expr {$xo + 2.53}] [expr {$yo + 7.37}]
contact mcon [expr {$xo - 2.645}] [expr {$yo - 4.0}] [expr {$xo - 2.475}] [expr {$yo + 4.0}]

# gate up to amp
rect metal1 [expr {$xo - 0.15}] [expr {$yo + 5.0}] [expr {$xo + 0.15}] -12.6
stack13 $xo -12.8

# body to source
rect metal1 [expr {$xo + 0.105}] [expr {$yo - 4.9}] [expr {$xo + 0.905}] [expr {$yo - 4.4}]

# drain and the n-well ring to vdd
rect metal2 42.2 -17.2 42.8 7.5
via1 [expr {$xo - 2.56}] -17.0
via1 [expr {$xo - 0.22}] -17.0
rect metal2 42.2 -17.15 [expr {$xo - 0.05}] -16.85

set xn 54.5
place preamp_mnf $xn $yo

# sink: gates to vfsf, sources and guard ring to vss, drains to out
rect metal1 [expr {$xn - 4.415}] [expr {$yo + 4.005}] [expr {$xn + 4.415}] [expr {$yo + 4.235}]
foreach dx {-5.15 -4.58 0 4.58 5.15} {
    via1 [expr {$xn + $dx}] -17.5
}
foreach dx {-2.29 2.29} {
    via1 [expr {$xn + $dx}] -23.0
}
via1 [expr {$xo + 0.22}] -23.0
rect metal2 [expr {$xo + 0.05}] -23.18 [expr {$xn + 2.47}] -22.82
rect metal2 [expr {$xn - 5.33}] -17.68 61.4 -17.32

# compensation bottom plate and the follower's sink to the resistors' vss
rect metal3 [expr {$xn - 0.2}] -17.8 [expr {$xn + 0.2}] -11.0
via2 $xn -17.5
rect metal2 60.6 -55.35 61.4 -17.32
rect metal2 [expr {$xg - 0.2}] -55.35 61.4 -54.65
via1 $xg -55.0

# ---- feedback: Rf in its own p-well, reset switches, Cf
set xf -36.0
set yf 9.0
place preamp_rf $xf $yf
contact deep_nwell [expr {$xf - 3.4}] [expr {$yf - 3.2}] [expr {$xf + 3.4}] [expr {$yf + 2.2}]

# source and p-well tap to fb, as in the replica
rect metal1 [expr {$xf + 1.53}] [expr {$yf - 1.30}] [expr {$xf + 1.76}] [expr {$yf - 0.785}]
rect metal1 [expr {$xf - 5.0}] [expr {$yf - 1.75}] [expr {$xf + 1.9}] [expr {$yf - 1.25}]
contact subconn [expr {$xf - 1.5}] [expr {$yf - 1.585}] [expr {$xf + 1.5}] [expr {$yf - 1.415}]
contact mcon [expr {$xf - 1.5}] [expr {$yf - 1.585}] [expr {$xf + 1.5}] [expr {$yf - 1.415}]

# drain to in
via1 [expr {$xf - 1.645}] [expr {$yf - 0.17}]
rect metal2 [expr {$xf - 1.825}] [expr {$yf - 0.35}] [expr {$xf - 1.465}] 10.5

# gate up to vgrf
rect metal1 [expr {$xf - 0.3}] [expr {$yf + 0.8}] [expr {$xf + 0.3}] 13.8

# n-well ring to vdd
contact mcon [expr {$xf + 3.345}] 6.6 [expr {$xf + 3.515}] 7.4
via1 [expr {$xf + 3.43}] 7.0

# fb on metal2, up to the switches and over to Cf's bottom plate
set xb [expr {$xf - 4.5}]
stack13 $xb [expr {$yf - 1.5}]
rect metal2 [expr {$xb - 0.2}] [expr {$yf - 1.7}] [expr {$xb + 0.2}] 12.65
rect metal2 [expr {$xb - 0.2}] 11.65 -18.05 12.65

set xc -48.0
place preamp_cf $xc $yf
rect metal3 [expr {$xc + 4.0}] [expr {$yf - 1.9}] [expr {$xb + 0.2}] [expr {$yf - 1.1}]

# Cf's top plate to in on metal4
rect metal4 [expr {$xc - 1.5}] [expr {$yf + 2.5}] [expr {$xc - 0.5}] 14.8
rect metal4 [expr {$xc - 1.5}] 14.3 -30.3 14.8
rect metal4 -30.7 10.05 -30.3 14.8
via3 -30.5 10.2625
via2 -30.5 10.2625
rect metal3 -30.75 10.0125 -30.25 10.5125

# reset switches: one side to in on metal1, the other to fb on metal2
place preamp_srp -22.0 12.0
place preamp_srn -18.0 12.6
rect metal1 -21.795 10.4 -21.565 11.7
rect metal1 -17.895 10.4 -17.665 12.3
via1 -22.32 11.82
via1 -18.22 12.445
rect metal1 -22.155 12.4 -21.845 13.8
rect metal1 -18.145 13.0 -17.855 13.8

# ---- ports, in the schematic's order
label_port in    metal1 0 10.26 1
label_port amp   metal3 31.0 -10.0 2
label_port fb    metal2 -30.0 12.15 3
label_port out   metal2 50.0 -23.0 4
label_port vgrf  metal1 $xf 13.5 5
label_port nsink metal1 0 [expr {$ys + 4.12}] 6
label_port vbpf  metal1 31.0 8.14 7
label_port vcn   metal1 31.0 -5.38 8
label_port vfsf  metal1 $xn [expr {$yo + 4.12}] 9
label_port por   metal1 -18.0 13.6 10
label_port por_n metal1 -22.0 13.6 11
label_port vdd   metal2 0 7.0 12
label_port vss   metal1 0 [expr {$yr - 14.8}] 13

select top cell
gds write preamp.gds
quit -noprompt
