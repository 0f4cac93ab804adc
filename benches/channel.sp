mastrel channel: calibration, then one 59.54 keV deposit
.param cd=7p ileak=0.05n tdep=50u
.include ../circuits/channel.spice
.include detector.inc
.include bias.inc
.include logic.inc

vdd vdd 0 {vdd}

* logic pads: reset, start after reset, 2 MHz clock
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
rstart start_src start 100
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 100

* threshold: 1 fC at the fast gain above the baseline
vvth vth_src 0 {0.65 + 0.030}
rvth vth_src vth 1k
cvth vth 0 1p

xch in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n start hit done
+ l_clk l_rst_n l_start l_disc l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal l_done
+ vdd 0 channel

* loads of the next stage
cslow slow 0 1p

.control
set num_threads=1
save v(slow) v(fast) v(hit) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) i(vdd) i(vqsense)
tran 5n 70u 0 20n
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(slow) v(fast) v(hit) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) i(vdd) i(vqsense)
.endc
.end
