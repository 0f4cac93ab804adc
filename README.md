# mastrel

mastrel is one readout channel for a silicon-strip gamma-ray spectrometer in SKY130: a
charge-sensitive preamplifier whose feedback resistor is a replica-biased weak-inversion MOSFET,
slow (2 us) and fast (0.3 us) CR-RC shapers, and a discriminator whose 5-bit offset trim is set at
power-up by a SystemVerilog state machine, run in ngspice through d_cosim and Verilator. The
preamplifier, its bias cell and the replica bias are drawn in Magic; the shapers, the
discriminator and the logic are schematics.

```
 strip 7 pF, 0.05 nA          +-- follower --+-- shaper_slow (2 us) ---------------> slow
  --10 ohm--> in -- preamp ---+              +-- shaper_fast (0.3 us) --> discriminator --> hit
                  | Cf, Rf, reset                                          ^    ^
     rfbias (vgrf)   pbias (filtered bias, start-up bypass)         vth ---+    +--- calib logic
```

## Results

<!-- results begin -->

Figures from the sign-off run `mastrel` (signoff 1.6c, verdict OPEN, its 26 inputs as in the tree), written by `make datasheet` at the tree's commit 35ddd68. They are figures of runs with pbias, preamp and rfbias extracted by Magic and the other cells as schematics unless a row says otherwise. The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). Mismatch rows run 10 samples a corner.

| figure | tt | ss_cold | ff_hot | limit | least margin |
|---|---|---|---|---|---|
| hits for one 59.54 keV deposit (with seeded noise) | 1 hits | 1 hits | 1 hits | 1 hits | met |
| ENC, 7 pF, 0.05 nA | 155.7 e- | 130.8 e- | 184.8 e- | at most 250 e- | 26% (ff_hot) |
| slow gain | 23.35 mV/fC | 20.92 mV/fC | 25.30 mV/fC | 15 to 30 mV/fC | 16% (ff_hot) |
| slow peaking time | 2.119 us | 2.441 us | 1.774 us | 1.5 to 2.5 us | 2.4% (ss_cold) |
| slow baseline shift, 0.05 to 0.5 nA | 0.000594 mV | 4.32e-05 mV | 0.0458 mV | at most 50 mV | large |
| residual offset after trim, 10 samples a corner | -0.0298 to 0.0510 fC | -0.0237 to 0.0324 fC | -0.0638 to 0.0501 fC | +-0.3 fC | 79% (ff_hot) |
| raw offset before trim, 10 samples a corner (stretch) | -0.0296 to 0.146 fC, sigma 0.0623 fC | -0.0353 to 0.151 fC, sigma 0.0655 fC | -0.0304 to 0.141 fC, sigma 0.0604 fC | printed |  |
| pulse threshold against the programmed one, 10 samples a corner | -0.0373 to 0.0655 fC | -0.0138 to 0.0416 fC | -0.0110 to 0.0882 fC | +-0.3 fC | 71% (ff_hot) |
| preamplifier phase margin, 1 / 3 / 7 pF | 72 / 75 / 77 deg | 70 / 73 / 76 deg | 74 / 76 / 78 deg | at least 55 deg | 28% (ss_cold) |
| slow / fast shaper phase margin | 92 / 90 deg | 92 / 89 deg | 93 / 92 deg | at least 55 deg | 67% (tt) / 62% (ss_cold) |
| supply power at 1.8 V | 0.505 mW |  |  | at most 0.65 mW | 22% |
| model ENC against transistor ENC (model) | 3.827 % | 4.224 % | 2.942 % | at most 15 % | 72% (ss_cold) |
| ENC at typical (stretch) | 155.7 e- |  |  | at most 150 e- | missed by 3.8% |
| 59.54 keV FWHM at 0 C (stretch, model) | 1.258 keV |  |  | at most 1.7 keV | 26% |

Rows of the project's own, from the same run:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| slow gain at 0.5 nA | 20.78 mV/fC | 17.91 mV/fC | 23.30 mV/fC | 15 to 30 mV/fC |
| slow peaking time at 0.5 nA | 1.814 us | 2.010 us | 1.562 us | 1.5 to 2.5 us |
| slow gain, 10 mismatch samples a corner | 20.73 to 25.43 mV/fC over all |  |  | 15 to 30 mV/fC |
| slow peaking time, 10 mismatch samples a corner | 1.766 to 2.457 us over all |  |  | 1.5 to 2.5 us |
| fast peaking time | 0.308 us |  |  | 0.27 to 0.33 us |
| programmed / pulse threshold, and rms noise, 10 samples a corner | 1.616 to 1.651 / 1.588 to 1.714 fC, noise 0.0488 to 0.0502 fC | 1.735 to 1.774 / 1.744 to 1.799 fC, noise 0.0369 to 0.0378 fC | 1.537 to 1.568 / 1.534 to 1.654 fC, noise 0.0608 to 0.0626 fC | printed |
| preamplifier loop gain at 100 kHz, 7 pF | 34.52 dB | 36.78 dB | 31.00 dB | at least 30 dB |
| least V_DS - V_DSAT of the devices that must be saturated | 182.4 mV | 110.3 mV | 153.9 mV | at least 100 mV |
| slow tail against the peak, 0.05 / 0.5 nA | 7.392 / 23.46 % | 9.279 / 25.81 % | 6.023 / 21.22 % | at most 3 % |
| second deposit 20 us after the first against a lone one, 0.05 / 0.5 nA | 7.575 / 11.77 % | 10.00 / 14.15 % | 5.531 / 9.089 % | at most 2 % |
| slow gain at 122.06 keV against 59.54 keV, 0.05 / 0.5 nA | 0.894 / 3.713 % | 1.562 / 4.828 % | 0.439 / 3.145 % | at most 1 % |
| ENC from the model, 7 pF, 0.05 nA (model) | 150.0 e- | 125.4 e- | 179.9 e- | at most 250 e- |
| model ENC against transistor ENC, 12 pF (model) | 2.608 % | 2.978 % | 1.614 % | at most 15 % |
| power-up: hits, 0.05 / 0.5 nA | 1 / 1 hits | 1 / 1 hits | 1 / 1 hits | 1 hits |
| power-up: slow gain, 0.05 / 0.5 nA | 23.35 / 20.78 mV/fC | 20.87 / 17.87 mV/fC | 25.30 / 23.30 mV/fC | 15 to 30 mV/fC |
| power-up: slow peaking, 0.05 / 0.5 nA | 2.122 / 1.815 us | 2.457 / 2.023 us | 1.775 / 1.563 us | 1.5 to 2.5 us |
| power-up: trim code change in a second calibration, 0.05 / 0.5 nA | 0 / 0 codes | 0 / 0 codes | 0 / 0 codes | at most 0 codes |
| power-up: amp and bias lines at start against the settled point, 0.05 / 0.5 nA | 2.017 / 1.518 mV | 0.623 / 0.262 mV | 2.803 / 0.599 mV | at most 5 mV |
| power-up: fast baseline at start against the settled point, 0.05 / 0.5 nA | 0.0253 / 0.00277 mV | 0.0140 / 0.00150 mV | 0.0316 / 0.00263 mV | at most 0.3 mV |
| power-up: excursion beyond the rails during the supply ramp | 1.05e-17 V | 0.000739 V | 4.75e-18 V | at most 0.5 V |
| detector model's noise over 2 q I_leak, 0.05 / 0.5 nA (schematic) | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 1.000 | 0.98 to 1.02 |
| calibration logic: bench failures (RTL) | 0 failures |  |  | 0 failures |
| calibration logic: outputs unknown after reset (RTL) | 0 outputs |  |  | 0 outputs |
| stock flow: routing violations (routed by the stock flow) | 0 violations |  |  | 0 violations |
| stock flow: setup / hold slack, slow corner (routed by the stock flow) | 396.3 / 0.720 ns |  |  | at least 0 ns |
| stock flow: setup / hold slack, fast corner (routed by the stock flow) | 398.5 / 0.0970 ns |  |  | at least 0 ns |

<!-- results end -->

Over the wider box of supplies, temperatures and passives that `make box` runs outside CI, the
slow peak leaves its window in 14 of 34 cases (1.21 to 2.94 us), because the kit's corners move
the shapers' R C by a factor of 1.69 against the window's 1.67. The design notes give the table
and the three attempts. Rows not met and parts not built yet are listed in `signoff/pending`.

## Drawn core

| cell | what | area | its own sign-off |
|---|---|---|---|
| `preamp` | input device (40 fingers of 20/1 and two dummies), folding sinks, regulated cascode, load, native buffer, Cc, Cf (MIM), Rf as the middle of a dummy, Rf, dummy row in deep n-well, reset switches, follower | 25258 um2 | `signoff/preamp.toml`: phase margin 70 to 78 deg, 1 to 7 pF, three corners, extracted |
| `pbias` | sink, load and folding-node references, the four filtered bias lines and their start-up bypass | 19979 um2 | drawn and checked in `signoff/preamp.toml` |
| `rfbias` | input-node copy, 10 replica units of Rf with a dummy at each end in deep n-well, unity buffer to vgrf | 1309 um2 | `signoff/rfbias.toml`: vgrf settles 32 to 48 us after the supply ramp, extracted |

The channel has 46538 um2 of drawn analog core; the shapers and the discriminator are not drawn
yet. Rf and the replica units are the same device at the same 4.0 um pitch, each 2.0 um from its
deep n-well's edge, so that Rf sees what an inner replica unit sees. `rfbias` is to be placed
beside `preamp`, with its replica row parallel to Rf's row and within 100 um of it. The kit's
models have no well-proximity or gradient terms, so this distance is a layout rule, not a
simulated figure.

![preamp](doc/preamp.png)
![pbias](doc/pbias.png)
![rfbias](doc/rfbias.png)

Each cell is one Magic Tcl script in `layout/` that places the kit's devices and wires them with
straight segments; `make draw` writes the GDS into `build/layout/`, and `make pictures` renders
the PNGs above with KLayout.

## Power-up and integration

The chip has two resets. `por_n` closes the preamplifier's reset switch and the bias filters'
bypass, and `rst_n` resets the calibration logic. The release of `por_n` gives one hit with no
deposit, as the followers take `amp` over, so the chip's trigger logic should ignore `hit` until
`done` rises. `circuits/mastrel_top.spice` is an example top level with the calibration logic wired
in, as the channel and power-up benches use it. The datasheet gives its pins with their levels, the
operating conditions, the power-up sequence, the sensitivity to each bias current and the result
over the box. It reads them from the netlists, the benches and the design notes, so a change there
shows up at the next `make datasheet`.

## Noise model

The model in `model/` gives the ENC from a handful of scalars, each read from a block run at the
corner under test and printed beside an operating-point estimate: the input device's white
density e_n (against its gm) and 1/f coefficient, the parallel density i_n (against Rf's forward
and reverse currents and the leakage), the input capacitance (against the input device's Cgg, Cf
and the wiring), Rf and Cf, the slow shaper's transfer as the weighting function, and the
follower's and shaper's own noise. Each term is one closed integral of its scalar against the
weighting function. The `model` bench prints the model beside the transistors' ENC, measured by
the same function that gives `noise.enc_e`, at 7 pF and at 12 pF, outside the capacitances that
the parameters come from, and the line width with the Fano spread (F = 0.115, 3.62 eV a pair).
`model/README.md` has its terms and figures. The records too long for CI are make targets whose
tables are committed in `model/records/`, each naming its command.

| target | gives |
|---|---|
| `make spectrum` | the 59.54 and 122.06 keV lines and their FWHM from the model at tt and 0 C (`LINE=co57` for one) |
| `make sweep` | ENC from 1 to 7 pF and at 12 pF at each corner, and from 0.05 to 0.5 nA at tt, transistors and model |
| `make linearity` | the slow gain from 10 to 150 keV at each corner, transistors |

## Calibration logic

`logic/calib.sv` runs the trim search (5 bits, 4 cycles to settle and 7 votes a bit at 2 MHz).
The `logic` bench builds a self-checking Verilator testbench with a cycle model of the search
(offsets inside and beyond the trim range, a seeded noisy comparator, `start` during a search,
reset in every state) and an Icarus test that counts unknown outputs after reset. The `flow`
bench runs the stock OpenROAD flow on sky130hd with its slow and fast corners, then times the
routed design at each corner with a 5% derate. `make logic-bench` and `make flow` run them.

## Datasheet

`doc/datasheet.md` and its plots are generated by `make datasheet` from the latest
`signoff run` of each configuration and from committed records: the model's
`model/records/sweep_<corner>.csv` for tt, ss_cold and ff_hot, its `model/records/leakage_tt.csv`,
and `doc/records/sensitivity_tt.csv` from `make sensitivity`. A missing record stops it. The results
table above comes from the same figures. `RUN=DIR` points it at another run of
`signoff/mastrel.toml`.

## Use

    make typical     # the channel bench at tt
    make test        # what CI runs: pytest, the channel's sign-off, then make layout
    make draw        # the drawn core into build/layout
    make layout      # draw, then DRC, LVS, extraction and the cells' own benches, with their figures
    make signoff     # every configuration in signoff/, each once
    make budget      # noise power by block at each corner, schematic
    make box         # the channel over the box of the specification's ranges (about 15 min)
    make sensitivity # the noise bench at tt with each bench bias moved on its own (about 2 min)
    make datasheet   # doc/datasheet.md and the results above, from the latest sign-off runs

A fresh clone needs nothing else. Each target builds what its benches use: the calibration
logic's d_cosim library, the drawn core, and a Python environment in `build/venv` with the
packages pinned in `tools/requirements.txt`. The environment is made again only when that list
changes, and its `bin` comes first on the `PATH` of every recipe, so the benches' `python3`
scripts run in it too.

`make noise CD=1p`, `make calib`, `make baseline` and `make loop` run the other benches at tt.
`CD` is the detector capacitance from 1p to 7p, `SWEEP_CD` a list of them with commas between
them, and `LINE` is `am241`, `co57` or both with a comma. A value outside these stops the target before any run.
`make layout` runs every configuration in `signoff/` except `mastrel.toml` and the limits files,
so a cell drawn later joins by adding its own. `make pictures` needs a Python with the KLayout
module in `PYTHON_EXE` (by default `/opt/eda/bin/python3`).

The project needs `signoff`, the sign-off tool of this machine, with ngspice, Verilator, Icarus,
Yosys, OpenROAD with its flow at `$FLOW_HOME`, Magic, netgen and the SKY130 kit under
`$PDK_ROOT`. `.ci/run` installs make, g++, git and python3-venv, checks these tools, then runs
`make test` and `make datasheet`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.
