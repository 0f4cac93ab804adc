* mastrel replica bias for the feedback resistor
.subckt rfbias vgrf ibias irep vdd vss

xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns copy ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy of the input node at 2 uA; narrower than the input device's current density, so that it
* sits below `in` and Rf runs at 26 to 34 mV of V_DS at 0.05 nA instead of 17 mV
xmpc copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Rf replica, 10 units of Rf at 0.1 nA each; ten units keep vgrf's start-up well inside
* 200 us at ss_cold, and the copy above sets Rf's V_DS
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

* unity buffer from the replica to vgrf, its mirror wide so that its output keeps 0.1 V at ff_hot
* Every pulse at `in` and `amp` couples into Rf's gate; the buffer holds vgrf where the
* replica's 1 nA alone gives it some tens of Mohm.
xbt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, half the bias diode's density
xbp bd irep tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, lvt for its tail room at ss_cold
xbn vgrf vgrf tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, its gate is the output: unity gain
xbd bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror
xbo vgrf bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror output
.ends rfbias
