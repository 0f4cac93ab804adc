mastrel baseline: a deposit at 0.05 nA, leakage stepped to 0.5 nA, the same deposit again
.param cd=7p tdep=20u tstep=40u tdep2=400u
.include channel_static.inc
cdet det 0 {cd}
* 0.05 nA, then 0.5 nA from tstep
ileak 0 det pwl(0 0.05n {tstep} 0.05n {tstep+1u} 0.5n)
isig 0 qsense pulse(0 {2.635f/11n} {tdep} 1n 1n 10n {tdep2-tdep})
vqsense qsense det 0
rdet det in 10

.control
set num_threads=1
save v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf)
tran 10n 420u 0 50n
set wr_singlescale
set wr_vecnames
wrdata baseline.dat v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf)
.endc
.end
