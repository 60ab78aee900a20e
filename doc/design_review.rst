===============================
ZARDO design review of the plan
===============================

1. Findings
===========

The plan was read by reviewers who had only the specification, the plan and
the locked limits, and who reported only faults that they could show with a
failing case. Every finding below was accepted and the plan was changed. The
table gives each finding with its severity, the fix, and the test or run that
covers it. A run named "lane" is printed by the lane bench (``benches/tx.py``,
bench ``lane`` of ``signoff/zardo.toml``) on the transistor schematics.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The sequencer held the divider reset, but its own clocks come from the
       dividers, so nothing toggled after power-up and no time-out fired.
     - high
     - The dividers leave reset with the rst_n pin. A synchroniser releases
       the logic reset once ck2g runs.
     - Lane: ``div_first_edge_ns``, the first ck2g edge after rst_n rises,
       with the dividers reset only by the pin. Logic bench: the cold_start
       case, whose divider model stands still while rst_n is low, and the
       Icarus reset test with the same clocks.
   * - R2
     - One swing-DAC bias fed every tail, so a swing search run to code 0 at
       the slow corner stopped the 8 GHz divider and the failure report.
     - high
     - vbncore (fixed) feeds the clock chain, latches and muxes. vbndrv (swing
       DAC) feeds only the output stage and the replica. A failed step
       returns the swing code to its reset value.
     - Review: the clock chain with the swing code forced to 0 and to 127 at
       every corner, printing ck2g frequency and duty (``r2_*``). Logic
       bench: the vref_range case, where the swing step fails, the swing
       code returns to 64 and cmpck keeps running (its ck2g comes from the
       harness's divider model, a harness check, design note 8.10).
   * - R3
     - A 5-bit termination code could not cover the resistor spread with an
       LSB of 1.5%, so the slow corner ended at the top code.
     - high
     - term[5:0] with an LSB of at most 1.5% at every corner.
     - Blocks: ``term_code``, ``swing_code`` and their distance to the
       nearer end in LSBs, at every corner and both temperature ends, and the
       rout row.
   * - R4
     - The plain ZQ mirror and the replica sat away from the output stage's
       operating point, so swing error reached about 12%.
     - high
     - RCAL 450 ohm, VREF 0.450 V, a regulated mirror whose amplifier holds
       the input drain at ZQ, and the replica's drain near the output low
       level.
     - Review: ``mirror_ratio_pct_error`` and
       ``replica_to_output_pct_error`` behind the real bias and
       pre-drivers, the swing row and ramp_tracking.
   * - R5
     - With 32 units held, the short channel cannot give 200 mV by 0.65 UI.
     - high
     - A preset may add tap units above the 32 main units, up to 48. The TX
       node stays at most 180 fF and the output edge at most 12 ps at the
       slow corner.
     - Unit test of the model's alternating-pattern bound against a lossless
       line behind one 5 ps pole. Blocks: ``model_bound_mv_short`` beside
       the short_eye_model row.
   * - R6
     - 6-bit swing and 5-bit termination LSBs used most of the 6% tracking
       band in dither.
     - medium
     - swing[6:0] with an LSB of at most 1.2% of the working current,
       term[5:0], and a dead band made with the trim.
     - Logic bench: the dither case at fast-corner parameters with VREF and
       the termination target 0.9 LSB off. Blocks: ``term_lsb_pct`` and
       ``swing_lsb_pct`` from the fitted plant at every corner and both
       temperature ends.
   * - R7
     - Pre-drivers budgeted alike for tap loads of 32:15:7 gave a slow main
       edge and 4 to 6 ps of tap skew.
     - medium
     - Pre-drivers of 1.9, 1.2 and 0.8 mA, each sized to its pair.
     - Lane: ``main_cross_ps``, ``post_cross_ps`` (and ``pre_cross_ps``
       where the pre tap is on), ``tap_skew_ps`` and ``main_edge_ps``, and
       the long_eye row. Both presets leave the pre tap at code 0, where it
       is off, so its crossing is taken by the review's mux deck
       (``benches/decks/mux_cml.sp``).
   * - R8
     - Nothing switched the comparator's inputs between the three
       measurements.
     - medium
     - A transmission-gate input mux in zardo_replica, driven by the selects.
     - Review: the mux and ZQ settling after each select change
       (``r8_mux_settle_ns``). Logic bench: the select_order case.
   * - R9
     - The model had no drift to track.
     - medium
     - Every blocks and lane run also runs the bias, replica, termination and
       comparator at 0, 50 and 100 C and VDD +/- 5%, and fits the drift.
     - Blocks and lane: the fitted drift coefficients
       (``fit_*_drift_*``). Unit tests: a 15% drift over the ramp moves the
       swing code at least 9 LSBs, and sweeps with no drift are refused.

2. Second review
================

A second reading of the plan found three more cases. Each was checked against
the design as built and held.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The regulated ZQ mirror has a stable state with no current. After the
       switch from termination to swing its gates sit at VDD, ZQ and the
       mirror input drain sit at 0 V, and the amplifier's NMOS input pair is
       cut off, so ZQ can read below VREF at every code.
     - high
     - A start-up device in zardo_replica pulls the mirror gate low until ZQ
       rises.
     - Replica switch run (``benches/decks/replica_switch.sp``, behind
       zardo_bias at the logic's codes): ZQ settles within 8 ns of the
       switch. Run at each corner by the blocks bench.
   * - S2
     - With a preset, up to three tap branches conduct into one pad. At 2 kohm
       each they give 667 ohm, which with 50 ohm and one termination LSB
       brings the output resistance below 46 ohm.
     - high
     - The 2 kohm minimum applies to all branches of a side together, at the
       lowest pad level.
     - Blocks: ``branch_kohm`` and the rout row, measured with the taps at
       zero and both presets behind the real bias and pre-drivers, worst
       taken. Both are still missed with the short preset (pending).
   * - S3
     - With six latches the first even and odd latches capture on opposite
       8 GHz edges, so the tree's outputs, which change together, have a
       62.5 ps window that no fixed edge serves at every corner.
     - medium
     - A seventh latch heads the odd path, so both streams are captured on the
       same edge with the full 125 ps window. The latch budget rises by
       0.4 mA.
     - Lane: ``tree_latch_setup_ps`` and ``tree_latch_hold_ps``.

3. Review of the first lane
===========================

The first transistor lane was read as a design review: its netlists, its CI
run's decks, logs and waveforms at the three corners, and its measurement code
against a known eye. Every finding below was accepted and fixed, or stands on
``signoff/pending`` with its best figure. "Blocks", "review" and "lane" name
the benches of ``benches/tx.py`` (``signoff/zardo.toml``), run on the
transistor schematics. The review's decks ran inside the blocks bench until
the faults' reruns made them a bench of their own.

.. list-table:: Findings of the review of the first lane
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Behind the real bias at the calibrated code and the real pre-drivers,
       the 32 unit tails sat at a Vds of 0.20 V at ss with gm/gds near 0.5,
       so the tap branches of a side presented 0.5 kohm with the taps at zero
       and 0.13 kohm with the long preset, and rout fell to 36 ohm. The
       driver DC deck read 0.74 kohm because ideal sources drove it.
     - high
     - Unit tails of 40 fins at 6.25 uA a fin, saturated at every corner.
       Every driver run is driven by zardo_bias and the three real
       pre-drivers. The branches still read 0.2 to 0.4 kohm, now set by the
       main pair's gm/gds at its 0.23 V Vds, and the 2 kohm rule stays open.
     - Blocks: ``rout_ohm`` (each side, both states, taps at zero and both
       presets, at both temperature ends), ``branch_kohm``,
       ``tail_vds_min_mv``; rows rout and review_s2_branches.
   * - L2
     - The swing search ended at code 127 at ss, at 100 C and at 0 C.
     - high
     - With L1 the working current density fell, and the swing DAC's fixed
       leg is 60 units, so the codes sit inside the range at every corner
       and temperature end.
     - Blocks: ``term_code_margin_lsb``, ``swing_code_margin_lsb``,
       ``term_lsb_pct`` and ``swing_lsb_pct`` at each corner and both
       temperature ends; rows review_l2_* and review_r6_*.
   * - L3
     - The replica read 2.5 to 3% more current than the output stage at ss,
       because the main pre-driver's high level sat 18 to 25 mV below VDD,
       where the replica pair's gate sits. The ratio deck read +0.02% behind
       ideal sources.
     - high
     - The mux now turns the pre-driver's off side fully off (L4), so its
       high level sits within 1.5 mV of VDD. The ratio run has the real
       pre-drivers and bias.
     - Review: ``replica_to_output_pct_error`` and
       ``mirror_ratio_pct_error``; rows review_r4_*, swing.
   * - L4
     - The mux left 6.2% of the pre-driver's current in its off side at ss,
       so the pre-driver swung 0.355 V against 0.40 V.
     - medium
     - Larger latch swing (1100 ohm loads), a mux of 1.0 mA into 550 ohm (now 650, design notes 10.9) with
       a cross-coupled PMOS pair on its loads, and 200-fin pre-driver pairs.
     - Review: ``mux_off_side_pct`` and ``predriver_high_below_vdd_mv``,
       behind real latches and into the real output stage; row
       review_l4_mux_off.
   * - L5
     - A one-LSB termination step switched its top bit 408 ps after its
       bottom bit, so the pads passed through code 63 and the level dropped
       12% for about 10 UI.
     - medium
     - Three inverters a bit, sized to the bit's leg switches. The lane steps
       the termination and swing codes by one LSB inside its compared bits.
     - Review: ``term_step_spread_ps`` and ``term_step_dip_pct``; row
       review_l5_term_step. Lane: ``errors_long`` with both steps inside
       the 254 compared bits.
   * - L6
     - A 40-fin replica tail against the 320-fin main tail gave 2.6 to 4.0%
       of 3-sigma ratio error by estimate, against 2% in the budget, and no
       run covered it.
     - medium
     - A seeded run of replica against output stage (16 seeds, 15 mV over
       the square root of the fin count). The replica is now 0.15 of the
       main tap with a 6:5 mirror, so ZQ still carries 1 mA.
     - Review: ``replica_mismatch_pct``; row review_l6_mismatch.
   * - L7
     - The energy missed the replica: ZQ's current returned to ground outside
       the meter, and the replica never left the termination step.
     - low
     - RCAL returns through the meter, and the replica switches from the
       termination to the swing step halfway through the energy window.
     - Lane: ``energy_pj_per_bit`` and ``slice_ma``; row energy.
   * - L8
     - On the UI/64 grid the 0.45 UI window held 0.4375 UI, and the long
       channel's eye read about 2.4% high.
     - medium
     - The eye refuses a grid on which its window is not whole. The lane and
       the model use UI/80 and UI/40.
     - Unit tests: a raised-cosine eye of known height (2 A cos(0.225 pi)),
       and the refusal of the UI/64 grid.
   * - L9
     - The first and last UI's windows were cut at the start and the stop,
       so a dip in UI 0's window before the start was missed.
     - low
     - Every window is taken whole, and the waveform must run a UI beyond
       both ends.
     - Unit tests: a dip before the start that halves the eye, and the
       refusal of a waveform without the margin.
   * - L10
     - R2 fails at the slow corner, but its clock-chain runs were made at tt
       only, from two copies of one deck.
     - medium
     - One deck with the swing code as a parameter, two ck2g periods after
       reset, at every corner.
     - Review: ``r2_swing0_ck2g_duty_pct`` and
       ``r2_swing127_ck2g_duty_pct``; rows review_r2_*.
   * - L11
     - The lane bench ran the review's block decks on its own path, so CI
       spent 29 minutes of wall time on it.
     - medium
     - The block decks run in the blocks bench beside the lane. A blocks run
       at a temperature end runs only the calibration and the output stage.
       ``make lane`` runs the lane alone and prints its progress.
     - ``.ci/run`` prints its CPU and wall time at its end.

4. Review of the built specification
====================================

Every row of the specification was printed as met when this review began.
The review read the netlists and a clean-clone CI run's decks, logs and
waveforms at the three corners, recomputed the benches' figures from their
own logs, and ran lanes that CI did not run (the short route on transistors,
crossed corners, a jittered clock). It found rows that read better than the
design was. V4 (its faults), V5 and V8 are left for the work on faults,
jitter and the datasheet that follows, and stand on ``signoff/pending``.
V9 was fixed with the short route.

.. list-table:: Findings of the review of the built specification
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - rout read only the steady bits. In the presets' transition bits at ss
       and 100 C the conducting side read 44.7 ohm (short preset) and
       45.8 ohm (long), a termination of 59.5 to 62.6 ohm pulled back by
       0.17 kohm of tap branches.
     - high
     - rout over every data state: both sides, steady and transition bits,
       taps at zero and both presets. The branches were raised at their cause
       (V2) to 0.33 kohm at ss and 0.84 kohm at tt, and the termination's
       pmos share was cut from 55 and 35% to about 49 and 30% (design notes
       5.18, 5.19).
     - Blocks: ``rout_ohm`` (24 values a run) at every corner and at 0 and
       100 C, row rout; ``rout_8ghz_ohm``, each side's 1/Re(Y) at 8 GHz in
       every state, printed with no row. In the CI run of b36069e rout reads
       48.2 to 53.2 ohm over every state, corner and temperature end, and
       1/Re(Y) at 8 GHz 44.3 to 53.4 ohm (schematic).
   * - V2
     - At ss the main pair fell into triode at the presets' lowest pad
       level (gm/gds 1.1), so the short preset delivered 40.6 of its 43 main
       units. A transistor lane on the short route read 190.3 mV by 0.65 UI
       against the model's 213.6 mV.
     - high
     - rvt tap pairs, and the main pair split into one under the 32-unit
       tail and one under bits 0 to 4, so the 32-unit pair runs one current
       density at every main code (5.18). Pre-drivers resized to the new
       pairs (4.9). The model's driver fitted at each preset's own levels,
       with a capacitance for each edge direction (9.7).
     - Blocks: row preset_units. Lane (the short route beside the long
       one): rows short_errors, short_bits, short_eye, short_model_agreement
       and long_model_agreement_10.
       In the CI run of b36069e the presets deliver their units within -1.03
       to +0.40%, the short route reads 242.2, 211.3 and 249.7 mV by 0.65 UI
       at tt, ss and ff with no error in 127 bits, the model agrees within
       1.2% there, and within 1.0, 8.1 and 4.0% on the long route
       (schematic and model).
   * - V3
     - The ramp and supply-step rows passed with the codes frozen, and no
       run showed the output stage away from the corner's own point.
     - high
     - A logic case holds the codes at the nine drift points, and the
       transistor stage runs there with those codes and with the codes
       frozen. A loop case that fails fails the bench.
     - Review: rows tracked_swing, tracked_rout, tracked_replica_ratio;
       ``drift_frozen_*`` printed with no row. In the CI run of b36069e the
       tracked swing stays within -1.36 to +0.88%, rout within 46.3 to
       53.1 ohm and the replica ratio within 0.32%, while with the codes
       frozen the swing moves by -6.3 to +8.0% and rout reaches 56.9 ohm.
   * - V4
     - Three faults ran only at release, and CI took 42.2 minutes.
     - high
     - The router's cost was found and cut by 28% (design note 13.6), the
       comparator's calibration runs cut to the nominal supply, and the drift
       points moved out of the bench that a circuit fault reruns (10.16).
       Each bench now runs only what its rows hold: the mismatch seeds at ss
       alone, a point fit at a temperature end, the short route and the
       review's decks beside the long route in the lane job, and independent
       runs side by side (10.18, 10.19); the router runs on four threads
       (13.7). All five faults now run in CI, each on the shortest bench that
       catches it, the trim side on the trim bench's full-scale trim (12.6).
     - ``.ci/run`` prints its time, its critical path and the CPU of each
       bench (``benches/run_times.py``). The lanes run at a 2.5 ps step, the
       link deck's static states go straight to source stepping, identical
       runs of the lane and the blocks bench were read back (removed since,
       10.22), the comparator's
       decisions end once the latch has resolved, and the flow places at 40%
       (10.21, 10.22, 7.14, 13.9). In the CI run of 7647c68 all five faults
       were caught and CI took 28.4 minutes on 8 cores and 142.3 CPU
       minutes, within 30 and 150; runs of the same work have differed by
       20% with the host's load (10.20, 10.23).
   * - V5
     - The error-rate estimate assumed 0.3 ps of random jitter and 1 mV of
       noise and nothing else.
     - medium
     - A stated budget of random jitter (clock source and on-chip path),
       the bench clock's duty error, the taps' skew as the lane measures it,
       and transmitter noise from a ``.noise`` run with an assumed receiver
       noise, each named with its value and source (design note 9.9,
       datasheet section 8). Supply-induced jitter is not in it.
     - Lane: ``ber_height_mv_*`` and ``ber_width_ui_*`` on both routes at
       every corner; rows review_v5_ber_height_long (at least 40 mV) and
       review_v5_ber_width_long (at least 0.5 UI). In the CI run of
       7647c68 the long route reads 111.3 to 116.1 mV and 0.773 to
       0.777 UI at 1e-12 (model, noise and skew from the schematic).
   * - V6
     - The lane stepped the termination code next to its calibrated value,
       not across the worst carry in the ramp's code range.
     - medium
     - The lane steps the termination and swing codes across the pair that
       switches the most bits inside the range that the fitted plant holds
       from 0 to 100 C (31 to 32 at tt), and runs at the code before the step
       (10.15).
     - Lane: ``term_step_from``, ``term_step_to``, ``swing_step_from``,
       ``swing_step_to`` and the ranges; rows prbs_corners and long_eye with
       every bit compared. In the CI run of b36069e the termination steps 31
       to 32 at tt, 56 to 55 at ss and 11 to 12 at ff.
   * - V7
     - With ss devices and fast passives the latch-to-mux setup margin was
       11.6 ps and the main edge 12.2 ps.
     - medium
     - The clock buffers' loads give ck8 0.29 V a side at that crossing, the
       4 GHz converter's input pair was doubled, and the dividers' clock pairs
       widened to keep their tails (design note 4.10).
     - ``make crossings`` and ``doc/crossings.rst``, which run the blocks and
       lane benches at the four crossings of design note 10.7. With ss
       devices and fast passives the lane reads a latch-to-mux setup of
       36.86 ps and a main edge of 10.67 ps (schematic, commit 2fee7c4, the
       repaired stage), and every row but review_s2_branches holds at every
       crossing.
   * - V8
     - Two logic cases could not fail as written.
     - low
     - The failing-reference case reads a ck2g from a model of the two
       dividers on an 8 GHz bench clock, with an enable that stops them, and
       the dither case runs a second pass with 0.2 mV rms of seeded
       comparator noise that fails on any reversing code (design notes 8.8
       and 8.9). Each failed once on a patched copy: a stopped divider, and
       1.0 mV of noise or a two-comparison filter. The divider is the
       harness's own, so its ck2g count is a harness check that no RTL slip
       can fail (8.10).
     - Logic: rows logic_bench and logic_cases. The comparator's own noise
       and the band at ff stand on ``signoff/pending``
       (comparator_noise_band).
   * - V9
     - The lane compared its first bits before the far end had settled
       (8.3 mV rms at tt), which made the eye pessimistic.
     - low
     - The lane compares from 6.5 ns after the first ck2g edge and the
       short route from 4.5 ns, where the rms difference from the same bit
       two PRBS7 periods later is under 1 mV (10.14).
     - Design runs only (``tx.py short --bits 381``, 10.14). CI compares
       too few bits for the comparison, so no CI run checks the settling
       (10.25). The README and datasheet section 6 say where the first
       compared bits sit.

5. Review of the repaired stage
===============================

The repaired stage was reviewed on the design of commit ff04820 with a
clean-clone CI run of it. The reviewers read the netlists, that run's decks,
logs and waveforms, the benches, the logic and the model, and ran short
probes of their own. They found that the output stage held its rows only at
the codes and the frequency where they were measured, and that CI met its
time by reading ngspice runs of one bench back in another. W6 and W7 are
covered by the work on the logic at 0.32 ns and the model on PRBS15 that
follows, and stand on ``signoff/pending`` until then. W4 is a fault of the
25 Gb/s plan, whose section on that mode was changed, and is covered when
the mode is built.

.. list-table:: Findings of the review of the repaired stage
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - ``spice.run`` read back any run whose deck digest it had kept in
       ``build/cache/ngspice``: 69 runs in the CI run of ff04820, across the
       lane, blocks and trim benches, with a key that missed ``.inc``,
       ``.lib``, quoted and indented includes.
     - high
     - The cache is gone and every deck is simulated in its own bench's run
       (design note 10.22). The one deck that a bench ran twice, the
       comparator's operating point of the calibration, now runs once and is
       passed along (10.24). CPU was won back from the comparator points'
       stalled decisions and the replica switch deck's idle windows, with
       every figure equal (10.27 to 10.29).
     - ``tests/test_spice.py`` (identical decks in two folders are both
       simulated). CI: no ``.restored`` file in the run folder, CPU time at
       the end of ``.ci/run`` (109.5 CPU minutes and 22.6 minutes in the CI
       run of 769ed61, design note 10.30).
   * - W2
     - Below main code 32 every unit ran through a 500-fin pair. Main 31
       delivered 26.3 units at ss, the step from 31 to 32 was 5.7 units, and
       post 1 and pre 1 delivered 9.6% and 8.8% more than their units.
     - high
     - Every binary group of every tap has its own pair at 30 rvt fins a
       unit, and every unit's tail is switched at its gate above a foot
       switch, so no pair changes its current density with the code
       (design notes 5.22 to 5.28).
     - Blocks: row dac_units (``unit_error_pct``), every main code from 17
       to the largest preset's and every post and pre code at its
       transition level, at every corner and both temperature ends, with
       each code's error in ``units.csv``; row preset_units. In the CI run
       of 769ed61 every code reads within -0.80 to +1.43%.
   * - W3
     - Each side's 1/Re(Y) at 8 GHz read 44.3 ohm at ss in the presets'
       transition bits, because the tap pairs' common-source capacitance
       bypassed the unit tails.
     - medium
     - The code switches left the common source. The figure is still
       missed: the off groups' pairs, half on with no current, hang their
       source nodes on the pad, and a vbn filter that held it at 46.06 ohm
       could not be charged by the bias within the lane's start (design
       notes 5.23 to 5.28).
     - Blocks: row rout_nyquist (``rout_8ghz_ohm``) in every data state at
       every corner and both temperature ends, and ``rout_12g5_ohm`` with
       no row. In the CI run of 769ed61 it reads 43.4 to 51.4 ohm, and
       40.2 ohm at worst at 12.5 GHz. rout_nyquist stands on
       ``signoff/pending`` with its best figure, 46.06 ohm.
   * - W4
     - Slices at 0.6 scale in the 25 Gb/s plan left the time constant of a
       cell loaded by the next cell's input as it was.
     - medium
     - The plan's 25 Gb/s section keeps densities and tails and takes its
       speed from lower swing, less self-loading and a ck8l delay switched
       with rate.
     - None yet: the 25 Gb/s mode is not built.
   * - W5
     - The latch outputs reached 0.861 V at ff against a VDD of 0.735 V.
     - low
     - The cause was the next mux's input devices, whose channel charge
       flowed back into the latch output when the mux changed side. A
       device of the same size with source and drain on the opposite mux
       output takes that charge back (design note 4.11).
     - Lane: row review_w5_overshoot (``peak_over_vdd``, the highest latch,
       mux and pre-driver output over VDD), every node's peak on stderr.
       In the CI run of 769ed61 it reads 1.039 to 1.061.
   * - W6
     - The register port accepted a dead band and a time-out of 0, and the
       time-out compared with ``==``.
     - low
     - Covered by the work on the logic that follows.
     - ``signoff/pending``: logic_refused_settings.
   * - W7
     - The 1e-12 eye was taken on PRBS7 alone, though the long channel's
       pulse lasts about 48 UI.
     - low
     - Covered by the work on the model that follows.
     - ``signoff/pending``: model_prbs15.
   * - W8
     - The failing-reference case's ck2g check read the harness's own
       divider, and the settling figure was printed only for more bits than
       CI compares.
     - low
     - The ck2g check is a harness check with its own figure and message
       (design note 8.10). The settling claim was dropped from the README,
       the datasheet and V9, because no comparison fits in the bits CI
       already simulates (10.25).
     - Logic: the failing-reference case (``harness_ck2g_mhz``).
   * - W9
     - The lane's 2.5 ps step had been compared with 2 ps, not with 1 ps.
     - low
     - ``make step-check`` runs the lane at every corner at a 1 ps maximum
       step with no retry (design note 10.26).
     - Design note 10.31, its figures beside those of the CI run of
       769ed61.
   * - W10
     - Texts out of date: pending items, cell comments, a deck's vbndrv
       load, the model's speed and the training plots.
     - low
     - Each was regenerated from a named run: the pending items, the
       README, the datasheet's tables, eyes and bathtub from the CI run of
       769ed61, the cell comments from the runs of design notes 4.14 and
       5.28, the training plots from ``make training`` and the model's speed
       from ``make model-speed``.
     - The texts themselves, each naming its run.
   * - T1
     - Found later: selcur falls put the replica's tail in triode, drawing
       charge from vbndrv. The output level fell 6.25% at ff (schematic).
     - low
     - A keeper carries the replica current while selcur is low.
     - Lane: tracking_select_swing (design note 5.30).

6. Figures of the covering runs
===============================

The blocks, lane and comparator benches print these figures on the
transistor schematics, in one whole run of ``.ci/run`` on a clean clone of
commit d00bb8b (``signoff run signoff/zardo.toml``). The codes come from the
logic's bring-up on the plant fitted at each corner. The review rows of
``signoff/zardo.toml`` hold them to the plan's limits, and the rows not met
stand on ``signoff/pending``. Where a figure is also taken at 0 and 100 C,
the table gives the worst of the three temperatures.

.. list-table:: Review figures by corner
   :header-rows: 1

   * - Id
     - Figure
     - Limit
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - R1
     - ``div_first_edge_ns``, first ck2g edge after rst_n rises (lane)
     - runs
     - 0.091 ns
     - 0.233 ns
     - 0.082 ns
   * - R2, L10
     - ck2g duty with swing code 0 and 127 (review)
     - 50 +/- 3%
     - 50.97%, 50.97%
     - 51.25%, 51.25%
     - 50.67%, 50.67%
   * - R3, L2
     - term and swing codes, and the smaller distance to the nearer end at
       the corner, 0 and 100 C (blocks)
     - at least 2 LSBs
     - 27 (25), 64 (62)
     - 59 (4), 104 (23)
     - 5 (5), 27 (26)
   * - R4, L3
     - mirror ratio error, replica-to-output ratio error (review)
     - within 1%
     - +0.26%, +0.02%
     - +0.45%, +0.16%
     - +0.17%, 0.00%
   * - R5
     - short-channel eye and its bound, TX node, output current edge (model
       on block runs)
     - 200 mV, 180 fF and 12 ps at ss
     - 226.5 mV (242.0), 211 fF, 4.6 ps
     - 214.0 mV (234.5), 237 fF, 5.7 ps
     - 230.0 mV (246.6), 188 fF, 4.6 ps
   * - R6
     - termination and swing LSB at the working codes, worst of three
       temperatures (blocks)
     - 1.5% and 1.2%
     - 1.11%, 0.71%
     - 0.91%, 0.56%
     - 1.40%, 0.97%
   * - R7
     - tap skew, main tap's edge (lane)
     - 2 ps, 12 ps at ss
     - 0.62 ps, 8.6 ps
     - 0.86 ps, 11.4 ps
     - 0.50 ps, 6.7 ps
   * - R8
     - comparator input mux settling (review)
     - 8 ns
     - 2.9 ns
     - 4.6 ns
     - 1.8 ns
   * - S1
     - ZQ settling after termination, a gap and swing (review)
     - 8 ns
     - 2.2 ns
     - 3.9 ns
     - 1.6 ns
   * - S2, L1
     - tap branches of a side, worst preset and temperature (blocks)
     - at least 2 kohm
     - 0.28 kohm
     - 0.17 kohm
     - 0.35 kohm
   * - S3
     - tree-to-latch setup and hold margins (lane)
     - at least 15 ps
     - 90 ps, 31 ps
     - 75 ps, 45 ps
     - 97 ps, 25 ps
   * - L4
     - main pre-driver's off side, its high level below VDD (review)
     - 1%
     - 0.10%, -0.12 mV
     - 0.39%, 0.69 mV
     - 0.19%, -0.13 mV
   * - L5
     - code lines' spread and level dip in a one-LSB termination step
       (review)
     - 62.5 ps
     - 6.3 ps, 3.3%
     - 7.3 ps, 2.9%
     - 5.9 ps, 3.6%
   * - L6
     - worst replica-to-output deviation over 16 seeds (review)
     - 2%
     - 1.60%
     - 1.26%
     - 1.91%
   * - L7
     - energy with every current of the slice (lane)
     - 2 pJ/bit at tt
     - 1.405 pJ/bit
     - 1.139 pJ/bit
     - 1.776 pJ/bit

Every CI run prints these figures again.
