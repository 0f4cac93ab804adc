mastrel loop: Tian probe at the feedback node of each amplifier
.param cd=7p ileak=0.05n
.param pre_v=0 pre_i=0 slow_v=0 slow_i=0 fast_v=0 fast_i=0
.include bias.inc
vdd vdd 0 {vdd}
cdet det 0 {cd}
ileak 0 det dc {ileak}
rdet det in 10

* each probe: a voltage source with its + end on the feedback side, a current into that side
xpre in amp pre_fb out vgrf nsink vbpf vcn vfsf 0 logic_hi vdd 0 preamp
xpbias ibias_pre nsink vbpf vcn vfsf 0 logic_hi vdd 0 pbias
xrf vgrf ibias_rf irep vdd 0 rfbias
vpre pre_fb amp dc 0 ac {pre_v}
ipre_probe 0 pre_fb dc 0 ac {pre_i}

xslow out slow slow_fb vref ibias_slow vdd 0 shaper_slow
vslow slow_fb slow dc 0 ac {slow_v}
islow_probe 0 slow_fb dc 0 ac {slow_i}

xfast out fast fast_fb vref ibias_fast vdd 0 shaper_fast
vfast fast_fb fast dc 0 ac {fast_v}
ifast_probe 0 fast_fb dc 0 ac {fast_i}

* next stages: the discriminator at code 10000, cal low
vlogic_hi logic_hi 0 {vdd}
vvth vth_src 0 {vref + 0.030}
rvth vth_src vth 1k
xdisc fast vth vref 0 logic_hi 0 0 0 0 disc ibias_disc vdd 0 discriminator
cslow slow 0 1p
cw_out out 0 30f
cw_fast fast 0 20f
cw_disc disc 0 10f

.control
set num_threads=1
alterparam pre_v=1
reset
ac dec 40 1 1G
alterparam pre_v=0
alterparam pre_i=1
reset
ac dec 40 1 1G
alterparam pre_i=0
alterparam slow_v=1
reset
ac dec 40 1 1G
alterparam slow_v=0
alterparam slow_i=1
reset
ac dec 40 1 1G
alterparam slow_i=0
alterparam fast_v=1
reset
ac dec 40 1 1G
alterparam fast_v=0
alterparam fast_i=1
reset
ac dec 40 1 1G

* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 voltage injection, run 2 current injection
setplot ac2
let t = -1/(1-1/(2*(ac1.i(vpre)*v(pre_fb) - ac1.v(pre_fb)*i(vpre)) + ac1.v(pre_fb) + i(vpre)))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac pre_cross when t_db=0 fall=last
meas ac pre_phase find t_deg at=pre_cross
* the phase is unwrapped from 1 Hz, so fold it into -180 to 180 first
let preamp_pm_deg = 180 + pre_phase - 360 * floor((pre_phase + 180) / 360)
echo "preamp_pm_deg = $&preamp_pm_deg"
echo "preamp_crossover_hz = $&pre_cross"
* loop gain inside the shaping band, and at the bottom of the sweep
meas ac preamp_loop_gain_db find t_db at=100k
meas ac preamp_dc_gain_db find t_db at=1
setplot ac4
let t = -1/(1-1/(2*(ac3.i(vslow)*v(slow_fb) - ac3.v(slow_fb)*i(vslow)) + ac3.v(slow_fb) + i(vslow)))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac slow_cross when t_db=0 fall=last
meas ac slow_phase find t_deg at=slow_cross
let slow_pm_deg = 180 + slow_phase
echo "slow_pm_deg = $&slow_pm_deg"
echo "slow_crossover_hz = $&slow_cross"
setplot ac6
let t = -1/(1-1/(2*(ac5.i(vfast)*v(fast_fb) - ac5.v(fast_fb)*i(vfast)) + ac5.v(fast_fb) + i(vfast)))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fast_cross when t_db=0 fall=last
meas ac fast_phase find t_deg at=fast_cross
let fast_pm_deg = 180 + fast_phase
echo "fast_pm_deg = $&fast_pm_deg"
echo "fast_crossover_hz = $&fast_cross"
.endc
.end
