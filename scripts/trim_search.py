#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_search.py    trim code search of the 20 mA regulator
# ---------------------------------------------------------------------------
"""Finds and loads the trim code of one sample in one ngspice run.

The run reads VOUT at code 16 with the register in reset, loads code 0 to
learn the step, loads the code that the step predicts, and moves one code
further where the residual is still over half a step. Every code goes in
through the TRIM pins and a TRIM_LOAD edge, so it passes the gates, and each
transient starts from reset because an operating point leaves the register
undefined. The search runs in ngspice's control language, so the sample
keeps its mismatch draw from the first reading to the last.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, spice  # noqa: E402
from model.statistics import read_figures  # noqa: E402

LOAD       = 1e-3     # A, as the trimmed row
PROBE_CODE = 0        # the far end of the long side
SETTLE     = 25e-6    # s, length of each load transient
WINDOW     = 23e-6    # s, start of the VOUT average

FIGURES = ["error_mv", "code", "vout_code16_mv", "step_mv", "vout_trimmed_mv", "search_loads"]

CELLS = ["bench/fixture.spice", "circuit/power_control.spice",
         "circuit/ea_core_20ma.spice", "circuit/nevis_rail_20ma.spice"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(header, netlist):
    includes = "\n".join(f".include {path}" for path in
                         [header, netlist, *(ROOT / cell for cell in CELLS)])
    bits = "\n".join(f"vtrim{k}  trim{k}_drive 0 dc 0\nrtrim{k}  trim{k}_drive TRIM{k} 1k"
                     for k in range(5))
    selects = " ".join(f"v(xdut.sel{k})" for k in range(32))
    selected = " + ".join(f"{k}*v(xdut.sel{k})" for k in range(1, 32))
    bits_alter = "\n".join(f"  let level = supply*(floor(code/{2**k}) - 2*floor(code/{2**(k + 1)}))\n"
                           f"  alter vtrim{k} dc = $&level" for k in range(5))
    return f"""nevis-rail 20 mA trim search
{includes}

.option method=gear
.option reltol=1e-5
.csparam supply={{vdd}}

* supply and sources
vvin    vin_src 0    {{vdd}}
vsense  vin_src VIN  0
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={{vdd}} level={{vdd}}

* trim pins, VIN-level drivers behind 1 kOhm
* RST_N rises at 1 us and TRIM_LOAD at 3 us, so each transient leaves reset
* at code 16 and then loads the code on the TRIM pins.
vreset  reset_drive 0 pwl(0 0 1u 0 1.01u {{vdd}})
rreset  reset_drive RST_N 1k
vload   load_drive 0 pulse(0 {{vdd}} 3u 10n 10n 1u 1)
rload   load_drive TRIM_LOAD 1k
{bits}

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N nevis_rail_20ma
xcload  VOUT  0  output_cap
isink   VOUT  0  dc {LOAD:g}

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) {selects}
setplot const
let target = 1.2
let loads = 0

* code 16, register in reset
let vout_16 = 0
let vout = 0
op
let const.vout_16 = v(VOUT)
setplot const
if abs(vout_16 - target) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V at code 16, so the loop is not regulating"
  quit 1
end

* step from the far end of the long side, then the predicted code, then
* one code further where the residual is still over half a step
let code = {PROBE_CODE}
let pass = 0
let best_code = 16
let best_vout = vout_16
dowhile pass < 3
  if pass = 1
    let code = 16 - nint((vout_16 - target)/step)
  end
  if pass = 2
    let residual = (vout - target)/step
    let code = code - residual/abs(residual)
  end
  if code < 0
    let code = 0
  end
  if code > 31
    let code = 31
  end

  * code onto the pins
{bits_alter}

  tran 20n {SETTLE:g}
  * exactly the loaded tap must be selected when VOUT is read
  let last = length(v(VOUT)) - 1
  let high = ({" + ".join(f"v(xdut.sel{k})" for k in range(32))})/supply
  let tap = ({selected})/supply
  if abs(high[last] - 1) > 0.05 | abs(tap[last] - code) > 0.05
    echo "Error: after loading code $&code the selects do not show that tap alone"
    quit 1
  end
  let reading = -1
  meas tran reading avg v(VOUT) from={WINDOW:g} to={SETTLE:g}
  let const.vout = reading
  setplot const
  if vout < 0
    echo "Error: VOUT was not measured after loading code $&code"
    quit 1
  end
  if abs(vout - target) > 0.1
    echo "Error: VOUT is more than 100 mV from 1.2 V after loading code $&code"
    quit 1
  end
  let loads = loads + 1

  if pass = 0
    let step = (vout - vout_16)/(code - 16)
    if abs(step) < 0.1m
      echo "Error: code $&code moves VOUT by less than 0.1 mV a step, so the trim does not act"
      quit 1
    end
  else
    if abs(vout - target) < abs(best_vout - target)
      let best_vout = vout
      let best_code = code
    end
    if pass = 1 & abs(vout - target) <= 0.5*abs(step)
      let pass = 2
    end
  end
  let pass = pass + 1
end

* figures
let error_mv = 1000*abs(best_vout - target)
let vout_code16_mv = 1000*(vout_16 - target)
let step_mv = 1000*step
let vout_trimmed_mv = 1000*(best_vout - target)
echo "error_mv = $&error_mv"
echo "code = $&best_code"
echo "vout_code16_mv = $&vout_code16_mv"
echo "step_mv = $&step_mv"
echo "vout_trimmed_mv = $&vout_trimmed_mv"
echo "search_loads = $&loads"
.endc

.end
"""


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        print(f"trim: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set ({error})", file=sys.stderr)
        return 1

    try:
        spice.prepare(folder)
        spice.run(folder, "trim", deck(header, netlist))
        found = read_figures(folder / "trim.log", FIGURES)
    except ModelError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {found[name]:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
