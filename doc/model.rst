Envelope model
==============

The envelope model ``gwalior_duo_model`` (``model/gwalior_duo.sv``) describes
the stage at 2.44 GHz by the complex fundamental of its drive and output and by
its supply current. It is a real-number SystemVerilog module that reads its
tables from a file named by ``+table=``, and it answers every change of its
inputs at once. The model bench (``benches/model.py``) builds the tables at a
corner from ngspice runs of one segment and checks the model's high range
P1dB against the transistors' own in the row ``model_p1db``. The model then
carries the records that the transistor benches are too slow for: a back-off
sweep in fine steps, range switching through the control logic, and an OFDM
envelope.

The model is quasi-static. Every output follows the present input alone, so
it has no memory of the bias network, the chokes, the decoupling or the die
temperature. Its records give the stage's static AM-AM and AM-PM, and not the
memory effects of the bias network.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``on0``, ``on1``
     - input
     - Segment enables, as ``ON0`` and ``ON1`` of pa_ctrl
   * - ``source_amplitude``
     - input, real
     - Open-circuit differential peak voltage of the 100 ohm source (V); the
       available power is its square over 800 ohm
   * - ``source_phase``
     - input, real
     - Phase of the source (rad)
   * - ``load_amplitude``, ``load_phase``
     - output, real
     - Peak voltage (V) and phase (rad) at the 50 ohm load
   * - ``pout_dbm``, ``gain_db``
     - output, real
     - Load power, and load power over available power
   * - ``pae_pct``
     - output, real
     - Power-added efficiency over the power from VDD and VDDB
   * - ``idd_ma``
     - output, real
     - Current from VDD and VDDB together; 0 with both segments off
   * - ``beyond_table``
     - output
     - The operating point lies past the last input or drain level of the
       tables, so the results are clamped

Tables
------

Each table is swept over 13 input levels (0 to 4.4 V differential peak at the
core's pins) and 12 drain levels (0 to 1.95 times VDD, differential peak),
with the drain held at the small-signal phase of the load against the input.
The drain level is the outer loop and only rises, and each drain level is
held 30 cycles before its first point, because the segment's cascode gate
boost is pumped by the drains and decays in a few ns where its regulation is
closed and over about 100 ns at the slow corners: swept the other way, every
point after the first input level saw a gate still pumped by the level
before. The DC table holds the drains' current and the current that the
boost's regulation draws from VDD, since both come from one supply on the
board. The file
holds, in this order:

.. list-table::
   :header-rows: 1

   * - Entry
     - Contents
   * - Grid
     - The input and drain levels
   * - T\ :sub:`A`, T\ :sub:`B`
     - Complex fundamental drain current of one class A and one class B
       segment, less the linear admittance of the drains at rest
   * - U
     - Complex fundamental input current of one segment, times the source
       impedance
   * - I\ :sub:`DC`
     - DC drain current of one segment (class A and class B)
   * - Supplies
     - VDD, VDDB, the choke's DC resistance r\ :sub:`DC`, the source and load
       resistances, and the bias currents of one segment from VDD and VDDB
   * - Networks, for one and for two segments
     - K, the input's loading other than the segments' own; Z\ :sub:`L`, the
       load seen by the drains; H\ :sub:`out`, drains to load
   * - H\ :sub:`in`
     - Open-circuit source to the core's pins

Equations
---------

With n segments enabled, s the source amplitude and a, d the amplitudes at
the core's pins and at the drains, the model solves:

- input, for a: \|a K + n U(a, d) \| = \|H\ :sub:`in`\| s
- drains, for d: d = \|Z\ :sub:`L`\| n \|T\ :sub:`A`\(a, d') + T\ :sub:`B`\(a, d')\|,
  with d' = d + 2 r\ :sub:`DC` I and I = n I\ :sub:`DC`\(a, d'), iterated to a fixed point;
  the DC drop on the drains brings the knee closer, so only the output and DC
  tables are read at d'
- load: amplitude \|H\ :sub:`out`\| d, phase equal to the source phase plus
  the phases of H\ :sub:`in`, Z\ :sub:`L`, T\ :sub:`A` + T\ :sub:`B` and
  H\ :sub:`out`, less that of a K + n U, plus 180 degrees
- power: P\ :sub:`load` = amplitude² / 100 ohm, P\ :sub:`in` = s² / 800 ohm,
  P\ :sub:`DC` = VDD (I + n I\ :sub:`bias,VDD`) + VDDB n I\ :sub:`bias,VDDB`,
  PAE = (P\ :sub:`load` - P\ :sub:`in`) / P\ :sub:`DC`

Every table is interpolated bilinearly and clamped at its edges. The DC
current is interpolated in the square of the input amplitude, because the
class B pair's rectified current rises with the square of a small drive.

What it leaves out
------------------

- Memory of any kind: bias settling after EN or RANGE changes, the chokes'
  and decoupling's time constants, and self-heating.
- Frequency: the networks are taken at 2.44 GHz alone.
- Harmonics: the fixture holds the drains at the fundamental, so every
  harmonic sees a short circuit there.
- A drain phase that moves with drive: the fixture holds the small-signal
  angle between drain and input at every level.
- Mismatch and imbalance between the two halves, and between the segments.
- The disabled current: with both segments off the model draws nothing
  (the transistors draw 8.6 uA at tt).

Records
-------

``make model_records`` runs the model bench at tt and at slow_hot through
``signoff sim``, so that both tables are fresh, and then the three records on
each table. Each record is an Icarus testbench under ``model/`` with a script
that writes its figures to ``build/records/CORNER/RECORD.txt``, headed by the
date, the commit, the table and the model bench's own figures. The whole
target took 11 min 31 s of wall time and 14.8 min of CPU time, of which the
two model benches take about 6 min of wall time and the records about 2 min
a corner.

The figures below come from the run at commit ``a05ccce`` on 2026-12-21, with
the tables that its own model benches made. The model bench gave these
figures at the two corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage P1dB (dBm)
     - Model P1dB (dBm)
     - ``model_p1db`` error (dB)
     - Stage and model gain (dB)
   * - tt
     - 14.75
     - 14.90
     - 0.15, met
     - 9.81, 9.82
   * - slow_hot
     - 10.87
     - 10.73
     - 0.14, met
     - 7.85, 7.85

Back-off sweep
~~~~~~~~~~~~~~

``model/sweep_tb.sv``, the model bench's own sweep, runs the model at each
available input power of a list, in one range. The script first places the model's P1dB in each range,
against its gain at -20 dBm of input (the model bench's reference), by a sweep
in 0.5 dB steps and a second in 0.05 dB steps across the crossing. It then
sweeps from 4 dB above the P1dB input down to the first level 12 dB below the
P1dB output in 0.5 dB steps, and interpolates PAE and current at P1dB and at 6
and 12 dB below its output.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - P1dB in (dBm)
     - P1dB out (dBm)
     - PAE at P1dB, -6 dB, -12 dB (%)
     - Current at P1dB, -6 dB, -12 dB (mA)
   * - tt, high
     - 6.07
     - 14.90
     - 25.3, 13.5, 5.1
     - 70.8, 36.0, 23.4
   * - tt, low
     - 8.45
     - 11.95
     - 12.1, 9.1, 3.6
     - 47.6, 23.9, 14.4
   * - slow_hot, high
     - 3.89
     - 10.75
     - 15.1, 7.1, 2.4
     - 46.5, 27.0, 19.4
   * - slow_hot, low
     - 5.01
     - 6.44
     - 3.3, 3.3, 1.0
     - 27.8, 15.5, 10.5

At tt the low range's input passes 4.4 V, the last input level, 1.5 dB below
the top of its sweep. Those levels are marked in the record and in the plot,
and are left out of the interpolation. The high range at tt and both ranges
at slow_hot lie within the tables. The gain expands on the way to
compression: in the high range at tt it rises from 9.82 dB at -20 dBm to
12.07 dB at -1.4 dBm, and in the low range at slow_hot from 2.43 dB to
4.27 dB, so the low range's output P1dB lies only 1.4 dB above its input
P1dB there.

.. image:: model_backoff.png
   :alt: PAE against output power of the model, both ranges, at tt and slow_hot

Range switching
~~~~~~~~~~~~~~~

``model/switching_tb.sv`` connects the RTL of pa_ctrl to the model, ON0 to
``on0`` and ON1 to ``on1``, and steps EN and RANGE at a fixed drive: on in
the high range, to the low range and back, off, and on and off in the low
range. At each step it checks that ON0, ON1, OFF0 and OFF1 are known and
decoded from EN and RANGE, and that the model draws nothing when EN is low.
Both corners ran with no failure. The drives are -15 dBm and the input at
which the high range lies 6 dB below its P1dB output (-3.02 dBm at tt,
-4.04 dBm at slow_hot).

.. list-table::
   :header-rows: 1

   * - Corner, drive
     - Gain high, low (dB)
     - Gain step high to low, low to high (dB)
     - Current high, low (mA)
   * - tt, -15 dBm
     - 10.15, 4.88
     - -5.27, +5.27
     - 17.74, 9.03
   * - tt, -3.02 dBm
     - 11.91, 7.53
     - -4.38, +4.38
     - 35.95, 20.84
   * - slow_hot, -15 dBm
     - 7.89, 2.56
     - -5.33, +5.33
     - 16.57, 8.40
   * - slow_hot, -4.04 dBm
     - 8.78, 4.11
     - -4.67, +4.67
     - 27.00, 15.03

EN going low takes the current from the values above to 0 in either range,
and EN going high restores them exactly, because the model has no state.

The transistors' function bench reads the low range 89 ns after RANGE falls
(6.74 dB of step and 7.46 mA at tt), while the stage is still settling: its
low range gain there rises by 0.1 dB and its current by 0.1 mA every 10 ns.
Settled, in the low range stepped drive at tt, the stage gives 4.28 dB and
8.38 mA at -20 dBm and 9.25 mA at -14 dBm, against the model's 4.50 dB,
8.38 mA and 9.03 mA at -20 and -15 dBm. The model has no memory, so it gives
the settled step.

OFDM envelope
~~~~~~~~~~~~~

The signal is 802.11g-like: a 64-point IFFT at 20 MHz with 52 used
subcarriers (every one 16-QAM, from seed 1), 16 symbols with the cyclic
prefix, oversampled four times by a 256-point IFFT, so 5,120 samples at
80 MHz. Each symbol is extended cyclically and shaped by a raised-cosine edge
of 16 samples (200 ns) that overlaps the next symbol's prefix, and the record
wraps around, so it is periodic. Without the edge the input's own splatter
lies at -29 dBc in the adjacent offsets and would hide the stage's.

``model/ofdm_tb.sv`` runs the model, high range, at 160 source amplitudes
evenly spaced up to the record's peak, and then applies it to every sample
by linear interpolation of the complex transfer (AM-AM from the gain, AM-PM
from ``load_phase``). The script scales the record so that the mean output
power lies within 0.05 dB of 6 dB and of 9 dB below the model's P1dB output.
The spectrum is the mean of Hann-windowed segments of 256 samples (312.5 kHz
bins) overlapping by half. The adjacent-channel figures are the power from 11
to 30 MHz either side of the carrier against the power within 9 MHz of it.
The EVM is taken over every used subcarrier of every symbol after one
complex gain is removed.

.. list-table::
   :header-rows: 1

   * - Corner, back-off
     - Mean input, output (dBm)
     - Output PAPR (dB)
     - Adjacent channel, lower and upper (dBc)
     - EVM (%, dB)
   * - Input record
     -
     - 8.91
     - -44.9, -44.6
     - 0
   * - tt, 6 dB
     - -2.62, 8.90
     - 6.05
     - -30.4, -30.3
     - 5.89, -24.6
   * - tt, 9 dB
     - -5.68, 5.90
     - 8.04
     - -31.0, -31.3
     - 5.15, -25.8
   * - slow_hot, 6 dB
     - -3.70, 4.75
     - 6.52
     - -31.0, -31.0
     - 5.49, -25.2
   * - slow_hot, 9 dB
     - -6.79, 1.75
     - 8.16
     - -31.2, -31.5
     - 5.38, -25.4

No sample lies beyond the tables. Backing off from 6 to 9 dB gains less than
1 dB, because the distortion at these levels comes mostly from the gain
expansion of the class B pair and not from compression: the mean gain is
11.5 dB against 9.8 dB at small signal. Applied separately, in a run at
commit ``ffffc47``, before the small-signal fix and with 9 drain levels, AM-AM alone
gave -31.0 dBc and 5.6% at tt and 6 dB, and AM-PM alone -37.6 dBc and 1.9%. A
smooth polynomial fitted to the same transfer changes the adjacent-channel
figures by less than 0.5 dB, so they do not come from the corners of the
bilinear tables.

.. image:: model_spectrum.png
   :alt: Spectrum of the OFDM record at the input and at the output, tt

Limits of the model met in the records
--------------------------------------

- The top of the low range's back-off sweep at tt lies beyond the tables.
