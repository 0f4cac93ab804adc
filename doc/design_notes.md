# mastrel design notes

Each entry is a failure met while building the channel, with its cause and its fix, or a
figure still missed with the attempts made on it. Figures are schematic unless marked
otherwise, and name the bench and corner that gave them.

## Preamplifier bias noise dominated the ENC

The first whole-channel `noise` run at tt gave 1481 e-. The per-device summary of the
.noise analysis put 4.2 of the 4.4 mV rms at the slow output on the preamplifier's bias
diode (nfet_01v8, 2/2). Its 1/f noise reached the folding node through the 16 times larger
sink mirror, so it acted as input noise. The preamplifier's bias was reworked (larger
bias devices, filtered mirror gate), and the same bench then gave 169 e- at tt.

## Replica current had no path into the replica

In a first cut of `rfbias` the `irep` port was left unconnected to the replica's gate and
drain, so Rf carried no current, `in` floated and the operating point put `amp` near
0.6 V. The replica's drain and gate now take `irep` directly.

## Input device flavour

With pfet_01v8 as the input device, the input sat about 1.06 V below vdd at tt, which
left the NMOS cascode in triode. The input device and its copy in `rfbias` are
pfet_01v8_lvt, which puts `in` near 1.30 V at tt (`baseline` bench).

## Power-up: the bias filters, not vgrf

A first `powerup` run (supply and bench currents ramped from zero in 10 us, reset held for
400 us) left the channel dead at every corner. A first note blamed `vgrf`, charged by the
replica's 1 nA, but with the bias lines saved the cause was clear: `vgrf` settles by 100 us,
while the filtered bias lines do not. Their pass devices (pfet_01v8_lvt 0.42/20, gate at vss) sit
in subthreshold while the lines are low, so they charge the filter capacitors in milliseconds.
At 450 us the follower sink's gate `vfsf` was at 0.053 V and `nsink` at 1.03 V, `out` stayed at
1.54 V, and the deposit gave 0.009 mV/fC at `slow`.

The fix has two parts, both held closed by a new power-on reset pad `por_n`, which is separate
from the logic's `rst_n`:

- The bias reference and its filters are now a cell of their own, `pbias`. Each filter has a
  transmission gate across it that is closed during power-on reset.
- A minimum transmission gate across Cf and Rf (`in` to `fb`) holds `amp` at `in` during reset,
  so that `amp` does not have to slew down from a rail on Rf's 50 pA.

We kept `por_n` apart from `rst_n` because the reset switch moves `amp` by Rf's V_DS (17 mV at
tt), which then settles through Rf for about 100 us. Tying it to the logic reset would disturb
every calibration that follows a logic reset. The noise benches hold `por_n` high, so .noise sees
the filters open.

The first bypass gates were regular-Vt 0.42/0.5 pairs. At ss_cold they were nearly off at 1.1 V,
and `nsink` was still 85 mV short of its level at `start` (200 us). The trim then came out at 17
against 16 from a settled channel, and the slow gain at 0.5 nA fell to 14.0 mV/fC. The gates are
now lvt, and the `powerup` bench compares `amp`, `nsink`, `vbpf` and `vcn` at `start` with an
operating point of the same deck at its final supply (row `powerup_bias`).

The reset switch's PMOS was lvt at first. At ff_hot `in` sits only 0.31 V below its gate, and it
leaked 9 pA around Rf. It is now regular Vt.

After the release at 50 us, `amp` settles within about 100 us at every corner, and the fast
baseline at `start` (200 us) is within 0.3 mV of its settled value (row `powerup_baseline`). The
supply must be within its range for at least 40 us before `por_n` rises, because a release with
the supply at 0.8 V left the channel dead at ss_cold (a scratch `powerup` run with the release at
5 us: 0 hits, `nsink` at 0.55 V at 305 us). The sequence is in the README.

The follower sink's filtered gate `vfsf` sits 10 mV below its operating-point level at ss_cold
after the release and does not move within the run (`powerup` at ss_cold, `vfsf` saved). We read
this as a pass device of gigaohms there (a source at 0.66 V and the gate at vss), so that the
operating point is set by junction leakage and reached only over seconds; no run that long was
made. The row `powerup_bias` leaves `vfsf` out, and the bench prints it as `vfsf_error_mv`. At tt
and ff_hot it is within 1 mV.

In the first version of this bench the leakage was an ideal current that ran from time zero, so
with the supply at 0 V it drove `in` to 17 V. The detector's leakage is now proportional to the
supply, and the bench currents start at half the supply. Row `powerup_rails` holds every saved
node within 0.5 V of the rails.

## The first planted fault did not fail its row

Tying Rf's p-well to vss (a slip the plan suggested) left the preamplifier working at tt:
`amp` fell by 170 mV and the slow baseline still moved by 0.015 mV, well inside the row.
The next fault was a replica whose sources and wells are strapped to vss, which leaves Rf off
so that the leakage rails the preamplifier. It voided the baseline run, so it was aimed at the
`function` row, where it read 0 hits at every corner. Once `rfbias` was drawn, the benches
simulate its extraction and a patch of its schematic no longer reaches them. The circuit fault
is now in the discriminator, which stays a schematic: the threshold mux takes `cal` with the
wrong polarity, so after the search the comparator sits at its trip point and fires on the
channel bench's noise (row `function`). The layout has its own fault: the via from Rf's drain
to `in` left out of `layout/preamp.tcl`, caught by LVS in `signoff/preamp.toml`.

## Gating the hit output with cal

The search trips the comparator at every step, and each trip reached `hit`. A first fix
replaced the hit buffer with an and2b cell, `hit = disc and not cal`. In the `powerup` run at
tt this made a hit 3 ns after `done` rose: the last vote had left the comparator high, and
`cal` fell before the comparator had settled against `vth`. The logic now has a `mute` output,
which rises with `cal` and falls five clock cycles after it (four of history and its own register), and `hit` is an and3b of `disc`,
`mute` inverted and `l_por_n`. The last input covers power-on reset, when the logic's own reset
clears `mute`; without it `hit` pulsed twice during the ss_cold ramp.

## The residual offset at nominal was the noise, not kickback

The `calib` bench at tt gave a residual of -2.69 mV with one hit buffer and -1.54 mV with
another, and the mean of `fast` followed the comparator's state, which looked like kickback.
The same bench run without its injected noise (a scratch copy, tt and ff_hot, no mismatch)
gives 0.012 mV and -0.15 mV, and `fast` in the quiet channel run stays at 2.172 mV above
`vref` whatever the comparator does. The nominal residual is one draw of the seeded noise
on a 7-vote majority, and `fast` is high when the comparator is because the noise puts both
there. There is no systematic part to remove. The half-LSB step steered by `cal` centres the
quantisation: the search stops with the trip point up to one LSB above the baseline, and one
DAC unit (half an LSB) on the threshold side during `cal` moves that to plus or minus half.

## Seeded noise sets the time step

The channel bench injects the calibration bench's seeded noise for its hit count. A held value
every 10 ns forced ngspice to a point every 10 ns, and the channel bench went from 30 s to more
than 5 min at tt. The hold is now 50 ns, still far above the fast shaper's band, and the sizing
integrates the fast output's power gain against the hold's sinc^2 spectrum. Noise also moved the
slow peak's time by 8% on the flat top of the pulse, so gain and peaking come from a quiet run in
the same deck, whose random source holds zero for 100 us and sets no time points.

## Leakage shot noise in the detector model

ngspice's current sources make no noise, so the ENC left out the leakage's own 2 q I shot
noise. The detector model now adds it from a resistor of 2kT/(q I_leak) in a loop of its own,
copied into `det` by a unit CCCS, with tc1 = 1/300.15 so that it holds at every temperature.
The `detector` bench gives 1.0000 of 2 q I_leak at tt (0.05 nA) and ff_hot (0.5 nA), and 1.00002
at ss_cold (0.05 nA), and the ENC at tt went from 169 to 172.5 e- (`noise` bench).

## Discriminator trim

The first sizing gave an LSB of 1.8 mV, because the input pair's gm/I is only about
22 per volt and the unit current came out at 37 nA; the DAC feed was cut until the LSB was
1.01 mV at tt. The LSB then drifted beyond n kT/q with corner (0.66 mV at ss_cold)
because the feed mirror mixed L = 4 and L = 7; the reference diode and the feed now share
L = 7 (0.73, 1.01 and 1.28 mV at ss_cold, tt and ff_hot). Units of 0.5/8 gave a
differential nonlinearity of up to 0.79 LSB at the MSB step over mismatch; units of 0.42/16
bring the worst of 64 seeds to 0.54 LSB. These figures come from block decks of the
discriminator alone, ramped at 1 mV/us, schematic.

## Noise budget by block

`make budget` runs the `noise` deck at each corner on the schematic (7 pF, 0.05 nA) and splits
the slow output's noise power by block. In the drawn cells the schematic carries no estimated
wire loads, because LVS compares it with the layout, so these runs leave out the input's
121 fF of wiring.

| block | tt | ss_cold | ff_hot |
|---|---|---|---|
| input device | 43.2% | 37.3% | 45.7% |
| Rf | 14.8% | 24.2% | 8.5% |
| folding sinks and their resistors | 16.0% | 11.2% | 19.2% |
| rest of the preamplifier (load, cascode, follower) | 3.2% | 2.6% | 4.0% |
| preamplifier bias and filters | 6.1% | 3.1% | 7.2% |
| replica bias | 0.2% | 0.5% | 0.1% |
| slow shaper | 11.4% | 13.1% | 12.1% |
| leakage shot noise | 4.5% | 7.5% | 2.6% |

The input device and Rf make 58%, 61% and 54% of the noise. Two changes got there from the
first landing: each filter pass device became two L = 20 devices in series, and the cascode
gate got a filter of its own, because its diodes' noise reached the folding node. The ENC at tt
went from 172.5 to 164.8 e- (`noise` bench, schematic). The folding sinks are the next largest
part, and their degeneration is held to 0.27 V by the headroom of `fold` at ss_cold. The stretch
row of 150 e- at tt is not met.

Rf's noise current at 20, 80 and 300 kHz is 1.06 (tt), 0.97 (ss_cold) and 1.12 (ff_hot) times
2 q (I_F + I_R) at its V_DS of 17, 12 and 22 mV, and flat across the three frequencies. The kit
gives it shot noise at this bias, not the 1.4 to 1.8 times that the plan allowed for.

After the margin work (regulated cascode, sinks at 0.37 V, Rf at a larger V_DS, PMOS-input
shapers) the same command gives the table below. Rf's noise is 1.21, 1.17 and 1.23 times
2 q (I_F + I_R) at V_DS of 30, 26 and 34 mV.

| block | tt | ss_cold | ff_hot |
|---|---|---|---|
| input device | 49.7% | 42.0% | 55.0% |
| Rf | 12.2% | 18.5% | 7.5% |
| folding sinks and their resistors | 11.8% | 7.5% | 16.1% |
| rest of the preamplifier (load, regulated cascode, buffer, follower) | 4.3% | 3.7% | 4.6% |
| preamplifier bias and filters | 2.8% | 1.8% | 2.9% |
| replica bias | 0.4% | 0.8% | 0.2% |
| slow shaper | 12.7% | 16.0% | 9.9% |
| leakage shot noise | 5.3% | 8.9% | 3.1% |

## Slow gain and peaking with 0.5 nA

At 0.5 nA Rf's resistance is ten times lower, so the preamplifier's output decays in about 5 us
at ss_cold, and the slow pulse loses height and peaks early. The slow shaper's R2 went from 27 to
33 units of R1 (C2 scaled to match), which puts the gain at 22.1 mV/fC at tt and 16.2 mV/fC at
ss_cold with 0.5 nA (`baseline` bench, extracted core). A pole-zero copy of Rf at the shaper input
does not fit this channel, because no node there sits at the level of `in`.

The slow shaper's OTA tail went from 11 to 22 uA, so that its bandwidth adds less to the peaking
over temperature, and the shaper's resistor unit was set so that ss_cold at 0.05 nA (2.40 us) and
ff_hot at 0.5 nA (1.56 us) leave about equal margin to 2.5 and 1.5 us (`channel` and `baseline`
benches in CI's sign-off run, extracted core).

## Slow peaking over the box

`make box` runs the channel bench once over the specification's box: ss and ff, 1.62 and 1.98 V,
-40 and 85 C, the passives at both ends against each (res and cap both high, or both low), 0.05
and 0.5 nA, plus tt at 1 pF. The drawn cells are extracted, the rest schematic. It took 929 s.
Every case gives one hit (and tt at 1 pF too), and the slow gain lies between 15.2 and 26.0
mV/fC. The slow peak leaves its window in 14 of 34 cases:

| transistors | supply | temperature | passives | 0.05 nA | 0.5 nA |
|---|---|---|---|---|---|
| ss | 1.62 V | -40 C | high | 2.40 us | 1.92 us |
| ss | 1.62 V | -40 C | low | 1.50 us | 1.23 us |
| ss | 1.62 V | 85 C | high | 2.73 us | 2.32 us |
| ss | 1.62 V | 85 C | low | 1.70 us | 1.48 us |
| ss | 1.98 V | -40 C | high | 2.41 us | 1.90 us |
| ss | 1.98 V | -40 C | low | 1.49 us | 1.21 us |
| ss | 1.98 V | 85 C | high | 2.74 us | 2.31 us |
| ss | 1.98 V | 85 C | low | 1.70 us | 1.47 us |
| ff | 1.62 V | -40 C | high | 2.56 us | 2.02 us |
| ff | 1.62 V | -40 C | low | 1.59 us | 1.29 us |
| ff | 1.62 V | 85 C | high | 2.92 us | 2.47 us |
| ff | 1.62 V | 85 C | low | 1.81 us | 1.56 us |
| ff | 1.98 V | -40 C | high | 2.59 us | 2.01 us |
| ff | 1.98 V | -40 C | low | 1.61 us | 1.29 us |
| ff | 1.98 V | 85 C | high | 2.94 us | 2.47 us |
| ff | 1.98 V | 85 C | low | 1.81 us | 1.56 us |
| tt | 1.8 V | 27 C | typical | 2.13 us | 1.77 us |

The three corners of the sign-off pair high passives with cold and low passives with heat, and
the poly's temperature coefficient then cancels part of the process spread. Across the box, the
passives' corners alone move the peak by a factor of 1.60 (2.40 against 1.50 us at ss, -40 C),
the window allows 1.67, and temperature (about 14%) and 0.5 nA (about 20%) come on top. No
centring of the shaper's RC fits the box. The attempts so far:

1. The OTA's tail doubled, so that its bandwidth adds less over temperature. The ratio of the
   slow peak at ss_cold (0.05 nA) to that at ff_hot (0.5 nA) stayed at 1.54, so the OTA was not
   where the spread comes from.
2. The shaper's RC centred between ss_cold at 0.05 nA and ff_hot at 0.5 nA (this run).
3. Wider poly for R1 and R2, to take the width tolerance out of the corner spread. A deck of the
   four res_high_po widths and one MIM square at the box's two ss, -40 C passive corners (scratch
   config of `make box`'s corners) gave a high-to-low resistance ratio of 1.335 at 0.35, 0.69, 1.41
   and 2.85 um alike, and 1.266 for the MIM. The kit's corner moves the sheet resistance (277 to 370
   ohm/sq) and the MIM's area capacitance (1.78 to 2.23 fF/um2), not the widths, so R C alone spans
   1.69 against the window's 1.67. The low-value poly (x1.22) and n-diffusion (x1.15) spread less,
   but R2 would need 13,000 to 35,000 squares, so they were not tried in the shaper.

No fixed R C from the kit's passives fits the box, whatever its centre. What is left is a time
constant that is tuned against a reference, such as a replica-tuned resistor in both shapers or a
trim of R2 against the 2 MHz clock, which is not built.

The miss is listed in `signoff/pending` with its figures.

## Noise model against the transistors

A first plan built the parallel noise from 4kT/Rf and 2 q I_leak and missed the transistors by
40% (design review, R7). The next model took every device's noise at `amp` from .noise, referred
it to the input through the real transimpedance and integrated it against the ideal one, so it
re-integrated the transistors' own spectrum whatever its split into terms. It agreed within 0.6%
at tt, but so did a model with no split at all, or with C_in doubled, or with the 1/f, parallel
or shaper term doubled (design review, E8). Its term table was checked by nothing.

The model now sees only scalars. From the preamplifier block's .noise at 1, 4 and 7 pF we read
the series white density e_n, the series 1/f coefficient K_f (e_f^2 = K_f / f), the parallel white
density i_n and the input capacitance C_in, each as a median over the band where its term weighs
most. Rf and Cf come from the block's AC transfer, and the shaping H(f) and the noise e_s of the
follower and slow shaper (referred to `amp`) from a run of the shaper block alone. Each term is
then a closed integral of one scalar against the weighting function. `model/README.md` gives the
bands and the formulas.

Each parameter is printed beside an estimate from the operating point of the same run. For e_n
we take sqrt(4kT gamma / gm) with gamma = 2/3 and gm summed over the input device's 40 fingers,
which extraction renumbers, so they are found by their nets. The estimate is the input device
alone, so the folding sinks and the bias lines make the difference (about 1.5 times in power at
tt). For i_n we take 2q(I_F + I_R) + 2q I_leak, with I_F - I_R = I_leak and I_F / I_R = exp(V_DS /
U_T) at Rf's own V_DS. If the rest of i_n is the leakage's 2q I_leak, the kit makes Rf's noise
about 1.3 times 2q(I_F + I_R) at tt, in the direction that R12 of the design review found. For
C_in we add the input device's Cgg, the measured Cf and the extracted capacitance from `in` to
every net but `fb`. That sum is 0.1 pF short. It leaves out the junctions and gates
of Rf and of the reset switches on `in`, and any overlap capacitance that Cgg does not report.

`model` bench (preamp, pbias and rfbias extracted, shaper_slow schematic, 0.05 nA), runs
`build/signoff/model.<corner>` of `signoff sim signoff/mastrel.toml model --corner <corner>
--samples 0`:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| e_n (nV/sqrt(Hz)) | 2.74 | 2.10 | 3.31 |
| estimate from the input device's gm (nV/sqrt(Hz)) | 2.23 | 1.78 | 2.59 |
| input device gm (mS) at 156 uA | 2.21 | 2.70 | 1.97 |
| K_f (1e-13 V^2) | 3.18 | 2.59 | 3.64 |
| i_n (fA/sqrt(Hz)) | 7.41 | 7.16 | 7.57 |
| estimate 2q(I_F + I_R) + 2q I_leak (fA/sqrt(Hz)) | 6.84 | 6.72 | 6.92 |
| Rf's V_DS (mV) | 30.0 | 24.8 | 34.1 |
| Rf's I_F / I_R (pA) | 72.9 / 22.9 | 70.6 / 20.6 | 74.8 / 24.8 |
| C_in (pF) | 2.55 | 2.37 | 2.69 |
| estimate Cgg + Cf + wiring (pF) | 2.44 | 2.27 | 2.58 |
| Rf (Mohm) | 434 | 346 | 511 |
| Cf (fF) | 159.3 | 179.9 | 141.3 |
| e_s (nV/sqrt(Hz)) | 74.6 | 65.6 | 82.7 |
| series white at 7 pF (e-) | 108.1 | 75.5 | 145.0 |
| series 1/f at 7 pF (e-) | 65.6 | 58.3 | 70.9 |
| parallel (e-) | 64.1 | 67.5 | 59.4 |
| shaper (e-) | 49.1 | 45.4 | 52.9 |
| model at 7 pF (e-) | 150.0 | 125.4 | 179.9 |
| transistors at 7 pF (e-) | 156.0 | 130.9 | 185.4 |
| error at 7 pF | 3.8% | 4.2% | 2.9% |
| model at 12 pF (e-) | 208.9 | 167.4 | 257.4 |
| transistors at 12 pF (e-) | 214.5 | 172.6 | 261.6 |
| error at 12 pF | 2.6% | 3.0% | 1.6% |

The 12 pF point lies outside the three runs that the parameters come from, so the row
`model_agreement_12p` (at most 15% at every corner) checks the model where it has to extrapolate.
The model reads 3 to 4% low everywhere. At tt, 3.5 e- of the 6 e- come from the shaper term, whose
e_s is read near the shaper's peak. With the shaper's whole spectrum integrated instead, as the old
model did, that term was 58.9 e- (run `build/signoff/model.base.tt` before this change), and the
model would read 1.6% low. The rest is not split further. The model leaves out two parts that
would raise it: the series density that is not 1/f below 30 kHz, which rises to 5.5 nV/sqrt(Hz) at
10 kHz, and the parallel 1/f noise of about 1 fA/sqrt(Hz).

The transistors' ENC of the model bench comes from the noise bench's own function on the same
analyses, while the model uses none of it. A slip in that function therefore fails
`model_agreement` too. With the gain per electron halved in `benches/measure.py` (a factor of 2 in
the charge, as in E9 of the design review), the model bench on a patched copy gave 51.9% at tt. At
tt the model bench's transistors give 156.0 e- and the `noise` bench on the whole channel gives
155.7 e- (run `build/signoff/noise.tt`), 0.2% apart.

The planted fault `model_series_white_doubled` (the weighting integral takes 4 pi f for the
angular frequency, which doubles the series white term alone) moved `enc_error_pct` at 7 pF from
3.8 to 53.8% at tt, from 4.2 to 38.4% at ss_cold and from 2.9 to 66.7% at ff_hot (model bench on a
patched copy of the tree, one corner at a time). The series white term is the largest at every
corner, which is why it was chosen. From the same tt run's terms, doubling one of the smaller
terms instead would give 20.6% for the 1/f term, 19.6% for the parallel term and 10.5% for the
shaper term. The last would not be caught. With C_in doubled the error would be 15.0%. These
four figures are arithmetic on the printed terms, not runs.

The existing fault `pbias_reference_on_vss` starves the input device to 34 uA. The model on the
patched copy gives 242.3 e- at tt, 202.4 e- at ss_cold and 287.9 e- at ff_hot against the
transistors' 245.4, 204.7 and 290.1 e-, so `model_enc` fails at ff_hot.

`make sweep` writes the ENC against detector capacitance at each corner and against leakage at tt
(records in `model/records/`, runs `build/signoff/model.sweep.<corner>` and
`build/signoff/model.leakage.tt`). The error falls with capacitance, from 6.6% at 1 pF to 2.6% at
12 pF at tt, 6.6 to 3.0% at ss_cold and 6.2 to 1.6% at ff_hot. It is largest at 1 pF, where the
shaper term, which reads low, weighs most. At 7 pF and tt it falls from 3.8% at 0.05 nA to 0.7% at 0.5 nA.
Note that at 12 pF the ENC at ff_hot is 257 e-, above the 250 e- that the specification sets at
7 pF, so a run of the bench with `--at cd=12p` at ff_hot reports `model_enc` as missed.

`make spectrum` runs the bench at tt and 0 C and draws both lines, each figure named with its
temperature (`build/model/spectrum_am241_0c.png` and `spectrum_co57_0c.png`). With 141.0 e- the
lines are 1.258 keV wide at 59.54 keV and 1.314 keV at 122.06 keV (model, run
`build/signoff/model.spectrum`).

## Slow gain against energy

The plan expected the weak-inversion Rf to make the slow gain fall by 2 to 3% at 59.54 keV and 5
to 9% at 122 keV. The transistor runs of `make linearity` (extracted core) give -0.2 and -1.4% at
tt, -1.2 and -3.8% at ss_cold, and +1.8 and +3.3% at ff_hot, against the gain at 10 keV. The
follower and slow shaper alone are linear to 0.1% at ff_hot from 10 to 150 keV, so the rise comes
from the preamplifier and its feedback. Its cause has not been found. No row of the specification
limits linearity, and the records are in `model/records/`.

## Calibration logic: reset release and mute

The self-checking bench found no fault in the search. Two things it makes plain: `mute` falls
five cycles after `cal`, one more than HOLD, because it is itself a register; and `rst_n` is not
synchronised on release, which is safe only because every register keeps its reset value in IDLE
while `start` is low. The power-up sequence keeps `start` low for 600 us after reset.

## Headroom over the corners

Before any device was changed, an operating point of the channel at rest printed every level and
every saturated device's V_DS - V_DSAT at ss_cold and ff_hot, 0.05 and 0.5 nA (a scratch deck
with `show` on the schematic, since then replaced by the `headroom` bench). The budget it gave:

| | ss_cold 0.05 / 0.5 nA | ff_hot 0.05 / 0.5 nA |
|---|---|---|
| `in` | 0.913 V | 1.672 V |
| `amp` | 0.900 / 0.857 V | 1.650 / 1.579 V |
| `fold` | 0.609 V | 0.495 V |
| load V_SD above V_DSAT | 567 / 610 mV | 82 / 153 mV |
| folding sinks above V_DSAT | 173 mV | 32 mV |
| cascode above V_DSAT | 235 / 193 mV | 1073 / 1003 mV |
| slow shaper tail | 9 mV | 54 mV |
| fast shaper tail | 23 mV | 74 mV |
| discriminator tail | 59 mV | 126 mV |

`amp` could move down only about 0.1 V at ss_cold, where the folding side needs some 0.74 V
below it, and at ff_hot the load had 0.33 V across it. The cascode's gate came from two stacked
diodes whose sum did not follow what the sinks need: `fold` sat 0.61 V up at ss_cold and only
0.50 V at ff_hot, where the sinks have their least room.

The `headroom` bench now does this for every device the design needs saturated, at both
leakages and with vref at 0.63, 0.65 and 0.67 V. It leaves out switches, Rf and its replica,
filter pass devices, MOS capacitors, dummies, diodes, the comparator's decided gain nodes and the trim DAC's
switched sources, each with its reason in the run's `headroom_table.csv`. After the changes
below the least margin is 173 mV at tt (discriminator tail), 110 mV at ss_cold (fast shaper
tail, vref 0.67 V) and 154 mV at ff_hot (preamplifier), in the sign-off run of 076e479 with the
core extracted.

## The shaper and discriminator tails

The shapers' OTAs had NMOS pairs under vref = 0.65 V, so their tails saw vref minus the pair's
V_GS. At ss_cold with vref 20 mV low the slow tail was 5 mV into triode. Wider NMOS pairs do not
help enough, because in weak inversion V_GS falls by only n U_T ln 2 for each doubling. Both
OTAs now have lvt PMOS pairs whose tails hang from vdd (0.25 V or more across them at ss_cold),
wide for weak inversion, with NMOS mirror loads. The PMOS pair's input capacitance loads the
fast shaper's summing node, and the first version at 14 uA peaked at 0.38 us with 15.8 mV/fC;
24 uA in a tail of W/L 192 brought it back. The discriminator's tail kept 59 mV at ss_cold; its
pair went from 16/2 to 96/2 and its bias and tail from 8/1 to 48/1, which gives 118 mV. The
wider pair is slower, and with the fast gain at 15.8 mV/fC a power-up deposit at ss_cold gave no
hit (fast peak 11 mV above the threshold). The fast shaper's R1 and C1 then went to two units of
9.6 um and 10.6 pF with R2 at 26 units, which takes the fast gain to 20.4, 22.1 and 23.9 mV/fC at
ss_cold, tt and ff_hot (`channel` bench, schematic) and restores the hit. The fast pulse now has
a flat top with a 1 mV ripple, so its peaking time reads from the first crest, 0.275 us at tt.

## Preamplifier loop gain

The loop bench's Tian probe gave 22.7 dB at tt and 11.8 dB at ff_hot at 100 kHz with 7 pF, and
the DC loop gain was only 58 dB at ff_hot because the load and the sinks sat near triode. The
amplifier was rebuilt where the headroom lies. A regulated cascode holds the folding node at a
reference made of four sink units' worth of poly plus 0.3 V, so the sinks' drop is tracked over
process and temperature, and its gain stage (a native pair with an lvt mirror) lifts the
cascode's output resistance. The load is a long lvt PMOS (120/8) in weak inversion. The
high-impedance node drives `amp` through four native followers, which shift the level by only
0.05 to 0.15 V, and Cc (a 14 um MIM) sets the crossover. The sinks carry 0.37 V of poly. During
power-on reset the followers' sinks are opened and the high-impedance node drives `amp`
directly, because with the reset switch closed the follower and the detector put a second pole
in the loop, which oscillated.

What did not work on the way, each on the schematic with the `loop` bench: the original single
stage with Cc removed reached only 15.7 dB while the pole-zero copies of a later section still
loaded `amp`; a longer cascode (L 2 to 8) gave 4 dB more stage gain but cut the 1 pF phase margin
to 33 to 55 deg; a load of L 16 to 20 left the output conductance at ff_hot at about 0.30 uS; a
replica sink run at the edge of saturation tracked the sinks' room well but sits in triode
itself; a single native follower at 10 uA left 38 to 44 deg at 1 pF. The regulator's native pair
costs about 3.7% of the noise power for its 3 to 4 dB of loop gain.

With Cf at 150 fF (next section) the `loop` bench on the schematic gives 35.5, 37.8 and 31.6 dB
at 100 kHz and 7 pF at tt, ss_cold and ff_hot, and a phase margin of 66.7, 63.0 and 69.4 deg at
1 pF. In the sign-off run of 076e479, with the core extracted, the loop gain is 34.5, 36.8 and
31.0 dB and the phase margin 70 to 78 deg from 1 to 7 pF. The row `preamp_loop_gain` holds at
least 30 dB at every corner, and ff_hot has only 1.0 dB to spare.

## Rf nearer weak-inversion saturation, and the slow peak at 0.5 nA

Rf ran at V_DS = 17 mV at 0.05 nA, below U_T, so its noise was 2 q (I_F + I_R), about 3.3 times
the leakage's own. A narrower input-node copy in `rfbias` lowers the copy below `in` and so
raises Rf's V_DS. With the copy at 3/1 (V_DS 75 mV at tt) the ENC at tt fell from 164.8 to
153.6 e- (`noise`, schematic, with the pole-zero copies of the next section). Without a
pole-zero network that bias does not hold. Once the regulated cascode gave the loop its gain,
the slow gain at ff_hot fell 14% from 0.05 to 0.5 nA (7% before) and the slow peak at 0.5 nA
read 1.46 us: the old amplifier's low loop gain had let the `amp` step grow with the leakage and
hidden part of Rf's faster discharge. The slow peak then spanned 1.46 to 2.46 us, a ratio of
1.69 against the window's 1.67, so no centring fitted.

Two changes bring it back. The copy is 7/1, which puts Rf at 30, 26 and 34 mV (tt, ss_cold,
ff_hot) at 0.05 nA, and Cf went from 100 to 150 fF, which lengthens Rf Cf by half; the slow
shaper's R2 went to 49 units and C2 to a 20.2 um plate to keep the gain, and its resistor unit
was trimmed to 47.5 um. In the sign-off run of 076e479 (extracted core) the slow peak is 2.44 us
at ss_cold and 0.05 nA (2.4% inside the window, 2.46 us on the worst mismatch sample) and
1.56 us at ff_hot and 0.5 nA (4.1%). The larger Cf also raises the loop's
feedback factor, which is what lets the loop gain above hold at ff_hot. Rf's share of the noise
is 12% at tt (table above).

## Pole-zero cancellation

The slow pulse undershoots because Rf Cf (tens of microseconds) is not cancelled. A tracking copy
of Rf (same gate, source on `amp`) across the slow differentiator, with C1/Cf = 100 units,
carries 100 times Rf's current: 5 to 50 nA of standing current that has to come from a node at
least 0.1 V above `amp`, through an impedance high enough to keep a DC block of 270 us or more.
Three attempts were made, each on the schematic.

1. A resistor from vdd to the copies' drain `pz`, and a capacitor Cb from `pz` to the
   differentiator's node. With 50 nA at 0.5 nA and only 0.35 V to spare at ff_hot, the resistor
   can be 7 Mohm at most, so a 270 us block needs about 40 pF. This was not built.
2. One more copy (copy B) feeding a slow PMOS mirror that supplies copy A's standing current,
   `pz` held at vgrf through 96 PMOS held on, Cb of 20 pF. At tt the tail was 0.3% (0.05 nA) and
   1.4% (0.5 nA). At ff_hot with 0.05 nA the lvt mirror's diode sat at V_SG = 40 mV, in triode,
   so the mirror gave 27% too much; with the anchor between 42 and 350 Mohm over the corners,
   that mismatch moved `pz` by up to 0.2 V and a second deposit read 2.3% high.
3. The anchor taken into the mirror's own gate, so that both sides of the mirror see the same
   drain voltage and the loop it closes takes out the mismatch. The nominal rows were nearly all
   met (tail 2.1% at most), but a review of the change probed that loop and found 2.6 deg of phase
   margin at tt and 0.5 nA (9.6 at ss_cold, 13.3 at ff_hot): one deposit set the slow baseline
   ringing at 967 Hz with a tail of -2.5% to +2.3% that lasted about 7 ms, a leakage step moved
   the baseline by up to 55 mV, and a train of deposits spread the peak heights by 3.1% rms.
   The two poles of that loop (the mirror's gate and Cb) both have to sit below about 1 kHz for
   the block to work, so neither can be made dominant without nanofarads or gigaohms.

The network was taken out, and the tail, pile-up and 122 keV rows stand in `signoff/pending`
with these figures. What remains to try is a baseline restorer after the shaper, or a shaper
input held at the level of `in` so that the copies can be DC coupled as in a fully compensated
continuous reset.

The `baseline` bench now runs one transient: at 0.05 nA a lone 59.54 keV deposit, a pair 20 us
apart and a 122.06 keV deposit, then the leakage stepped to 0.5 nA and, 360 us later, the same
four. Its tail figure is the larger of the dip below the baseline after the peak and any rise
once the pulse's own tail has gone, so an over-cancelled tail counts too. Without pole-zero
cancellation it gives tails of 6.5 to 9.6% (0.05 nA) and 21.9 to 26.3% (0.5 nA).

## Power-up after the new amplifier

With the regulated cascode and Cf at 150 fF, `amp` settles more slowly after power-on reset. At
the old start time (200 us) the `powerup` bench gave `amp` 11.9 mV off its settled level at
ss_cold and 0.05 nA, and at 450 us still 9.1 mV at ff_hot. Opening the followers' sinks at the
release draws charge from `nsink` (it jumps 11 mV and settles through its filter), and `amp`
overshoots by about 18 mV before it returns with a time constant of about 200 us. A smaller
capacitor on the folding-node reference's filter did not change it. The start is now at 650 us,
600 us after the release of `por_n`. In the sign-off run of 076e479 the largest error at the
start is then 2.8 mV (ff_hot, 0.05 nA) against the 5 mV of row `powerup_bias`. The README gives
the sequence.

## Noise at typical

The stretch row asks for 150 e- at tt. The attempts on the schematic (`noise` bench at tt):

1. Rf nearer saturation (V_DS 75 mV) with the pole-zero copies: 153.6 e-.
2. The regulated-cascode amplifier, sinks at 0.37 V of poly and Rf at 57 mV: 156.5 e- (slow
   peak 1.75 us, shorter than the 2 us the series noise is weighed at).
3. The design as built, Rf at 30 mV and Cf at 150 fF: 152.2 e-, and 155.7 e- with the core
   extracted in the sign-off run of 076e479.

The input device makes half of the noise at tt; Rf, the sinks and the slow shaper about 12%
each. The row is listed in `signoff/pending` with these figures.

## Cf in the extraction

The drawn Cf is a cap_mim_m3_1 of 8.48 um a side, 150 fF in the schematic with the kit's area
and perimeter terms. Magic's extraction of `preamp` keeps that device and adds 8.5 fF of
coupling between `in` and `fb` (5.7%, from `cells.spice` of the `channel` run at tt in the
sign-off run), most of it between the plates' edges and the wires that reach them. The kit's MIM
model already carries a perimeter term, so part of that fringe may be counted twice; no
measurement here can say how much, and the benches simulate the extraction as it is. The slow
gain at tt is 24.7 mV/fC on the schematic (`channel` with `--schematic`) and 23.3 mV/fC in the
sign-off run of 076e479 with the core extracted, 5.6% lower, as Q/Cf predicts for the added
coupling.

## Discriminator speed and the pulse threshold

The review of the signed-off channel (Design review, E4) found that a fast pulse a few mV above
the trimmed trip point did not fire, and that the calibration bench's single rising ramp
misread the trip point by up to 3.4 mV. We rebuilt the comparator's front and the calibration
bench, and the bench now also measures the threshold that a user sees.

### Comparator

The discriminator now has three stages and a stiffer threshold node.

| stage | devices | current | role |
|---|---|---|---|
| input stage | lvt pair 96/1, about 180 kohm of high-po poly a side | 4 uA | gain near 10, swing of a few hundred mV; the trim DAC and the half-LSB unit sink from its two loads |
| comparator stage | standard-V_T pair 8/1, lvt mirror 4/4 | 4 uA | turns the input stage's difference into a rail-to-rail swing |
| second stage and inverter | as before | 2.7 uA | drive `out` |
| threshold mux | lvt switches 4.2/0.15 and 8.4/0.35, 4 pF MIM on `thr` | | picks vth or vref (during `cal`) |

The DAC units sink from the input stage's loads exactly as they sank from the old mirror's two
sides, so the code's sign, its zero at 16 and the half-LSB step during `cal` are unchanged. The
96/1 pair has a little more gm than the 96/2 one, so the LSB is now 0.65, 0.88 and 1.10 mV at
ss_cold, tt and ff_hot (block deck, DC, nominal). The discriminator draws 16 to 17 uA with its
bias, and the channel 0.505 mW at tt (`channel`, against 0.498 mW before).

The old first stage had a mirror load. At rest, 30 mV below threshold, its output sat near the
tail with the threshold-side device in triode (23 mV of V_DS at tt), so a pulse had to lift it
by about 1 V with gm times a few mV of overdrive. A fast pulse stays within 2 mV of its crest for
only about 0.2 us, which was too short. The resistor loads keep the input stage out of that state,
and the comparator stage then sees ten times the overdrive.

Three further failures came up on the way to the final sizes.

1. With an lvt pair in the comparator stage, its inputs sit near vdd and the pair had 93 mV above
   saturation at ss_cold with vref at 0.67 V (`headroom`). A standard-V_T pair leaves more V_DS.
   The discriminator's least margin is now 147 mV at ss_cold (input stage tail), 206 mV at tt and
   260 mV at ff_hot.
2. The old comparator kicked `fast` when it fired, and that kick made the first crest of the
   fast pulse's flat top (0.275 us at tt). Without it the pulse peaked at 0.336 us at tt
   (`channel`), outside 0.27 to 0.33 us. The 96/2 pair, no longer held off by a partner in
   triode, also loaded `fast` with 0.66 pF instead of 0.26 pF at rest. The pair is now 96/1
   (0.37 pF) and the fast shaper's R2 is 21 units instead of 26, which gives 0.308 us and
   18.45 mV/fC at tt. The fast gain is now 16.9 to 17.3 mV/fC at ss_cold, 18.2 to 18.6 at tt and
   19.1 to 19.5 at ff_hot (`calib`, over the mismatch samples).
3. `thr` hung on the mux's minimum switches, so a pulse on `inp` lifted it through the pair's
   capacitance by 2.7 to 4 mV at ss_cold and held back the decision. The pulse threshold then
   missed the programmed one by up to 0.286 fC at ss_cold, and pulses near it fired two or three
   times. 1 pF on `thr` gave 0.264 fC. 4 pF behind the minimum switches gave 0.123 fC, but `thr`
   then lagged a ramp of vth by 1.4 us and the ramp and DC readings parted by 0.29 mV. Switches
   ten times wider bring both back (table below).

The block figures below come from scratch decks of the discriminator alone at nominal (no
mismatch), schematic, with a 0.3 us CR-RC pulse through 2 kohm starting 28 mV below vth. They
give the smallest crest above the static trip point, out of 0.25, 0.5, 1, 1.5, 2, 3, 4, 5, 6 and
8 mV, at which the output rises.

| | tt | ss_cold |
|---|---|---|
| old comparator | 4 mV | none up to 8 mV |
| new comparator | 0.5 mV | 0.5 mV |

### Calibration bench

The `calib` bench drives the fast chain alone. A copy of Cf (the kit's MIM with the 8.5 fF of
coupling that the extraction adds) takes the deposit, and a source copies its voltage onto the
gate of a copy of the output follower, whose sink is mirrored as in `pbias`. The slow shaper
loads `out`, and the fast shaper, the discriminator and the logic with its standard cells follow
as in the channel. The whole channel is simulated once per run in a short noise deck, because in
a transient it costs three times the fast chain's time. That is why the bench is a command
(`benches/calib.py`) that runs two plain decks with the corner's header.

| step | analysis | figures |
|---|---|---|
| noise | .noise of the whole channel at `fast` | `fast_noise_mv`, and `noise_fc` with the fast gain |
| search | transient with the injected noise, 34 us | `trim_code` |
| raw trip point | .dc of vth at code 16, held on static sources | `raw_mv`, `raw_fc` |
| residual trip point | .dc of vth at the code found; a ramp of vth 15 mV either side of vref at 5 mV/us, up and then down, averaged | `residual_dc_mv`; `residual_mv`, `residual_fc` |
| gain | one 59.54 keV deposit | `fast_gain_mv_fc`, `fast_offset_mv` |
| pulse threshold | six transients of 3 us with vth 30 mV above vref, bisecting the deposit's charge from 0.5 to 1.5 times the programmed one | `programmed_fc`, `threshold_fc`, `threshold_error_fc`, `double_hit_steps` |

After the search the noise is off, the logic gets no second start, and the code it found is held on
static sources. Each bisection step is its own transient from the operating point, so no tail of
an earlier deposit reaches the next and no negative deposit is needed to balance it. We chose
this over one transient driven by bench-side logic because the control language does the
bisection in a few lines and every step starts from the same state. The programmed threshold is
30 mV above vref, 1.5 to 1.8 fC at the corners' fast gains. That is where a user would put it to
trigger on the 59.54 keV line (2.64 fC), 25 to 47 times the rms noise at the discriminator's input.

The injected noise was a `trrandom` current source, as in the old bench. Here its steps came out
correlated over several holds, and the fast output carried 1.9 to 2.1 mV rms at tt where 0.92 mV
was intended. The search's seven votes then saw one slow excursion rather than seven draws, which
is why the trim showed no benefit at tt in the review. With the same comparator, fixing the noise
took the residual's sigma at tt from 0.066 to 0.029 fC against a raw sigma of 0.069 fC. The bench
now copies a random voltage, smoothed over 5 ns, into a current with a VCCS. Its first steps start
10 ns off the clock edges, because steps that met the clock edges stopped two or three runs in ten
on a time step too small.

Every run of the sign-off tool below was made at commit 1c7aab2 with `signoff sim`, 10 mismatch
samples a corner, with pbias, preamp and rfbias extracted and the other cells as schematics. The
ramp reading and the DC trip point of the same netlist agree within 0.2 mV at every corner:

| corner | largest difference over 10 samples | residual, ramp |
|---|---|---|
| tt | 0.029 mV | -0.54 to 0.94 mV |
| ss_cold | 0.025 mV | -0.41 to 0.55 mV |
| ff_hot | 0.077 mV | -1.22 to 0.97 mV |

The row `pulse_threshold` holds `threshold_error_fc` within 0.3 fC on every sample at every corner.

| corner | threshold error, worst | residual offset | raw offset, sigma | noise at the discriminator | programmed threshold |
|---|---|---|---|---|---|
| tt | 0.066 fC | -0.030 to 0.051 fC | 0.062 fC | 0.049 to 0.050 fC | 1.62 to 1.65 fC |
| ss_cold | 0.042 fC | -0.024 to 0.032 fC | 0.065 fC | 0.037 to 0.038 fC | 1.73 to 1.77 fC |
| ff_hot | 0.088 fC | -0.064 to 0.050 fC | 0.060 fC | 0.061 to 0.063 fC | 1.54 to 1.57 fC |

No step fired twice in these runs (`double_hit_steps` 0). A run of the bench takes about
30 s on its own (2 s for the noise deck and 26 s for the fast chain, tt, `--samples 0`), against
55 s for the old whole-channel bench.

At the same commit the `channel` bench gives one hit with noise at each of the three corners, and
the `powerup`, `loop` and `headroom` benches meet their rows at every corner they were run at
(powerup at all three, loop at tt, ss_cold and ff_hot, headroom at all three).

The channel bench's noisy run injected its noise the same way, at the detector. In its run at tt
(`signoff sim ... channel --corner tt`, extracted core) the fast output carried 1.77 mV rms
between the search and the deposit, against about 0.9 mV from .noise. It now injects the noise
as the calib bench does, and the same run gives 0.88 mV rms there, still one hit, and the same
quiet figures (slow gain 23.35 mV/fC, fast gain 18.46 mV/fC, fast peak 0.308 us, 0.505 mW).

### Left open after the review of these changes

A review of the threshold, model and datasheet changes, with scratch runs of its own at commit
1ffc92d (extracted core), found no failing row. Four of its findings stay as they are, with the
reasons below; the table in the design review (Q13 to Q18) gives all six.

- The new comparator stage kicks `fast` too, by about 0.5 mV either way when it fires (channel
  bench, tt). Item 2 above is therefore only partly right: the old comparator's kick was larger,
  but the new one still shapes the crest a little. The channel bench reads the fast gain and peak
  of a deposit that fires near its crest, so those two figures belong to a pulse that fires; a
  pulse below threshold would read a slightly different peak. The kick is a tenth of the row's
  window of 60 ns in time and 3% of the crest in amplitude, and it is left.
- The calib bench's stand-in for the preamplifier (a source copying Cf's voltage onto the
  follower) gives a fast pulse that peaks 5 to 16% earlier than the channel's, over the corners,
  with the same gain and baseline. An earlier crest is a shorter one, which is the harder case for
  the comparator. The channel bench's hit counts at charges either side of the calib bench's 50%
  points agree with them.
- The fast peak is 0.337 us at ss_cold (review run, channel bench). `fast_peaking` is held at tt
  only, as the specification's 0.3 us is a target at typical, and the datasheet gives it at tt
  only. At ss_cold the peak is 12% late; the pulse threshold row is met there all the same, and
  the calib bench's earlier stand-in pulse (above) is the harder case.
- The residual after trim is limited by the noise during the search: the LSB (0.67, 0.90 and
  1.12 mV at ss_cold, tt and ff_hot) is about the rms noise at `fast`, and the residuals spread
  over one to two LSB. The row's worst is 0.064 fC against 0.3 fC; a finer trim would need more
  votes a step, which lengthens the search, and is not needed for the row.
