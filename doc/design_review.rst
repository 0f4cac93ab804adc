Design review of the mastrel plan
=================================

The plan was read by reviewers who had no part in it, each working concrete cases through it by
hand. The table keeps every finding that held, with its fix and the bench, test or run that covers
it. S1 and S2 come from a second reading of the plan. Where a finding is not covered yet, the row
names the step that will cover it; such parts are also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 300 Mohm linear-region PMOS chain has 4 to 7 pF of gate to an AC ground; its
       distributed-RC noise alone gives 220 to 260 e-.
     - blocking (ENC)
     - Rf is one short nfet_01v8_lvt in weak inversion, gate under 5 fF of its own.
     - ``noise`` bench, row ``enc``, at every corner. The check of Rf's noise current at 20, 80 and
       300 kHz against the kit's formula is not covered yet (corner step).
   * - R2
     - A common-gate chain saturates near 0.27 nA, so 0.5 nA rails the preamplifier.
     - blocking (baseline shift)
     - Rf's source sits on the ``amp`` side, so more leakage raises its V_GS.
     - ``baseline`` bench, row ``slow_baseline_shift``, which prints ``in``, ``amp``, ``out`` and
       the slow gain at 0.5 nA. The planted fault ``replica_source_to_vss`` starves Rf and rails the
       preamplifier; it voids the baseline run, so it is aimed at row ``function`` (see D6).
   * - R3
     - An operating-point baseline bench prints a shift near 0 mV with ``amp`` railed, because
       ``slow`` is AC coupled.
     - false pass
     - The baseline bench is a transient with a test deposit at each leakage, and a missing pulse
       fails the measurement and voids the run.
     - ``baseline`` bench; test ``test_baseline_without_the_second_pulse_fails``. With the fault
       ``replica_source_to_vss`` planted, the baseline run at tt finds no test pulse and is void.
   * - R4
     - An NMOS follower with its body at vss has a gain of 0.75 to 0.8 and is cut off at ss_cold
       with 0.5 nA.
     - risk (slow gain)
     - lvt follower in an isolated p-well with its body at its source.
     - ``channel`` bench, row ``slow_gain``, at every corner; the ``baseline`` bench prints ``out``
       at 0.5 nA.
   * - R5
     - The slow gain budget left out Cf's corner spread, the Rf decay, the loop gain and the
       follower, which took ss_cold to 12.5 to 14.8 mV/fC.
     - risk (slow gain)
     - R2/R1 is set from the measured chain.
     - ``channel`` bench, row ``slow_gain``, at every corner.
   * - R6
     - RC moves +25.5% at ss_cold and -23.2% at ff_hot, and the Rf decay shortens the peak.
     - risk (slow peaking)
     - MIM plates 20 um or more a side; the slow peak is tuned to 2.01 us at tt.
     - ``channel`` bench, row ``slow_peaking``, at every corner. The crossing runs of transistors
       against passives are not run yet (corner step).
   * - R7
     - A model built from 4kT/Rf and 2qI missed the transistors' ENC by about 40%.
     - blocking (model agreement)
     - The model takes per-device noise spectra from the preamplifier's .noise.
     - Not covered yet: the model is a later step (row ``model_agreement`` is pending).
   * - R8
     - With ``cal`` high at reset, the raw offset could not be measured.
     - minor
     - After reset the logic idles with ``cal`` low at code 10000 until ``start``.
     - ``calib`` bench prints ``raw_fc`` before the search and ``residual_fc`` after it. The logic
       bench is a later step.
   * - R9
     - pfet_01v8 bins stop at L = 20 um.
     - minor
     - None needed after R1; every device lies in a model bin.
     - Every bench: sign-off voids a run on any ngspice error, including a missing model bin.
   * - R10
     - One bias input cannot give microamps for the input copy and picoamps for the replica; the
       first levels table implied a replica current 1,000 times too large.
     - blocking (slow gain)
     - rfbias gets its own ``irep`` of 1 nA into 20 replica units, so k x I_rep = 50 pA.
     - ``baseline`` bench prints ``in`` and ``amp`` at both leakages. Printing Rf's id, vds and vgs
       at every corner is not covered yet (corner step).
   * - R11
     - Tuned to 1.97 us at tt, the slow peak reads 1.517 us at ff_hot, and a 1 sigma Rf offset
       takes it to 1.49 us.
     - risk (slow peaking)
     - tt target 2.01 us; Rf and replica at 1.26/3.
     - ``channel`` bench, row ``slow_peaking``, at ff_hot. The runs with Rf offset and a high
       replica current are not run yet (corner step).
   * - R12
     - The kit's lvt noise model gives Rf 1.4 to 1.8 times 2q(I_F + I_R).
     - minor
     - The budget takes 80 e- for the parallel noise.
     - ``noise`` bench, row ``enc``. The print of Rf's noise beside both expressions is not
       covered yet (corner step).
   * - S1
     - At power-up the replica's 1 nA charges whatever sits on ``vgrf``; until then Rf is off and
       the leakage pulls ``amp`` down, so a calibration started early finishes on a dead
       preamplifier and the next deposit gives no hit.
     - blocking (function)
     - See the design notes: the power-up case.
     - ``powerup`` bench, row ``powerup_function``.
   * - S2
     - A signed figure passes a lone maximum however far it falls below it: a model 39% low, or a
       baseline that drops by 80 mV.
     - false pass
     - ``slow_shift_mv`` is a magnitude; ``enc_error_pct`` will be one when the model is built.
     - ``test_baseline_shift_is_a_magnitude`` with shifts of both signs; the model's figure is
       pending with the model.

Review of the first landing
---------------------------

The landed netlists, benches and measurements were then read, and the power-up bench, a
per-device noise breakdown and the slow gain at 0.5 nA were run again. D1 to D13 are those
findings. The rows give what this landing changed and what it ran; a finding that is still open
names the step that will close it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The channel is dead for more than 450 us after power-up. In the ``powerup`` bench at tt the
       follower sink's filtered gate ``vfsf`` is at 0.053 V and ``nsink`` at 1.03 V, both still
       rising, at 450 us; ``out`` stays at 1.54 V and the slow gain reads 0.009 mV/fC.
     - blocking (function)
     - Not fixed yet. The bias filters need a start-up path that does not wait for their RC, and
       Rf a reset switch, so that ``amp`` starts at its operating point.
     - ``powerup`` bench, row ``powerup_function`` (pending, 0 hits at every corner).
   * - D2
     - With the supply at 0 V the ideal leakage source drove ``in`` to 16 to 17 V.
     - bench realism
     - The detector's leakage is a current proportional to the supply, as the strip's bias is.
     - ``powerup`` bench at tt: every saved node (``in``, ``amp``, ``vgrf``, ``out`` and the three
       filtered bias lines) stays between 0 V and the supply through the ramp.
   * - D3
     - ngspice's sources are noiseless, so the leakage's shot noise was missing from the ENC and
       from the calibration noise.
     - ENC reads low
     - The detector model adds 2 q I_leak from a resistor of 2kT/(q I_leak) in its own loop,
       copied into ``det`` by a unit CCCS. The ENC at tt went from 169 to 172.5 e-.
     - ``detector`` bench, row ``detector_shot_noise`` (within 2% at 0.05 and 0.5 nA, every
       corner).
   * - D4
     - Rf's resistance falls tenfold at 0.5 nA, so the slow gain drops up to 17% and the slow
       peak shortens.
     - risk (slow gain)
     - Not fixed yet: the tt gain is to be centred near 21.5 mV/fC.
     - The ``baseline`` bench prints ``slow_gain_high_mv_fc``; rows at 0.5 nA come with the
       corner step.
   * - D5
     - The offsets were taken against the mean of ``fast`` instead of ``vref``, so the fast
       shaper's own offset was counted after the trim, which removes it, and left out before.
     - figure mixes two things
     - ``raw_fc`` and ``residual_fc`` are trip points against ``vref``. The systematic part of
       the residual is not removed yet (``calib`` at tt: residual -2.69 mV, raw 1.99 mV, fast
       baseline 1.59 mV above ``vref``).
     - ``test_calib_offsets_are_taken_against_vref`` with offsets of either sign and a fast
       baseline 2 mV off ``vref``; rows ``residual_offset`` and ``raw_offset``.
   * - D6
     - The planted fault rails the preamplifier, so the baseline run finds no pulse and has no
       value, which is no catch.
     - fault not caught
     - The fault is aimed at row ``function``, whose hit count is still measured with the
       preamplifier dead (0 hits at every corner with the fault in CI's faults check, 1 without).
     - ``[[fault]]`` ``replica_source_to_vss``.
   * - D7
     - The function rows run without noise, so a double trigger on a noisy edge cannot show.
     - risk (function)
     - Not fixed yet: the channel bench is to inject the calibration bench's seeded noise.
     - Not covered yet (corner step).
   * - D8
     - The slow peak's spread over the corners leaves tt only 2.05 to 2.22 us, and conditions
       inside the specification's box lie outside 1.5 to 2.5 us.
     - risk (slow peaking)
     - Not fixed yet.
     - Not covered yet: the run over the box comes with the corner step.
   * - D9
     - The input device makes only 41% of the slow output noise at ff_hot.
     - ENC margin
     - Not fixed yet.
     - ``noise`` bench, rows ``enc`` and ``enc_typical`` (172.5 e- at tt).
   * - D10
     - The fast shaper peaks at 0.385 us instead of 0.3 us at tt.
     - off target
     - Not fixed yet.
     - ``channel`` bench prints ``fast_peak_us``; a row comes with the corner step.
   * - D11
     - This table named a planted fault ``rf_well_to_vss`` that did not exist, and the power-up
       note blamed ``vgrf``.
     - documents wrong
     - Rows R2 and R3 name the fault that exists, and the power-up note was written again from
       a ``powerup`` run with the bias lines saved.
     - This table and the design notes.
   * - D12
     - Every step of the search that trips the comparator pulses ``hit``.
     - minor
     - Not fixed yet. Gating ``hit`` with ``cal`` through a kit cell was tried and taken out: it
       made a hit as ``cal`` fell, before the comparator had settled against ``vth``.
     - Not covered yet; see the design notes.
   * - D13
     - A start-up bypass keyed to reset would stay closed in the static benches, which hold reset.
     - ENC reads high
     - No bypass exists yet. The one that comes with D1 must be open in the static benches.
     - Not covered yet (with D1).
