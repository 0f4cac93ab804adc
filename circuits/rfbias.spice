* mastrel replica bias for the feedback resistor
.subckt rfbias vgrf ibias irep vdd vss

xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns copy ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy of the input node at 2 uA, sized by simulation to track the input device at its higher V_SD
xmpc copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Rf replica, 20 units of Rf, repeated instances for matching
xr01 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr02 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr03 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr04 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr05 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr06 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr07 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr08 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr09 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr10 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr11 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr12 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr13 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr14 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr15 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr16 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr17 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr18 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr19 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr20 irep irep copy copy sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* vgrf and irep are one node; a short poly link keeps them separate ports
xrlink irep vgrf vss sky130_fd_pr__res_high_po_0p35 l=2
.ends rfbias
