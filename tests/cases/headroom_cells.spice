* headroom test cells

* an OTA as Magic extracts it, renumbered, terminals in either order
.subckt ota inp inn out bias vdd vss
X0 net_1_2 bias vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X2 mirror inp net_1_2 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X3 net_1_2 inn out vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X4 vdd mirror mirror vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X5 vdd mirror out vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X6 vss bias vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=0 ps=0 w=20 l=1
X8 net_1_2 out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends ota

.subckt front in amp vgrf por por_n nsink vdd vss
xrf in vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3
xsrn in por amp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsrp in por_n amp
+ vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpass nsink vss nsinkf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xsink amp nsinkf ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 $ degenerated sink
xrns ns vss vss sky130_fd_pr__res_high_po_0p35 l=26
.ends front

.subckt comp inp inn en out ibias vdd vss
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
xin_a side inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xin_b first inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xload_diode side side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload_mirror first side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xgain_p second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xgain_n second ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
xout_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsteer side enb bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsteer_on side vdd bitx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xunit bit ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
xunit_x bitx ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
.ends comp

* the level above, with the logic on its pins
.subckt channel in out hit por_n en ibias vdd vss
xfe in amp vgrf l_por l_por_n nsink vdd vss front
xota amp ref out ibias vdd vss ota
xcmp out ref l_en disc ibias vdd vss comp
xbpor por_n vss vss vdd vdd l_por_n sky130_fd_sc_hd__buf_2
xipor l_por_n vss vss vdd vdd l_por sky130_fd_sc_hd__inv_2
xben en vss vss vdd vdd l_en sky130_fd_sc_hd__buf_1
xbdisc disc vss vss vdd vdd hit sky130_fd_sc_hd__buf_2
cw_out out vss 30f
.ends
