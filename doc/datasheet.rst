===============
ZARDO datasheet
===============

1. Description
==============

ZARDO is a 16 Gb/s NRZ current-mode (CML) transmitter slice, from a 32-bit
parallel word to the pads, for board and short-cable links between
accelerator chips. It is a pre-layout design on the ASAP7 predictive FinFET
models at 0.7 V. One build drives a 4 dB package-to-package route and a 14 dB
board trace with a connector (both losses at 8 GHz) through a three-tap FFE.

The swing and termination of a CML driver drift with process, supply and
temperature. ZARDO applies the resistance compensation of off-chip drivers
(VLSI-2: Off-chip Driver/Receiver Design, sections "Impedance Control" and
"Buffer Resistance Compensation") to its output stage. A replica of the stage
is compared against a precise resistor (RCAL) and a reference voltage (VREF).
At bring-up the logic sets a 6-bit termination code and a 7-bit swing code by
successive approximation, and a background loop then tracks both in one-LSB
steps while data flows. The replica is separate from the output stage and
carries no data, so tracking does not pause traffic. It shares the stage's
tail bias, and each switch of the replica between termination and swing
moves the output level by at most 2.14% (schematic, CI run of 446e1ce,
section 5.3).

The slice is built from the blocks below. Every analog block is a
hand-written ngspice subcircuit, and the logic is synthesisable
SystemVerilog.

::

    word[31:0] 500 MHz -> logic 32:8 @ 2 GHz -> 8 kit flip-flops on ck2g
      -> CMOS 8:2 tree (6 x zardo_mux2_cmos) -> even, odd at 8 Gb/s
      -> 7 half-rate CML latches (zardo_latch_cml) -> pre, main, post pairs
      -> 3 CML 2:1 muxes with tap pre-drivers (zardo_mux_cml) -> 3 x 16 Gb/s
      -> output stage (zardo_driver: tap DACs 32/15/7 units, 6-bit termination)
      -> 150 fF pads -> channel -> 150 fF pads -> 50 ohm to VTT

    bench clock 8 GHz -> zardo_clkbuf (ck8) -> muxes, zardo_div2 (4 GHz) -> zardo_div2 (2 GHz)
      ck8 -> two delay stages and a buffer (ck8l) -> latches
      -> two zardo_cml2cmos (4 and 2 GHz) -> tree, ck2g to the logic
    rst_n -> divider reset only

    zardo_bias: vbncore (fixed) -> clock chain, latches, muxes
                vbndrv (7-bit swing DAC) -> output stage, replica
    zardo_replica: 0.15 replica, 6:5 ZQ mirror, 1/4 termination leg,
                   comparator input mux, ZQ pad (RCAL), VREF
      -> zardo_comparator (StrongARM, 6-bit offset trim, 125 MHz) -> calibration logic

No analog block is drawn yet. Every figure in this datasheet comes from the
transistor schematics in ngspice, from the link model and its calibration
plant, from the logic under cocotb and Icarus, or from the logic's routed
layout in the OpenROAD flow, and each says which.

2. Operating conditions
=======================

2.1 Corners
-----------

The design is judged at the three corners below, which are locked with the
limits. Resistors and capacitors are ideal and spread with the corner
(``rscale`` and ``cscale``). RCAL, VREF, the far-end terminations and the
channels are bench parts and do not spread.

.. list-table:: Corners
   :header-rows: 1
   :widths: 22 12 12 16 12 12 12

   * - Corner
     - Process
     - VDD
     - Temperature
     - rscale
     - cscale
     - wire
   * - tt_0v700_25c
     - tt
     - 0.700 V
     - 25 °C
     - 1.0
     - 1.0
     - 1.0
   * - ss_0v665_100c
     - ss
     - 0.665 V
     - 100 °C
     - 1.2
     - 1.2
     - 1.0
   * - ff_0v735_0c
     - ff
     - 0.735 V
     - 0 °C
     - 0.8
     - 0.8
     - 1.0

The output resistance and the rows of the codes' margins and LSBs are also
run at both temperature ends (0 and 100 °C) at each corner's process and
supply. The
calibration plant is fitted to transistor runs of the replica and comparator
at 0, 50 and 100 °C and at VDD and VDD ± 5% at the corner's process.
Mismatch is a threshold offset of 15 mV sigma on a one-fin device, divided by
the square root of the fin count and drawn from fixed seeds.

2.2 Bench conditions
--------------------

The benches drive and load the slice as listed below.

.. list-table:: Bench conditions
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Condition
   * - Bench clock
     - 8 GHz through 50 ohm per side, 0.3 V a side with its high level at
       VDD, 15 ps edges, 50% duty at tt, 49% at ss and 51% at ff
   * - Data inputs of the tree
     - eight kit flip-flops (DFFHQNx1) on ck2g, each fed by a kit inverter
   * - Far end
     - 150 fF pad and 50 ohm to VTT = VDD on each side
   * - RCAL
     - 450 ohm from the ZQ pad (150 fF) to VSS
   * - VREF
     - 0.450 V through 1 kohm
   * - Comparator clock
     - 125 MHz (cmpck), through a kit inverter
   * - Selects while tracking
     - selterm and selcur four comparator cycles each, the trim on the two
       dead-band thresholds in turn, each stepping 150 ps after the clock
       source's edge that raises cmpck, with 30 ps edges (select bench,
       data static, taps at zero, the stage into the short channel)

2.3 Wire loads
--------------

Every net carries a capacitor to ground of ``{C*wire*cscale}``, with C from
the wire-load table of the ZARDO architecture (section 2), given below. The
factor ``wire`` is 1 at every corner. Section 7 gives the margins with every
wire load doubled.

.. list-table:: Wire loads
   :header-rows: 1
   :widths: 60 40

   * - Net class
     - C
   * - Net inside a leaf cell
     - 0.15 fF
   * - Net between neighbouring cells of one block
     - 1 fF
   * - 8 GHz clock spine, each side
     - 5 fF
   * - Pre-driver to output stage, each side
     - 3 fF
   * - Output stage to pad, each side
     - 10 fF
   * - Bias and code lines
     - 2 fF

3. Pins
=======

3.1 Analog top
--------------

The analog top (``zardo_tx``) has the pins below. Code buses are separate
pins, most significant bit first.

.. list-table:: Pins of zardo_tx
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Function
   * - ckinp, ckinn
     - in
     - 8 GHz CML bench clock
   * - rstb
     - in
     - rst_n, active low. It resets only the dividers.
   * - en
     - in
     - enable of the core bias (vbncore)
   * - d0 to d7
     - in
     - serial bits from the logic at 2 Gb/s each, d0 sent first
   * - ck2g
     - out
     - 2 GHz CMOS clock to the logic
   * - pre2 to pre0, main5 to main0, post3 to post0
     - in
     - tap weights in units (250 µA a unit at nominal swing)
   * - term5 to term0
     - in
     - termination code of the output stage and the replica leg
   * - swing6 to swing0
     - in
     - swing code of the bias DAC (vbndrv)
   * - selterm, selcur, seltrim
     - in
     - comparator input select: termination, swing or offset trim
   * - zq
     - inout
     - ZQ pad, RCAL to VSS
   * - vref
     - in
     - reference of the swing step
   * - cmpp, cmpn
     - out
     - comparator inputs, for observation
   * - cmpck
     - in
     - comparator clock, 125 MHz
   * - trim5 to trim0
     - in
     - comparator offset trim, sign-magnitude (trim5 the sign)
   * - cmpout
     - out
     - comparator decision
   * - txp, txn
     - out
     - transmitter pads
   * - vdd, vss
     - supply
     - 0.7 V supply, and the ground of the pads and wire loads
   * - vssbias, vssclock, vssdivider, vssconverter, vsstree, vsslatch
     - ground
     - grounds of the bias, the clock buffer and delay stages, the dividers,
       the converters, the CMOS tree and the seven latches
   * - vssmain, vsspost, vsspre
     - ground
     - grounds of each tap's mux and pre-driver, with its enable gates
   * - vssdriver, vssreplica, vsscomparator
     - ground
     - grounds of the output stage, the replica and the comparator

3.2 Logic
---------

The logic's top (``zardo_digital``) has the ports below. It runs on ck2g and
on two clocks divided from it, ckword (500 MHz) and ckcal (125 MHz). ckcal
leaves the logic as cmpck.

.. list-table:: Ports of zardo_digital
   :header-rows: 1
   :widths: 24 10 10 56

   * - Port
     - Width
     - Direction
     - Function
   * - ck2g
     - 1
     - in
     - 2 GHz clock from zardo_tx
   * - rst_n
     - 1
     - in
     - reset, released two ck2g edges after rst_n rises, then in each
       divided domain on its own clock
   * - cmpout
     - 1
     - in
     - comparator decision, taken on the falling edge of ckcal
   * - reg_addr, reg_wdata, reg_we
     - 4, 16, 1
     - in
     - register port, taken on the rising edge of cmpck
   * - reg_rdata
     - 16
     - out
     - register addressed at the previous rising edge of cmpck
   * - word_sel
     - 1
     - in
     - 0 sends PRBS7 (x^7 + x^6 + 1), 1 sends word
   * - word
     - 32
     - in
     - parallel word, taken on the rising edge of ckword
   * - ckword
     - 1
     - out
     - 500 MHz word clock
   * - d
     - 8
     - out
     - serial bits to the tree, d[0] sent first
   * - term, swing, trim
     - 6, 7, 6
     - out
     - codes to the output stage, replica and comparator
   * - selterm, selcur, seltrim
     - 1 each
     - out
     - comparator input select
   * - cmpck
     - 1
     - out
     - comparator clock (ckcal)
   * - pre, main, post
     - 3, 6, 4
     - out
     - tap weights in units
   * - data_en
     - 1
     - out
     - bring-up finished, tracking runs
   * - cal_step
     - 3
     - out
     - bring-up step, coded as in STATUS
   * - cal_fail, fail_step, fail_range
     - 1, 2, 1
     - out
     - failure flag, failed step and its cause, as in STATUS

4. Register map
===============

Addresses are four bits and data sixteen. The registers are listed below
with each field on a line of its own, its bits, reset value and access.
Bits not listed read 0.

.. list-table:: Registers
   :header-rows: 1
   :widths: 8 13 12 7 7 7 46

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CTRL
     - restart
     - 0
     - 0
     - W
     - writing 1 runs bring-up again from the trim step, with data_en low.
       It reads 0.
   * -
     -
     - track_en
     - 1
     - 1
     - RW
     - tracking moves the codes
   * -
     -
     - preset_sel
     - 3:2
     - 0
     - RW
     - tap weights applied: 0 LONG, 1 SHORT, 2 or 3 TAPS
   * - 0x1
     - LONG
     - main
     - 5:0
     - 34
     - RW
     - main tap of the long preset, in units
   * -
     -
     - post
     - 11:8
     - 14
     - RW
     - post tap of the long preset, in units
   * -
     -
     - pre
     - 14:12
     - 0
     - RW
     - pre tap of the long preset, in units
   * - 0x2
     - SHORT
     - main
     - 5:0
     - 43
     - RW
     - main tap of the short preset, in units
   * -
     -
     - post
     - 11:8
     - 5
     - RW
     - post tap of the short preset, in units
   * -
     -
     - pre
     - 14:12
     - 0
     - RW
     - pre tap of the short preset, in units
   * - 0x3
     - TAPS
     - main
     - 5:0
     - 32
     - RW
     - main tap set by software, in units
   * -
     -
     - post
     - 11:8
     - 0
     - RW
     - post tap set by software, in units
   * -
     -
     - pre
     - 14:12
     - 0
     - RW
     - pre tap set by software, in units
   * - 0x4
     - FORCE_TERM
     - code
     - 5:0
     - 32
     - RW
     - termination code applied while forced
   * -
     -
     - force
     - 15
     - 0
     - RW
     - 1 overrides the termination code
   * - 0x5
     - FORCE_SWING
     - code
     - 6:0
     - 64
     - RW
     - swing code applied while forced
   * -
     -
     - force
     - 15
     - 0
     - RW
     - 1 overrides the swing code
   * - 0x6
     - FORCE_TRIM
     - code
     - 5:0
     - 0
     - RW
     - trimmed comparator threshold applied while forced, sign-magnitude
   * -
     -
     - force
     - 15
     - 0
     - RW
     - 1 overrides the trim code
   * - 0x7
     - BAND
     - band_term
     - 2:0
     - 1
     - RW
     - tracking dead band of the termination, in trim steps
   * -
     -
     - band_swing
     - 6:4
     - 2
     - RW
     - tracking dead band of the swing, in trim steps
   * - 0x8
     - TIMEOUT
     - timeout
     - 7:0
     - 16
     - RW
     - time-out of each search step, in units of 16 ckcal cycles (128 ns)
   * - 0x9
     - STATUS
     - step
     - 2:0
     - 0
     - R
     - 0 idle, 1 trim, 2 termination, 3 swing, 4 tracking, 5 stopped
   * -
     -
     - data_en
     - 3
     - 0
     - R
     - bring-up finished, tracking runs
   * -
     -
     - fail_step
     - 5:4
     - 0
     - R
     - failed step: 0 none, 1 trim, 2 termination, 3 swing
   * -
     -
     - fail_range
     - 6
     - 0
     - R
     - cause of the failure: 1 code at a range end with the comparator
       working, 0 time-out
   * -
     -
     - refused
     - 7
     - 0
     - R
     - the last write to LONG, SHORT or TAPS was refused
   * - 0xA
     - CODES
     - term
     - 5:0
     - 32
     - R
     - termination code on the pins
   * -
     -
     - swing
     - 14:8
     - 64
     - R
     - swing code on the pins
   * - 0xB
     - TRIM
     - trim
     - 5:0
     - 0
     - R
     - trimmed comparator threshold

A write to LONG, SHORT or TAPS whose units add up to more than 48 is refused,
and the register keeps its value. An override takes effect at once, its
search step is skipped at the next bring-up, and tracking leaves that code
alone until the override is released. The presets are the reset values of
the logic and come from the link model's FFE training at the typical corner
(``make training``), run on the driver before the repair of section 6.1:
main 34, post 14 and pre 0 for the long channel, and main 43, post 5 and pre
0 for the short one. On the segmented stage (``make training`` at commit 769ed61,
model) the training finds main 33, post 15 and pre 0 for the long channel,
with a model eye of 91.9 mV by 0.45 UI, and main 41, post 6 and pre 1 for
the short one, with 225.2 mV by 0.65 UI. The presets were kept, one or two
units from those searches, and every row of the presets holds.

5. Calibration and tracking
===========================

5.1 Measurements
----------------

The comparator input mux in the replica connects one of three pairs to the
comparator, and the logic reads one decision per ckcal cycle. The pairs and
the balance that each step seeks are given below.

.. list-table:: Comparator inputs
   :header-rows: 1
   :widths: 14 20 66

   * - Step
     - Select
     - Balance
   * - Offset trim
     - seltrim
     - both inputs on vmid (9/13 of VDD, an ideal divider)
   * - Termination
     - selterm
     - ZQ against vmid. The replica leg, four times the resistance of one
       side's termination at the same code, runs from VDD to ZQ, so ZQ
       reaches vmid when the leg is 200 ohm and a side 50 ohm.
   * - Swing
     - selcur
     - ZQ against VREF. The replica current is mirrored into RCAL through a
       regulated mirror, so ZQ reaches 0.450 V at 1 mA, which is 8 mA in the
       main tap at 32 units (400 mVppd).

The calibration plant of the link model (``model/zardo/plant.py``) holds the
same measurement in closed form. With a leg conductance g(term) and a replica
current i(swing), each linear in its code and scaled by a drift factor
1 + t1 dT + t2 dT^2 + v1 dV (dT from 50 °C, dV the relative supply error):

* termination step: ZQ = VDD g / (g + 1/RCAL), against 9/13 VDD,
* swing step: ZQ = k i RCAL, against VREF, with k the mirror ratio,
* decision: high when cmpp - cmpn + offset(T) - trim + noise > 0.

A high decision means that ZQ reads above its reference, so the code is too
high. The plant is fitted at each corner to the transistor runs of section
2.1, and the logic's codes on it are compared with the transistor replica's
own decision by the calibration rows.

5.2 Bring-up
------------

The dividers leave reset with the rst_n pin, because the logic's clocks come
from them. Once ck2g runs, the logic leaves reset and the sequencer runs the
steps below in order, skipping any step whose code is forced. Each search
takes one comparison every two ckcal cycles (16 ns).

.. list-table:: Bring-up steps
   :header-rows: 1
   :widths: 16 12 12 60

   * - Step
     - Code
     - Comparisons with no retry
     - Search
   * - Offset trim
     - trim, 6 bits
     - 8
     - The decision at code 0 sets the sign, then bits 4 to 0 are set in
       turn and each is kept while the decision matches the first. The code
       is then bracketed by its two neighbours.
   * - Termination
     - term, 6 bits
     - 8
     - Successive approximation from code 32, then the bracket check.
   * - Swing
     - swing, 7 bits
     - 9
     - Successive approximation from code 64, then the bracket check.
   * - Tracking
     - term and swing
     - continuous
     - data_en is asserted, and tracking starts (section 5.3).

A step fails when it does not finish within its time-out (TIMEOUT, 2.05 µs at
reset), or when its code ends at either end of its range while the whole trim
still moves the comparator. A failed step stops the sequence, returns the
swing code to 64, keeps data_en low and reports the step and the cause in
STATUS until a restart or a reset.

5.3 Tracking
------------

Tracking compares on every ckcal edge. Four comparisons of the termination
are followed by four of the swing, and each group alternates between two
thresholds set with the trim, one dead band above and one below the trimmed
threshold (BAND, in trim steps). A code moves by one LSB only when all four
of its decisions lie on the same side of both thresholds, so each code can
move one LSB every 64 ns and a settled code does not dither. Tracking stops
moving the codes while track_en is low.

The replica's tail takes its gate voltage from vbndrv, the bias of the
output stage's tails, so each select change reaches the output level. While
selcur is low and the ZQ mirror is off, a keeper carries the replica's
current, so the replica's tail stays in saturation and draws no charge from
vbndrv. What remains is the bias switch of the replica's two amplifiers,
which charges their tail gates from vbndrv as selcur rises, and the
keeper's release. With data static, the taps at zero and the stage into the
short channel, the output level dips by at most 2.14% at ff, 1.71% at tt
and 1.42% at ss, each at 0 °C, 38 ps to 0.78 ns after selcur rises, and by
at most 0.36% after it falls (row tracking_select_swing, at 0 and 100 °C,
CI run of 446e1ce, schematic), against the 6% that the specification
allows while tracking. The keeper adds about 0.4 mW while tracking.

The code ranges and steps are given below.

.. list-table:: Codes
   :header-rows: 1
   :widths: 16 10 30 44

   * - Code
     - Bits
     - Step
     - Range
   * - term
     - 6
     - at most 1.5% of 50 ohm
     - resistor spread ± 20% and switch spread
   * - swing
     - 7
     - at most 1.2% of the working current
     - 0.5 to 1.5 times nominal (see section 12)
   * - trim
     - 6
     - at most 3 mV
     - at least ± 45 mV
   * - main, post, pre
     - 6, 4, 3
     - one unit
     - 0 to 32, 0 to 15, 0 to 7, at most 48 in all

6. Results by row
=================

Every row of the specification and of the configuration is given below on
one line, with its limit and its least, typical and greatest figure over the
corners where it applies, its unit, its margin and the source of its figures.
The binding rows and their limits are those of the specification, and no
limit is eased. Schematic figures are ngspice runs of the transistor
schematics. Model figures come from the link model or its calibration plant,
fitted to transistor runs at the same corner. Logic figures come from the RTL
under cocotb and Icarus, and layout figures from the logic's routed layout in
the OpenROAD flow. No analog block is drawn, so no analog figure comes from an
extracted layout. The tables are generated from a whole ``signoff run`` by
``make datasheet``, and name the run at their head.

.. include:: datasheet_rows.rst
   :end-before: .. open items

6.1 Output stage
----------------

Every row of the specification is met at every corner where it applies in
the CI run of 446e1ce. Two items of its spec check are missed, both rows of
the configuration, and stand on the pending list (section 12).

Each tap's DAC is segmented. Every binary group of every tap has its own
pair at 30 rvt fins a unit, and every unit's tail is switched at its gate
above a foot switch, so no pair changes its current density with the code
and no switch channel sits on a common source. Every main code from 17 to
the largest preset's and every post and pre code delivers its units within
-0.80 to +1.43% at its transition level, at every corner and temperature
end (row dac_units), where main 31 delivered 26.3 units at ss before (ZARDO
design notes, 5.22 to 5.29). A tap at code zero turns its mux and
pre-driver off, and rests its pair's gates on vss.

The tap branches of the conducting side present 0.37 to 1.03 kohm against
the review's 2 kohm (review_s2_branches). Output resistance at DC is met
without it over every side and data state of the taps at zero and both
presets, at every corner and temperature end and at the drift points,
because the termination rises with its own drop (design notes, 5.16 and
5.19). At 8 GHz it is not: each side's 1/Re(Y) reads 43.4 to 51.4 ohm
against 46 to 54 ohm (rout_nyquist), lowest on the conducting side in the
presets' transition bits, where the off groups' pairs, half on with no
current, hang their source nodes on the pad. At 12.5 GHz it reads 40.2 ohm
at worst (``rout_12g5_ohm``, printed with no row).

The short route on transistors carries PRBS7 with no error and an eye of
200.3 mV by 0.65 UI at ss. The energy at tt is 1.643 pJ/bit, so its
stretch row of 1.3 pJ/bit is missed. Its split by block is given in the
table of section 6 (energy by block). The long-channel eye at ss (82.1 mV)
meets its stretch of 60 mV. The swing does not leave 6% in the 5% supply
steps at any corner, so the time back reads 0 µs. With the codes frozen at
calibration, the drift points move the swing and the output resistance
beyond the tracking rows (``drift_frozen_*``, printed with no row), so those
rows fail with tracking off.

6.2 Codes and lane runs
-----------------------

The termination, swing and trim codes come from the logic's own bring-up on
the plant fitted at the corner. They are given below for the CI run of
446e1ce. They agree with the transistor replica's own decision within one LSB
at every corner and temperature end.

.. list-table:: Codes after bring-up
   :header-rows: 1
   :widths: 28 24 24 24

   * - Code
     - tt_0v700_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - term
     - 29
     - 57
     - 8
   * - swing
     - 63
     - 107
     - 23

The logic's drift case then holds the codes at each drift point (0, 50 and
100 °C by VDD ± 5% at the corner's process), and the transistor stage runs
there with them.

Each lane sends 254 PRBS7 bits through the long channel and compares them
from 6.5 ns after the first ck2g edge. That start comes from design runs of
381 bits on an earlier stage (design note 10.14), and no CI run checks that
the far end has settled by then. During
the run it steps the termination and the swing code across the code pair
with the most switching bits in the range that the plant holds from 0 to
100 °C (31 to 32 at tt), and switches the replica from termination to swing
halfway through the energy window. Every bit is compared at the far end. The
short route compares one PRBS7 period from 4.5 ns. A short run proves no low
error rate, and ngspice's devices are silent in a transient, so section 8
gives the model's estimate instead.

The lanes run at a 2.5 ps maximum step. The same lanes at 1 ps
(``make step-check`` on commit 769ed61, design note 10.31) compare the same
bits with no error, move the eyes by 0.3 to 3.1 mV, the main edge by 0.1 to
0.22 ps and the interface margins by at most 0.16 ps, and leave every row's
verdict as it is.

7. Wire loads doubled
=====================

The wire-load study (`ZARDO wire-load study <wire_loads.rst>`_) runs every
bench at every corner where its rows apply with every wire load doubled
(wire = 2), about where extracted routing would put the nets, and compares
every row with a whole run at wire = 1. The wire-2 runs are of commit
5032621 (``make wire-study``) and the wire-1 figures come from the CI run of
b36069e, with the same circuits. The logic and flow rows, on which no wire
load bears, are not judged there.

Every row with a figure at wire = 2 holds, but review_s2_branches, which is
missed at both loads. The lane at ff stalled at wire = 2 with "timestep too
small" at the clock input (ZARDO design notes, section 10.19), so the lane's
rows have no wire-2 figure at ff, and the eyes at 1e-12 were added after
both runs. The rows with the least margin at wire = 2 are given below
(schematic, and model for the short eye).

.. list-table:: Rows with the least margin at wire = 2
   :header-rows: 1
   :widths: 26 18 16 14 14

   * - Row
     - Corner
     - Limit
     - Wire 1
     - Wire 2
   * - comparator_trim_range
     - ff_0v735_0c
     - at least 45 mV
     - 61.5 mV
     - 46.2 mV
   * - review_r7_main_edge
     - ss_0v665_100c
     - at most 12 ps
     - 10.59 ps
     - 10.91 ps
   * - short_eye_model
     - ss_0v665_100c
     - at least 200 mV
     - 210.3 mV
     - 215.0 mV
   * - rout
     - tt_0v700_25c
     - 46 to 54 ohm
     - 53.22 ohm
     - 53.22 ohm

The long-channel eye at ss reads 85.0 mV at wire = 2 against 84.7 mV, and
the energy at tt 1.536 pJ/bit against 1.534. The trim range keeps 1.2 to
3.1 mV over its limit, because the wire load on the floating trim plates sits
in series with the trim capacitors.

8. Error-rate estimate
======================

The transistor lane compares 254 PRBS7 bits at each corner, after a warm-up,
and counts errors. A run of that length proves no low error rate, and
ngspice's devices add no noise in a transient, so no error rate is claimed
from the lane.

The link model estimates the eye at an error rate of 1e-12 instead
(``model/zardo/link.py``), against the jitter and noise budget below. The
deterministic terms are applied to the model's edges. The duty-cycle error
makes the bits of one half of the 8 GHz clock 1.25 ps shorter and those of
the other half 1.25 ps longer, so every edge moves by 0.625 ps, and the pre
and post taps switch the lane's tap skew before or after the main tap. The
random terms are Gaussian and add in power. Random jitter reaches the slicer
through the slope of each bit's sample.

.. list-table:: Jitter and noise budget at the far-end slicer
   :header-rows: 1
   :widths: 24 18 58

   * - Term
     - Value
     - Source
   * - Random jitter, clock source
     - 0.3 ps rms
     - Assumed. The 8 GHz clock comes from an LC PLL outside the slice.
   * - Random jitter, on-chip path
     - 0.1 ps rms
     - Assumed for the CML clock buffer, muxes and output stage. It is
       about six times the clock buffer's own thermal jitter at ss, from a
       ``.noise`` design run at its crossing (design notes).
   * - Duty-cycle error
     - 1.25 ps on every other bit
     - The bench clock's duty cycle of 50 ± 1% in the specification, 1% of
       its 125 ps period.
   * - Tap skew
     - ``tap_skew_ps`` of the lane
     - The spread of the pre, main and post taps' crossings after the clock
       edges, measured in the lane at the same corner.
   * - Noise of the output stage, channel and terminations
     - ``noise_far_mv_long``, ``noise_far_mv_short``
     - A ``.noise`` run of the output stage at the route's codes and preset
       (every tap on one side), with its channel and both terminations,
       integrated from 1 MHz to 16 GHz at the far end, differential.
   * - Noise of the receiver
     - 1 mV rms
     - Assumed, input-referred. The far-end receiver is outside the slice.

Supply-induced jitter, crosstalk and the receiver's own offset and jitter are
not in the budget.

At each sampling phase the model takes every bit's sample and slope from its
waveform with the deterministic terms in place, over two PRBS7 periods. With
the slicer at a level y, a bit whose sample lies a distance d from y on its
own side is read wrong with probability Q(d / sigma), and one on the wrong
side with 1 - Q(d / sigma). Sigma combines the noise with the random jitter
times the sample's slope, and the error rate is the mean over the bits. The
height at 1e-12 is the span of slicer levels whose rate stays at or below
1e-12 at the best phase. The width is the span of phases whose rate stays at
or below 1e-12 with the slicer at zero. Both figures are the worse of the two
assignments of the short bit to the clock halves and of the two signs of the
skew. They are estimates from a linear model, fitted at each corner to the
schematic, and not counted errors.

The lane bench prints the estimate at every corner for both routes, the long
channel with the long preset and the short channel with the short preset, on
the drivers it fitted and the bits it sent. The figures are given below by
name, and their values at each corner are those of the run in section 6.

.. list-table:: Figures of the estimate
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - ``ber_height_mv_long``, ``ber_height_mv_short``
     - Eye height at 1e-12, mV, at the best phase (model)
   * - ``ber_width_ui_long``, ``ber_width_ui_short``
     - Eye width at 1e-12, UI, slicer at zero (model)
   * - ``ber_rj_ps``, ``ber_duty_edge_ps``, ``ber_tap_skew_ps``
     - Random jitter in total, duty-cycle error and tap skew taken
   * - ``ber_noise_mv_long``, ``ber_noise_mv_short``
     - Noise in total at the slicer, transmitter and receiver
   * - ``noise_far_mv_long``, ``noise_far_mv_short``
     - Far-end noise of the ``.noise`` run (schematic)

The long route's eye at 1e-12 must be at least 40 mV high and 0.5 UI wide at
every corner (rows ``ber_height_long`` and ``ber_width_long``). The bathtub
of section 9 draws the same estimate against phase on the long channel.

9. Plots
========

The channels' loss and pulse response come from the model and from their
ngspice ladders.

.. figure:: plots/channels.png
   :width: 90%

   Channel loss and pulse response, model and ladders.

The far-end eyes of the transistor lane over the long channel are shown
below at each corner. They are drawn by ``make bathtub`` from the lane
waveforms of the CI run of 446e1ce, with no simulation of their own.

.. figure:: plots/eye_long_tt_0v700_25c.png
   :width: 70%

   Far-end eye, long channel, tt_0v700_25c (schematic).

.. figure:: plots/eye_long_ss_0v665_100c.png
   :width: 70%

   Far-end eye, long channel, ss_0v665_100c (schematic).

.. figure:: plots/eye_long_ff_0v735_0c.png
   :width: 70%

   Far-end eye, long channel, ff_0v735_0c (schematic).

The bathtub (``make bathtub``) holds the model's error-rate estimate against
the sampling phase at each corner, with the driver from each lane's own block
run, and marks where the transistor lane's eye closes. Its lower panel holds
the eye height at each phase, model and lane, on the same bits. It was
written from the lane folders of the CI run of 446e1ce, with the budget of
section 8 (model, and schematic for the lane's eye). Drawn from the lane
folders of the release run of bf627f1, with 0.3 ps rms of random jitter and
1 mV rms of noise at the far end as the whole budget, it gave the lane's eye
54.2 to 55.4 ps wide at zero against the model's 56.1 to 56.7 ps, and a best
opening of 122 to 134 mV against the model's 133 to 138 mV.

.. figure:: plots/bathtub_long.png
   :width: 90%

   Bathtub and eye opening against phase, long channel (model and schematic).

The FFE training of the model at the typical corner (``make training`` at
commit 769ed61, on the segmented stage) is drawn below.

.. figure:: plots/training_short.png
   :width: 70%

   FFE training, short channel (model).

.. figure:: plots/training_long.png
   :width: 70%

   FFE training, long channel (model).

The routed logic is drawn by ``make layout-png`` (``flow/layout_png.py``,
with the klayout module) from the final GDS of the flow bench in the CI run
of 7647c68.

.. figure:: plots/logic_layout.png
   :width: 70%

   Layout of the logic (logic's layout).

10. Planted faults
==================

Five slips that a designer could make are kept as patches in
``tests/faults/``. ``signoff run`` applies each to a copy of the project and
reruns the row that must catch it, one corner at a time, after the whole spec
check. CI runs all five, each on the shortest bench that catches it. The
faults and the rows that catch them are given below, with the figures of the
CI run of 446e1ce.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 20 44 36

   * - Fault
     - Slip
     - Caught by
   * - ``tracking_sign``
     - The swing code's tracking step runs the wrong way
       (``rtl/zardo_cal.sv``).
     - logic_bench. The ramp, supply-step, presets and drift cases fail
       (4 failures).
   * - ``replica_mirror_ratio``
     - The ZQ mirror's input device is drawn with the output device's 220
       fins instead of 264, a 1:1 mirror for 6:5, so calibration sets the
       output current about 17% low (``circuits/zardo_replica.sp``).
     - short_eye_model. The model's short eye, whose driver comes from block
       runs at the calibrated codes, falls below 200 mV (182.5 to 197.6 mV).
   * - ``driver_tail_size``
     - The main tap's 32-unit tail is drawn with 1600 fins instead of 1280,
       so the output stage no longer matches the replica
       (``circuits/zardo_driver.sp``).
     - swing. The calibrated swing exceeds 440 mVppd (476.6 to
       502.7 mVppd).
   * - ``comparator_trim_side``
     - Both bit-3 trim capacitors are tied to the opposite drains
       (``circuits/zardo_comparator.sp``).
     - comparator_trim_range. The trim bench's full-scale trim falls below
       45 mV (29.4 to 30.6 mV).
   * - ``flow_early_derate``
     - The flow's on-chip variation derate is set on the late side only, so
       hold is timed and repaired without it (``flow/constraint.sdc``).
     - flow_derate. The routed logic's derate reads 0%.

All five were caught in the CI run of 446e1ce (faults 5 of 5, 3.8 minutes,
the driver_tail_size fault's blocks run at ff last).

11. Release run
===============

``signoff run signoff/zardo.toml --release`` was run once, on a clean clone of
commit bf627f1 with ``shared/`` beside it. It ended ``SIGNOFF FAIL`` (exit 1,
32.5 minutes on 8 cores, 143.5 CPU minutes). Its spec check passed 50 of 51
items, its faults 5 of 5, and its lock and rebuilt checks passed. It failed
because a release admits no open item, and review_s2_branches is missed at
every corner (0.17 to 0.37 kohm against 2 kohm). That row is not one of the
specification's, and carries three recorded attempts and its best figure on
the pending list (design notes, 5.6, 5.9 and 5.10).

The other open items are the project's own, from the plan. They are the swing
DAC's range (attempts in 3.11 and 3.12, best 0.489 to 1.453 against 0.5 to
1.5), the TX node's capacitance (9.3 and 9.6, where the specified pad alone
holds 192 fF of the 180 fF at ss, so it is out of reach behind that pad) and
the replica's current (5.14 and 5.17, 1.2 mA against 1.0 mA, kept for the
replica's mismatch at ff). The comparator bench also stands there. It drives
the comparator through a copy of the replica's trim-mode input path, which
matches zardo_replica with zardo_bias on every trim code of 8 seeds at ss
(7.12, 7.13), rather than through those blocks themselves. Each stands on the
pending list with its best figure.

12. Open items
==============

The items on the pending list are given below. The rows are shown with their
figures in the run of section 6.

.. include:: datasheet_rows.rst
   :start-after: .. open items
