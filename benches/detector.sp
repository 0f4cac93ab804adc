mastrel detector: the detector model's noise current against 2 q ileak
.param cd=7p ileak=0.05n tdep=5u
.include detector.inc
vdd vdd 0 {vdd}

* A silent 1 kohm meter: at 1 kHz the strip's capacitance is over 20 Mohm, so all of the
* noise current flows through it.
rmeter in 0 1k noisy=0
inoise 0 det dc 0 ac 1

.control
set num_threads=1
op
let leak_a = v(in) / 1k
noise v(in) inoise lin 3 1k 3k
setplot noise1
let shot_ratio = onoise_spectrum[0]^2 / 1e6 / (2 * 1.602176634e-19 * op1.leak_a)
let leak_na = op1.leak_a * 1e9
echo "leak_na = $&leak_na"
echo "shot_ratio = $&shot_ratio"
.endc
.end
