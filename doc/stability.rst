Stability
=========

The stage must be stable from 0.1 to 10 GHz in both ranges, with the package
and the off-chip chokes in place. Three benches check it, on the extracted
core in sign-off and on the schematic where a table says so: the mixed-mode
stability factor mu at the four pins, the same with
every bond inductance halved and doubled, and a transient of the whole stage
kicked at its drains.

Package
-------

Every bench places the package between the board and the pins. Extraction
gives no inductance, so the benches also carry the partial self-inductance of
the drawn on-chip paths. Each output's drain path runs along the drain bus to
its output strap and up the strap to the pin, and is placed in series between
the core and the pad. The VSS path runs along the source sheets to the VSS
pins at the core's two sides, and is placed between the core's VSS and the
down bonds.

.. list-table::
   :header-rows: 1

   * - Part
     - Inductance
     - Resistance
   * - VDD, VDDB and IREF bond wires
     - 1 nH each
     - 0.2 ohm
   * - VSS, four down bonds in parallel
     - 0.25 nH
     - 0.05 ohm
   * - RFINP, RFINN, RFOUTP and RFOUTN
     - no bond wire; the network values hold only so
     -
   * - Each drain path
     - 43 pH (``l_drain``, drawn layout of e09f179)
     -
   * - VSS path
     - 24 pH (``l_vss``, drawn layout of e09f179)
     -

The layout script lists each path as bars of drawn length l, width w and metal
thickness t. The partial self-inductance of one bar is the rectangular-bar
formula of Grover (Inductance Calculations), as Ruehli applies it to
integrated-circuit wiring::

   L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]

A bus or sheet that collects its current evenly along its length a stores the
energy of a bar a / 3 long when it is tapped at one end, and a / 9 long when it
is tapped a third of the way along, as the output straps are. Bars of one path
add in series, and n equal bars in parallel take L / n. The mutual inductance
between parallel bars is neglected, so the VSS figure reads low. ``make
layout`` writes the list and both values for the benches. The figures below
are from the layout that the signoff run pa at e09f179 judged (drawn,
estimated).

.. list-table::
   :header-rows: 1

   * - Path
     - Length
     - Width
     - Thickness
     - Bars
     - Inductance
   * - Drain bus, a ninth of its 334 um
     - 37.1 um
     - 17 um
     - 5 um (TopMetal1 and TopMetal2)
     - 1
     - 14 pH
   * - Output strap, bus to pin
     - 69.9 um
     - 28 um
     - 3 um (TopMetal2)
     - 1
     - 29 pH
   * - VSS sheet, a third of its 325 um of sources and 30 um to the pin
     - 138.2 um
     - 14.6 um
     - 0.49 um (Metal4)
     - 4, two rows in each half
     - 24 pH

The input leads (TopMetal2, about 200 um across and 180 um down to the bottom
edge) are not in the benches. They sit in series with the 5.25 nH input
inductors and add about 40 fF to each input, for which those inductors were
retuned.

The stability decks and the kick take a parameter ``package`` that scales
every bond inductance (not the on-chip paths and not the resistances). The
locked rows ``stability_high`` and ``stability_low`` run at 1, and the rows
``stability_package_high`` and ``stability_package_low`` at 0.5 and 2.

Stability factor
----------------

Each range is a four-port small-signal run from 0.1 to 10 GHz with 50 ohm
ports at RFINP, RFINN and the two output pads beyond the drain paths, behind
1 nF blocks. The figure ``mu_min`` is the lesser of the differential and the
common-mode mu over frequency.

The figures below come from ``signoff sim signoff/pa.toml stability_high
stability_low --at package=0.5,1,2`` at the five corners, schematic, at commit
``6083930``.

.. list-table::
   :header-rows: 1

   * - Range, package
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Limit
   * - High, 0.5, 1 and 2
     - 1.038
     - 1.032
     - 1.032
     - 1.045
     - 1.045
     - at least 1
   * - Low, 0.5, 1 and 2
     - 1.034
     - 1.029
     - 1.029
     - 1.039
     - 1.039
     - at least 1

The least mu is differential, at 10 GHz, the top of the sweep, and the
package does not move it. The common mode reads at least 1.07 in both ranges
with the bond inductances halved and doubled.

On the extracted core the figures below come from the ``signoff run
signoff/pa.toml`` made by ``.ci/run`` at commit ``1066e10``, with 22 ohm gate
resistors, the 3 pF and 20 ohm drain damper and 0.874 nH chokes. The wiring
from each VCAS net to VSS (about 420 to 450 fF) holds the cascode gates to
the chip VSS and lowers the common-mode margin with the bonds doubled. Every
kick figure lies between 0.0004 and 0.0012.

.. list-table::
   :header-rows: 1

   * - Range, package
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Limit
   * - High, 0.5 and 1
     - 1.016
     - 1.013
     - 1.014
     - 1.018
     - 1.012
     - at least 1
   * - High, 2
     - 0.919
     - 1.013
     - 0.697
     - 0.976
     - 0.531
     - at least 1
   * - Low, 0.5, 1 and 2
     - 1.014
     - 1.012
     - 1.012
     - 1.016
     - 1.016
     - at least 1

The present stage neutralises the common-source gate-drain capacitance with
cross-coupled capacitors (26 fF a side in each class A segment, four 26 fF
units in each class B segment), so the drain dampers are 2 pF a side with
24 ohm, the gate resistors 15 ohm and the chokes 1.10 nH in this run (1.182 nH
now), and each segment's
cascode gate is regulated by its boost. The figures below come from the
``signoff run signoff/pa.toml`` made by ``.ci/run`` on a clean clone at commit
``bd3d16d``, extracted. The least mu is differential at
10 GHz, and the bond inductances halved and doubled do not move it.

.. list-table::
   :header-rows: 1

   * - Range, package
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Limit
   * - High, 0.5, 1 and 2
     - 1.024
     - 1.021
     - 1.021
     - 1.027
     - 1.027
     - at least 1
   * - Low, 0.5, 1 and 2
     - 1.021
     - 1.018
     - 1.018
     - 1.024
     - 1.024
     - at least 1

The compact core carries its drawn drain and VSS paths' inductance in every
bench, with the output ports at the pads beyond the drain paths, and 1.182 nH
chokes. The figures below come from the ``signoff run signoff/pa.toml`` made
by ``.ci/run`` on a clean clone at commit ``5669871``, extracted. The least mu
is differential at 10 GHz, and the bond inductances halved and doubled do not
move it.

.. list-table::
   :header-rows: 1

   * - Range, package
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - Limit
   * - High, 0.5, 1 and 2
     - 1.022
     - 1.019
     - 1.019
     - 1.025
     - 1.025
     - at least 1
   * - Low, 0.5, 1 and 2
     - 1.019
     - 1.017
     - 1.017
     - 1.022
     - 1.022
     - at least 1

Kicked transient
----------------

The bench ``stability_kick`` runs the whole stage at its quiescent point, from
the operating point, with the 100 ohm source idle and the balun loaded by
50 ohm. A bench current source puts 150 fC into each drain in 30 ps, with
opposite signs at 2 ns (differential kick) and the same sign at 12 ns
(common-mode kick). The run is then repeated with RANGE low.

The figure is the RMS deviation of the kicked mode's drain voltage from its
quiescent level, 6.5 to 8 ns after the kick, over the same 0.5 to 2 ns after
it. A stage that rings down reads well under 1, and one that oscillates reads
1 or more. The measurement refuses a run whose level still drifts before the
kick by more than 1 % of the early deviation, because the kick would then be
judged against the start-up. The rows hold each figure to at most 0.1.

The figures below come from ``signoff sim signoff/pa.toml stability_kick`` at
tt and fast_cold, schematic, at commit ``6083930``. One corner takes about
50 s of one core.

.. list-table::
   :header-rows: 1

   * - Kick, range
     - tt
     - fast_cold
     - Limit
   * - Differential, high
     - 0.0027
     - 0.0019
     - at most 0.1
   * - Common mode, high
     - 0.0020
     - 0.0021
     - at most 0.1
   * - Differential, low
     - 0.0031
     - 0.0021
     - at most 0.1
   * - Common mode, low
     - 0.0015
     - 0.0015
     - at most 0.1

Mu below 1 would mean that some passive termination at the pins could make
the stage oscillate, while the kick tests the terminations actually used.
