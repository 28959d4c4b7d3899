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

The figures below come from one ``make crossings`` at commit ``0ace9b7``,
schematic, on the first-cut circuit with the package and the estimated
on-chip VSS sheet inductance in every bench. The run took 30 minutes of CPU
on three cores. A miss is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_high
     - fast_hot_low
     - slow_hot_bcs
     - fast_cold_wcs
     - Limit
   * - ``iq`` (mA)
     - 14.88
     - 15.22
     - 14.25
     - 15.61
     - 10.8 to 19.8
   * - ``class_a_drain`` (V)
     - 0.53
     - 0.40
     - 0.29
     - 0.62
     - at least 0.2
   * - ``output_pin_p``, ``output_pin_n`` (V)
     - 1.64
     - 1.34
     - 1.34
     - 1.63
     - at least 1.25
   * - ``startup`` (mA)
     - 14.88
     - 15.22
     - 14.25
     - 15.61
     - at least 10.8
   * - ``function`` (dB)
     - 10.78
     - 9.27
     - 7.69 *
     - 11.34
     - at least 8
   * - ``range_step`` (dB)
     - 5.39
     - 5.74
     - 5.38
     - 5.47
     - at least 3
   * - ``range_low_current`` (mA)
     - 7.66
     - 7.00
     - 6.73
     - 7.91
     - at most 10
   * - ``disabled_current`` (uA)
     - 1.8
     - 2.8
     - 3.6
     - 0.2
     - at most 10
   * - ``gain_high`` (dB)
     - 10.37
     - 9.25
     - 7.79 *
     - 10.95
     - at least 8
   * - ``s11_high`` (dB, stretch)
     - -8.8 *
     - -9.3 *
     - -8.9 *
     - -8.4 *
     - at most -10
   * - ``stability_high``
     - 1.018
     - 1.026
     - 1.025
     - 1.016
     - at least 1
   * - ``stability_low``
     - 1.016
     - 1.023
     - 1.022
     - 1.017
     - at least 1
   * - ``kick_diff_high``
     - 0.0038
     - 0.0041
     - 0.0041
     - 0.0037
     - at most 0.1
   * - ``kick_common_high``
     - 0.0009
     - 0.0010
     - 0.0015
     - 0.0010
     - at most 0.1
   * - ``kick_diff_low``
     - 0.0040
     - 0.0046
     - 0.0045
     - 0.0040
     - at most 0.1
   * - ``kick_common_low``
     - 0.0008
     - 0.0009
     - 0.0009
     - 0.0009
     - at most 0.1
   * - ``p1db_high`` (dBm)
     - 16.32
     - 11.74 *
     - 9.31 *
     - 17.11
     - at least 12
   * - ``pae_backoff_high`` (%)
     - 15.6
     - 9.6
     - 6.4 *
     - 17.3
     - at least 7
   * - ``pae_p1db_high`` (%, stretch)
     - 28.5
     - 19.9 *
     - 13.5 *
     - 31.2
     - at least 20
   * - ``drain_balance_high`` (%)
     - 13.6 *
     - 2.2
     - 0.2
     - 13.7 *
     - at most 10
   * - ``lv_vgs_high`` (V)
     - 2.22 *
     - 1.61
     - 1.68 *
     - 2.05 *
     - at most 1.65
   * - ``lv_vgd_high`` (V)
     - 2.10 *
     - 1.48
     - 1.59
     - 1.91 *
     - at most 1.65
   * - ``hv_vdg_high`` (V)
     - 1.32
     - 0.87
     - 0.65
     - 1.51
     - at most 3.3

Misses
------

Two misses are new to the crossings. At fast_hot_low the high range P1dB is
11.74 dBm with the drains swinging 0.79 V, while the sign-off corner fast_hot
reached 15.25 dBm at 1.65 V in the last sign-off run. At the high supply with
cold devices the drains differ by 13.6 % (slow_cold_high, 1.30 and 1.14 V)
and 13.7 % (fast_cold_wcs, 1.45 and 1.28 V) at P1dB, against 10 %.

The misses at slow_hot_bcs (gain, P1dB, back-off PAE) follow those of the
sign-off corner slow_hot, which the pending list already carries, and
best-case passives move them by less than 0.5 dB or 0.5 %. The sg13_lv peak
voltages at P1dB exceed 1.65 V at three crossings and reach 2.22 V at
slow_cold_high. The input S11 is a stretch row and misses everywhere. Every
miss of a binding or project row stands in ``signoff/pending`` under a
``crossing_`` key.
