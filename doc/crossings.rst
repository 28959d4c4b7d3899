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

The figures below come from one ``make crossings`` run (``signoff sim benches/crossings.toml``) at
commit ``e09f179``, on the extracted core of the folded layout with the drawn paths' inductance and
the control logic as synthesised cells. The circuits and layout there are those of this revision
(later commits change documents only). The run took 35 min of CPU time (18 min 5 s on two cores,
beside the clean-clone CI run). A miss is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_high
     - fast_hot_low
     - slow_hot_bcs
     - fast_cold_wcs
     - Limit
   * - ``iq`` (mA)
     - 15.64
     - 16.16
     - 15.42
     - 16.13
     - 10.8 to 19.8
   * - ``class_a_drain`` (V)
     - 0.47
     - 0.49
     - 0.41
     - 0.45
     - at least 0.2
   * - ``output_pin_p`` (V)
     - 1.64
     - 1.34
     - 1.34
     - 1.64
     - at least 1.25
   * - ``startup`` (mA)
     - 15.64
     - 16.16
     - 15.42
     - 16.13
     - at least 10.8
   * - ``function`` (dB)
     - 10.31
     - 9.68
     - 8.91
     - 10.43
     - at least 8
   * - ``range_step`` (dB)
     - 6.27
     - 6.28
     - 6.32
     - 6.20
     - at least 3
   * - ``range_low_current`` (mA)
     - 7.96
     - 8.19
     - 7.81
     - 8.20
     - at most 10
   * - ``disabled_current`` (uA)
     - 0.12
     - 0.35
     - 0.46
     - 0.12
     - at most 10
   * - ``gain_high`` (dB)
     - 10.21
     - 9.73
     - 9.05
     - 10.33
     - at least 8
   * - ``s11_high`` (dB)
     - -18.1
     - -11.7
     - -10.6
     - -15.1
     - at most -10, stretch
   * - ``stability_high``
     - 1.019
     - 1.026
     - 1.025
     - 1.020
     - at least 1
   * - ``stability_low``
     - 1.017
     - 1.023
     - 1.022
     - 1.017
     - at least 1
   * - ``kick_diff_high``
     - 0.0017
     - 0.0012
     - 0.0013
     - 0.0016
     - at most 0.1
   * - ``kick_common_high``
     - 0.0006
     - 0.0008
     - 0.0006
     - 0.0006
     - at most 0.1
   * - ``kick_diff_low``
     - 0.0019
     - 0.0014
     - 0.0014
     - 0.0018
     - at most 0.1
   * - ``kick_common_low``
     - 0.0005
     - 0.0006
     - 0.0005
     - 0.0005
     - at most 0.1
   * - ``p1db_high`` (dBm)
     - 15.20
     - 12.17
     - 12.02
     - 15.22
     - at least 12
   * - ``pae_backoff_high`` (%)
     - 12.4
     - 9.6
     - 9.4
     - 12.3
     - at least 7
   * - ``pae_p1db_high`` (%)
     - 23.2
     - 19.0 *
     - 18.7 *
     - 23.1
     - at least 20, stretch
   * - ``drain_balance_high`` (%)
     - 2.9
     - 0.9
     - 0.6
     - 3.3
     - at most 10
   * - ``lv_vgs_high`` (V)
     - 1.69 *
     - 1.33
     - 1.51
     - 1.54
     - at most 1.65
   * - ``lv_vgd_high`` (V)
     - 1.57
     - 1.17
     - 1.39
     - 1.40
     - at most 1.65
   * - ``hv_vdg_high`` (V)
     - 1.27
     - 0.90
     - 0.78
     - 1.41
     - at most 3.3


Misses
------

The sg13_lv gates reach 1.69 V gate to source at P1dB at slow_cold_high
(slow devices, cold, high supply), against 1.65 V. Gate to drain stays at
1.57 V there. The PAE at P1dB, a stretch row, misses at
fast_hot_low and slow_hot_bcs. The P1dB at slow_hot_bcs (12.02 dBm) is met
with 0.02 dB to spare, and its S11 (-10.6 dB, a stretch row) with 0.6 dB.
The miss of a project row stands in ``signoff/pending`` under a
``crossing_`` key.
