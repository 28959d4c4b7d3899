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
commit ``5669871``, on the extracted core of the folded layout with the drawn paths' inductance and
the control logic as synthesised cells. The circuits and layout there are those of this revision
(later commits change documents only). The run took 88 min of CPU time (60 min 15 s on two cores,
beside the clean-clone CI run on the same 8-core machine). A miss is marked with an asterisk.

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
     - 10.32
     - 9.29
     - 8.51
     - 10.47
     - at least 8
   * - ``range_step`` (dB)
     - 6.28
     - 6.29
     - 6.32
     - 6.23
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
     - 10.25
     - 9.31
     - 8.53
     - 10.39
     - at least 8
   * - ``s11_high`` (dB)
     - -17.5
     - -11.9
     - -10.8
     - -14.8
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
     - 0.0027
     - 0.0026
     - 0.0017
     - at most 0.1
   * - ``kick_common_high``
     - 0.0006
     - 0.0008
     - 0.0007
     - 0.0007
     - at most 0.1
   * - ``kick_diff_low``
     - 0.0019
     - 0.0030
     - 0.0030
     - 0.0019
     - at most 0.1
   * - ``kick_common_low``
     - 0.0005
     - 0.0006
     - 0.0005
     - 0.0006
     - at most 0.1
   * - ``p1db_high`` (dBm)
     - 15.46
     - 12.70
     - 12.39
     - 15.50
     - at least 12
   * - ``pae_backoff_high`` (%)
     - 12.9
     - 10.1
     - 9.7
     - 12.8
     - at least 7
   * - ``pae_p1db_high`` (%)
     - 24.0
     - 19.5 *
     - 18.6 *
     - 24.0
     - at least 20, stretch
   * - ``drain_balance_high`` (%)
     - 1.9
     - 2.6
     - 3.7
     - 2.3
     - at most 10
   * - ``lv_vgs_high`` (V)
     - 1.72 *
     - 1.41
     - 1.60
     - 1.57
     - at most 1.65
   * - ``lv_vgd_high`` (V)
     - 1.60
     - 1.26
     - 1.47
     - 1.43
     - at most 1.65
   * - ``hv_vdg_high`` (V)
     - 1.33
     - 0.88
     - 0.76
     - 1.47
     - at most 3.3


Misses
------

The sg13_lv gates reach 1.72 V gate to source at P1dB at slow_cold_high
(slow devices, cold, high supply), against 1.65 V. Gate to drain stays at
1.60 V there. The PAE at P1dB, a stretch row, misses at
fast_hot_low and slow_hot_bcs. The P1dB at slow_hot_bcs (12.39 dBm) is met
with 0.39 dB to spare, its gain (8.53 dB) with 0.53 dB, and its S11
(-10.8 dB, a stretch row) with 0.8 dB.
The miss of a project row stands in ``signoff/pending`` under a
``crossing_`` key.
