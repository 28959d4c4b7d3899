Corner crossings
================

The sign-off corners pair slow devices with the low supply and worst-case
passives, and fast devices with the high supply and best-case passives. The
specification's ranges also allow the crossings of these, so each block's
shortest bench is run once at four more corners, outside CI, with
``make crossings``. The configuration ``benches/crossings.toml`` defines the
corners, the benches and the rows of those benches with the sign-off limits,
so that signoff judges each figure. Slow and cold at the low supply is the
sign-off corner slow_cold, so the crossing takes slow and cold at the high
supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD (V)
     - VDDB (V)
     - Temperature (C)
     - Passives
   * - slow_cold_high
     - ss
     - 1.65
     - 1.32
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.35
     - 1.08
     - 85
     - bcs
   * - slow_hot_bcs
     - ss
     - 1.35
     - 1.08
     - 85
     - bcs
   * - fast_cold_wcs
     - ff
     - 1.65
     - 1.32
     - -40
     - wcs

The benches are ``iq`` and ``startup`` (bias), ``function`` (the whole
circuit with the control logic), ``gain_high``, ``stability_high``,
``stability_low`` and ``stability_kick`` (the RF stage), and ``p1db_high``.

Results
-------

The figures below come from ``signoff sim benches/crossings.toml`` runs of
every bench at commit ``5ddad00``, schematic, with class B at four times
class A and with the package and the estimated on-chip VSS sheet inductance in
every bench. A miss is marked with an asterisk. These runs came before the
extracted core and its stability fix (gate resistors, drain damper and chokes),
and the crossings were not run again on the final extracted design.

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_high
     - fast_hot_low
     - slow_hot_bcs
     - fast_cold_wcs
     - Limit
   * - ``iq`` (mA)
     - 16.00
     - 16.32
     - 15.38
     - 17.16
     - 10.8 to 19.8
   * - ``class_a_drain`` (V)
     - 0.64
     - 0.53
     - 0.41
     - 0.76
     - at least 0.2
   * - ``output_pin_p``, ``output_pin_n`` (V)
     - 1.64
     - 1.34
     - 1.34
     - 1.64
     - at least 1.25
   * - ``startup`` (mA)
     - 16.00
     - 16.32
     - 15.38
     - 17.16
     - at least 10.8
   * - ``function`` (dB)
     - 10.52
     - 9.00
     - 8.29
     - 11.02
     - at least 8
   * - ``range_step`` (dB)
     - 5.51
     - 6.05
     - 5.90
     - 5.37
     - at least 3
   * - ``range_low_current`` (mA)
     - 8.18
     - 7.51
     - 7.29
     - 8.68
     - at most 10
   * - ``disabled_current`` (uA)
     - 5.4
     - 7.0
     - 6.6
     - 0.9
     - at most 10
   * - ``gain_high`` (dB)
     - 10.19
     - 8.96
     - 8.34
     - 10.62
     - at least 8
   * - ``s11_high`` (dB, stretch)
     - -15.1
     - -13.2
     - -11.0
     - -19.4
     - at most -10
   * - ``stability_high``
     - 1.033
     - 1.044
     - 1.042
     - 1.035
     - at least 1
   * - ``stability_low``
     - 1.029
     - 1.040
     - 1.038
     - 1.030
     - at least 1
   * - ``kick_diff_high``
     - 0.0027
     - 0.0020
     - 0.0021
     - 0.0024
     - at most 0.1
   * - ``kick_common_high``
     - 0.0017
     - 0.0019
     - 0.0013
     - 0.0020
     - at most 0.1
   * - ``kick_diff_low``
     - 0.0031
     - 0.0022
     - 0.0023
     - 0.0030
     - at most 0.1
   * - ``kick_common_low``
     - 0.0014
     - 0.0014
     - 0.0011
     - 0.0015
     - at most 0.1
   * - ``p1db_high`` (dBm)
     - 17.28
     - 13.21
     - 11.62 *
     - 17.44
     - at least 12
   * - ``pae_backoff_high`` (%)
     - 16.2
     - 10.7
     - 8.3
     - 16.4
     - at least 7
   * - ``pae_p1db_high`` (%, stretch)
     - 28.3
     - 20.5
     - 16.8 *
     - 27.9
     - at least 20
   * - ``drain_balance_high`` (%)
     - 3.7
     - 0.1
     - 0.7
     - 0.7
     - at most 10
   * - ``lv_vgs_high`` (V)
     - 2.04 *
     - 1.52
     - 1.59
     - 1.79 *
     - at most 1.65
   * - ``lv_vgd_high`` (V)
     - 1.92 *
     - 1.37
     - 1.47
     - 1.65
     - at most 1.65
   * - ``hv_vdg_high`` (V)
     - 1.55
     - 1.04
     - 0.84
     - 1.63
     - at most 3.3


Misses
------

The P1dB at slow_hot_bcs (11.62 dBm) follows that of the sign-off corner
slow_hot, which the pending list already carries, and so does the PAE at P1dB,
a stretch row. The sg13_lv gates exceed 1.65 V at P1dB at slow_cold_high
(2.04 V gate to source, 1.92 V gate to drain) and at fast_cold_wcs (1.79 V),
as at tt and the fast sign-off corners. Every miss of a binding or project row
stands in ``signoff/pending`` under a ``crossing_`` key.
