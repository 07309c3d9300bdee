# ---------------------------------------------------------------------------
# test_trim_search.py    code-to-pin mapping and inputs of the trim search
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_search  # noqa: E402

SUPPLY = 1.7


def pin_block():
    """The search's own lines that put a code onto the TRIM sources."""
    lines = trim_search.deck("HEADER", "NETLIST").splitlines()
    start = lines.index("  * code onto the pins")
    end = next(k for k in range(start, len(lines)) if lines[k].strip().startswith("tran "))
    return "\n".join(lines[start + 1:end])


def pin_levels(code, folder):
    """TRIM0 to TRIM4 after the pin block has run for code, from ngspice."""
    sources = "\n".join(f"vtrim{k} trim{k} 0 dc 0\nrload{k} trim{k} 0 1k" for k in range(5))
    deck = f"""trim pin mapping
{sources}
.control
let supply = {SUPPLY}
let code = {code}
{pin_block()}
op
print {" ".join(f"v(trim{k})" for k in range(5))}
.endc
.end
"""
    path = Path(folder) / "pins.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    levels = {}
    for line in result.stdout.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].startswith("v(trim"):
            levels[int(fields[0][6])] = float(fields[1])
    assert sorted(levels) == list(range(5)), result.stdout
    return [levels[k] for k in range(5)]


@pytest.mark.parametrize("code, bits", [(21, [1, 0, 1, 0, 1]), (10, [0, 1, 0, 1, 0]),
                                        (16, [0, 0, 0, 0, 1]), (1, [1, 0, 0, 0, 0])])
def test_code_reaches_pins_lsb_first(tmp_path, code, bits):
    levels = pin_levels(code, tmp_path)
    assert levels == pytest.approx([SUPPLY * bit for bit in bits], abs=1e-9)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main() == 1
    assert "must be set" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "trim.log"
    log.write_text("error_mv = 0.3\ncode = 14\n")
    with pytest.raises(trim_search.ModelError, match="no figure"):
        trim_search.read_figures(log, trim_search.FIGURES)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "trim.log"
    log.write_text("".join(f"{name} = 1.0\n" for name in trim_search.FIGURES).replace("code = 1.0", "code = 1.0.2"))
    with pytest.raises(trim_search.ModelError, match="not a number"):
        trim_search.read_figures(log, trim_search.FIGURES)
