==================
ZARDO design notes
==================

Each design failure met while building ZARDO is kept here with its cause and
its fix, newest last within each section. Every figure comes from ngspice runs
of the transistor schematics (no block is drawn and the link model is not
built), by the deck or bench named beside it, at the typical corner unless a
corner is named.

1. Tools and measurements
=========================

1.1 Device currents read three times too high
---------------------------------------------

The first hand probe of the ASAP7 devices put nmos_slvt at 31 uA per fin at
Vgs 0.40 V. The deck had the rvt, lvt and slvt devices on one drain source, so
the figure was their sum. The device tables (``tables/sweep_devices.py``)
give 16.3 uA per fin at tt, Vgs 0.40 V and Vds 0.35 V, and every block is
sized from the tables.

1.2 A converged operating point was taken for a failure
-------------------------------------------------------

The run helper of ``model/zardo_sim/spice.py`` first treated every line ending in
"failed" as fatal, so the warning "Dynamic gmin stepping failed", after which
source stepping converged, voided the slow-corner inverter run of the tables.
The helper now fails on ngspice's errors and on failed measures only.

1.3 Run folders given as relative paths
---------------------------------------

ngspice runs inside the run folder, so the header and netlist includes,
written relative to the project root, were not found when a relative folder
was given. The run helper now resolves the folder first.

1.4 Bench modules and design constants
--------------------------------------

No bench imports ``benches/tx.py``; only its command line and the tests load
it. The calibration on the model (replica and comparator runs, plant fit,
bring-up, drift points and the codes that tracking holds) is
``benches/calibration.py``, the figure and progress lines with the helpers
for runs side by side are ``benches/bench_output.py``, and the lane's timing
(bit rate, compared bits, reset time, pipeline, tail, grid) is
``benches/lane_timing.py``. Before the move ``tx.py`` and ``link_runs.py``
imported each other. The run reader and reStructuredText helpers of the
wire-load report are ``benches/run_tables.py``, which ``wire_report.py``,
``crossings.py`` and ``datasheet_rows.py`` import; the pages written from the
test cases are the same byte for byte.

The code widths (pre 3, main 6, post 4, term 6, swing 7, trim 6 bits) are
held once in ``model/zardo/codes.py``, RCAL and VREF in
``model/zardo/plant.py``, and ``codes.presets()`` reads the long and short
presets from the parameters of ``rtl/zardo_digital.sv`` and taps0 from the
reset value of ``taps`` in ``rtl/zardo_regs.sv``. The blocks bench at ff
printed the same 96 figure lines before and after (``build/runs/structure``,
schematic).

The datasheet's row tables give one line a row, by the row's ``about`` text,
with its limit, min, typical and max over the corners where it applies
(typical the worst point at tt, over its temperature ends where the row has
no point at 25 C), its margin, its source and its identifier.

2. Channels
===========

2.1 A ladder of physical R and G lost 3 to 6 dB too much
--------------------------------------------------------

The first ladder held the line's skin resistance in series and its dielectric
conductance in shunt, with the bulk delay moved into a T line. Once the delay
is taken out, the ladder's own L and C are far too small for R << wL and
G << wC to hold, so its impedance moved away from 50 ohm and its loss was 3 to
6 dB above the model up to 16 GHz. Cutting the trace into more pieces left
about 3 dB of error. Each section now takes half of the line's attenuation in
series R-L branches and half in their dual shunt R-C branches, so the ladder
stays at 50 ohm and follows the line's loss. The ladders now agree with the
model within 0.1 dB from 1 to 16 GHz and within 0.05% on the pulse peak
(``tests/test_channel.py``).

3. Clock chain and bias
=======================

3.1 Swing DAC compressed to 0.57 to 1.31 of nominal
----------------------------------------------------

A resistor DAC into the vbndrv diode compressed, and a PMOS mirror between
them still gave 0.56 to 1.33, because the diode's drain moved with the code
and ASAP7's output resistance is low. PMOS DAC legs now feed the diode's
drain, which a common-gate device on vbncore holds near 0.3 V, the drain
voltage of the output-stage tails. The DAC covers 0.53 to 1.43 of nominal,
monotonic at every corner, with its largest step 0.99% of the working current
over codes 32 to 110 (``benches/decks/bias.sp``, schematic, three corners).

3.2 vbndrv took 20 ns to rise at power-up
-----------------------------------------

The follower's 1.6 uA bias alone charged vbndrv. A skewed inverter on the
diode's drain now pulls vbndrv up while that node is high, so vbndrv settles
in 1.7 ns at tt and 5.7 ns at ss.

3.3 Divider did not regenerate at 4 GHz
---------------------------------------

With slvt hold pairs at 10 uA a fin the loop gain was about one, so the
divider ran only near 8 GHz and settled to balanced outputs at 4 GHz. The hold
pair now has twice the input pair's fins and the clock pair is 64 lvt fins.

3.4 Divider toggled at reset release
------------------------------------

Forcing the master to 1 in reset made the output toggle at release whenever
ckp was high. The master is now forced to 0, so the first toggle always falls
on the first rising clock edge after rst_n rises.

3.5 Converter duty of 52.5%
---------------------------

A 1:1 slvt first inverter, with its threshold near 0.33 V, sat at the bottom
of the first stage's swing. A 4:1 PMOS with an rvt NMOS brings the duty to
50.4% at tt.

3.6 Floating DAC legs stopped the operating point
-------------------------------------------------

An idle DAC leg's node floated and drove the operating point to NaN. Each leg
now has a 1-fin pull-up to vdd while it is off.

3.7 Divider tails under 0.15 V at ss
------------------------------------

The divider tails dipped to 145 to 149 mV at ss, under the 0.15 V drain that
vbncore is trimmed for. At each clock crossing both 64-fin lvt clock devices
sit 0.16 V under vdd and need their full Vgs for half the current, which pulls
the tail down. Once the divider was moved behind the delay stages of 4.7 the
slower clock edges took the tail to 143 mV. The clock pairs are now 96 fins a
milliampere, and the lowest tail once the dividers run is 152.8 mV at ss,
156.4 mV at tt and 163.1 mV at ff (``clock_chain``, ``blk2_*``). The reset
devices still hold ck2g low in reset (0.3 mV at ss).

3.8 Swing-code runs at one corner from two copied decks
-------------------------------------------------------

The clock chain with the swing code at 0 and 127 ran at tt only, from two
copies of a 14 ns deck that took 6.5 minutes a run. One deck now takes the
code and the bench clock's duty as parameters. Its operating point fails at
ff in the tree cells, and from zero the core bias needs 2.1 ns to settle at
ss, so the run starts from zero with the bias nodes set to their operating
point (``bias_point.sp`` at the same code) and releases rst_n at 0.3 ns.
Two ck2g periods are measured from 0.45 ns after the release. A run takes 30
to 35 s. The buffers, dividers and converters are loaded as in the lane
(latches, muxes, tree cells and 4 fF of flip-flop clock pins).

The table gives ck2g at both codes. vbncore does not depend on the code, so
the two codes agree to 0.001%.

.. list-table:: ck2g with the swing code at 0 and 127 (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Duty, codes 0 and 127
     - 51.19%
     - 51.62%
     - 50.84%
   * - Frequency
     - 2.000 GHz
     - 2.000 GHz
     - 2.000 GHz

3.9 Swing codes spread over 2.8 in current
------------------------------------------

With the new tail density (5.9) the codes that the replica's search finds at
the three corners and both temperature ends span a current ratio of 2.8. The
slow corner at 0 C needs the most and the fast corner at 100 C the least,
against a DAC ratio of 191/64 = 2.98 with its old fixed leg of 64 units. The
reference current moves by 8% from 0 to 100 C, and the two subthreshold
mirrors behind it (Nmp at a Vds of 0.5 V against the 0.17 V of the Nref
diode, the DAC legs at 0.4 V against the 0.2 V of Npref) read 20% above
their fin ratios and add another 9 to 10% over temperature. Two repairs were
tried and taken back. A follower that lowered the Npref diode's drain matched
the PMOS side but made the slope worse (ndrv/nref from 3.1 to 3.7 at ss),
and a 1-fin lvt PMOS in series with a 30 kohm Rref cancelled most of the
reference's own slope but still left a spread of 2.74 (``ext_m1``). The
fixed leg is now 60 units and Npref 47 fins. The codes found are 122 and 96
at ss (0 and 100 C), 62, 58 and 42 at tt (0, 25, 100 C) and 18 and 6 at ff
(0 and 100 C), so every code keeps at least five LSBs from either end
(``codes_R4.txt``). The swing LSB read at ZQ is 0.48% of the working current
at ss, 0.72% at tt, and 1.07% and 1.25% at ff at 0 and 100 C, so the fast
corner at 100 C misses the 1.2% limit. A reference that follows the
calibrated termination, or one referred to a threshold voltage, would cut
the spread enough for a fixed leg of 84 units. The item stays open.

3.10 Threshold-referenced DAC unit
----------------------------------

The swing current that calibration asks for hardly moves. ZQ must reach
VREF through RCAL, and the current into the vbndrv diode at the working code
reads 47 to 52 uA at every corner, temperature end and supply. The DAC unit
moved instead. It came from the core reference (a resistor from vdd into a
subthreshold diode) through two subthreshold mirrors, and it was 2.35 times
larger at ff and 100 C than at ss and 0 C. The resistor spread gave 1.5 of
that, the supply and the diode's Vgs 1.25, and the mirrors' drain-voltage
offsets another 1.26 that rose with temperature. The working codes therefore
ran from 6 at ff and 100 C (swing LSB 1.256% against 1.2%) to 122 at ss and
0 C, where a 5% supply drop to 0.632 V asked for more than code 127.

The DAC unit now has a reference of its own, a threshold-referenced loop.
Nvt2 holds the Vgs of Nvt1 (2 fins near 4 uA a fin) across Rvt (18.2 kohm
times rscale), and Npref, the diode that the DAC legs copy, carries that
current. Nvtp returns about 0.6 of it into Nvt1, and a 1 Mohm resistor from
the switched supply node starts the loop (2 to 4% of Nvt1's current). The
core reference is unchanged and feeds vbncore alone, so the clock chain does
not see the change. Three effects now cancel. The threshold is higher at ss,
where rscale is also higher, Nvt1's Vgs falls with temperature while the DAC
mirror's gain rises, and the reference no longer depends on the supply. The
unit spans 1.68 over the corners and temperature ends (against 2.35), and in
a 5% supply drop the drive current at a fixed code falls 1.7%. The fixed leg
stays 60 units, and the working codes are 26 to 27 at ff, 62 to 64 at tt and
98 to 104 at ss. The typical code is now the logic's reset value of 64.

The operating point has 0.17 V left across Nvtp and 0.18 V across Nvt2 at ss,
0 C and 0.632 V. vbndrv settles within 1% in 3.1 ns at ss from a supply ramp
(2.7 ns before, ``benches/decks/bias.sp``), and the bias draws 2 to 5 uA more.

The design was first checked by replica sweeps alone. The table gives the
working code found where ZQ crosses VREF (interpolated over every fourth
code, replica at termination code 32), from
``build/swing_runs/eval_base`` and ``eval_b`` (schematic).

.. list-table:: Working swing codes from replica sweeps (schematic)
   :header-rows: 1

   * - Point
     - Resistor reference
     - Threshold-referenced loop
   * - ss, 0 C, 0.665 V
     - 122.5
     - 98.7
   * - ss, 0 C, 0.632 V
     - above 127
     - 105.1
   * - ss, 100 C
     - 96.7
     - 104.1
   * - tt, 0 C
     - 62.3
     - 63.0
   * - tt, 25 C
     - 58.8
     - 64.7
   * - tt, 100 C
     - 42.7
     - 63.2
   * - ff, 0 C
     - 18.2
     - 27.4
   * - ff, 100 C
     - 6.1
     - 26.4

The blocks bench was then run with the change at the three corners and
their temperature ends (``signoff sim -j 1 signoff/zardo.toml blocks
--corner CORNER``, folders ``build/swing_runs/new_tt``, ``new_ss`` and
``new_ff``), at ff and 100 C alone as signoff runs it
(``new_ff_temp100``), and at the crossed point of ss devices at 0 C by
hand, outside signoff, so that the tracking loops run too
(``benches/tx.py blocks --corner ss_0v665_100c --at temp=0``,
``new_ss_cold2``). The same two single runs were made on the unchanged
design (``base_ff_temp100``, ``base_ss_cold``). Every folder named here lies
under ``build/swing_runs``. The table gives the
figures that the change moves (schematic, the last three rows model).

.. list-table:: Swing calibration with the threshold-referenced unit
   :header-rows: 1

   * - Figure
     - tt 0 / 25 / 100 C
     - ss 0 / 100 C
     - ff 0 / 100 C
   * - Swing code
     - 62 / 64 / 63
     - 98 / 104
     - 27 / 26
   * - Swing LSB (limit 1.2%)
     - 0.71 / 0.69 / 0.67%
     - 0.56 / 0.49%
     - 0.97 / 0.95%
   * - Swing code margin (limit 2)
     - 62 / 63 / 63
     - 29 / 23
     - 27 / 26
   * - Swing, taps at zero
     - 399.1 / 400.0 / 399.3 mVppd
     - 398.9 / 398.1 mVppd
     - 402.3 / 398.5 mVppd
   * - Short preset's lowest rout
     - 46.05 / 45.77 / 44.84 ohm
     - 44.26 / 42.02 ohm
     - 46.34 / 45.89 ohm
   * - Ramp deviation (limit 6%)
     - 1.49% at 25 C
     - 1.06% at 100 C
     - 1.10% at 0 C
   * - Supply step recovery (limit 2 us)
     - 0 us
     - 0 / 0 us
     - 0 us
   * - Short-channel eye (limit 200 mV)
     - 225.0 mV
     - 209.9 / 209.3 mV
     - 226.8 mV

The lane was run at tt and ss (``signoff sim -j 1 signoff/zardo.toml lane
--corner CORNER``, ``new_lane_tt`` and ``new_lane_ss``) on swing codes 64
and 104. Both send PRBS7 with no error over 254 bits, the long eye reads
86.63 and 80.26 mV (86.6 and 80.2 mV before) and the energy 1.415 and
1.145 pJ/bit (1.41 and 1.14 before). Every lane row holds as before, and
the energy stretch of 1.3 pJ/bit at tt stays missed.

The swing code agrees with the transistor replica's own decision (0 LSB) at
every run. At the crossed point (ss devices at 0 C) the code is 98 and the
swing stays within 6% through the model's 5% supply drop, so the recovery
reads 0 us, against code 122 and 3.99 us before. The ff run at 100 C gives
0.9545% against 1.256% before. The duty rows (51.19%, 51.62% and 50.84%),
the mirror and replica ratios, the mismatch (1.60%, 1.26% and 1.91%), the
start-up and mux settling rows and the de-emphasis rows are met as before.
The fitted current drift falls from 1421 to 93 ppm/K at ff and 100 C and
from 1166 to -271 ppm/K at ss and 0 C. Through the model's ramp the code
moves 6 times at ss and 0 C, against 21 times before, and 6, 3 and 1 times at
the three corners.

The calibrated swing now lands within a finer LSB below the target: 398.5
mVppd at ff and 100 C, against 395.1 mVppd before. With that 0.9% more
current the short preset's lowest rout there reads 45.89 ohm, against 46.000
ohm before. The unchanged design gives 45.84 ohm at that point too once its
code is one higher (code 6, 400.0 mVppd, driver decks alone,
``build/swing_runs/base_rout_code6``), so the old figure held only because
its coarse LSB left the swing 1.2% low. The rout row was already missed at
ss and at tt and 100 C (10.4), so its state does not change, but ff and
100 C now misses it by 0.11 ohm too.

3.11 Swing range printed by the blocks bench
--------------------------------------------

The blocks bench now prints the main tap's current, taps at zero, at swing
codes 0 and 127 over that at the working code, behind the real bias and
pre-drivers and into the load (``swing_dac_low_ratio``,
``swing_dac_high_ratio``, ``driver_runs.dac_range_rows``). The ratio is
checked and taken by ``driver_runs.dac_range``, with its known answers in
``tests/test_driver_runs.py``.

.. list-table:: Swing range against the working code (schematic)
   :header-rows: 1

   * - Corner
     - Working code
     - Code 0
     - Code 127
   * - tt_0v700_25c
     - 64
     - 0.543
     - 1.393
   * - ss_0v665_100c
     - 104
     - 0.437
     - 1.099
   * - ss devices at 0 C
     - 98
     - 0.429
     - 1.148
   * - ff_0v735_0c
     - 27
     - 0.736
     - 1.821

The DAC alone, the current into the vbndrv diode, spans 0.513 to 1.460 of
the working current at tt (replica sweeps above). The stage compresses that
to 0.543 to 1.393, because its tails lose drain voltage as the pad low level
falls with the current. The range at tt therefore misses the plan's 0.5 to
1.5 at both ends, and the item stays open. From the leg ratios, a fixed
leg of 54 units, with the unit raised to keep the typical code at 64, would
bring the DAC itself to about 0.49 to 1.49, but not the stage. That was not
run.


3.12 Smaller fixed leg
----------------------

The DAC was given a fixed leg of 46 units instead of 60, with Npref cut from
47 to 42 fins so that the unit rises by 12% and the typical code stays near
64 (the sizing of 3.11 taken further, so that the top end gains too). The
review bench was run with that bias on commit c3a52ca, without the changes
of 11.6 and 11.7 (``signoff sim signoff/zardo.toml review --corner
tt_0v700_25c``, run folder ``build/runs/wire2/dac_review_tt``, schematic).
The other column comes from the review run of 11.6 at tt.

.. list-table:: Swing range with a fixed leg of 46 units, tt (schematic)
   :header-rows: 1

   * - Figure
     - Fixed leg 60 (now)
     - Fixed leg 46
   * - Working code
     - 64
     - 62
   * - Main tap at code 0
     - 0.543
     - 0.489
   * - Main tap at code 127
     - 1.391
     - 1.453
   * - Swing LSB at the working code
     - 0.69%
     - 0.79%

The low end now reaches 0.5, but the top end does not reach 1.5. At code 127
the DAC itself gives (46 + 127) / (46 + 62) = 1.60 of the working current,
and the stage keeps 1.453 of it, 9% less, because the tails lose drain
voltage as the pad's low level falls with the current. A stage reading of
1.5 needs the DAC near 1.66, a fixed leg of about 32 units, and the swing
LSB grows as the fixed leg shrinks. At ff and 0 C it reads 0.97% now, and
from the fitted offsets of the two tt runs (81 and 64 units) it would reach
about 1.08% with 46 units and about 1.25% with 32, past the 1.2% of
``review_r6_swing_lsb``. A 7-bit DAC with a fixed leg cannot hold both ends
of 0.5 to 1.5 and the 1.2% LSB at ff behind this stage. The change was not
kept, and the blocks bench was not run on it.

3.13 Fixed leg for the rvt output pairs
---------------------------------------

The rvt pairs of 5.18 leave the unit tails about 40 mV less drain voltage at
ss than the slvt pairs did, so each unit carries less current at a given
vbndrv, and the logic's tracking loop held swing code 126 of 127 at ss,
50 and 100 C and 0.632 V (blocks bench, drift case, ``build/runs/me/b3_*``,
model on the transistor-fitted plant). The working current spans 2.2 to 1
over the corners and drift points, while the DAC spans 70 + 127 over 70
units with a fixed leg of 70 (60 before). The fixed leg is now 70 units, so
the codes run from 14 (ff, 100 C, 0.772 V) to 116 (ss, 0.632 V) over every
drift point, and from 18 to 105 at the corners and temperature ends
(``build/runs/me/b4_*``). The swing LSB is set by the working current, not
by the fixed leg, and stays at 0.43 to 0.94% of it.

4. Latch and mux
================

4.1 Held swing lost to clock-pair leakage
-----------------------------------------

With an slvt clock pair the closed side leaked in hold, and the held swing fell
to 0.245 V at tt with new rail-to-rail data at the input. The clock pair is now
64 lvt fins and the regeneration pair 56 slvt fins, which hold 0.316 V at tt
and 0.321 V at ss (``benches/decks/latch_cml.sp``).

4.2 Tail starved at the slow corner
-----------------------------------

With 16-fin clock and input pairs the latch's tail sat at 0.11 V at ss and the
latch drew 0.26 mA. Both pairs were widened, and the tail now stays above
0.169 V at ss.

4.3 Tap skew of 4 ps
--------------------

Pre-driver pairs scaled with their tail current gave the three muxes loads of
158, 100 and 67 fins and 4.1 to 4.5 ps of skew. One 132-fin pair serves every
tap, with trim capacitance on the post and pre outputs, and the skew is 0.5 to
0.7 ps at every corner (``benches/decks/mux_cml.sp``).

4.4 Trim gates made the lane's operating point singular
-------------------------------------------------------

The trim was first a gate with drain, source and body on vss. Each block ran,
but the whole lane's operating point failed with a singular matrix at those
devices. The trim is now a capacitor of the same size (about 50 aF a fin of
slvt gate, from the tt table).

4.5 Pre-driver off side at 6.2% of its current
----------------------------------------------

At ss the mux swung only to 0.352 V, so the main pre-driver's off side kept
6.2% of its current and its high level sat 18 to 25 mV under vdd. A DC sweep
of the 132-fin pair on the real vbncore put the 1% point at an off gate of
0.274 V. The pre-driver's low level (0.265 V at ss) leaves the pair and its
tail only 0.27 V, so its on device runs in triode with its source near 0.15
V, and every millivolt of mux swing counts. The mux could not reach that
level with its old stack.

The table lists the attempts, all at ss in the mux deck on the real bias and
latches (run folders ``build/runs/core/x/*_ss``). Each row names its main
change, and the sizes shift between rows.

.. list-table:: Attempts on the off share (main tap, ss, schematic)
   :header-rows: 1

   * - Change
     - Mux low, high
     - Off share
   * - Mux at 0.8 mA, pre-driver at 2.6 mA
     - 0.369 V, -
     - 10.7%
   * - Mux data pair 48 fins, clock pair 96 fins
     - 0.310 V, -
     - 4.6%
   * - Mux tail 1.5 times the fins, data 64, clock 128
     - 0.253 V, -
     - 3.3%
   * - Pre-driver pair 200 fins at 3.2 mA
     - 0.253 V, 0.528 V
     - 3.2%
   * - Latch loads 950 ohm (0.42 V swing at tt)
     - 0.251 V, 0.598 V
     - 2.3%
   * - Cross-coupled pmos of 48 fins on the mux loads, latch loads 1100 ohm
     - 0.244 V, 0.642 V
     - 1.4%
   * - Mux loads 550 ohm
     - 0.212 V, 0.634 V
     - 0.68%

The step past 3% was the mux's own high level. With a 0.3 V latch swing the
mux's off data device conducted enough to hold the mux high level 137 mV
under vdd, so the pre-driver's source sat low. The latch
loads are now 1100 ohm (0.44 V at 0.4 mA), and a cross-coupled pmos pair on
the mux loads pulls the high side back to vdd. The mux runs 1.0 mA into 550
ohm (650 ohm since 10.9), with 80-fin data pairs, 160-fin clock pairs and a 75-fin tail near 0.11
V. The pre-driver pair is 200 fins.

The main pre-driver's figures with the driver at main 32, term 32 and swing
code 64 are in the table (``mux_cml``, ``blk2_*``).

.. list-table:: Main pre-driver, worst of both states (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Off share
     - 0.21%
     - 0.66%
     - 0.38%
   * - High level under vdd
     - 0.06 mV
     - 1.4 mV
     - 0.10 mV
   * - Swing
     - 463 mV
     - 417 mV
     - 493 mV

The larger latch swing brings the latch tail from 0.169 V to 0.139 V at ss
(``latch_cml``, latch_ss), and the latch still passes all 26 bits.

4.6 Main pre-driver edge of 15.5 ps at ss
-----------------------------------------

The main tap's differential edge was 15.5 ps at ss in the lane against 12 ps.
The pre-driver's 278 ohm at ss into an estimated 37 fF gave a pole near
15 GHz, and the mux edge in front of it was 15 ps at ss (mux deck). The pre-driver currents are now
2.8, 1.5 and 1.0 mA (main, post, pre) into 183, 341 and 512 ohm at tt, and
the mux current rose with them to 1.0 mA. The three muxes are alike and see
the same 200-fin pair, and trim capacitors of 2.3 fF (post) and 1.3 fF (pre)
bring post and pre to the main tap's delay.

.. list-table:: Pre-driver edges and skew in the mux deck (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Main edge, 20-80% differential
     - 8.2 ps
     - 10.6 ps
     - 7.2 ps
   * - Tap skew
     - 0.35 ps
     - 0.26 ps
     - 0.70 ps
   * - Main, post, pre tap current
     - 3.63, 2.53, 2.07 mA
     - 2.77, 1.95, 1.61 mA
     - 4.84, 3.36, 2.75 mA

The tap currents hold the mux (1.0 mA each) and the pre-driver, so the taps
draw 8.2 mA at tt against 5.1 mA before.

4.7 Latch-to-mux hold of 5 to 7 ps
----------------------------------

The latches changed 4.9 to 6.6 ps after the clock crossing that ends their
mux phase, their own clock-to-output time, because latches and muxes shared
ck8. The latches now run on ck8l, which comes from ck8 through two 0.75 mA
buffers loaded with 12 fF each and a 2 mA buffer for the latch spine. A
single unloaded 0.75 mA stage added only 1.5 ps, so the delay needs the load.
ck8l lags ck8 by 14.8 ps (ff), 19.4 ps (tt) and 25.3 ps (ss) in the mux deck.
The first buffer is 2.5 mA, and the clock buffers draw 6 mA against 3 mA
before.

The first divider was first moved to ck8l with the latches. The tree then
followed the latch clock, but the first latches pass the tree's data while
they are transparent, so that data reached the muxes only 6.3 ps before
their phase at ss (lane_ss, latch_mux_setup_ps). The divider is back on ck8,
so the tree's data reaches the first latches 25 ps earlier against their
clock.

.. list-table:: Latch-to-mux margins in the mux deck (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Setup
     - 34.9 ps
     - 27.7 ps
     - 40.7 ps
   * - Hold
     - 27.2 ps
     - 34.4 ps
     - 21.5 ps

The lane bench reads the tree-to-latch margins against ck8. They belong to
ck8l now, and its figures are off by the lag until it reads ck8l.

4.8 Lane after the changes
--------------------------

The table gives the lane's figures at each corner after 3.7 and 4.5 to 4.7
(``benches/lane.py --no-block-runs``, run folders ``build/runs/core/lane2_*``).
The tree-to-latch margins are read against ck8l from the same waveforms,
with ck8l saved as well. Against ck8, as the lane bench reads them today,
they are 41.3 and 77.9 ps (ss), 65.6 and 54.8 ps (tt), and 78.9 and 42.1 ps
(ff).

.. list-table:: Lane figures (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - PRBS7 errors (bits compared)
     - 0 (254)
     - 0 (254)
     - 0 (254)
   * - Far-end eye, long channel
     - 83.4 mV
     - 76.3 mV
     - 79.6 mV
   * - Energy
     - 1.347 pJ/bit
     - 1.085 pJ/bit
     - 1.715 pJ/bit
   * - Main edge, tap skew
     - 8.43 ps, 0.57 ps
     - 11.24 ps, 0.76 ps
     - 6.61 ps, 0.47 ps
   * - Latch-to-mux setup, hold
     - 33.4 ps, 27.1 ps
     - 25.1 ps, 34.1 ps
     - 37.9 ps, 21.6 ps
   * - Tree-to-latch setup, hold (ck8l)
     - 84.5 ps, 36.0 ps
     - 66.1 ps, 53.1 ps
     - 93.1 ps, 28.0 ps
   * - ck8l behind ck8
     - 18.8 ps
     - 24.8 ps
     - 14.2 ps

The energy at tt rose from 1.09 to 1.35 pJ/bit: 3.1 mA more in the taps
and 3 mA more in the clock buffers. The delay stages could run at 0.5 mA
with larger loads, and the first buffer at 2 mA, for about 1 mA less. That
was not tried.

4.9 Pre-drivers for the rvt tap pairs
-------------------------------------

The rvt pairs of 5.18 put 1500 rvt fins of gate a side on the main
pre-driver (600 slvt fins before), 470 on post and 220 on pre. With the old
pre-drivers the main edge read 17.1 ps at ss against 12 ps and the tap skew
2.17 ps against 2 ps (lane into the short channel, ``build/runs/me/shortlane_ss``).
The rvt pairs turn fully off on a smaller swing, so the pre-driver's load is
now 380m/ipd (about 0.36 V at ss, 0.41 V before), where the main tap's off
side carries 0.05% at ss. Every size of zardo_mux_cml follows ipd: the
pre-driver's pair and tail keep their current densities and the mux in front
of it runs ipd/3 with its devices scaled to it. The pre-drivers run 5.4, 1.7
and 0.8 mA (main, post, pre), in proportion to their pairs' gate fins, so the
three taps keep one delay with no trim capacitors. Latches d and e, which
drive the main mux's 144-fin data pairs, run 0.6 mA (``itail`` of
zardo_latch_cml), and the delay stages behind ck8l carry 9.5 fF (12 fF), to
give back the 3.8 ps that the larger clock loads took from the latch-to-mux
setup. On the lane at ss the main edge reads 10.59 ps, the skew 0.58 ps, the
latch-to-mux setup and hold 23.81 and 34.66 ps and the long eye 82.37 mV
(80.2 mV before), and the energy at tt rose from 1.420 to 1.534 pJ/bit
(``build/runs/pre``, lanes of commit 6939a2c, schematic).

4.10 Timing with ss devices and fast passives
---------------------------------------------

The review (V7) found the latch-to-mux setup at 11.6 ps and the main edge at
12.2 ps with ss devices and rscale and cscale 0.8. There ck8 swings only
0.25 V a side, so the mux's clock pair no longer steers its whole tail and the
main edge grows by 1.7 ps, and the 4 GHz converter's delay rose from 40 to
76 ps on the divider's smaller swing, so the tree's data reached the first
latches 26 ps into their transparent phase. The clock buffers' loads are now
480m/itail (384m before), which gives 0.29 V a side at that crossing, the
converter's input pair has 16 fins (8 before), which brings its delay back to
42 ps, and the dividers' clock pairs have 128 fins a milliampere (96 before),
to give back the 5 mV that the larger ck8 swing took from the divider tails
(149.9 mV at ss). At the crossing the latch-to-mux setup reads 36.86 ps and
the main edge 10.64 ps (``build/runs/pre/lane_c3_ssfp``). Two earlier
candidates stopped the lane there with "timestep too small" at 13.6 ns, where
ck4, ck2g and the bench clock switch in one step inside the replica's select
gap; the kept design runs to its end.

4.11 Latch outputs above VDD
----------------------------

The latch outputs ldp and lep reached 0.861 V at ff in the lane, and the
main tap's latches 0.874 V (1.19 VDD) in the mux deck, about 13 ps after ck8
falls. They rose only where the mux changes side on new data. The on data
device's drain (the mux output) and source (xa) then rise by 0.5 V together,
and its channel charge goes back into its gate, the latch output, through the
latch's 733 ohm load. A latch on the same clocks with no mux behind it
reached 0.760 V (1.03 VDD), so ck8l's own switching is a small part. The post
and pre latches, in front of smaller mux pairs, reached 0.799 and 0.767 V.

Each data input now also drives a device of the same size whose source and
drain sit on the opposite mux output. Both outputs move by the same amount in
opposite directions, so that device gives the charge back. The attempts, at
ff in the mux deck with every latch, mux and pre-driver output saved (run
folders ``build/scratch/probe_ff``, ``probe_ff_dummy``, ``xb60_ff`` and
``out100_ff``), are listed below.

.. list-table:: Attempts on the overshoot (ff_0v735_0c, mux deck, schematic)
   :header-rows: 1

   * - Change
     - Highest latch output
   * - None
     - 0.874 V (1.189 VDD)
   * - Devices of the same size on the other pair's source (xb for the a inputs)
     - 0.797 V (1.085 VDD)
   * - The same at 0.6 of the size
     - operating point failed, not pursued
   * - Devices of the same size on the opposite mux output
     - 0.776 V (1.056 VDD)

On the other pair's source the charge was taken back at the clock edge, but
that source follows its own latch's new data while the pair is deselected, and
so kicked the selected inputs 70 mV at ff. The mux output moves only when the
mux changes side, so the devices were placed there. They load the mux output
and the latches, so the main edge and the mux delay grow. The table gives the
mux deck's figures before and after, in that order in each cell
(``benches/clock_runs.py --only mux``, folders ``build/scratch/base_*`` and
``build/scratch/neut2_*``).

.. list-table:: Mux deck before and after (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Highest output over VDD
     - 1.168, 1.048
     - 1.131, 1.035
     - 1.189, 1.056
   * - Main edge
     - 8.03, 8.67 ps
     - 9.88, 10.62 ps
     - 6.80, 7.48 ps
   * - Main tap crossing after ck8
     - 12.58, 14.23 ps
     - 14.54, 16.05 ps
     - 11.03, 12.67 ps
   * - Tap skew
     - 0.61, 0.70 ps
     - 0.80, 0.97 ps
     - 0.40, 0.46 ps
   * - Latch-to-mux setup, hold
     - 32.93 and 29.24, 31.01 and 30.26 ps
     - 25.70 and 36.30, 23.62 and 37.75 ps
     - 38.73 and 23.63, 37.05 and 24.17 ps
   * - Pre-driver off share
     - 0.019, 0.010%
     - 0.080, 0.074%
     - 0.0095, 0.0050%

The lane prints the highest level of every latch output, mux output and
pre-driver output after the first ck2g edge, each on stderr, and the highest
of them over the corner's VDD as ``peak_over_vdd``, which the row
review_w5_overshoot holds to 1.1. In the lanes of 4.13 the latch outputs
ldp and lep are the highest nodes at every corner, at 731.1 mV at tt,
686.5 mV at ss and 774.2 mV at ff (1.044, 1.032 and 1.053 VDD), against
0.810, 0.747 and 0.861 V before. The idle pre tap's pre-driver outputs stay
within 17 mV of vss (4.12).

4.12 Taps at code zero
----------------------

The pre tap drew 1.08 mA at code 0 in its mux and pre-driver, in both
presets. zardo_mux_cml now has an enable pin (en). While en is high its tails'
gates follow vbn through an 8-fin transmission gate. While en is low a 2-fin
device holds them on vss, the pre-driver's two loads are cut from vdd by
their own pmos switches, and two 2-fin devices hold the outputs on vss. The
cell then draws no current, and the tap pair's gates rest on vss. In zardo_tx
each tap's en comes from static CMOS gates on its code pins (a NOR of the pre
bits, and NORs of each half of the main and post bits into a NAND). The link
model's deck and the output-stage decks drive en from the same codes, and the
block decks tie it to VDD.

The attempts are listed below, with the blocks bench at ss for the output
resistance (``make blocks``, schematic).

.. list-table:: Attempts on the idle tap (schematic)
   :header-rows: 1

   * - Change
     - Result
   * - Transmission gates on one bias line a tap, in zardo_tx
     - The output-stage decks, which place the real pre-drivers in front of the
       stage, would have kept the pre tap running, so the switch moved into
       the cell.
   * - Tails off, pre-driver outputs at VDD on their loads
     - The idle pair, with both gates at VDD, joined the two pads through its
       common source. The lowest output resistance at ss fell from 50.0 to
       44.6 ohm against the 46 ohm limit (``build/scratch/blocks_ss.out``), and
       the link model's fitted side resistance from 51.3 to 47.0 ohm at tt.
   * - Loads through switches, outputs held on vss
     - 48.15 to 51.67 ohm at ss (48.2 to 52.7 ohm in CI), swing 403.4 mVppd
       (``build/scratch/blocks_ss2.out``).

A load switch carries no current on the high side, so the pre-driver's high
level stays at VDD. Each switch takes 5% of its leg at tt (6.6 kohm a fin of
slvt pmos, 9.6 kohm at ss, 5.0 kohm at ff), and the resistor the rest. In the
mux deck at ss the main edge moved from 10.62 to 10.63 ps, the swing from
354.8 to 357.5 mV and the off share from 0.074 to 0.077%
(``build/scratch/sw_ss_0v665_100c``).

The output-stage decks build each tap's en as the top does, a CMOS NOR of
its code lines and an inverter, so it follows an alter of a code. Behavioural
enables failed there. A step stopped source stepping in the drift case at ff,
0 C and 0.698 V (``build/scratch/optest``), and a ramp clipped at the supply
left a source's node 0.23 mV off at ss, 50 C and 0.632 V, which the drift
bench's level check refused (``build/scratch/lvl``).

A tap that is off has no crossing, so the lane leaves it out of the tap
crossings and the skew. The mux deck runs all three taps and still gives the
pre tap's delay. At ff the first lane run took the idle pre tap's crossing and
printed a skew of 19.7 ps (``build/runs/core/lane_ff_first``, before this
change). Read again from the same waveforms with the pre tap left out, the
skew is 0.44 ps.

4.13 Energy by block
--------------------

zardo_tx has one ground pin a block, and the lane deck returns each through
its own 0 V meter into the slice's meter. The lane prints each block's energy
per bit over the same two PRBS7 periods as the slice's energy, and stops if
the blocks differ from the slice's energy by more than 0.1%. Pads and wire
loads return through vss (``wires``), and RCAL returns through the replica's
meter. The table gives the lanes of this section (``make lane``, folders
``build/runs/lane/CORNER``, schematic). The tt lane ran before the last change
to the output-stage decks' enables (4.12), which moves none of its lane
figures.

.. list-table:: Energy by block in pJ/bit (schematic)
   :header-rows: 1

   * - Block
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Output stage
     - 0.517
     - 0.485
     - 0.546
   * - Main mux and pre-driver
     - 0.320
     - 0.229
     - 0.451
   * - Post mux and pre-driver
     - 0.101
     - 0.072
     - 0.142
   * - Pre mux and pre-driver (code 0)
     - 0.000
     - 0.000
     - 0.000
   * - Latches
     - 0.135
     - 0.096
     - 0.190
   * - Clock buffer and delay stages
     - 0.246
     - 0.175
     - 0.349
   * - Dividers
     - 0.069
     - 0.049
     - 0.098
   * - Converters
     - 0.017
     - 0.014
     - 0.023
   * - Tree
     - 0.002
     - 0.002
     - 0.002
   * - Replica and RCAL
     - 0.073
     - 0.066
     - 0.079
   * - Bias
     - 0.009
     - 0.007
     - 0.011
   * - Comparator
     - 0.000
     - 0.000
     - 0.000
   * - Pads and wire loads
     - 0.000
     - 0.000
     - 0.000
   * - Slice
     - 1.488
     - 1.196
     - 1.893

At tt the slice takes 1.488 pJ/bit against 1.534 pJ/bit in the CI run of
ff04820, and the 0.046 pJ/bit is the pre tap at code 0 (4.12). The clock
buffers take 0.246 pJ/bit at tt, more than the latches and three quarters of
the main mux.

The lane's figures against the CI run of ff04820 are given below, before and
after in each cell where CI gave the figure (lanes of this section).

.. list-table:: Lane figures against the CI run of ff04820 (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Long eye
     - 92.2, 92.43 mV
     - 84.9, 84.68 mV
     - 88.4, 89.31 mV
   * - Short eye
     - 241.4, 245.3 mV
     - 210.7, 210.5 mV
     - 250.1, 245.7 mV
   * - Main edge
     - 9.00 ps
     - 10.68, 11.37 ps
     - 7.43 ps
   * - Latch-to-mux setup and hold
     - 30.07 and 28.27 ps
     - 23.77 and -, 21.79 and 35.39 ps
     - - and 22.2, 34.72 and 22.44 ps
   * - Tap skew, pre tap off
     - 0.58 ps
     - 0.67 ps
     - 0.44 ps
   * - Highest output over VDD
     - 1.044
     - 1.032
     - 1.053

The main edge at ss grew by 0.69 ps with the neutralising devices (4.11) and
leaves 0.63 ps to the 12 ps row, and the latch-to-mux setup at ss lost 2 ps
to the larger load on the latches. The short eye at ff fell by 4.4 mV. The
model's agreement with the lane is 1.2, 8.3 and 2.9% on the long route and
5.3, 0.03 and 0.99% on the short route (tt, ss, ff).

4.14 Stale comments
-------------------

The tail comments of the latch, the clock buffer and the divider gave Vgs of
0.44, 0.45 and 0.43 V for the same vbncore, where the mux gave 0.48 V. A bias
run at swing code 64 puts vbncore at 0.476 V at tt (0.476 V at ss, 0.488 V at
ff), where an slvt fin carries 20.3 uA with its drain at 0.2 V and 14.4 uA at
0.11 V (``build/scratch/vbn_*``). Every tail comment now gives 0.48 V.
``benches/decks/clock_chain.sp`` loaded vbndrv with 930 fins. The gates on
vbndrv are the output stage's unit tails in zardo_driver (2520 main, 600 post
and 280 pre fins) and the replica's two tails in zardo_replica (192 and 186
fins), 3778 fins in all, which the deck now carries.

5. Output stage and replica
===========================

5.1 Replica drain held at ZQ, away from the output's low level
--------------------------------------------------------------

With one amplifier holding the mirror's input drain at ZQ, the replica's drain
sat near 0.46 V against the output stage's low level of VDD - 0.2 V, and the
replica-to-output ratio was off by -0.6% at tt and -2.1% at ff and 100 C. A
second amplifier now holds the replica's drain at a divider tap of 0.7135 VDD
through the output switch, and the first holds both mirror drains equal. The
ratio is within -0.17 to +0.37% at every corner and both temperature ends
(``benches/decks/replica_ratio.sp``).

5.2 Off code units leaked into the replica ratio
------------------------------------------------

The driver's off code switches leak 0.3 to 0.64% of the main tap at 100 C. The
replica now carries 1/8 of the off units as well.

5.3 Mirror amplifier out of headroom at the slow corner
-------------------------------------------------------

With a 160-fin mirror at ss and ZQ at VREF, the amplifier's output device had
0.1 V across it and the mirror error was -2.5%. The mirror is now 220 fins a
side, with the amplifier loads at the mirror's current density.

5.4 The ZQ mirror stayed off after the switch to swing
------------------------------------------------------

Without a start-up device, ZQ stayed at 0.5 mV (tt) and 4.8 mV (ss) after a
termination measurement, a gap and a swing measurement. A detector inverter on
ZQ now pulls the mirror gate down through a 4-fin rvt device while selcur is
high, and ZQ settles within 2 to 5 ns of the switch
(``benches/decks/replica_switch.sp``, three corners).

5.5 Slow drain loop after the switch
------------------------------------

With the output switch's gate reset to vdd the drain loop slewed for about
5 ns and ZQ took 9 to 13 ns to settle. The gate is now reset to vss, the tail
is 2 fins and the mirror's compensation is 50 fF.

5.6 Tap branches below 2 kohm (open)
------------------------------------

At pad levels of 0.45 to 0.5 V the unit tails sit at 0.25 to 0.31 V, where each
unit's output resistance is only 6 to 9 kohm, and the pair above adds a factor
of 2 to 4. The tap branches of a side present 1.20 kohm with the taps at zero
and 0.36 kohm with a 44-unit preset at tt (``benches/decks/driver_dc.sp``),
against the 2 kohm that the plan asks of all branches of a side together.
Stacking two tail devices gave 7.9 against 6.9 kohm a unit. A cascode with its
own bias is the remaining fix. The item stays on the pending list.

5.7 Overshoot from the code switches
------------------------------------

The unit code switches (12 fins a tail fin, for a unit current within 1%)
load the common source, and the conducting pair reflects that onto the pad.
The output overshoots about 7% after an edge, which reads as +0.6 dB of
de-emphasis at post code 0 at tt. Smaller switches trade it against the unit
current (4 fins a tail fin: 3.1% current error, -0.09 dB). The choice waits
for the blocks bench's de-emphasis rows.

5.8 Swing search at the range end at the slow corner
----------------------------------------------------

At ss and 100 C the swing search ends at code 127 with ZQ at 0.442 V against
VREF 0.450 V (lane, ss_0v665_100c). vbndrv reaches 0.655 V under a 0.665 V
supply there, because the tails run at 25 uA a fin, which needs a Vgs near
VDD at that corner. Raising the DAC's unit current by 9% moved the typical
code from 62 to 52 and the fast code from 20 to 13, but the slow corner still
ended at 127, so the change was taken back. The tails need a lower current
density (more fins a unit) in the output stage, the replica and the bias
together. The lane still sent PRBS7 with no error at ss on code 127, with a
69.6 mV eye. The lower current density of 5.9 and the DAC's 60-unit fixed
leg of 3.9 brought the code back inside the range.

5.9 Unit tails in triode behind the real bias
---------------------------------------------

With 10-fin units at 25 uA a fin, vbndrv reached 0.65 V at ss (swing code
127) and the tails sat at a Vds of 0.20 V with gm/gds of 0.5 to 0.6. The low
side's branches read 0.47 kohm with the taps at zero and 0.12 kohm at the
long preset's transition bit, and the output resistance 45.1 ohm
(``try_ss``, old design). The units are now 40 fins at 6.25 uA a fin (Vgs
near 0.31 V at ss), the bias diode 8 fins and the replica tail scaled with
them. The main tails hold gm/gds of 8.2 at ss and 100 C, 13.5 at ss and 0 C,
20 to 27 at tt and 29 to 35 at ff, at Vds of 191 to 323 mV. The code
switches stay at 120 fins a unit, 3 switch fins a tail fin, because their
drop matters less under a saturated tail.

5.10 Tap branches still below 2 kohm (open)
-------------------------------------------

With the tails saturated the branch impedance is set by the main pair. It
carries 13 uA a fin at a Vds of 0.23 V, where its gm/gds is only 3.3, so a
side presents about (1 + 3.3) times the tails' 137 ohm, 0.7 kohm at ss with
the taps at zero. At the long preset's transition bit the low pad falls to
0.35 to 0.37 V and the branches present 0.21 kohm at ss and 100 C, 0.30 kohm
at ss and 0 C and 0.33 to 0.39 kohm at tt and ff. A 900-fin main pair
raised the taps-at-zero figure only from 0.71 to 0.86 kohm, at 50% more load
on the main pre-driver, and was not kept. A cascode has no headroom under a
0.36 V pad, and on these devices two stacked devices at 0.1 V each give less
than one at 0.2 V. The output resistance still reads 47.3 to 50.4 ohm over
every preset, side, data state, corner and temperature end, because the
termination is calibrated to 50 ohm and the branches at the steady bits sit
near 0.7 kohm. The 2 kohm rule stays on the pending list.

5.11 Mirror amplifiers starved by the lower vbndrv
--------------------------------------------------

The replica's two amplifiers take their tail current from vbndrv. At the new
tail density that current fell fourfold, the mirror amplifier left 16 mV
between rd and md, and the mirror ratio read -3.3% at ss (``repB_ss``). The
amplifier tails are now 4 and 8 fins, and the mirror ratio is within 0.17 to
0.44% at every corner and temperature end. The replica-to-output ratio,
behind the real pre-drivers and bias, is within 0.002 to 0.16%.

5.12 Off code switches lifted the de-emphasis at post code 0
------------------------------------------------------------

At 100 C the off post units' slvt switches leaked about 0.35% of the main
tap, so the transition bit at post code 0 read 0.03 dB above the steady bit
at ss (``F2``), and lvt switches still left 0.01 dB at tt and 100 C. The main
switches are now lvt and the post and pre switches rvt, and the replica's
switch and off copy follow the main ones. De-emphasis reads 0.00 dB at post
code 0 and 21.3 to 22.6 dB at code 15, with no reversal, at every corner and
temperature end.

5.13 Termination step and code buffers
--------------------------------------

The 2-fin code inverters are now three inverters a bit sized to the bit's
leg switches (fanout 8, then 4). In a 32 to 31 and a 31 to 32 step the six
code lines switch within 7.5 ps of each other at ss, 6.7 ps at tt and 6.9 ps
at ff (``term_step``), against 408 ps before. The differential level still
dips by 7.4 to 7.8% for about 20 ps while the legs hand over, because for a
few ps the pads see a code near 63 or 0. A break-before-make order would
shrink the dip in one direction and grow it in the other, so the buffers are
left matched.

5.14 Replica mismatch above 2% at ff
------------------------------------

Sixteen seeds of threshold offset (15 mV / sqrt(nfin)) on the replica pair,
switch and tail and on the main tap's pair, switch and tail moved the
replica-to-output ratio by up to 2.08% at ff and 0 C with a 160-fin replica
tail, against 2% in the swing budget (``F3``). The replica is now 0.15 of the
main tap (192-fin tail, 1.2 mA) with a 6:5 ZQ mirror, so ZQ still carries an
eighth of the main tap. The worst departure is now 1.26% at ss, 1.61% at tt
and 1.91% at ff (``replica_mismatch``, F4).

5.15 Replica sweeps take 12 to 60 s a point
-------------------------------------------

Plain Newton never converges on the bias and replica, so every operating
point went through about 600 iterations of gmin stepping (0.4 s each). Going
straight to source stepping (``option noopiter gminsteps=0``) gives the same
ZQ within 59 uV in an eighth of the time, 12 s for the 192 codes of a point
at ss. About one point in a hundred fails that way and is run again on its
own with the full fallbacks, which made the typical corner take 58 s a point.
A DC sweep or a smoothed code ramp was no faster, because the iterations per
point stay above 60 even for quarter-code steps.

5.16 Termination that rises with its drop
-----------------------------------------

With the short preset the tap branches of the conducting side present 0.17
kohm at ss and 100 C, because the main pair's gm/gds is only 2.2 at its Vds
of 0.23 V (43 units, 10 mA) and the tails' 5.4 at 0.16 V. Against a
termination calibrated to 50 ohm that side read 42.1 ohm, and none of the
repairs of the branches came near the 0.58 kohm that 46 ohm needs (10.4).
The branch conductance rises with the tap current, and so does the drop
across the conducting side's termination. The termination is therefore now
made to rise with its own drop.

Every termination leg, the fixed one included, now has a large pmos_slvt
share: about 55% of the fixed leg (184 fins, always on) and 35% of each
switched leg (4 x 2^k fins) at tt, against 6.5% of the switched legs and none
of the fixed leg before. The pmos's incremental resistance rises as its drop
nears its overdrive. At ss and 100 C the conducting side's termination reads
about 13% above the other side's at the taps-at-zero level (0.2 V drop) and
about 33% above at the short preset's level (0.26 V drop), which offsets
branches of 0.85 and 0.17 kohm. The replica leg keeps a quarter of the fins.
The code range was moved so that the codes stay at least 4 LSBs from either
end at every corner and temperature end. The replica sets the chord
resistance at its own drop of 4/13 VDD, and the side that does not conduct
reads its incremental resistance, which lies below the chord. The driver's
resistors are therefore 3.7 to 5.3% above a quarter of the replica's (31.2
ohm fixed, 100 ohm for the largest leg), which centres the readings.

A copy of the conducting branch in the replica's termination leg, the
attempt that 10.4 names, was not built. The comparator sees the leg's DC
current into RCAL at one voltage. A branch copy adds its whole bias current
there rather than its incremental conductance, so it would move the code
instead of compensating the branch.

The table below gives ``rout_ohm`` over the three presets, both sides and
both data states at the logic's codes (blocks bench, ``signoff sim
signoff/zardo.toml blocks --corner CORNER``, schematic, with the temperature
ends that the row's ``at`` runs).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Before
     - After
     - Short preset, conducting side
     - Term code (margin)
   * - ss_0v665_100c, 100 C
     - 42.1 to 49.9 ohm
     - 47.3 to 51.3 ohm
     - 47.3 ohm
     - 59 (4)
   * - ss_0v665_100c, 0 C
     - 44.2 to 49.8 ohm
     - 48.4 to 52.6 ohm
     - 50.6 ohm
     - 48 (15)
   * - tt_0v700_25c, 25 C
     - 44.9 to 50.0 ohm (over 0 to 100 C)
     - 48.5 to 52.4 ohm
     - 52.0 ohm
     - 27 (27)
   * - tt_0v700_25c, 0 C
     -
     - 48.5 to 52.4 ohm
     - 52.2 ohm
     - 25 (25)
   * - tt_0v700_25c, 100 C
     -
     - 48.4 to 51.8 ohm
     - 50.6 ohm
     - 33 (30)
   * - ff_0v735_0c, 0 C
     - 46.0 to 50.4 ohm (over 0 to 100 C)
     - 48.8 to 52.1 ohm
     - 51.9 ohm
     - 5 (5)
   * - ff_0v735_0c, 100 C
     -
     - 48.4 to 51.5 ohm
     - 51.2 ohm
     - 11 (11)

The branch figure does not move (0.175 kohm at ss and 0.348 kohm at tt), so
``review_s2_branches`` stays open: the branches are compensated, not raised.
The other rows of the blocks bench held at ss and tt: swing 399.9 and 401.9
mVppd, de-emphasis 0.00 to 21.28 and 22.44 dB with no reversal, short-channel
eye 213.3 and 226.0 mV (208.8 and 224.8 before), mirror ratio 0.44 and 0.26%,
replica ratio 0.18 and 0.03%, mismatch 1.26 and 1.61%, termination LSB 0.84
to 1.11% (1.33 to 1.40% at ff, against 1.5%, where the codes sit lowest), term step 7.3 and 6.3 ps, ramp 1.75 and 1.59%, supply recovery
0.38 us. The TX node reads 210.9 fF at tt and 236.9 fF at ss
(``model_c_tx_ff``), because the switches sit behind their resistors. The
lane (``signoff sim signoff/zardo.toml lane``) sent 254 PRBS7 bits over the
long channel with no error at tt and at ss. The far-end eye is 87.9 mV at tt
(86.6 before) and 80.8 mV at ss (80.2 before), the model agrees within 1.0
and 9.9%, and the energy is 1.413 pJ/bit at tt (1.41 before). Every lane
row at those two corners is met, the main tap's edge at 11.3 ps at ss among
them.

The termination now drifts with temperature. The fitted term drift is -860
to -990 ppm/K against -29 ppm/K before, and the fit residual rose from 0.21
to 0.44 to 0.56 LSB. At the 0 C ends of ss and tt the logic's term code is
one above the replica's own decision, the edge of the
``calibration_term_vs_replica`` limit, which is judged at each corner's own
temperature, where it reads 0. The code buffers were kept at their old sizes
and now drive a fifth of their old load.

Run folders: ``build/rout_runs/ss_0`` (before), ``ss_1``, ``tt_1``, ``ff_1``,
``lane_tt_1`` and ``lane_ss_1`` (after). The probe
runs that chose the pmos share and the resistor offset (replica decision and
the three presets at seven corner and temperature points) are in
``build/rout_runs/r_*``. Schematic. The comparator bench and the
lane at ff were not run, and neither was the logic bench, which this change
does not touch.


5.17 Replica current against its mismatch
-----------------------------------------

The plan gives the replica 1.0 mA, and 5.14 raised it to 1.2 mA to hold the
seeded ratio error under 2% at ff. The seeds follow the tail's area at a
fixed current density: 2.08% with a 160-fin tail at 1.0 mA (``F3``) and
1.91% with 192 fins at 1.2 mA (``F4``), a ratio of 1.089 against
sqrt(1.2) = 1.095. The replica at 1.0 mA therefore reads 2.08% at ff with
these seeds, whatever its other devices.

The density could cut the spread at 1.0 mA, but only the whole stage's
density, because the replica must run the main units' density to track them
over the corners. The offset of a tail's current is (gm/ID) times 15 mV
over sqrt(nfin), and at a fixed current nfin is ID over the current a fin,
so the spread goes as gm/ID times sqrt(ID a fin). The table gives that
product for one nmos_slvt fin at ff (device table, Vds 0.37 V).

.. list-table:: Tail spread against density, 1.0 mA at ff (device table)
   :header-rows: 1

   * - Current a fin
     - Vgs
     - gm/ID
     - gm/ID x sqrt(uA)
     - Sigma of a 1.0 mA tail
   * - 1.56 uA
     - 0.205 V
     - 26.8 /V
     - 33.4
     - 1.59%
   * - 3.13 uA
     - 0.234 V
     - 20.9 /V
     - 36.9
     - 1.75%
   * - 6.25 uA (now)
     - 0.273 V
     - 14.8 /V
     - 37.1
     - 1.76%
   * - 12.5 uA
     - 0.332 V
     - 9.5 /V
     - 33.6
     - 1.59%
   * - 25 uA
     - 0.429 V
     - 5.3 /V
     - 26.4
     - 1.25%

The present density sits at the peak of the product. The 10% that 1.0 mA
needs (2.08% down to under 1.9%) asks for 12.5 uA a fin or more, which
raises the tails' Vgs by 59 mV at ff and 93 mV at ss (device tables), where
5.8 and 5.9 moved from 25 to 6.25 uA a fin to keep the tails saturated under
the 0.665 V supply. The other way, 1.56 uA a fin, gains 10% with four times
the tail fins behind every unit of the output stage. Neither was run. The
first takes back the saturated tails that the swing search and the output
resistance rest on (5.8, 5.9), and the second adds to the common source that
sets the TX node (9.3, 9.6). The replica stays at 1.2 mA, 0.2 mA above the
plan, about 0.009 pJ/bit.

5.18 Main pair in triode at the presets' transition bits
--------------------------------------------------------

The design review of the built specification (V1, V2) found that rout read
only the steady bits and that the main pair fell into triode at the presets'
lowest pad level. The blocks bench now reads every data state (5.20), and at
ss and 100 C on the old stage the short preset's transition bits read
44.67 ohm and the preset unit error -6.21% (short) and -3.16% (long), against
46 to 54 ohm and +/-2% (``build/runs/drive/blocks_ss_0v665_100c``).

With the long preset's transition bit the low pad sat at 0.368 V and the
main pair's common source at 0.202 V. With its gate at vdd the slvt pair had
0.3 V between gate and drain, a Vds of 0.166 V and a gm/gds of 1.1, and the
34-unit tail's drain fell to 0.182 V. The short preset lost more, because its
43 main units ran 34% more current through the same 600 fins than the 32
units that the replica calibrates, so the common source and the tails' drains
fell with the code as well as with the pad.

The attempts are listed below, each with every tap pair's current at the
preset's transition level against its units times the taps-at-zero unit, at
ss and 100 C with the swing code held at 104 unless marked (held-data
operating points of ``driver_runs.stage`` at the calibrated codes, run
folders ``build/runs/me/pair`` and ``split``).

.. list-table::
   :header-rows: 1

   * - Change
     - Long preset
     - Short preset
     - Note
   * - slvt pair, 600 fins (before)
     - -3.3%
     - -6.6%
     - pair gm/gds 1.1
   * - one rvt pair, 900 to 2400 fins
     - -1.9 to -1.3%
     - -5.6 to -2.1%
     - the short preset's density shift stays
   * - one lvt pair, 600 to 1200 fins
     - -2.9 to -2.1%
     - -7.5 to -3.3%
     - pair still in triode
   * - code switches biased as cascodes (gates at 0.40 to 0.45 V), rvt pair of 1500 to 1800 fins
     - -0.3 to -0.7% (main tap)
     - -1.1 to -2.2% (main tap)
     - tails held at 0.12 to 0.15 V with gm/gds 2 to 4, swing code 126
   * - main pair split at bit 5, rvt, 1000 and 500 fins (kept)
     - -1.2%
     - +0.1%
     - swing code recalibrated; pair gm/gds 3.5, tails 4.5

The kept stage has rvt pairs, and the main pair is split into one of 1000
fins under the 32-unit tail and one of 500 fins under bits 0 to 4, so the
32-unit pair runs one current density at every main code. Post and pre keep
31 fins a unit (470 and 220 fins). The replica copies both main pairs at 0.15
(150 and 75 fins, the off units of bits 0 to 4 under the smaller copy). Over
the three corners and both temperature ends the preset error reads -1.03 to
+0.42% (blocks bench, ``build/runs/me/b4_*``). A pair of 1200 and 600 fins
gave the same errors with more tail margin and was not kept, for its 20% more
gate and pad capacitance. The pre-drivers drive 2.5 times the gate of the
slvt pairs and were resized with them (4.9).

The conducting side's capacitance at 8 GHz with the short preset's transition
bit, at ss, was 151 fF before, 188 fF with this stage and 212 fF with the
1200-fin pair (held copy, ``build/runs/me/cap``). Switching the main tails at
their gates in place of the series switches cut it to 134 fF and the main
tap's error to -0.6%, but left the post tap either behind series switches,
its units then 3% below the main units, or leaking 0.07% of the main tap at
post code 0, which lifts the de-emphasis there above 0 dB. It was not kept.

The branches of the conducting side rose from 0.171 to 0.327 kohm at ss and
to 0.844 and 0.994 kohm at tt and ff (review_s2_branches, its fourth attempt).
The tails now set them (gm/gds 4.8 at a Vds of 0.16 V at ss). Pairs of 1200
and 1500 fins raised them only to 0.338 and 0.376 kohm
(``build/runs/me/branch``), and the 2 kohm of the plan stays out of reach
under a 0.33 V pad.

5.19 Termination after the branch repair
----------------------------------------

With the branches of 5.18 the termination of 5.16, whose pmos share makes it
rise with its drop, over-compensated: the conducting side read up to
56.7 ohm at tt and 57.8 ohm at tt and 0 C in the transition bits (blocks
bench and the held copy at the replica's own decision,
``build/runs/me/blocks1_*`` and ``term/base``). Every pmos fin of the
termination legs, in the driver and in the replica leg, was scaled by a
factor and the resistors set to keep each leg's resistance at tt, and the
fixed leg's resistor was raised a further 25% to bring the codes back to
the middle of their range. Over the corners, both temperature ends and five
supply-drift points (ss at 0.632 V and 0 and 100 C, tt at 100 C and
0.665 V, ff at 100 C and 0.698 V and at 0 C and 0.772 V), both sides of
every data state of the taps at zero and both presets read as below
(``build/runs/me/term``, schematic).

.. list-table::
   :header-rows: 1

   * - pmos fins
     - Range
     - Term codes, lowest and highest
   * - 1.0 (before)
     - 48.3 to 57.8 ohm
     - 5, 59
   * - 2.0
     - 46.3 to 51.6 ohm
     - 0, 40 (before the fixed-leg shift)
   * - 1.6
     - 46.8 to 52.0 ohm
     - 4, 52
   * - 1.4
     - 47.1 to 51.9 ohm
     - 7, 57
   * - 1.25 (kept)
     - 48.0 to 52.6 ohm
     - 7, 59

The lowest reading is the conducting side in the transition bits at ss and
100 C, where the branches are lowest. With the logic's held codes at the
drift points it fell to 46.24 ohm (ss, 100 C, 0.632 V, long preset,
``build/runs/me/b3_ss_0v665_100c``), so the driver's resistors were raised
2.5% against the replica's, to 4.7 to 6.3% above a quarter of them. The
stage then reads 48.2 to 53.2 ohm at the corners and temperature ends and
46.4 to 53.1 ohm tracked at the drift points (``build/runs/me/b4_*``). The
pmos carries about 49% of the fixed leg and 30% of each switched leg at tt.
It stays large, because the branches at ss are still far below the 2 kohm
at which a plain resistor would hold the output resistance.

5.20 Output resistance in every data state
------------------------------------------

``rout_ohm`` holds 24 values a run: the taps at zero, the short and the long
preset, each with both sides in the steady bits (data 1 and 0) and in the
transition bits (main against post and pre, data 1 and 0). Each is the
small-signal resistance of a copy of the stage whose pads are held at the
levels that the real load sets. ``rout_8ghz_ohm`` gives each side's
1/Re(Y) at 8 GHz in the same order, printed with no row, and
``driver/driver/rout_states.csv`` in the run folder names every state. One ac
analysis drives one held pad in phase and the other in quadrature and reads
both conductances, which agree with one side at a time to six digits
(``build/runs/drive/smoke/compare``). The pair devices and tails are read
from the netlist (an nmos of zardo_driver whose drain is a pad, and one whose
drain is such a device's source), so a tap with several pairs is counted
whole and a tail switched at its gate is still found.

The new row preset_units holds each preset's tap current at its transition
level against its named units times the taps-at-zero unit, within 2%, at
every corner and both temperature ends. The bench also prints the smallest
gm/gds and Vds of the conducting tap pairs and unit tails there, with no row.

5.21 Output stage at the drift points
-------------------------------------

The review (V3) found that the ramp and supply-step rows passed with the
codes frozen. ``benches/drift_runs.py`` runs the transistor stage, behind the
real bias and pre-drivers, at the nine drift points (0, 50 and 100 C by
0.95, 1.00 and 1.05 of the corner's VDD at its process), once with the codes
that the logic's tracking loop holds there (8.7) and once with the codes
frozen at calibration. The rows tracked_swing (within 3% of the swing after
calibration), tracked_rout (46 to 54 ohm, taps at zero and the long preset
in every state) and tracked_replica_ratio (within 1%) judge the tracked codes.
The frozen figures are printed with no row.

The corner header holds the corner's supply. A later ``.param vdd`` wins in
ngspice 45, also against an included header, so each drift deck passes the
point's supply after the header. Every deck prints back its supply, far-end
VTT, clock, pre-driver inputs and code lines, and the bench fails when one
is more than 10 uV off the point's supply or an analysis ran at another
temperature. The replica runs in a deck of its own at each point, because
its loops tripled the stage deck's time. The drift runs take 69 to 92 CPU
seconds a corner, and run in the review bench with the drift case, so that a
fault aimed at a row of the blocks bench does not rerun them.

On the old stage at ss, tracked rout fell to 42.56 ohm in the long preset's
transition bits at 100 C and 0.632 V (``build/runs/drive/logic_codes_*``).
With the codes frozen, rout reached 56.45 ohm at tt, 100 C and 0.665 V and
the swing moved by up to 6.8%, so the rows now fail without tracking.

5.22 A pair for every binary group
----------------------------------

The review of the repaired stage (W2) found that main codes below 32 lost up
to 15% of their units, because bits 0 to 4 shared one 500-fin pair. A design
deck of ``driver_runs.stage`` at the logic's codes (term 57, swing 103, ss
and 100 C) sums each tap's pair currents at the transition level of every
main code from 17 to 48 (taps at zero, and with the post and pre codes that
reach the lowest pad), every post code from 1 to 15 and every pre code from
1 to 7, against the taps-at-zero unit at main 32. On the old stage main 31
delivered 15.1% less than its units with the taps at zero and 17.1% less
with post 15, post 1 delivered 9.6% more and pre 1 8.8% more
(``build/runs/driver/d0_units``, schematic).

Every binary group of every tap now has its own pair at one density, and
each unit's tail is switched at its gate (between a filtered vbn and vss)
above an rvt foot switch on the same code bit, so no switch channel sits on
the common source. The replica copies bit 5 with its gate switch and foot
held on and bits 0 to 4 held off. Two other arrangements were run first at
ss and 100 C with the codes held (``build/runs/driver/v2_rout`` and
``v3_rout``). Per-group pairs over the old series switches read 42.2 ohm
1/Re(Y) at 8 GHz in the long preset's transition bits, against 44.3 ohm
before. Foot switches alone, with every tail gate on vbn, read 39.1 ohm: an
off group's tail keeps its channel, its drain follows the pad through the
off pair, and the pad then drives the tails' gate capacitance into vbn.

The first build had 25 pair fins a unit, slvt gate switches of 2 fins a
unit and a vbn filter of 2 kohm and 1 pF. Every unit was within 1.14%, but
the off gate switches leaked about 1.2 uA at ss and 100 C, which dropped
2.4 mV across the filter and loaded vbndrv where the replica sweeps do not
see it. The swing read 373.8 mVppd and 1/Re(Y) at 8 GHz 45.75 ohm at least
(blocks bench, ``build/runs/driver/c1_ss``).

5.23 Gate switches with little leakage
--------------------------------------

The gate switches are now lvt at 4 fins a unit, the pull-downs rvt, and the
filter 500 ohm and 1.5 pF, which leaves vbnf within 0.1 mV of vbn. The swing
read 397.6 mVppd at ss and 100 C, but 1/Re(Y) at 8 GHz fell to 43.80 ohm in
the presets' transition bits (DC 47.68 ohm), 46.39 ohm at 0 C
(``build/runs/driver/c2_ss``, blocks bench).

The conducting side in the long preset's transition bit was then probed with
vbndrv from an ideal source that holds the bit-5 tail at 7.84 mA, so that
every variant runs the same current (ss, 100 C, term 57,
``build/runs/driver/p2_*``, schematic). The table gives its resistance at DC
and 1/Re(Y) at 8 and 12.5 GHz.

.. list-table::
   :header-rows: 1

   * - Variant
     - DC
     - 8 GHz
     - 12.5 GHz
   * - 25 pair and 40 tail fins a unit (5.23)
     - 47.55 ohm
     - 43.68 ohm
     - 40.11 ohm
   * - pre-driver outputs held by 1 nF
     - 47.55 ohm
     - 45.26 ohm
     - 43.36 ohm
   * - main and post pre-drivers at 1.5 times their current
     - 47.55 ohm
     - 44.48 ohm
     - 41.48 ohm
   * - off groups' pairs taken out
     - 47.55 ohm
     - 45.90 ohm
     - 44.23 ohm
   * - off groups' tails taken out
     - 47.55 ohm
     - 44.29 ohm
     - 41.13 ohm
   * - 18 pair fins a unit
     - 43.81 ohm
     - 40.83 ohm
     - 38.21 ohm
   * - 35 pair fins a unit
     - 50.13 ohm
     - 45.25 ohm
     - 40.76 ohm
   * - 20 tail fins a unit
     - 44.59 ohm
     - 40.42 ohm
     - 37.46 ohm
   * - 60 tail fins a unit
     - 48.92 ohm
     - 44.02 ohm
     - 39.81 ohm

The off groups cost the most. A pair whose gate is high and whose tail is
off carries no current and sits in triode, so its source node follows the
pad through its channel, a lossy RC of about 1 mS at 8 GHz. The pre-driver
outputs follow the pads through the pairs' Cgd and cost another 1.6 ohm. A
larger pair raises the pairs' gm/gds and helps at DC and at 8 GHz, and an
sram pair of 49 fins a unit read no better (45.99 ohm at 8 GHz, 52.16 ohm at
DC).

5.24 Pairs of 35 fins a unit
----------------------------

The pairs now carry 35 fins a unit (2205 gate fins a side on the main tap),
and the pre-drivers 7.6, 1.9 and 0.9 mA in place of 5.4, 1.7 and 0.8 mA. A
design copy of ``benches/decks/mux_cml.sp`` at those currents reads the main
edge at 9.99 ps at ss and 100 C, against 9.92 ps for 25 fins a unit at
5.4 mA, and a tap skew of 0.73 ps (``build/runs/driver/edge_*``). The three
pre-drivers and muxes draw 2.56 mA more, 1.8 mW or 0.11 pJ/bit. The
blocks bench read 50.04 to 53.31 ohm at DC and 45.96 ohm at least at 8 GHz
at ss, 50.38 to 53.35 and 47.89 ohm at tt, and 50.64 to 53.26 and 47.50 ohm
at ff, over both temperature ends (``build/runs/driver/c3_*``).

5.25 Termination resistors 1% up
--------------------------------

The driver's termination resistors were raised by 1%, to 5.7 to 7.4% above
a quarter of the replica's, so that the conducting side at ss clears 46 ohm
at 8 GHz. The replica leg and the code range are unchanged. The table gives
the blocks bench on the final stage (``signoff sim signoff/zardo.toml
blocks --corner CORNER`` with its temperature ends, run folders
``build/runs/driver/c4_ss``, ``c4_tt`` and ``c4_ff``, schematic) beside the
old stage at ss (``build/runs/driver/base_ss``). The 8 GHz figure is each
side's 1/Re(Y) in every state of the three presets, and the unit error is
the design deck of 5.22 over every code of every tap
(``build/runs/driver/final_units_*``).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - rout at DC
     - 1/Re(Y) at 8 GHz
     - Swing
     - Worst unit error
   * - ss, 100 C, old stage
     - 48.15 to 51.67 ohm
     - 44.30 to 51.29 ohm
     - 403.3 mVppd
     - -17.1%
   * - ss, 0 C, old stage
     - 50.58 to 52.76 ohm
     - 48.48 to 52.82 ohm
     - 406.2 mVppd
     -
   * - ss, 100 C
     - 50.26 to 52.48 ohm
     - 46.06 to 50.99 ohm
     - 400.6 mVppd
     - -0.93%
   * - ss, 0 C
     - 50.91 to 53.56 ohm
     - 48.58 to 52.37 ohm
     - 408.9 mVppd
     - -0.69%
   * - tt, 25 C
     - 50.70 to 53.23 ohm
     - 49.19 to 51.37 ohm
     - 407.7 mVppd
     - -0.49%
   * - tt, 0 C
     - 51.02 to 53.62 ohm
     - 49.85 to 52.19 ohm
     - 408.3 mVppd
     - -0.46%
   * - tt, 100 C
     - 50.65 to 52.93 ohm
     - 48.03 to 51.44 ohm
     - 398.5 mVppd
     - -0.50%
   * - ff, 0 C
     - 51.30 to 53.53 ohm
     - 49.20 to 51.85 ohm
     - 407.5 mVppd
     - -0.41%
   * - ff, 100 C
     - 50.94 to 53.15 ohm
     - 47.64 to 51.79 ohm
     - 395.7 mVppd
     - +0.52%

At 12.5 GHz (design deck, no row) each side's 1/Re(Y) reads 42.1 ohm at
least at ss and 100 C (41.3 ohm on the old stage), 43.9 ohm at ss and 0 C,
45.9 ohm at tt, 44.6 ohm at tt and 100 C and 46.4 ohm at ff, always in the
presets' transition bits (``build/runs/driver/final_r12_*``).

The other rows of the blocks bench hold at the three corners: preset units
-0.78 to +0.03%, de-emphasis 0.00 and 24.03 to 24.10 dB with no reversal,
short-channel model eye 213.3, 232.2 and 239.8 mV, term and swing code
margins of 6 and 20 LSB at least, LSBs of 0.86 to 1.41% and 0.47 to 0.92%,
and the logic's codes within one LSB of the replica's own (the swing code at
ss one above it). The branches read 0.42 kohm at ss and 100 C and 0.88 to
1.03 kohm at tt and ff, so review_s2_branches stays open. Both fault patches
were redrawn on the new cells and are still caught at ss: driver_tail_size
by the swing (483.9 mVppd) and replica_mirror_ratio by the short-channel eye
(183.7 mV). The review bench at ss (``make review CORNER=ss_0v665_100c``,
``build/runs/driver/review_ss``) reads the replica-to-output ratio at 0.17%,
the mirror at 0.67%, the seeded mismatch at 1.25%, and at the drift points
the tracked rout at 48.95 to 53.19 ohm, the tracked replica ratio at 0.03 to
0.31% and the tracked swing within 1.76%.

Both limits were met with little room: the conducting side at ss and
100 C read 46.06 ohm at 8 GHz and the conducting side at tt and 0 C 53.62
ohm at DC. The lane at ss on this stage (``make lane
CORNER=ss_0v665_100c``, ``build/runs/lane/ss_0v665_100c`` of that run)
then read a short-channel eye of 77.1 mV and a long-channel eye of 40.4 mV.
The bias feeds vbn through a weak follower, and with the filter's 1.5 pF
the bit-5 tail reached 99% of its current 27.3 ns after the supply ramp,
against 1.25 ns without it (power-up deck, ``build/runs/driver/start_*``),
so the lane's first bits went out at a fraction of the swing. Smaller
filters (300 fF behind 500 ohm, 100 fF behind 3 kohm) still took 9 ns and
gave 44.7 and 43.2 ohm at 8 GHz.

5.26 Stage without the vbn filter
---------------------------------

With the filter taken out, the stage of 5.24 at ss read 50.04 to 53.31 ohm
at DC and 43.08 ohm at least at 8 GHz (45.27 ohm at 0 C), against 44.30 and
48.48 ohm on the old stage (``build/runs/driver/c5_ss``). The lane at ss
(``build/runs/lane/ss_0v665_100c`` of that run) sent both routes with no
error, with a long-channel eye of 83.1 mV, a main edge of 10.67 ps and
1.335 pJ/bit, but a short-channel eye of 197.7 mV, against 200 mV and
210.7 mV on the old stage.

5.27 Short-channel eye against the pair size
--------------------------------------------

Two more builds were run through the lane at ss, each in place of the last.
With 25 pair fins a unit and the old pre-driver currents, the swing code
reached 127 at 100 C and 0.632 V and the lane's drift case failed. With 25
pair fins and 45 tail fins a unit (a lower vbn, swing code 93) the short
eye read 198.7 mV. The table gives the lane's figures (schematic, one run
each, the last kept in ``build/runs/lane/ss_0v665_100c``).

.. list-table::
   :header-rows: 1

   * - Pair and tail fins a unit, main pre-driver
     - Short eye
     - Long eye
     - Main edge
     - Energy
     - TX node (model fit, short)
   * - old stage (README figures)
     - 210.7 mV
     - 84.9 mV
     - 10.68 ps
     - 1.231 pJ/bit
     - not fitted here
   * - 35 and 40, 7.6 mA
     - 197.7 mV
     - 83.1 mV
     - 10.67 ps
     - 1.335 pJ/bit
     - 262.3 fF
   * - 30 and 40, 6.5 mA (kept)
     - 199.7 mV
     - 81.5 mV
     - 10.66 ps
     - 1.266 pJ/bit
     - 269.3 fF
   * - 25 and 45, 5.4 mA
     - 198.7 mV
     - 80.3 mV
     - 10.67 ps
     - 1.218 pJ/bit
     - 282.3 fF

The eye does not follow the pads' drain fins. It follows the TX node that
the model fits to the stage, which grows with the off groups' source nodes
(their pairs' sources and tail drains) hanging on the pads through the off
pairs' channels, so the larger tail lost most. The stage keeps 30 pair fins
and 40 tail fins a unit, and the main pre-driver runs 6.5 mA (1890 gate fins
a side), 0.06 pJ/bit above 5.4 mA.

5.28 Final stage and what stays open
------------------------------------

The stage keeps a pair for every binary group (30 rvt fins a unit), 40-fin
tails switched at the gate from vbn by lvt switches above 480-fin rvt
feet, no vbn filter, the termination of 5.19 and a main pre-driver of
6.5 mA. The table gives the blocks bench (``signoff sim signoff/zardo.toml
blocks --corner CORNER`` with its temperature ends, ``build/runs/driver/c7_ss``,
``c7_tt`` and ``c7_ff``) and the worst unit error of the design deck of
5.22 over every code of every tap at the logic's codes
(``build/runs/driver/final7_units_*``), all schematic.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - rout at DC
     - 1/Re(Y) at 8 GHz
     - Swing
     - Worst unit error
   * - ss, 100 C, old stage
     - 48.15 to 51.67 ohm
     - 44.30 to 51.29 ohm
     - 403.3 mVppd
     - -17.1%
   * - ss, 0 C, old stage
     - 50.58 to 52.76 ohm
     - 48.48 to 52.82 ohm
     - 406.2 mVppd
     -
   * - ss, 100 C
     - 49.23 to 51.83 ohm
     - 42.82 to 50.45 ohm
     - 398.4 mVppd
     - -1.18%
   * - ss, 0 C
     - 50.58 to 52.82 ohm
     - 45.01 to 50.97 ohm
     - 406.3 mVppd
     - -0.81%
   * - tt, 25 C
     - 50.38 to 52.83 ohm
     - 44.85 to 50.88 ohm
     - 406.3 mVppd
     - -0.53%
   * - tt, 0 C
     - 50.69 to 53.22 ohm
     - 45.44 to 51.16 ohm
     - 407.0 mVppd
     - -0.47%
   * - tt, 100 C
     - 50.34 to 52.55 ohm
     - 43.87 to 50.98 ohm
     - 397.3 mVppd
     - -0.57%
   * - ff, 0 C
     - 50.98 to 53.22 ohm
     - 44.44 to 51.39 ohm
     - 408.1 mVppd
     - -0.42%
   * - ff, 100 C
     - 50.64 to 52.85 ohm
     - 42.92 to 51.36 ohm
     - 397.1 mVppd
     - +0.51%

Every main code from 17 to 48, post code from 1 to 15 and pre code from 1 to
7 delivers its units within 1.2% at every corner and temperature end. The
preset units read -1.00 to +0.03%, de-emphasis 0.00 dB at post 0 and 24 dB
at post 15 with no reversal, the code margins 8 LSB (term) and 20 LSB
(swing) at least and both codes within one LSB of the replica's own. The
review bench at ss (``build/runs/driver/review7_ss``; its decks were read
back from the lane run of 5.27, which ran the same ones) reads the replica
ratio at 0.08%, the mirror at 0.75%, the seeded mismatch at 1.26%, and at
the drift points the tracked rout at 47.53 to 52.59 ohm, the tracked replica
ratio within 0.31% and the tracked swing within -1.06 to +2.07%. At 12.5 GHz
(design deck, no row) each side's 1/Re(Y) reads 39.3 ohm at least at ss and
100 C (41.3 ohm on the old stage), 41.3 ohm at tt and 39.7 ohm at ff and
100 C, always the conducting side in the presets' transition bits
(``build/runs/driver/final7_r12_*``). Both fault patches apply to the final
cells and are caught by the blocks bench at ss: driver_tail_size by the
swing (476.5 mVppd) and replica_mirror_ratio by the short-channel model eye
(180.9 mV).

Two limits stay missed after the attempts of 5.22 to 5.27. Each side's
1/Re(Y) at 8 GHz reads 42.82 ohm at least (ss, 100 C) against 46 ohm, below
the old stage's 44.30 ohm. The best figure, 46.06 ohm, came with the vbn
filter of 5.23, which the bias cannot charge within the lane's start. The
lane's short-channel eye at ss reads 199.7 mV against 200 mV (210.7 mV on the
old stage). Both trace to the off groups' pairs, whose source nodes hang on
the pads, and to the tails' Cgd into vbn. A bias whose vbn output can charge
a filter of about 1.5 pF within a few ns, or a way to hold the off groups'
pairs off, are what remain to try. After the merge of the blocks bench's own
unit sweep, the bench at ss (``build/runs/driver/m_ss``) reads the row
dac_units at -0.80 to +0.79% and misses the row rout_nyquist at 43.03 ohm
(four values of 19 below 46 ohm, all at 100 C). The main-tap figures of
``benches/decks/mux_cml.sp`` and ``benches/decks/clock_chain.sp`` still use
the old pre-driver currents.

5.29 The stage behind the tap enables, and the main pre-driver
--------------------------------------------------------------

With the tap enables of 4.12 an idle tap's pre-driver rests both outputs on
vss, so the pre tap's pairs are off in both presets. The blocks bench on the
merged cells and the main pre-driver at 6.5 mA (``signoff sim`` with the
temperature ends, ``build/m_blk_*``, schematic) read DC rout 49.24 to
52.82 ohm at ss, 50.34 to 53.22 ohm at tt and 50.64 to 53.22 ohm at ff,
every code's units within -0.80 to +1.43% (row dac_units, worst at ff and
100 C), and 1/Re(Y) at 8 GHz at least 43.03 ohm at ss and 100 C,
44.10 ohm at tt and 100 C and 43.13 ohm at ff and 100 C, always the
conducting side in the presets' transition bits. rout_nyquist stays
missed after the attempts of 5.22 to 5.28, with 46.06 ohm at ss and 100 C
as its best figure (the vbn filter of 5.23), and stands on
``signoff/pending``.

The lane at the three corners (``tx.py lane``, ``build/runs/lane/CORNER``)
sent both routes with no error, with long eyes of 90.24, 81.40 and
86.16 mV, a main edge of 11.28 ps at ss, 1.551 pJ/bit at tt and every
latch, mux and pre-driver output within 1.058 VDD, but the short route's
eye at ss read 198.3 mV against 200 mV. The short route alone at ss
(``tx.py short``, ``build/runs/short/ss`` of two design copies) read
200.3 mV with the main pre-driver at 7.6 mA and 200.7 mV at 8.5 mA, so the
main pre-driver now runs 7.6 mA (4.0 uA a gate fin against 3.8 for post and
pre), about 0.05 pJ/bit more.

5.30 Output level moved by the replica's select changes
-------------------------------------------------------

While tracking, the logic switches the replica from termination to swing
and back every four comparator cycles. The replica's tail Nrt has its gate
on vbndrv, the output stage's tail bias. When selcur fell, Nmoff turned the
ZQ mirror off, the replica drain rd and the tail's drain rs fell to 0 V,
Nrt left saturation and drew its gate charge from vbndrv, whose 100 fF
filter could not hold it. The select bench (``benches/select_runs.py``,
row tracking_select_swing, schematic) read the differential output level
6.247% below its steady 202.4 mV at ff, 94 ps after selcur fell (``signoff
sim`` of the lane at ff_0v735_0c on 686751f), and 4.005% at tt and 1.942%
at ss (``tx.py review`` on the same commit, ``build/runs/review_old``).
When selcur rose, the level rose by 4.1% at ff about 0.9 ns later, as Nrt
returned to saturation. A lane switches the replica once, from termination
to swing, and no row read the level across a select change before.

The attempts, each at ff in a copy of the select deck with the replica's
inner nodes saved (``build/runs/sel``, schematic, figures after a selcur
rise and a selcur fall):

1. A low-pass filter between vbndrv and the replica's tail gate, 5 kohm
   and 200 fF (``B1_ff``), read -1.91% and -1.09%. With the amplifiers'
   bias switch behind it as well (``B2_ff``) it read +0.84% and -1.09%,
   and at 2.5 kohm and 400 fF (``B3_ff``) +0.71% and -0.93%. The filter
   took about 1.5 ns to settle once Nrt returned to saturation, and ZQ
   at the first swing comparison, 7.8 ns after the switch, read 0.28 to
   0.35 mV from its settled value against 0.013 mV before. Not taken.
2. A keeper, a 64-fin lvt PMOS from vdd to rd that is on while selcur is
   low, with its gate pulled down by 4 fins and released through 10 or
   30 kohm into 100 fF (``E1_ff``, ``E2_ff``). The fall still read -6.23%,
   because the keeper came on about 0.2 ns after the mirror went off.
3. The same keeper with an 8-fin pull-down into 20 fF and release through
   50 kohm (``E3_ff``) read -2.15% and -0.58%. The rise's dip came 38 ps
   after the edge from the amplifiers' bias switch, which charges their
   tail gates from vbndrv. Three ways to leave that switch out were run.
   With both amplifiers always biased (``k1``, 1.05% at ff, 0.57% at tt
   and ss) the mirror amplifier pulled mg 22 mV below vdd against Nmoff in
   termination mode, Nmout leaked 5.0 uA into ZQ against 2.6 uA (DC run
   at ss and 100 C, code 57), and the replica's own termination decision at
   ss moved by one code (``review_new``). Nmoff at 16 fins held mg within
   6.3 mV, but then the mirror went off before the keeper came on, and the
   fall read -2.98% at ff (``A_ff``, in a copy of the tree). Switches at the tails' sources or
   between the input pairs and their tails cut the tail currents by 4 to
   15% at ss and moved the mirror amplifier's balance, so ZQ in swing mode
   moved by -3.6 and -1.05 mV at ss (DC runs at code 107). None was taken.

The keeper of attempt 3 with 96 fins, so that it carries 1.2 mA with rd
above 0.45 V at ss, and the amplifiers' bias switch as it was, is now in
``circuits/zardo_replica.sp``. rs and Nrt no longer move with the select.
The select bench reads 2.151% at ff, 1.619% at tt and 1.018% at ss, each
a dip 38 to 72 ps after selcur rises, and 0.36, 0.27 and 0.07% after it
falls (``tx.py review``, ``build/runs/review_k3``). The keeper's gate
crosses VDD/2 23 ps (ff) and 48 ps (ss) after selcur falls, and after it
rises comes within 0.1 VDD of vdd in 2.0 and 4.2 ns, while mg settles
within 10 mV in 0.69 and 2.28 ns (``kgdiag_ff``, ``kgdiag_ss``). ZQ at the
first swing comparison, 7.8 ns after the switch, reads within 0.001 mV of
its settled value at tt and ff and 0.081 mV at ss, against 0.013 to
0.053 mV before (``k3``, ``base``). In DC operating points of
``driver_runs.replica_bench`` at each corner's codes, run from a scratch
script outside the repository (schematic), ZQ in both modes is within
0.003 mV of the old replica's, but at ss and 100 C in swing mode, where the keeper's
0.2 uA of leakage lowers it by 0.075 mV. The same review runs read every
code, the mirror and replica ratios, the mismatch seeds and the drift
points' ratios as before within 0.001 points, and the mux settling
(review_r8_mux) at 1.897, 2.652 and 5.822 ns at ff, tt and ss against
1.772, 2.442 and 4.657 ns, and the start-up case (review_s1_startup) at
1.712, 2.482 and 4.633 ns against 1.692, 2.322 and 3.953 ns, both
lengthened by the keeper's release, the one change on their path. No deck of the open items rout_nyquist,
review_s2_branches, swing_dac_range and tx_node_capacitance instances the
replica. The keeper carries the replica's current in termination mode,
which adds about 0.4 mW while tracking.

At a 10 ps maximum step the select deck stopped with "timestep too small"
at the comparator's first decision at every corner, until the charge
tolerance was set to 1e-18, as in the comparator's own benches (7.2). With
the amplifiers always biased it still stopped at 0.83 ns at 10 ps, and
ran at 5 ps. The bench runs at 5 ps, and at 2.5 ps after a stall. On the
old replica at ff, 10 ps read 6.2475% against 6.247% at 5 ps. On the new
one, 2.5 ps read 2.1506, 1.6198 and 1.0177% at ff, tt and ss against
2.151, 1.6192 and 1.0181% at 5 ps (``k3s25`` and ``k3``).

The figures above load each pad with 150 fF and 50 ohm to VTT. The select
deck now drives the short channel and its far end through
``driver_runs.stage``, as the output stage's other decks do. On that load
the old replica reads 6.233% at ff, 3.999% at tt and 1.940% at ss, and the
keeper 2.142, 1.615 and 1.016% (``build/runs/sel/ch_*``, and ``chold_*`` in
a copy of the tree with the old replica, schematic), with the level at
204.1, 203.3 and 200.2 mV.

The row is now judged with either static data state, each a run of its
own, and at 0 and 100 C at every corner, where the lane bench runs only
the calibration at that temperature and the select deck. The lane at
ff_0v735_0c at both temperature ends (``signoff sim ... --at temp=0,100``,
``build/signoff/zardo.sim.lane``, schematic) read 2.142% at 0 C (term 8,
swing 23) and 1.751% at 100 C (term 12, swing 21), the same in both data
states, each temperature end taking about 5.5 CPU minutes. With the
presets at ff the deck read 1.742% (short preset, a level of 128.0 mV) and
1.704% (long preset, 243.3 mV), the same in both data states
(``build/runs/sel/preset_*_ff``, schematic). In the CI run of 446e1ce
(10.33) both data states read the same to four digits at every corner and
temperature end: 1.707 and 1.396% at tt, 1.415 and 1.016% at ss and
2.142 and 1.751% at ff, at 0 and 100 C, the worst dip at ss and 0 C coming
0.78 ns after selcur rises rather than within 72 ps. CI now runs data
state 1 alone, and the lane at the corner's own temperature no longer runs
the deck, since the row is judged at 0 and 100 C. The presets, data state
0 in CI and the drift points' VDD of +/-5% with the tracked codes stand on
the pending list.

6. CMOS tree and kit cells
==========================

6.1 Slow tree output stage
--------------------------

The first sizing gave 40 ps clock-to-y at ss with a 3-fin output inverter into
about 4 fF. Outputs of 5 fins, select gates of 3 and their drivers of 2 give
22 ps in the tree at ss (``benches/decks/tree.sp``).

6.2 The extracted kit cells slowed the lane sixfold
---------------------------------------------------

The kit's extracted netlist of the flip-flop and inverter holds attofarad
parasitics and many nodes. With it, 1.2 ns of the lane took 147 s against 24 s
with the flip-flops replaced by ideal parts. The lane takes the kit cells from
the kit's schematic netlist instead.

6.3 No operating point at the fast corner
-----------------------------------------

The kit flip-flop with its clock low, and four tree cells without flip-flops,
fail their operating point at ff. The whole lane failed the same way. The lane
now starts from zero with its supplies ramped in 0.5 ns, as at power-up, and
releases rst_n at 3 ns, once vbndrv has settled at every corner.

7. Calibration comparator
=========================

7.1 Latch state leaked into the decision
----------------------------------------

The first cut drove a NAND SR latch straight from the StrongARM outputs. The
NAND stack's source node under each input sits at vss or floats with the
latch's state, so op and on saw different loads, and the comparator read
high with inn 1 mV above inp at trim code 0 (schematic, tt, probe deck with
the replica's trim path). One-fin inverters now buffer op and on into a NOR
latch, so both outputs see the same load whatever was decided before, and
the flip point at code 0 sits within 0.1 mV of zero at every corner.

7.2 Timestep too small in the first picoseconds of every transient
------------------------------------------------------------------

The SR latch's operating point is its metastable point, and the first time
steps resolved it with trapezoidal ringing on the latch and op/on, which
ended in "Timestep too small" at steps above 5 ps. A nodeset did not hold.
The bench decks now set the latch with `.ic` on q and qb, and use
`chgtol=1e-18` (the default charge tolerance is larger than every
capacitor of the cell) and Gear integration, since the regeneration at
a rising edge still ran into the same error at ss with 100 ps steps.

7.3 Trim with PMOS shorts gave a code-0 offset above 5 mV
---------------------------------------------------------

Disabled capacitors first had their bottom plates tied to the drain node by
PMOS shorts (the bit as a NAND2 supplied from the drain node), so that no
plate floats. At code 0 one side had one short on and the other two, and
the comparator read high with inp 5 mV below inn (tt). The bit switches are
now two PMOS in series to vdd, gated by the inverted magnitude bit and by
trim5 or its inverse. A disabled plate starts at vdd and follows the drain
node down, so it never passes a rail and its switch never conducts.
Switches to vss were ruled out: a disabled plate would be pushed below vss
and turn its own switch on.

7.4 Trim range short at the slow corner
---------------------------------------

With a 250 aF unit the sample with no mismatch gave 2.27 mV LSB and 48.9 mV
full scale at ff, but 2.13 mV and 41.1 mV at ss, where the shift per unit
of capacitance falls off toward full scale (schematic,
``benches/comparator.py`` nominal trim runs). A 300 aF unit gives 2.62 mV
LSB and 43.7 mV at ss (``signoff sim`` of bench ``comparator``), still
short of 45 mV. A larger unit alone would push the fast corner's first step
above 3 mV. A fixed base capacitance on dp and dn, with a larger unit, should
straighten the trim and was the next step planned. The cause lay elsewhere,
and 7.6 gives the fix.

7.5 Bench time
--------------

A decision is a two-period transient from a fresh operating point, about
1 s of one core with the cell, the trim path and the kit flip-flop. Most of
it is the BSIM-CMG load (about 7 us a device a Newton iteration) and the
operating point, which needs gmin stepping (about 500 iterations). With
32 seeds of 25 decisions and the 85 decisions of the trim steps the bench
takes about 13 minutes a corner, against a plan of 5. A single transient
with `stop when` and `resume`, altering the input between decisions, ran
at 0.6 s a decision and decides in steady state, but hit "Timestep too
small" on the altered source at tt and was not finished.

7.6 Trim steps set by the switches and the plate wiring, not the capacitors
---------------------------------------------------------------------------

The falling shift per unit capacitance of 7.4 came from the trim cells, not
from the drain node. Flip points of the sample with no mismatch at codes 1,
2, 4, 8 and 16 (schematic, ss, nominal trim runs of ``benches/comparator.py``
with variant cells, run folders under ``build/runs/comparator2/variants``)
gave these shifts, each against binary weights of 1 to 16:

- 300 aF unit, original switch stacks (one fin for up to 2.4 fF), plates reset
  in precharge: 1.87, 3.55, 5.16, 6.21 and 19.1 mV, full scale 40.4 mV. The
  two series one-fin PMOS do not charge 1.2 and 2.4 fF within the
  integration, so bits 2 and 3 fall far short.
- 100 aF unit, stacks of 2^k fins, one-fin reset: 0.27, 2.03, 7.62, 20.4
  and 42.4 mV, with 0.84 mV at code 0. With the reset also of 2^k fins:
  0.35, 1.45, 4.49, 11.2 and 23.3 mV. Now the small bits fall short, because
  every plate carries the same 0.15 fF of wire, comparable to their
  capacitors, and a disabled small bit still loads its drain through it.
- Each bit as 2^k unit cells (a unit capacitor, a one-fin stack and 0.15 fF
  of wire a cell, drawn as one cell of 2^k times each), 300 aF: 1.72, 3.40,
  6.80, 13.4 and 25.7 mV without the plate reset, 1.25, 2.50, 5.00, 9.92 and
  19.1 mV with it. Both are binary, with about 14% compression at full scale.

The cell now has the unit-cell bits with the reset of 7.7. With a 460 aF
unit the range at ff was 45.0 mV, so the unit was raised to 540 aF. The
inverter that drives cki and the new reset clock ckr went from 2 and 1 fins
to 4 and 2. The largest step and the smaller full scale of the sample with
no mismatch, from ``signoff sim signoff/zardo.toml comparator`` (run folders
under ``build/runs/comparator2``), are:

=====================  ========  ==========  ===================
Condition              LSB (mV)  Range (mV)  Run folder
=====================  ========  ==========  ===================
ss_0v665_100c          2.375     57.9        signoff_ss
tt_0v700_25c           2.475     59.2        signoff_tt
ff_0v735_0c            2.275     53.4        signoff_ff
tt_0v700_25c, 0 C      2.525     59.9        signoff_tt_0c
tt_0v700_25c, 100 C    2.325     55.5        signoff_tt_100c
=====================  ========  ==========  ===================

The worst residual offset after trim of the 32 seeds is 2.13 mV at ss
(limit 8 mV), and the worst offset before trim 23.0 mV.

7.7 A decision carried the history of earlier ones
--------------------------------------------------

A disabled plate floats, and its voltage at a decision depends on the
decisions and codes before it. With the original cell, seed 1002 at ss read
a residual of -1.13 mV when decided at the first clock edge after the
operating point and -1.28 mV at the second (schematic, light bench, run
folders ``fast_ss_try`` and ``seed_ss_0v665_100c_two`` under
``build/runs/comparator2``), against -1.33 mV from the bench of 7.5
(``reference/ref_ss.jsonl`` there). Every plate is now pulled to vdd by a
PMOS on ckr while ck is low (a fin a unit cell, so a bit's reset kick scales
with its capacitor and the bits stay binary). Six seeds at ss then read the
same raw offset, code and residual at the first and the second edge
(``build/runs/comparator2/check_ss_1p.jsonl`` and ``check_ss_2p.jsonl``),
and the operating point has no floating plate left.

7.8 Bench time
--------------

A decision is now a 1.5 ns transient from the precharged operating point,
read 1 ns after the first rising edge, which 7.7 allows. The flip-flop load
is replaced by the two 3-fin gates behind its D pin. Each run takes the
operating point of the sample with no mismatch as a nodeset with its code's
trim nodes set. An op at a code other than the nodeset's needed dynamic gmin
stepping (about 650 iterations, against 8), so each trim-search decision at
a new code is a run of its own. The searches were shortened: raw offset 10
steps over +/-80 mV (156 uV bracket), residual 7 steps over +/-3.2 mV (50 uV,
with the whole range searched again when it ends at a bracket's edge), and
the trim steps' searches bracketed by the flip point at code 0. A seed takes
23 decisions in seven runs. The bench took 280 s of one core at ss,
277 s at tt and 296 s at ff, and 268 s and 248 s at tt's process at 0
and 100 C (the ``signoff sim`` runs of 7.6, each beside another bench on a
machine shared with other work), against about 17 minutes at ss before.

Two faster ideas failed. A transient started from a saved operating point
(``.ic`` of every node and ``uic``) left vmid and the tail settling for about
2 ns, and moved the raw offset of seed 1001 by 0.16 mV (ss, run folders
``build/runs/comparator2/uic_*``), so every decision keeps its own op. The
difference of op and on at a fixed time after the edge is no measure of the
offset: at tt it has a gain of 3.7 at 40 ps and is saturated at 60 ps for a
0.2 mV input (``build/runs/comparator2/lin_tt.txt``), so the flip points
still come from bisection.

7.9 Timestep too small on ck
----------------------------

Runs stopped now and then with "Timestep too small ... trouble with node ck"
during the rising clock edge. A charge tolerance of 1e-14 to 1e-17, itl4 =
40, relaxed vntol and abstol, trapezoidal integration and a resistor-driven
ck all failed the same way. A 1 fF load on ckb removed it on the deck tried,
which points at the clock inverter as ckb swings past a rail, but the cell
was left alone. The bench now uses a 10 ps print step, which cleared the
three decks that had failed with 1 ps, and runs a control block again with
a 90, 110 or 80 ps maximum step if it still stalls. Blocks are short (at
most 11 decisions), so a repeat costs little: the runs of 7.6 repeated 3
of 232 ngspice runs at ss, 1 at 0 C and 2 at 100 C.

7.10 Check of the fast bench against the bisection of 7.5
---------------------------------------------------------

The bench of 7.5 (a fresh operating point and two clock periods a decision,
the kit flip-flop as load, 11 and 8 bisection steps) was run on the final
cell for seeds 1001 to 1006 at ss (``build/runs/comparator2/reference``,
with the 10 ps print step and the repeat of 7.9 added, since it stalled on
seed 1001 at 1 ps). The fast bench's figures are from the ss run of 7.6.
Both found the same code on every seed.

=====  ================  ================  =================  =================
Seed   Raw, fast (mV)    Raw, slow (mV)    Residual, fast     Residual, slow
=====  ================  ================  =================  =================
1001   -1.48             -1.52             -1.425             -1.425
1002   -13.05            -13.01            -1.175             -1.225
1003   -0.55             -0.51             -0.475             -0.475
1004   -8.67             -8.63             -1.675             -1.725
1005   +15.55            +15.51            +1.375             +1.425
1006   -7.58             -7.54             -0.775             -0.775
=====  ================  ================  =================  =================

The largest difference is 0.05 mV, one step of either search.

7.11 Comparator points for the blocks bench
-------------------------------------------

``comparator_points`` gives the offset and mean trim step of the sample with
no mismatch at each temperature and supply. Each point is two short runs
(code 0 within +/-0.8 mV to 0.1 mV, code +31 within 36 to 76 mV to 0.63 mV),
with ``option temp`` and ``alter vdd`` in the control block. It took 39 s of
one core for the 10 points at tt (one repeat of 7.9) and 33 s for the 9 at
ss, against a plan of 20 s. The offset read -0.05 mV, the middle of its
0.1 mV bracket, at every point. The mean step, code 0 to +31, is:

============  ================  ================  ================
Temperature   tt, 0.665 V       tt, 0.700 V       tt, 0.735 V
============  ================  ================  ================
0 C           1.855             1.936             2.017
50 C          1.795             1.875             1.956
100 C         1.714             1.795             1.855
============  ================  ================  ================

At ss (0.632, 0.665 and 0.698 V) it is 1.896, 1.996 and 2.097 mV at 0 C,
1.855, 1.956 and 2.037 mV at 50 C, and 1.795, 1.875 and 1.936 mV at 100 C,
and at tt's own point (25 C, 0.700 V) 1.916 mV (``build/runs/comparator2/
points_tt.txt`` and ``points_ss.txt``).

7.12 Trim-path copy against the real replica
--------------------------------------------

The comparator bench takes its inputs from a copy of the replica's trim path
(the divider, its 100 fF and the trim select gates) rather than from
zardo_replica and zardo_bias. To check the copy, ``benches/comparator_replica.py``
runs the bench's searches and mismatch draws on a deck in which zardo_replica
in trim mode (seltrim high, selterm and selcur low) drives the comparator.
Its vbndrv comes from zardo_bias at the blocks bench's codes (term 59 and
swing 104 at ss, term 27 and swing 64 at tt). RCAL (450 ohm) returns zq to
vss and VREF feeds vref through 1 kohm, as in the lane, with the slice's wire
loads on these nets. Clock, load and comparator are those of the bench.

The first eight seeds at ss compare as follows, offsets in mV:

=====  ===========  ===========  ===========  ===========  ================  ================
Seed   Raw, copy    Raw, real    Code, copy   Code, real   Residual, copy    Residual, real
=====  ===========  ===========  ===========  ===========  ================  ================
1001   -1.48        -1.64        32           32           -1.425            -1.525
1002   -13.05       -13.20       37           37           -1.175            -1.275
1003   -0.55        -0.70        32           32           -0.475            -0.575
1004   -8.67        -8.67        35           35           -1.675            -1.775
1005   +15.55       +15.39       6            6            +1.375            +1.275
1006   -7.58        -7.58        35           35           -0.775            -0.875
1007   +16.33       +16.17       7            6            +0.025            +2.175
1008   -4.45        -4.45        33           33           -1.975            -2.075
=====  ===========  ===========  ===========  ===========  ================  ================

With selterm and selcur low, cmpp still sits on two off select gates into
zq, which RCAL holds at 3.7 mV. At 100 C their leakage puts cmpp 0.116 mV
below cmpn at the operating point, where the copy has both on vmid. A seed
that keeps its code therefore reads a raw offset up to 0.16 mV lower (one
step of the raw search) and a residual 0.10 mV lower. The sample with no
mismatch reads -0.125 mV at code 0 against -0.025 mV, with the same LSB
(2.375 mV) and range (57.9 mV). Seed 1007 sits 0.025 mV from a code
boundary on the copy, so the shift turns the search's last bit and the real
replica ends one code lower, with a residual one LSB larger.

Two more runs at ss separate the leakage from the kickback. With RCAL
returned to 0.460 V, close to vmid, instead of vss (``--zq-return
0.460229``), the real replica found the copy's code on all eight seeds and
read its raw offsets and residuals within one step of either search (0.15
and 0.05 mV), and the sample with no mismatch read -0.025 mV at code 0, as
on the copy. The copy with the term and current select gates added, held
off, zq on RCAL and vref through 1 kohm (a variant of the bench's deck),
found the real replica's code on
all eight seeds and read its raw offsets within 0.15 mV and its residuals
within 0.05 mV. The copy reproduces the kickback onto vmid, and the
difference comes from the leakage of the gates it leaves out.

At tt (25 C) cmpp sits 16 uV below cmpn. The codes agree on all eight
seeds, the residuals within 0.05 mV and the raw offsets within 0.16 mV.

All 32 seeds were run at ss on both decks. Two end one code apart, seed 1007
(7 on the copy, 6 on the replica) and seed 1018 (38 and 39). The other 30
read residuals 0.10 to 0.15 mV lower on the replica. The worst residual is
2.125 mV on the copy (seed 1018) and 2.175 mV on the replica (seed 1007),
against the 8 mV limit, and the worst raw offset is 23.05 and 23.20 mV
(seed 1012). The 32 seeds took 509 s of one core on the replica without the
trim steps and 250 s on the copy with them, each beside other runs.

The same comparison on the cell of 11.7 (one decoded switch a trim cell and
the base load, LSB 2.625 mV) found the same codes on the first eight seeds
at ss, with residuals 0.05 to 0.10 mV lower on the replica. Of all 32 seeds
three ended one code apart, 1016 (+0.075 mV at code 4 on the copy, +2.525 mV
at code 3 on the replica), 1029 (-2.425 mV at code 33, +0.025 mV at code 34)
and 1032 (+0.075 mV at code 4, +2.475 mV at code 3), and the other 29 read
residuals 0.05 to 0.15 mV lower on the replica. The worst residual was
2.425 mV on the copy and 2.525 mV on the replica, and the largest
seed-by-seed difference 2.45 mV. The 32 seeds took 1134 s of one core on the
replica without the trim steps and 561 s on the copy with them (run folders
``ss_fixture``, ``ss_fixture_32``, ``ss_replica`` and ``ss_replica_32`` in a
checkout of c15f5db).

The copy does not agree with the real replica within a small fraction of a
trim LSB on every seed. The largest seed-by-seed difference is 2.15 mV in
the residual on the earlier cell (seed 1007) and 2.45 mV on the cell of 11.7
(seeds 1016 and 1029), each from a one-code change, and 0.16 mV in the raw
offset. Where the code is the same, the residuals differ by 0.15 mV at most
(0.06 LSB). The runs were made with

- ``build/venv/bin/python benches/comparator.py --corner CORNER --seeds 8 --out FOLDER``
  for the copy (``--seeds`` left out for 32),
- ``build/venv/bin/python benches/comparator_replica.py --corner CORNER --seeds 8 --out FOLDER``
  for the real replica (``--steps`` adds the trim steps, ``--zq-return`` moves RCAL's far end),

with run folders under ``build/runs/fixture``. Those of the copy are
``ss_fixture``, ``tt_fixture`` and ``ss_fixture_32``, those of the real
replica ``ss_replica_script``, ``tt_replica_script``, ``ss_replica_32``,
``ss_replica_steps`` and ``ss_replica_zqmid``, and that of the copy with the
off gates ``ss_offgates``.

7.13 Off select gates in the trim-path copy
-------------------------------------------

The comparator bench's copy of the trim path (``benches/decks/comparator_mux.sp``)
now holds the replica's off termination and current select gates on cmpp and
cmpn, with RCAL on zq and VREF through 1 kohm, as in zardo_replica. The
comparator is that of 11.7 (one decoded switch a trim cell and the base load).
The first 8 seeds at ss, run through the copy
(``benches/comparator.py --corner ss_0v665_100c --seeds 8``, run
``build/runs/fx_fixture_ss``) and through zardo_replica in trim mode with
zardo_bias at swing code 104 (``benches/comparator_replica.py --corner
ss_0v665_100c --seeds 8``, run ``build/runs/fx_replica_ss``), schematic,
give the same trim code on every seed, raw offsets equal within 0.01 mV and
residuals within 0.1 mV (two fine search steps). The worst residual of the 8
is 2.425 mV in both. The real replica's op puts cmpp 0.116 mV below cmpn at
zq = 3.7 mV. The copy keeps the bench at about its former run time, so it
stays, and ``benches/comparator_replica.py`` is kept as the design run that
checks it. The bench still does not instantiate zardo_replica and zardo_bias
themselves, so the item stays on the pending list with these figures.


7.14 Comparator benches: CPU time of the decisions
--------------------------------------------------

The mismatch bench (``benches/comparator.py mismatch``, signoff bench
``comparator``) and the trim bench (``benches/comparator.py trim``) were cut
in CPU time with the same figures. Every figure below is schematic (ngspice
on the transistor fixture ``benches/decks/comparator_mux.sp``). All runs are
in ``build/runs/cmp/`` and were run one at a time on the shared machine, whose
load moves CPU seconds by 20% or more. The ngspice counts (transients and
Newton iterations, from ``rusage totiter`` at the end of every run) are the
fairer comparison.

**Where the time went**

A transient of one decision costs about 600 Newton iterations (0.5 to 0.7 s,
almost all of it BSIM-CMG loading), while an ngspice start with its operating
point costs about 0.06 s. The CPU time therefore follows the number of
transients and their length, not the number of ngspice runs.

The reference scheme was rerun with a counting copy of the bench
(``exp/comparator_ref.py``, the commit cb715fe bench with ``rusage totiter``
added). Its figures and seed lines are the same as in the CI reference
(``reference_ci_cb715fe``).

.. list-table:: Reference counts
   :header-rows: 1

   * - Run
     - Transients
     - Newton iterations
     - Stalled runs
     - CPU on this machine
   * - mismatch, ss (``refcount_mismatch_ss``)
     - 1027
     - 625 810
     - 39
     - 602 s (581 s in ``base_mismatch_ss``)
   * - trim, tt (``refcount_trim/tt_0v700_25c``)
     - 76
     - 49 573
     - 2
     - 55 s
   * - trim, ss (``refcount_trim/ss_0v665_100c``)
     - 104
     - 69 787
     - 6
     - 75 s
   * - trim, ff (``refcount_trim/ff_0v735_0c``)
     - 69
     - 47 670
     - 1
     - 55 s

**Stalls**

Every stall seen ends with ``Timestep too small ... trouble with node "ck"``
between 0.615 and 0.626 ns, about 0.1 ns after the rising clock edge, while
the latch regenerates from an input near its flip point (``stall/``). At that
time ck sits within 25 uV of vddbench, kicked back by the comparator's clock
buffer. A pmos_rvt of the kit inverter swept through vds = 0 alone, with its
drain forced or driven by a current into 1 fF, showed no charge step and ran
without a stall (``exp/disc``), so the cause was not found. ck is the first
node of the matrix that no source holds, so it may only be the first node
that failed the convergence test. No run setting was found that removes the
stalls without moving every transient.

**Attempts**

Stalled decision run again alone. The control block repeats only the stalled
transient at the next maximum step of the old list (then at reltol 1e-4, as
before), and the rest of the run keeps that step, as a whole rerun did. The
log's ``Timestep too small`` lines are accepted only when each has its
matching ``stalled at`` line from the control block and the block ran to its
end. Decisions are read at 1.0 ns in place of 1.5 ns: ngspice takes the same
steps to 1 ns (checked on one transient, 150 identical rows, 596 against 608
iterations), and a shorter stop would change its first step. Result
``sticky_read1n``: 767 transients, 31 of them stalled, every seed the same as
the reference, 566 s CPU.

Operating point per code in one run. The op at code 37 from the code-0
nodeset took 263 iterations with gmin stepping, 13 from the code's own
nodeset, 265 with the trim nodes left out and 262 with no nodeset
(``exp/opiter``). Folding the trim search into one run would replace 0.06 s
starts by gmin-stepped ops, so it was not done.

Repeated decisions. The raw search's first step (zero input, code 0) is the
trim search's decision at code 0, and the residual search's first step (zero
input at the final code) is the trim search's decision at that code whenever
the search tried it (every seed except those ending at code 32). Both are now
taken from the decision already made. Result ``reuse_mismatch_ss``: 701
transients, 27 stalled, 412 918 iterations, 461 s CPU, every seed the same.

Early read-out. Each transient now stops once sp or sn (the latch's buffered
outputs) reaches 0.9 vdd, and the decision is sp's. A ``stop when`` condition
adds no breakpoint, so the steps up to the stop are those of the whole
transient. Reading out as soon as out crosses vdd/2 (``.meas`` with
autostop) cut one transient from 596 to 485 iterations, but it only ends a
high decision. A transient that reaches 1 ns unresolved is still read from
out. Result ``stop_mismatch_ss``: 701 transients, 27 stalled, 348 900
iterations, 313 s CPU, every seed the same.

**Results**

The final bench (commit d433f97, run again as committed in ``final_*``)
against the reference:

.. list-table:: Counts after the change
   :header-rows: 1

   * - Run
     - Transients
     - Newton iterations
     - CPU on this machine
   * - mismatch, ss (``final_mismatch_ss``)
     - 701
     - 348 900 (-44%)
     - 334 s (313 s in ``stop_mismatch_ss``)
   * - trim, tt (``final_trim/tt_0v700_25c``)
     - 60
     - 32 334 (-35%)
     - 32 s
   * - trim, ss (``final_trim/ss_0v665_100c``)
     - 64
     - 38 239 (-45%)
     - 32 s
   * - trim, ff (``final_trim/ff_0v735_0c``)
     - 59
     - 32 029 (-33%)
     - 31 s

Every seed's code, raw offset and residual is the same as in the CI
reference (largest difference 0 in the logs' values), and so are
residual_offset_mv (2.625), raw_offset_mv (27.578), raw_offset_sigma_mv
(11.163), trim_lsb_mv and trim_range_mv at all three corners.

One intermediate value moved. At ss the trim bench's n30 flip point is
-61.2576 mV against -61.2826 mV, one 50 uV bracket. The decision at the grid
point -61.2826 mV is low at a 100 ps maximum step and high at 90 ps
(``exp/n30_check.sp``). The reference reran the whole n30 search at 90 ps
after a later step stalled, while the new bench keeps 100 ps up to the stall.
The n-side last step becomes 1.625 mV against 1.575 mV, below the largest
step (2.625 mV at p1 and n1), so trim_lsb_mv is unchanged.

``benches/comparator_replica.py`` (which calls the same sample function)
gave the same three seeds at ss as the old bench (``replica_old``,
``replica_new``) in 71 s against 127 s.

The blocks bench's comparator points (``comparator_points``) still run their
old control blocks and were not changed. They could take the same change, but
its figures were not rerun here.

8. Logic
========

The logic's figures come from its cocotb bench on the behavioural plant
(``model/zardo/plant.py``), not from transistors. Runs are those of
``benches/logic.py`` in ``build/runs/logic/bench/PLANT`` with the plant sets
``tests/cases/logic_*.json``.

8.1 Outputs unknown with reset held from time zero
--------------------------------------------------

The first cocotb top gave rst_n the value 0 in its declaration. The
asynchronous resets then saw no falling edge, and every output of
zardo_digital was still unknown after 100 ns of reset (bringup case, tt set).
Both the cocotb top and the Icarus reset test now leave rst_n unknown until
the test drives it low, as at power-up. The reset test was checked against a
copy of the RTL with the reset of ``selcur`` removed: it counted 52 unknown
outputs and failed.

8.2 Step time-out one unit long
-------------------------------

The sequencer compared its cycle count with ``{timeout, 4'hF}``, so the reset
value of 16 fired after 272 ckcal cycles instead of 256. With the comparator
stuck, the step failed 2161 ns after its first comparison against 2048 ns.
The count is now compared with ``{timeout, 4'h0}`` and the stuck cases fail
after 2041 ns in each of the three steps (stuck_high, stuck_low).

8.3 Stuck comparator and code out of range looked alike
-------------------------------------------------------

Both end a search at a range end with the comparator unchanged, but a stuck
comparator must end in the step's time-out. A search that ends at a range end
is now followed by one comparison at that code with the trim pushed 31 steps
against the decision. A comparator that switches then is working, and the
step stops with a range failure. One that does not is taken as stalled, and
the step searches again until its time-out. The trim step has no such check,
because the offset lies well inside the trim range, so a trim search that
ends at full magnitude always searches again. With ZQ 20 mV past VREF at
either end of the swing range the swing step stops with a range failure,
with ZQ 150 mV past it the swing step times out (vref_range, tt set).

8.4 Tracking dead bands
-----------------------

The dead bands were chosen on the fast-corner set (trim LSB 1.5 mV, swing LSB
1.17%, termination LSB 1.57%) by sweeping VREF and the termination target
over one LSB in tenths, 1.5 us of settling and 3 us of watch each, with the
band written through the register port. With no band every code moved about
47 times in 3 us. With a swing band of one trim step the swing code dithered
at 7 of the 11 positions (a 3 mV band against a 5.4 mV step), and with two
steps it held at all of them. One termination step held at every position.
On the slow-corner set (trim LSB 3 mV) one step held both. The defaults are
one step for termination and two for swing. These sweeps were a probe outside
the bench. The bench's dither case runs the same sweep at the defaults and
finds no move at 0.9 LSB in 12 us nor at any tenth.

8.5 Slow-corner plant set out of range after a supply drop
----------------------------------------------------------

The first slow-corner set worked its replica at 1.3 times the nominal
current. At 100 C its swing code was 116, and the 5% supply drop (10% of
current in that set) needed about 134, past the top code, so the swing
settled 4.9% low at code 127. The set now works at 1.2 times nominal (code
102, 122 after the drop). This is a limit of the test plant, and the same
range question stands open for the transistor DAC (pending item
``swing_code_range``).

8.6 Tap limits of the presets
-----------------------------

The main DAC is 32 units and a preset may hold at most 48 units in all, but
the short preset's reset value has 40 main units. The register block refuses
any preset write above 48 units and does not cap the main field at 32, so
the short preset as specified can be held. Whether the main tap may exceed 32
units is open.

8.7 Codes held at the drift points
----------------------------------

The cocotb case ``drift`` brings the logic up at the corner's own
temperature and supply on the fitted plant, then, with PRBS traffic and
tracking running, moves the plant through the nine drift points and records
the term and swing codes that the loop holds at each. The plant glides in
straight lines, temperature at the ramp case's 10 C/us and supply at 5% in
2 us, so each move changes a code by a few LSBs and the loop follows it one
LSB a round. The nearest point by glide time comes first. A point counts as
settled when no code has moved for 16 tracking rounds, and the case fails
when a point does not settle within 128 rounds, a code touches an end of its
range, data_en falls or the PRBS monitor counts an error. The points reach
the case as ``points.json`` in its run folder. ``tx.tracked_codes`` runs it
and raises when it does not pass, and a loop case (ramp, supply_step, drift)
that does not pass now fails the blocks bench instead of printing a progress
line. The case takes about 5 CPU seconds. The held codes sit up to 1.7 LSB
from the switching point, because the dead band is wider than one LSB, and
so depend on the order in which the points are visited. The case refuses a
point whose code lies beyond the range and a comparator with 8 mV rms of
noise (``tests/test_drift.py``).

8.8 ck2g from a divider model in the failing-reference case
-----------------------------------------------------------

The failing-reference case (``vref_range``) counted edges of a ck2g that the
harness made itself and gated with rst_n alone, so no stopped divider could
reach it (review V8). ``tb/zardo_harness.svh`` now runs an 8 GHz bench clock
through two divide-by-2 stages that stand at 0 while rst_n is low and are set
by the first bench-clock edge after release, as ``zardo_div2`` does, with an
enable that a test can clear. The logic's ck2g pin is the divider's output.
Every figure of the logic bench stayed the same but the bring-up times, 125 ps
shorter because the first ck2g edge now comes on the first bench-clock edge
after release (logic, ``build/runs/cases/baseline`` against ``divider1``).
On a copy whose harness stops the dividers 150 ns after cal_fail rises, the
case failed on all three of its runs with ck2g and cmpck read at 0 MHz
against 2000 and 125 MHz; the design passed the same command
(``build/runs/cases/patch_divider_stop``, ``unpatched/vref_range``).

8.9 Dither with comparator noise
--------------------------------

The dither case now runs twice at ff: once on the plant as fitted, which must
see no code move, and once with 0.2 mV rms of comparator noise (seed 11),
which fails on any code that moves back against its own last move. 0.2 mV is
the noise that the tt plant set already carries; no run of the project
measures the comparator's noise, because ngspice's transient is silent. The
case failed on a copy at 1.0 mV (25 termination reversals in the watch) and
on a copy of ``zardo_cal`` that moves a code after two agreeing comparisons
instead of four (5 swing reversals), which the noiseless pass alone read as
no move at all (``build/runs/cases/patch_dither_noise``,
``patch_dither_two_agree``). The design passed the same command.

At ff the dead band clears one code LSB by only 0.50 mV (termination) and
0.75 mV (swing), against 2.15 and 4.35 mV at tt. A sweep of the noise there
found the swing code hunting by one LSB from 0.3 mV rms (2 reversals), and
both codes at 1.0 mV (``build/runs/cases/explore/noise_*``, logic). The band's
reset value at ff, or the trim LSB there, needs the comparator's own noise
figure, which stands on the open list.

8.10 ck2g in the failing-reference case is a harness check
----------------------------------------------------------

The ck2g that the failing-reference case counts after the swing step fails
is the output of the harness's divider model (8.8), which only rst_n and
the test's own enable drive. No slip in the RTL can stop it, so the count
cannot fail for a fault of the logic (review of the repaired stage, W8). It
is now named a harness check: its figure is ``harness_ck2g_mhz``, and a miss
fails the case with its own message ahead of the logic's checks. It shows
that the bench clock and the dividers ran through the 1 us watch, so that the
cmpck count means something. The logic's own checks in the case are the
failing step, the status, the swing code back at 64, data_en low and cmpck,
which the logic makes from ck2g, at 125 MHz. On a copy that clears the
divider enable for each watch, the case failed on the harness message with
ck2g at 0 MHz and cmpck at 1 MHz in all three runs, and the design passed
(logic, ``build/runs/cases/patch_harness_stop`` and ``harness_ck2g``). The
transistor side of R2, the clock chain with the swing code forced to 0 and
to 127, stays with the review's decks in the lane bench (``r2_*``).

9. Link model
=============

The link model (``model/zardo/link.py``) takes its driver from one block run
at the corner (``benches/decks/link_driver.sp`` through
``benches/link_runs.py``): the unit current from the far-end dc step with the
main tap at 32 units, the small-signal resistance and capacitance of each pad
from an ac run of the biased stage, and the 20-80% edge of the main pair's
current from one rise and one fall. The driver figures below are schematic
figures. Eyes, bounds and presets are model figures.

9.1 Driver operating points settled on a balanced latch
-------------------------------------------------------

The first ``link_driver`` run put both main pre-driver outputs at 0.472 V and
the two far-end levels within 2.5 mV of each other, against about 380 mV
(schematic, tt). The clock was static in the operating point, so the latch
that the mux selects was in hold, and its regeneration pair settled on its
balanced state. The deck now holds both clock inputs at mid swing in the
operating points of its dc and ac runs (the dc value of the clock sources), so
both latches pass the bit and the mux output is whole. The transient starts
from its own operating point and resolves at the first clock edge, well
before the measured rise.

9.2 Short-channel eye short of 200 mV with 32 main units
--------------------------------------------------------

Training at tt sets the short preset to main 32, post 4, pre 0, which opens
168.0 mV by 0.65 UI at tt, 152.8 mV at ss and 172.4 mV at ff, against 200 mV
(model, ``make training`` and ``benches/link_runs.py`` at each corner with
its own calibrated codes). The search is a steepest ascent over the 26
neighbours of a preset. An exhaustive run over all 2,120 legal presets, on
an earlier tt driver, found the same preset as the search. The R5 bound
(alternating pattern, all 48 units) is 239.6 mV at tt, 234.2 mV at ss and
245.5 mV at ff, so the bound holds but no legal preset comes near it. The
units that a preset adds sit on the post and pre taps, which subtract on
runs of equal bits, so the isolated bit after a run closes the 0.65 UI window
first.

Three attempts were made on the model with the same drivers:

1. The corner's own training. At ss main 32, post 5 opens 163.3 mV and at
   ff main 32, post 5, pre 1 opens 177.2 mV.
2. A smaller TX node. With 150 fF instead of the measured 214 fF (tt) and
   236 fF (ss) the trained eye is 180.0 mV at tt and 174.2 mV at ss. The TX
   node is not what limits the eye.
3. The main tap above 32 units, within 48 in all, which the present preset
   rules forbid (the main DAC itself has 63 codes). The search then takes
   main 41 to 43 and post 5 to 7 and opens 224.8 mV at tt, 212.1 mV at ss
   and 233.3 mV at ff.

The row can be met by letting the short preset's main tap reach about 43
units (48 in all). On an earlier ss driver, whose swing search ended at code
127 with 239 uA a unit, the same search reached 191.7 mV, and 201.6 mV only
with a TX node of 180 fF, so the margin at ss rests on the swing range of
design notes 5.8.

The plan's own fix for the short channel (design review R5) adds tap units
on top of the 32 main units, up to 48 in all, and the main DAC's 6-bit code
reaches past 32 units. Training now lets the main tap run to 48 units within
the 48 in all. At tt, on the codes that the logic finds on the fitted plant,
it sets the short preset to main 43, post 5, pre 0 (224.8 mV by 0.65 UI) and
the long preset to main 34, post 14, pre 0 (88.8 mV by 0.45 UI, model,
``make training``). Both are the reset values of the logic's LONG and SHORT
registers.

9.3 TX node above 180 fF, mostly on the conducting side (open)
--------------------------------------------------------------

The pad capacitance of the biased stage, Im(Y)/w at 8 GHz with both pads
driven differentially, is 214 fF at tt, 236 fF at ss and 196 fF at ff,
against 180 fF at ss (schematic, ``link_driver``). The side whose pair
conducts shows 242 to 274 fF and the other side 153 to 206 fF, because the
conducting pair reflects its common source, loaded by the code switches, onto
the pad (design notes 5.7). The model takes the mean of the two sides. The
small-signal resistance differs the same way, 48.1 against 49.9 ohm at tt
and 44.0 against 49.8 ohm at ss.

9.4 Pulse responses alias at sharp corners
------------------------------------------

The pulse response is the continuous spectrum of one UI of current through
the edge filter and the transimpedance, sampled at UI/40. A response with a
kink (no edge and a single pole of 5 ps) aliases to about 3% of its height
next to the kink, which first failed the bathtub and training tests, whose
drivers had 0.5 and 1 ps poles. Those tests now use poles of 3 to 5 ps and
read away from the kinks. Every measured driver has an edge of at least 4 ps,
whose Gaussian filter leaves nothing to alias on that grid.

9.5 Model eye 15% above the lane at ss with one unit current
------------------------------------------------------------

With one unit current for every tap, the model's long eye at ss was 79.7 mV
against 69.6 mV from the lane's waveform on the same cells (+14.6%; lane
``build/runs/model/lane_ss``, eye re-measured on a grid of UI/40). With the
long preset on, runs of equal bits reached the level of 15.1 units instead of
16 (schematic, ``link_driver`` on the lane's cells), so the post and pre
units carried 5.7% more than the main units there. The deck now also takes
those runs, and the model scales the post and pre units to match them, which
brings the model to 77.3 mV (+11.0%). At tt the model gives 79.3 mV against
77.1 mV from the lane on the same cells (+2.9%, 1.7 mV rms between the two
waveforms). The rest of the ss gap is a slow wander of about 5 mV with the
data runs and isolated bits 5 to 7 mV lower in the lane, which the linear
model does not hold. An isolated bit of the deck's own tap current carries
99.7% of a UI of step current at ss, so the pre-driver is not the cause.

9.6 TX node against the pad's own capacitance
---------------------------------------------

The plan's 180 fF at ss cannot be met behind the specified pad. The pad is
150 fF with the capacitors' 20% spread, 180 fF at ss (cscale 1.2), and its
10 fF of wire adds 12 fF there, so the node holds 192 fF at ss before any
device, 160 fF at tt and 128 fF at ff. The stage adds the rest. The table
splits the node as the blocks bench reads it (``model_c_tx_ff``, Im(Y)/w at
8 GHz of the biased stage, schematic, run folders ``build/runs/wire2/blocks_*``).

.. list-table:: TX node, pad and stage (schematic)
   :header-rows: 1

   * - Corner
     - TX node
     - Pad and its wire
     - Stage
   * - tt_0v700_25c
     - 209.6 fF
     - 160 fF
     - 49.6 fF
   * - ss_0v665_100c
     - 235.6 fF
     - 192 fF
     - 43.6 fF
   * - ff_0v735_0c
     - 186.4 fF
     - 128 fF
     - 58.4 fF

At ss the stage would need a negative capacitance. Even at tt, 180 fF would
leave the stage 20 fF for the drains of 1012 pair fins a side, the
termination's pmos fins and the common source that the conducting pair
reflects (9.3), which together give more than twice that. The limit comes
from the plan's short-channel bound (about 44 units, a node of at most
180 fF and a 12 ps edge at ss). The short-channel eye row is met with the
measured node (213.6 mV at ss on this run), because training lets the main
tap reach 43 units (9.2). With 32 main units, 9.2's second attempt showed
that a 150 fF node raises the trained eye only to 180.0 mV at tt and
174.2 mV at ss. The item stays open, since the pad alone exceeds the figure
at its slow corner.

9.7 Driver fitted at each preset and for each edge direction
------------------------------------------------------------

The model took one driver from a run at main 32 with the taps at zero, where
the main pair is saturated, and gave both sides one TX node. The review (V2)
found it 23 mV above the transistors on the short route at ss.
``benches/decks/link_driver.sp`` now runs at each preset's own codes, with
post and pre through their own muxes and pre-drivers, into that preset's
channel, and the model fits there the unit current and the post and pre unit
ratio from the far-end DC steps, and one TX node for a falling pad and one
for a rising pad, each so that the model's own pad has the stage's 20-80%
time in that direction. The differential far end is the mean of the two
sides' responses, which reduces to the old model with equal capacitances
(``tests/test_link.py``). The small-signal forms (each side's admittance at
the lowest pad level) were off by up to 18% at tt and ff, because a switching
pad reaches that level only at the end of its edge. The kept form read within
7.7% of the transistors on the six runs of the old stage (long route 2.0, 7.4
and 7.7% at tt, ss and ff, short route 3.7, 4.8 and 1.2%,
``build/runs/short/lane_*`` and ``short_*``). The fitted TX nodes are
effective values: the falling one at ff on the long route (108.6 fF) lies
below the pad and its wire, because the pairs entering triode near the end of
the fall steepen it. The post tap's pre-driver edge is 0.7 to 1.2 ps slower
than the main tap's, which the model does not hold. On the repaired stage
with its faster pre-drivers the falling TX node of the short preset at ff
fits at 58.6 fF, less than half the pad and its wire
(``build/runs/me/b8_ff``): the fit carries the pairs' turn-on as an
effective capacitance, and its physical reading is lost there. With the
mirror fault (12.5) the pad's edge at ff is faster than a 10 fF node allows
and the fit stops the bench.

9.8 Pad edges as fast as the tap current
----------------------------------------

With the mirror fault of 12.5 at ff the short preset's falling pad took
4.79 ps, no slower than the 5.07 ps tap current allows with any positive TX
node, and the fit of 9.7 stopped the blocks bench, so that signoff read no
value there and counted the fault as not caught (CI run of 0c0396b). On the
design itself the same fit gave 58.6 fF at ff. The gate-drain charge of the
1500 rvt fins of the main pair pulls the pad along with the pre-driver's
edge, which the tap's channel current does not hold. A pad that moves as fast
as the driver's own edge allows now stands at the fit's floor of 10 fF, and
the bench says so on a progress line (``link.edge_capacitance``). The
agreement rows judge the model that results. With the fault at ff the model's
short eye then reads 196.7 mV (``build/runs/me/fault3_ff``).

9.9 Jitter and noise budget, and the eye at 1e-12
-------------------------------------------------

The model's error-rate estimate took 0.3 ps rms of random jitter and 1 mV rms
of noise and nothing else, and printed log10 rates near -924 on the long
route at ss (review V5). It now takes a stated budget (``link.stated_budget``),
and the lane bench prints the eye at 1e-12 by height and width on both routes
at every corner. The random terms add in power and reach the slicer through
each sample's slope; the deterministic ones move the model's edges.

.. list-table:: Budget terms
   :header-rows: 1
   :widths: 24 22 54

   * - Term
     - Value
     - Source
   * - Random jitter, clock source
     - 0.3 ps rms
     - assumed, an LC PLL outside the slice
   * - Random jitter, on-chip path
     - 0.1 ps rms
     - assumed; a ``.noise`` design run of the clock buffer at ss gives
       16 fs rms at ck8's 39.4 V/ns crossing
   * - Duty-cycle error
     - 1.25 ps on alternate bits
     - the specification's 50 +/- 1% on the 125 ps bench clock; the lane's
       ck8 half periods read 61.3 and 63.7 ps at ss
   * - Taps' skew
     - tap_skew_ps of the lane
     - measured in the same lane run
   * - Transmitter and termination noise
     - noise_far_mv of the route
     - ``.noise`` of link_driver.sp with its channel and terminations,
       1 MHz to 16 GHz (schematic)
   * - Receiver noise
     - 1 mV rms
     - assumed, the receiver outside the slice

Supply-induced jitter is not in the budget. The duty error is applied as a
pulse width on alternate bits, both assignments and both skew signs are
computed and the worst is taken, and an odd bit count is taken twice so that
every pattern meets both clock halves. A first width search centred its phase
frame on the lowest rate, which the short route's lopsided bathtub put in the
open eye, and a clean line then read 1.005 UI because its crossing was
narrower than the grid; the frame now walks out from the lowest rate over
three UIs and the grid is UI/160 (``build/runs/jitter``).

The far-end noise at ss is 0.71 mV rms, far above the terminations' own
thermal noise (about 0.13 mV). Its density is flat near 50 nV/rtHz up to
about 100 MHz, so a low-pass node behind every tap's current is the likely
source (vbndrv, for instance); ngspice gives no per-device contributions for
the OSDI devices, and it was not isolated. On the lane of commit 0b1aaaf at
ss (``build/runs/jitter/lane_ss``) the long route reads 111.4 mV and
0.777 UI at 1e-12 and the short route 395.2 mV and 0.889 UI (model). With
1 ps rms and 5 mV rms in place of the budget's random terms the long route
reads 64.8 mV and 0.518 UI, so the width row has little margin against a
noisier clock.

10. Blocks and lane benches
===========================

10.1 Replica sweeps as DC sweeps did not converge
-------------------------------------------------

The plant fit needs ZQ against code at nine temperatures and supplies. A DC
sweep of one control voltage, decoded into the code lines by behavioural
sources, was tried so that each code would start from the last. The first
code step already failed dynamic and true gmin stepping, source stepping and
the transient operating point, because the replica's two amplifier loops and
the start-up device leave plain Newton no way from one code to the next
(``benches/tx.py``, tt, run folder ``build/runs/me/sweepsdc_tt_0v700_25c``).
Each code is an operating point of its own again. The bench runs the codes
that the fit and the comparison with the transistor replica need: every
eighth code at the centre point and the corner's own, every fourth code
within 16 codes of the centre's crossing at the nine drift points, and every
code within 8 codes of the corner's own crossing.

10.2 Eye window rounded to the time grid
----------------------------------------

On the UI/64 grid the 0.45 UI window held 0.4375 UI, so the eye read about
2.4% high, and the first UI's window was cut at the start of the compared
bits. The eye now refuses a grid on which its window is not whole and wants a
UI of waveform beyond both ends. The lane resamples on UI/80 and the model
on UI/40, on which both the 0.45 and 0.65 UI windows are whole. Unit tests
hold a raised-cosine eye of known height, 2 A cos(0.225 pi), and a dip
before the start that halves the eye.

10.3 Short-preset limit in the driver runs
------------------------------------------

The first blocks run stopped with "preset short exceeds 32/15/7 units": the
driver runs refused a main tap above 32 units, which the short preset needs
(9.2). The check now holds post and pre to their DACs and the three taps to
48 units in all.

10.4 Output resistance with the short preset
--------------------------------------------

With the trained short preset (main 43, post 5) the side whose main pair
conducts reads 42.1 ohm at ss and 100 C, against 46 to 54 ohm, while the
taps at zero and the long preset read 46.6 to 49.9 ohm there (blocks bench,
``signoff sim ... blocks --corner ss_0v665_100c``, schematic). The
termination is calibrated to 50 ohm on its own, and the 43 units of the
conducting pair sit at a pad of about 0.37 V, where the tap branches present
only 0.19 kohm. The attempts on the branches so far:

1. Saturated unit tails, 40 fins at 6.25 uA a fin (5.9). The branches rose
   from 0.12 to 0.2 to 0.4 kohm, and rout with the taps at zero and the long
   preset came inside 46 to 54 ohm at every corner and temperature end.
2. A 900-fin main pair (5.10): 0.86 kohm with the taps at zero only, at 50%
   more load on the main pre-driver. Not kept.
3. Two stacked tail devices (5.6): 7.9 against 6.9 kohm a unit. Not kept.

The short-channel eye needs the main tap above 32 units (9.2), so a smaller
short preset trades one locked row for the other: main 40, post 4 read 43.5
ohm and a 199.6 mV short eye at ss. A termination leg in the replica that
carries a copy of the conducting branch was named as the next attempt, but
the comparator sees that leg's DC current, not its conductance, so the copy
was not built (5.16). The fourth attempt is a termination whose resistance
rises with its drop (5.16). rout reads 47.3 to 52.6 ohm over every preset,
side, data state, corner and temperature end, and the row is met. The
branches themselves still read 0.175 to 0.37 kohm.

10.5 Plant fitted at 50 C missed the slow corner's code by 2 LSBs
-----------------------------------------------------------------

With the line fitted at 50 C and the nominal supply, the slow corner's
bring-up at 100 C took its swing code from the drift scale alone, 26 codes
away from the fitted window, and the logic ended on swing code 98 against
the transistor replica's own 96 (fit residual 3.8 LSBs, blocks bench,
``signoff sim ... blocks --corner ss_0v665_100c``, model against schematic).
The line is now fitted at the corner's own temperature and supply, with a
size term beside the drift coefficients, and the sweeps are taken around
that point's crossing. The codes then agree within one LSB at every corner
and temperature end. The first version of those sweeps left the typical
corner's own point (25 C, not a drift point) with too few codes in the
window, and the bench stopped; the corner's point now carries the drift
points' codes as well.

10.6 Preset reset values held in two places
-------------------------------------------

The trained presets were first written into the register block's defaults
only. The logic's top passes its own copies of the same parameters down, so
the registers kept the old values and the presets case of the logic bench
failed (``benches/logic.py``, logic). The trained values now stand at the
top, which sets them.

10.7 Crossed corners
--------------------

The blocks bench (``benches/tx.py blocks --at``, schematic and model) was run
once, outside CI, at four crossings that the specification's ranges allow,
with run folders under ``build/runs/crossed``:

- ss devices at 0 C (``ss_cold``). The swing code is 122, 5 LSBs from the
  top. After a 5% supply drop, to 0.632 V, the loop reaches the top code and the swing
  settles 7.3% low, so the model's recovery reads 3.99 us against 2 us. The
  short preset's rout reads 44.2 ohm (10.4).
- ff devices at 100 C and 0.665 V (``ff_hot_low``). The main pre-driver's
  off side carries 1.36% of its current against 1%, and the short preset's
  rout reads 44.2 ohm.
- ss devices with fast passives, rscale and cscale 0.8
  (``ss_fast_passives``). ck2g does not start in the clock-chain run: the
  8 GHz buffer's outputs swing from 0.13 to 0.66 V, so the first divider
  sees a clock far below its input range and stands still.
- ff devices with slow passives, rscale and cscale 1.2
  (``ff_slow_passives``). Every row holds. The divider tails dip to 149 mV,
  the short preset's rout reads 46.1 ohm.

The comparator and lane benches were not run at the crossings. The clock
chain with fast passives and the off side with ff devices hot at low supply
are mended in 10.8 and 10.9, and the cold ss supply step is open.

10.8 Clock chain with fast passives at ss
-----------------------------------------

With ss devices and rscale and cscale 0.8 (``ss_fast_passives``, 10.7), ck2g
did not start. The 0.13 V low of ck8 quoted in 10.7 is the start from zero.
Once rst_n has risen, ck8 swings from 0.41 to 0.66 V (0.25 V against 0.31 V
at ss), and the first divider does run, but its outputs swing only from 0.44
to 0.63 V. With that clock the second divider settles to balanced outputs
(ck2p 0.53 to 0.55 V, as in 3.3), and the 4 GHz converter's cross-coupled
pair never flips (o1 and o2 from 0.40 to 0.58 V).

Every load in the chain falls to two thirds of its value at ss (0.8 against
1.2), but the tails carry only 17% more. The reference follows rscale (Nref
9.72 uA at ss, 14.05 uA with fast passives), and the higher vbncore that
goes with it (0.514 V against 0.476 V) leaves Npcore a drain voltage of
0.15 V, so the core diode's copy ratio falls from 6.82 to 5.72 of its 8 and
the core current rises from 76.1 to 88.8 uA only (``bias_point``, code 64,
``build/runs/clock/bias_base``).
The chain's swings thus fall to about 0.78 of those at ss. A core mirror of
6 and 48 fins kept a ratio of 6.21 against 7.37 at ss, because the diode's
Vgs rises with its current and 0.665 V leaves no more headroom. It was
taken back.

The chain was therefore made to run on the smaller swing. The table lists
the attempts. Each is a clock-chain run at swing code 0 with the cells
changed as named, at the crossing and, where given, at ss (run folders
``build/runs/clock/e_*``). The divider tail is the lowest of both dividers once
they run.

.. list-table:: Attempts on the clock chain with fast passives (schematic)
   :header-rows: 1

   * - Change
     - ck2g duty, fast passives
     - Lowest divider tail at ss
   * - None
     - stopped (second divider and 4 GHz converter)
     - 152.8 mV
   * - 8 GHz buffer loads 480 mV/itail
     - stopped (second divider)
     - -
   * - Divider loads 850 mV/itail
     - stopped (4 GHz converter)
     - 134.1 mV
   * - Divider loads 850 mV/itail, converter loads 3.0 kohm
     - 51.03%
     - -
   * - Second divider's loads 850 mV/itail, converter loads 3.0 kohm
     - stopped (4 GHz converter)
     - 136.8 mV
   * - Divider loads 760 mV/itail, converter loads 3.0 kohm
     - stopped (second divider)
     - 143.4 mV
   * - As above, second divider's hold pairs 72 fins a milliampere
     - 50.96%
     - -
   * - Hold pairs 72 fins a milliampere, no other change
     - stopped (4 GHz converter)
     - -
   * - Hold pairs 64 fins a milliampere, converter loads 3.0 kohm
     - 50.70%
     - -
   * - Hold pairs 72 fins a milliampere, converter loads 3.0 kohm
     - 50.76%
     - 151.6 mV

Larger divider loads restore the swing, but at ss, where the loads are 1.2
times nominal, the larger swing lowers the common mode that the next stage's
tails sit under, and the tails fell to 134 mV. The hold pair instead raises
the loop gain at the same swing. At 72 fins a milliampere it runs at 3.5
uA/fin with a gm/ID of 17 /V (tt table), for a gm R of 2.8 against 2.4, and
the first divider's outputs then swing from 0.40 to 0.66 V with fast
passives. The converter's input stage has a resistor tail, so its swing does
not depend on rscale, but its gain does. Its loads are now 3.0 kohm, and o1
and o2 swing from 0.27 to 0.69 V at tt. The data pairs, clock pairs, tails
and the 8 GHz buffers are unchanged, so the muxes and latches see the same
clock.

The table gives the chain after the change (``clock_chain``, both swing
codes, which agree to 0.001%). Run folders are ``build/runs/clock/v1_*`` and
``v2_ssfp``.

.. list-table:: ck2g after the change (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
     - ss, rscale and cscale 0.8
     - ff, rscale and cscale 1.2
   * - Duty, before
     - 51.19%
     - 51.62%
     - 50.84%
     - stopped
     - -
   * - Duty, after
     - 50.97%
     - 51.25%
     - 50.67%
     - 50.77%
     - 50.94%
   * - Frequency
     - 2.000 GHz
     - 2.000 GHz
     - 2.000 GHz
     - 2.000 GHz
     - 2.000 GHz
   * - Lowest divider tail, before
     - 156.4 mV
     - 152.8 mV
     - 163.1 mV
     - -
     - 149 mV
   * - Lowest divider tail, after
     - 155.6 mV
     - 151.6 mV
     - 162.3 mV
     - 175.1 mV
     - 149.4 mV

10.9 Pre-driver off side with ff devices at 100 C on 0.665 V
-------------------------------------------------------------

With ff devices at 100 C and 0.665 V (``ff_hot_low``, 10.7), the main
pre-driver's off side carried 1.36% of its current (38 uA of 2.83 mA). The
ff corner's loads are at rscale 0.8, so the mux's 550 ohm are 440 ohm there,
and it swung from 0.217 to 0.631 V, 34 mV under vdd. At ss the mux reached
0.210 V and the off side carried 0.66%, so the hot ff pair needs a lower off
gate than the ss pair for the same share.

The table lists the attempts, all in the mux deck at the crossing (run
folders ``build/runs/clock/mx_*``).

.. list-table:: Attempts on the off share, ff devices at 100 C on 0.665 V (schematic)
   :header-rows: 1

   * - Change
     - Mux low, high
     - Off share
   * - None
     - 0.217 V, 0.631 V
     - 1.37%
   * - Cross-coupled pmos of 64 fins
     - -
     - 1.24%
   * - Mux loads 600 ohm
     - -
     - 1.07%
   * - Mux loads 600 ohm, cross-coupled pmos of 64 fins
     - -
     - 0.95%
   * - Mux loads 650 ohm
     - 0.196 V, 0.622 V
     - 0.86%

The mux loads are now 650 ohm. The cross-coupled pmos keeps its 48 fins.
The mux reaches 0.188 V at ss and 0.181 V at ff, and its tail at ss
averages 0.106 V against 0.113 V before (lowest 0.090 V against 0.099 V).
The table gives the mux deck's figures after the change (run folders
``build/runs/clock/m2_*``, ``mx_X3*`` and ``v2_ffhl``).

.. list-table:: Main pre-driver and taps in the mux deck after the change (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
     - ff at 100 C, 0.665 V
     - ff, rscale and cscale 1.2
   * - Off share, before
     - 0.21%
     - 0.66%
     - 0.39%
     - 1.37%
     - -
   * - Off share, after
     - 0.10%
     - 0.39%
     - 0.19%
     - 0.86%
     - 0.08%
   * - Main edge, 20-80% differential
     - 8.3 ps
     - 10.7 ps
     - 7.2 ps
     - 8.8 ps
     - 8.8 ps
   * - Tap skew
     - 0.32 ps
     - 0.24 ps
     - 0.65 ps
     - 1.00 ps
     - 0.16 ps
   * - Main tap crossing after the mux clock
     - 11.8 ps
     - 14.0 ps
     - 10.4 ps
     - 11.3 ps
     - 13.4 ps

The larger loads delay every tap's crossing by 0.5 to 0.6 ps at ss, ff and
the crossing (13.4, 9.9 and 10.8 ps before), and move the main edge by less
than 0.1 ps.

10.10 Benches after 10.8 and 10.9
---------------------------------

The blocks bench was run at the three corners and the lane at ss on the
changes of 10.8 and 10.9 (``signoff sim signoff/zardo.toml``, run folders
``build/runs/clock/final_*``). The rows that miss are the ones that missed
before (rout, review_s2_branches, and review_r6_swing_lsb at ff and 100 C).
The driver runs contain the real pre-drivers, and their rows (rout, swing,
de-emphasis) agree with the README's figures to its printed digits, except
the swing at ss (397.2 against 397.1 mVppd). The table lists the rows that
the changes touch.

.. list-table:: Rows after the change (schematic)
   :header-rows: 1

   * - Row
     - Limit
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - review_r2_duty_swing0 and swing127
     - 47 to 53%
     - 50.97%
     - 51.25%
     - 50.67%
   * - review_l4_mux_off
     - at most 1%
     - 0.10%
     - 0.39%
     - 0.19%
   * - review_r7_skew (lane)
     - at most 2 ps
     - not run
     - 0.86 ps
     - not run
   * - review_r7_main_edge (lane)
     - at most 12 ps at ss
     - not run
     - 11.37 ps
     - not run
   * - Tree-to-latch setup, hold (lane)
     - at least 15 ps
     - not run
     - 74.8, 45.0 ps
     - not run
   * - Latch-to-mux setup, hold (lane)
     - at least 15 ps
     - not run
     - 25.0, 34.2 ps
     - not run
   * - Flip-flop-to-tree setup, hold (lane)
     - at least 15 ps
     - not run
     - 202.2, 293.5 ps
     - not run
   * - Far-end eye, long channel (lane)
     - at least 40 mV at ss
     - not run
     - 80.9 mV
     - not run
   * - Energy (lane)
     - at most 2 pJ/bit at tt
     - not run
     - 1.14 pJ/bit
     - not run

Before the change the lane at ss read 0.87 ps of skew, an 11.3 ps main edge,
66 and 53 ps of tree-to-latch setup and hold, and 80.2 mV of eye. The
tree-to-latch margins moved by 8 to 9 ps, setup up and hold down, and the
smaller is 45 ps. The lane was not run at tt or ff, so the energy at tt was
not measured on the change. At ss the dividers draw 1.17 mA against 1.15 mA
and the converters 0.30 mA against 0.32 mA, and the main tap draws 3.56 mA
at tt in the mux deck against 3.63 mA before, so the energy at tt is not
expected to rise. The comparator and logic benches were not run, and the
blocks bench was not run at the crossings, whose figures above come from the
clock-chain and mux decks alone.

10.11 Driver decks retried with plain Newton
--------------------------------------------

With the new reference the ss run at 0 C found swing code 98, and the
long preset's driver deck stopped on one operating point: source stepping
failed and the transient operating point gave "timestep too small". The
old bias fails on the same deck at code 98 too, and the new one converges
at codes 97 and 99, so it is the random failure of the OSDI models met in
the bias deck. The same deck with plain Newton and gmin stepping converges
in 7.5 s. The driver, de-emphasis, replica-ratio, mismatch and range decks
are now run once more, whole, with plain Newton and ten gmin steps when a
first run fails (``driver_runs.run_deck``, log ``NAME_retry.log``). Only the
two runs at ss and 0 C needed it, both on the long preset's deck
(``new_ss_cold2`` and ``new_ss/spec/blocks/ss_0v665_100c_temp_0``).

Not run with the change: the lane at ff, the comparator bench (its fixture
has no zardo_bias), the logic bench (the logic is unchanged), the other
three crossed points of 10.7 and the wire-load study.


10.12 Mismatch seeds retried alone
----------------------------------

One seed's failed operating point (seen at tt with the ZQ mirror output at
240 fins, seed 41, swing code 47, where codes 46 and 48 converge) had voided
the whole replica mismatch run. When the whole mismatch deck fails twice
(source stepping, then plain Newton with gmin stepping), each seed is now run
in a deck of its own after the deck without offsets
(``driver_runs.seeds_alone``, logs ``replica_mismatch_seedN.log``), and a seed
that still fails stops the row. Unit tests cover the whole deck, the seeds
alone in both orders and a seed that fails alone. On the current design the
recorded case no longer fails: with the mirror output at 240 fins and swing
code 47 at tt the whole deck converges and reads 1.73% (one-off run of
``driver_runs.mismatch_rows``, schematic). The row is unchanged on the
design as it stands, 1.60% at tt with codes 27 and 64, from both the old and
the new code.

10.13 Short route on transistors
--------------------------------

The short route was judged on the model alone. The bench ``short`` runs the
whole lane deck into the short ladder with the short preset at the
calibrated codes, compares 254 PRBS7 bits and sets the model's eye on the
same bits beside it. A PRBS7 period is an odd count of UIs, so one period
later every bit comes on the other half-rate clock phase, and at ss the bench
clock's 49% duty made a 127-bit eye move from 190.2 to 193.2 mV with its
start. Over 254 bits every pattern is seen on both phases. On the old stage
the short route read 225.3, 190.3 and 225.5 mV by 0.65 UI at tt, ss and ff
with no error (``build/runs/short/short_*``), and on the repaired stage
with the old pre-drivers 195.5 mV at ss (``build/runs/me/s5_ss``). The
bench is a job of its own beside the lane, so that the lane's wall time does
not grow, and repeats the calibration (about 3.5 CPU minutes a corner).

10.14 Bits compared before the far end settled
----------------------------------------------

The review (V9) found the lane's first compared bits 8.3 mV rms from the
same bits later. Each UI was compared with the same bit two PRBS7 periods
later, in design runs of 381 bits from 2.5 ns after the first ck2g edge
(``tx.py short --bits 381 --settle-ns 2.5``, ``build/runs/short/settle_*``).
The rms over 16 UI fell under 1 mV from 3.4 to 4.1 ns on the short route and
from 6.8 to 7.2 ns on the long one. The short route now compares from 4.5 ns
and the lane from 6.5 ns, where the long eye no longer moves (88.52 mV from
3.5 ns and 91.69 mV from 6.5 ns at tt), which adds 3 ns to each lane. These
are design runs of an earlier stage, and CI compares too few bits to repeat
them (10.25).

10.15 Tracking steps across the worst carry
-------------------------------------------

The lane stepped the termination code by one LSB from its calibrated value
(27 to 28 at tt), but over the 0 to 100 C ramp the tt code runs from 25 to 33
and crosses 31 to 32, where every bit switches (review V6). The lane now takes
the code range that the fitted plant holds from 0 to 100 C at the corner's
supply, steps the termination and the swing code across the adjacent pair in
it that switches the most bits, and runs at the code before the step. It
prints the ranges and the codes stepped from and to. On the old stage the
termination stepped 31 to 32 at tt, 56 to 55 at ss and 7 to 8 at ff, and the
swing 64 to 63, 104 to 103 and 27 to 28 (``build/runs/short/lane_*``).

10.16 Calibration time and the fault reruns
-------------------------------------------

The CI run of 0c0396b took 48.6 minutes and 202.6 CPU minutes. Every blocks,
review, lane and short job starts with the calibration on the model, which
took 3.5 to 4.5 minutes, 2 to 3.3 of them in the comparator's runs at the
nine drift points (``build/signoff/zardo/spec/*`` of that run, on a machine
loaded with one more flow run). signoff reruns a fault's bench one corner at
a time, so the mirror fault's three blocks runs of 8.5 minutes took most of
the 13.4 minutes of faults. The plant's comparator holds an offset linear in
temperature and one trim LSB, with no supply term, so the supply points fed
only the LSB's mean: the comparator now runs at 0, 50 and 100 C at the
nominal supply, which took the calibration to about 1 minute with the same
codes (57 and 103 at ss, 29 and 58 at tt, ``build/runs/me/b9_*``). The
drift case and the drift points moved from the blocks bench to the review
bench, so that the mirror fault reruns only the calibration, the output stage
and the model.

10.17 Crossed corners, blocks and lane
--------------------------------------

``make crossings`` runs the blocks and lane benches at the four crossings of
10.7 (``benches/crossings.py``, CROSS_JOBS at once) and writes
``doc/crossings.rst`` from their folders, failures included with their exit
code and last log lines. A first page, from commit 6939a2c before the
termination of 5.19 and the fixed leg of 3.13, had rout missed at three
crossings (55.8 to 57.8 ohm, the over-compensation that 5.19 removed). The
page in the repository comes from commit 2fee7c4, the repaired stage: all
eight runs finished in 28.3 minutes and 65.5 CPU minutes, every lane row held
at every crossing with no error, and the only row missed is
review_s2_branches (0.28 to 0.99 kohm, as at the locked corners). rout reads
at most 53.36 ohm (ss devices with fast passives), the presets deliver their
units within 1.05%, and ss devices with fast passives hold the latch-to-mux
setup at 36.86 ps and the main edge at 10.67 ps. The smallest interface
margin is the tree-to-latch hold with ff devices and slow passives, 18.61 ps
against 15. The lane bench of that commit ran the long route only; the short
route joined it later (10.18) and has not been run at the crossings.

10.18 CI time: benches cut to the rows they hold
------------------------------------------------

The CI run of d17de94 (``.ci/run`` on a clean clone with ``shared/`` beside
it) took 32.2 minutes on 8 cores and 133.7 CPU minutes, against 48.6 and
202.6 for 0c0396b, with every figure of the repository's tables unchanged.
Four changes made it:

- The comparator bench ran its 32 mismatch seeds at every corner, though the
  specification judges the trimmed offset at ss alone. The trim steps of the
  sample with no mismatch are now a bench of their own (``trim``, about one
  minute a corner, rows comparator_trim_lsb and comparator_trim_range), and
  the seeds run only at ss (11.5 minutes).
- A blocks run at a row's temperature end fitted the whole drift plant, nine
  drift points and three comparator temperatures, for a bring-up at one
  point. It now fits the plant at that point alone with no drift
  (``fit.plant_at_point``), in 40 to 60 s instead of 103 to 148 s. The codes
  are the same at every temperature end but two swing codes, 97 to 96 at ss
  and 0 C and 56 to 57 at tt and 0 C, which stay within one LSB of the
  transistor replica's own decision.
- The short route ran as a bench of its own, with its own calibration and
  clock-only run. It now runs in the lane job beside the long route, a
  second ngspice run on the same calibration and the clock-only run's word
  grid, and its ck2g is checked against that grid within 2 ps. Its figures
  are those of the short bench (242.2, 211.3 and 249.7 mV at tt, ss and ff).
- The replica switch deck ran at a 2 ps maximum step over 73 ns. At 5 ps
  every settling time stays within 5 ps of the 2 ps run at all three corners
  in a third of the time; 10 ps stops near the start at tt and ff.

The spec check then took 20.2 minutes, with the flow ending last, and the
faults 10.3 minutes: signoff reruns a fault's bench one corner at a time, so
the mirror fault's three blocks runs of about 195 s ran one after another.
Two more changes shorten those paths, each with the same figures:

- Inside one bench run the calibration's replica and comparator runs (the
  coarse pass, the window split by drift point into three runs, each
  comparator temperature in a folder of its own), the link model's drivers,
  and the blocks bench's output stage, driver fit and loop cases run side by
  side, four threads at most, each with one single-threaded ngspice run. A
  blocks run at ff then took 117 s instead of 185 s, with every figure equal.
- The flow's placer and router run on four threads (13.7).

The CI run of b36069e took 27.6 minutes and 145.9 CPU minutes: the spec check
20.0 minutes and the faults 5.3, with all 170 values of the spec check equal
to those of d17de94. On a full machine the runs side by side shorten no path
of the spec check, where every core is busy, and the threads cost 12 CPU
minutes more; they pay in the faults, where signoff leaves cores idle. The
4.1 CPU minutes left under 150 do not hold the three release-only faults
(about 30 CPU minutes with their benches as they are).

10.19 The review's decks in the lane job, and lane stalls
---------------------------------------------------------

With every fault in CI the review bench's own calibration at each corner (about
two minutes of CPU) was more than CI could hold, so the review's decks and
the drift points now run in the lane job, after the short route in the
thread beside the long route, on the lane's calibration. A thread beside the
long route holds its printed lines until the bench prints them
(``tx.hold_lines``), so that no figure line is split. The review's rows read
``lane.*`` figures.

A 3 ps maximum step took the long lane at ss from about 12 to 8.5 minutes
with the eye within 0.34% (85.02 against 84.73 mV), the interface margins
within 0.1 ps and the main edge 0.18 ps slower (10.77 against 10.59 ps,
``build/runs/me/lane_ss_step3``, schematic), but the typical lane stalled at
3 ps with "timestep too small" (``build/runs/me/lane3_tt_0v700_25c``), so the
lane stays at 2 ps. A lane that stalls is run again at 1.9 and then 1.8 ps.
The wire-load study's lane at ff with wire 2 stalled at 2 ps on node ckinp at
10.35 ns, in the long and the short run alike, and also at 1.9 ps (3.85 ns)
and with Gear integration (9.85 ns) (``build/runs/me/retry19``, ``gear2``).
ckinp is the clock input behind the bench's 50 ohm with a few fF on it, a
time constant well under the step, which is the likely cause; a pad
capacitance on the clock input would remove it but changes the clock edge,
and is left open.

10.20 CI with every fault
-------------------------

The CI run of d4d85aa (``.ci/run`` on a clean clone with ``shared/`` beside
it and an empty HOME) ended SIGNOFF OPEN with the spec check at 61 of 62
items (review_s2_branches the one missed) and all five faults caught. It
took 29.1 minutes on 8 cores, within 30, but 161.0 CPU minutes against 150.
The spec check took 18.1 minutes, its critical path the lane at ff (started
2.1 minutes in, behind seven blocks runs and the lane at ss), and the faults
8.1 minutes, their critical path the flow fault on four threads. By bench
(``benches/run_times.py``): lane 75.5 CPU minutes (three corners, each about
25 minutes of CPU for 16 of wall, with the short route and the review's
decks beside the long route), flow 17.9 and its fault 16.1, blocks 14.8 and
its two faults 14.9, comparator 10.7, trim 5.4, logic 2.3. The serial
benches of d17de94 with two faults took 133.7 CPU minutes; the review's decks
now ride on the lane's calibration, but the three new faults add about
25 CPU minutes, and a loaded machine spends about 20% more CPU than an idle
one on the same run (the blocks run at ff took 152 s of CPU alone and 185 to
218 s in CI). A second CI run, of cc7b400 with the same benches and circuits
and all 176 figures equal, took 35.2 minutes and 195.6 CPU minutes, every
bench about 20% slower (the lane at ff 1936 against 1557 CPU seconds), so the
host's own load moves CI's time by as much as the last attempts cut. Both the
CPU limit and, on that run, the wall limit stay open (ci_time).

10.21 Lane steps and the link deck's operating points
-----------------------------------------------------

The run of cb715fe on a clean clone took 174.3 CPU minutes, 81.5 of them in
the three lanes. ngspice's own counts on the typical lane (``rusage``,
``build/runs/me/step3``, schematic) put 72% of the long run's 14902 time
points at the 2 ps maximum step, with 3.7 Newton iterations a point, and
device evaluation at 84% of the time. Looser tolerances (reltol 2e-3,
abstol 1e-9 A, vntol 10 uV, chgtol 1e-13) took the iterations only from 3.57
to 3.39 a point over the first 6 ns, so the step stays the lever. A 3 ps
step stalled near 2.36 ns at tt with every change tried (10 and 30 fF on the
clock inputs, itl4 40, Gear, xmu 0.4, reltol 2e-3), and 2.8 ps at 5.86 ns.
Each stall falls 3.3 ps after the end of a falling bench-clock edge and half
a word period apart, and ngspice names ckinp, but clock-input capacitance
did not move it, so it is not the RC of that node (10.19). 2.5 ps ran the
first 6 ns in 3057 points against 3621 at 2 ps.

The long and short runs now start at 2.5 ps and are run again at 2 and
1.9 ps after a stall, and the clock-only run, which only finds the word
grid, at 3 ps. The clock-chain and mux decks of the review moved from a 1
to a 2 ps maximum step. The lanes at the three corners (``signoff sim``,
``build/signoff/zardo.sim.lane`` and ``build/runs/step_*``, schematic) ran
with no stall and took 1281, 1202 and 1317 CPU seconds at tt, ss and ff
with two other benches on the machine. Their figures moved by at most 0.8 mV
on the short eye (241.4 against 242.2 mV at tt), 0.25 mV on the long eye
(88.42 against 88.67 mV at ff), 0.09 ps on the main edge (10.68 against
10.59 ps at ss, against 12) and 0.12 ps on the interface margins, and the
ck2g duty by 0.006 points.

The link model's driver deck (``benches/decks/link_driver.sp``, one run for
each preset in the lane and one in the blocks bench at every corner) took
46 s, 26 s of them in five operating points of about 3000 iterations each,
plain Newton failing into gmin stepping on the bias. Its transient now runs
first, from its own operating point, and the four static states after it go
straight to source stepping; a deck that fails that way is run again whole
in the old order. The run took 18 s at tt with its edge table and both
admittance sweeps within 5 nV and 5 nS of the old run and the same operating
points to 1 uV (``build/runs/me/step3/L05``, ``L05r``). Source stepping for
the transient's own operating point too gave 14 s but started the latches
in the other state, and the fitted TX node moved from 109.5 to 120.5 fF, so
the transient keeps ngspice's default start. The blocks bench at the three
corners printed all 48 figures equal to the CI run of cb715fe
(``build/runs/blk_*``), in 161, 135 and 167 CPU seconds against 234, 169
and 236 there.

10.22 Identical runs no longer read back
----------------------------------------

From commit 2ba50da ``spice.run`` keyed each run by the digest of its deck
as ngspice reads it (every included file by the digest of its text without
comment lines, the .spiceinit and ngspice's version). A run whose key had a
finished entry in ``build/cache/ngspice`` was read back from it: its log
and the files it wrote were copied into the run folder beside a
``NAME.restored`` marker, a run of the same key going on elsewhere was
waited for under a lock, and failed runs and runs writing more than 2 MB
were not kept. The lane and the blocks bench at a corner calibrate alike,
so about 150 CPU seconds a corner were read back rather than simulated. The
CI run of ff04820 holds 69 markers: the lane at each corner read back 12 to
17 replica, comparator and driver runs of the blocks bench, the blocks bench
at ss read its swing, rout and de-emphasis decks from its own run at 100 C,
and the trim bench read from the comparator bench (review of the repaired
stage, W1).

The read-back, its markers, its lock and its tests are removed. Benches
share no results, not even the run of an identical deck, and every figure
comes from a simulation made in its own bench's run. The key was also
incomplete: it followed only unquoted ``.include`` lines at the start of a
line, so a file reached by ``.inc`` or ``.lib``, by a quoted path or by an
indented include could change without changing the key. CI simulates every
run again, about 12 CPU minutes more than the 130.9 CPU minutes of the CI
run of ff04820. A deck that one bench process would simulate twice is run
once and its result passed along inside the process (10.24).

10.23 CI within its time
------------------------

The CI run of 7c50984 (``.ci/run`` on a clean clone with ``shared/`` beside
it and an empty HOME), with 10.21, 10.22 and the comparator decisions of
7.14, took 32.6 minutes and 152.8 CPU minutes, beside two single-thread flow
runs of 13.9 on the same machine: lane 67.2, flow 20.5 and its fault 19.9,
blocks 12.2 and its faults 16.5, comparator 6.9, trim 3.7 and logic 2.6
minutes. The spec check took 19.3 minutes, its lanes started 1.7 and 2.0
minutes in behind seven blocks runs and ran 16.6 to 17.5 minutes each.
Listing the lane and the flow first in ``signoff/zardo.toml`` did not change
the order in which signoff starts the runs.

Two more changes made the run of 7647c68: the lane's clock-only run now
runs beside the link model's two driver decks instead of after them, and the
flow places at 40% (13.9). That run (clean clone, ``shared/`` beside it,
empty HOME, nothing else on the machine) ended SIGNOFF OPEN with the spec
check at 61 of 62 items (review_s2_branches the one missed) and the faults
5 of 5, in 28.4 minutes on 8 cores and 142.3 CPU minutes. The spec check
took 17.0 minutes, the lane at ff last, and the faults 9.0, the flow fault
last. By bench: lane 67.3 CPU minutes, flow 15.6 and its fault 14.8, blocks
10.3 and its two faults 17.9, comparator 6.7, trim 2.0 and its fault 2.0,
logic 1.3 and its fault 1.4. Against the run of cb715fe (174.3 CPU minutes,
31.2 minutes) every blocks, trim and comparator figure is equal, the lane's
figures move as 10.21 gives (long eye 92.22, 84.89 and 88.42 mV, short eye
241.4, 210.7 and 250.1 mV), and the flow's slack is that of 13.9 (setup
45.4 and 284.9 ps, hold 49.5 and 21.2 ps at slow and fast). The time is met
on this run by 7.7 CPU minutes and 1.6 minutes of wall time, a smaller
margin than the 20% by which the host's load has moved runs of the same
work (10.20). A second run, of 98d037a (the documents of this note on the
same benches), with two flow runs of 13.9 on two threads beside it, ended
the same way, with the same spec and fault results, in 29.8 minutes and
148.5 CPU minutes: spec check 18.8 minutes with the lane at ff last (2.2 to
18.8 minutes), faults 8.7, lane 72.3 CPU minutes and flow 17.0.

10.24 Decks run twice in one bench
----------------------------------

With no read-back (10.22), a deck that one bench process simulates twice
costs its whole run twice. The blocks bench and the review's part of the
lane were run at tt (``make blocks`` and ``make review``,
``build/runs/blocks/tt_0v700_25c`` and ``build/runs/review/tt_0v700_25c``)
with a digest of every deck logged as ngspice reads it, each included file
by its content (a probe outside the repository, not kept). Of the 21 decks
of the blocks bench and the 54 of the review's part, the only one run more
than once with the same content was the comparator's operating point in the
calibration: each comparator point (0, 50 and 100 C at the nominal supply,
and the corner's own point when it is not one of them) ran it again in its
own folder, four times at tt at about 0.2 s each. It now runs once in
``comparator/``, and every point starts from its node voltages
(``comparator.point_start``). The blocks bench at tt then printed its 96
figure lines unchanged (``build/runs/blocks/tt_once``, schematic). The rest
of the lane was read in the code and not run: its two link-model driver
decks, the clock-only, long and short lane runs and the two far-end noise
decks each differ from every other deck of the bench in codes, preset,
channel or analysis. Across benches the calibration decks repeat (16 of the
review part's decks are the blocks bench's), as each bench simulates its
own.

10.25 Settling is not checked in CI
-----------------------------------

The settling figures of 10.14 (``settle_rms_mv_ui*``) compare each UI with
the same bit two PRBS7 periods later, so the lane bench prints them only
when more than 254 bits are compared, and CI compares 254 on the long route
and 127 on the short one (review of the repaired stage, W8). No such
comparison fits in the time that CI already simulates. On the long route
the repeat of any bit before or near the first compared one falls after the
termination and swing steps at 0.4 and 0.6 of the compared bits and the
replica's select change halfway, so it differs by a tracking LSB as well as
by settling. On the short route the nearest repeat is one period later, on
the other half-rate clock phase, where the bench clock's 49% and 51% duty
at ss and ff move the far end by themselves (10.13). Two periods on the
short route would add 254 UI, about 16 ns of lane and about 4 CPU minutes a
corner. The claim was dropped instead: the README's and the datasheet's row
of short-route bits and the short_bits row of ``signoff/zardo.toml`` no
longer say that the far end has settled, and the datasheet names the design
runs of 10.14 as the source of the 6.5 ns start. The figures remain for
design runs (``tx.py short --bits 381``).

10.26 A 1 ps reference for the lane's step
------------------------------------------

The lane runs at a 2.5 ps maximum step (10.21), compared so far with 2 ps
and not with the 1 ps that ASAP7 may need (review of the repaired stage,
W9). ``make step-check`` runs the lane bench at the three corners side by
side, each in its own process and folder under ``build/runs/step``, with the
clock-only, long and short runs at 1 ps and no coarser retry
(``tx.py lane --max-step 1e-12``), and prints the lane bench's figures for
each corner. A stall at 1 ps fails that corner. The block and review decks
in the bench keep their own steps. The target was not run on this commit.

10.27 Comparator points: a stalled decision run again alone
-----------------------------------------------------------

The calibration's comparator points (``comparator_points`` in
``benches/comparator.py``, called by ``calibration.calibration_runs``) ran
each flip-point search, 4 decisions at code 0 and 7 at +31, as one control
block. When a decision stalled with "Timestep too small" on ck (7.14),
ngspice aborted that transient, the block went on through the remaining
decisions of the search, and the whole search was then run again at the
next maximum step. A counting copy of the old bench (``rusage totiter``
added, kept outside the repository) showed where the time went. At tt the 8
searches took 44 useful transients (25 988 Newton iterations) and 4 stalled
attempts of 7 transients each (21 706 iterations).

Each decision of the comparator points is now the retried transient of the
mismatch bench (7.14). Only the stalled transient is run again at the next
maximum step, then at reltol 1e-4, and the later decisions of the search
keep that step. The decision is still read from out at the end of a 1.5 ns
transient. This is the change that the last paragraph of 7.14 left open.
``run_control`` is removed.

The blocks bench was run before (commit 7e846fb) and after the change
(commit 298e808) at the three corners, with two ngspice runs at a time
(``build/runs/blocks/before_*`` and ``after_*``, schematic). Every one of
its 121 figure lines is the same at each corner, as are the flip point and
bracket of every search in the logs and the stalls (4 at tt, 2 at ss, 1 at
ff). A second run before the change at tt (``before2_tt``) printed the same
lines. The bench's CPU time moved with the load of the shared machine by
more than the change, so the comparator points were also run alone
(``point_start`` and ``comparator_points`` at the calibration's points, two
at a time, in ``build/runs/points``).

The counts and CPU seconds of the comparator points alone are given below.
The CPU seconds of the two samples were taken at different loads.

.. list-table:: Comparator points alone, before and after 10.27
   :header-rows: 1

   * - Corner
     - Transients before
     - Transients after
     - Iterations before
     - Iterations after
     - CPU before (s)
     - CPU after (s)
   * - tt
     - 72 (28 stalled)
     - 48 (4 stalled)
     - 47 694
     - 32 664
     - 32.0, 21.6
     - 21.4, 15.8
   * - ss
     - 47 (14 stalled)
     - 35 (2 stalled)
     - 29 449
     - 22 650
     - 21.2, 18.1
     - 17.3, 11.9
   * - ff
     - 40 (7 stalled)
     - 34 (1 stalled)
     - 25 098
     - 21 244
     - 17.9, 17.6
     - 14.8, 12.3

The counts before come from the counting copy (``count_base_*``) and those
after from the logs of ``new_*``, whose CPU samples are ``base_*`` and
``new_*``, then ``r2_base_*`` and ``r2_a_*``. The blocks bench took 112 and
92 s of CPU at tt before the change and 65 s after, 91 and 54 s at ss, and
99 and 85 s at ff.

10.28 Comparator points read out once the latch has resolved
------------------------------------------------------------

Each transient of the comparator points now also stops once sp or sn
reaches 0.9 vdd, and the decision is sp's, as in the mismatch bench (7.14).
A transient that reaches 1.5 ns unresolved is still read from out. The
blocks bench at the three corners on commit be6629e
(``build/runs/blocks/stop_*``, schematic) printed its 121 figure lines
unchanged against ``before_*``, with every flip point and bracket the same.
It took 92, 68 and 103 s of CPU at tt, ss and ff, a load-bound figure. The
comparator points alone are given below.

.. list-table:: Comparator points alone, after 10.27 and after 10.28
   :header-rows: 1

   * - Corner
     - Iterations after 10.27
     - Iterations after 10.28
     - CPU after 10.27 (s)
     - CPU after 10.28 (s)
   * - tt
     - 32 664
     - 27 801
     - 21.4, 15.8
     - 19.2, 15.5
   * - ss
     - 22 650
     - 19 268
     - 17.3, 11.9
     - 12.7, 11.3
   * - ff
     - 21 244
     - 17 594
     - 14.8, 12.3
     - 12.1, 13.5

The CPU samples are ``new_*`` and ``stop_*``, then ``r2_a_*`` and
``r2_b_*``. Against the reference the two changes cut the Newton iterations
of the comparator points by 42% at tt, 35% at ss and 30% at ff.

The temperature ends that signoff runs (tt at 0 and 100 C, ss at 0 C and ff
at 100 C) calibrate with one comparator point at their own temperature. That
point was run alone before 10.27 and after 10.28 (``end_base_*`` and
``end_b_*``), with the same flip points and the same offset and trim LSB at
each end, in 9.7, 8.2, 4.0 and 5.0 s of CPU before and 5.7, 5.2, 3.6 and
3.6 s after. The whole blocks bench was not run at a temperature end.

The mismatch and trim benches build the same control blocks as before
(their generated lines were compared with those of 7e846fb). The trim bench at tt and the mismatch
bench's first three seeds at ss (``--seeds 3``) printed the same lines on
commits 7e846fb and 95992bb (``build/runs/trim/before_tt`` and
``after_tt``, ``build/runs/comparator/before_ss3`` and ``after_ss3``),
with the same transient and iteration counts. Their full runs were not
repeated.

10.29 Shorter windows in the replica switch deck
------------------------------------------------

``benches/decks/replica_switch.sp``, run by ``tx.review_runs`` in the lane
job, simulated 73 ns at a 5 ps maximum step (10.18), which is 14 646 time
points at every corner. Its first window only holds the operating point,
and its measured windows of 10 and 16 ns follow settling times of at most
4.6 ns. The deck was run alone at each corner with the codes that the
review passes, term and swing from the calibration of the blocks bench
(29 and 58 at tt, 57 and 103 at ss, 8 and 20 at ff, the same in
``build/runs/review/cpu_tt``). Every window variant was compared with the
old deck on all 17 printed values (schematic, ``build/runs/switch``). The
counting runs had ``rusage totiter`` and the number of time points appended
to the control block.

A waveform run at ss (``wave_ss``) showed that the first window is flat
within 50 nV after 0.17 ns. In both swing windows ZQ still moves by more
than 1 uV after 12 ns and by more than 0.1 uV after 14.7 ns, and the mux
inputs move by more than 0.1 uV after 7 ns in the termination and trim
windows. The values printed at those window ends (zq_cur_v, cmpp_term_v and
the like, seven digits) fix how far a window can be cut. No measured window
may be shorter than the 8 ns limit
of review_r8_mux and review_s1_startup, or a settling beyond it could not be
seen.

The windows tried, in ns (first, termination, swing, termination, gap,
swing after the gap, trim), are listed below with their result.

.. list-table:: Replica switch windows
   :header-rows: 1

   * - Windows
     - Length
     - Iterations at tt
     - Result (runs)
   * - 10, 10, 16, 10, 1, 16, 10
     - 73 ns
     - 31 097
     - Old deck (``before_*``, ``v0r_*``)
   * - 1, 10, 16, 10, 1, 16, 10
     - 64 ns
     - 27 498
     - Every value the same (``v1_*``, ``v1r_*``)
   * - 1, 8, 12, 8, 1, 16, 8
     - 54 ns
     - not counted
     - Settling times the same, the mux inputs at the end of the termination
       and trim windows move by 0.1 to 0.3 uV at every corner (``v2_*``),
       not kept
   * - 1, 6, 10, 6, 1, 10, 6
     - 40 ns
     - not counted
     - At ss mux_settle_ns 4.5575 against 4.5675 and zq_settle_startup_ns
       3.8675 against 3.8725 (``v3_*``), not kept
   * - 1, 10, 12, 8, 1, 16, 10
     - 58 ns
     - 25 098
     - Every value the same (``v4_*``), not kept, as the second termination
       window is not longer than 8 ns
   * - 1, 10, 12, 6, 1, 16, 10
     - 56 ns
     - 24 299
     - Every value the same (``v5_*``), not kept for the same reason
   * - 1, 10, 10, 10, 1, 16, 10
     - 58 ns
     - 25 098
     - At ss mux_settle_cur_ns 3.5275 against 3.5225 (``v6_*``), not kept
   * - 1, 10, 12, 10, 1, 16, 10
     - 60 ns
     - 25 898
     - Every value the same (``v9_*``), kept

The deck now runs the last of these, 12 046 time points and 17% fewer
Newton iterations at each corner. Its settling figures are unchanged, as
given below, and so are its eight voltages.

.. list-table:: Replica switch figures before and after 10.29
   :header-rows: 1

   * - Corner
     - r8_mux_settle_ns (mux_settle_ns)
     - s1_zq_settle_after_startup_ns (zq_settle_startup_ns)
     - CPU before (s)
     - CPU after (s)
   * - tt
     - 2.3575
     - 2.2525
     - 34.0, 34.4
     - 25.9, 30.6
   * - ss
     - 4.5675
     - 3.8725
     - 31.9, 36.1
     - 33.5, 30.2
   * - ff
     - 1.8825
     - 1.7975
     - 44.6, 35.7
     - 37.0, 27.1

The CPU seconds come from the old and the committed deck run side by side
at each corner, twice (``pair_before_*`` with ``pair_after_*``, then
``pair2_*``), and vary with the load by more than the change.

The review bench at tt on commit 29a5bdb (``tx.py review`` with two ngspice
runs at a time, ``build/runs/review/cpu_tt``) ran the new deck on term 29
and swing 58 and printed r8_mux_settle_ns = 2.357 and
s1_zq_settle_after_startup_ns = 2.252, with the deck's 17 values as in
``build/runs/switch/before_tt``. The lane was not run.

10.30 CI with every run simulated
---------------------------------

The CI run of 769ed61 (``.ci/run`` on a clean clone with ``shared/`` beside
it and an empty HOME), the first with no run read back and the segmented
stage, ended SIGNOFF OPEN with the spec check at 63 of 65 items
(review_s2_branches and rout_nyquist, both on the pending list) and the
faults 5 of 5, in 22.6 minutes on 8 cores and 109.5 CPU minutes. The spec
check took 15.6 minutes, the lane at tt last (1.7 to 15.6 minutes), and the
faults 5.5 minutes. By bench: lane 59.7 CPU minutes, blocks 12.2 and its two
faults 12.8, flow 7.3 and its fault 8.3, comparator 3.7, trim 1.2 and its
fault 1.0, logic 0.6 and its fault 0.6. The run folder holds no
``.restored`` file. The flow's CPU fell from 13.4 minutes in the run of
ff04820 to 7.3 with the same logic, configuration and slack, which no change
of this work explains, so the host's own speed moved the run too (10.20).
The ``make step-check`` runs of 10.31 and ``make training`` ran beside it
at the lowest priority (``nice -n 19``) from its first minute on, so its
times are those of a loaded host.
A second run, of c6cabf3 (this note, the generated tables and the
datasheet generator's tolerance for a wire meter's energy), ended the same
way with every value of the spec check equal, in 20.8 minutes and
108.2 CPU minutes, with the last 14 minutes of the step check beside it.

10.31 The lane at 1 ps against 2.5 ps
-------------------------------------

``make step-check`` ran the lane of commit 769ed61 at each corner at a 1 ps
maximum step with no retry (``build/runs/step/CORNER``, schematic), beside
the CI run of 10.30 at the lowest priority. No run stalled. Each took 30 to
35 CPU minutes (1804 to 2098 s) against 16.5 to 22.4 for the same lane at
2.5 ps in CI. The table gives the figures that moved most, 2.5 ps (CI run of
769ed61) against 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Long eye (mV)
     - 90.62, 90.35
     - 82.09, 81.70
     - 86.55, 86.26
   * - Short eye (mV)
     - 226.9, 223.8
     - 200.3, 201.8
     - 229.3, 230.0
   * - Main edge (ps)
     - 8.493, 8.269
     - 10.63, 10.52
     - 6.991, 6.769
   * - Latch-to-mux setup and hold (ps)
     - 27.82 and 28.38, 27.94 and 28.22
     - 19.43 and 35.50, 19.53 and 35.36
     - 32.73 and 22.46, 32.84 and 22.31
   * - Model agreement, long and short (%)
     - 1.86 and 0.72, 1.56 and 2.08
     - 6.41 and 5.92, 6.91 and 5.14
     - 3.68 and 4.90, 4.03 and 4.61

Every bit compared reads the same at both steps (no error in 254 long and
127 short bits), the energy is equal to four digits, the output peaks move
by 0.001 VDD, the other interface margins by at most 0.1 ps, the tap skew
by 0.03 ps and the eyes at 1e-12 by 0.1 mV. At 2.5 ps the main edge reads
0.1 to 0.22 ps slower and the long eye 0.3 to 0.4 mV higher than at 1 ps.
The short eye moves most, 3.1 mV higher at tt and 1.5 mV lower at ss, the
corner where its margin is 0.3 mV. No row changes its verdict between the
two steps, and each move is a small part of its row's margin but the short
eye at ss, where the 2.5 ps figure is the lower one. The lane keeps its
2.5 ps step on this comparison.

10.32 CI with the replica keeper
--------------------------------

The CI run of f63d157 (``.ci/run`` on a clean clone with ``shared/`` beside
it and an empty HOME, nothing else running on the host) ended SIGNOFF OPEN
with the spec check at 64 of 66 items (review_s2_branches and
rout_nyquist, both on the pending list) and the faults 5 of 5, in
15.5 minutes on 8 cores and 79.1 CPU minutes. The spec check took
11.2 minutes, the lane at tt last (0.9 to 11.2 minutes), and the faults
3.4 minutes. By bench: lane 45.5 CPU minutes, blocks 6.6 and its two
faults 8.8, flow 6.3 and its fault 5.7, comparator 2.6, trim 0.7 and its
fault 0.8, logic 0.4 and its fault 0.5. Against the run of 769ed61 the
energy at tt (schematic) rose from 1.616 to 1.643 pJ/bit (the replica's share from
0.072 to 0.100 pJ/bit, as the keeper carries the replica current in the
long route's termination half), the long eye at tt moved from 90.62 to
90.04 mV (schematic), the ramp row read 1.673, 1.455 and 1.744% at tt, ss
and ff against 1.702, 1.45 and 1.77% (model), and the new row
tracking_select_swing read 1.619, 1.018 and 2.151% (schematic, with the
pads' 50 ohm load of 5.30). The figures of the open items rout_nyquist,
review_s2_branches, swing_dac_range and tx_node_capacitance read as in the
run of 769ed61, as do the planted faults' figures.
A second run, of 6e46978 (the keeper's comments and this note), ended the
same way with a values file identical to that of f63d157, in 15.2 minutes
and 77.1 CPU minutes. One of its Icarus processes was stopped by hand
during its unit tests, which passed; the 550 unit tests were run again
alone in the same clone afterwards and passed.

10.33 CI with the select row at its temperature ends
----------------------------------------------------

The CI run of 446e1ce (``bash .ci/run`` on a clean clone in
``/tmp/zardo-clean`` with an empty HOME and no ``shared/`` beside it, so
the lock was not compared) ended SIGNOFF OPEN with the spec check at 64
of 66 items (review_s2_branches and rout_nyquist, both pending) and the
faults 5 of 5, in 22.1 minutes on 8 cores and 143.1 CPU minutes. The spec
check took 17.3 minutes, the lane at tt last (0.8 to 17.3 minutes), and
the faults 3.8 minutes. The lane took 107.3 CPU minutes against 45.5 in
10.32: each lane at its corner 20.6 to 23.1 CPU minutes with the select
deck in both data states, each temperature end 6.6 to 7.5. Every value but
the select row's equals that of the run of f63d157. At 143.1 CPU minutes
the run sat too near the 150 that CI may take, so data state 0 and the
deck at the corners' own temperatures were taken out of CI (5.30).

11. Wire-load study
===================

11.1 Calibration stopped with doubled wire loads
------------------------------------------------

The first wire = 2 run of the blocks and lane benches (``benches/wire_study.py``
on commit 8783aa6, schematic) stopped at every corner in the calibration's
comparator points: ``comparator point 0.0 C, 0.665 V: flip point out of
range``. The comparator bench at wire = 2 gave a full-scale trim of 31.5 to
34.7 mV and a trim LSB of 1.2 to 1.3 mV (55 to 58 mV and 2.4 mV at wire 1),
and the plant's search for the +31 flip point was bracketed from 36 to 76 mV.
A cell that does not load its drain floats on its plate and on its switch
stack's node, so its capacitor still loads the drain through those nodes'
wire capacitance in series, and larger wire loads there leave less
difference between an enabled and a disabled cell (11.4). The bracket is now
16 to 80 mV with one more bisection step (0.5 mV, 0.02 mV on the LSB). The
residual offset after trim is still met at wire 2 (1.0 to 1.3 mV against 8
mV), because the largest offset before trim is 23 mV, but the review row
``comparator_trim_range`` (at least 45 mV) is missed there.

11.2 Every blocks row read as a temperature end
-----------------------------------------------

In the second wire = 2 run the blocks bench printed only the calibration and
output-stage rows at each corner's own temperature. The bench took any run
folder not named after its corner for a row's temperature end, and under
``--at wire=2`` signoff names the corner's own folder
``CORNER_wire_2.0``. A temperature end is now a folder with ``_temp_T`` among
its parameters (``tests/test_tx_folders.py``).


11.3 Margins with doubled wire loads
------------------------------------

With every wire load doubled (``make wire-study`` on commit d00bb8b against
the whole signoff run of the same commit, ``doc/wire_loads.rst``), every row
of the specification is met at every corner where it applies (schematic and
model). The long-channel eye at ss falls from 81.7 to 80.9 mV, the energy at
tt rises from 1.405 to 1.408 pJ/bit, and the model's short eye at tt falls
from 226.5 to 221.3 mV. The DC rows (rout, swing, the replica's ratios) do
not move. Two review rows break:

- review_r7_main_edge at ss reads 12.24 ps against 12 ps (11.39 ps at wire 1).
  The main pre-driver's output nets drive the output stage's main pair, and
  their doubled wire loads slow a pole that the plan sets at ss with 0.6 ps
  to spare.
- comparator_trim_range reads 31.5 to 34.7 mV against 45 mV (53 to 59 mV at
  wire 1), through the floating trim plates and stack nodes of 11.1 and 11.4. The comparator offset
  after trim still reads 1.3 mV at ss against 8 mV, because the largest
  offset before trim is 23 mV.

The smallest margin that moves is the latch-to-mux setup at ss, 17.6 ps
against 15 ps (25.0 ps at wire 1). No repair was tried, because neither row
is a row of the specification. Both stand on the pending list as wire-load
items.


11.4 Which wire loads shrink the trim range
-------------------------------------------

The comparator bench's trim-step search (``trim_steps`` in
``benches/comparator.py``) was run at tt on 8783aa6 with the netlist edited
so that only some of the comparator's wire capacitors were doubled
(schematic, one script outside the benches). The trim plates' wire (cp, cn)
and the stack nodes' wire (mp, mn) each take about half of the loss, and the
rest of the comparator's wire loads do not reduce the range.

.. list-table:: Trim range at tt with some wire loads doubled (schematic)
   :header-rows: 1

   * - Doubled
     - Trim range
     - Trim LSB
   * - none (wire 1)
     - 59.23 mV
     - 2.475 mV
   * - every net (wire 2)
     - 34.69 mV
     - 1.275 mV
   * - plates and stack nodes only
     - 33.72 mV
     - 1.225 mV
   * - every net but the plates and stack nodes
     - 60.24 mV
     - 2.575 mV
   * - plates only
     - 43.10 mV
     - 1.575 mV
   * - stack nodes only
     - 44.67 mV
     - 1.825 mV

At full code the cells of the unused side have their bit switch on and their
sign switch off, so each of their plates floats on its stack node as well as
on its own wire. Their series load on the drain then grows with both wire
loads, and it works against the loaded side. A repair has to cut the wire on
the stack node as much as on the plate.

11.5 Latch-to-mux setup at ss broke on 8783aa6
----------------------------------------------

The lane and blocks benches of 8783aa6 were run at wire 2 on a scratch clone
with the code-31 bracket at 16 to 76 mV and the temperature-end test of 11.2
(6 runs, 55.9 minutes of wall time, 108.3 CPU minutes, schematic). Every run
gave its figures. Against the lane at ss of an interrupted whole signoff run
of the same commit (its lane at ss had printed every figure), two rows broke:

.. list-table:: Lane at ss on 8783aa6 (schematic)
   :header-rows: 1

   * - Figure
     - Wire 1
     - Wire 2
   * - Latch-to-mux setup, hold
     - 25.08, 34.09 ps
     - 10.54, 37.50 ps
   * - Tree-to-latch setup, hold
     - 66.13, 53.10 ps
     - 48.79, 69.81 ps
   * - Flip-flop-to-tree setup, hold
     - 202.2, 293.6 ps
     - 193.2, 303.6 ps
   * - Main tap's edge (review_r7_main_edge)
     - 11.31 ps
     - 12.16 ps
   * - Far-end eye, long channel
     - 80.17 mV
     - 79.26 mV

The tree's data window at the latches moved 17 ps late against the 8 GHz
CML clocks with its width held, and the flip-flops' window at the tree 9 to
10 ps. The CMOS path from the dividers through the converters, the kit
flip-flops and the tree (1 fF nets) slows, and the half-rate latches,
transparent when the data arrives, pass the delay on to the muxes, where the
window also narrowed from 59.2 to 48.0 ps. No run split the nets. On d00bb8b, after the clock-chain repairs, the same
setup reads 17.6 ps at wire 2 (11.3), so this is the margin to watch if the clock chain
changes again. Every other row of the blocks bench and of the lane at ss
stayed within its limit, and rout, review_s2_branches and
review_r6_swing_lsb at ff and 100 C read the same figures as at wire 1. The
lane at tt and ff has no wire-1 figures of this commit to compare with.

11.6 Main pre-driver edge with doubled wire loads
-------------------------------------------------

The main tap's edge at ss read 12.24 ps in the lane at wire 2 against 12 ps,
and 11.39 ps at wire 1 (11.3). The review bench's mux deck
(``clock_runs.mux_figures``, the main pre-driver behind real latches and
into the output stage) follows the lane about 0.8 ps lower, with 10.62 ps at
wire 1 and 11.44 ps at wire 2. Doubling the 3 fF of wire on mainp and mainn
(to 7.2 fF at ss) adds the 0.8 ps, but the pre-driver's load resistor does
not set the edge. The mux in front of it has an edge of 15.5 ps at ss
(16.1 ps at wire 2) into the 200-fin pair, and the pre-driver mostly
sharpens that edge, so raising the pre-driver's current alone, with its load
scaled to hold the swing, gained only 0.2 to 0.35 ps.

The table lists the attempts. Each is the mux deck at ss and wire 2, run by
a script outside the benches that calls ``clock_runs.mux_figures`` with the
cells and deck edited as named (``--at wire=2`` as signoff sets it, run
folders under ``build/runs/wire2/mux``). The pmos rows change the
cross-coupled pair of every mux, so all three taps move together.

.. list-table:: Attempts on the main edge, ss at wire 2 (schematic, mux deck)
   :header-rows: 1

   * - Change
     - Main edge
     - Tap skew
     - Off share
     - Run folder
   * - None
     - 11.44 ps
     - 0.55 ps
     - 0.34%
     - ``base_ss_w2``
   * - Main pre-driver at 3.0 mA
     - 11.23 ps
     - 0.74 ps
     - 0.35%
     - ``ipd30_ss_w2``
   * - Main pre-driver at 3.2 mA
     - 11.10 ps
     - 0.92 ps
     - 0.35%
     - ``ipd32_ss_w2``
   * - Main mux at 1.3 mA, its devices and loads scaled
     - 11.14 ps
     - 1.35 ps
     - 0.43%
     - ``mux13_ss_w2``
   * - Cross-coupled pmos of 32 fins
     - 12.09 ps
     - 0.59 ps
     - 0.42%
     - ``xc32_ss_w2``
   * - Cross-coupled pmos of 56 fins
     - 11.29 ps
     - 0.53 ps
     - 0.32%
     - ``xc56_ss_w2``
   * - Cross-coupled pmos of 64 fins
     - 11.19 ps
     - 0.51 ps
     - 0.30%
     - ``xc64_ss_w2``
   * - Main pre-driver at 3.2 mA, pmos of 56 fins
     - 10.89 ps
     - 0.88 ps
     - 0.33%
     - ``c56_32_ss_w2``
   * - Main pre-driver at 3.2 mA, pmos of 64 fins
     - 10.80 ps
     - 0.85 ps
     - 0.31%
     - ``c64_32_ss_w2``

The larger main mux loads its latches with 24 more data-pair fins and cut the
latch-to-mux setup in the deck from 24.2 to 23.1 ps, the margin that 11.5
names, so it was not kept. The cross-coupled pair speeds the mux's final
swing, and at 56 fins it also lowers the off share, but it adds hysteresis.
A DC sweep of one mux at ff, input a selected and the differential input
swept both ways, shows a band of +/-8 mV at 48 fins, +/-14 mV at 56 and
+/-18 mV at 64, against a latch swing of 0.44 V a side
(``build/runs/wire2/hyst``). The cell's note that 48 fins left no hysteresis
at ff held for the mux deck's transient only.

The main pre-driver now runs at 3.2 mA into 160 ohm (tail 160 fins) and the
cross-coupled pmos of every mux is 56 fins. The post and pre trims are
unchanged. The mux and clock-chain decks carry the same settings. The
table gives the mux deck at wire 1 after the change (``new_*_w1``), with the
edge before it from 10.9 at tt and ff and from ``base_ss_w1`` at ss.

.. list-table:: Main pre-driver after the change, wire 1 (schematic, mux deck)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Main edge, before
     - 8.3 ps
     - 10.62 ps
     - 7.2 ps
   * - Main edge, after
     - 7.71 ps
     - 10.18 ps
     - 6.49 ps
   * - Tap skew
     - 0.04 ps
     - 0.16 ps
     - 0.32 ps
   * - Off share
     - 0.09%
     - 0.37%
     - 0.16%
   * - Pre-driver swing
     - 455 mV
     - 409 mV
     - 485 mV
   * - Main tap current (before)
     - 3.87 mA (3.56)
     - 2.94 mA (2.71)
     - 5.17 mA
   * - Latch-to-mux setup, hold
     - 34.8, 27.4 ps
     - 27.6, 34.5 ps
     - 40.6, 21.7 ps

The lane at ss and wire 2 (``signoff sim signoff/zardo.toml lane --corner
ss_0v665_100c --at wire=2``, run folder ``build/runs/wire2/lane_ss_w2``)
reads a main edge of 11.53 ps against 12.24 ps before, with a tap skew of
1.23 ps (limit 2 ps), a latch-to-mux setup of 17.64 ps (17.6 ps before) and
a long-channel eye of 81.9 mV (80.9 mV before), and every row of the lane is
met there. The blocks and review benches were run at the three corners at
wire 1 with this change and that of 11.7 together (``signoff sim
signoff/zardo.toml BENCH --corner CORNER``, run folders
``build/runs/wire2/blocks_*`` and ``review_*``). Every row is met but
``review_s2_branches``, which reads 0.346, 0.171 and 0.370 kohm as before.
The table lists the rows and figures that the pre-driver change moves.

.. list-table:: Rows after the change, wire 1 (schematic)
   :header-rows: 1

   * - Row or figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - review_l4_mux_off (at most 1%)
     - 0.090%
     - 0.374%
     - 0.156%
   * - review_r2_duty_swing0 and swing127
     - 50.97%
     - 51.25%
     - 50.67%
   * - Lowest divider tail
     - 155.7 mV
     - 151.8 mV
     - 162.4 mV
   * - Model edge
     - 4.26 ps
     - 5.48 ps
     - 4.29 ps
   * - short_eye_model (at least 200 mV)
     - 227.4 mV
     - 213.6 mV
     - 230.9 mV

The lane at tt and wire 1 (``lane_tt``) sent 254 PRBS7 bits with no error and
meets every row but the energy stretch. It reads 1.42 pJ/bit (1.413 before,
against 2 pJ/bit and the 1.3 pJ/bit stretch), a long-channel eye of 87.5 mV
(87.9 mV before), a main edge of 8.03 ps, a tap skew of 0.63 ps, a
latch-to-mux setup and hold of 33.2 and 27.3 ps and a tree-to-latch setup and
hold of 89.7 and 31.4 ps. The lane was not run at ss or ff at wire 1. The
main edge at ss and wire 2 is met, so ``wire2_main_edge`` is off the pending
list.

11.7 Trim range with doubled wire loads
---------------------------------------

The comparator's full-scale trim read 31.5 to 34.7 mV at wire 2 against
45 mV (53 to 59 mV at wire 1), through the floating plates and stack nodes
of the cells that do not load their drain (11.4). The wire-2 range and the
wire-1 largest step (at most 3 mV) pull the unit capacitor in opposite
directions, so what counts is their ratio. Before the change the wire-2 range
at ff over the wire-1 step at tt was 31.5 / 2.475 = 12.7, against the 15 that
both rows need.

The table lists the attempts. Each row is the bench's trim-step search
(``trim_steps`` and ``trim_figures`` of ``benches/comparator.py``) on the
sample with no mismatch, run by a script outside the benches with the cell
edited as named, at tt unless a corner is named (run folders under
``build/runs/wire2/comparator``). The range is the smaller full-scale shift
and the step the largest, as the rows read them.

.. list-table:: Attempts on the trim range (schematic, sample with no mismatch)
   :header-rows: 1

   * - Cell
     - Wire 1, step and range
     - Wire 2, step and range
     - Run folders
   * - Two-device stacks, 540 aF (before, 11.4)
     - 2.475 and 59.23 mV
     - 1.275 and 34.69 mV
     - 11.4
   * - Attempt 1, one switch a cell, 540 aF
     - 5.75 mV and beyond 80 mV
     - not run
     - ``cv1_540_tt_w1``
   * - Attempt 1, one switch a cell, 250 aF
     - 2.775 and 64.47 mV
     - 1.475 and 39.15 mV
     - ``cv1_250_tt_w*``
   * - Attempt 2, switch on the drain side, 250 aF
     - 4.25 mV and beyond 80 mV
     - 5.05 mV and beyond 80 mV
     - ``cv2_250_tt_w*``
   * - Attempt 2, switch on the drain side, 60 aF
     - 4.35 mV
     - not run
     - ``cv2_60_tt_w1``
   * - Attempt 3, as 1 with a 4 fF base load, 350 aF
     - 2.225 and 55.38 mV
     - 1.425 and 38.03 mV
     - ``cv1b_350_tt_w*``
   * - Attempt 3, as 1 with an 8 fF base load, 450 aF
     - 2.175 and 53.70 mV
     - 1.475 and 39.47 mV (37.53 mV at ff)
     - ``cv1b8_450_*``
   * - Attempt 3, as 1 with an 8 fF base load, 560 aF
     - 2.775 and 65.95 mV
     - 48.09 mV at ff
     - ``cv1b8_560_*``

1. One switch a cell. Each cell's plate goes to vdd through a single PMOS of
   a fin a unit, gated by a NAND of its magnitude bit and its side's select
   (trim5 or its inverse), so no cell has a stack node. The shift per unit
   more than doubled, because the unused side no longer hangs the stack
   node's wire and junctions on its plates. With the unit cut to 250 aF to
   bring the step back under 3 mV, the wire-2 range over the wire-1 step is
   14.1, against 14.0 before at tt. A smaller unit makes the plate's wire a
   larger share of the disabled cell's load, so the gain went into the unit
   and not into the wire ratio.
2. Switch on the drain side. Each cell hangs from its drain through its
   switch, with the capacitor to vdd, so a disabled cell shows only its
   switch's junction. The switch and reset junctions and the wire of the
   node between switch and capacitor then load the drain in every enabled
   cell, and at a fin a unit they alone give a first step above 4 mV at
   wire 1, rising with the wire. The unit cannot take the step under 3 mV.
3. One switch a cell with a fixed base load on both drains. The base
   capacitor dilutes the change in drain load from code 0 to full scale, so
   the trim is straighter (range over step 24.7 against 23.2 without it),
   and the plates' wire is a smaller share of the whole drain load (the
   wire-2 range is 0.73 of the wire-1 range, against 0.61). 8 fF and a
   560 aF unit give 48.1 mV at ff and wire 2 with a step of 2.78 mV at tt
   and wire 1.

The cell now has attempt 3 with the 540 aF unit kept, 8 fF on dp and dn and
one switch a cell, with ten NAND2 gates of one lvt fin a device decoding the
switches. The nodesets of the comparator bench set the new gate nodes for
each code. The planted fault ``comparator_trim_side`` was redrawn on the new
cell (the same two capacitors moved).

The comparator bench was run at the three corners at wire 1 (``signoff sim
signoff/zardo.toml comparator --corner CORNER``, run folders
``build/runs/wire2/cmp_*``), and the trim-step search at wire 2 with the
script of the attempts (``final_cmp_*_w2``). The table gives both beside the
figures of 7.6.

.. list-table:: Comparator with one switch a cell and the base load (schematic)
   :header-rows: 1

   * - Figure
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Largest step, wire 1 (at most 3 mV)
     - 2.675 mV (2.475)
     - 2.625 mV (2.375)
     - 2.525 mV (2.275)
   * - Full-scale trim, wire 1 (at least 45 mV)
     - 63.83 mV (59.2)
     - 63.00 mV (57.9)
     - 61.53 mV (53.4)
   * - Residual offset after trim (at most 8 mV)
     - 2.425 mV
     - 2.425 mV (2.13)
     - 2.525 mV
   * - Largest offset before trim
     - 25.86 mV
     - 27.58 mV (23.0)
     - 25.23 mV
   * - Full-scale trim, wire 2
     - 48.09 mV (34.69)
     - 47.52 mV (33.22)
     - 46.22 mV (31.51)
   * - Largest step, wire 2
     - 1.875 mV (1.275)
     - 1.875 mV
     - 1.775 mV

The residual after trim stays within one step, so it grew with the step.
With the base load the largest offset before trim rose to 27.58 mV at ss,
on the same draws for the clock, latch and pair devices, well inside the
range. The calibration's comparator points in the blocks and review runs
read a mean step near 2.0 mV at ss (``fit_trim_lsb_mv``), inside the +31
bracket of 16 to 80 mV.

Near a flip point at ss about one decision in ten stalled with "Timestep too
small" on ck at every maximum step the bench tries. A sweep of 41 inputs
across the -31 flip point of the sample with no mismatch gave 4 stalls with
the base load and 2 with the cell before the change
(``build/runs/wire2/timestep``), and the first comparator run at ss and the
first run of the planted fault stopped on it. A relative tolerance of 1e-4
removed every stall of the sweep and of the stopped runs, at twice the run
time, but failed the operating point of a calibration point at 0 C and
0.632 V that passed at the default with a 70 ps step. A stalled run is now
run again at eight maximum steps and then at the first four with reltol
1e-4, and a failed operating point that reports the stall is run again too
(``run_control``). A 1 fF load on ckb, the remedy that 7.9 names, cleared
one stopped run but not another and was not kept.

The planted fault ``comparator_trim_side``, redrawn on the new cell, reads a
residual offset of 31.24 mV at ss against 8 mV, where section 12 gives
27.7 mV on the cell before, so the comparator_offset row still catches it
(``fault_cmp_ss``). The
full-scale trim at wire 2 is met at every corner, so
``wire2_comparator_trim_range`` is off the pending list.


12. Planted faults
==================

Five slips are kept as patches in ``tests/faults/``, and signoff's
``[[fault]]`` entries apply each to a copy of the project and rerun the row
that must catch it. The first three were checked on commit 8783aa6 with
``signoff sim`` at the row's corners, one thread a run (schematic, model and
logic as the rows are). The table lists them with those figures.

.. list-table:: Planted faults and the rows that catch them
   :header-rows: 1

   * - Patch
     - Slip
     - Row, bench and corners
     - With the patch (without)
   * - ``tracking_sign.patch``
     - the swing code's tracking step runs the wrong way in ``rtl/zardo_cal.sv``
     - logic_bench, logic
     - 3 failed cases: ramp and supply_step on the tt, ss and ff plants, and
       presets (0)
   * - ``replica_mirror_ratio.patch``
     - the ZQ mirror's input device drawn with 244 fins instead of 264, so
       calibration sets the output stage about 7% low
     - short_eye_model, blocks, every corner
     - 194.3 mV at ss (208.8 mV); review_r4_mirror +8.3% at every corner, swing
       369.7 mVppd at ss, still inside 360
   * - ``driver_tail_size.patch``
     - the main tap's 32-unit tail drawn with 1600 fins instead of 1280
     - swing, blocks, every corner
     - 480.8 mVppd at ss (401.1 mVppd), checked on the tree of 12.2
   * - ``comparator_trim_side.patch``
     - both bit-3 trim capacitors tied to the opposite drains
     - comparator_offset, comparator, ss (release only, 12.2)
     - 27.7 mV (2.1 mV)
   * - ``flow_early_derate.patch``
     - the logic's flow derated on the late side only
     - flow_derate, flow (release only, 13.5)
     - 0% (5%)

12.1 Slips that stopped a bench instead of failing a row
--------------------------------------------------------

A fault must turn a met row into a missed one, and a bench that stops is no
catch. The first candidates did stop. The ZQ mirror's output device at 240
fins voided the replica mismatch deck at tt, because one seed's operating
point (seed 41, swing code 47) went to NaN, while codes 46 and 48 converge
(``replica_mismatch_retry`` on the pending list). At 264 fins (1:1) the ff
swing code fell to 2 and the bring-up at ff and 100 C found no code. In the
comparator, an input pair of one fin and a single bit-3 capacitor moved to
the other drain each put a flip point of the nominal trim steps outside its
search bracket (6.4 mV). Swapping two trim bits' gates on one side was
estimated at 6 to 10 mV of residual and not run, being too close to the
limit to be a sure catch.

12.2 Fault reruns past 30 minutes
---------------------------------

The first whole run with the faults (``.ci/run`` on a clean clone of commit
d00bb8b) took 41.5 minutes on 8 cores and 125.8 CPU minutes, on a machine
shared with the wire-load study for its first 11 minutes. The spec check took
26 minutes and the faults another 14, since signoff reruns a fault's bench
after the whole check, and the mirror fault reran the whole blocks bench,
with the review's decks, at three corners on two cores. Every fault was
caught (faults 3 of 3). The review's decks (replica against the output stage,
mux and ZQ settling, termination step, mismatch, clock chain and muxes) are
now a bench of their own, ``review``, which runs the calibration again, so a
fault aimed at a row of ``blocks`` reruns only the calibration, the output
stage and the model, about 3.5 minutes a corner. The comparator fault, whose
bench takes 9.2 minutes of one core with the patch, runs only with
``--release``, and a slip in the output stage, the main tap's tail drawn at
40 units (``driver_tail_size``), took its place in CI. It was checked with
``signoff sim ... blocks --corner ss_0v665_100c`` on the split benches
(schematic): the swing reads 480.8 mVppd against 360 to 440, and rout and
review_s2_branches move too.

The whole CI run of commit 1a0a2b5, with the split benches and the faults
tracking_sign, replica_mirror_ratio and driver_tail_size, took 31.7 minutes
on 8 cores and 137.5 CPU minutes (SIGNOFF OPEN, faults 3 of 3). The spec
check took 25.9 minutes, the lanes at tt and ff being the critical path
(about 24 minutes each beside 18 other runs), and the faults 4.9 minutes,
because signoff gave each of the three two cores and the blocks reruns at
three corners took two rounds. driver_tail_size now runs only with
``--release`` too, in the hope that CI's two faults would get more cores.
They did not: signoff gave each two cores again, and the CI run of commit
4b2ac2d took 35.1 minutes on 8 cores and 145.8 CPU minutes (SIGNOFF OPEN,
faults 2 of 2, the same figures), with a spec check of 28.6 minutes and
faults of 5.1. The lanes set the spec check's length, so CI's time stays
open on the pending list. Shorter lanes (7.8 of the 23.7 ns simulated lie
outside the 254 compared bits) or a lighter calibration in the lane are the
next steps.


12.3 Lane run time
------------------

The lane's transient was run with a 1 ps maximum step, and ngspice kept to
that step almost everywhere: the clock-only deck at tt (4.6 ns) wrote 5032
points and took 161 s of one core. With the maximum step at 2 ps it wrote
2751 points in 96 s, and ck2g, ck2b and ck8 edges moved by at most 0.15 ps and
the far-end and supply-current waveforms by at most 40 uV. At 4 ps it took
64 s but the ck8 edges moved by up to 0.4 ps and one edge was lost near the
end of the run, so the lane now runs with a 2 ps maximum step.

The run before the compared bits was also shortened. The slice's current
settles about 1.5 ns after the supplies start at tt, so rst_n is released at
2 ns rather than 3 ns. The first far-end bit sampled after the first ck2g edge
arrives 2.9 ns later (tree, latches, muxes, output stage and 1.7 ns of
channel), so the compared bits start 3.5 ns after that edge rather than 4 ns,
which still leaves about ten PRBS bits of history ahead of the first one. The
run ends 0.2 ns after the last compared bit rather than 0.6 ns. The lane is
21.7 ns long rather than 23.6 ns.

Measured with ``benches/tx.py lane`` outside signoff on the same design
(schematic), each run alone beside a few other single-core jobs:

.. list-table:: Lane before and after
   :header-rows: 1

   * - Figure
     - tt, 1 ps, 23.6 ns
     - tt, 2 ps, 21.7 ns
     - ss, 2 ps, 21.8 ns
   * - errors in 254 bits
     - 0
     - 0
     - 0
   * - eye by 0.45 UI, mV
     - 88.51
     - 89.50
     - 81.02
   * - model agreement, %
     - 0.49
     - 0.62
     - 9.91
   * - energy, pJ/bit
     - 1.405
     - 1.405
     - 1.139
   * - latch-to-mux setup / hold, ps
     - 33.2 / 27.3
     - 33.2 / 27.4
     - 24.9 / 34.2
   * - main edge, ps
     - 8.61
     - 8.71
     - 11.52
   * - clock-only run, minutes
     - 2.6
     - 1.1
     - 0.9
   * - lane transient, minutes
     - 13.2
     - 7.1
     - 6.9

The eye at tt moved by 1 mV, mostly because the 254 compared bits now start
eight bits earlier in the PRBS. At ff (same runs) the lane reads 0 errors,
an 83.16 mV eye, 9.27% model agreement, 1.777 pJ/bit, latch-to-mux setup and
hold of 37.6 and 21.9 ps and a 6.93 ps main edge.

The first ff run with the 2 ps step stopped in its measurements: "time does
not increase at point 12443". ngspice had taken several steps of under
1e-15 s after a breakpoint at 20.72 ns, and the waveform file, written with 7
digits, printed them at the same time. The lane's and the termination
step's waveform files are now written with 10 digits, and the ff run was
repeated with them. The whole lane bench, calibration included,
takes about 10 minutes of one core at tt rather than 18 (runs in
``build/runs/lane_base_tt`` and ``build/runs/lane_new_*``).


12.4 CI time with the shorter lanes and the flow
------------------------------------------------

The CI run of commit d85d2bb (``.ci/run`` on a clean clone with ``shared/``
beside it) took 27.2 minutes on 8 cores and 118.4 CPU minutes, and ended
SIGNOFF OPEN with the faults tracking_sign and replica_mirror_ratio caught
(2 of 2). The spec check took 19.4 minutes and the faults 6.9. The lanes at
all three corners were done within 12 minutes of the start, so the critical
path is now the flow bench, which signoff starts after the other benches
because its rows come last in the locked limits, and which ran alone for its
last 6 minutes. Its figures equal those of the release run of bf627f1 (the
values file is identical). The three faults that rerun a bench of 10 to 16
CPU minutes (driver_tail_size, comparator_trim_side and flow_early_derate)
run only with ``--release``; the release run took 32.5 minutes and 143.5 CPU
minutes with all five.

12.5 Mirror fault inside its row after the repair
-------------------------------------------------

With the repaired stage and pre-drivers the model's short eye at ss rose
from 213.6 to about 214 mV, and the mirror fault as drawn (input device 244
fins for 264, current about 7% low) left it at 200.3 mV, inside its row
(blocks bench on a patched copy, ``build/runs/me/fault_rmr_ss``, model). The
fault is now the slip of a 1:1 mirror, the input device drawn with the output
device's 220 fins, which sets the current about 17% low: the model's short
eye reads 191.1 mV at tt and 186.1 mV at ss and the swing 339 mVppd
(``build/runs/me/fault2_*``). At ff the fit of the model's driver (9.7) finds
no TX node for the pad's faster edge on the patched copy and stops the bench.

12.6 Every fault in CI
----------------------

The three faults that ran only with ``--release`` now run in every CI, each
on the shortest bench that catches it. comparator_trim_side, whose bit-3
trim capacitors are tied to the opposite drains, was aimed at the trimmed
offset of the 32 mismatch seeds at ss (about 10 minutes of one core). The
same patch takes the full-scale trim of the sample with no mismatch to 29.4,
30.6 and 30.1 mV at ss, tt and ff against 45 mV (``build/runs/me/ftrim_run``,
schematic), so it is now aimed at comparator_trim_range on the trim bench,
about a minute a corner. driver_tail_size still reads 480.4 mVppd at ss on
the repaired stage against 440 (``build/runs/me/ftail_ss``, schematic), on
the blocks bench. flow_early_derate reruns the flow.

13. Logic layout flow
=====================

The logic is laid out by the stock OpenROAD-flow-scripts flow on the asap7
platform (``flow/flow.py``, bench ``flow``). Synthesis maps to the slow
Liberty, and placement, clock tree and routing repair timing at the slow and
the fast Liberty corners together, with 20 ps of setup and hold margin. After
the flow, OpenSTA times the routed netlist with its extracted parasitics, one
corner loaded at a time, and the bench reads its figures from those reports,
the routed SDC and the router's metrics. ck2g is constrained at 500 ps, with
ckword (divided by 4) and ckcal (divided by 16) generated from it. Ports take
20% of their clock's period, cmpout 3 ns of ckcal's, and a 5% derate is set on
both the early and the late side.

The table gives the bench's figures from ``signoff sim signoff/zardo.toml flow
--corner tt_0v700_25c`` on this configuration. The logic synthesises to 1875
cells (259 registers), which fill 62% of the core of a 23.4 um square die.

.. list-table:: Routed logic at the flow's slow and fast corners
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Fastest clock period
     - 0.500 ns
     - at most 0.5 ns
   * - Derate
     - 5%
     - at least 5%
   * - Setup slack, slow and fast
     - 40.2 and 285.0 ps
     - at least 0
   * - Hold slack, slow and fast
     - 57.4 and 26.3 ps
     - at least 0
   * - Router violations
     - 0
     - 0

The worst setup path at the slow corner runs from the ckword source through a
half adder of the divider and the serializer's load decode into ``d[7]``.
ckword is also data to the divider, so the clock reaches the load decode and
the tree builder puts clock buffers on it.

The flow's own repair, with both corners loaded in one session, reports about
-135 ps of removal slack on ``rstcal_pipe`` (reset from ``rst2g_n``) and
leaves it. Timed one corner at a time, the same check reads +65.0 ps at slow
and +30.9 ps at fast, so the bench takes its figures from the single-corner
runs only.

13.1 Generated clocks moved onto cloned inverters
-------------------------------------------------

The asap7 registers have only an inverted output, so ckword and ckcal leave
the divider through an inverter each, and the generated clocks were placed on
those inverters. The flow's ``repair_clock_inverters`` cloned them next to
their loads before the tree was built, and the written SDC then named clone
instances as the clocks' sources. The repair saw -511 ps of setup slack and
stopped. The inverters are now kept (``set_dont_touch`` in
``flow/clock_sources.tcl``, run after the floorplan).

13.2 A port buffer stopped the ckword tree
------------------------------------------

The placement step buffered every port, and the tree builder then skipped the
ckword net because it already had a clock buffer, the one on the output port
(CTS-0105). ckword's 41 registers were driven by a single inverter and the
repair could not close setup. Only the inputs are buffered now
(``BUFFER_PORTS_ARGS = -inputs``).

13.3 Comparator capture register without a clock
------------------------------------------------

Synthesis clocks the negative-edge register that takes cmpout straight from
the ckcal divider register's inverted output, ahead of the ckcal inverter, so
OpenSTA found it unclocked and left cmpout untimed. A generated clock on that
output, or on the register's clock pin, crashed the tree builder (signal 11).
The floorplan hook now gives the register a buffer of its own and places the
generated clock ckcal_n, ckcal inverted, on the buffer. The bench fails when
check_setup reports an unclocked register.

13.4 Run time
-------------

The flow was meant to take at most 6 minutes of one core. It takes 12 to 16
CPU minutes, depending on the other runs on the machine, 7.5 to 10 of them in
detailed routing. The router's first pass leaves about 400 end-of-line and
spacing violations on M2 and M3, and clearing them takes three passes more.
Global routing is not congested (M2 at 28%, M3 at 23%). The attempts are listed
below, each a whole flow with one thread, the first before the fix of 13.3.
Padding placed cells one site apart cut pin access from about 60 to 20
seconds, but the later routing passes took longer.

.. list-table:: Floorplan attempts and detailed routing time
   :header-rows: 1

   * - Utilisation, density, padding
     - Detailed routing
     - Whole flow (CPU)
   * - 40%, 0.60, none
     - 9.7 min, 4 passes
     - 13.8 min
   * - 30%, 0.45, none, no repair after global routing
     - stopped by hand in the second pass
     - not finished
   * - 40%, 0.60, one site
     - stopped by hand in the second pass, which took over 4 minutes
     - not finished
   * - 35%, 0.60, one site, no adder cells
     - stopped by hand in the second pass
     - not finished
   * - 45%, 0.65, one site
     - 15.2 min, 7 passes
     - 18.2 min
   * - 65%, 0.75, none
     - 8.4 min, 4 passes
     - 13.2 min
   * - 55%, 0.65, none (kept)
     - 7.5 min, 4 passes
     - 12.0 min

13.5 Layout fault
-----------------

The first slip tried was the fast corner left out of the flow (no
``CORNERS``), so that only the slow corner is repaired. It was not caught:
hold repair at the slow corner with its 20 ps margin left 16.7 ps of hold
slack at the fast corner (``flow/flow.py --out`` on a patched copy, 848 s
wall). The planted fault is now a derate set on the late side only
(``tests/faults/flow_early_derate.patch``), which times and repairs hold with
no early derate. The routed SDC then carries ``set_timing_derate -late 1.05``
alone and the bench reads a derate of 0% against at least 5% (row
flow_derate). The other figures stay met: setup slack 41.9 and 285.4 ps, hold
slack 64.0 and 29.5 ps at slow and fast, no router violations. The patched
flow took 923 s wall and 917 s CPU beside other runs, so the fault runs only
with ``--release``.

13.6 Detailed routing over the whole die
----------------------------------------

In a clean-clone CI run the detailed routing of the logic took 19.4 minutes
of one thread. Every router pass covers the whole die: the first pass leaves
about 430 violations spread over 33 of the die's 36 squares of 3.9 um, so the
passes that reroute each tile holding a violation are full passes too. The
violations are asap7 pin-access conflicts inside cells (248 of the 296 on M2
lie inside one cell, mostly end-of-line keep-outs between neighbouring input
pins 54 nm apart), led by AO221x1, AND4x1, AO32x1 and DFFASRHQNx1. The stock
asap7 gcd design of ORFS shows the same density and the same cost per um2.
The IO pins (1 violation within 1.1 um of the edge), the clock layers, the
global router's M2 adjustment, the dont-touch clock inverters and the die
size were each checked and ruled out (layout, ``build/runs/flow``).

Each pass was made cheaper where the flow did work that the design does not
need. The router built its maze from the tracks of all ten asap7 layers,
whose pitches above M4 miss the 36 nm grid, although nothing is routed above
M5: ``MAX_ROUTING_LAYER = M5`` and ``flow/routing_tracks.tcl`` (after the
power grid) remove those tracks, which cut a pass from 4:33 to 3:09 on the
same guides. Cells sit one site apart, so pin access checks each cell alone
(25 s instead of 79 s), and the detailed router reuses global routing's
access points (``-no_pin_access``), which gave the same first pass. The
whole flow took 1124 CPU seconds against 1554 s for the old configuration
run beside it (28% less). Setup slack at slow fell from 40.2 to 27.3 ps,
and every flow row holds. Routing up to M4 only was about 25% cheaper again
but put the clocks on M3 and M4, where the removal check on rstcal_pipe
failed by 13.7 ps at slow. The router still needs four passes (487, 57, 42
and 0 violations), and the flow still takes about 16 to 19 CPU minutes.

13.7 Router threads
-------------------

With the die, placement and router settings of 13.6 the flow gave the same
routed DEF and netlist (byte for byte) on one, two and four threads
(``NUM_CORES``, layout, ``build/runs/me/flowexp``): 17.2 minutes and 994 CPU
seconds on one thread, 13.2 minutes and 1150 s on two, 10.4 minutes and
1165 s on four, beside other runs. The flow now runs on four threads, so that
it no longer ends the spec check last. A lower cell density (utilisation
40% for 55%, placement density 0.5 for 0.65) gave 886 CPU seconds, 11% less, with the same
four router passes, and was not taken; at 30% the flow stopped in global
routing's repair (ODB-0445).

13.8 Router passes
------------------

Two more attempts to cut the router's four passes were run on four and two
threads (layout, ``build/runs/me/flowexp``). Keeping one tie cell for all
259 set pins of the async flip-flops (``SKIP_REPAIR_TIE_FANOUT``) left 2088
cells but 764 violations after the first pass, worse than 487, and was
stopped. Keeping the pin-dense cells out of synthesis (AO221x1, AO32x1,
AND4x1, AND5x1, AO222x2, AOI221x1, OAI221x1) gave 545, 65, 12 and 0
violations, four passes as before. Neither was taken.

13.9 CPU time of the flow
-------------------------

In the clean-clone CI run of cb715fe the flow took 707 s wall and 1159 s CPU
on four threads. Detailed routing took 729 s of it and the steps before it
381 s (global placement 56 s, CTS 48 s, global routing 100 s, final report
29 s). Every run below is a whole flow of ``flow/flow.py --out`` on a private
copy of ``flow/`` and ``rtl/`` (layout, run folders under
``build/runs/flowcpu``), unless it is marked as a router run on a saved
``5_1_grt.odb`` (``build/runs/flowcpu/drt``). The machine is shared, and the
same flow on one thread read 947 and 1013 CPU s in two runs with the same
routed DEF, so only runs made side by side are compared to better than about
8%.

**Router passes**

The router's own schedule (``strategy()`` in ``FlexDR.cpp``) rips up and
reroutes every net in every tile in its first three iterations (ripup mode
ALL) and turns to the tiles that hold violations only from the fourth. It
stops early only when a pass ends clean. The logic therefore always pays for
three whole-die passes (about 2.7, 4.0 and 2.6 CPU minutes on one thread)
unless the first or the second pass leaves no violation. Fewer violations
make the passes cheaper, because a tile reroutes up to three times while it
holds violations, and they shorten the tail (42 violations after the third
pass took a 45 s fourth pass, 7 took 16 s), but they remove no pass. In a pass of the first iteration
the tiles spent 76 s building their maze and checker and 99 s routing
(``-verbose 2``, router run ``it0_v2``).

Two things make a pass expensive. The M4 and M5 tracks (48 nm pitch, 12 nm
offset) miss the 36 nm grid of M1 to M3, so they add their own rows and
columns of maze nodes on every layer. The M1-M2 rail connections of the
power grid are 80 via arrays of 594 cuts, 47,520 V1 cuts that every tile
loads.

**Attempts**

.. list-table:: Flow CPU time, router passes and rows
   :header-rows: 1

   * - Run
     - Threads
     - CPU, wall (s)
     - Router CPU (s) and violations after each pass
     - Rows
   * - ``base_t1``, configuration of cb715fe
     - 1
     - 947, 950
     - 624: 487, 57, 42, 0
     - met, setup 27.3 and 275.6 ps, hold 66.4 and 29.7 ps
   * - ``base2_t1``, the same again
     - 1
     - 1013, 1024
     - 644: 487, 57, 42, 0
     - met, same DEF and netlist
   * - ``u40d50_t1``, utilisation 40%, density 0.50, beside ``base_t1``
     - 1
     - 872, 876
     - 534: 500, 43, 7, 0
     - met, setup 45.4 and 284.9 ps, hold 49.5 and 21.2 ps
   * - ``tracksA_t1``, M4 and M5 tracks on the 36 nm grid at 72 nm pitch,
       beside ``base2_t1``
     - 1
     - 813, 821
     - 453: 785, 54, 54, 0
     - hold -22.4 and -11.6 ps, failed
   * - ``tracksB_t1``, M5 tracks alone moved
     - 1
     - 1145, 1149
     - 855: 571, 37, 43, 3, 3, 0, the last pass (stubborn tiles) 319 s
     - met, setup 22.4 ps at slow
   * - ``tracksC_t1``, M4 tracks alone moved
     - 1
     - stopped
     - none
     - global routing's repair crashed (ODB-0445, undo of a non-default
       rule)
   * - ``u40tracksA_t1``, 40% and 0.50 with the tracks of ``tracksA``,
       beside ``u40rep_t1``
     - 1
     - 907, 928 against 945, 966
     - 562 against 607: 686, 56, 24, 1, 1, 0
     - met, hold 11.1 and 1.5 ps
   * - ``base_t2``, configuration of cb715fe
     - 2
     - 1114, 752
     - 797: 487, 57, 42, 0
     - met
   * - ``safe_t2``, steps up to global routing on one thread, no ORFS stage
       reports
     - 2
     - 1066, 718
     - 769: 487, 57, 42, 0
     - met, same DEF and netlist as ``base_t1``
   * - ``safeu40_t2``, as ``safe_t2`` with 40% and 0.50
     - 2
     - 982, 686
     - 669: 500, 43, 7, 0
     - met, as ``u40d50_t1``

The moved tracks cut each whole-die pass by 20 to 30%, but every change of
the layout also moves the removal check of ``rstcal_pipe[1]`` (reset from
``rst2g_pipe[1]``), which the flow's repair does not hold (13). With the
tracks of ``tracksA`` it failed by 22.4 ps at slow and 11.6 ps at fast, and
with those of ``u40tracksA`` it kept 1.5 ps at fast. A layout change can also leave a few violations to
the router's stubborn-tile pass, which took 1.5 to 5.3 CPU minutes here for
one to three violations. Neither track plan was taken.

Router runs on the saved global routing of ``base_t1`` (``build/runs/flowcpu/
drt``):

- A schedule of single router steps (``detailed_route -single_step_dr`` and
  ``drt::step_dr``) that keeps the first pass and goes straight to the
  router's violation passes gave 487, 8, 1, 1 and 0 violations, but the last
  pass was a stubborn-tile pass of 406 s, 808 s in all against 624 s
  (``e1_base``). On the global routing of ``u40d50_t1`` it took 400 s against
  534 s (``e1_u40``). The single-step interface is marked in OpenROAD as
  meant for router development, and it was not taken.
- The first pass on two threads took 212 s of CPU, and 225 s with
  ``OMP_WAIT_POLICY=PASSIVE`` (``it0_t2_default``, ``it0_t2_passive``). On one
  thread it takes 162 to 203 s.

Steps other than the router, rerun one at a time on the results of
``base_t1`` (``build/runs/flowcpu/steps`` and ``steps2``):

- Global placement took 26.4 s of CPU on one thread and 35.8 s on two, in
  26.7 and 29.1 s wall (37.7 s with ``OMP_WAIT_POLICY=PASSIVE``). CTS took
  42.1 and 51.5 s (45.1 and 46.2 s wall), global routing 87.2 and 97.0 s
  (89.3 and 65.0 s wall). In the CI run on four threads, global placement
  took 55.6 s of CPU and 36 s wall.
- ``SKIP_REPORT_METRICS = 1`` saved 34 s of CPU over seven steps, run side
  by side (floorplan 1.2 s, placement 12.2 s, CTS 8.2 s, global routing
  7.9 s, final report 4.4 s).
- Leaving out the IR drop analysis of the final report (empty
  ``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES``) saved 4 s. It was not
  taken.
- Every OpenROAD step reads the ten Liberty files of the two corners, 6.4 s
  of CPU each time and about 100 s in a flow. Uncompressed copies read no
  faster (7.1 s).

**Change**

The flow runs up to global routing on one thread and from detailed routing on
``THREADS`` (``flow/flow.py``), and the ORFS stage reports are left out
(``SKIP_REPORT_METRICS``). The routed DEF and netlist are the same as before
(``safe_t2`` against ``base_t1`` and ``base_t2``), and on two threads the flow
took 1066 s of CPU against 1114 s. The CI run on four threads spent 381 s of
CPU outside the router, against 201 to 248 s for the same steps in these
runs, so the change should save more there than on two threads.

Utilisation 40% with placement density 0.50 cut the flow on two threads to
982 s of CPU (``safeu40_t2``, 12% below ``base_t2``), with the same four
router passes and every row met. The die grows from 23.4 to 27.1 um
square.
That density is now the flow's own (``flow/config.mk``): with CI over its
CPU time (10.23) the 12% counts for more than the die, which no row bounds,
and the slow corner's setup slack grows from 27.3 to 45.4 ps while the hold
slack falls from 66.4 and 29.7 to 49.5 and 21.2 ps (``u40d50_t1``, one
thread). 13.7 left it out when CI was within its time.
