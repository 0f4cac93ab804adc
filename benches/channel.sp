mastrel channel: calibration, then one 59.54 keV deposit
.param cd=7p ileak=0.05n tdep=50u noise_sigma=0 noise_step=100u noise_delay=0
.include ../circuits/mastrel_top.spice
.include detector.inc
.include bias.inc

vdd vdd 0 {vdd}

* The channel's noise is a seeded random current at the input, sized as in the calibration bench.
* It is copied from a random voltage smoothed over 5 ns, because a random current source gave
* about twice the rms at fast that .noise gives. The quiet run holds it at zero with a long step,
* so that it sets no time points.
vnoise noise_raw 0 dc 0 ac 1 trrandom(2 {noise_step} {noise_delay} {noise_sigma} 0)
rnoise noise_raw noise_src 1k
cnoise noise_src 0 5p
gnoise 0 det noise_src 0 1n

* logic pads: reset, start after reset, 2 MHz clock; power-on reset long past
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_src rst_n 100
vpor por_src 0 {vdd}
rpor por_src por_n 100
vstart start_src 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
rstart start_src start 100
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 100

* threshold 30 mV above vref, which the fast gain makes about 1.6 fC at tt and 1.55 to 1.74 fC
* over the corners (fast_gain_mv_fc of this bench)
vvth vth_src 0 {vref + 0.030}
rvth vth_src vth 1k
cvth vth 0 1p

xtop in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done vdd 0 mastrel_top

* loads of the next stage
cslow slow 0 1p

.control
set num_threads=1

noise v(fast) vnoise dec 40 100 200Meg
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
set noise_sigma_value = $&sigma
set wr_singlescale
set wr_vecnames

* Gain and peaking come from a quiet run, because noise moves the top of a broad pulse.
* The hits are counted in a second run with the noise.
save v(slow) v(fast) v(hit) v(done) v(xtop.l_trim4) v(xtop.l_trim3) v(xtop.l_trim2) v(xtop.l_trim1) v(xtop.l_trim0) i(vdd) i(vqsense)
tran 5n 70u 0 20n
wrdata channel.dat v(slow) v(fast) v(hit) v(done) v(xtop.l_trim4) v(xtop.l_trim3) v(xtop.l_trim2) v(xtop.l_trim1) v(xtop.l_trim0) i(vdd) i(vqsense)
alterparam noise_sigma = $noise_sigma_value
alterparam noise_step = 50n
* steps 10 ns off the clock edges, where they stalled the solver in the calibration bench
alterparam noise_delay = 10n
reset
save v(fast) v(hit) v(done) v(xtop.l_trim4) v(xtop.l_trim3) v(xtop.l_trim2) v(xtop.l_trim1) v(xtop.l_trim0) i(vqsense)
tran 5n 70u 0 20n
wrdata channel_noisy.dat v(fast) v(hit) v(done) v(xtop.l_trim4) v(xtop.l_trim3) v(xtop.l_trim2) v(xtop.l_trim1) v(xtop.l_trim0) i(vqsense)
.endc
.end
