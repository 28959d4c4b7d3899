Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and a second set of cases was raised against the
plan later. Each line below is a failing case that held for the plan, with the
change that answers it and the bench or run that covers it. Where a case is
still open, the row or part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Cascodes as wide as their segment need VCAS above the 1.35 V supply at
       slow_cold, leaving the class A pair in triode and Iq out of its window
     - fatal
     - Cascodes sized for peak current (1.92 mm of sg13_hv a side), VCAS fed
       from VDD through sg13_hv devices, class A cascode at 10 uA/um so its
       drain holds 0.3 V at slow_hot
     - ``iq`` prints the class A drain voltage (row ``class_a_drain``);
       ``iq_corners_min``
   * - The cascodes limit the class B peak current, so P1dB falls short at
       slow_hot
     - fatal
     - Same sizing; still short at slow_hot, see the pending list
     - ``p1db_high`` at slow_hot
   * - A lattice balun driven by two current sources swings one drain up to
       1.4 times harder than the other
     - serious
     - Balun shunt capacitor on the RFOUTP side lowered to 0.8 times its
       nominal value to offset the inductor loss, and a low common-mode
       impedance at the drains
     - ``p1db_high`` prints both swings (row ``drain_balance_high``)
   * - The balun inductor to ground shorts the RFOUTN drain at DC
     - serious
     - 10 pF cap_cmim DC blocks in series with both balun inductors
     - ``iq`` prints both output pins (rows ``output_pin_p``, ``output_pin_n``)
   * - A 7 nH choke drops 0.2 V at the P1dB current
     - serious
     - 1.35 nH chokes (0.8 ohm), the drop counted in the headroom
     - ``p1db_high`` at slow_hot
   * - The class A gate peaks near 1.8 V at P1dB and no bench prints it
     - serious
     - ``p1db_high`` and ``p1db_low`` print peak VGS and VGD of the sg13_lv
       devices and VDG of the cascodes at P1dB; the limit is still exceeded
     - rows ``lv_vgs_high``, ``lv_vgd_high``, ``hv_vdg_high``, ``lv_vgs_low``
   * - A slip that keeps segment 1 on in the low range passes every locked row
     - serious
     - The whole-circuit bench steps EN and RANGE under a tone
     - ``function`` (rows ``range_step``, ``range_low_current``,
       ``disabled_current``)
   * - A class B replica four times too wide moves Iq by 5%, which no row
       catches, so it makes a poor planted fault
     - serious
     - The planted circuit fault draws the class A replica at half width
     - ``[[fault]]`` on ``spec:iq_typical``
   * - A layout fault cannot fail a configuration of kind models
     - serious
     - ``signoff/core.toml`` of kind analog once pa_core is drawn
     - pending until the core is drawn
   * - A 2.6 um class A replica gives 4.7 to 6.9% current sigma
     - minor
     - Class A replica at 10 um in all (5 um a segment, so that each segment
       can be pulled down on its own)
     - ``iq_mismatch_max``, ``iq_mismatch_min``
   * - The series inductor alone leaves S11 near -6 dB
     - minor
     - Stretch row, printed
     - ``s11_high``
   * - The low range P1dB budget left out the network loss
     - minor
     - Budget corrected
     - ``p1db_low``
   * - Benches had an ideal VSS, although all the PA current returns through
       it, hiding its common-mode impedance and its shared source inductance
     - serious
     - Every bench returns VSS through four down bonds (0.25 nH, 0.05 ohm) and
       feeds the chokes from the board supply
     - every bench; it shows in ``stability_high``
   * - The second harmonic of the class B current, in phase on both drains,
       adds about 0.5 V to the drain swing across the chokes and drain
       capacitance
     - serious
     - 2 pF cap_cmim from each drain to an on-chip midpoint, tied to VSS
       through 10 ohm, return the harmonic current locally; an off-chip trap
       to board ground was tried first and made the chip VSS bounce 0.59 V
       peak to peak
     - ``p1db_high`` prints each drain's swing
   * - The stability ports were undefined, and a port at the balun output hides
       the common mode
     - serious
     - Four ports at RFINP, RFINN, RFOUTP and RFOUTN with the chokes and the
       package in place, mu of both modes. The first cut showed common-mode
       mu of -0.29 and oscillated in the whole-circuit bench; gate resistors
       and common-mode dampers now hold mu at 1.01 or more. A kick at the
       drains rings down in both modes and ranges at every corner. With the
       bond inductances doubled the high range common-mode mu falls to 0.67,
       which stays open
     - ``stability_high``, ``stability_low``, ``stability_kick``,
       ``stability_package_high``, ``stability_package_low``
   * - Model tables from single segments into the stage load never clip, so the
       model's P1dB comes out high at low supply
     - serious
     - Not built yet: each segment is to be swept into a load scaled by the
       stage's current over the segment's at P1dB, with the other segments'
       gate loading kept
     - pending with the model
