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

The `powerup` bench ramps the supply and the bench currents from zero in 10 us and holds reset
for 400 us. A first note put the dead preamplifier down to `vgrf`, charged by the replica's 1 nA.
The bench was run again at tt with the bias lines saved, and that is not the cause: `vgrf` is at
1.48 V, its settled level, from 100 us on. The filtered bias lines are. Their pass devices
(pfet_01v8_lvt 0.42/20, gate at vss) sit in subthreshold while the lines are low, so they charge
the filter capacitors in milliseconds. At 450 us the follower sink's gate `vfsf` was at 0.053 V
and `nsink` at 1.03 V, both still rising, `out` stayed at 1.54 V, and the deposit gave
0.009 mV/fC at `slow` and no hit. The row `powerup_function` is pending. The fix is a start-up
path that charges the filters without waiting for their RC, and a reset switch across Rf so that
`amp` does not have to slew down from a rail on Rf's 50 pA; neither is built yet.

In the first version of this bench the leakage was an ideal current that ran from time zero, so
with the supply at 0 V it drove `in` to 17 V. The detector's leakage is now proportional to the
supply, as the strip's bias is, and in the run above no saved node left the rails.

## The first planted fault did not fail its row

Tying Rf's p-well to vss (a slip the plan suggested) left the preamplifier working at tt:
`amp` fell by 170 mV and the slow baseline still moved by 0.015 mV, well inside the row.
The fault kept is a replica whose sources and wells are strapped to vss, which leaves Rf
off so that the leakage rails the preamplifier. The `baseline` bench then finds no test
pulse and its run is void, which is no catch. The fault is therefore aimed at the `function`
row: the channel bench still measures its hit count with the preamplifier dead, and reads 0
at tt (`signoff sim signoff/mastrel.toml channel --corner tt` on a patched copy) and at
every corner in the faults check of `signoff run`.

## Gating the hit output with cal

The search trips the comparator at every step, and each trip reached `hit`. A first fix
replaced the hit buffer with an and2b cell, `hit = disc and not cal`. In the `powerup` run at
tt this made a hit 3 ns after `done` rose: the last vote had left the comparator high, and
`cal` fell before the comparator had settled against `vth`. That run counted one hit with a
dead preamplifier. The gate was taken out again. It needs a signal from the logic that stays
asserted for a few clock cycles after `cal` falls.

The swap also moved the residual offset of the `calib` bench at tt from -2.69 mV (buffer) to
-1.54 mV (and2b_2), with the same seed. Only the load on the comparator's output changed, which
points at kickback from the output stage into `fast` as the systematic part of the residual.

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
