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

## Power-up wait (second review, case S1)

The `powerup` bench ramps the supply and the bench currents from zero in 10 us and holds
reset for 400 us. At tt `amp` sits at the rail until about 150 us, because `vgrf` is
charged only by the replica's 1 nA and the leakage pulls `amp` away while Rf is off. At
440 us `amp` was still 50 mV from its settled level, and the slow gain of that run read
14.7 mV/fC against 18.9 mV/fC settled. The discriminator still fired once in that run, but with the preamplifier as committed the whole sign-off run gave 0 hits at every corner, so the row is pending. The wait
before `start` is therefore at least 400 us, and the row `powerup_function` holds the
channel to one hit after it. A precharge of `vgrf` that is off once settled would shorten
this; it is not built yet.

## The first planted fault did not fail its row

Tying Rf's p-well to vss (a slip the plan suggested) left the preamplifier working at tt:
`amp` fell by 170 mV and the slow baseline still moved by 0.015 mV, well inside the row.
The fault kept is a replica whose sources and wells are strapped to vss, which leaves Rf
off so that the leakage rails the preamplifier; the `baseline` bench then finds no test
pulse and the run is void.

## Discriminator trim

The first sizing gave an LSB of 1.8 mV, because the input pair's gm/I is only about
22 per volt and the unit current came out at 37 nA; the DAC feed was cut until the LSB was
1.01 mV at tt. The LSB then drifted beyond n kT/q with corner (0.66 mV at ss_cold)
because the feed mirror mixed L = 4 and L = 7; the reference diode and the feed now share
L = 7 (0.73, 1.01 and 1.28 mV at ss_cold, tt and ff_hot). Units of 0.5/8 gave a
differential nonlinearity of up to 0.79 LSB at the MSB step over mismatch; units of 0.42/16
bring the worst of 64 seeds to 0.54 LSB. These figures come from block decks of the
discriminator alone, ramped at 1 mV/us, schematic.
