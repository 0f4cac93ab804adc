* mastrel channel: the six analog cells and the standard cells on every logic pin
.subckt channel in slow fast vth vref
+ ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done
+ l_clk l_rst_n l_start l_disc l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal l_done l_mute
+ vdd vss

* analog chain
xpre in amp amp out vgrf nsink vbpf vcn vfsf l_por l_por_n vdd vss preamp
xpbias ibias_pre nsink vbpf vcn vfsf l_por l_por_n vdd vss pbias
xrf vgrf ibias_rf irep vdd vss rfbias
xslow out slow slow vref ibias_slow vdd vss shaper_slow
xfast out fast fast vref ibias_fast vdd vss shaper_fast
xdisc fast vth vref cal trim4 trim3 trim2 trim1 trim0 disc ibias_disc vdd vss discriminator

* pads into the logic
xbclk clk vss vss vdd vdd l_clk sky130_fd_sc_hd__clkbuf_2
xbrst rst_n vss vss vdd vdd l_rst_n sky130_fd_sc_hd__buf_2
xbstart start vss vss vdd vdd l_start sky130_fd_sc_hd__buf_2

* power-on reset of the preamplifier, both polarities
xbpor por_n vss vss vdd vdd l_por_n sky130_fd_sc_hd__buf_2
xipor l_por_n vss vss vdd vdd l_por sky130_fd_sc_hd__inv_2

* discriminator out to the logic, and to the hit pad unless the logic mutes it or power-on
* reset is asserted (the logic's own reset clears mute)
xbdisc disc vss vss vdd vdd l_disc sky130_fd_sc_hd__buf_2
xbmute l_mute vss vss vdd vdd mute sky130_fd_sc_hd__buf_1
xbhit mute disc l_por_n vss vss vdd vdd hit sky130_fd_sc_hd__and3b_2

* logic to the discriminator
xbt4 l_trim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 l_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 l_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 l_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 l_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbcal l_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbdone l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_out out vss 30f
cw_fast fast vss 20f
cw_disc disc vss 10f
cw_t4 trim4 vss 15f
cw_t3 trim3 vss 15f
cw_t2 trim2 vss 15f
cw_t1 trim1 vss 15f
cw_t0 trim0 vss 15f
cw_cal cal vss 15f
cw_mute mute vss 15f
.ends
