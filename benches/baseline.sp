mastrel baseline: lone, paired and 122 keV deposits at 0.05 nA, then the same at 0.5 nA
.param cd=7p ileak=0.05n tdep=20u
.include channel_static.inc
.include detector.inc

* deposits: 59.54 keV lone at 20 us, a pair 20 us apart from 100 us, 122.06 keV at 200 us
.param q122=5.401f
isig_first 0 qsense pulse(0 {qdep/11n} 100u 1n 1n 10n 1)
isig_second 0 qsense pulse(0 {qdep/11n} 120u 1n 1n 10n 1)
isig_high 0 qsense pulse(0 {q122/11n} 200u 1n 1n 10n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf) v(xch.pz) v(xch.pzb)
tran 10n 215u 0 50n
wrdata baseline_low.dat v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf) v(xch.pz) v(xch.pzb)
alterparam ileak=0.5n
reset
tran 10n 215u 0 50n
wrdata baseline_high.dat v(slow) i(vqsense) v(in) v(xch.amp) v(xch.out) v(xch.vgrf) v(xch.pz) v(xch.pzb)
.endc
.end
