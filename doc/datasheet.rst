GWALIOR-DUO datasheet
=====================

GWALIOR-DUO is a differential parallel class A and class B driver stage for
2.40 to 2.48 GHz on IHP SG13G2. It drives a 50 ohm load through an off-chip
lattice balun, holds its bias from a 10 uA reference, and switches between a
high range (both segments) and a low range (segment 0) with the RANGE pin.

Every figure below is from the extracted core unless it is marked otherwise:
pa_core is drawn in Magic and every bench runs on its extracted netlist, with
the control logic as synthesised sg13g2 cells. The run that made each table
is named with it. Figures from the behavioural model are marked as such.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - RFINP, RFINN
     - input
     - RF
     - Gate-side inputs, each after its off-chip series inductor
   * - RFOUTP, RFOUTN
     - output
     - VDD
     - Cascode drains, fed from the board supply through the off-chip chokes
   * - IREF
     - input
     - VDDB
     - 10 uA reference current, sunk
   * - EN
     - input
     - VDDB
     - 1 enables the stage, 0 pulls every gate and cascode gate to VSS
   * - RANGE
     - input
     - VDDB
     - 1 selects the high range, 0 the low range (segment 1 off)
   * - VDD
     - supply
     -
     - PA supply, 1.35 to 1.65 V (cascode bias branch)
   * - VDDB
     - supply
     -
     - Bias and logic supply, 1.08 to 1.32 V
   * - VSS
     - ground
     -
     - Common ground, four down bonds

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - VDDB (V)
     - Temperature (C)
     - Passives
   * - tt
     - typical
     - 1.5
     - 1.2
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.35
     - 1.08
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.35
     - 1.08
     - -40
     - wcs
   * - fast_hot
     - ff
     - 1.65
     - 1.32
     - 85
     - bcs
   * - fast_cold
     - ff
     - 1.65
     - 1.32
     - -40
     - bcs

Off-chip network
----------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Input series inductors
     - 6.5 nH a side, Q = 10
   * - Input shunt capacitor
     - 0.65 pF cap_cmim across the two inputs, ahead of the inductors
   * - Drain chokes
     - 0.874 nH a side, Q = 10, from the board supply
   * - Lattice balun
     - 4.21 nH arms with 10 pF DC blocks, 1.13 pF (RFOUTN side) and 0.90 pF
       (RFOUTP side) capacitors, about 60 ohm differential into 50 ohm
   * - Package
     - VDD, VDDB and IREF bond wires of 1 nH and 0.2 ohm; VSS through four
       down bonds, 0.25 nH and 0.05 ohm

Electrical characteristics
--------------------------

The figures come from the ``signoff run signoff/pa.toml`` made by ``.ci/run``
on a clean clone of commit ``1066e10``, extracted (pa_core from its layout, with
every wiring capacitance), with the package and the off-chip network above
in every bench. Each cell is the worst figure at that corner: the least for a
lower limit, the greatest for an upper one, and for the stability rows with
the package varied the lesser of the halved and doubled bonds. IMD3 and the
low range P1dB are specified on the schematic and are shown extracted here.

.. include:: results.rst

Quiescent power at tt is 24.1 mW from both supplies, with the reference
excluded. The quiescent current over the corners spans 0.93 to 1.10 times the
typical 16.15 mA, and over the 20 mismatch samples at tt 15.94 to 17.00 mA.
The stability rows give the least mu over 0.1 to 10 GHz of the differential
and common modes.

Compression
-----------

.. image:: compression.png

Output power, gain and PAE against the available input power, high range at
tt and slow_hot and low range at tt, extracted, from the p1db benches of the
same sign-off run (``make plots``).

Safe input power
----------------

Every sg13_lv gate stays within 1.65 V, gate to source and gate to drain, up
to an available input power of 4.18 dBm at every corner in both ranges; the
least figure is the low range at slow_cold. The high range alone allows
4.94 dBm (slow_cold). In the low range at every corner, and in the high range
at tt, the gates pass 1.65 V before the gain falls 1 dB, so the input must
stay below this power. The figure is ``pin_safe_dbm`` of the p1db benches of
the same sign-off run, extracted.

Layout
------

.. image:: pa_core_layout.png

pa_core is drawn by ``layout/pa_core.tcl`` from the kit's device generators.
The P and N halves mirror about the centre line. In each half the four
segments' common-source fingers interleave in a common-centroid order with
dummies at both ends, each sg13_hv cascode sits above its common-source
group, the drain bus runs in TopMetal1 and TopMetal2 (16 um) to the RFOUT
pins, and VSS is a Metal4 sheet under the common-source rows. Every capacitor
is an array of equal cap_cmim units. ``signoff run signoff/core.toml`` in the
same CI run gives zero DRC errors, an LVS match and a core area of
481,660 um2. Magic extracts every finger as its own device (2,362 devices);
``layout/merge_fingers.py`` merges each schematic device's fingers (102
devices) and keeps all 8.6 pF of wiring capacitance, and every bench runs
on that netlist. Extraction gives no inductance, so the benches add 60 pH for
the VSS sheet.

Control logic
-------------

pa_ctrl decodes EN and RANGE into the segment enables of the two bias
segments and their complements. It has no clock and no state, and runs from
VDDB as four sg13g2 cells (``sg13g2_buf_1``, ``sg13g2_inv_1``,
``sg13g2_and2_1`` and ``sg13g2_nand2_1``).

.. list-table::
   :header-rows: 1

   * - EN
     - RANGE
     - ON0
     - ON1
     - OFF0
     - OFF1
     - Segments on
   * - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - none
   * - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - none
   * - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 0 (low range)
   * - 1
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0 and 1 (high range)

The reset test runs in Icarus on the RTL and on the synthesised netlist with
the kit's cell models. EN and RANGE are held at defined levels from time zero,
as the bias-side resistors hold them, and step through every change between
the four input states. The outputs are sampled every 10 ps and at every input
change, 12,522 samples a run, and none is unknown or floating.

A self-checking testbench drives the RTL of pa_ctrl and, from its ON0 and
ON1, the behavioural model of the stage at -15 dBm available. The logic bench
sweeps the model's table from one schematic segment at tt in its own run
folder, on a coarse grid, which is enough for small-signal gain and currents. EN and RANGE
step through every change between the four input states, with both inputs
changing in either order and at once, through repeated toggles and through
long holds. After each change, and again before the next, the four enables
must follow the truth table and the model must meet the checks below. A state
that returns must give the same figures as at its first visit. Every failed
check is counted, and a run that does not reach its end gives no figure. Of
1,036 checks none fails, and with RANGE decoded inverted (the planted fault)
348 fail.

.. list-table::
   :header-rows: 1

   * - Inputs
     - Model check
     - Model at tt
   * - EN = 0
     - No output, supply current under 10 uA
     - 0 V, 0 mA
   * - EN = 1, RANGE = 1
     - Gain at least 8 dB, current within the quiescent limits of 10.8 to 19.8 mA
     - 10.14 dB, 18.16 mA
   * - EN = 1, RANGE = 0
     - Gain at least 3 dB below the high range, current 40 to 60% of the high range's
     - 4.88 dB, 9.25 mA (51%)

The OpenROAD flow scripts place and route pa_ctrl on a 60 um square core,
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, which
bracket the VDDB range and the temperature range. The routed database is
timed by OpenSTA at each corner with the extracted parasitics and a 5% derate
(0.95 early, 1.05 late), against a 20 ns virtual clock, the radio's 50 MHz
register clock. Each input arrives 4 ns after the clock edge and each output
must be ready 4 ns before the next one; the minimum delays are zero, so the
hold slack is the logic's own shortest path. Every path from an input pin to
an output pin is constrained.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Worst
     - Limit
   * - Routing violations
     -
     -
     - 0
     - 0
   * - Setup slack (ns)
     - 11.36
     - 11.73
     - 11.36
     - at least 0
   * - Hold slack (ns)
     - 0.415
     - 0.172
     - 0.172
     - at least 0
   * - Unknown outputs, reset test
     -
     -
     - 0
     - 0
   * - Failed checks, model bench
     -
     -
     - 0
     - 0

The figures come from ``signoff sim signoff/pa.toml logic flow -j 1`` on
commit ``9c396e8``. The flow bench took 80 s of wall time and 87 s of CPU time
(65 s user, 21 s system), on two cores at most.
The model bench's figures come from ``signoff sim signoff/pa.toml logic -j 1``
on commit ``6c747db``, which took 44 s of wall time and 44.5 s of CPU time
(43.1 s user, 1.4 s system) on one core. The bench's own command used 17 s of
that, 11 s in the two ngspice runs that make the table and 5 s in the Icarus
run of the model bench.

Not yet characterised
---------------------

The behavioural model's comparison with the transistors is still pending, and
``signoff/pending`` lists it with every row that is not met. The stability checks with the package varied and the
kicked transient are described in the stability document, and the corner
crossings, run outside CI on the schematic before the core was drawn, in the
crossings document.
