# Noise model

The model gives the channel's ENC on the slow output from a handful of scalars, each read from a block run at the corner under test, and adds the Fano spread to give a line's FWHM. `model/bench.py` is the `model` bench of `signoff/mastrel.toml`. It runs two ngspice decks on the blocks that signoff hands it (preamp, pbias and rfbias from their extraction, shaper_slow from its schematic), computes the model, and prints it beside the transistors' ENC from a third analysis in the same run.

## Parameters

| Parameter | Meaning | Block run | Printed as | Estimate printed beside it |
|---|---|---|---|---|
| e_n | series white density at the input (V/sqrt(Hz)) | preamplifier .noise at 1, 4 and 7 pF, median from 100 kHz to 1 MHz | `en_nv` | sqrt(4kT gamma / gm) of the input device, gamma = 2/3 (`en_estimate_nv`) |
| K_f | series 1/f coefficient, e_f^2 = K_f / f (V^2) | same runs, median of f e_f^2 from 20 to 300 kHz | `kf_v2` | none |
| i_n | parallel white density (A/sqrt(Hz)) | same runs, median from 1 to 30 kHz | `in_fa` | 2q(I_F + I_R) + 2q I_leak at Rf's V_DS (`in_estimate_fa`, with `rf_forward_pa`, `rf_reverse_pa` and `rf_vds_mv`) |
| C_in | input capacitance beside the detector | same runs, from 100 kHz to 1 MHz | `cin_pf` | Cgg of the input device (Cgs + Cgd + Cgb, its well being on vdd) + Cf + extracted wiring of `in` (`cin_estimate_pf`) |
| Rf, Cf | feedback network | preamplifier AC transfer, Rf from 100 to 300 Hz, Cf from 30 to 300 kHz | `rf_mohm`, `cf_ff` | none |
| H(f), h_max | gain from `amp` to `slow` and peak per coulomb | shaper block AC run and transient | `model_gain_mv_fc`, `model_peak_us` | the transistors' `transistor_gain_mv_fc`, `transistor_peak_us` |
| e_s | noise of the follower and slow shaper, referred to `amp` (V/sqrt(Hz)) | shaper block .noise over \|H\|, median from 30 to 300 kHz | `es_nv` | none |

The preamplifier block is the preamplifier with its bias cells, the detector model of `benches/detector.inc` and the slow shaper, with the fast shaper's input network (C1 and R1) on `out`. Its .noise runs at `amp` give each device's output noise, which is referred to the input through the transimpedance of the same run and split into the devices' 1/f sources and the rest. The input current noise at the three detector capacitances is then fitted at each frequency as i_n^2 + e_n^2 (2 pi f)^2 (C_d + C_in)^2, with C_in from the quadratic through the three points. The fit's spectra stop there, because every term below is computed from the scalars alone.

The shaper block is the same netlist with `amp` held by a voltage source. Note that this source stands in for the preamplifier only in this characterization run, never in a transistor figure. A transient with the ideal preamplifier's output (a step of Q / Cf that decays with Rf Cf) gives h_max.

Extraction renumbers the devices, so the input device's fingers are found in the netlist by their nets (gate on `in`, drain and source on `fold` and `vdd`), and their gm, Cgg and drain current are summed from the operating point of the preamplifier deck. The wiring of `in` is the sum of the extracted capacitors on `in`, except the one to `fb`, which the measured Cf already contains.

## Terms

The weighting function is W(f) = |Z(f) H(f)| / h_max, with Z = Rf / (1 + j 2 pi f Rf Cf) the ideal preamplifier. Each term is an integral over the run's grid from 100 Hz to 100 MHz, and the terms add in quadrature.

| Term | ENC^2 q^2 | Ideal CR-RC with time constant tau | Function |
|---|---|---|---|
| series white | e_n^2 C^2 ∫ (2 pi f)^2 W^2 df | e^2 e_n^2 C^2 / (8 tau) | `enc_series_white_e` |
| series 1/f | K_f C^2 ∫ (2 pi f)^2 / f W^2 df | e^2 K_f C^2 / 2 | `enc_series_flicker_e` |
| parallel | i_n^2 ∫ W^2 df | e^2 i_n^2 tau / 8 | `enc_parallel_e` |
| shaper | e_s^2 ∫ \|H\|^2 df / h_max^2 | e^2 e_s^2 Cf^2 / (8 tau) | `enc_shaper_e` |

Here C = C_d + C_in. The line width is FWHM = 2.355 w sqrt(ENC^2 + F E / w), with F = 0.115 and w = 3.62 eV.

The transistors' ENC (`enc_transistor_e`) is measured by `benches/measure.py` exactly as the `noise` bench measures `noise.enc_e`: the same .noise sweep on `slow` and the same deposit transient, written to `noise_spectrum.dat` and `noise_pulse.dat` and read by the same function. The only difference is the netlist, which here holds the blocks above rather than the whole channel. `enc_error_pct` is the magnitude of the difference over the transistors' ENC.

The model leaves out the preamplifier's finite loop gain in Z, the follower's load on `amp`, the parallel 1/f noise (about 1 fA/sqrt(Hz) against 7.4 at tt) and the rise of the series density that is not 1/f below 30 kHz (5.5 nV/sqrt(Hz) at 10 kHz at tt). Because e_s is read near the shaper's peak, the shaper term misses the shaper's noise away from it and reads about 10 e- low at tt. Together these put the model 3 to 4% below the transistors.

## Results

The model bench runs at 7 pF (row `model_agreement` of the specification and row `model_enc`), at 12 pF (row `model_agreement_12p`, outside the capacitances that the parameters come from) and at 7 pF and 0 C at tt (row `fwhm_am241`). A run takes 9 to 13 s of wall time for its two ngspice decks. The figures by corner, with each parameter beside its estimate, are in the design notes (Noise model against the transistors).

## Records

| Target | Writes | What it does |
|---|---|---|
| `make spectrum [LINE=co57]` | `build/model/spectrum_am241_0c.png`, `spectrum_co57_0c.png` | runs the bench at tt and 0 C, prints each line's FWHM from the model and from a seeded draw of 200,000 events |
| `make sweep` | `model/records/sweep_<corner>.csv`, `leakage_tt.csv` | ENC from 1 to 7 pF and at 12 pF at each corner, ENC from 0.05 to 0.5 nA at 7 pF and tt, transistors and model |
| `make linearity` | `model/records/linearity_<corner>.csv` | slow amplitude of transistor deposits from 10 to 150 keV at each corner |

Each record names the command that made it in its first line, and the corner, supply, temperature, leakage or capacitance and the cells' netlists in its second.

At 59.54 and 122.06 keV the slow gain differs from its value at 10 keV by -0.2% and -1.4% at tt, -1.2% and -3.8% at ss_cold, and +1.8% and +3.3% at ff_hot (transistors, `make linearity`). The follower and slow shaper alone are linear to 0.1% over the same range at ff_hot, so the change comes from the preamplifier and its feedback.
