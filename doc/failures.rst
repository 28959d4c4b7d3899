Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from schematic simulations at the corner named.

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
     - Shunt capacitor on the RFOUTP side at 0.8 times its nominal value; the
       swings are within 9% at P1dB at tt
   * - P1dB 9.7 dBm and PAE at P1dB 14% at slow_hot (first attempt on the
       P1dB row at the slow corners)
     - The weak slow devices at constant bias current give too little
       transconductance; gain falls to 8.1 dB and the stage compresses early
     - Open, listed with its best figure
   * - Common-mode mu -0.29 near 3 GHz at tt
     - The VSS bond inductance shared by all four segments; with an ideal
       VSS the common mode reaches 0.95
     - Open, listed
   * - The whole-circuit bench took over 12 minutes of one core at tt
     - 2.4 us of RF at 32 points a cycle, most of it spent waiting for the
       bias to settle after EN and after RANGE returns
     - The gain after RANGE returns is no longer measured; the run is 1.2 us
       at 16 points a cycle
