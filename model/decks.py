# ---------------------------------------------------------------------------
# decks.py    ngspice decks of the model's block runs
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from model import ModelError

ROOT     = Path(__file__).resolve().parents[1]
FIXTURE  = ROOT / "bench" / "fixture.spice"
CONTROL  = ROOT / "circuit" / "power_control.spice"
TOP_CELL = ROOT / "circuit" / "nevis_rail.spice"

VOUT_PASS = 1.2      # V, drain of the pass device in the block runs
VOUT_STEP = 0.005    # V, either side of it for gds
FB_WINDOW = 0.01     # V, coarse search of FB either side of VREF
FB_COARSE = 0.5e-3   # V, its step
FB_STEP   = 20e-6    # V, fine FB step of the core's transfer
BAND      = (100, 100e3)

# nets of the loop that each block of the top cell gets apart
SPLIT  = ("FB", "GATE", "VOUT")
BLOCKS = "nevis_rail_blocks"

# the bias source's two devices, whose noise is kept apart from the core's
BIAS_DEVICES = ["onoise.m.xbias.xmref.msky130_fd_pr__pfet_01v8",
                "onoise.m.xbias.xmout.msky130_fd_pr__pfet_01v8"]

WRITE = """\
set wr_vecnames
set wr_singlescale
"""

# DC sweeps at the default reltol of 1e-3 jump by up to 0.8 mV at single
# points under mismatch, as the load bench's do; itl2=200 lets the gmin
# stepping of each point finish at ss corners, as in the load bench
RELTOL = ".options reltol=1e-5 itl2=200\n"


def _head(title, header, netlist, *extra):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


def _noise_sweep():
    return f"dec 20 {BAND[0]:g} {BAND[1]:g}"


def _sources(reference=""):
    """Supply with its sense source, and the bench's sources, reference resistor silent."""
    return f"""* supply and sense
vvin    vin_src 0    {{vdd}}
vsense  vin_src VIN  0

* sources, reference resistor silent
xref    VREF  0  vref_source noisy=0{reference}
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={{vdd}} level={{vdd}}
"""


# ---------------------------------------------------------------------------
# Top cell with the loop split
# ---------------------------------------------------------------------------

def split_top(path=TOP_CELL):
    """The top cell as a subcircuit whose blocks each get their own FB, GATE and VOUT.

    The instances keep the top cell's order, so under mismatch every device
    draws the same deviation as in the whole regulator. Returns the ports and
    the text; a split net is named after its block, as FB_CORE for xcore.
    """
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+nevis_rail\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"{path}: no subcircuit nevis_rail")

    ports = [port for port in match.group(1).split() if port not in SPLIT]
    lines = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") or not line.lower().startswith("x"):
            raise ModelError(f"{path}: the model reads only one-line instances, not '{line}'")
        fields = line.split()
        block = fields[0][1:].upper()
        for k, net in enumerate(fields[1:-1], start=1):
            if net in SPLIT:
                fields[k] = f"{net}_{block}"
                if fields[k] not in ports:
                    ports.append(fields[k])
        lines.append(" ".join(fields))

    for needed in ("FB_CORE", "GATE_CORE", "VOUT_CORE", "GATE_PASS", "VOUT_PASS", "FB_DIV", "VOUT_DIV"):
        if needed not in ports:
            raise ModelError(f"{path}: the top cell has no {needed.split('_')[0]} on block "
                             f"x{needed.split('_')[1].lower()}")

    body = "\n".join(lines)
    return ports, f".subckt {BLOCKS} {' '.join(ports)}\n{body}\n.ends {BLOCKS}\n"


def _blocks(nets):
    """The split top cell and one instance of it, with each port on nets[port]."""
    ports, text = split_top()
    return text + f"xdut    {' '.join(nets[port] for port in ports)} {BLOCKS}\n"


# ---------------------------------------------------------------------------
# Pass device
# ---------------------------------------------------------------------------

# The pass device runs alone: its mismatch moves VOUT only through 1/A of
# the core, and in the whole top cell every gate step costs tens of Newton
# iterations.
def pass_device(header, netlist, vdd):
    sweep = f"dc vgate 0 {vdd:.6g} 1m"
    low, high = VOUT_PASS - VOUT_STEP, VOUT_PASS + VOUT_STEP
    return _head("nevis-rail model, pass device current against gate voltage", header, netlist) + f"""
vvin    VIN   0     {{vdd}}
vgate   GATE  0     0
vvout   VOUT  0     {VOUT_PASS}
xpass   VIN GATE VOUT pass_device
{RELTOL}
.control
{WRITE}
{sweep}
wrdata pass.dat i(vvout)
alter vvout dc = {low}
{sweep}
wrdata pass_low.dat i(vvout)
alter vvout dc = {high}
{sweep}
wrdata pass_high.dat i(vvout)
.endc

.end
"""


# ---------------------------------------------------------------------------
# Error amplifier core and divider
# ---------------------------------------------------------------------------

def core(header, netlist, gate_low, gate_high, gate_ref):
    nets = {"VIN": "VIN", "VSS": "0", "VREF": "VREF", "IBIAS": "IBIAS", "EN": "EN",
            "FB_CORE": "FB", "GATE_CORE": "GATE", "VOUT_CORE": "VOUT",
            "GATE_PASS": "GATE", "VOUT_PASS": "VOUT", "FB_DIV": "FBDIV", "VOUT_DIV": "VDIV"}
    coarse = f"{0.6 - FB_WINDOW:.6g} {0.6 + FB_WINDOW:.6g} {FB_COARSE:.6g}"
    low, high = VOUT_PASS - VOUT_STEP, VOUT_PASS + VOUT_STEP
    return _head("nevis-rail model, core transfer from FB to the pass gate, and divider",
                 header, netlist, FIXTURE, CONTROL) + f"""
.option sparse
{RELTOL}
{_sources()}
* regulator with the loop open: FB driven, VOUT held, divider on its own source
{_blocks(nets)}vfb     FB    0     dc 0.6 ac 1
vvout   VOUT  0     {VOUT_PASS}
vvdiv   VDIV  0     dc {VOUT_PASS} ac 1

.control
{WRITE}
* coarse search for the window that holds the gate range
dc vfb {coarse}
let fb_low = -1
let fb_high = -1
meas dc fb_low when v(GATE)={gate_low:.6f}
meas dc fb_high when v(GATE)={gate_high:.6f}
if fb_low < 0 | fb_high < 0
  echo "Error: the core's gate does not cross {gate_low:.4f} and {gate_high:.4f} V within VREF +/- {1e3 * FB_WINDOW:g} mV"
  quit 1
end

* fine transfer, one coarse step beyond the window on each side
let start = fb_low - {FB_COARSE:.6g}
let stop = fb_high + {FB_COARSE:.6g}
if start > stop
  let start = fb_high - {FB_COARSE:.6g}
  let stop = fb_low + {FB_COARSE:.6g}
end
dc vfb $&start $&stop {FB_STEP:.6g}
wrdata core.dat v(GATE) v(VREF)

* the rest at the reference gate voltage
let fb_ref = -1
meas dc fb_ref when v(GATE)={gate_ref:.6f}
if fb_ref < 0
  echo "Error: the core's gate does not reach {gate_ref:.4f} V in the fine transfer"
  quit 1
end
alter vfb dc = $&fb_ref

* divider ratio and current
dc vvdiv {low} {high} {VOUT_STEP}
wrdata divider.dat v(FBDIV) i(vvdiv)

* core noise referred to FB, pass gate as its load
noise v(GATE) vfb {_noise_sweep()} 1
setplot previous
wrdata core_noise.dat inoise_spectrum onoise_spectrum {" ".join(BIAS_DEVICES)}

* divider noise at FB with VOUT and VSS quiet
noise v(FBDIV) vvdiv {_noise_sweep()}
setplot previous
wrdata divider_noise.dat onoise_spectrum
.endc

.end
"""


# ---------------------------------------------------------------------------
# Loop opened at FB
# ---------------------------------------------------------------------------

def opened_loop(header, netlist, iload):
    nets = {"VIN": "VIN", "VSS": "0", "VREF": "VREF", "IBIAS": "IBIAS", "EN": "EN",
            "FB_CORE": "FB", "GATE_CORE": "GATE", "VOUT_CORE": "VOUT",
            "GATE_PASS": "GATE", "VOUT_PASS": "VOUT", "FB_DIV": "FBDIV", "VOUT_DIV": "VOUT"}
    return _head("nevis-rail model, loop opened at FB", header, netlist, FIXTURE, CONTROL) + f"""
.option sparse

{_sources()}
* regulator with the loop open at FB, and its load
{_blocks(nets)}xcload  VOUT  0  output_cap
isink   VOUT  0  dc {iload:g}

* The divider closes the loop through 1 GOhm at DC, so the core sits at its
* own operating point, and 1 F carries the test signal onto FB.
rdc     FBDIV FB    1g
cac     FB    ACIN  1
vac     ACIN  0     dc 0 ac 1

.nodeset v(VOUT)=1.2 v(FB)=0.6

.control
{WRITE}
op
if abs(v(VOUT) - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V, so the loop is not at its operating point"
  quit 1
end

* closed-loop gain from a source in series with FB to VOUT
ac {_noise_sweep()}
let loop = -v(FBDIV)/v(FB)
let closed = mag(v(VOUT)/v(FB)/(1 + loop))
let loop_mag = mag(loop)
wrdata loop.dat closed loop_mag
.endc

.end
"""


# ---------------------------------------------------------------------------
# Whole regulator in transistors
# ---------------------------------------------------------------------------

def regulator(header, netlist, iload_noise):
    return _head("nevis-rail model, regulator load sweep and noise",
                 header, netlist, FIXTURE, CONTROL, TOP_CELL) + f"""
* KLU gives wrong .noise results, so the Sparse solver is used.
.option sparse
{RELTOL}
{_sources(" ac_magnitude=1")}
* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
isink   VOUT  0  dc 0.1m

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
{WRITE}
dc isink 0.1m 2m 0.05m
wrdata regulator.dat v(VOUT) v(xdut.gate) v(xdut.fb)

alter isink dc = {iload_noise:g}
noise v(VOUT) v.xref.vsrc {_noise_sweep()}
setplot previous
wrdata regulator_noise.dat onoise_spectrum
.endc

.end
"""
