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
     - ``noise`` bench, row ``enc``, at every corner. ``make budget`` prints Rf's noise current at
       20, 80 and 300 kHz against 2 q (I_F + I_R): 1.06, 0.97 and 1.12 times it at tt, ss_cold
       and ff_hot, flat in frequency (schematic).
   * - R2
     - A common-gate chain saturates near 0.27 nA, so 0.5 nA rails the preamplifier.
     - blocking (baseline shift)
     - Rf's source sits on the ``amp`` side, so more leakage raises its V_GS.
     - ``baseline`` bench, row ``slow_baseline_shift``, which prints ``in``, ``amp``, ``out``,
       Rf's V_DS and V_GS, and the slow gain and peak at 0.5 nA (rows ``slow_gain_high_leakage``
       and ``slow_peaking_high_leakage``).
   * - R3
     - An operating-point baseline bench prints a shift near 0 mV with ``amp`` railed, because
       ``slow`` is AC coupled.
     - false pass
     - The baseline bench is a transient with a test deposit at each leakage, and a missing pulse
       fails the measurement and voids the run.
     - ``baseline`` bench; test ``test_baseline_without_the_second_pulse_fails``.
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
     - MIM plates 20 um or more a side; the slow peak is centred between the corners.
     - ``channel`` bench, row ``slow_peaking``, at every corner. The run over the box (design
       notes) shows the passives' spread alone nearly fills the window; the miss is listed in
       ``signoff/pending``.
   * - R7
     - A model built from 4kT/Rf and 2qI missed the transistors' ENC by about 40%.
     - blocking (model agreement)
     - The model takes per-device noise spectra from the preamplifier's .noise.
     - ``model`` bench, row ``model_agreement`` at every corner: 0.6, 0.9 and 3.5% in the
       sign-off run of 7111737 (model against extracted-core transistors). pytest checks the
       model's integral against the CR-RC closed form for a white density.
   * - R8
     - With ``cal`` high at reset, the raw offset could not be measured.
     - minor
     - After reset the logic idles with ``cal`` low at code 10000 until ``start``.
     - ``calib`` bench prints ``raw_fc`` before the search and ``residual_fc`` after it. The
       ``logic`` bench (Verilator) starts searches from idle, pulses ``start`` again during a
       search and resets in every state; 0 failures in the same run.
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
     - ``baseline`` bench prints ``in``, ``amp``, Rf's V_DS and V_GS at both leakages, every
       corner. Rf carries the leakage there, 0.05 and 0.5 nA. The replica's V_GS and Rf's AC
       resistance are not printed.
   * - R11
     - Tuned to 1.97 us at tt, the slow peak reads 1.517 us at ff_hot, and a 1 sigma Rf offset
       takes it to 1.49 us.
     - risk (slow peaking)
     - Rf and replica at 1.26/3; the tt peak centred at 2.13 us.
     - Rows ``slow_peaking_high_leakage`` (ff_hot at 0.5 nA, 1.57 us, extracted) and
       ``slow_peaking_mismatch`` (10 samples a corner). A run with a high replica current is not
       made.
   * - R12
     - The kit's lvt noise model gives Rf 1.4 to 1.8 times 2q(I_F + I_R).
     - minor
     - The budget takes 80 e- for the parallel noise.
     - ``make budget``: at Rf's bias here the kit gives 0.97 to 1.12 times 2 q (I_F + I_R).
   * - S1
     - At power-up the replica's 1 nA charges whatever sits on ``vgrf``; until then Rf is off and
       the leakage pulls ``amp`` down, so a calibration started early finishes on a dead
       preamplifier and the next deposit gives no hit.
     - blocking (function)
     - Power-on reset with a start-up bypass and a reset switch (D1).
     - ``powerup`` bench, rows ``powerup_function`` and the other power-up rows.
   * - S2
     - A signed figure passes a lone maximum however far it falls below it: a model 39% low, or a
       baseline that drops by 80 mV.
     - false pass
     - ``slow_shift_mv`` and ``enc_error_pct`` are magnitudes.
     - ``test_baseline_shift_is_a_magnitude`` and ``test_error_is_a_magnitude``, each with errors
       of both signs.


Review of the first landing
---------------------------

The landed netlists, benches and measurements were then read, and the power-up bench, a
per-device noise breakdown and the slow gain at 0.5 nA were run again. D1 to D13 are those
findings. Figures name their bench; "extracted" means the drawn preamp, pbias and rfbias were
simulated from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The channel is dead for more than 450 us after power-up. In the ``powerup`` bench at tt
       ``vfsf`` is at 0.053 V and ``nsink`` at 1.03 V at 450 us, and the slow gain reads
       0.009 mV/fC.
     - blocking (function)
     - A power-on reset pad ``por_n`` closes a bypass across each bias filter (cell ``pbias``) and
       a reset switch across Cf and Rf. Released at 50 us, ``start`` at 200 us.
     - ``powerup`` bench at every corner and at 0.05 and 0.5 nA: rows ``powerup_function``,
       ``powerup_slow_gain``, ``powerup_slow_peaking``, ``powerup_trim`` (a second calibration
       gives the same code), ``powerup_bias`` and ``powerup_baseline`` (against the deck's own
       settled operating point).
   * - D2
     - With the supply at 0 V the ideal leakage source drove ``in`` to 16 to 17 V.
     - bench realism
     - The leakage is proportional to the supply, and the bench currents start at half the
       supply.
     - Row ``powerup_rails``: every saved node within 0.5 V of the rails.
   * - D3
     - ngspice's sources are noiseless, so the leakage's shot noise was missing from the ENC and
       from the calibration noise.
     - ENC reads low
     - The detector model adds 2 q I_leak from a resistor of 2kT/(q I_leak) in its own loop,
       copied into ``det`` by a unit CCCS.
     - ``detector`` bench, row ``detector_shot_noise`` (within 2% at 0.05 and 0.5 nA, every
       corner).
   * - D4
     - Rf's resistance falls tenfold at 0.5 nA, so the slow gain drops up to 17% and the slow
       peak shortens.
     - risk (slow gain)
     - R2 raised from 27 to 33 units of R1: 22.1 mV/fC at tt, 16.2 mV/fC at ss_cold with 0.5 nA
       (``baseline``, extracted).
     - Rows ``slow_gain_high_leakage`` and ``slow_peaking_high_leakage`` at every corner.
   * - D5
     - The offsets were taken against the mean of ``fast``, and the residual at nominal was
       -2.7 LSB.
     - figure mixes two things
     - Offsets are trip points against ``vref``. The -2.7 LSB was one draw of the injected noise:
       without it the residual is 0.012 mV at tt and -0.15 mV at ff_hot (scratch copy of the
       ``calib`` bench). A half-LSB DAC unit steered by ``cal`` centres the quantisation.
     - ``test_calib_offsets_are_taken_against_vref``; rows ``residual_offset`` and
       ``raw_offset``.
   * - D6
     - The planted fault rails the preamplifier, so the baseline run finds no pulse and has no
       value, which is no catch.
     - fault not caught
     - The circuit fault ``mux_select_swapped`` (threshold mux on the wrong polarity of ``cal``)
       makes the channel fire on noise after the search; the layout fault
       ``rf_drain_via_missing`` opens Rf's drain.
     - Faults check of ``signoff run``: row ``function`` and ``lvs`` of ``signoff/preamp.toml``.
   * - D7
     - The function rows ran without noise, so a double trigger on a noisy edge could not show.
     - risk (function)
     - The channel bench counts hits in a second run with the calibration bench's seeded noise,
       sized from .noise at ``fast``.
     - Rows ``function`` and ``function_typical``.
   * - D8
     - The slow peak's spread leaves little room, and conditions in the box lie outside the
       window.
     - risk (slow peaking)
     - The OTA's tail doubled and the tt peak centred at 2.13 us. The box run shows the
       passives' corners alone span a factor 1.60 against the window's 1.67; no centring fits.
     - ``make box`` (outside CI), table in the design notes; 14 of 34 cases miss, listed in
       ``signoff/pending``.
   * - D9
     - The input device made only 41% of the slow output noise at ff_hot.
     - ENC margin
     - Longer filter pass devices and a filter on the cascode gate. The input device and Rf now
       make 58%, 61% and 54% at tt, ss_cold and ff_hot; ENC 164.8 e- at tt (schematic).
     - ``make budget`` (table in the design notes); rows ``enc`` and ``enc_typical`` (stretch,
       not met).
   * - D10
     - The fast shaper peaked at 0.385 us instead of 0.3 us at tt.
     - off target
     - The fast shaper's resistor unit shortened from 15.11 to 10.2 um.
     - Row ``fast_peaking`` (0.27 to 0.33 us at tt).
   * - D11
     - The review table named a fault that did not exist, and the power-up note blamed ``vgrf``.
     - documents wrong
     - Rows and notes were written again from runs.
     - This table and the design notes.
   * - D12
     - Every step of the search that trips the comparator pulses ``hit``.
     - minor
     - ``hit`` is an and3b of ``disc``, ``mute`` inverted and ``l_por_n``; the logic holds
       ``mute`` from ``cal`` until four cycles after it.
     - ``powerup`` bench: hits counted from the end of the first search, through the second
       search and the deposit (row ``powerup_function``, one hit).
   * - D13
     - A start-up bypass keyed to reset would stay closed in the static benches.
     - ENC reads high
     - The bypass is keyed to ``por_n``, which the static benches hold high.
     - ``noise`` bench.

Review of the power-on reset and the drawn core
-----------------------------------------------

The power-on reset, the split of the preamplifier into ``preamp`` and ``pbias``, the hit mute and
the half-LSB unit were then read against the specification by a reviewer who had no part in
them, with runs of their own (powerup at ss_cold and ff_hot at both leakages, the preamplifier's
loop with the reset switch closed, the switch devices alone at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss_cold the regular-Vt bypass gates were nearly off at 1.1 V: ``nsink`` was 85 mV short
       at ``start``, the trim read 17 against 16, and the slow gain at 0.5 nA 14.0 mV/fC.
     - blocking (slow gain)
     - lvt bypass gates.
     - Rows ``powerup_bias`` and ``powerup_slow_gain`` at 0.05 and 0.5 nA.
   * - P2
     - ``por_n`` released with the supply at 0.8 V leaves the channel dead at ss_cold.
     - risk
     - The README states that ``por_n`` must stay low for at least 40 us after the supply is
       within its range. No on-chip supply detector.
     - ``powerup`` bench at the stated sequence. A short ``por_n`` is not a row.
   * - P3
     - With the reset switch closed the preamplifier's loop has 16 to 35 degrees of margin.
     - risk
     - No fix. The switch is closed only during power-on reset, and no ringing shows in the
       power-up runs.
     - ``powerup`` bench at every corner; no row holds the closed-switch margin.
   * - P4
     - The reset switch's lvt PMOS leaked 9.4 pA around Rf at ff_hot.
     - minor
     - Regular-Vt PMOS.
     - Schematic and layout of ``preamp``; not rerun alone.
   * - P5
     - ``hit`` pulsed during power-on reset, when the logic's reset clears ``mute``.
     - minor
     - ``l_por_n`` on the hit gate.
     - ``powerup`` bench.
   * - P6
     - The drawn cells' schematics carry no estimated wire loads, so ``--schematic`` runs leave
       them out.
     - minor
     - No fix: LVS compares the schematic with the layout, and every sign-off bench simulates the
       extraction. The noise budget says so.
     - Design notes, noise budget.
   * - P7
     - The channel bench took over 5 min at ss_cold.
     - risk (CI time)
     - Noise held for 50 ns instead of 10 ns; the quiet run's source sets no time points.
     - The time that ``.ci/run`` prints.


Review of the signed-off channel
--------------------------------

The signed-off channel was then read with its operating points saved (loop gain from the Tian
probe, V_DS against V_DSAT for every device, the baseline bench's tail, the layout's extraction,
the README's commands in a fresh clone). E1 to E10 are those findings. E1, E2 and E5 to E7
were answered with the margin changes, and E4 and E8 to E10 with the threshold, model and
datasheet changes that followed. E3 is still open, with its rows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Loop gain at 100 kHz with 7 pF of 22.7 dB at tt and 11.8 dB at ff_hot; the load 85 mV and
       the sinks 28 mV above saturation at ff_hot.
     - blocking (margin)
     - Regulated cascode held at a reference that tracks the sinks' poly, long weak-inversion
       load, native buffer to ``amp``, Cc at a 14 um MIM, Cf raised to 150 fF.
     - Row ``preamp_loop_gain`` (at least 30 dB at every corner, ``loop`` bench); rows
       ``preamp_phase_margin`` in both configurations. The 122 keV linearity part is listed in
       ``signoff/pending`` with E3.
   * - E2
     - Slow shaper tail 9 mV above V_DSAT at ss_cold, fast tail 23 mV, discriminator tail
       59 mV, sinks 28 mV and load 85 mV at ff_hot.
     - blocking (margin)
     - PMOS-input OTAs in both shapers, a wider discriminator pair and tail, the preamplifier of
       E1.
     - ``headroom`` bench, row ``saturation_margin`` (at least 100 mV at every corner, both
       leakages, vref 0.63 to 0.67 V).
   * - E3
     - The slow pulse undershoots by 10 to 30% for tens of microseconds.
     - blocking (rate)
     - Not fixed. Three tracking-copy networks were tried (design notes, Pole-zero
       cancellation); the best met the rows at nominal but its anchor loop was not stable (Q1).
     - ``baseline`` bench with the leakage stepped inside the run: rows
       ``slow_undershoot_*``, ``slow_pileup_*`` and ``slow_linearity_*`` at both leakages, all
       listed in ``signoff/pending``; ``slow_baseline_shift`` met.
   * - E4
     - Pulses 1.8 to 2.6 mV above the trimmed trip point do not fire; the calibration bench's
       rising ramp reads trip points up to 3.4 mV off; the trim shows no benefit at tt.
     - blocking (threshold)
     - Resistor-loaded input stage ahead of a comparator stage, so that a 0.3 us pulse fires at
       0.5 mV of overdrive; ``thr`` held by 4 pF behind wider mux switches. Raw trip point from a
       .dc sweep, residual from a ramp up and down. The search's injected noise copied from a
       random voltage, since the random current source gave correlated steps. Fast shaper's R2
       at 21 units to keep its peak at 0.31 us without the old comparator's kick.
     - ``calib`` bench: row ``pulse_threshold`` (bisection of the deposit's charge after the
       calibration, within 0.3 fC of (vth - vref) over the fast gain, 10 samples a corner); ramp
       against .dc trip point within 0.08 mV at every corner (design notes, Discriminator speed
       and the pulse threshold); rows ``residual_offset`` and ``fast_peaking``.
   * - E5
     - Rf makes 3.3 times the leakage's noise and the sinks 16%; ENC 166.7 e- at tt.
     - margin
     - Rf at a larger V_DS (30 mV at tt), sinks at 0.37 V of poly.
     - ``make budget`` table in the design notes; stretch row ``enc_typical`` listed in
       ``signoff/pending`` with its best figure.
   * - E6
     - Rf was not drawn in the replica units' surroundings.
     - matching
     - Rf is the middle of a dummy, Rf, dummy row at the replica's 4.0 um pitch and 2.0 um from
       its deep n-well's edge, as every replica unit.
     - LVS of ``preamp`` and ``rfbias``; the layout scripts state the pitch and well distance.
   * - E7
     - ``make typical``, ``make test`` and ``make layout`` failed in a fresh clone; ``CD`` and
       ``LINE`` were not checked.
     - new user
     - Targets depend on the logic, the drawing and the Python environment; settings are
       checked before any run; ``make layout`` runs the cells' configurations.
     - ``tests/test_make.py``; the two commands run in a fresh clone with an empty HOME.
   * - E8
     - The model re-integrated the transistors' own spectrum, so it agreed within 0.63% with no
       series and parallel split at all, 0.38% with C_in doubled, and 6.5, 6.8 and 4.3% with the
       1/f, parallel or shaper term doubled.
     - blocking (model)
     - A parametric model: e_n, K_f, i_n, C_in, Rf, Cf and the shaper's e_s as scalars from block
       runs at the corner, each printed beside an operating-point estimate, and one closed integral
       a term against the weighting function.
     - Row ``model_agreement_12p`` (at most 15% at 12 pF, outside the 1, 4 and 7 pF parameter
       runs, every corner): 2.6, 3.0 and 1.6%. Fault ``model_series_white_doubled`` fails
       ``model_agreement`` (53.8, 38.4 and 66.7% at 7 pF). Closed-form tests of each term in
       ``tests/test_model.py``.
   * - E9
     - Dividing the noise bench's ENC by twice the charge halved ``noise.enc_e`` and every test
       passed. The model bench measured its own transistor ENC, so nothing cross-checked it.
     - false pass
     - The model bench's transistor ENC comes from the noise bench's own function on the same
       analyses.
     - Known-answer tests in ``tests/test_measure.py``: an exact CR-RC pulse and a flat spectrum
       through the noise bench's files, within 0.5% of the closed form, with the charge, the gain
       and the density each doubled; the factor-2 change fails four of them.
   * - E10
     - The datasheet has no pin table (29 ports, 12 of them logic nets, with the bias currents, vref
       and vth only in the benches), no example top level, operating conditions, clock, power-up
       sequence or box result; its plots carry no title, tag or corner, and ENC against Cd is at tt
       only.
     - datasheet
     - ``circuits/mastrel_top.spice`` holds the channel and the logic's d_cosim instance with its
       bridges, and the channel and power-up benches use it. The bench bias is a set of parameters.
       The datasheet reads pins, levels, clock and the power-up sequence from the netlists and
       benches, the box table from the design notes, and a bias sensitivity record (``make
       sensitivity``). Every plot names its corners, tag and run. ENC against Cd is drawn at three
       corners and ENC against leakage at tt from the model's records, and the generator stops
       when a record is missing.
     - ``tests/test_datasheet.py`` and ``tests/test_sensitivity.py``; the ``channel`` bench at tt
       gives the same figures through the top level (slow gain 23.34 mV/fC, peak 2.119 us,
       0.498 mW, one hit). The datasheet and the README's results were generated from the sign-off
       run of commit 1ffc92d.

Review of the margin changes
----------------------------

The changes above, with the pole-zero network of the third attempt still in, were read against
the specification by a reviewer who had no part in them, with runs of their own (Tian probes of
the pole-zero anchor and the vgrf buffer, transients of 3 to 12 ms, mismatch samples).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The pole-zero anchor loop had 2.6 deg of phase margin at tt and 0.5 nA; one deposit rang
       at 967 Hz for about 7 ms.
     - blocking
     - The pole-zero network was taken out.
     - E3 rows in ``signoff/pending``; design notes.
   * - Q2
     - The baseline bench started each leakage from its own operating point, so the baseline
       shift row could not fail.
     - blocking
     - The leakage is stepped inside one run again, and the shift is read 360 us later.
     - ``baseline`` bench, row ``slow_baseline_shift``.
   * - Q3
     - A leakage step moved the slow baseline by up to 55 mV with the pole-zero network.
     - blocking
     - Network taken out.
     - ``baseline`` bench.
   * - Q4
     - Slow peaking 1.49 us at ff_hot after the slow shaper's resistors were shortened.
     - blocking
     - Resistor unit restored and Cf raised to 150 fF (design notes).
     - Rows ``slow_peaking``, ``slow_peaking_mismatch``, ``slow_peaking_high_leakage``.
   * - Q5
     - The pole-zero mirror was in triode at ff_hot with 0.05 nA.
     - blocking
     - Network taken out.
     - None needed.
   * - Q6
     - The undershoot figure was blind to an over-cancelled tail.
     - blocking
     - The tail figure takes the dip and any late rise.
     - ``test_baseline_tail_counts_either_sign``.
   * - Q7, Q8, Q9
     - The pole-zero set switch disturbed the trim; without a calibration the network took
       milliseconds to settle; a slow leakage ramp upset it.
     - blocking, risk
     - Network taken out.
     - None needed.
   * - Q10
     - The headroom rules left out devices the pole-zero network needed saturated.
     - risk
     - Those devices are gone; the rules for the rest are stated in the design notes.
     - ``tests/test_headroom.py``.
   * - Q11, Q12
     - A bench comment and several document figures described the network inaccurately.
     - minor
     - Network and its comments taken out; documents rewritten from the final runs.
     - This table and the design notes.

Review of the threshold, model and datasheet changes
----------------------------------------------------

The discriminator, the calib bench, the parametric model and the datasheet were read against
the specification by a reviewer who had no part in them, with scratch runs of their own at
commit 1ffc92d (channel and calib benches, extracted core, with and without the capacitor on
``thr``, with the threshold moved). No finding failed a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q13
     - The new comparator stage still kicks ``fast`` by about 0.5 mV when it fires, so the fast
       gain and peak that the channel bench reads belong to a pulse that fires near its crest.
       The design notes gave the kick to the old comparator alone.
     - minor
     - None; the kick is 3% of the crest. The design notes say so.
     - Design notes, Discriminator speed and the pulse threshold.
   * - Q14
     - The calib bench's stand-in for the preamplifier gives a fast pulse that peaks 5 to 16%
       earlier than the channel's, with the same gain and baseline.
     - minor
     - None; the shorter crest is the harder case for the comparator, and the channel bench's
       hit counts either side of the calib bench's 50% points agree with them.
     - Design notes, as above.
   * - Q15
     - The fast peak is 0.337 us at ss_cold; ``fast_peaking`` holds it at tt only.
     - margin
     - None; the specification sets 0.3 us at typical. Stated in the design notes.
     - Row ``fast_peaking`` (tt); row ``pulse_threshold`` at every corner.
   * - Q16
     - The residual after trim spreads over one to two LSB because the LSB is about the rms
       noise at ``fast`` during the search.
     - margin
     - None; the worst residual is 0.064 fC against 0.3 fC.
     - Row ``residual_offset``.
   * - Q17
     - The comment beside the capacitor on ``thr`` still spoke of minimum switches; without the
       capacitor the wide switches gave 0.041 fC at ss_cold nominal.
     - minor
     - Comment rewritten with that figure.
     - ``circuits/discriminator.spice``.
   * - Q18
     - vth was a fixed 0.68 V in the benches while vref was a parameter of the bench bias, so a
       moved vref would have moved the programmed threshold.
     - minor
     - vth is ``{vref + 0.030}`` in the channel, power-up, calib, loop and static benches.
     - The benches; ``tests/test_datasheet.py`` reads vth from the channel bench.
   * - Q19
     - Read later: ``por_n``'s release gives one hit with no deposit, and noise on ``vdd`` reaches
       the input (1 mV on 7 pF is 7 fC). The datasheet stated neither.
     - datasheet
     - Both stated.
     - Datasheet: Pins, Operating conditions, Power-up sequence.
