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
op
wrdata noise_levels.dat v(in) v(xch.amp) v(xch.vgrf)

* every device's output noise, integrated and at 20, 80 and 300 kHz
noise v(slow) inoise dec 20 100 100Meg 1
set filetype=ascii
setplot noise4
write noise_devices.raw all
setplot noise3
write noise_device_spectra.raw all
save v(slow) i(vqsense)
tran 5n 20u 0 10n
wrdata noise_pulse.dat v(slow) i(vqsense)

.endc
.end
