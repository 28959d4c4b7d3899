GWALIOR-DUO datasheet
=====================

GWALIOR-DUO is a differential parallel class A and class B driver stage for
2.40 to 2.48 GHz on IHP SG13G2. It drives a 50 ohm load through an off-chip
lattice balun, holds its bias from a 10 uA reference, and switches between a
high range (both segments) and a low range (segment 0) with the RANGE pin.

pa_core is drawn in Magic, and every bench of the stage runs on its extracted
netlist with the control logic as synthesised sg13g2 cells. Each figure below
is marked with the netlist that gave it and names the run that made it.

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
     - 5.25 nH a side, Q = 10, tuned with the drawn input leads
   * - Input shunt capacitor
     - 1.13 pF cap_cmim across the two inputs, ahead of the inductors
   * - Drain chokes
     - 1.182 nH a side, Q = 10, from the board supply
   * - Lattice balun
     - 3.765 nH arms with 10 pF DC blocks, 1.22 pF (RFOUTN side) and 0.99 pF
       (RFOUTP side) capacitors, 0.50 pF cap_cmim from the output to ground;
       55 to 60 ohm differential across the drains into 50 ohm (rows
       ``output_load_min``, ``output_load_max``, schematic network, signoff
       run pa at 5669871)
   * - Package
     - VDD, VDDB and IREF bond wires of 1 nH and 0.2 ohm; VSS through four
       down bonds, 0.25 nH and 0.05 ohm; RFINP, RFINN, RFOUTP and
       RFOUTN have no bond wire, and the network values hold only so

Output network budget
---------------------

At the P1dB drive at slow_hot the drains deliver their fundamental power into
the off-chip network, and its Q = 10 inductors and the 50 ohm load share it
as below (the MIM blocks lose under 0.1 %). The bench ``p1db_high`` prints
these figures at every corner: the power into the network from ammeters at
the output pins, each inductor's loss from the voltage across its series
resistance, and the load's power from its voltage. The first column is a run
of ``p1db_high`` at slow_hot on the extracted core of commit ``1461026``,
before the neutralisation and the smaller drain dampers; the second is the
sign-off run named in the results, extracted.

.. list-table::
   :header-rows: 1

   * - At the P1dB drive, slow_hot
     - Before (1461026)
     - Now
   * - Output P1dB
     - 10.93 dBm
     - 12.57 dBm
   * - Fundamental power from the drains
     - 18.0 mW
     - 26.1 mW
   * - Drain chokes (0.874 nH before, 1.182 nH now)
     - 19.1 %
     - 14.2 %
   * - Balun inductors
     - 11.6 %
     - 16.2 %
   * - Load
     - 68.9 %
     - 69.4 %

The chokes' share falls with the smaller drain capacitance they resonate,
and the balun's rises because its arms carry more current into the lower
load (55 to 60 ohm) and the output shunt. The load's share rises by 0.5
points, a network loss of 1.59 dB. The rise in P1dB comes from the cascode
gate boost, which moves the cascode knee (section Cascode gate boost), and
from the larger drain power.

Stability and neutralisation
----------------------------

Cross-coupled cap_cmim from each common-source gate to the opposite cascode
source cancel most of the gate-drain capacitance: 26 fF a side in each class A
segment and four 26 fF units in each class B segment, about 90 % of the
gate-drain and wiring capacitance at tt (about 100 % at the slow and 75 % at
the fast corners, with the MIM and overlap corners). Over-neutralisation sets
in near 1.6 times this size. With it the drain dampers shrink to 2 pF a side
(24 ohm to VSS from their midpoint), and the gate resistors to 15 ohm. The
stability document gives mu with the bond inductances halved and doubled.

Cascode gate boost
------------------

Each segment's cascode gate (VCAS0, VCAS1) rests on the VDD mirror's output
through a weak PMOS tie, and under drive a cross-coupled sg13_hv PMOS
rectifier on both drains lifts it, through a 6 um switch that only the
enables open or close. A cascode replica regulates the lift. Its gate is on
VCAS, its source on a 4.5 kohm rppd, and its drain current is compared with
30 uA from the VCAS mirror's input, so VCAS is held at the replica's
gate-source voltage at 46 uA/um plus a 0.14 V knee. Past that level a 120 um
PMOS bleeder pulls VCAS down. Where the supply leaves headroom the target lies
below the mirror, so the bleeder also holds VCAS at rest. The knee is held
at 0.14 V because the lv gates must stay within 1.65 V at the slow_hot P1dB
drive. The boost is the same in both ranges, and a disabled segment's VCAS is
pulled to VSS with its switch open.

VCAS at rest comes from an operating point of the bench ``bias_nodes`` and at
the P1dB drive from ``p1db_high`` (the mean over the P1dB level's window).
Both are extracted; the rest figures are from ``make envelope`` on commit
``25300fa``, the P1dB figures from the sign-off run named in the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCAS at rest
     - VCAS at the P1dB drive
   * - tt
     - 1.352 V
     - 1.398 V
   * - slow_hot
     - 1.325 V
     - 1.424 V
   * - slow_cold
     - 1.329 V
     - 1.385 V
   * - fast_hot
     - 1.305 V
     - 1.364 V
   * - fast_cold
     - 1.209 V
     - 1.292 V

The bench ``envelope`` drives the stage with a 150 ns burst at the P1dB
drive and, 120 ns later, one at 6 dB below it in output, and times VCAS0 to
90 % of each step, after averaging it over one carrier period (extracted,
``signoff sim benches/envelope.toml envelope`` on commit ``52cae72``, with
the output network as it was before the retune to 55 to 60 ohm; not rerun
since):

.. list-table::
   :header-rows: 1

   * - Corner
     - Burst
     - VCAS
     - Attack
     - Release
   * - tt
     - P1dB
     - 1.352 to 1.397 V
     - 2.8 ns
     - 2.5 ns
   * - tt
     - 6 dB below
     - 1.352 to 1.371 V
     - 3.5 ns
     - 2.6 ns
   * - slow_cold
     - P1dB
     - 1.329 to 1.383 V
     - 4.0 ns
     - 3.7 ns
   * - slow_cold
     - 6 dB below
     - 1.329 to 1.354 V
     - 17 ns
     - 45 ns
   * - slow_hot
     - P1dB
     - 1.325 to 1.425 V
     - about 12 ns, overshoot to 1.486 V, settled 40 ns later
     - 70 % in 15 ns, then a tail of about 100 ns
   * - slow_hot
     - 6 dB below
     - 1.333 to 1.396 V
     - about 40 ns, overshoot to 1.411 V
     - 60 % in 15 ns, then a tail of about 100 ns

At tt and the fast corners the bleeder holds VCAS at rest, so the loop is
closed and both edges take a few ns. At the slow corners the loop is idle
at rest: the lift comes at the rectifier's pace, and after the drive stops
VCAS falls to the bleeder's level at once and then to the mirror through the
tie. The bench stopped at slow_hot because VCAS still moved at the end of its
120 ns rest, so the slow_hot row is read from the same record by hand and no
time is printed for it. The tail is slower than the 50 ns beat of two tones
20 MHz apart, so at the slow corners the lift partly holds through the beat,
and the IMD3 benches read the stage once its windows agree. The model's
tables are quasi-static in VCAS, which the fixture pumps through a rising
drain loop.

Bias nodes
----------

The impedance from each bias node of segment 0 to VSS, from an AC run at
the operating point with the high range enabled and no drive (extracted,
``make envelope`` on commit ``25300fa``):

.. list-table::
   :header-rows: 1

   * - Corner
     - VGA, 1 / 40 MHz
     - VGB, 1 / 40 MHz
     - VCAS, 1 / 40 MHz
     - VCAS, largest
   * - tt
     - 658 / 478 ohm
     - 3.67 / 1.72 kohm
     - 237 / 409 ohm
     - 690 ohm at 20 MHz
   * - slow_hot
     - 747 / 501 ohm
     - 3.88 / 1.77 kohm
     - 4.15 kohm / 351 ohm
     - 4.15 kohm at 1 MHz
   * - slow_cold
     - 639 / 458 ohm
     - 3.12 / 1.62 kohm
     - 3.73 kohm / 350 ohm
     - 3.73 kohm at 1 MHz
   * - fast_hot
     - 679 / 494 ohm
     - 4.09 / 1.77 kohm
     - 222 / 451 ohm
     - 798 ohm at 20 MHz
   * - fast_cold
     - 607 / 459 ohm
     - 3.30 / 1.62 kohm
     - 197 / 473 ohm
     - 607 ohm at 25 MHz

VGA and VGB fall with frequency on their 4 pF and 1 pF decoupling. Where the
regulation is closed at rest (tt and the fast corners) VCAS is held near
0.2 kohm at 1 MHz and peaks at 20 to 25 MHz, where the loop's gain runs out;
at the slow corners only the mirror tie holds it below a few MHz.

Electrical characteristics
--------------------------

Each row is judged at every corner of the operating conditions above unless
it names its own, and at 20 fixed-seed mismatch samples at tt where it says
so, with the package and the off-chip network in every bench. The worst
figure of a row is the one with the least margin to its limit, which is the
least for a lower limit and the greatest for an upper one. The netlist column
gives what was simulated:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Meaning
   * - extracted
     - The pa_core netlist from its layout, with merged fingers and every wiring
       capacitance, and pa_ctrl as synthesised cells. For the logic rows, the
       routed pa_ctrl with its extracted parasitics.
   * - schematic
     - The xschem netlists. For the logic rows, the RTL and the synthesised
       cells in Icarus.
   * - model
     - The envelope model, with its tables swept at the same corner.

IMD3 and the low range P1dB are specified on the schematic and are shown
extracted. An unmet row is printed as unmet and is listed again, with the
reason that the pending list gives, under open rows. A stretch row gates
nothing.

.. include:: results.rst
   :start-after: .. results-runs

.. include:: results.rst
   :start-after: .. results-locked
   :end-before: .. results-project

The project adds the rows below to the specification's own.

.. include:: results.rst
   :start-after: .. results-project
   :end-before: .. results-corners

Figures by corner
~~~~~~~~~~~~~~~~~

Each cell is the worst figure at that corner. Rows that share a figure are
shown once.

.. include:: results.rst
   :start-after: .. results-corners
   :end-before: .. results-samples

Mismatch
~~~~~~~~

.. include:: results.rst
   :start-after: .. results-samples
   :end-before: .. results-open

Open rows
~~~~~~~~~

The rows below are unmet or were not run.

.. include:: results.rst
   :start-after: .. results-open
   :end-before: .. results-safe

Compression and gain
--------------------

The stepped drive of the p1db benches gives the output power, gain and PAE at
each level, and the small-signal gain and input match come from an AC run
over the band. Both are shown at tt and at the corner of the least high range
P1dB.

.. figure:: compression.png

   |compression caption|

.. figure:: gain_frequency.png

   |gain frequency caption|

Safe input power
----------------

The table gives the available input power at which the first sg13_lv gate
reaches 1.65 V, gate to source or gate to drain (``pin_safe_dbm`` of the p1db
benches, extracted). Where a gate reaches 1.65 V before the gain falls 1 dB
(``lv_vgs_high``, ``lv_vgs_low`` and ``lv_vgd_low`` above), the input must
stay below the least figure of its range.

.. include:: results.rst
   :start-after: .. results-safe
   :end-before: .. results-model

Two-tone linearity
------------------

IMD3 is measured with two tones at 2.43 and 2.45 GHz whose total output is
6 dB below the output P1dB. The benches ``imd3_high`` and ``imd3_low`` run one
transient. A stepped drive of eight levels up to 12 dBm available, each
settling as the stepped drive of the P1dB benches does and read over 16
cycles, finds P1dB, and the two tones follow it at once, so that the search's
top levels pre-charge the cascode gates. The first two-tone drive
is the single-tone input power for P1dB less 6 dB. ngspice is held open on a
pipe, so that the transient can be stopped every 25 ns, read, given a new
two-tone amplitude and resumed without starting again from rest.

IMD3 is read over the last 100 ns, one common period of the tones, once the
window is settled and on target:

- Its two 50 ns envelope periods agree within 0.05 dB of mean output power
  and within 5 mV of mean VCAS0 and VCAS1, and it starts at least 10 ns after
  the last drive change.
- The tones' total output lies within 0.25 dB of P1dB less 6 dB.

Until then the drive is corrected by the error of the total output over the
slope of output against input power. The slope is the search's at the
first correction and the slope between the last two drives after that. An
error larger than 0.25 dB plus four times the window's drift is corrected
before the window has settled, because the cascode gate approaches its
level slowly after the search. The mean output power over one envelope
period holds the tones and their products and needs no window
function, so it serves as the total until the window is settled. The bench
stops with a message after three corrections or 500 ns of two tones.

Besides ``imd3_dbc`` the benches print these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``p1db_dbm``
     - Output P1dB of the search
   * - ``pin_dbm``
     - Total available input power of the two tones in the window
   * - ``first_total_dbm``
     - Total output at the first decision, before any correction
   * - ``corrections``
     - Drive corrections made
   * - ``pout_total_dbm``
     - Total output of the two tones in the window
   * - ``backoff_db``
     - P1dB less that total
   * - ``settle_ns``
     - Time from the last drive change to the start of the window
   * - ``two_tone_ns``
     - Two-tone time simulated, up to the end of the window
   * - ``drift_db``, ``vcas_drift_mv``
     - Change of mean output power and of mean cascode gate voltage between
       the window's envelope periods

Behavioural model
-----------------

The envelope model of the stage is written in SystemVerilog with real
numbers. Its tables come from ngspice sweeps of one schematic segment
(pa_segment) at the same corner, in input and in drain amplitude, with the
networks around it taken from the extracted core. The drain amplitude is the
sweep's outer loop and only rises, and each drain level settles for 30
cycles, so the cascode gate boost, which the drains pump, climbs through the
tables as it does under a rising drive. The model document gives its
equations and the records made with it. The model bench drives the extracted
stage in each range with the search of the IMD3 benches (eight levels up to
12 dBm available, each settling as the stepped drive does and read over 16
cycles) and the model with the same source amplitudes, and compares their
P1dB in the high range (``model_p1db``) and in the low range
(``model_p1db_low``). The Idd error is the model's supply current against the
stage's at -20 dBm available.

.. include:: results.rst
   :start-after: .. results-model
   :end-before: .. results-runs

.. figure:: model_agreement.png

   |model agreement caption|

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
change, and any unknown or floating sample counts against ``logic_reset``.

The self-checking testbench drives the RTL of pa_ctrl and, from its ON0 and
ON1, the behavioural model at -15 dBm available, with a table swept at tt on a
coarse grid, which is enough for small-signal gain and currents. EN and RANGE
step through every change between the four input states, in either order and
at once, through repeated toggles and long holds. After each change, and
again before the next, the enables must follow the truth table and the model
must meet the checks below. A state that returns must give the same figures
as at its first visit. Every failed check counts against ``logic_bench``, and
a run that does not reach its end gives no figure. With RANGE decoded
inverted (the planted fault) the bench fails.

.. list-table::
   :header-rows: 1

   * - Inputs
     - Model check
   * - EN = 0
     - No output, supply current under 10 uA
   * - EN = 1, RANGE = 1
     - Gain at least 8 dB, current within the quiescent limits of 10.8 to 19.8 mA
   * - EN = 1, RANGE = 0
     - Gain at least 3 dB below the high range, current 40 to 60% of the high range's

The OpenROAD flow scripts place and route pa_ctrl on a 60 um square core with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, which
bracket the VDDB range and the temperature range. OpenSTA times the routed
database at each corner with the extracted parasitics and a 5% derate (0.95
early, 1.05 late) against a 20 ns virtual clock, the radio's 50 MHz register
clock. Each input arrives 4 ns after the clock edge and each output must be
ready 4 ns before the next one. The minimum delays are zero, so the hold slack
is the logic's own shortest path. Every path from an input pin to an output
pin is constrained. The worst slack of the two corners is the figure of
``logic_setup`` and ``logic_hold`` above.

Layout
------

.. figure:: pa_core_layout.png

   |layout caption|

pa_core is drawn by a Magic script from the kit's device generators on
721 x 455 um (the GDS that the signoff run pa at ac66cd1 judged). The P and N halves mirror about the centre line, and each half
is folded into two rows that mirror about its drain bus (TopMetal1 and
TopMetal2, 17 um). In each row the segments' common-source fingers interleave
with dummies at both ends, so that every segment's columns are centred on the
half in both directions, and each sg13_hv cascode sits between its
common-source group and the bus. The replicas sit in the lower row among
their own segment's fingers. VSS is a Metal4 sheet over each row's
common-source devices, brought out to a VSS pin at each side.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Place
   * - RFOUTP, RFOUTN
     - Top
     - 234 um apart, each on a 28 um TopMetal2 strap a third along its bus
   * - RFINP, RFINN
     - Bottom
     - 24 um apart, beside the centre line, on 2 um TopMetal2 leads
   * - VSS
     - Left and right
     - Metal4, at the source sheets
   * - IREF, ON0, ON1, OFF0, OFF1, VDD, VDDB
     - Left
     - Metal3 channel tracks

The neutralising capacitors sit in one row at the centre line with the
cascode-source capacitors, so that only the gate tracks cross between the
halves, and the cascode gate boost sits under them. Every capacitor is an
array of equal cap_cmim units. The core alone passes DRC and LVS in its own
sign-off configuration. Magic extracts every finger as its own device (2,496
devices). The benches run on a netlist in which each schematic device's
fingers are merged (136 devices) and all 9.1 pF of wiring capacitance is
kept (extracted, run e09f179). Extraction gives no inductance, so the benches add the drawn
drain and VSS paths' estimated inductance (43 pH a drain, 24 pH on VSS, from the
drawn layout of e09f179), as the
stability document gives in its section on the package.

Not characterised
-----------------

Rows that the runs named above did not reach are listed as not run under
open rows. The items below were not run for this datasheet:

- Noise. ngspice devices are silent in transient, and no noise figure is
  specified.
- The corner crossings (slow and cold at the high supply, fast and hot at
  the low supply, passives against transistors), which run outside CI with
  ``make crossings``. They were rerun on this layout, and the corner
  crossings document gives their figures. There the sg13_lv gates reach
  1.72 V at P1dB at slow_cold_high.
- The records too long for CI (back-off PAE sweep, range switching and the
  multi-tone envelope record), which use the model and are in the model
  document.
- A capacitance-compensated class B gate, which is later work.

.. include:: plots.rst
