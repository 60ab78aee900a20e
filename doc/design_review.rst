==============================
ZARDO design review of the plan
==============================

1. Findings
===========

The plan was read by reviewers who had only the specification, the plan and
the locked limits, and who reported only faults that they could show with a
failing case. Every finding below was accepted and the plan was changed. The
table gives each finding with its severity, the fix, and the test or run that
covers it. A run named "lane" is printed by the lane bench (``benches/lane.py``,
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
       with the dividers reset only by the pin. Still to come: the logic
       bench case with a divider model that stands still while rst_n is low,
       and the Icarus reset test with the same clocks.
   * - R2
     - One swing-DAC bias fed every tail, so a swing search run to code 0 at
       the slow corner stopped the 8 GHz divider and the failure report.
     - high
     - vbncore (fixed) feeds the clock chain, latches and muxes. vbndrv (swing
       DAC) feeds only the output stage and the replica. A failed step
       returns the swing code to its reset value.
     - Lane: the clock chain with the swing code forced to 0 and to 127,
       printing ck2g frequency and duty (``r2_*``). Still to come: the cocotb
       case with VREF out of range.
   * - R3
     - A 5-bit termination code could not cover the resistor spread with an
       LSB of 1.5%, so the slow corner ended at the top code.
     - high
     - term[5:0] with an LSB of at most 1.5% at every corner.
     - Lane: ``term_code``, ``swing_code`` and their distance to the nearer
       end in LSBs. Still to come: the same at both temperature ends in the
       blocks bench, and the rout row.
   * - R4
     - The plain ZQ mirror and the replica sat away from the output stage's
       operating point, so swing error reached about 12%.
     - high
     - RCAL 450 ohm, VREF 0.450 V, a regulated mirror whose amplifier holds
       the input drain at ZQ, and the replica's drain near the output low
       level.
     - Lane: ``mirror_ratio_pct_error`` and ``replica_to_output_pct_error``.
       Still to come: both temperature ends, the swing row, ramp_tracking.
   * - R5
     - With 32 units held, the short channel cannot give 200 mV by 0.65 UI.
     - high
     - A preset may add tap units above the 32 main units, up to 48. The TX
       node stays at most 180 fF and the output edge at most 12 ps at the
       slow corner.
     - Still to come: the model's alternating-pattern bound with a known
       answer, and the short_eye_model row.
   * - R6
     - 6-bit swing and 5-bit termination LSBs used most of the 6% tracking
       band in dither.
     - medium
     - swing[6:0] with an LSB of at most 1.2% of the working current,
       term[5:0], and a dead band made with the trim.
     - Still to come: the cocotb case at fast-corner parameters and the unit
       test of the fitted LSBs.
   * - R7
     - Pre-drivers budgeted alike for tap loads of 32:15:7 gave a slow main
       edge and 4 to 6 ps of tap skew.
     - medium
     - Pre-drivers of 1.9, 1.2 and 0.8 mA, each sized to its pair.
     - Lane: ``pre_cross_ps``, ``main_cross_ps``, ``post_cross_ps``,
       ``tap_skew_ps`` and ``main_edge_ps``. Still to come: the long_eye row
       at the slow corner.
   * - R8
     - Nothing switched the comparator's inputs between the three
       measurements.
     - medium
     - A transmission-gate input mux in zardo_replica, driven by the selects.
     - Lane: the mux and ZQ settling after each select change
       (``r8_*``). Still to come: the cocotb check of the select sequence.
   * - R9
     - The model had no drift to track.
     - medium
     - Every blocks and lane run also runs the bias, replica, termination and
       comparator at 0, 50 and 100 C and VDD +/- 5%, and fits the drift.
     - Still to come with the blocks bench and the link model.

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
     - Replica switch run (``benches/decks/replica_switch.sp``): ZQ settles
       within 8 ns of the switch. Run at each corner by the lane bench.
   * - S2
     - With a preset, up to three tap branches conduct into one pad. At 2 kohm
       each they give 667 ohm, which with 50 ohm and one termination LSB
       brings the output resistance below 46 ohm.
     - high
     - The 2 kohm minimum applies to all branches of a side together, at the
       lowest pad level.
     - Driver DC run (``benches/decks/driver_dc.sp``) prints the branch
       resistance with taps at zero and with a 44-unit preset. Still to come:
       the rout row measured with both presets and taps at zero, worst taken.
   * - S3
     - With six latches the first even and odd latches capture on opposite
       8 GHz edges, so the tree's outputs, which change together, have a
       62.5 ps window that no fixed edge serves at every corner.
     - medium
     - A seventh latch heads the odd path, so both streams are captured on the
       same edge with the full 125 ps window. The latch budget rises by
       0.4 mA.
     - Lane: ``tree_latch_setup_ps`` and ``tree_latch_hold_ps``.

3. Figures of the covering runs
===============================

The lane bench prints these figures on the transistor schematics (``signoff
run signoff/zardo.toml``, bench ``lane``). The review rows of
``signoff/zardo.toml`` hold them to the plan's limits, and the rows not met
stand on ``signoff/pending``. The clock-chain runs are printed at the typical
corner only.

.. list-table:: Review figures by corner
   :header-rows: 1

   * - Id
     - Figure
     - Limit
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - R1
     - ``div_first_edge_ns``, first ck2g edge after rst_n rises
     - runs
     - 0.091 ns
     - 0.237 ns
     - 0.081 ns
   * - R2
     - ck2g duty with swing code 0 and 127
     - 50 +/- 3%
     - 51.19% and 51.19%
     - not run
     - not run
   * - R3
     - term and swing codes, distance to the nearer end
     - at least 2 LSBs
     - 32 (31), 62 (62)
     - 54 (9), 127 (0)
     - 10 (10), 20 (20)
   * - R4
     - mirror ratio error, replica-to-output ratio error
     - within 1%
     - +0.16%, +0.05%
     - +0.09%, +0.02%
     - +0.15%, -0.02%
   * - R7
     - tap skew, main tap's edge
     - 2 ps, 12 ps at ss
     - 0.48 ps, 12.7 ps
     - 0.47 ps, 15.5 ps
     - 0.75 ps, 10.7 ps
   * - R8
     - comparator input mux settling
     - 8 ns
     - 3.3 ns
     - 3.6 ns
     - 2.1 ns
   * - S1
     - ZQ settling after termination, a gap and swing
     - 8 ns
     - 2.2 ns
     - 3.0 ns
     - 1.9 ns
   * - S2
     - tap branches of a side with a 44-unit preset
     - at least 2 kohm
     - 0.36 kohm
     - 0.26 kohm
     - 0.45 kohm
   * - S3
     - tree-to-latch setup and hold margins
     - at least 15 ps
     - 68 ps, 53 ps
     - 44 ps, 77 ps
     - 82 ps, 40 ps

These figures are from one whole run of ``.ci/run`` on a clean clone. Every
CI run prints them again.
