#!/usr/bin/env python3
"""Write the named kit cells, with the parasitic subcircuits that they call, in the form ngspice's OSDI devices need."""
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/netlist/asap7sc7p5t_28_R.sp")


def read_subckts(path):
    blocks = {}
    name = None
    for line in open(path):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            name = head[1]
            blocks[name] = []
        if name:
            blocks[name].append(line)
        if head and head[0].lower() == ".ends":
            name = None
    return blocks


def needed(blocks, cells):
    order = []
    todo = list(cells)
    while todo:
        cell = todo.pop()
        if cell in order:
            continue
        if cell not in blocks:
            raise KeyError(f"{cell} is not a cell of {KIT}")
        order.append(cell)
        joined = "".join(blocks[cell]).replace("\n+", " ")
        for line in joined.splitlines():
            if line[:1].lower() == "x":
                todo.append(line.split()[-1])
    return order


def osdi_form(line):
    if line[:1] in "Mm":
        line = "N" + line
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: kit_cells.py CELL [CELL ...]")
    blocks = read_subckts(KIT)
    for cell in reversed(needed(blocks, sys.argv[1:])):
        sys.stdout.write("".join(osdi_form(line) for line in blocks[cell]))
