mastrel calib: trim search, trip points and the pulse threshold, on the fast chain
* threshold programmed 30 mV above vref, about 1.6 fC at the fast gain at tt
.param vref=0.65 vprog=0.030
.include logic.inc

vdd vdd 0 {vdd}

* bench bias
islow vdd ibias_slow dc 2u
ifast vdd ibias_fast dc 2u
idisc vdd ibias_disc dc 4u
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 10p

* preamplifier stand-in
* The deposit charges a copy of Cf, and a source copies that node onto the follower's gate, as
* the preamplifier's loop holds amp at Q / Cf. 1 Gohm gives a decay of 160 us. Any decay beyond
* 50 us moves the fast peak by less than 1%, so Rf's own value does not matter here.
isig qnode qsense pulse(0 0 1 1n 1n 10n 1)
vqsense qsense 0 0
xcf_copy qnode 0 sky130_fd_pr__cap_mim_m3_1 w=8.48 l=8.48
* the coupling between in and fb that the extraction of preamp adds to Cf at tt
ccf_coupling qnode 0 8.5f
rdecay qnode 0 1G
* The gate's level only sets where out sits, because the sink fixes the follower's current.
vamp amp_level 0 {vdd - 0.5}
eamp amp amp_level qnode 0 1

* Devices are silent in transient, so a seeded random current into the Cf copy stands in for
* the channel's noise during the search. The control block sets its sigma, and holds it at zero
* with a long step afterwards, so that it sets no time points. The current is copied from a
* random voltage smoothed over 5 ns, because a random current source gave steps correlated over
* several holds here, and unsmoothed steps stopped two runs in ten on a too small time step.
vnoise noise_raw 0 dc 0 ac 1 trrandom(2 1 0 0 0)
rnoise noise_raw noise_src 1k
cnoise noise_src 0 5p
gnoise 0 qnode noise_src 0 1n

* follower copy and its sink
xfollower vdd amp out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink out vfsf 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsink_diode vfsf vfsf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ifollower vdd vfsf dc 2.5u

* fast chain, and the slow shaper as the load on out
xslow out slow slow vref ibias_slow vdd 0 shaper_slow
xfast out fast fast vref ibias_fast vdd 0 shaper_fast
xdisc fast vth vref cal trim4 trim3 trim2 trim1 trim0 disc ibias_disc vdd 0 discriminator
cslow slow 0 1p

* logic pads: reset, start, 2 MHz clock; power-on reset long past
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_src rst_n 100
vpor por_src 0 {vdd}
rpor por_src por_n 100
vstart start_src 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0)
rstart start_src start 100
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 100
xbclk clk 0 0 vdd vdd l_clk sky130_fd_sc_hd__clkbuf_2
xbrst rst_n 0 0 vdd vdd l_rst_n sky130_fd_sc_hd__buf_2
xbstart start 0 0 vdd vdd l_start sky130_fd_sc_hd__buf_2
xbpor por_n 0 0 vdd vdd l_por_n sky130_fd_sc_hd__buf_2

* comparator to the logic and to hit, as in the channel
xbdisc disc 0 0 vdd vdd l_disc sky130_fd_sc_hd__buf_2
xbmute l_mute 0 0 vdd vdd mute sky130_fd_sc_hd__buf_1
xbhit mute disc l_por_n 0 0 vdd vdd hit sky130_fd_sc_hd__and3b_2
xbdone l_done 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

* trim and cal pads
* After the search the code it found is held on static sources, because each later analysis
* restarts from an operating point, and the logic with it.
rlogic4 l_trim4 pad_trim4 1
rlogic3 l_trim3 pad_trim3 1
rlogic2 l_trim2 pad_trim2 1
rlogic1 l_trim1 pad_trim1 1
rlogic0 l_trim0 pad_trim0 1
rlogic_cal l_cal pad_cal 1
rhold4 hold4 pad_trim4 1e12
rhold3 hold3 pad_trim3 1e12
rhold2 hold2 pad_trim2 1e12
rhold1 hold1 pad_trim1 1e12
rhold0 hold0 pad_trim0 1e12
rhold_cal hold_cal pad_cal 1e12
vhold4 hold4 0 {vdd}
vhold3 hold3 0 0
vhold2 hold2 0 0
vhold1 hold1 0 0
vhold0 hold0 0 0
vhold_cal hold_cal 0 0
xbt4 pad_trim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 pad_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 pad_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 pad_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 pad_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbcal pad_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* estimated wire loads, as in the channel
cw_out out 0 30f
cw_fast fast 0 20f
cw_disc disc 0 10f
cw_t4 trim4 0 15f
cw_t3 trim3 0 15f
cw_t2 trim2 0 15f
cw_t1 trim1 0 15f
cw_t0 trim0 0 15f
cw_cal cal 0 15f
cw_mute mute 0 15f

* programmed threshold; the control block ramps it for the residual trip point
vvth vth_src 0 pwl(0 {vref + vprog} 1 {vref + vprog})
rvth vth_src vth 1k
cvth vth 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The whole channel's rms noise at its fast output comes from this bench's noise deck, run
* first, because the whole channel costs three times the fast chain's time in a transient.
load calib_noise.raw
set fast_noise = "$&onoise_total"

* power gain from the noise source to the fast output
ac dec 40 100 200Meg
let gain2 = mag(v(fast))^2
let f = real(frequency)
let points = length(f)
* a value held for 50 ns has a one-sided density of 2 sigma^2 x 50 ns x sinc^2(pi f 50 ns)
let held = pi * f * 50n
let gain2 = gain2 * (sin(held) / held)^2
let band = mean((f[1,points-1] - f[0,points-2]) * (gain2[1,points-1] + gain2[0,points-2]) / 2) * (points - 1)
let sigma = $fast_noise / sqrt(2 * 50n * band)
set sigma = "$&sigma"

* search with noise; its steps start off the clock edges, which made the solver stall where they met
alter @vnoise[trrandom] = [ 2 50n 2.51u $sigma 0 ]
save v(vdd) v(vref) v(vth) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0)
tran 5n 34u 0 20n
wrdata calib_search.dat v(vdd) v(done) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0)
let last = length(time) - 1
let supply = v(vdd)[last]
let found4 = supply * (v(l_trim4)[last] gt supply / 2)
let found3 = supply * (v(l_trim3)[last] gt supply / 2)
let found2 = supply * (v(l_trim2)[last] gt supply / 2)
let found1 = supply * (v(l_trim1)[last] gt supply / 2)
let found0 = supply * (v(l_trim0)[last] gt supply / 2)
let low = v(vref)[last] - 15m
let high = v(vref)[last] + 15m
let level = v(vth)[last]
set found4 = "$&found4"
set found3 = "$&found3"
set found2 = "$&found2"
set found1 = "$&found1"
set found0 = "$&found0"
set low = "$&low"
set high = "$&high"
set level = "$&level"

* noise off, no second start, and the trim pads on the static sources at code 16
alter @vnoise[trrandom] = [ 2 1 0 0 0 ]
alter @vstart[pwl] = [ 0 0 1 0 ]
alter rlogic4 = 1e12
alter rlogic3 = 1e12
alter rlogic2 = 1e12
alter rlogic1 = 1e12
alter rlogic0 = 1e12
alter rlogic_cal = 1e12
alter rhold4 = 1
alter rhold3 = 1
alter rhold2 = 1
alter rhold1 = 1
alter rhold0 = 1
alter rhold_cal = 1

* raw static trip point
save v(vdd) v(vth) v(vref) v(fast) v(disc)
dc vvth $low $high 20u
wrdata calib_dc_raw.dat v(vdd) v(vth) v(vref) v(fast) v(disc)

* residual static trip point, at the code found
alter vhold4 dc = $found4
alter vhold3 dc = $found3
alter vhold2 dc = $found2
alter vhold1 dc = $found1
alter vhold0 dc = $found0
dc vvth $low $high 20u
wrdata calib_dc_residual.dat v(vdd) v(vth) v(vref) v(fast) v(disc)

* residual trip point from a ramp up and down, then the fast gain from a 59.54 keV deposit
alter @vvth[pwl] = [ 0 $low 1u $low 7u $high 13u $low 14u $low 14.1u $level ]
alter @isig[pulse] = [ 0 239.545n 17u 1n 1n 10n 1 ]
save v(vdd) v(fast) v(vref) v(vth) v(hit) i(vqsense)
tran 5n 20u 0 20n
wrdata calib_ramp.dat v(vdd) v(fast) v(vref) v(vth) v(hit) i(vqsense)
meas tran fast_base avg v(fast) from=16u to=17u
meas tran fast_top max v(fast) from=17u to=19u
let volts_per_coulomb = (fast_top - fast_base) / 2.635f
let centre = (v(vth)[length(time) - 1] - v(vref)[length(time) - 1]) / volts_per_coulomb
let lightest = 0.5 * centre
let heaviest = 1.5 * centre
set lightest = "$&lightest"
set heaviest = "$&heaviest"

* 50% point for a 0.3 us pulse, by bisection of the deposit's charge
* Each step is its own short transient from the operating point, so no tail of an earlier
* deposit reaches the next, and no negative deposit is needed to balance it.
alter @vvth[pwl] = [ 0 $level 1 $level ]
foreach step 1 2 3 4 5 6
  let middle = ($lightest + $heaviest) / 2
  let current = middle / 11n
  set middle = "$&middle"
  set current = "$&current"
  alter @isig[pulse] = [ 0 $current 1u 1n 1n 10n 1 ]
  save v(vdd) v(fast) v(vref) v(vth) v(hit) i(vqsense)
  tran 5n 3u 0 20n
  set file = "calib_step{$step}.dat"
  wrdata $file v(vdd) v(fast) v(vref) v(vth) v(hit) i(vqsense)
  meas tran hit_top max v(hit) from=1u to=3u
  if hit_top gt v(vdd)[0] / 2
    set heaviest = "$middle"
  else
    set lightest = "$middle"
  end
end
.endc
.end
