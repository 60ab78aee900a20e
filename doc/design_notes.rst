=================
ZARDO design notes
=================

Each design failure met while building ZARDO is kept here with its cause and
its fix, newest last within each section.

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
