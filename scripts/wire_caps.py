#!/usr/bin/env python3
"""Copy a SPICE netlist, adding 0.15 fF x {wire} from every signal net of each subcircuit to its vss."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from indaq.netlist import logical_lines  # noqa: E402

SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_CAP = "{0.15f*wire}"


def device_nets(line):
    tokens = [t for t in line.split() if "=" not in t]
    kind = tokens[0][0].lower()
    if kind in "nm":
        return tokens[1:5]
    if kind in "rcldvib":
        return tokens[1:3]
    if kind in "eg":
        return tokens[1:5]
    if kind == "x":
        return tokens[1:-1]
    raise ValueError(f"unknown device line: {line}")


def add_wire_caps(text):
    out = []
    nets = []
    ground = None
    for line in logical_lines(text):
        stripped = line.strip()
        low = stripped.lower()
        if low.startswith(".subckt"):
            ports = stripped.split()[2:]
            ports = [p for p in ports if "=" not in p]
            if "vss" not in [p.lower() for p in ports]:
                raise ValueError(f"subcircuit without a vss port: {stripped}")
            ground = next(p for p in ports if p.lower() == "vss")
            nets = list(ports)
            out.append(line)
            continue
        if low.startswith(".ends"):
            signal = [n for n in dict.fromkeys(nets) if n.lower() not in SUPPLIES]
            out.append("* wire loads")
            for index, net in enumerate(signal):
                out.append(f"Cwire{index} {net} {ground} {WIRE_CAP}")
            out.append(line)
            ground = None
            continue
        if ground is not None and stripped and not stripped.startswith(("*", ".", "$")):
            nets.extend(device_nets(stripped))
        out.append(line)
    if ground is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wire_caps.py NETLIST")
    with open(sys.argv[1]) as handle:
        source = handle.read()
    if not re.search(r"(?im)^\s*\.subckt", source):
        sys.exit(f"{sys.argv[1]}: no subcircuit")
    sys.stdout.write(add_wire_caps(source))
