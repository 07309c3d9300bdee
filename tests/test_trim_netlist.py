# ---------------------------------------------------------------------------
# test_trim_netlist.py    tests of scripts/trim_netlist.py
# ---------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trim_netlist.py"
GATES  = ROOT / "tests" / "cases" / "trim_gates.v"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

spec = importlib.util.spec_from_file_location("trim_netlist", SCRIPT)
trim_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_netlist)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_cells_follow_the_kit_port_order(tmp_path):
    output = tmp_path / "trim_ctrl.spice"
    assert trim_netlist.main([str(GATES), str(output), "--kit", str(KIT)]) == 0
    rows = {row[0]: row[1:] for row in instances(output.read_text())}
    assert rows["x15"] == ["n_code_0", "n_code_4", "VSS", "VSS", "VIN", "VIN", "n_00", "sky130_fd_sc_hd__nand2b_1"]
    # pins given out of order in the netlist still land in the kit's order
    assert rows["x18"] == ["TRIM2", "n_00", "VSS", "VSS", "VIN", "VIN", "SEL23", "sky130_fd_sc_hd__nor2_1"]
    assert rows["x19"] == ["VSS", "VSS", "VIN", "VIN", "n_one", "SEL7", "sky130_fd_sc_hd__conb_1"]
    assert rows["xcode_4_DFF_PN1"] == ["TRIM_LOAD", "TRIM4", "RST_N", "VSS", "VSS", "VIN", "VIN", "n_code_4",
                                       "sky130_fd_sc_hd__dfstp_1"]


def test_physical_cells_are_left_out(tmp_path):
    output = tmp_path / "trim_ctrl.spice"
    trim_netlist.main([str(GATES), str(output), "--kit", str(KIT)])
    text = output.read_text()
    assert len(instances(text)) == 4
    assert "tapvpwrvgnd" not in text and "fill_" not in text


def test_subcircuit_ports_are_fixed(tmp_path):
    output = tmp_path / "trim_ctrl.spice"
    trim_netlist.main([str(GATES), str(output), "--kit", str(KIT)])
    lines = output.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    ports = lines[start].split()[2:] + lines[start + 1][1:].split() + lines[start + 2][1:].split()
    assert ports[:9] == ["VIN", "VSS", "RST_N", "TRIM_LOAD", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
    assert ports[9:] == [f"SEL{k}" for k in range(32)]
    assert lines[-1] == ".ends trim_ctrl"


# ---------------------------------------------------------------------------
# Netlists that cannot be typed out
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    (".A(TRIM[2]),", ".A(1'b0),"),
    (".A(TRIM[2]),", ".A({TRIM[2], TRIM[3]}),"),
    (".A(TRIM[2]),", ""),
    (".A(TRIM[2]),", ".A(TRIM[2]),\n    .C(TRIM[3]),"),
    ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_7"),
    ("sky130_fd_sc_hd__nor2_1", "nokit__nor2_1"),
    ("endmodule", "  assign SEL[0] = SEL[7];\nendmodule"),
    ("module trim_ctrl(", "module other_top("),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = GATES.read_text()
    assert old in text
    netlist = tmp_path / "gates.v"
    netlist.write_text(text.replace(old, new, 1))
    output = tmp_path / "trim_ctrl.spice"
    assert trim_netlist.main([str(netlist), str(output), "--kit", str(KIT)]) == 1
    assert not output.exists()


def test_missing_kit_fails(tmp_path):
    output = tmp_path / "trim_ctrl.spice"
    assert trim_netlist.main([str(GATES), str(output), "--kit", str(tmp_path / "none.spice")]) == 1
