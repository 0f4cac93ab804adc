* mastrel replica bias for the feedback resistor
.subckt rfbias vgrf ibias irep vdd vss

xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns copy ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy of the input node at 2 uA, sized by simulation to track the input device at its higher V_SD
xmpc copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Rf replica, 20 units of Rf, repeated instances for matching
xr01 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr02 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr03 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr04 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr05 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr06 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr07 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr08 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr09 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr10 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr11 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr12 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr13 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr14 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr15 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr16 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr17 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr18 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr19 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr20 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* vgrf and irep are one node; a short poly link keeps them separate ports
xrlink irep vgrf vss sky130_fd_pr__res_high_po_0p35 l=2
.ends rfbias
