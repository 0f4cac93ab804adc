# the datasheet tests' configuration with the power and pulse threshold rows
include = "signoff/mastrel.limits.toml"

[[bench]]
name = "model"
command = "python3 model/bench.py"

[[bench]]
name = "calib"
command = "python3 benches/calib.py"

[[bench]]
name = "channel"
deck = "benches/channel.sp"
post = "python3 benches/measure.py channel"

[[spec]]
name = "model_enc"
figure = "model.enc_model_e"
max = 250
unit = "e-"
at = { cd = "7p", ileak = "0.05n" }
about = "ENC from the model, 7 pF, 0.05 nA"

[[spec]]
name = "power"
figure = "channel.power_mw"
max = 0.65
unit = "mW"
corners = ["tt"]
at = { cd = "7p", ileak = "0.05n" }
about = "supply power at 1.8 V, idle, from a transient"

[[spec]]
name = "pulse_threshold"
figure = "calib.threshold_error_fc"
min = -0.3
max = 0.3
unit = "fC"
samples = 10
corners = ["tt", "ss_cold", "ff_hot"]
at = { cd = "7p", ileak = "0.05n" }
about = "threshold that 0.3 us pulses see against the programmed one"

[[spec]]
name = "slow_peaking"
figure = "channel.slow_peak_us"
min = 1.5
max = 2.5
unit = "us"
at = { cd = "7p", ileak = "0.05n" }
about = "slow peaking time, within 25% of 2 us"
