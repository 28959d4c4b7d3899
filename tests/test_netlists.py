"""The built netlists against the schematics' symbols and the synthesised logic."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
CELLS = ["pa_seg_a", "pa_seg_b", "pa_gate_feed", "pa_bias_ref", "pa_bias_seg", "pa_core"]


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=\w+\}", path.read_text(), re.MULTILINE)


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_order_is_netlist_order(cell):
    # pa_core instantiates the leaves in symbol order, signoff takes them in netlist order
    assert subckt_ports(NETLIST / f"{cell}.spice", cell) == symbol_pins(ROOT / "circuits" / f"{cell}.sym")


def test_core_holds_only_its_own_block():
    text = (NETLIST / "pa_core.spice").read_text()
    assert re.findall(r"^\.subckt (\S+)", text, re.MULTILINE) == ["pa_core"]


def test_top_level_matches_core_and_logic():
    top = (ROOT / "circuits" / "gwalior_duo.spice").read_text()
    core = re.search(r"^xcore (.*) pa_core$", top, re.MULTILINE).group(1).split()
    ctrl = re.search(r"^xctrl (.*) pa_ctrl$", top, re.MULTILINE).group(1).split()
    assert core == subckt_ports(NETLIST / "pa_core.spice", "pa_core")
    assert ctrl == subckt_ports(NETLIST / "pa_ctrl.spice", "pa_ctrl")


def test_logic_uses_only_kit_cells():
    cells = re.findall(r"^X\S+ .* (\S+)$", (NETLIST / "pa_ctrl.spice").read_text(), re.MULTILINE)
    assert cells and all(cell.startswith("sg13g2_") for cell in cells)


@pytest.mark.parametrize("cell", CELLS)
def test_sheet_is_drawn_with_wires(cell):
    # more wires than labelled pins, so the sheet reads as a drawing and not as a list
    sheet = (ROOT / "circuits" / f"{cell}.sch").read_text()
    wires = len(re.findall(r"^N ", sheet, re.MULTILINE))
    labels = len(re.findall(r"^C \{devices/lab_pin\.sym\}", sheet, re.MULTILINE))
    assert wires > labels
