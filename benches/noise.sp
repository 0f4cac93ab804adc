mastrel noise: ENC on the slow output, gain from a transient in the same deck
.param cd=7p ileak=0.05n tdep=5u
.include channel_static.inc
.include detector.inc
* the same detector current as a unit ac source for .noise
inoise 0 det dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(slow) inoise dec 50 100 100Meg
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
save v(slow) i(vqsense)
tran 5n 20u 0 10n
wrdata noise_pulse.dat v(slow) i(vqsense)
.endc
.end
