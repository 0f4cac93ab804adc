mastrel power-up: supply ramped from zero, resets released, two calibrations, one deposit
.param vref=0.65 cd=7p ileak=0.05n trst=50u tstart=650u tagain={tstart+40u} tdep={tagain+50u}
.include ../circuits/mastrel_top.spice
.include detector.inc

* supply ramp from zero in 10 us; the dc values give the settled operating point
* The bench currents follow from half the supply, because a current source from a supply
* below its load's diode voltage would push that node above the supply.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ipre vdd ibias_pre dc 10u pwl(0 0 5u 0 10u 10u)
irf vdd ibias_rf dc 2u pwl(0 0 5u 0 10u 2u)
irep vdd irep dc 1n pwl(0 0 5u 0 10u 1n)
islow vdd ibias_slow dc 2u pwl(0 0 5u 0 10u 2u)
ifast vdd ibias_fast dc 2u pwl(0 0 5u 0 10u 2u)
idisc vdd ibias_disc dc 4u pwl(0 0 5u 0 10u 4u)
vvref vref_src 0 dc {vref} pwl(0 0 10u {vref})
rvref vref_src vref 1k
cvref vref 0 10p

* The sequencer holds both resets until trst and pulses start at tstart. It then resets the
* logic alone and starts a second calibration, whose code must equal the first, before the deposit.
vpor por_src 0 dc {vdd} pwl(0 0 {trst} 0 {trst+2n} {vdd})
rpor por_src por_n 100
vrst rst_src 0 dc {vdd} pwl(0 0 {trst} 0 {trst+2n} {vdd} {tagain} {vdd} {tagain+2n} 0 {tagain+2u} 0 {tagain+2.002u} {vdd})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+1u} {vdd} {tstart+1.002u} 0
+ {tagain+4u} 0 {tagain+4.002u} {vdd} {tagain+5u} {vdd} {tagain+5.002u} 0)
rstart start_src start 100
vclk clk_src 0 pulse(0 {vdd} 10u 2n 2n 248n 500n)
rclk clk_src clk 100

vvth vth_src 0 dc {vref + 0.030} pwl(0 0 10u {vref + 0.030})
rvth vth_src vth 1k
cvth vth 0 1p

xtop in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done vdd 0 mastrel_top
cslow slow 0 1p

.tran 10n {tdep+20u} 0 50n


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the settled bias, for comparison with the levels at start
op
wrdata powerup_op.dat v(xtop.xch.amp) v(xtop.xch.nsink) v(xtop.xch.vbpf) v(xtop.xch.vcn) v(xtop.xch.vfsf) v(fast) v(vref)

save v(slow) v(fast) v(vref) v(start) v(hit) v(done) v(xtop.l_trim4) v(xtop.l_trim3) v(xtop.l_trim2) v(xtop.l_trim1) v(xtop.l_trim0) i(vdd) i(vqsense) v(vdd)
+ v(xtop.xch.amp) v(xtop.xch.vgrf) v(in) v(xtop.xch.nsink) v(xtop.xch.vfsf) v(xtop.xch.vbpf) v(xtop.xch.vcn) v(xtop.xch.out) v(irep) v(ibias_pre) v(ibias_rf)
run
wrdata powerup.dat v(slow) v(fast) v(vref) v(start) v(hit) v(done) v(xtop.l_trim4) v(xtop.l_trim3) v(xtop.l_trim2) v(xtop.l_trim1) v(xtop.l_trim0) i(vdd) i(vqsense)
wrdata powerup_levels.dat v(vdd) v(xtop.xch.amp) v(xtop.xch.vgrf) v(in) v(xtop.xch.nsink) v(xtop.xch.vfsf) v(xtop.xch.vbpf) v(xtop.xch.vcn) v(xtop.xch.out) v(slow) v(fast) v(irep) v(ibias_pre) v(ibias_rf)
.endc
.end
