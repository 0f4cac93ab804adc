# mastrel

mastrel is one readout channel for a silicon-strip gamma-ray spectrometer in SKY130: a
charge-sensitive preamplifier whose feedback resistor is a replica-biased weak-inversion MOSFET,
slow (2 us) and fast (0.3 us) CR-RC shapers, and a discriminator whose 5-bit offset trim is set at
power-up by a SystemVerilog state machine, run in ngspice through d_cosim and Verilator.

```
 strip 7 pF, 0.05 nA          +-- follower --+-- shaper_slow (2 us) ---------------> slow
  --10 ohm--> in -- preamp ---+              +-- shaper_fast (0.3 us) --> discriminator --> hit
                  | Cf, Rf                                                 ^    ^
              rfbias (vgrf)                                         vth ---+    +--- calib logic
```

## Results

Schematic figures at tt (1.8 V, 27 C), from `signoff sim signoff/mastrel.toml BENCH --corner tt`:

| figure | value | bench |
|---|---|---|
| hits for one 59.54 keV deposit after calibration | 1 | channel |
| slow gain | 18.9 mV/fC | channel |
| slow peaking time | 2.10 us | channel |
| fast gain | 25.3 mV/fC | channel |
| fast peaking time | 0.385 us | channel |
| supply power | 0.435 mW | channel |
| ENC, 7 pF, 0.05 nA with its shot noise | 172 e- | noise |
| slow baseline shift, 0.05 to 0.5 nA | 0.002 mV | baseline |
| preamplifier phase margin, 1 / 3 / 7 pF | 83 / 87 / 90 deg | loop |
| slow / fast shaper phase margin | 73 / 79 deg | loop |
| discriminator offset against vref, raw / trimmed (no mismatch) | 0.079 / -0.108 fC | calib |
| trim code (no mismatch) | 13 | calib |

Over the three corners (tt, ss_cold at 1.62 V and -40 C, ff_hot at 1.98 V and 85 C), schematic,
from the whole `signoff run signoff/mastrel.toml` of CI, with 10 mismatch samples a corner for the
offsets:

| figure | least | greatest | limit |
|---|---|---|---|
| ENC, 7 pF, 0.05 nA | 146 e- | 206 e- (ff_hot) | 250 e- |
| slow gain | 16.6 mV/fC (ss_cold) | 18.9 mV/fC | 15 to 30 mV/fC |
| slow peaking time | 1.80 us | 2.37 us (ss_cold) | 1.5 to 2.5 us |
| slow baseline shift, 0.05 to 0.5 nA | 0.002 mV | 0.010 mV | 50 mV |
| residual offset after trim | -0.121 fC | 0.064 fC | -0.3 to 0.3 fC |
| preamplifier phase margin, 1 to 7 pF | 83 deg (ss_cold, 1 pF) | 102 deg | 55 deg |

The channel does not yet come up from a supply ramp within the 400 us that the `powerup` bench
waits (0 hits at every corner), because the preamplifier's filtered bias lines take milliseconds to charge.
Rows not met, and parts not built yet, are listed in `signoff/pending`.

## Use

    make typical     # the channel bench at tt
    make test        # what CI runs: pytest, then signoff run on every configuration

`make noise CD=1p` and `make calib` run the other benches at tt. The project needs `signoff`, the
sign-off tool of this machine, with ngspice, Verilator and the SKY130 kit under `$PDK_ROOT`. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.
