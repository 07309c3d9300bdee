#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_rtl.py    Icarus run of the trim logic testbench
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "bench" / "trim_ctrl_tb.sv"]
FIGURES = ["errors", "unknown_after_reset"]


class BenchError(Exception):
    pass


def read_figures(text):
    """Figures of the testbench log, each a count printed exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: expected one figure line, found {len(found)}")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name}: '{found[0]}' is not a count")
        figures[name] = int(found[0])
    return figures


def run(command, workdir):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim_rtl_")
    image = Path(workdir) / "trim_ctrl_tb.vvp"
    try:
        run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES], workdir)
        log = run(["vvp", "-n", str(image)], workdir)
        (Path(workdir) / "trim_rtl.log").write_text(log)
        figures = read_figures(log)
    except (BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
