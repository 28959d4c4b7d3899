GWALIOR-DUO datasheet
=====================

GWALIOR-DUO is a differential parallel class A and class B driver stage for
2.40 to 2.48 GHz on IHP SG13G2. It drives a 50 ohm load through an off-chip
lattice balun, holds its bias from a 10 uA reference, and switches between a
high range (both segments) and a low range (segment 0) with the RANGE pin.

Every figure below is from a schematic simulation: the core is not drawn yet,
so no figure is extracted. The sign-off run that made them is named with each
table.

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

The figures come from the ``signoff run signoff/pa.toml`` made by
``.ci/run`` on a clean clone, schematic, with the package and off-chip network
above in every bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Limit
   * - High range P1dB (dBm)
     - 14.17
     - 9.23
     - 11.31
     - 15.25
     - 16.65
     - at least 12
   * - Low range P1dB (dBm)
     - 9.70
     - 4.09
     - 6.37
     - 11.16
     - 13.25
     - at least 4
   * - High range gain, 2.40 to 2.48 GHz, least (dB)
     - 10.03
     - 7.48
     - 9.30
     - 10.16
     - 11.38
     - at least 8
   * - Whole-circuit gain at -15 dBm after enable (dB)
     - 10.21
     - 7.31
     - 9.35
     - 10.38
     - 11.78
     - at least 8
   * - PAE at P1dB - 6 dB, high range (%)
     - 12.6
     - 6.0
     - 9.1
     - 13.5
     - 17.2
     - at least 7
   * - PAE at P1dB, high range (%)
     - 24.5
     - 12.3
     - 18.5
     - 25.8
     - 31.9
     - stretch, 20
   * - IMD3 at P1dB - 6 dB, high range (dBc)
     - -34.1
     - -33.2
     - -39.2
     - -32.6
     - -32.1
     - at most -25
   * - IMD3 at P1dB - 6 dB, low range (dBc)
     - -36.9
     - -35.7
     - -37.9
     - -37.4
     - -38.5
     - at most -25
   * - Input S11, worst in band (dB)
     - -9.0
     - -8.4
     - -8.5
     - -9.5
     - -8.6
     - stretch, -10
   * - Quiescent current, high range (mA)
     - 15.04
     - 14.25
     - 13.96
     - 15.97
     - 15.52
     - 0.8 to 1.2 of tt
   * - Low range current at -15 dBm (mA)
     - 7.27
     - 6.87
     - 7.15
     - 7.30
     - 7.70
     - at most 10
   * - Disabled current (uA)
     - 2.5
     - 3.3
     - 4.0
     - 0.8
     - 0.1
     - at most 10
   * - Stability mu, high range, least
     - 1.021
     - 1.019
     - 1.018
     - 1.026
     - 1.012
     - at least 1
   * - Stability mu, low range, least
     - 1.019
     - 1.017
     - 1.016
     - 1.022
     - 1.021
     - at least 1
   * - Class A drain, quiescent (V)
     - 0.46
     - 0.30
     - 0.31
     - 0.58
     - 0.56
     - at least 0.2
   * - Drain swing imbalance at P1dB (%)
     - 8.1
     - 2.6
     - 2.9
     - 5.3
     - 5.7
     - at most 10
   * - Peak sg13_lv VGS at P1dB, high range (V)
     - 1.86
     - 1.71
     - 1.74
     - 1.89
     - 1.92
     - at most 1.65

Quiescent power at tt is 22.3 mW from both supplies, with the reference
excluded. Over 20 fixed-seed mismatch samples at tt the quiescent current
lies between 14.64 and 15.69 mA.

Compression at tt
-----------------

.. image:: compression_tt.png

The plot is made by ``make plots`` (``doc/plots.py``) from the p1db benches
of the sign-off run named above, schematic, at tt.

Not yet characterised
---------------------

The behavioural model, the control logic's own bench and flow, the drawn
core and its extraction are not ``signoff/pending`` lists them. The stability checks with the package varied
and the kicked transient are described, with their figures, in the stability
document.

Safe input power
----------------

Every sg13_lv gate stays within 1.65 V, gate to source and gate to drain, up
to an available input power of 3.66 dBm at every corner in both ranges. The
least figure is the low range at slow_cold, and the high range alone allows
4.52 dBm (slow_cold). In the low range at every corner, and in the high range
at tt, slow_cold and the fast corners, the gates pass 1.65 V before the gain
falls 1 dB, so the input must stay below this power there. The figure is
``pin_safe_dbm`` of the p1db
benches, schematic, from ``signoff sim`` runs of each bench and corner.
