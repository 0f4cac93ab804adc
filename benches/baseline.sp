mastrel baseline: deposits at 0.05 nA, the leakage stepped to 0.5 nA, the same deposits again
.param cd=7p tstep=220u tagain=580u
.include channel_static.inc

* detector as in detector.inc, with the leakage stepped and three kinds of deposit at each level
* 59.54 keV lone at 20 us, a pair 20 us apart from 100 us, 122.06 keV at 200 us, then again
* from tagain, 360 us after the step
.param qdep=2.635f q122=5.401f
cdet det 0 {cd}
ileak 0 det pwl(0 0.05n {tstep} 0.05n {tstep+1u} 0.5n)
vqsense qsense det 0
rdet det in 10
isig_lone 0 qsense pulse(0 {qdep/11n} 20u 1n 1n 10n {tagain-20u})
isig_first 0 qsense pulse(0 {qdep/11n} 100u 1n 1n 10n {tagain-20u})
isig_second 0 qsense pulse(0 {qdep/11n} 120u 1n 1n 10n {tagain-20u})
isig_high 0 qsense pulse(0 {q122/11n} 200u 1n 1n 10n {tagain-20u})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf)
tran 10n 795u 0 50n
wrdata baseline.dat v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf)
.endc
.end
