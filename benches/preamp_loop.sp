mastrel preamp loop: Tian probe between fb and amp
.param cd=7p ileak=0.05n
.param probe_v=0 probe_i=0

vdd vdd 0 {vdd}

* detector
cdet det 0 {cd}
ileak 0 det dc {ileak}
rdet det in 10

* bias currents from vdd
ipre vdd ibias_pre dc 10u
irf vdd ibias_rf dc 2u
irep vdd irep dc 1n
vvref vref_src 0 0.65
rvref vref_src vref 1k
cvref vref 0 10p

* reset released
vpor por 0 0
vpor_n por_n 0 {vdd}

xpre in amp fb out vgrf nsink vbpf vcn vfsf por por_n vdd 0 preamp
xpbias ibias_pre nsink vbpf vcn vfsf por por_n vdd 0 pbias
xrfbias vgrf ibias_rf irep vdd 0 rfbias

* probe: voltage source with its + end on the feedback side, current into that side
vprobe fb amp dc 0 ac {probe_v}
iprobe 0 fb dc 0 ac {probe_i}

* next stage: each shaper's C1 and R1 into its virtual ground, held at vref, and the wire to them.
* The shapers stay schematics, so the deck draws their inputs with the same kit devices.
xc1s_0 smid out sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xc1s_1 smid out sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xc1s_2 smid out sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xc1s_3 smid out sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xr1s_0 smid sr_0 0 sky130_fd_pr__res_high_po_0p35 l=50.7
xr1s_1 sr_0 sr_1 0 sky130_fd_pr__res_high_po_0p35 l=50.7
xr1s_2 sr_1 sr_2 0 sky130_fd_pr__res_high_po_0p35 l=50.7
xr1s_3 sr_2 vref 0 sky130_fd_pr__res_high_po_0p35 l=50.7
xc1f_0 fmid out sky130_fd_pr__cap_mim_m3_1 w=45.10 l=45.10
xc1f_1 fmid out sky130_fd_pr__cap_mim_m3_1 w=45.10 l=45.10
xr1f_0 fmid fr_0 0 sky130_fd_pr__res_high_po_0p35 l=10.2
xr1f_1 fr_0 vref 0 sky130_fd_pr__res_high_po_0p35 l=10.2
cw_out out 0 30f


.control
set num_threads=1
alterparam probe_v=1
reset
ac dec 40 1 1G
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1 1G

* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 voltage injection, run 2 current injection
setplot ac2
let t = -1/(1-1/(2*(ac1.i(vprobe)*v(fb) - ac1.v(fb)*i(vprobe)) + ac1.v(fb) + i(vprobe)))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac crossover when t_db=0 fall=last
meas ac phase find t_deg at=crossover
* the phase is unwrapped from 1 Hz, so fold it into -180 to 180 first
let preamp_pm_deg = 180 + phase - 360 * floor((phase + 180) / 360)
echo "preamp_pm_deg = $&preamp_pm_deg"
echo "preamp_crossover_hz = $&crossover"
.endc
.end
