# a small configuration for the datasheet tests; the include is looked up beside this file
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
