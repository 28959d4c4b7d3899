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
       drains rings down in both modes and ranges at every corner. On the
       extracted core, with the bond inductances doubled, the high range
       common-mode mu falls to 0.53 at fast_cold, which stays open
     - ``stability_high``, ``stability_low``, ``stability_kick``,
       ``stability_package_high``, ``stability_package_low``
   * - Model tables from single segments into the stage load never clip, so the
       model's P1dB comes out high at low supply
     - serious
     - One segment (pa_segment) is swept in input amplitude and in drain
       amplitude, the drains held by bench sources, and the model solves
       the shared drain voltage that the extracted load returns. The input
       side is solved the same way, with every segment's gate current and
       the extracted core's own input admittance. Model P1dB within 0.19 dB
       of the transistors' at every corner
     - ``model_p1db`` at every corner

Review of the first cut
-----------------------

The first cut was reviewed from its netlists and from the slow-corner
waveforms of its own sign-off run, with a few cases simulated on it. The
later work answers each case below. Figures are from ``signoff sim`` runs at
the corner named, schematic unless marked extracted. Rows still open stand in
``signoff/pending`` with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At the P1dB drive the class B cascode source falls to 0.05 to 0.1 V at
       every corner, and P1dB is 9.23 dBm at slow_hot: 1.92 mm of sg13_hv
       cascode a side passes about 40 mA at ss and 85 C
     - fatal
     - Cascodes 3.48 mm a side (870 um a segment side), VCAS within 10 mV of
       the chip supply at slow_hot, class B at four times class A for more
       current at a given cascode-source voltage. P1dB at slow_hot rose to
       11.66 dBm. Still open: the cascode needs about 1.1 V of VGS at ss and
       85 C, so the common-source devices reach triode at the peak current
       whatever the cascode width
     - ``p1db_high``; project rows ``cs_drain_a_high``, ``cs_drain_b_high``,
       ``cs_drain_a_low``, ``cs_drain_b_low`` (at least 0.2 V), open
   * - 0.74 V a drain into 54 ohm gives exactly 12.0 dBm at the load, 11.6 dBm
       with the allowed 10 % drain imbalance
     - serious
     - A load-line sweep at slow_hot (48, 54 and 60 ohm: 10.87, 10.91 and
       10.91 dBm) showed the stage current-limited, not swing-limited; the
       balun presents 55 to 60 ohm for gain and back-off PAE. The drains now
       differ by at most 2.8 %
     - ``p1db_high``, ``drain_balance_high``, ``drain_balance_mismatch``
       (20 samples)
   * - With 2 nH supply bonds and 0.5 nH of ground bonds the high range
       common-mode mu falls to 0.78 to 0.98
     - serious
     - The package is one subcircuit with a scale on every bond, rows with
       the bonds halved and doubled, a 60 pH estimate for the on-chip VSS
       sheet, chokes retuned to 1.1 nH with the 2 pF damped drain
       capacitors kept whole, and a kicked transient in both modes and
       ranges. On the extracted core the VCAS wiring to VSS bypassed the
       VCAS damping and gave common-mode mu 0.78 at tt: the VSS sheet now
       stops short of the cascodes, the VCAS tracks are shorter, the drain
       damper is 3 pF and 20 ohm with 0.874 nH chokes, and the gate
       resistors are 22 ohm. Nominal and halved bonds hold mu at 1.012 or
       more; doubled, the high range falls to 0.53 at fast_cold, open
     - ``stability_package_high``, ``stability_package_low``,
       ``kick_diff_high``, ``kick_common_high``, ``kick_diff_low``,
       ``kick_common_low``
   * - Gain 7.45 dB at slow_hot against 8 dB
     - serious
     - Class A at a lower overdrive, class B at four times its width, input
       inductors 6.5 nH with 0.65 pF across the inputs to match the gates'
       real part. 8.16 dB at slow_hot, S11 -11.4 dB
     - ``gain_high``, ``function``
   * - The gain expands 1.1 to 2.5 dB (high range) and 1.6 to 3.1 dB (low
       range) before it compresses
     - serious
     - Printed and held to 1 dB at every corner. Three attempts on the class
       B density reached 0.57 dB at slow_hot but cost P1dB and back-off PAE
       there, which come first. Open
     - ``gain_expansion_high``, ``gain_expansion_low``, open
   * - The sg13_lv gates reach 1.70 to 2.25 V at P1dB against 1.65 V
     - serious
     - A wider class A lowers its gate's DC level; the low range still
       passes 1.65 V before it compresses. The datasheet states the largest
       input power that keeps every lv gate within 1.65 V at every corner
     - ``lv_vgs_high``, ``lv_vgd_high``, ``lv_vgs_low``, ``lv_vgd_low``,
       ``pin_safe_dbm``, open
   * - Low range P1dB 4.09 dBm at slow_hot against 4 dBm
     - minor
     - Follows the wider class B; 7.5 dBm at slow_hot
     - ``p1db_low``
   * - Magic extracts every finger as its own device, so extracted
       stepped-drive runs would not fit the time limit
     - fatal
     - Counted: 1,520 devices at the first cut's sizes. A committed script
       merges each schematic device's fingers (102 devices) and keeps every
       wiring capacitance; every row of the whole stage runs on it. One
       extracted p1db run at tt took 331 s of one core
     - ``[[cell]] pa_core`` in ``signoff/pa.toml`` (``extracted``); the CI
       time in the README
   * - The bias sheet draws both segments' bias in one sheet
     - minor
     - One leaf for a segment's bias, instantiated twice, and the shared
       reference apart
     - ``iq`` (same 14.54 mA before and after the split)
   * - The sheets are devices in a row with a label on every pin
     - minor
     - Every sheet redrawn with wires, stacks upright and halves mirrored
     - ``test_sheet_is_drawn_with_wires``
   * - Magic's cap_cmim generator stops at 30 um a side and MIM.g allows
       5,625 um2 a device
     - minor
     - Every large capacitor drawn and netlisted as equal units with ``m``
     - DRC and LVS in ``signoff/core.toml``

Review of the drawn and modelled stage
--------------------------------------

The stage as drawn, extracted and modelled was reviewed from its netlists,
its layout and the slow_hot waveforms of a clean-clone sign-off run. The
output network was analysed at 2.44 GHz, and what-if runs were made on copies
of the merged extraction with nets joined or values edited, to size the
levers. Those figures are ``p1db_high`` or ``gain_high`` at slow_hot, or
``stability_high`` at fast_cold, extracted. The fixes below were then made and
measured on the new extraction; their figures name the run.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The output network passes 68% of the drain power to the load: the
       Q = 10 chokes that resonate about 5 pF a drain take 20%, the balun
       about 14%. Halving the damped drain capacitors with 1.26 nH chokes
       gave 8.38 dB at slow_hot and dropped mu to 0.91 (differential) and
       0.75 (common mode, 0.18 with the bonds doubled)
     - fatal
     - Neutralisation (finding 30) first, then the drain dampers cut from 3 to
       2 pF a side, the least that keeps common-mode mu at least 1 with the
       bonds doubled, chokes retuned, gate resistors 22 to 15 ohm,
       input match retuned to 1.13 pF and 5.5 nH. The loss budget at the P1dB
       drive at slow_hot is in the datasheet
     - ``p1db_high`` prints the network's budget at the P1dB drive
       (``drain_mw``, ``choke_share_pct``, ``balun_share_pct``,
       ``load_share_pct``); ``gain_high``, ``p1db_high``
   * - Each class has its own cascode pair, so at the P1dB drive the class B
       cascode carries the peak at 1.24 V of VGS while the class A cascode
       idles. Joining each segment's cascode sources gave 11.33 dBm at
       slow_hot and cost 0.31 dB of gain
     - fatal
     - Kept one cascode pair a class: joining the sources would cost about
       0.3 dB of gain, which slow_hot cannot spare, and with a cascode gate
       raised above the supply (finding 34) P1dB at slow_hot reached 13.6 dBm
       on separate cascodes
     - ``p1db_high``, ``cs_drain_*``
   * - Stability is bought with in-band loss (22 ohm in every gate, the damped
       drain capacitors), where a differential stage has lossless means:
       cross-coupled capacitors that cancel the gate-drain capacitance, and
       damping that only the common mode sees
     - serious
     - Cross-coupled neutralising capacitors, 26 fF a side in each class A
       segment and four 26 fF units in each class B segment; gate resistors
       22 to 15 ohm; the drain dampers kept as the drain-side common-mode
       damper (finding 29). mu at least 1.019 in both modes and ranges at
       every corner with the bonds halved, nominal and doubled
     - ``stability_high``, ``stability_low``,
       ``stability_package_*``, ``stability_kick``
   * - The core is a 1,314 x 366 um strip with each half's pins at its own
       end; wiring adds 4.7 pF on VSS, 1.0 pF on each VCAS and 0.94 pF on
       each drain, and the benches estimate the on-chip VSS as a 200 um sheet
     - serious
     - Not in this round: the compact redraw is its own piece of work. The
       neutralising capacitors are drawn into the present strip
     - GDS outline and pin places, when the core is redrawn
   * - ``make setup tt``, the README's main command, fails on a fresh clone:
       ``tt`` builds the netlists but not the layout that ``signoff/pa.toml``
       simulates
     - serious
     - ``tt`` and the default target build the layout
     - a fresh clone with an empty HOME, ``make setup tt``
   * - The gain expands 1.65 to 1.78 dB at tt and the fast corners (high
       range) and up to 4.0 dB (low range)
     - serious
     - Not closed. The headroom-tracking class B bias was not tried in this
       round, because the binding rows came first
     - ``gain_expansion_high``, ``gain_expansion_low``
   * - The whole-circuit bench reads the low range 89 ns after RANGE falls,
       while the stage still settles (3.0 dB and 7.5 mA against 4.3 dB and
       8.4 mA settled)
     - minor
     - The function bench drives tone bursts every 25 ns from the enable
       edge and reads the time from EN rising, RANGE falling and RANGE rising
       to within 0.5 dB of the settled gain; each span's settled gain must
       hold within 0.1 dB over its last 100 ns, or the bench fails. The
       disabled current is read 400 ns after EN falls
     - ``settle_en``, ``settle_range_low``, ``settle_range_high``,
       ``range_step``, ``range_low_current``
   * - The damped drain capacitors are the only drain-side common-mode
       damper (a resistor behind C gives at most wC/2), so cutting them cuts
       the damping; the gate-bias midpoint sits behind 10 kohm and cannot damp
       at RF
     - serious
     - The drain dampers stay as the common-mode damper and are cut only to
       2 pF a side, where common-mode mu with the bonds doubled at fast_cold
       is 1.02; a resistor across a feed inductor at the chokes' common node
       gave 0.975 to 0.993 on the what-if and was not used (its DC loss buys
       0.25 to 0.5 pF of drain capacitance); VCAS damping from 150 to 600 ohm
       made no difference
     - ``stability_package_high`` at every corner
   * - Cross-coupled neutralising capacitors are MIM (10% with the passives
       corner) while the lv overlap moves about 4% with the process and
       triples in triode; 40 and 160 fF a segment side gave differential
       mu 0.53
     - serious
     - Sized at about 90 % of the gate-drain and wiring capacitance at tt
       (about 100 % at the slow and 75 % at the fast corners): 0.8 times this
       size left 0.03 of margin with the bonds doubled at fast_cold, 1.6 times
       over-neutralised (differential mu 0.991)
     - ``stability_high``, ``stability_low``, ``stability_package_*`` at
       every corner
   * - With one cascode pair a segment the two classes' currents merge, so
       per-class tables would count the idle current twice and miss the
       shared source node
     - serious
     - Not needed: the cascodes stay one pair a class
     - ``model_iq_typical``, ``model_p1db``
   * - The recorded levers against gain expansion cost P1dB and back-off PAE
       at slow_hot, and a higher P1dB drive at tt raises the lv gate swing
     - serious
     - Not closed in this round (finding 27)
     - ``gain_expansion_*``, ``lv_vgs_high``, ``p1db_high``,
       ``pae_backoff_high``
   * - The hv drain-gate voltage was measured against VCAS0 alone, so the low
       range's disabled cascode (gate at VSS) was never checked
     - minor
     - Every cascode's drain-gate voltage is now read against its own gate,
       and its gate-source voltage with it
     - ``hv_vdg_low``, ``hv_gate_low``
   * - The cascode gate, not the cascode width or the network, sets the knee
       at slow_hot: with the chip's VDD pin at 1.45, 1.5 and 1.6 V and the
       drains on 1.35 V, VCAS rose from 1.33 to 1.42, 1.47 and 1.56 V and
       P1dB from 10.93 to 12.49, 13.01 and 13.60 dBm. No supply above VDD
       exists
     - fatal
     - A cascode gate boost a segment: a cross-coupled sg13_hv PMOS
       rectifier on both drains and a switch held by ON, first with a PMOS
       tie to the mirror and a clamp to VDD (1.58 V and 13.64 dBm at
       slow_hot, taken out once for a low range IMD3 that the bench had
       misread), then with the clamp replaced by the regulation of the review
       below
     - ``vcas_boost`` at slow_hot; ``p1db_high``; ``lv_vds_*`` and
       ``hv_gate_*`` at every corner

Review of the neutralised stage and the cascode gate boost
----------------------------------------------------------

The stage as landed without the boost was read as netlists and waveforms, and
the boost as drawn before was rebuilt and rerun: as it was, with segment 0's
boost switched by the high range enables, and with the IMD3 bench's two-tone
drive corrected once after 20 ns and after 150 ns of settling. Those runs sized
the repair; they were not designs.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The boost made ``imd3_low`` -23.01 dBc at slow_cold. Settled for 150 ns
       with the drive corrected toward the true back-off it gave -30.81 dBc at
       5.23 dB below P1dB; switching segment 0's boost with RANGE gave
       -32.48 dBc but breaks the rule that range switching disables whole
       segments only
     - fatal
     - The boost in every enabled segment in both ranges, IMD3 read on the
       settled stage at its true back-off, the lift limited at a
       threshold-tracking target
     - ``imd3_high``, ``imd3_low`` at every corner
   * - The IMD3 bench set its two-tone drive once from the single-tone table
       and never checked it: on the expanding stage the tones landed 3.96 dB
       below P1dB
     - serious
     - The drive is corrected until the total lies within 0.25 dB of P1dB
       - 6 dB, and the back-off reached is printed; the bench fails when it
       cannot get there in three corrections
     - ``imd3_*`` (``backoff_db``); ``tests/test_backoff.py``
   * - The clamp's knee falls with temperature, so the boost lifted 0.26 V
       at slow_hot and also at the cold corners, and the lv gates peaked at
       1.74 to 1.76 V at the slow corners' P1dB drive. VCAS is a VDD mirror,
       not a threshold-tracking bias
     - serious
     - The clamp is replaced by a regulation of VCAS: an sg13_hv cascode
       replica on VCAS at 46 uA/um over a 4.5 kohm knee, compared with
       30 uA from the VCAS mirror's input, and a 120 um bleeder. Its knee
       is held where the lv gates stay within 1.65 V at the slow_hot P1dB
       drive
     - ``vcas_boost`` (pending), ``lv_vgs_high``, ``p1db_high``
   * - A boost driven by the drains follows the drive: it added gain
       expansion and follows a 20 MHz two-tone envelope
     - serious
     - Its attack and release at the P1dB and back-off drives are stated in
       the datasheet from the burst bench; the model's fixture keeps its
       rising drain loop and each level settles 30 cycles. The expansion is
       not closed
     - ``gain_expansion_high``, ``imd3_high``, ``model_p1db``; ``make
       envelope``
   * - Gain expansion 1.0 to 2.1 dB high range and 1.8 to 4.0 dB low range;
       the headroom-tracking class B bias had not been tried
     - serious
     - Tried and not kept (design failures): a fixed lower class B bias cut
       the slow_hot gain, and a class B bias trimmed by supply headroom left
       1.7 to 2.1 dB and cost low range IMD3 at fast_cold
     - ``gain_expansion_high``, ``gain_expansion_low`` (pending)
   * - VGB's decoupling went from 4 to 1 pF and no document states what the
       bias nodes present at envelope frequencies
     - minor
     - The impedance of VGA, VGB and VCAS to VSS from 1 to 40 MHz is in the
       datasheet from a small-signal run at tt and slow_hot
     - ``make envelope`` (``bias_nodes``)
   * - A replica whose gate sits at the target cannot reach it at slow_hot,
       where it needs about 1.44 V above both supplies
     - fatal
     - The replica's gate is on VCAS itself and its source current is
       compared with the reference's copy, so the comparison needs no
       supply above VDD; the bleeder acts only once VCAS passes the target
     - ``p1db_high`` (``vcas_v``), ``iq_typical``
   * - Gain expansion at slow_hot, met at 1.00 dB without the boost, gains
       0.3 to 0.4 dB from a lift that arrives near P1dB
     - serious
     - Not closed: at slow_hot the gain rises about 1.4 dB while the lift
       arrives; a lift that does not follow the drive needs a clocked pump,
       which every transient bench would have to start
     - ``gain_expansion_high`` (pending)
   * - The model reads VCAS from the present drain amplitude, so a boost that
       holds through the two-tone beat puts it off, and its low range P1dB
       is never compared
     - serious
     - The fixture's rising drain loop settles each level for 30 cycles; the
       low range P1dB is compared in a project row, on a stage search that
       settles each level as the stepped drive does
     - ``model_p1db``, ``model_p1db_low``
   * - The IMD3 bench measured 20 ns after starting the tones from rest,
       while VCAS still rose in its window
     - serious
     - The two tones run on from the search in the same transient, and the
       window is taken once its two envelope periods agree within 0.05 dB and
       5 mV on each cascode gate
     - ``imd3_*`` (``settle_ns``, ``drift_db``, ``vcas_drift_mv``)
   * - The stepped drive read its levels 10 cycles after each step, while the
       boosted VCAS still climbed (28 mV inside the 0 dBm window at
       slow_hot), and so did the model bench's stage search (24 cycles a
       level), which put the model's low range P1dB 1.70 dB off
     - serious
     - Each level settles for its own count of cycles, 40 a few dB below
       compression, and the drift of each cascode gate inside every measured
       window up to P1dB is printed and held by a project row
     - ``stepped_settled_high``, ``stepped_settled_low``; ``model_p1db_low``
   * - The off-chip network presented 62 ohm across the drains at tt and
       68 ohm with bcs capacitors, past 60 ohm
     - minor
     - A 0.5 pF output shunt, whose corner offsets the balun's, and the
       balun retuned: 55 to 60 ohm
     - ``output_load_min``, ``output_load_max``
