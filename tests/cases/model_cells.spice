* preamp as extraction writes it, with a dummy finger, wiring and a continued line
.subckt pbias ibias nsink vss
X0 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
.ends pbias

.subckt preamp in amp fb out vgrf nsink vbpf vfold vfsf por por_n vdd vss
Cw0 amp x 2.3e-14
Cw1 fb in 8.5e-15
Cw2 fold in 4.7e-14
Cw3 in vdd 6.2e-14
X2 vdd in fold vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X3 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X4 vdd vdd fold vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X5 fold
+ in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X28 fb vgrf in fb sky130_fd_pr__nfet_01v8_lvt ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=3
X103 in fb sky130_fd_pr__cap_mim_m3_1 l=8.48 w=8.48
cwire in 0 12f
.ends preamp
