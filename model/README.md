# Noise model

The model gives the channel's ENC on the slow output from a few block runs made at the corner under test, and adds the Fano spread to give a line's FWHM. `model/bench.py` is the `model` bench of `signoff/mastrel.toml`. It runs two ngspice decks on the blocks that signoff hands it (preamp, pbias and rfbias from their extraction, shaper_slow from its schematic) and prints the model's ENC beside the transistors' own .noise ENC from the same run.

## Block runs

The preamplifier block is the preamplifier with its bias cells, the detector model of `benches/detector.inc` and the slow shaper, with the fast shaper's input network (C1 and R1) on `out`. Its runs give:

- the transimpedance from the detector to `amp`, from which Rf is read as 1 / Re(Y) between 100 and 300 Hz and Cf as Im(Y) / 2 pi f between 30 and 300 kHz,
- every device's output noise at `amp` at 1, 4 and 7 pF, each referred to the input through the transimpedance of its own run and split into its 1/f source and the rest,
- the transistors' ENC at the run's own detector capacitance, computed as `benches/noise.sp` does (output noise on `slow` over the gain of a transient deposit).

The input noise current of each part is then fitted at every frequency as i_n^2 + e_n^2 (2 pi f)^2 (C_d + C_in)^2. C_in is taken first from the quadratic through the three capacitances between 100 kHz and 1 MHz, where the series noise dominates. It contains the input device's gate capacitance, Cf and the wiring of `in`, and comes out near 2.4 pF at tt.

The shaper block is the same netlist with `amp` held by a voltage source. Note that this source stands in for the preamplifier only in this characterization run, never in a transistor figure. Its AC run gives the gain H(f) of the follower and shaper_slow, its .noise run gives the noise of the follower, the shaper and their bias at `slow`, and a transient with the ideal preamplifier's output (a step of Q / Cf decaying with Rf Cf) gives the peak per unit charge and the peaking time.

## Terms

The weighting function is W(f) = |Z(f) H(f)| / h_max, with Z = Rf / (1 + j 2 pi f Rf Cf) the ideal preamplifier and h_max the peak per coulomb. Every term is an integral over the run's frequency grid from 100 Hz to 100 MHz.

| Term | ENC^2 q^2 | Function |
|---|---|---|
| series white | (C_d + C_in)^2 ∫ e_w^2 (2 pi f)^2 W^2 df | `enc_series_white_e` |
| series 1/f | (C_d + C_in)^2 ∫ e_f^2 (2 pi f)^2 W^2 df | `enc_series_flicker_e` |
| parallel | ∫ i_n^2 W^2 df | `enc_parallel_e` |
| shaper | ∫ v_o^2 df / h_max^2 | `enc_output_e` |

The parallel term contains Rf's own spectrum as the kit's model gives it and the leakage's shot noise from the detector model. Every part comes from the devices' own spectra rather than from a white formula such as 4kT/Rf + 2 q I, so the series 1/f noise, the bias cells and the shaper are all in. The line width is FWHM = 2.355 w sqrt(ENC^2 + F E / w), with F = 0.115 and w = 3.62 eV.

The model leaves out the preamplifier's finite loop gain in Z and the follower's load on `amp`. The fast shaper and the discriminator are not in the block runs, apart from the fast shaper's input network on `out`, so neither figure of this bench contains them. The transistors' ENC of this bench is within 0.1 e- of the `noise` bench on the whole channel at each corner (166.7, 141.4 and 196.6 e-, extracted core).

## Results

Typical, ss_cold and ff_hot at 7 pF and 0.05 nA, runs `build/signoff/model.tt`, `model.ss_cold` and `model.ff_hot` (extracted core, schematic slow shaper):

| Corner | Model (e-) | Transistors (e-) | Error | Series white | Series 1/f | Parallel | Shaper |
|---|---|---|---|---|---|---|---|
| tt | 167.9 | 166.8 | 0.6% | 118.9 | 71.8 | 73.0 | 59.8 |
| ss_cold | 140.2 | 141.5 | 0.9% | 82.2 | 62.6 | 78.3 | 53.5 |
| ff_hot | 203.6 | 196.7 | 3.5% | 159.3 | 77.9 | 66.9 | 74.2 |

The 59.54 keV line at tt and 0 C is 1.40 keV wide (model). Because the series and parallel split uses 7 pF, the agreement there is partly by construction. The capacitance sweep (`make sweep`, `model/records/sweep.csv`) checks the model at 2, 3, 5 and 6 pF too, where it stays within 0.7% of the transistors, with a slope of 10.4 e-/pF against their 10.2 e-/pF.

## Records

| Target | Writes | What it does |
|---|---|---|
| `make spectrum LINE=co57` | `build/model/spectrum_co57.png` | runs the bench at tt, prints the line's FWHM from the model and from a seeded draw of 200,000 events |
| `make sweep` | `model/records/sweep.csv` | ENC from 1 to 7 pF at tt, transistors and model |
| `make linearity` | `model/records/linearity_<corner>.csv` | slow amplitude of transistor deposits from 10 to 150 keV at each corner |

Each record names the command that made it in its first line.

At 59.54 and 122.06 keV the slow gain differs from its value at 10 keV by -0.2% and -1.4% at tt, -1.2% and -3.8% at ss_cold, and +1.8% and +3.3% at ff_hot (transistors, `make linearity`). The follower and slow shaper alone are linear to 0.1% over the same range at ff_hot, so the change comes from the preamplifier and its feedback.
