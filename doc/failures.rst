Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from ``signoff sim`` runs at the corner named, on the schematic
unless the entry says extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - P1dB 11.7 dBm at tt, chip VSS bouncing 0.59 V peak to peak at the
       P1dB drive (``p1db_high``, tt)
     - The drain tank's midpoint trap for the second harmonic returned to
       board ground, so the class B harmonic current came back through the
       VSS bond wires
     - Off-chip trap removed; 2 pF cap_cmim from each drain to VSS on chip,
       chokes 1.35 nH. P1dB 14.6 dBm at tt
   * - Small-signal gain 4.2 dB at slow_hot in the ideal-bias prototype
     - VCAS is held below VDD at the slow corners while the cascode needs
       about 1.09 V of VGS at 20 uA/um, so the class A drain sat at 0.17 V
       and the class A pair ran in triode
     - Class A cascodes doubled to 320 um a segment side (10 uA/um), replica
       cascode doubled with them, VCAS resistor raised from 9.6 to 16 kohm.
       The class A drain is 0.46 V at tt and 0.30 V at slow_hot
   * - One drain swung 1.37 times the other under a differential drive
     - The Q = 10 balun inductors load their arms more than the capacitors
       load theirs, so the lattice converts part of the drive to common mode
     - Shunt capacitor on the RFOUTP side at 0.8 times its nominal value
   * - Oscillation near 2.5 GHz in the whole-circuit bench at tt: the supply
       current jumped from 15 to 29 mA once the tone started. Common-mode mu
       -0.29 and differential mu 0.87 near 3 GHz
     - The VSS bond inductance, shared as source inductance by all four
       segments, in the common mode (with an ideal VSS the common mode
       reached 0.95), and a high-Q gate loop in the differential mode
     - 10 ohm rppd in series with each gate; the 2 pF drain capacitors meet at
       a midpoint with 10 ohm to VSS, and each 10 pF VCAS capacitor has
       300 ohm in series, both of which load only the common mode; 0.125 pF
       and 0.5 pF on the cascode sources; input inductors 7.0 nH. mu is at
       least 1.01 in both modes and ranges at every corner
   * - While stabilising: P1dB 3.5 dBm at tt with a capacitor across the two
       cascode sources; 0.7 to 0.8 dB of gain lost at slow_hot with a
       36 ohm gate resistor alone; differential mu 0.50 with a resistor in
       series with each cascode gate
     - The bridging capacitor turns the one-sided class B current into common
       mode; a gate resistor large enough alone costs gain; a cascode gate
       resistor adds to the loop it was meant to damp
     - Not used
   * - Disabled current 57 uA, 150 ns after EN falls
     - The gate of each PMOS feed mirror rose only through its own
       subthreshold current once the sink stopped, so the mirror kept feeding
       the VGA pull-down
     - A small PMOS on each feed mirror gate, driven by ONk, turns the mirror
       off. 2.5 uA at the same instant
   * - The low range never compressed 1 dB within drive levels up to 2 dBm
     - The class B segment overcompensates in the low range, so its gain
       expands by 2.3 dB before it falls
     - The low range bench steps the same levels as the high range, -6 to
       8 dBm. P1dB 9.7 dBm at tt
   * - P1dB 9.7 dBm and PAE at P1dB 14% at slow_hot, gain 7.5 dB (first
       attempt on these rows at the slow corners)
     - The slow devices at a constant bias current give too little
       transconductance, so gain falls and the stage compresses early
     - Open, listed with the best figure
   * - The whole-circuit bench took over 12 minutes of one core at tt
     - 2.4 us of RF at 32 points a cycle, most of it spent waiting for the
       bias to settle after EN and after RANGE returns
     - The tone starts once the bias has settled, the run is 1.2 us at 16
       points a cycle, and the gain after RANGE returns is no longer measured
   * - P1dB 9.24 dBm at slow_hot, both cascode sources down to 0.06 to
       0.09 V at the P1dB drive (``p1db_high``, slow_hot)
     - The sg13_hv cascodes at ss and 85 C need about 1.1 V of VGS for 15
       to 20 uA/um, and VCAS cannot rise above VDD, so the common-source
       devices are pulled into triode at the peak current. A wider cascode
       adds capacitance at its source and gains little
     - 1: cascodes 1.92 to 3.48 mm a side, chokes 1.2 nH, 10.00 dBm.
       2: class A 2 x 80 um, cascodes 2 x 870 um for each class, VCAS
       mirror 1:2 (VCAS 1.296 to 1.326 V), 10.91 dBm. 3: loads of 48, 54
       and 60 ohm gave 10.87, 10.91 and 10.91 dBm, cascodes 2 x 1160 um
       11.04 dBm at 0.8 dB less gain, class A current 20% up 10.05 dBm,
       class A 2 x 120 um at 12 mA 11.0 dBm. Open at 11.0 dBm (slow_cold
       11.31 to 12.81 dBm)
   * - Gain 7.45 dB at slow_hot (``gain_high``), 7.31 dB (``function``)
     - The class A pair at 83 uA/um gives 16 mS a device at ss and 85 C
     - Class A 2 x 120 um at 25 uA/um (about 27 mS a device), input inductors
       7.0 to 5.0 nH. Class B kept at 2 x 160 um, because at four times
       class A its gate capacitance cut the input voltage gain from 1.35
       to 0.97 and the gain to 6.75 dB
   * - PAE at 6 dB back-off 6.0 % at slow_hot (``p1db_high``)
     - Follows the low P1dB at slow_hot
     - 7.04 % with the sizes above, 6.78 % with 50 ohm gate resistors,
       7.46 % with 35 ohm and class A at 12 mA
   * - Differential mu 0.85 at 2.66 GHz, fast_cold, once class A was
       widened (``stability_high`` with the chokes of the network)
     - The higher class A transconductance with a gate loop damped by
       10 ohm
     - Gate resistors 20 ohm gave 1.010 and 25 ohm 1.046 with class A at
       2 x 80 um. At 2 x 120 um, 25 ohm gave 0.902 and 35 ohm 1.047, or
       1.017 in the common mode with the bond inductances doubled. With
       class A at 12 mA, 35 ohm gives 1.047 with the bonds halved, nominal
       and doubled
   * - Gain expansion 1.10 dB at slow_hot and 1.86 dB at tt
       (``p1db_high``), 1.57 dB at slow_hot in the low range
     - The class B adds transconductance before the cascodes limit. At tt
       and the fast corners the supply leaves more headroom, so the
       cascodes limit at a higher drive and the class B has overcompensated
       by then
     - 1: class A 2 x 80 to 2 x 120 um at lower overdrive, tt 1.95 to
       1.67 dB. 2: class B 2 x 120 um, tt 1.43 dB, and with class A at
       2 x 80 um it cost 0.9 dB of P1dB at slow_hot. 3: class B replica at 10 uA, tt 1.74 dB. Open, met at
       the slow corners, 2.39 dB at fast_cold
   * - The low range did not compress 1 dB within 8 dBm in at tt once
       class A ran at 12 mA (``p1db_low``)
     - The class B overcompensates for longer with less class A current
     - The stepped drive goes on to 10 and 12 dBm
   * - Low range sg13_lv gates up to 1.81 V at P1dB at tt (``p1db_low``)
     - The low range keeps the full load with half the devices, so its
       drains reach the cascode limit only at twice the gate swing, and
       P1dB at tt lies above 7 dBm in
     - 1: class A 2 x 80 um with VCAS raised, slow_hot 1.78 to 1.62 V.
       2: class A 2 x 120 um lowers the class A gate by 0.1 V, slow_hot
       1.39 V, tt 1.81 V. Open, the largest input power with every lv
       gate within 1.65 V is printed as ``pin_safe_dbm``
   * - Cascode-source voltage 0.06 to 0.13 V at P1dB in both ranges at
       every corner, against 0.2 V
     - Same cause as the P1dB at slow_hot
     - Open, with it
   * - Class B at 2 x 160 um a side against class A at 2 x 120 um, not
       four times class A as the specification requires
     - The widths were chosen for gain at slow_hot, and class B at four
       times the wider class A cut the input voltage gain. Restoring the
       ratio cut ``gain_high`` at slow_hot from 8.80 dB
     - 1: class A 2 x 60 um at 50 uA/um, class B 2 x 240 um, 6.55 dB
       (7.75 dB with class B left at 2 x 160 um). 2: class A 2 x 80 um,
       class B 2 x 320 um, 6.03 dB. 3: class A 2 x 64 um at 55 uA/um,
       class B 2 x 256 um, class A current 12 to 14.1 mA, class B replica
       15 to 10 uA, gate resistors 35 to 15 ohm, input inductors 6.5 nH with
       0.65 pF across the inputs to match the gates' real part, 8.16 dB
       (``function`` 8.02 dB) and S11 -11.4 dB. Class A widths of 2 x 40 to
       2 x 80 um were compared on the way: gain at slow_hot peaks near
       2 x 48 um, and wider class A moves the lv gate stress and P1dB at
       slow_hot the right way
   * - P1dB 11.00 dBm at slow_hot (``p1db_high``), kept from the first
       closure round while class B returned to four times class A
     - The common-source devices are in triode at the peak current, so the
       class B width sets how much current passes at a given cascode-source
       voltage
     - 1: class B 2 x 192 um, 11.16 dBm. 2: the same with class A at
       14 mA, 11.33 dBm. 3: class B 2 x 256 um, 11.66 dBm. Open
   * - Peak sg13_lv VGS at P1dB 1.76 V at tt, 1.72 V at fast_hot, 1.69 V at
       fast_cold and 1.66 V at slow_cold (``p1db_high``), met at 1.52 V at
       tt before class B returned to four times class A
     - The narrower class A runs at 55 uA/um, so its gate sits near
       0.75 V at tt. Class A compresses less, the class B expands the
       gain further, and P1dB at tt moves to 6.6 dBm in
     - 1: class A 2 x 48 um, 1.89 V at tt. 2: 2 x 56 um, 1.80 V. 3:
       2 x 64 um, 1.76 V; 2 x 72 um would cost 0.4 dB of gain at slow_hot.
       Open, every lv gate stays within 1.65 V up to 4.5 dBm in, high range
   * - Gain expansion 1.26 dB at slow_hot to 2.79 dB at fast_cold, high
       range, and 1.99 to 4.45 dB in the low range, with class B at four
       times class A
     - The class B gate capacitance and transconductance grow with the
       ratio while class A, at a higher overdrive, compresses later
     - 1: class B replica 10 to 5 uA at class A 2 x 48 um, tt 2.20 to
       1.75 dB, but P1dB at slow_hot 11.16 to 10.69 dBm and back-off PAE
       7.45 to 6.88 %. 2: replica at 2.5 uA, tt 1.23 dB, slow_hot
       10.03 dBm and 6.10 %. 3: class A 2 x 64 um with the replica at 5 uA,
       tt 2.46 to 2.06 dB and slow_hot 1.26 to 0.57 dB, but P1dB at
       slow_hot 11.66 to 11.28 dBm and back-off PAE 8.13 to 7.61 %. Open,
       the replica stays at 10 uA, because P1dB at slow_hot comes first
   * - Common-mode mu 0.78 at 2.99 GHz on the extracted core at tt
       (``stability_high``), -0.09 at 2.5 GHz with the bond inductances
       doubled, 0.36 in the low range doubled. At fast_cold 0.38, with a
       differential mu of 0.93
     - Extraction puts about 600 fF from each VCAS net to VSS, 130 fF of it
       under the Metal4 VSS sheet. It bypasses the 300 ohm that damps the
       cascode gates, so they follow the chip VSS, which resonates with the
       VSS bonds (doubling only the VSS bonds gives -0.07). With every VCAS,
       cascode-source and drain capacitance to VSS taken out of the netlist,
       mu is 1.07, and 0.93 doubled
     - 1: VSS sheet stopped short of the cascodes, 0.94 and 0.01 doubled.
       2: VCAS tracks of both halves joined at the centre line (VCAS 420 to
       450 fF), drain midpoint resistor 10 to 20 ohm, drain capacitors 2 to
       3 pF a side, chokes 1.1 to 0.874 nH. Nominal and halved 1.016 at tt,
       1.006 at fast_cold, 1.014 at slow_cold, and the low range at least
       1.012 doubled. The smaller chokes cost 0.4 dB of P1dB at slow_hot
       (10.75 to 10.35 dBm) and back-off PAE 7.33 to 6.66 %. Open with the
       bonds doubled in the high range: 0.58 at tt, 0.11 at fast_cold, 0.39
       at slow_cold
   * - While stabilising the extracted core: ``gain_high`` 7.87 dB at
       slow_hot with 4 pF drain capacitors and 0.725 nH chokes (mu 0.85
       doubled at tt); differential mu 0.97 at fast_cold with the VSS sheet
       under the common-source row only and 0.06 pF on the class A cascode
       sources (0.72 doubled at tt); on the first layout, 0.72 against 0.78
       at tt with 100 ohm in place of the 300 ohm VCAS damping resistor
     - Larger drain capacitors need smaller chokes, whose loss costs gain;
       less capacitance on the cascode sources helps the common mode and
       costs differential margin; the VCAS wiring capacitance, not the
       damping resistor, sets the cascode-gate impedance
     - Not used
   * - Differential mu 0.96 at 2.66 GHz at fast_cold on the extracted core
       (``stability_high``), once class B returned to four times class A
       with 15 ohm gate resistors; ``gain_high`` 7.96 dB at slow_hot on the
       same netlist
     - The class B gate loop of the wider class B, with the extracted gate
       and cascode-source wiring, has less damping than the schematic
       showed (1.045 there)
     - Gate resistors 15 to 22 ohm: mu 1.012 at fast_cold (0.996 with
       19 ohm), ``gain_high`` at slow_hot 7.96 to 7.76 dB. The gain at
       slow_hot stays open, because stability comes first
   * - Model bench at fast_cold: the model's gain never fell 1 dB below
       its small-signal gain, so no P1dB (``model``, fast_cold)
     - The gain expands 2.7 dB there, and the drain swing reached the
       table's last drain level, 1.65 times the supply, before the stage
       compressed
     - Drain levels up to 1.95 times the supply. Model P1dB 16.53 dBm
       against the transistors' 16.34 dBm
   * - The model's gain 0.7 dB above the transistors' at -4 dBm, high range,
       tt, while P1dB agrees within 0.14 dB (``model``, tt)
     - The segment is swept with an ideal VSS, and the stage's class B
       second-harmonic current returns through the VSS bonds and the sheet
       inductance, which degenerates the class B. The model has no memory
       of that return
     - 0.62 nH in the sweep's VSS return moved the expansion the right way
       (0.4 dB less at -4 dBm) but the model then compressed past the
       table. Not used; the mid-drive error is stated with the model
   * - The model's gain fell below -30 dBm of input (8.6 dB and 18 degrees
       more phase at -40 dBm, no output at -60 dBm, tt)
     - The input-current table was read at the drain swing plus twice the
       DC drop (23 mV at rest), where the drain's feedback into the input is
       not zero, and the first drain level was 0.05 times VDD, so a constant
       input current stayed at zero drive
     - A drain level at zero, and the input table read at the swing itself.
       Gain flat at 9.77 dB from -60 to -30 dBm, P1dB unchanged
   * - The class A replica fault could not run in the sign-off: pa_bias_seg
       defined twice, in different ways, in the LVS netlist
     - xschem writes a sheet with blocks below it together with copies of
       its leaves, and pa_segment's netlist was not rebuilt when the patch
       changed pa_bias_seg
     - Sheets with blocks below them keep only their own subcircuit and are
       rebuilt from every sheet
   * - The whole of ``.ci/run`` took 216 min of CPU with the model bench in
       it, against 200
     - The model bench at five corners and the class B fault's rerun of it,
       with every stepped drive at 13 levels
     - A small bench of the model's dc table for the fault, stepped drives at
       11 levels and the P1dB searches at 8, and a longer largest step while
       the function bench has no drive. p1db_high at tt moved by 0.001 dB and
       the function bench's figures not at all. 193 min
   * - P1dB 10.93 dBm at slow_hot on the extracted core (``p1db_high``),
       cascode gate VCAS 1.32 V at the P1dB drive, both cascode sources at
       0.05 to 0.12 V
     - The sg13_hv cascode needs about 1.24 V of VGS at the peak current at
       ss and 85 C, and VCAS, fed from VDD through a PMOS mirror, cannot rise
       above the 1.35 V supply, so the cascode sets the knee
     - A cascode gate boost a segment (pa_cas_boost): a cross-coupled sg13_hv
       PMOS rectifier on both drains, a switch that parts it from a disabled
       segment, a tie to the mirror that opens once the gate rises above it,
       and a clamp. 1: rectifier 20 um, 50 kohm tie, 40 um clamp with its
       gate on VDDB, 14.25 dBm, but lv drain-source 1.67 to 1.75 V at
       fast_cold and about 1 us of start-up. 2: rectifier 40 um, 10 kohm tie,
       80 um clamp, disabled current 109 uA at tt (a weak switch pull-up left
       the switch on while the disabled gate was pulled down). 3: rectifier
       30 um, switch pull-up 2 um, a PMOS tie, 80 um clamp under a stack of
       two hv diodes, 14.20 dBm, fast_cold lv drain-source 1.654 V. 4: one
       hv and one lv diode in the stack, 14.03 dBm, 1.586 V. 5: clamp
       240 um, 13.71 dBm and 1.532 V. 6: the same with two hv diodes,
       14.16 dBm and 1.602 V, not used. Steps 1 to 6 ran on the extraction
       with the boost's devices added to it unwired. 7: the boost of step 5
       drawn into the core, in a clean-clone sign-off run: P1dB 13.64 dBm at
       slow_hot and every row met that was met before but one, IMD3 in the
       low range at slow_cold -23.0 dBc against -25 dBc (-31.2 to -27.7 dBc
       at the other corners, the high range -27.6 dBc at tt), because the
       boosted gate follows the 20 MHz two-tone envelope; with the drive held,
       neither a 4 pF VGB capacitor nor the switch held open on a copy brought
       it back. The boost is not kept, and P1dB at slow_hot stays open
   * - Stability with in-band loss: 22 ohm gate resistors and 3 pF damped
       drain capacitors cost gain at slow_hot (7.76 dB, ``gain_high``), and
       with the bonds doubled common-mode mu was 0.53 at fast_cold
       (``stability_high``)
     - No neutralisation, so the gate-drain capacitance of the common-source
       devices closes a loop that only loss could damp
     - Cross-coupled cap_cmim from each gate to the opposite cascode source,
       26 fF (class A) and four 26 fF units (class B) a segment side. On the
       extraction with these devices added, as measured on the what-if: alone
       at 24 and 96 fF, mu 1.019 with the bonds doubled; halving the drain
       capacitors with 1.26 nH chokes gave 0.892; a feed inductor with a
       resistor across it in the chokes' common node gave 0.975 to 0.993 (not
       used, its DC loss buys 0.25 to 0.5 pF of drain capacitance); VCAS
       damping 150 to 600 ohm made no difference; 0.6, 0.8, 1.0, 1.25 and
       1.6 times the neutralising size gave 0.786, 0.937, 1.029, 1.030 and
       0.991 (over-neutralised, differential). Chosen: 2 pF damped drain
       capacitors with 24 ohm, 15 ohm gates, 1.10 nH chokes, 1.06 pF and
       5.8 nH at the input, mu at least 1.019 in both ranges at every corner
       with the bonds halved, nominal and doubled, 8.36 dB at slow_hot
   * - Gain 6.60 dB and S11 -9.15 dB at slow_hot once the neutralising
       capacitors were drawn into the core (``gain_high``), 7.86 dB with the
       retuned input match of the what-if
     - The neutralising capacitors and the drawn gate tracks that reach them
       add about 0.3 pF to the gates of each side, which moved the input
       resonance below the band
     - Input match retuned on the drawn core: 1.13 pF across the inputs and
       5.5 nH. In the clean-clone sign-off run of 4bdf92e, 8.25 dB at slow_hot
       and S11 at most -11.7 dB (fast_hot), extracted
   * - The whole-circuit bench took 17 min of CPU at tt once the tone ran from
       the enable edge to the end, to read the settling (``function``)
     - 4,300 cycles of RF at about 40 time points a cycle
     - Tone bursts of 13 cycles every 25 ns, the gain of each read over its
       last 6 flat cycles, and a longer largest step between bursts: 3.9 min
   * - The bench failed to read a settled low range gain at tt 400 ns after
       RANGE fell, and a settled high range gain 600 ns after EN rose at
       slow_hot and fast_cold once the boost was in (``function``; at
       fast_cold the gain climbed 1.2 dB from 250 to 600 ns, at slow_hot
       0.5 dB)
     - The class B bias: 10 uA charges the 4 pF on VGB, so VGB reached its
       0.40 V at fast_cold only about 500 ns after EN. A 10 kohm tie from
       VCAS to the mirror, tried on a copy, changed nothing, since VCAS had
       settled by 400 ns
     - VGB decoupled by 1 pF (one unit): the gain at slow_hot settles within
       0.5 dB 330 ns after EN and moves 0.02 dB in the last 100 ns of an
       800 ns span; the high range spans are 800 ns, the low range 600 ns.
       IMD3 in the low range at fast_cold then reads -27.7 dBc
   * - Disabled current 12.8 uA at tt 150 ns after EN fell, once the high
       range had settled for 300 ns (``function``)
     - The earlier reading came 40 ns after RANGE returned, before segment 1
       had come up, and the current still decays 150 ns after EN falls
     - Read 400 ns after EN falls: 0.11 uA at tt
   * - Gain expansion 2.08 dB at slow_hot with the boost (``p1db_high``),
       0.77 dB before
     - The boost raises the cascode gate with the drive, and the class A
       drain, close to triode at slow_hot, gains with it
     - The boost is not kept
   * - The model's small-signal gain 1.2 dB above the stage's at slow_hot and
       its supply current 6.8 % off at -20 dBm (``model``), once the boost was
       in the segment
     - The fixture swept the drain amplitude fastest, so after the first row
       every low-drain point saw a cascode gate still pumped by the row before
     - With the boost, the drain amplitude as the outer loop, only rising,
       each level settled for 30 cycles first, a drain level at 0.2 times the
       supply and the clamp's VDD current in the dc table: P1dB error 0.29 to
       0.44 dB and Idd error 0.65 to 1.37 % over the corners. The boost is not
       kept, and the fixture is as it was

   * - The model's low range P1dB 1.70 dB above the stage's at slow_hot
       with the boost back in both ranges (``model``, extracted), the high
       range 0.44 dB
     - The model bench read the stage over a search of 24 cycles a level,
       while the boosted cascode gate climbs with a time constant of about
       23 cycles at the levels below compression, so each level was read
       before the stage had settled. In the low range the boost lifts
       across the whole search
     - The stage's search settles each level before its window: at 64
       cycles a level (48 settle, 16 read) the stage's low range P1dB rose
       from 9.23 to 10.21 dBm and the error fell to 0.71 dB; the high range
       stayed at 0.46 dB
   * - The stepped drive read the boosted stage unsettled: at slow_hot, high
       range, VCAS0 climbed 28 mV inside the measured window of the 0 dBm
       level and 22 mV at -2 dBm (``p1db_high``, extracted, the boost as
       drawn before with its clamp)
     - Ten cycles lead each level's 30 measured cycles, and the rectifier
       charges the 18 pF on VCAS slowly where the drains swing little above
       it. The gains read there, and with them the gain expansion, are of a
       stage still moving
     - The drift of each cascode gate inside every measured window up to
       P1dB is printed and held by the rows ``stepped_settled_high`` and
       ``stepped_settled_low`` (at most 10 mV); the levels' settle is set
       from it
   * - Doubling the boost's rectifier and switch (60 and 80 um) made the
       stepped drive's drift worse, 36.6 mV, and lifted VCAS at the P1dB
       drive from 1.58 to 1.65 V at slow_hot (``p1db_high``, extracted, a
       copy with the devices edited in the merged extraction)
     - With the clamp, the level where the rectifier's charge balances the
       tie's leak moves up with the rectifier, and its time constant is the
       capacitance over the slope of that balance, not the rectifier's
       strength
     - Not kept; the lift is limited by the regulation on VCAS instead
   * - IMD3 in the low range -23.0 dBc at slow_cold with the boost
       (``imd3_low``, extracted)
     - The bench started the two tones from rest and read them after 20 ns,
       while the boosted cascode gate still climbed, and it set their drive
       once from a single-tone table, so on an expanding stage they landed
       3.96 dB below P1dB instead of 6
     - The two tones run on from the search in the same transient, the
       window is taken once its two envelope periods agree within 0.05 dB
       and 5 mV on each cascode gate, and the drive is corrected until the
       two tones' total lies within 0.25 dB of P1dB - 6 dB. At slow_cold,
       low range: -29.80 dBc at 6.06 dB below P1dB
   * - The corrected IMD3 bench took 14 min of CPU at slow_cold, low range
       (``imd3_low``)
     - It corrected the drive only from a settled window, and the cascode
       gate took 225 ns to come down from the search's top levels
     - An error larger than 0.25 dB plus four times the window's drift is
       corrected at once: 375 ns of two tones and 10 min of CPU, the same
       figure
   * - The boost's regulation limit-cycled at slow_hot, +-20 to +-35 mV at a
       30 to 80 ns period, and a capacitor on the comparison node made it
       swing 0.3 V; in the stepped drive the lift overshot to 1.59 V
       (``p1db_high``, extracted)
     - The switch from the rectifier was throttled through a 1 uA pull-up
       against a pull-down from the comparison node: three high-impedance
       nodes in one loop
     - The switch is held on at 6 um, so the rectifier can push only what
       the bleeder sinks, and the bleeder alone regulates
   * - VCAS held at 1.20 V at rest at slow_hot, against 1.27 V on the
       mirror, and stuck at 1.36 V under drive
     - A diode mirror throttling the switch drained VCAS back through it at
       rest, and its sink was too weak near the target
     - Dropped for the bleeder alone
   * - Disabled current 58 uA at tt (``function``)
     - A weak pull-up as the switch's disable path: at EN's fall the
       switch's gate was coupled below VSS and stayed there, so the drains
       fed the grounded VCAS through the rectifier
     - The enable pair drives the switch again (2 and 8 um): 0.16 uA
   * - The target came out about 0.1 V low at the slow corners (1.36 V
       against 1.49 V at slow_hot)
     - The replica was sized against an ideal 40 uA, but the VCAS mirror's
       input carries about 20 % less at VDDB 1.08 V
     - Replica sized in the real bias circuit: 0.65 um against 30 uA
   * - lv gates peaked at 1.695 V at the slow_hot P1dB drive and 1.654 V at
       slow_cold with the target at the cascode's VGS plus 0.2 V (P1dB 13.16
       and 14.14 dBm, VCAS at the P1dB drive 1.483 and 1.455 V;
       ``p1db_high``, extracted)
     - The lift lets the stage compress later, so P1dB is reached at a
       larger input, and the class A gate peaks at VGA plus a swing that
       grows about 0.095 V a dB there. With a 0.16 V knee (VCAS 1.445 V)
       slow_hot still read 1.657 V at 12.78 dBm, slow_cold 1.610 V
     - A 0.14 V knee (4.5 kohm): the lift is held at what P1dB needs with
       the lv gates within 1.65 V, and ``vcas_boost`` (1.45 V) is not
       reached; see the pending list
   * - Gain expansion 1.7 to 2.4 dB in the high range with the regulated
       boost (``p1db_high``, extracted)
     - At slow_hot the gain rises 0.5 dB from the class B before VCAS moves,
       then 1.4 dB as the boost lifts VCAS from 1.34 to 1.46 V; at tt the
       lift is 0.14 V before the gain peaks
     - Not closed; see the class B entries below
   * - A fixed lower class B bias (7 and 5 uA into the replica) left the
       expansion at 2.32 and 2.29 dB at tt, raised it at fast_cold (1.95
       dB), and at slow_hot cut the small-signal gain to 8.12 dB
       (``p1db_high``, extracted, copies)
     - Halving the current moves VGB only about 25 mV, and the boost's lift
       dominates the expansion
     - Not kept
   * - A class B bias trimmed by supply headroom (a sense branch from VDD past
       an sg13_hv threshold taking up to 7 uA from the replica's feed) gave
       2.11 dB at tt and 1.74 dB at fast_cold, none at slow_hot, and cost
       IMD3 in the low range at fast_cold (-27.75 to -25.94 dBc) and 0.09 dB
       of gain at slow_hot (``p1db_high``, ``imd3_low``, extracted, a drawn
       copy)
     - It removes class B gain only where there is headroom; the expansion
       left comes from the lift that follows the drive
     - Not kept, because it left the expansion rows unmet and cost gain at
       slow_hot. The IMD3 figures of this entry were read by the IMD3 bench
       before it settled its window and corrected its drive, so they weigh
       nothing in the choice. A class B at 30 uA with class A 16 % smaller
       gave 9.04 dB of gain and 1.649 V on the lv gates at slow_hot but
       2.14 dB of expansion, and was not pursued
   * - CI took 210 min of CPU on a clean clone (29 min 49 s on 8 cores),
       over the 200 minutes aimed at
     - The boost's settling costs time in every drive bench: the stepped
       drive's levels settle up to 40 cycles, the IMD3 benches wait for
       settled windows and correct their drive, and the model bench searches
       the stage in both ranges
     - The settle counts were not cut, because the levels below compression
       still drift up to 23 mV with them. The clean-clone run of e09f179 took
       149 min of CPU (25 min 10 s on 8 cores) with the same benches and
       settle counts; the cause of the drop was not analysed
   * - Cascode fingers of 10 um (87 a device instead of 174 of 5 um) to halve
       the core's length cut the high range gain at slow_hot from 8.10 to
       7.94 dB (``gain_high``, extracted); 7.5 um and 15 um fingers gave
       7.96 and 7.97 dB
     - The sg13_hv model's finger-width dependence, not the wiring: the same
       layout read 8.10 dB with the netlist set back to 5 um fingers
     - Fingers kept at 5 um; each half folded into two rows about a shared
       drain bus instead
   * - Input leads to the bottom edge (TopMetal2, about 200 um across and
       180 um down) added 40 fF on each input and cut the gain at slow_hot
       to 7.51 dB, S11 -11.4 dB (``gain_high``, extracted, no path
       inductance)
     - The input node sits behind the 5.5 nH series inductors at a few
       hundred ohms, so a few tens of fF detune the match; the same run with
       the leads' capacitance removed read 8.12 dB
     - Leads narrowed to 2 um and kept off the capacitor array, and the
       series inductors retuned to 5.25 nH: 8.17 dB, S11 -16.5 dB
   * - P1dB 11.99 dBm at slow_hot (``p1db_high``, extracted) with the output
       pins at the inner ends of the drain buses: 121 pH a drain (a third
       of the 334 um bus and a 70 um strap)
     - The drain path's inductance raises the load the devices see, which
       adds gain and takes P1dB; on the strip core the same estimate cost
       0.52 dB
     - Output straps moved a third along each bus from its inner end and
       widened to 28 um, so that the bus feeds them from both sides: 43 pH,
       12.39 dBm
   * - Magic's ext2spice ran without end on the compact core
     - A boost link placed by the free-track search ran over the first
       rectifier's diffusion, and the coupling between them came out of the
       extractor as NaN
     - The links moved to metal4 at fixed places (next entry)
   * - The planted half-width replica fault no longer built: its shorter
       lower row moved the centre line, and the free-track search then put a
       boost link (metal2) onto a boost device, which the layout script
       refuses
     - Metal2 links had to find room among the bias row's metal2 risers,
       whose places follow the row's length
     - Boost links drawn in metal4 at fixed places inside the capacitor
       array's corridor at the centre line, where no metal4 riser runs
   * - The output network presented 62.0 to 62.7 ohm across the drains at
       tt and 67.3 to 67.9 ohm with bcs capacitors, against 45 to 60 ohm
       (``output_load``, 2.40 to 2.48 GHz)
     - The balun's reactances transformed the 50 ohm load to about 73 ohm,
       which the Q = 10 inductors' loss brought to 62 ohm; its cap_cmim
       capacitors follow the capacitor corner, about 8 % either way
     - See the next three entries
   * - Attempt 1: balun retuned toward 50 ohm, same parts (network model of
       the what-if, within 0.02 dB of ngspice): high range gain 7.92 dB at
       slow_hot
     - The wcs capacitors already put slow_hot at 58 ohm; bringing tt under
       60 ohm took slow_hot near 53 ohm, and the gain falls with the load
     - Not kept
   * - Attempt 2: DC blocks cut to 1.21 pF and arms raised to 7.0 nH, so
       the blocks share the transform (network model): 54.9 to 60.1 ohm,
       0.6 dB less transimpedance at slow_hot
     - The longer Q = 10 arms lose more, and 60.1 ohm still missed
     - Not kept
   * - Attempt 3, kept: a 0.5 pF cap_cmim shunt at the output and the
       balun retuned (arms 3.765 nH, 1.22 and 0.99 pF, chokes 1.182 nH):
       54.90 ohm (slow_hot) to 59.50 ohm (fast_cold), schematic network,
       signoff run pa at 5669871
     - The shunt's capacitance follows the same corner and moves the
       transform the other way, so the spread falls from 10 to 4.6 ohm
     - Extracted, slow_hot: high range gain 8.25 dB (was 8.19), P1dB
       12.57 dBm (was 12.38), back-off PAE 9.74 % (was 9.42); the load's
       share at the P1dB drive 69.4 % (was 71.8 %), a 1.59 dB network loss
   * - The left end of MS0, the bias row's first device, lay 20.47 um from
       the nearest substrate tie, over the 20 um latch-up distance (LU.b
       read for each part of the N+ Activ)
     - Each bias nmos had its tie on its right only, and nothing stood to
       the left of the row
     - A tie on the left of a row's first nmos, on its VSS source strap:
       every part within 20 um
