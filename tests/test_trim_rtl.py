# ---------------------------------------------------------------------------
# test_trim_rtl.py    tests of scripts/trim_rtl.py
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trim_rtl.py"

spec = importlib.util.spec_from_file_location("trim_rtl", SCRIPT)
trim_rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_rtl)

GOOD_LOG = "errors = 3\nunknown_after_reset = 12\nbench/trim_ctrl_tb.sv:142: $finish called\n"


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------

def test_figures_read_in_any_order():
    log = "unknown_after_reset = 0\nerrors = 517\n"
    assert trim_rtl.read_figures(log) == {"errors": 517, "unknown_after_reset": 0}
    assert trim_rtl.read_figures(GOOD_LOG) == {"errors": 3, "unknown_after_reset": 12}


@pytest.mark.parametrize("log", [
    "",
    "errors = 0\n",
    "unknown_after_reset = 0\n",
    "errors = \nunknown_after_reset = 0\n",
    "errors = x\nunknown_after_reset = 0\n",
    "errors = -1\nunknown_after_reset = 0\n",
    "errors = 0\nerrors = 0\nunknown_after_reset = 0\n",
    "errors = 0 unknown_after_reset = 0\n",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(trim_rtl.BenchError):
        trim_rtl.read_figures(log)


# ---------------------------------------------------------------------------
# Whole runs in Icarus
# ---------------------------------------------------------------------------

def run_with(monkeypatch, tmp_path, register_text):
    register = tmp_path / "trim_ctrl.sv"
    register.write_text(register_text)
    monkeypatch.setattr(trim_rtl, "SOURCES", [register, trim_rtl.SOURCES[1]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return trim_rtl.main()


def test_committed_logic_passes(capsys):
    assert trim_rtl.main() == 0
    assert trim_rtl.read_figures(capsys.readouterr().out) == {"errors": 0, "unknown_after_reset": 0}


def test_wrong_reset_code_counts_errors(monkeypatch, tmp_path, capsys):
    text = (ROOT / "rtl" / "trim_ctrl.sv").read_text().replace("5'd16", "5'd15")
    assert run_with(monkeypatch, tmp_path, text) == 0
    assert trim_rtl.read_figures(capsys.readouterr().out)["errors"] > 0


def test_synchronous_reset_leaves_unknown_outputs(monkeypatch, tmp_path, capsys):
    text = (ROOT / "rtl" / "trim_ctrl.sv").read_text().replace(" or negedge RST_N", "")
    assert run_with(monkeypatch, tmp_path, text) == 0
    assert trim_rtl.read_figures(capsys.readouterr().out)["unknown_after_reset"] > 0


def test_compile_failure_fails(monkeypatch, tmp_path):
    assert run_with(monkeypatch, tmp_path, "module trim_ctrl (\n") == 1
