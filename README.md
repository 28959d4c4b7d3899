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
               off-chip (Q = 10)                       pa_core (on chip)                              off-chip (Q = 10)
 100 ohm  --- 7 nH ---> RFINP/N --+-- cmim, 10 ohm --+-- A0 (lv CS) --- hv cascode --+
 diff. source                     |                  |    rppd <- VGA0               |
                                  +-- cmim, 10 ohm --+-- A1 ...          <- VCAS1    +--> RFOUTP/N --- chokes, balun --- 50 ohm
                                  +-- cmim, 10 ohm --+-- B0 (4x, near Vth) ...       |    2 pF each to a 10 ohm
                                  +-- cmim, 10 ohm --+-- B1 ...                      |    common-mode damper
 IREF 10 uA --> pa_bias (replica mirror) --> VGA0/1, VGB0/1, VCAS0/1
 EN, RANGE  --> pa_ctrl (sg13g2 cells) --> ON0/1, OFF0/1 --> pa_bias
```

## Results

RESULTS_TABLE

## Set-up and use

On a machine with the tools of this project (ngspice, xschem, Yosys, the
IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command), two commands do
everything:

| Command | What it does |
|---|---|
| `make setup tt` | Installs the Python packages, builds the netlists and the synthesised logic, and runs the whole-circuit bench at tt, printing its figures |
| `make check` | Runs the tests (pytest), then `signoff run` on each configuration in `signoff/` |

The project needs the `signoff` command, which judges every row of the
specification over the corners. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`, the list of what is not met or not built yet,
which the run prints. While designing, one bench at one corner runs with
`signoff sim signoff/pa.toml BENCH --corner tt`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | xschem leaves (`pa_seg_a`, `pa_seg_b`, `pa_gate_feed`, `pa_bias`), the core `pa_core.sch`, the SPICE top level `gwalior_duo.spice`, the off-chip `pa_network.spice` and the estimated wire loads `pa_wires.spice` |
| `rtl/`, `syn/` | `pa_ctrl.sv` and its Yosys synthesis to sg13g2 cells, written as SPICE for ngspice |
| `benches/` | ngspice benches, one per bench name of the sign-off rows, and their measurement scripts |
| `pameas/` | Measurement code: tones by FFT over whole cycles, power, gain, PAE, P1dB, IMD3, mixed-mode mu |
| `signoff/` | `pa.toml` (kind models) with the locked rows `pa.limits.toml`, and `pending` |
| `tests/` | pytest tests of the measurement code and the build, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, and the plot script |

## Documents

- `doc/datasheet.rst`: pins, operating conditions and the measured figures.
- `doc/design_review.rst`: the faults found in the plan and what answers each.
- `doc/failures.rst`: design failures met, with cause and fix.

## Tools

ngspice 45, xschem, Yosys with `read_slang`, Python 3 with numpy, pytest and
matplotlib (plots only), and the IHP SG13G2 kit (`ihp-sg13g2`) with its
standard cells.
