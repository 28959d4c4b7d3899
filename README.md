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

All figures are schematic simulations from one `signoff run signoff/pa.toml`,
run by `.ci/run` on a clean clone. The core is not drawn yet, so no figure is
extracted. Worst is over the five corners (and the 20 mismatch samples for Iq).

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Whole-circuit gain after enable, `function_typical` | at least 8 dB | 10.2 dB | | met |
| Whole-circuit gain after enable, `function` | at least 8 dB | 10.2 dB | 7.31 dB (slow_hot) | pending |
| High range P1dB, `p1db_high` | at least 12 dBm | 14.2 dBm | 9.23 dBm (slow_hot) | pending |
| High range gain 2.40 to 2.48 GHz, `gain_high` | at least 8 dB | 10.0 dB | 7.48 dB (slow_hot) | pending |
| IMD3 at P1dB - 6 dB, high range | at most -25 dBc | -34.1 dBc | -32.1 dBc (fast_cold) | met |
| IMD3 at P1dB - 6 dB, low range | at most -25 dBc | -36.9 dBc | -35.7 dBc (slow_hot) | met |
| High range PAE at P1dB - 6 dB | at least 7 % | 12.6 % | 6.0 % (slow_hot) | pending |
| Low range P1dB, `p1db_low` | at least 4 dBm | 9.7 dBm | 4.09 dBm (slow_hot) | met |
| Quiescent current, typical | 13.5 to 16.5 mA | 15.04 mA | | met |
| Quiescent current over corners | 10.8 to 19.8 mA | | 13.96 to 15.97 mA | met |
| Quiescent current over mismatch (20 samples, tt) | 10.8 to 19.8 mA | | 14.64 to 15.69 mA | met |
| Quiescent power, typical | at most 45 mW | 22.3 mW | | met |
| Stability mu, high range, 0.1 to 10 GHz | at least 1 | 1.021 | 1.012 (fast_cold) | met |
| Stability mu, low range, 0.1 to 10 GHz | at least 1 | 1.019 | 1.016 (slow_cold) | met |
| Iq 10 us after a 1 us supply ramp | at least 10.8 mA | 15.04 mA | 13.96 mA (slow_cold) | met |
| Model P1dB error | at most 1 dB | | | not built |
| Control logic bench, reset, route and slack | | | | not built |
| PAE at P1dB (stretch) | at least 20 % | 24.5 % | 12.3 % (slow_hot) | printed |
| Input S11 (stretch) | at most -10 dB | -9.0 dB | -8.4 dB (slow_hot) | printed |
| Low range gain step (project) | at least 3 dB | 5.7 dB | 5.16 dB (slow_cold) | met |
| Low range current (project) | at most 10 mA | 7.3 mA | 7.70 mA (fast_cold) | met |
| Disabled current (project) | at most 10 uA | 2.5 uA | 4.0 uA (slow_cold) | met |
| Drain swing imbalance at P1dB (project) | at most 10 % | 8.1 % | 8.1 % (tt) | met |
| Peak sg13_lv VGS at P1dB, high range (project) | at most 1.65 V | 1.86 V | 1.92 V (fast_cold) | pending |

The pending rows and the parts not built yet are listed, with their reasons, in
`signoff/pending`. The whole of `.ci/run` took 918 s of wall time on 8 cores. The
planted fault (class A replica at half width) is caught by `iq_typical`.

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
| `rtl/`, `syn/` | `pa_ctrl.sv` and its Yosys synthesis to sg13g2 cells, written as SPICE for ngspice |
| `layout/` | The Magic script that draws pa_core from the kit's device generators, its flat extraction and the finger merge |
| `benches/` | ngspice benches, one per bench name of the sign-off rows, and their measurement scripts; the package and on-chip VSS sheet (`package.spice`); the corner crossings configuration (`crossings.toml`) |
| `pameas/` | Measurement code: tones by FFT over whole cycles, power, gain, PAE, P1dB, IMD3, mixed-mode mu, ring-down of a kick, drain swing and imbalance |
| `signoff/` | `pa.toml` (kind models) with the locked rows `pa.limits.toml`, `core.toml` (kind analog: DRC, LVS and the quiescent current of the drawn pa_core), and `pending` |
| `tests/` | pytest tests of the measurement code and the build, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, the plot script and the layout picture |

## Documents

- `doc/datasheet.rst`: pins, operating conditions and the measured figures.
- `doc/design_review.rst`: the faults found in the plan and what answers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/stability.rst`: the package model, mu with the package varied, and the kicked transient.
- `doc/crossings.rst`: the shortest benches at the corner crossings, run outside CI.

## Tools

ngspice 45, xschem, Yosys with `read_slang`, Magic, Netgen and KLayout (the
layout, its checks and its picture), Python 3 with numpy, pytest and
matplotlib (plots only), and the IHP SG13G2 kit (`ihp-sg13g2`) with its
standard cells.
