kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 250
unit = "e-"
at = { cd = "7p", ileak = "0.05n" }
about = "ENC, 7 pF, 0.05 nA"

[[spec]]
name = "slow_gain"
figure = "channel.slow_gain_mv_fc"
min = 15
max = 30
unit = "mV/fC"
at = { cd = "7p", ileak = "0.05n" }
about = "slow charge gain"

[[spec]]
name = "preamp_phase_margin"
figure = "loop.preamp_pm_deg"
min = 55
unit = "deg"
at = { cd = ["1p", "7p"] }
about = "preamplifier loop phase margin"

[[spec]]
name = "residual_offset"
figure = "calib.residual_fc"
min = -0.3
max = 0.3
unit = "fC"
samples = 2
at = { cd = "7p", ileak = "0.05n" }
about = "discriminator offset after trim"

[[spec]]
name = "raw_offset"
figure = "calib.raw_fc"
stretch = true
statistic = "sigma"
unit = "fC"
samples = 2
at = { cd = "7p", ileak = "0.05n" }
about = "discriminator offset before trim"

[[spec]]
name = "detector_shot_noise"
figure = "detector.shot_ratio"
min = 0.98
max = 1.02
at = { ileak = "0.05n" }
about = "detector model's noise over 2 q ileak"
