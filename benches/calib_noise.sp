mastrel calib noise: the whole channel's noise at its fast output, for the calib bench
.param cd=7p ileak=0.05n tdep=5u
.include channel_static.inc
.include detector.inc
inoise 0 det dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
noise v(fast) inoise dec 40 100 200Meg
setplot noise2
write calib_noise.raw onoise_total
.endc
.end
