# GWALIOR-DUO

GWALIOR-DUO is a differential 2.44 GHz power amplifier driver for a low-power
802.11b/g and Bluetooth radio on IHP SG13G2. It is a parallel class A and
class B stage: a class A common-source pair, biased well above threshold, gives
the small-signal gain, and a class B pair four times wider, biased near
threshold, adds transconductance as the drive grows, so the sum stays flat while
the class A pair compresses (Y. Ding and R. Harjani, "A High-Efficiency CMOS
+22-dBm Linear Power Amplifier", IEEE Journal of Solid-State Circuits, 2005,
Section III). Each class is split into two segments with their own sg13_hv
cascodes, and the RANGE pin switches segment 1 off for the low range. A
replica-biased mirror sets every bias from a 10 uA reference.

```
               off-chip (Q = 10)                       pa_core (drawn, on chip)                       off-chip (Q = 10)
 100 ohm  --+-- 6.5 nH --> RFINP/N --+-- cmim, 22 ohm --+-- A0 (lv CS, 64 um) --- hv cascode 870 um --+
 diff.      |                        |                  |    rppd <- VGA0                            |
 source   0.65 pF                    +-- cmim, 22 ohm --+-- A1 ...                   <- VCAS1        +--> RFOUTP/N --- 0.874 nH chokes, balun --- 50 ohm
                                     +-- cmim, 22 ohm --+-- B0 (256 um, near Vth) ...                |    3 pF each to a 20 ohm
                                     +-- cmim, 22 ohm --+-- B1 ...                                   |    common-mode damper
 IREF 10 uA --> pa_bias_ref --> pa_bias_seg 0/1 (replica mirror) --> VGA0/1, VGB0/1, VCAS0/1
 EN, RANGE  --> pa_ctrl (sg13g2 cells) --> ON0/1, OFF0/1 --> pa_bias_seg 0/1
```

## Results

Every figure below comes from the `signoff run signoff/pa.toml` made by
`.ci/run` on a clean clone (the run named in the datasheet), on the extracted
core: pa_core is drawn in Magic, and each bench simulates its extraction with
the fingers merged and every wiring capacitance kept. Worst is over the five
corners, and over 20 fixed-seed mismatch samples where the row says so.
signoff prints these rows as "on the schematic" because the configuration is
of kind models; the netlist that each run simulated (`cells.spice` in its run
folder) is the extracted pa_core.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Whole-circuit gain after enable, `function_typical` | at least 8 dB | 9.77 dB | | met |
| Whole-circuit gain after enable, `function` | at least 8 dB | 9.77 dB | 7.63 dB (slow_hot) | pending |
| High range P1dB, `p1db_high` | at least 12 dBm | 14.78 dBm | 10.94 dBm (slow_hot) | pending |
| High range gain 2.40 to 2.48 GHz, `gain_high` | at least 8 dB | 9.64 dB | 7.76 dB (slow_hot) | pending |
| IMD3 at P1dB - 6 dB, high range | at most -25 dBc | -32.8 dBc | -32.3 dBc (fast_cold) | met |
| IMD3 at P1dB - 6 dB, low range | at most -25 dBc | -33.1 dBc | -30.4 dBc (fast_cold) | met |
| High range PAE at P1dB - 6 dB | at least 7 % | 12.5 % | 7.06 % (slow_hot) | met |
| Low range P1dB, `p1db_low` | at least 4 dBm | 12.46 dBm | 7.00 dBm (slow_hot) | met |
| Quiescent current, typical | 13.5 to 16.5 mA | 16.15 mA | | met |
| Quiescent current over corners | 10.8 to 19.8 mA | | 15.06 to 17.81 mA | met |
| Quiescent current over mismatch (20 samples, tt) | 10.8 to 19.8 mA | | 15.94 to 17.00 mA | met |
| Quiescent power, typical | at most 45 mW | 24.1 mW | | met |
| Stability mu, high range, 0.1 to 10 GHz | at least 1 | 1.016 | 1.012 (fast_cold) | met |
| Stability mu, low range, 0.1 to 10 GHz | at least 1 | 1.014 | 1.012 (slow_hot) | met |
| Iq 10 us after a 1 us supply ramp | at least 10.8 mA | 16.15 mA | 15.06 mA (slow_cold) | met |
| Model P1dB error | at most 1 dB | | | not built |
| Control logic self-checking bench, `logic_bench` | no failure | | | not built |
| Control logic unknown outputs, routing violations, setup and hold slack (slow and fast, 5% derate) | 0; 0; at least 0 ns | | 0; 0; 11.36 ns; 0.172 ns (fast) | met in `signoff sim`, not yet in a CI run |
| PAE at P1dB (stretch) | at least 20 % | 23.0 % | 14.4 % (slow_hot) | printed |
| Input S11 (stretch) | at most -10 dB | -15.6 dB | -14.0 dB (fast_cold) | printed, met |
| Mu with the bonds halved and doubled, high range (project) | at least 1 | 0.92 doubled | 0.53 (fast_cold, doubled) | pending |
| Mu with the bonds halved and doubled, low range (project) | at least 1 | 1.014 | 1.012 (slow_hot) | met |
| Kick ring-down, four rows (project) | at most 0.1 | 0.0011 | 0.0012 (slow_hot) | met |
| Gain expansion, high and low range (project) | at most 1 dB | 1.65, 3.15 dB | 1.78, 4.00 dB (fast_cold) | pending |
| Peak sg13_lv VGS at P1dB, high range (project) | at most 1.65 V | 1.651 V | 1.651 V (tt) | pending |
| Peak sg13_lv VGS and VGD at P1dB, low range (project) | at most 1.65 V | 2.21, 2.04 V | 2.36, 2.16 V (fast_cold) | pending |
| Cascode-source voltage at P1dB, four rows (project) | at least 0.2 V | 0.05 V | 0.04 V (slow_cold) | pending |
| Drain swing imbalance at P1dB, and over 20 mismatch samples (project) | at most 10 % | 3.3 % | 3.4 % (tt sample) | met |
| Low range gain step, current; disabled current (project) | 3 dB; 10 mA; 10 uA | 6.7 dB; 7.5 mA; 8.6 uA | 6.2 dB; 8.2 mA; 8.7 uA | met |

The pending rows and the parts not built yet are listed, with their reasons,
in `signoff/pending`; the datasheet has every figure at every corner. Every lv
gate stays within 1.65 V up to 4.18 dBm of available input power at every
corner in both ranges. `signoff/core.toml` passes on the drawn pa_core alone:
zero DRC errors, an LVS match, and its quiescent current at every corner. The
two planted faults built so far are caught: the class A replica at half width
fails `iq_typical`, and a missing via in the layout script fails LVS.

The whole of `.ci/run` on a clean clone with an empty HOME took 23 min 23 s of
wall time on 8 cores and 151 min of user CPU time (the last run before these
documents were written). The longest single simulation is a stepped-drive run,
250 to 345 s of one core a corner on the extracted core.

## Set-up and use

On a machine with the tools of this project (ngspice, xschem, Yosys, the
IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command), two commands do
everything:

| Command | What it does |
|---|---|
| `make setup tt` | Installs the Python packages, builds the netlists and the synthesised logic, and runs the whole-circuit bench at tt, printing its figures |
| `make check` | Runs the tests (pytest), then `signoff run` on each configuration in `signoff/` |
| `make crossings` | Outside CI: the shortest benches at the corner crossings of `benches/crossings.toml`, logged to `build/crossings.log` |
| `make layout` | Draws pa_core with Magic into `build/layout/` (GDS and the merged extracted netlist) |
| `make layout_png` | Renders `doc/pa_core_layout.png` from the built GDS |
| `make logic` | The Icarus reset test of pa_ctrl on its RTL and its cells, in `build/logic/` |
| `make flow` | pa_ctrl through the OpenROAD flow scripts and OpenSTA at the slow and fast corners, in `build/flow/` |
| `make model_records` | Outside CI: the model bench at tt and slow_hot, then the envelope model's back-off, range-switching and OFDM records on each table, in `build/records/`, and their plots in `doc/` |

The project needs the `signoff` command, which judges every row of the
specification over the corners. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`, the list of what is not met or not built yet,
which the run prints. While designing, one bench at one corner runs with
`signoff sim signoff/pa.toml BENCH --corner tt`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | xschem leaves (`pa_seg_a`, `pa_seg_b`, `pa_gate_feed`, the bias reference `pa_bias_ref` and one segment's bias `pa_bias_seg`), the core `pa_core.sch`, the SPICE top level `gwalior_duo.spice` and the off-chip `pa_network.spice` |
| `rtl/`, `syn/` | `pa_ctrl.sv`, its reset testbench (`rtl/tb/`) and its Yosys synthesis to sg13g2 cells, written as SPICE for ngspice |
| `flow/` | The OpenROAD flow configuration of pa_ctrl, its constraints, and the post-route timing script |
| `layout/` | The Magic script that draws pa_core from the kit's device generators, its flat extraction and the finger merge |
| `benches/` | ngspice benches, one per bench name of the sign-off rows, and their measurement scripts; the package and on-chip VSS sheet (`package.spice`); the corner crossings configuration (`crossings.toml`) |
| `model/` | The envelope model `gwalior_duo.sv`, its sweep testbench, and the testbenches and scripts of its records |
| `pameas/` | Measurement code: tones by FFT over whole cycles, power, gain, PAE, P1dB, IMD3, mixed-mode mu, ring-down of a kick, drain swing and imbalance, and the OFDM envelope with its spectrum, adjacent-channel power and EVM |
| `signoff/` | `pa.toml` (kind models) with the locked rows `pa.limits.toml`, `core.toml` (kind analog: DRC, LVS and the quiescent current of the drawn pa_core), and `pending` |
| `tests/` | pytest tests of the measurement code and the build, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, the plot script and the layout picture |

## Documents

- `doc/datasheet.rst`: pins, operating conditions and the measured figures.
- `doc/design_review.rst`: the faults found in the plan and what answers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/stability.rst`: the package model, mu with the package varied, and the kicked transient.
- `doc/crossings.rst`: the shortest benches at the corner crossings, run outside CI.
- `doc/model.rst`: the envelope model, its tables, and its back-off, range-switching and OFDM records.

## Tools

ngspice 45, xschem, Yosys with `read_slang`, Magic, Netgen and KLayout (the
layout, its checks and its picture), Icarus Verilog 13, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and
matplotlib (plots only), and the IHP SG13G2 kit (`ihp-sg13g2`) with its
standard cells.
