import math
import re

import numpy as np

from indaq.netlist import logical_lines

SIGMA_1FIN = 0.018
FINFET = re.compile(r"[np]mos_(lvt|rvt|slvt|sram)", re.I)
COPY = "{}_mc{}"


class _Subckt:
    def __init__(self, name, head):
        self.name = name
        self.head = head
        self.body = []
        self.end = None


def _words(line):
    # the kit's cell netlists close device lines with $x=... $y=... comments
    words = line.split()
    for k, word in enumerate(words):
        if word.startswith(("$", ";")):
            return words[:k], words[k:]
    return words, []


def _cell_of(words, line):
    names = [w for w in words[1:] if "=" not in w]
    if not names:
        raise ValueError(f"instance line names no subcircuit: {line!r}")
    return names[-1]


def _params(words, line):
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    out = {}
    for item in text.split():
        key, sep, value = item.partition("=")
        if not sep or not key or not value:
            raise ValueError(f"cannot read the parameter {item!r} in {line!r}")
        if key.lower() in out:
            raise ValueError(f"parameter {key} given twice in {line!r}")
        out[key.lower()] = value
    return out


def _count(params, key, line, default=None):
    if key not in params:
        if default is None:
            raise ValueError(f"no {key} on the device line {line!r}")
        return default
    try:
        value = float(params[key])
    except ValueError:
        raise ValueError(f"{key}={params[key]} is not a number in {line!r}") from None
    if value < 1 or value != int(value):
        raise ValueError(f"{key}={params[key]} is not a whole count in {line!r}")
    return int(value)


def _finfet(line):
    """(nfin, nf, position of the first comment word) of a kit FinFET line, None for another device."""
    words, comment = _words(line)
    if len(words) < 6 or any("=" in w for w in words[1:6]):
        raise ValueError(f"cannot read the device line {line!r}")
    if not FINFET.fullmatch(words[5]):
        return None
    params = _params(words[6:], line)
    if "delvtrand" in params:
        raise ValueError(f"the device line already holds delvtrand: {line!r}")
    if "m" in params and params["m"] not in ("1", "1.0"):
        raise ValueError(f"m={params['m']} would share one draw among parallel devices: {line!r}")
    return _count(params, "nfin", line), _count(params, "nf", line, 1), words, comment


def _parse(text):
    lines = logical_lines(text)
    cells = {}
    top = []
    current = None
    control = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith(("*", "$", ";")):
            continue
        key = words[0].lower()
        if control:
            control = key != ".endc"
            continue
        if key == ".control":
            control = True
        elif key == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1] if len(words) > 1 else ''} is defined inside {current.name}")
            if len(words) < 2 or "=" in words[1]:
                raise ValueError(f"cannot read the subcircuit line {line!r}")
            if words[1].lower() in cells:
                raise ValueError(f"subcircuit {words[1]} is defined twice")
            current = _Subckt(words[1], index)
            cells[words[1].lower()] = current
        elif key == ".ends":
            if current is None:
                raise ValueError(f".ends at line {index + 1} closes no subcircuit")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise ValueError(f".ends {words[1]} closes subcircuit {current.name}")
            current.end = index
            current = None
        elif key == ".end":
            break
        elif not key.startswith("."):
            (top if current is None else current.body).append(index)
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    if control:
        raise ValueError(".control has no .endc")
    return lines, cells, top


def apply(netlist_text, seed, cells, sigma_1fin=SIGMA_1FIN):
    """Copy of a netlist with delvtrand drawn on every kit FinFET of the named cells.

    delvtrand is N(0, sigma_1fin / sqrt(nfin x nf)) in volts. Every instance path that
    reaches a named cell gets its own copy of each subcircuit on the way that holds
    FinFETs to draw, so two instances of one cell differ. Subcircuits called inside a
    named cell (kit cells too) count as its devices and must be defined in the text.
    Returns (text, draws), draws being (instance path, device, nfin, nf, delvtrand)
    in the order drawn.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed must be a whole number of at least 0, got {seed!r}")
    sigma_1fin = float(sigma_1fin)
    if not math.isfinite(sigma_1fin) or sigma_1fin <= 0:
        raise ValueError(f"sigma_1fin must be positive, got {sigma_1fin}")
    targets = {c.lower() for c in ([cells] if isinstance(cells, str) else cells)}
    if not targets:
        raise ValueError("no cells named")

    lines, defined, top = _parse(netlist_text)
    absent = sorted(c for c in targets if c not in defined)
    if absent:
        raise ValueError(f"no subcircuit {', '.join(absent)} in the netlist")

    # the legacy generator's stream is frozen across numpy versions, so a seed keeps its draws
    rng = np.random.RandomState(seed)
    draws = []
    copies = {}
    taken = set(defined)
    reached = set()
    fets_memo, holds_memo = {}, {}

    def children(cell):
        for index in cell.body:
            words, _ = _words(lines[index])
            if words[0][0] in "xX":
                yield index, words, _cell_of(words, lines[index])

    def walk(memo, name, test, strict, stack=()):
        if name in stack:
            raise ValueError(f"subcircuit {name} calls itself through {' > '.join(stack)}")
        if name not in memo:
            cell = defined[name]
            found = test(cell)
            for _, words, child in children(cell):
                if child.lower() in defined:
                    found = walk(memo, child.lower(), test, strict, stack + (name,)) or found
                elif strict:
                    raise ValueError(f"{cell.name}: {words[0]} calls {child}, which the netlist does not define")
            memo[name] = found
        return memo[name]

    def own_fets(cell):
        found = False
        for index in cell.body:
            line = lines[index]
            if line.split()[0][0] in "nNmM":
                if _finfet(line) is None:
                    raise ValueError(f"{cell.name}: {line.split()[0]} is not a kit FinFET: {line!r}")
                found = True
        return found

    def has_fets(name):
        return walk(fets_memo, name, own_fets, True)

    def holds_target(name):
        return walk(holds_memo, name, lambda cell: cell.name.lower() in targets, False)

    def elaborate(name, path, drawing, stack=()):
        if name in stack:
            raise ValueError(f"subcircuit {name} calls itself at {path}")
        drawing = drawing or name in targets
        if drawing:
            reached.add(name)
        if drawing and not has_fets(name):
            if name in targets:
                raise ValueError(f"{defined[name].name} holds no kit FinFET")
            return defined[name].name
        if not (drawing or holds_target(name)):
            return defined[name].name
        cell = defined[name]
        k = 1
        while COPY.format(name, k) in taken:
            k += 1
        copy_name = COPY.format(cell.name, k)
        taken.add(copy_name.lower())
        head = lines[cell.head].split()
        body = []
        changed = {}
        for index in cell.body:
            line = lines[index]
            letter = line.split()[0][0]
            if drawing and letter in "nNmM":
                nfin, nf, words, comment = _finfet(line)
                value = float(f"{sigma_1fin / math.sqrt(nfin * nf) * rng.standard_normal():.6e}")
                draws.append((path, words[0], nfin, nf, value))
                changed[index] = " ".join(words + [f"delvtrand={value:.6e}"] + comment)
            elif letter in "xX":
                words, comment = _words(line)
                child = _cell_of(words, line).lower()
                if child not in defined:
                    if drawing:
                        raise ValueError(f"{cell.name}: {words[0]} calls {child}, which the netlist does not define")
                    continue
                params = _params([w for w in words[1:] if "=" in w], line)
                new = elaborate(child, f"{path}.{words[0]}", drawing, stack + (name,))
                if new != defined[child].name and params.get("m", "1") not in ("1", "1.0"):
                    raise ValueError(f"{cell.name}: m= on {words[0]} would share its draws among parallel copies")
                position = max(k for k, w in enumerate(words) if "=" not in w)
                words[position] = new
                changed[index] = " ".join(words + comment)
        for index in range(cell.head + 1, cell.end):
            body.append(changed.get(index, lines[index]))
        text = " ".join([head[0], copy_name] + head[2:])
        close = f".ends {copy_name}" if len(lines[cell.end].split()) > 1 else lines[cell.end]
        copies.setdefault(name, []).append("\n".join([text, *body, close]))
        return copy_name

    out_top = {}
    for index in top:
        words, comment = _words(lines[index])
        if words[0][0] not in "xX":
            continue
        child = _cell_of(words, lines[index]).lower()
        if child not in defined:
            continue
        new = elaborate(child, words[0], False)
        if new != defined[child].name:
            position = max(k for k, w in enumerate(words) if "=" not in w)
            words[position] = new
            out_top[index] = " ".join(words + comment)

    unused = sorted(targets - reached)
    if unused:
        raise ValueError(f"no instance of {', '.join(unused)} in the netlist")

    ends = {cell.end: key for key, cell in defined.items()}
    out = []
    for index, line in enumerate(lines):
        out.append(out_top.get(index, line))
        if index in ends:
            out += copies.get(ends[index], [])
    return "\n".join(out) + "\n", draws


def summary(seed, sigma_1fin, draws):
    return f"mismatch seed {seed}, sigma {sigma_1fin * 1e3:g} mV for one fin, {len(draws)} devices drawn"
