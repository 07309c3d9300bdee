#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_netlist.py    synthesised trim logic typed out as SPICE
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

MODULE   = "trim_ctrl"
PREFIX   = "sky130_fd_sc_hd__"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VIN", "VPWR": "VIN"}
PORTS    = (["VIN", "VSS", "RST_N", "TRIM_LOAD"]
            + [f"TRIM{k}" for k in range(5)]
            + [f"SEL{k}" for k in range(32)])

# physical-only cells, which carry no logic and have no place in a schematic
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill|tap|decap|lpflow_decap)")

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
NET        = re.compile(r"(?:\\\S+|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)")
INSTANCE   = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.DOTALL | re.MULTILINE)
PIN        = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
KEYWORDS   = {"input", "output", "inout", "wire", "reg", "assign", "module", "endmodule"}

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit port orders
# ---------------------------------------------------------------------------

def read_kit_ports(path):
    """Port order of every standard cell in the kit's SPICE library."""
    ports = {}
    header = None
    for line in Path(path).read_text().splitlines():
        if header is not None and line.startswith("+"):
            header += line[1:].split()
            continue
        if header is not None:
            ports[header[0]] = header[1:]
            header = None
        if line.lower().startswith(".subckt"):
            header = line.split()[1:]
    if header is not None:
        ports[header[0]] = header[1:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits")
    return ports


# ---------------------------------------------------------------------------
# Gate netlist
# ---------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def node_name(net):
    """SPICE node of a Verilog net: TRIM[3] is TRIM3, \\code[0] is code_0."""
    net = net.strip()
    if not NET.fullmatch(net):
        raise NetlistError(f"'{net}' is not a single net (a constant or a concatenation)")
    bus = re.fullmatch(r"(TRIM|SEL)\s*\[(\d+)\]", net)
    if bus:
        return f"{bus.group(1)}{bus.group(2)}"
    if net in ("RST_N", "TRIM_LOAD"):
        return net
    name = re.sub(r"[^A-Za-z0-9]+", "_", net.lstrip("\\")).strip("_")
    return f"n_{name}"


def instance_name(name):
    return "x" + re.sub(r"[^A-Za-z0-9]+", "_", name.strip().lstrip("\\")).strip("_")


def read_gates(path):
    """Cells of module trim_ctrl as (cell, instance, {pin: net}), in file order."""
    text = strip_comments(Path(path).read_text())
    body = re.search(rf"\bmodule\s+{MODULE}\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if not body:
        raise NetlistError(f"{path}: no module {MODULE}")
    body = body.group(1)

    for statement in body.split(";"):
        if re.match(r"\s*assign\b", statement):
            raise NetlistError(f"{path}: '{statement.strip()}' has no cell to type out")

    gates = []
    for match in INSTANCE.finditer(body):
        cell, name, connections = match.group(1).strip(), match.group(2), match.group(3)
        if cell in KEYWORDS:
            continue
        if not cell.startswith(PREFIX):
            raise NetlistError(f"{path}: instance {name.strip()} is {cell}, not a kit cell")
        if PHYSICAL.match(cell):
            continue
        pins = dict(PIN.findall(connections))
        if not pins:
            raise NetlistError(f"{path}: instance {name.strip()} has no named pins")
        gates.append((cell, name, pins))
    if not gates:
        raise NetlistError(f"{path}: module {MODULE} holds no cells")
    return gates


# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

def spice_lines(gates, kit_ports):
    lines = []
    seen = set()
    for cell, name, pins in gates:
        if cell not in kit_ports:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        order = kit_ports[cell]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{name.strip()}: pins {sorted(extra)} are not ports of {cell}")
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins and pins[port]:
                nodes.append(node_name(pins[port]))
            else:
                raise NetlistError(f"{name.strip()}: pin {port} of {cell} is not connected")
        instance = instance_name(name)
        if instance in seen:
            raise NetlistError(f"two instances map to {instance}")
        seen.add(instance)
        lines.append(" ".join([instance] + nodes + [cell]))
    return lines


def render(lines):
    rule = "* " + "-" * 75
    head = [
        rule,
        "* trim_ctrl.spice    trim register and decoder in kit cells",
        rule,
        "* Generated by scripts/trim_netlist.py from rtl/trim_ctrl.sv, synthesised",
        "* by the OpenROAD flow's Yosys onto sky130_fd_sc_hd (make trim).",
        "* Cell supplies: VGND and VNB on VSS, VPWR and VPB on VIN.",
        "",
        f".subckt {MODULE} " + " ".join(PORTS[:9]),
        "+ " + " ".join(PORTS[9:25]),
        "+ " + " ".join(PORTS[25:]),
        "",
    ]
    return "\n".join(head + lines + ["", f".ends {MODULE}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the trim logic's gate netlist as SPICE.")
    parser.add_argument("netlist", help="the flow's gate netlist, 1_2_yosys.v")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="the kit's standard cell SPICE library")
    args = parser.parse_args(argv)

    kit = args.kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)
    try:
        lines = spice_lines(read_gates(args.netlist), read_kit_ports(kit))
        text = render(lines)
    except (NetlistError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"{args.output}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
