=================
ZARDO design notes
=================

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

The run helper of ``model/zardo/spice.py`` first treated every line ending in
"failed" as fatal, so the warning "Dynamic gmin stepping failed", after which
source stepping converged, voided the slow-corner inverter run of the tables.
The helper now fails on ngspice's errors and on failed measures only.

1.3 Run folders given as relative paths
---------------------------------------

ngspice runs inside the run folder, so the header and netlist includes,
written relative to the project root, were not found when a relative folder
was given. The run helper now resolves the folder first.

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

5.8 Swing search at the range end at the slow corner (open)
-----------------------------------------------------------

At ss and 100 C the swing search ends at code 127 with ZQ at 0.442 V against
VREF 0.450 V (lane, ss_0v665_100c). vbndrv reaches 0.655 V under a 0.665 V
supply there, because the tails run at 25 uA a fin, which needs a Vgs near
VDD at that corner. Raising the DAC's unit current by 9% moved the typical
code from 62 to 52 and the fast code from 20 to 13, but the slow corner still
ended at 127, so the change was taken back. The tails need a lower current
density (more fins a unit) in the output stage, the replica and the bias
together. The lane still sends PRBS7 with no error at ss on code 127, with a
69.6 mV eye. The item stays on the pending list.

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
