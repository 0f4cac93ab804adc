mastrel calib: raw trip point at code 16, calibration, residual trip point, fast gain
.param cd=7p ileak=0.05n tdep=80u noise_sigma=0 noise_step=50n
.include ../circuits/channel.spice
.include detector.inc
.include bias.inc
.include logic.inc

vdd vdd 0 {vdd}

* Devices are silent in transient, so a seeded random current at the input stands in for the
* channel's noise. The control block sizes it so that the fast output carries the rms noise
* that .noise gives there.
inoise 0 det dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* reset, then start once the raw trip point has been taken; power-on reset long past
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_src rst_n 100
vpor por_src 0 {vdd}
rpor por_src por_n 100
vstart start_src 0 pwl(0 0 24u 0 24.002u {vdd} 25u {vdd} 25.002u 0)
rstart start_src start 100
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 100

* threshold ramps of 60 mV around the baseline: raw 3 to 23 us, residual 56 to 76 us
vvth vth_src 0 pwl(0 0.62 3u 0.62 23u 0.68 56u 0.62 76u 0.68)
rvth vth_src vth 1k
cvth vth 0 1p

xch in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done
+ l_clk l_rst_n l_start l_disc l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal l_done l_mute
+ vdd 0 channel
cslow slow 0 1p

.control
set num_threads=1

* rms noise of the fast output, and the power gain from the input current to it
noise v(fast) inoise dec 40 100 200Meg
setplot noise2
let fast_noise_v = onoise_total
ac dec 40 100 200Meg
let gain2 = mag(v(fast))^2
let f = real(frequency)
let points = length(f)
* a value held for 50 ns has a one-sided density of 2 sigma^2 x 50 ns x sinc^2(pi f 50 ns)
let held = pi * f * 50n
let gain2 = gain2 * (sin(held) / held)^2
let band = mean((f[1,points-1] - f[0,points-2]) * (gain2[1,points-1] + gain2[0,points-2]) / 2) * (points - 1)
let sigma = noise2.fast_noise_v / sqrt(2 * 50n * band)
let fast_noise_mv = 1000 * noise2.fast_noise_v
echo "fast_noise_mv = $&fast_noise_mv"
alterparam noise_sigma = $&sigma
reset

save v(fast) v(vref) v(vth) v(hit) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) i(vqsense)
tran 5n 88u 0 20n
set wr_singlescale
set wr_vecnames
wrdata calib.dat v(fast) v(vref) v(vth) v(hit) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) i(vqsense)
.endc
.end
