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

The figures below were made before the neutralisation and the retuned
networks, on the core as it was drawn then.
``make crossings`` has not been rerun on the present design.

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

The figures below come from one ``make crossings`` run (``signoff sim benches/crossings.toml``) at
commit ``4807f6b``, on the extracted core with the control logic as synthesised cells. The circuit and
layout there are those of the final design. The run took 2,727 s of CPU time on three cores. A miss
is marked with an asterisk.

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
   * - ``output_pin_p`` (V)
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
     - 10.23
     - 9.11
     - 8.32
     - 10.77
     - at least 8
   * - ``range_step`` (dB)
     - 6.40
     - 6.90
     - 6.65
     - 6.35
     - at least 3
   * - ``range_low_current`` (mA)
     - 7.75
     - 7.28
     - 7.05
     - 8.26
     - at most 10
   * - ``disabled_current`` (uA)
     - 7.39
     - 9.06
     - 7.71
     - 1.30
     - at most 10
   * - ``gain_high`` (dB)
     - 9.99
     - 9.07
     - 8.43
     - 10.46
     - at least 8
   * - ``s11_high`` (dB)
     - -17.7
     - -13.9
     - -12.5
     - -20.5
     - at most -10, stretch
   * - ``stability_high``
     - 1.014
     - 1.018
     - 1.017
     - 1.015
     - at least 1
   * - ``stability_low``
     - 1.012
     - 1.016
     - 1.016
     - 1.012
     - at least 1
   * - ``kick_diff_high``
     - 0.0010
     - 0.0008
     - 0.0008
     - 0.0010
     - at most 0.1
   * - ``kick_common_high``
     - 0.0006
     - 0.0009
     - 0.0008
     - 0.0008
     - at most 0.1
   * - ``kick_diff_low``
     - 0.0012
     - 0.0009
     - 0.0009
     - 0.0011
     - at most 0.1
   * - ``kick_common_low``
     - 0.0005
     - 0.0006
     - 0.0005
     - 0.0006
     - at most 0.1
   * - ``p1db_high`` (dBm)
     - 16.58
     - 12.61
     - 10.96 *
     - 16.81
     - at least 12
   * - ``pae_backoff_high`` (%)
     - 14.5
     - 10.0
     - 7.6
     - 14.9
     - at least 7
   * - ``pae_p1db_high`` (%)
     - 25.4
     - 19.6 *
     - 16.0 *
     - 25.3
     - at least 20, stretch
   * - ``drain_balance_high`` (%)
     - 5.4
     - 1.2
     - 0.9
     - 3.6
     - at most 10
   * - ``lv_vgs_high`` (V)
     - 1.90 *
     - 1.42
     - 1.50
     - 1.68 *
     - at most 1.65
   * - ``lv_vgd_high`` (V)
     - 1.76 *
     - 1.27
     - 1.38
     - 1.51
     - at most 1.65
   * - ``hv_vdg_high`` (V)
     - 1.35
     - 0.93
     - 0.75
     - 1.44
     - at most 3.3


Misses
------

The P1dB at slow_hot_bcs (10.96 dBm) follows that of the sign-off corner
slow_hot (10.94 dBm), which the pending list already carries, and so does the
PAE at P1dB there, a stretch row. The gain at slow_hot_bcs (8.43 dB) is met,
while slow_hot with worst-case passives misses it (7.76 dB). The sg13_lv gates exceed
1.65 V at P1dB at slow_cold_high (1.90 V gate to source, 1.76 V gate to
drain) and at fast_cold_wcs (1.68 V), as at tt and the fast sign-off corners.
Every miss of a binding or project row stands in ``signoff/pending`` under a
``crossing_`` key.
