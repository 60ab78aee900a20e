# ZARDO

ZARDO is a 16 Gb/s NRZ current-mode (CML) transmitter slice, from parallel word to pad, for board and short-cable links between accelerator chips. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V (0.665 to 0.735 V, 0 to 100 °C). One build drives a 4 dB package-to-package route and a 14 dB board trace with a connector (both at 8 GHz).

A CML driver's swing and termination drift with process, supply and temperature. ZARDO carries the resistance compensation of off-chip drivers (VLSI-2: Off-chip Driver/Receiver Design, sections "Impedance Control" and "Buffer Resistance Compensation") over to this driver. A replica of the output stage is measured against a precise resistor (RCAL, 450 ohm) and a reference voltage (VREF, 0.450 V): at bring-up a successive-approximation search sets a 6-bit termination code and a 7-bit swing code, and a background loop then tracks them in one-LSB steps while data flows. The replica is separate from the output stage and carries no data, so tracking does not pause traffic. It shares the stage's tail bias, and each switch of the replica between termination and swing moves the output level by at most 2.14% (at ff and 0 °C, schematic, CI run of 446e1ce), against the 6% that the specification allows while tracking.

## 1. Block diagram

```
 word[31:0] 500 MHz -> RTL 32:8 @ 2 GHz -> 8 kit flip-flops on ck2g
      -> CMOS 8:2 tree (6 x zardo_mux2_cmos) -> even, odd at 8 Gb/s
      -> 7 half-rate CML latches (zardo_latch_cml) -> pre, main, post pairs
      -> 3 CML 2:1 muxes with tap pre-drivers (zardo_mux_cml) -> 3 x 16 Gb/s
      -> output stage (zardo_driver: tap DACs 32/15/7 units, 6-bit termination) -> 150 fF pads
      -> channel -> 150 fF pads -> 50 ohm to VTT
 bench clock 8 GHz -> zardo_clkbuf (ck8) -> muxes, zardo_div2 (4 GHz) -> zardo_div2 (2 GHz)
      ck8 -> two delay stages and a buffer (ck8l) -> latches
      -> two zardo_cml2cmos (4 and 2 GHz) -> tree; ck2g to the logic
 rst_n -> divider reset only
 zardo_bias: vbncore (fixed) -> clock chain, latches, muxes; vbndrv (7-bit swing DAC) -> output stage, replica
 zardo_replica: 0.15 replica with a 6:5 ZQ mirror (1/8 of the main tap at ZQ), 1/4 termination leg,
      regulated ZQ mirror, comparator input mux + ZQ pad (RCAL) + VREF
      -> zardo_comparator (StrongARM, 6-bit offset trim, 125 MHz) -> calibration logic (rtl/)
```

The lane is hand-written ngspice subcircuits in `circuits/`, one block a file, with the top in `circuits/zardo_tx.sp`. The channels in `channels/` are RLGC ladders generated from the link model's line values (`model/zardo/channel.py`) by `model/zardo_sim/ladder.py`. Every device is sized from the device tables in `tables/`, swept from the kit's models by `tables/sweep_devices.py`. The logic is synthesisable SystemVerilog in `rtl/`, and its cocotb bench is in `tb/`. The logic is the one part that is drawn: `flow/flow.py` takes it through the stock OpenROAD flow on ASAP7 and times the routed result at the slow and the fast corner.

The link model (`model/zardo/link.py`) is linear: each side is a current source at its pad with the measured termination and TX node capacitance, the taps' currents have Gaussian edges with the measured 20-80% time, and the channels' transimpedance comes from the same RLGC values as the ladders. A bit-by-bit loop (numba) adds the pulse responses on a UI/40 grid. Its calibration plant (`model/zardo/plant.py`) holds the replica, RCAL, VREF and the comparator, fitted (`model/zardo/fit.py`) to transistor sweeps of the replica and the comparator at 0, 50 and 100 °C and VDD ±5% at the corner's process. The loop ran 5.5·10^5 bits a second on the short channel and 1.8·10^5 on the long one on one core (`make model-speed` at commit 7e846fb, 10^6 PRBS7 bits after the compile, with a load average of 2.6 to 3.1 on the 8-core host). On a host loaded with a whole CI run the same loop has read 2.0 to 2.7·10^5 and 0.5 to 0.84·10^5.

## 2. Results

The datasheet (`doc/datasheet.rst`) gives the operating conditions, the pins, the register map, the calibration and tracking sequence, every row with its least, typical and greatest figure and its margin, the wire-load study, the model's error-rate estimate, the planted faults, the release run and the open items. Its row tables are generated from a whole `signoff run` folder by `make datasheet RUN=folder LABEL="CI run of COMMIT"`.

The figures below come from one whole run of `.ci/run` (`signoff run signoff/zardo.toml`) on a clean clone of commit 446e1ce (22.1 minutes on 8 cores and 143.1 CPU minutes, with all five planted faults, and with the select deck in both data states, which CI now runs in data state 1 alone; no `shared/` lay beside that clone, so the lock was not compared). "Schematic" figures are ngspice runs of the transistor schematics, "model" figures come from the link model or its calibration plant, whose parameters the same bench fits to transistor runs at that corner, "logic" figures come from the RTL under cocotb and Icarus, and "layout" figures come from the logic's routed layout in the OpenROAD flow. No analog block is drawn, so no analog figure comes from an extracted layout. The benches are `blocks` and `lane` (`benches/tx.py`; the lane bench runs the short route and then the design review's block decks and drift points beside the long route), `trim` and `comparator` (`benches/comparator.py`), `logic` (`benches/logic.py`) and `flow` (`flow/flow.py`). Every ngspice run is simulated in its own bench's run. Figures in italics are printed at a corner where the row does not apply.

| Row | Limit | tt_0v700_25c | ss_0v665_100c | ff_0v735_0c | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 errors over the long channel | 0 | 0 | 0 | 0 | schematic | lane |
| PRBS7 bits compared, long channel | at least 254 | 254 | 254 | 254 | schematic | lane |
| Far-end eye by 0.45 UI, long channel | at least 40 mV at ss (stretch 60 mV) | *90.0 mV* | 82.1 mV | *86.6 mV* | schematic | lane |
| Model's long eye against the transistors' | at most 20% (locked), at most 10% | 1.2% | 6.4% | 3.7% | model and schematic | lane |
| Energy, 8:2 mux to pad with replica and clock buffers | at most 2 pJ/bit at tt (stretch 1.3) | 1.643 pJ/bit | *1.304 pJ/bit* | *2.108 pJ/bit* | schematic | lane |
| Long-route eye height at 1e-12 with the stated jitter and noise budget, PRBS7 | at least 40 mV | 111.5 mV | 106.9 mV | 114.1 mV | model, noise and skew from the schematic | lane |
| Long-route eye width at 1e-12 with the stated jitter and noise budget, PRBS7 | at least 0.5 UI | 0.768 UI | 0.770 UI | 0.769 UI | model, noise and skew from the schematic | lane |
| PRBS7 errors over the short channel, short preset | 0 | 0 | 0 | 0 | schematic | lane |
| PRBS7 bits compared, short channel | at least 127 | 127 | 127 | 127 | schematic | lane |
| Far-end eye by 0.65 UI, short channel, short preset | at least 200 mV | 226.9 mV | 200.3 mV | 229.3 mV | schematic | lane |
| Model's short eye against the transistors', same bits | at most 10% | 0.7% | 5.9% | 4.9% | model and schematic | lane |
| Highest latch, mux and pre-driver output over VDD | at most 1.1 | 1.052 | 1.039 | 1.061 | schematic | lane |
| Short-channel eye by 0.65 UI with the short preset | at least 200 mV | 228.5 mV | 212.1 mV | 240.6 mV | model | blocks |
| Output resistance, each side and data state, taps at zero and both presets, at the corner and at 0 and 100 °C | 46 to 54 ohm | 50.3 to 53.2 ohm | 49.2 to 52.8 ohm | 50.6 to 53.2 ohm | schematic | blocks |
| Each side's 1/Re(Y) at 8 GHz in every data state, at the corner and at 0 and 100 °C | 46 to 54 ohm | **44.4** to 51.2 ohm | **43.4** to 51.0 ohm | **43.4** to 51.4 ohm | schematic | blocks |
| Every code's tap current at its transition level against its named units, at the corner and at 0 and 100 °C | -2 to 2% | -0.45 to 1.02% | -0.80 to 0.79% | -0.40 to 1.43% | schematic | blocks |
| Preset current at its transition level against its named units, at the corner and at 0 and 100 °C | -2 to 2% | -0.46 to 0.01% | -1.00 to 0.00% | -0.41 to 0.01% | schematic | blocks |
| Swing after calibration, taps at zero | 360 to 440 mVppd | 406.3 | 398.5 | 408.1 | schematic | blocks |
| De-emphasis at post code 0 (main 32) | at most 0 dB | 0.00 dB | 0.00 dB | 0.00 dB | schematic | blocks |
| De-emphasis at post code 15 (main 17) | at least 9 dB | 24.09 dB | 24.06 dB | 24.09 dB | schematic | blocks |
| Post codes whose de-emphasis does not rise | 0 | 0 | 0 | 0 | schematic | blocks |
| Swing at the drift points with the tracked codes, against the swing after calibration | -3 to 3% | -1.55 to 0.44% | -1.04 to 2.05% | -2.40 to 0.15% | schematic, codes from the logic on the model | lane |
| Output resistance at the drift points with the tracked codes, taps at zero and long preset, every side and data state | 46 to 54 ohm | 49.7 to 53.1 ohm | 47.5 to 52.6 ohm | 50.0 to 53.1 ohm | schematic, codes from the logic on the model | lane |
| Replica-to-output ratio error at the drift points with the tracked codes | -1 to 1% | -0.01 to 0.08% | -0.01 to 0.31% | 0.00 to 0.05% | schematic, codes from the logic on the model | lane |
| Comparator offset after trim, worst of 32 seeds | at most 8 mV at ss | | 2.63 mV | | schematic | comparator |
| Comparator offset before trim, worst of 32 seeds | reported | | 27.6 mV | | schematic | comparator |
| Comparator full-scale trim, smaller sign, no mismatch | at least 45 mV | 63.8 mV | 63.0 mV | 61.5 mV | schematic | trim |
| Swing deviation through the 0 to 100 °C ramp, with traffic | at most 6% | 1.67% | 1.46% | 1.74% | model | blocks |
| Output level across the replica's select changes while tracking, taps at zero, data static, into the short channel, at 0 and 100 °C | at most 6% | 1.40 to 1.71% | 1.02 to 1.42% | 1.75 to 2.14% | schematic | lane |
| Time back within 6% after a 5% supply step | at most 2 µs | 0 µs | 0 µs | 0 µs | model | blocks |
| Failed cases of the logic bench | 0 | 0 | | | logic | logic |
| Cases of the logic bench | at least 9 | 13 | | | logic | logic |
| Period of ck2g in the flow | at most 0.5 ns | 0.5 ns | | | layout | flow |
| On-chip variation derate in the flow | at least 5% | 5% | | | layout | flow |
| Setup and hold slack, routed logic, slow corner | at least 0 | 45.4 ps setup, 49.5 ps hold | | | layout | flow |
| Setup and hold slack, routed logic, fast corner | at least 0 | 284.9 ps setup, 21.2 ps hold | | | layout | flow |
| Router violations | 0 | 0 | | | layout | flow |

Every row of the specification is met at every corner where it applies. Two items of the spec check are missed, both rows of this configuration, and stand on `signoff/pending` with their best figures: review_s2_branches (0.37 to 1.03 kohm against 2 kohm), and rout_nyquist, each side's 1/Re(Y) at 8 GHz, which reads 43.4 ohm at worst against 46 ohm in the presets' transition bits, where the off binary groups' pairs hang their source nodes on the pads (design notes 5.22 to 5.29).

The lane reads each block's supply current through its own ground pin, and the datasheet tables its energy per bit by block at every corner (section 6). At tt the output stage takes 0.514 pJ/bit, the main mux and pre-driver 0.450, the clock buffer and delay stages 0.246 and the replica 0.100 of the 1.643 pJ/bit.

The datasheet gives the rest. Its section 6 explains why that row is missed, how the output stage was repaired, which codes the calibration found and how the lanes are run. Sections 7 to 12 give the wire-load study, the model's error-rate estimate, the eyes, channels, training and bathtub plots, the planted faults, the release run and the open items. The design's own failures and their fixes, with every recorded attempt, are kept in `doc/design_notes.rst`, and the design review's cases with their tests and figures in `doc/design_review.rst`.

## 3. Use

The project needs these tools on the machine: ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (with Yosys, OpenSTA and KLayout), GNU make, Python 3 with venv, and `signoff`, the project's sign-off command. The layout plot needs the klayout Python module of `$PYTHON_EXE`. The Python packages that the code imports (numpy, scipy, matplotlib, pillow, numba, cocotb, pytest and docutils) are installed into `build/venv` by the Makefile.

The targets below run one bench at one corner (`CORNER=ss_0v665_100c` picks another) and print a progress line for each stage:

| Target | What it runs |
|---|---|
| `make lane` | the calibration on the model, then the transistor lane into the long channel and, beside it, into the short one; writes the far-end eyes into `build/runs/lane/CORNER/eye_long.png` and `eye_short.png` |
| `make short` | the short route alone, as the lane bench runs it beside the long one: the calibration on the model, then the transistor lane into the short channel with the short preset; writes its far-end eye into `build/runs/short/CORNER/eye_short.png` |
| `make blocks` | the calibration on the model, the output stage in every data state, the model's short eye and the tracking loops |
| `make review` | as the lane bench runs them beside the long route: the calibration on the model, the output stage at the drift points with the codes that the tracking loop holds there, and the design review's block decks (replica, mux, termination step, mismatch, clock chain) |
| `make select` | the calibration on the model, then the output stage with the replica and the comparator while the selects and the trim step as the tracking loop steps them (`benches/select_runs.py`), in both data states; the lane bench runs it in data state 1 at each temperature end |
| `make training` | the model's FFE training at the typical corner; writes `doc/plots/training_*.png` |
| `make model-speed` | the bit-by-bit loop's speed on one core |
| `make bathtub RUN=folder` | the long-channel bathtub and the lanes' far-end eyes by corner from a finished `signoff run` folder; writes `doc/plots/bathtub_long.png` and `doc/plots/eye_long_CORNER.png` |
| `make wire-study` | every bench at every corner with wire = 2, into `build/wire` (`WIRE_JOBS` runs at once, 3 by default) |
| `make crossings` | the blocks and lane benches at the four crossed corners of design note 10.7, into `build/crossings` (`CROSS_JOBS` at once, 3 by default), and `doc/crossings.rst` from them |
| `make wire-report WIRE_BASE=folder` | `doc/wire_loads.rst` from a whole `signoff run` folder (wire = 1) and `build/wire` |
| `make datasheet RUN=folder LABEL="..."` | `doc/datasheet_rows.rst`, the datasheet's row tables, from a whole `signoff run` folder, naming the run by LABEL |
| `make flow` | the logic through the stock OpenROAD flow on ASAP7 into `build/runs/flow`, timed at the slow and the fast corner (12 to 16 minutes of one core) |
| `make layout-png RUN=folder` | `doc/plots/logic_layout.png` from a finished flow run, drawn with the klayout module of `$PYTHON_EXE` |
| `make check` | the unit tests, the pending list and `signoff run signoff/zardo.toml`, as CI does |

`make check` runs the unit tests, prints the open items of `signoff/pending`, and then runs `signoff run signoff/zardo.toml`, whose last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, which CI prints. CI (`.ci/run`) prints its CPU and wall time at its end.

## 4. Register map

The logic's register port, its twelve registers with their fields and reset values, and the rules for refused writes and overrides are in the datasheet (`doc/datasheet.rst`, section 4).

## 5. Repository

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks and the top (`zardo_tx.sp`) |
| `channels/` | generated channel ladders |
| `benches/` | the blocks and lane benches (`tx.py`), the comparator and logic benches, the wire-load study and its report, the datasheet's row tables (`datasheet_rows.py`), the run reader and table helpers that those pages share (`run_tables.py`), the margin scan, the block runs they call (`driver_runs.py`, `drift_runs.py`, `select_runs.py`, `clock_runs.py`, `link_runs.py`) and block decks (`decks/`) |
| `rtl/` | the calibration logic, serializer and PRBS7 in SystemVerilog |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints, and the layout plot's generator |
| `tb/` | the logic's cocotb cases, its Icarus reset test and their runner |
| `model/zardo/` | the link model: driver, channels' S21, calibration plant and its fit, measurements, PRBS, timing |
| `model/zardo_sim/` | beside the model: the ngspice runner, kit-cell extraction, device-table reader and the channel ladder generator |
| `tables/` | device tables with their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its generated row tables, design review, design notes, wire-load study, plots |
| `tests/` | unit tests; `cases/` holds inputs written here, `fixtures/` files from elsewhere, `faults/` planted bugs |

### 5.1 Blocks, decks and rows

Each block is listed below with its source, the decks and bench functions that run it, and the rows that judge it. Row names are those of `signoff/zardo.limits.toml` (the specification's rows, locked) and `signoff/zardo.toml` (the review, interface and calibration rows). Decks named with `.sp` are in `benches/decks/`, and the other decks are built in Python by the functions named. The bench in parentheses is the `signoff` bench that calls the function. Every leaf block also runs in the whole lane (`zardo_tx`, last circuit row), whose rows are not repeated for each block. The decks `bias.sp`, `latch_cml.sp` and `tree.sp` are design decks that no bench runs, and are run by hand with `build/venv/bin/python -m zardo_sim.spice DECK --corner CORNER`.

| Block | Source | Decks and bench functions | Rows |
|---|---|---|---|
| CML clock buffer and ck8l delay stages | `circuits/zardo_clkbuf.sp` | `clock_chain.sp` in `clock_runs.clock_chain_rows` (lane), `mux_cml.sp` in `clock_runs.mux_rows` (lane), `link_driver.sp` in `link_runs.driver_parameters` (blocks, lane) | review_r2_duty_swing0, review_r2_duty_swing127 |
| CML divider by 2 | `circuits/zardo_div2.sp` | `clock_chain.sp` in `clock_runs.clock_chain_rows` (lane), `mux_cml.sp` in `clock_runs.mux_rows` (lane) | review_r2_duty_swing0, review_r2_duty_swing127 |
| CML-to-CMOS converter | `circuits/zardo_cml2cmos.sp` | `clock_chain.sp` in `clock_runs.clock_chain_rows` (lane) | review_r2_duty_swing0, review_r2_duty_swing127, interface_rtl_tree_setup, interface_rtl_tree_hold |
| CMOS 8:2 tree | `circuits/zardo_mux2_cmos.sp` | `tree.sp` (design deck), `clock_chain.sp` as the converters' load (lane) | interface_rtl_tree_setup, interface_rtl_tree_hold, review_s3_tree_setup, review_s3_tree_hold |
| Half-rate CML latch | `circuits/zardo_latch_cml.sp` | `latch_cml.sp` (design deck), `mux_cml.sp` in `clock_runs.mux_rows` (lane), `link_driver.sp` in `link_runs.driver_parameters` (blocks, lane) | interface_latch_mux_setup, interface_latch_mux_hold, review_s3_tree_setup, review_s3_tree_hold, review_w5_overshoot |
| CML mux with tap pre-driver | `circuits/zardo_mux_cml.sp` | `mux_cml.sp` in `clock_runs.mux_rows` (lane), the output-stage decks of `driver_runs.py` through `driver_runs.stage` and `driver_runs.pre_drivers` (blocks, lane), `select_runs.select_rows` (lane), `link_driver.sp` in `link_runs.driver_parameters` (blocks, lane) | review_l4_mux_off, review_r7_skew, review_r7_main_edge, review_w5_overshoot |
| Output stage | `circuits/zardo_driver.sp` | `driver_runs.driver_rows` with `driver_deck` and `deemph_deck` (blocks), `drift_runs.drift_rows` at the drift points (lane), `driver_runs.replica_rows`, `mismatch_rows`, `term_step_rows` and `dac_range_rows` (lane), `select_runs.select_rows` (lane), `mux_cml.sp` as the pre-drivers' load (lane), `link_driver.sp` in `link_runs.driver_parameters` (blocks, lane) | tracking_select_swing, rout, rout_nyquist, swing, deemphasis_low, deemphasis_high, deemphasis_monotonic, review_s2_branches, preset_units, dac_units, tracked_swing, tracked_rout, tracked_replica_ratio, review_r4_replica, review_l5_term_step, review_l6_mismatch, and through the model's driver short_eye_model and model_agreement |
| Replica, ZQ mirror and comparator input mux | `circuits/zardo_replica.sp` | `driver_runs.replica_sweeps` in `tx.calibrate_on_model` (blocks, lane), `drift_runs.drift_rows` (lane), `driver_runs.replica_rows` and `mismatch_rows` (lane), `replica_switch.sp` in `tx.review` (lane), `select_runs.select_rows` in `tx.selects` (lane at the temperature ends) | tracking_select_swing, calibration_term_vs_replica, calibration_swing_vs_replica, review_l2_term_margin, review_l2_swing_margin, review_r6_term_lsb, review_r6_swing_lsb, review_r4_mirror, review_r4_replica, tracked_replica_ratio, review_l6_mismatch, review_r8_mux, review_s1_startup |
| Core bias and swing DAC | `circuits/zardo_bias.sp` | `bias.sp` (design deck), `bias_point.sp` in `clock_runs.clock_chain_rows` (lane), every deck of `driver_runs.py` (blocks, lane), `drift_runs.py` and `select_runs.py` (lane), `driver_runs.dac_range_rows` (review, printed with no row) | swing, tracking_select_swing, tracked_swing, review_r2_duty_swing0, review_r2_duty_swing127 |
| Calibration comparator | `circuits/zardo_comparator.sp` | `comparator.main` with the fixture `comparator_mux.sp` (trim, comparator), `comparator.comparator_points` in `tx.calibrate_on_model` (blocks, lane), `replica_switch.sp` and `select_runs.select_rows` (lane) | comparator_offset, comparator_trim_lsb, comparator_trim_range |
| Lane (top) | `circuits/zardo_tx.sp` | `tx.lane_deck` in `tx.lane` (lane), with the long channel and kit flip-flops, and beside it with the short channel and the short preset | long_eye, long_eye_stretch, prbs_typical, prbs_typical_bits, prbs_corners, prbs_corners_bits, energy, energy_stretch, model_agreement, long_model_agreement_10, short_errors, short_bits, short_eye, short_model_agreement, review_r7_skew, review_r7_main_edge, review_s3_tree_setup, review_s3_tree_hold, interface_rtl_tree_setup, interface_rtl_tree_hold, interface_latch_mux_setup, interface_latch_mux_hold |
| Logic | `rtl/*.sv` (top `zardo_digital.sv`) | the cocotb cases of `tb/test_zardo.py` and the Icarus reset test `tb/zardo_reset_tb.sv`, run by `benches/logic.py` through `tb/runner.py` (logic), the `bringup` case in `tx.calibrate_on_model` (blocks, lane), the `ramp` and `supply_step` cases in `tx.blocks` (blocks) and the `drift` case in `tx.review` (lane) | logic_bench, logic_cases, tracked_swing, tracked_rout and tracked_replica_ratio through the drift case's held codes, and, through `flow/flow.py` (flow) on the routed logic, flow_period, flow_derate, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast and flow_route |
| Link model and calibration plant | `model/zardo/link.py`, `plant.py`, `fit.py` | `link_runs.driver_parameters` through `tx.model_driver` (blocks, lane), `fit.plant_from_sweeps` in `tx.calibrate_on_model` (blocks, review, lane), `benches/link_runs.py` (`make training`), `benches/margin_scan.py` (`make bathtub`) | short_eye_model, model_agreement, ramp_tracking, supply_step, and through the fitted plant the calibration rows of the replica |
| Channels | `channels/zardo_channel_long.sp`, `channels/zardo_channel_short.sp`, written by `model/zardo_sim/ladder.py` from the RLGC values of `model/zardo/channel.py` (`make channels`) | the long ladder in `tx.lane_deck` (lane) and `link_driver.sp` (blocks, lane), the short ladder in `driver_runs.stage` (blocks, lane), the same RLGC values in the model's S21 (`model/zardo/link.py`) | long_eye, prbs_corners, short_eye_model, and the load of rout, swing and the de-emphasis rows |
