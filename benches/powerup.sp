mastrel power-up: supply ramped from zero, reset released after a wait, calibration, one deposit
.param cd=7p ileak=0.05n twait=400u tdep={twait+50u}
.include ../circuits/channel.spice
.include detector.inc
.include logic.inc

* supply and bench bias ramp together from zero in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
ipre vdd ibias_pre pwl(0 0 10u 10u)
irf vdd ibias_rf pwl(0 0 10u 2u)
irep vdd irep pwl(0 0 10u 1n)
islow vdd ibias_slow pwl(0 0 10u 2u)
ifast vdd ibias_fast pwl(0 0 10u 2u)
idisc vdd ibias_disc pwl(0 0 10u 4u)
vvref vref_src 0 pwl(0 0 10u 0.65)
rvref vref_src vref 1k
cvref vref 0 10p

* the sequencer holds reset for twait, then pulses start
vrst rst_src 0 pwl(0 0 {twait} 0 {twait+2n} {vdd})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 0 {twait+2u} 0 {twait+2.002u} {vdd} {twait+3u} {vdd} {twait+3.002u} 0)
rstart start_src start 100
vclk clk_src 0 pulse(0 {vdd} 10u 2n 2n 248n 500n)
rclk clk_src clk 100

vvth vth_src 0 pwl(0 0 10u {0.65 + 0.030})
rvth vth_src vth 1k
cvth vth 0 1p

xch in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n start hit done
+ l_clk l_rst_n l_start l_disc l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal l_done
+ vdd 0 channel
cslow slow 0 1p

.tran 10n {twait+70u} 0 50n

.control
set num_threads=1
save v(slow) v(fast) v(hit) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) i(vdd) i(vqsense) v(xch.amp) v(xch.vgrf) v(in) v(xch.xpre.nsink) v(xch.xpre.vfsf) v(xch.xpre.vbpf) v(xch.out)
run
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(slow) v(fast) v(hit) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) i(vdd) i(vqsense)
wrdata powerup_levels.dat v(xch.amp) v(xch.vgrf) v(in) v(xch.xpre.nsink) v(xch.xpre.vfsf) v(xch.xpre.vbpf) v(xch.out)
.endc
.end
