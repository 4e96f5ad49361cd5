from pathlib import Path

import numpy as np


def read_raw(path):
    """Return the first transient plot of an ngspice raw file as {name: array}.

    Both the binary ("Binary:") and the ASCII ("Values:") forms are read.
    Names are lower-cased as ngspice writes them, e.g. "time", "v(xdut.vctrl)",
    "i(vdd)". Any file that cannot be read in full raises ValueError naming it.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    data = path.read_bytes()
    pos = 0
    plots = []
    while pos < len(data):
        if not data[pos:].strip():
            break
        plot, pos = _read_plot(path, data, pos)
        plots.append(plot)
    if not plots:
        raise ValueError(f"{path}: empty raw file")
    for names, values in plots:
        if names[0] == "time":
            return dict(zip(names, values))
    raise ValueError(f"{path}: no transient plot (no plot has time as its first variable)")


def _read_plot(path, data, pos):
    header = {}
    names = None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise ValueError(f"{path}: header ends before its data section")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            names, pos = _read_variables(path, data, pos, header)
        elif key in ("binary", "values"):
            break
        elif colon:
            header[key] = value.strip()
        elif line.strip():
            raise ValueError(f"{path}: unexpected header line {line!r}")

    if names is None:
        raise ValueError(f"{path}: header has no Variables section")
    if "complex" in header.get("flags", "").lower():
        raise ValueError(f"{path}: complex data is not supported (flags {header['flags']!r})")
    npoints = _header_int(path, header, "no. points")
    nvars = len(names)

    if key == "binary":
        size = 8 * nvars * npoints
        if len(data) - pos < size:
            raise ValueError(
                f"{path}: truncated binary data: {len(data) - pos} bytes for "
                f"{npoints} points of {nvars} variables ({size} bytes)"
            )
        table = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos)
        pos += size
    else:
        table, pos = _read_values(path, data, pos, nvars, npoints)

    table = table.reshape(npoints, nvars)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data holds NaN or infinite values")
    return (names, [table[:, k].copy() for k in range(nvars)]), pos


def _header_int(path, header, key):
    if key not in header:
        raise ValueError(f"{path}: header has no '{key}' line")
    try:
        number = int(header[key])
    except ValueError:
        raise ValueError(f"{path}: bad '{key}' value {header[key]!r}") from None
    if number < 1:
        raise ValueError(f"{path}: '{key}' is {number}")
    return number


def _read_variables(path, data, pos, header):
    nvars = _header_int(path, header, "no. variables")
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise ValueError(f"{path}: header ends inside its Variables section")
        line = data[pos:end].decode("latin-1").strip()
        if not line or not line[0].isdigit():
            break
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
        pos = end + 1
    if len(names) != nvars:
        raise ValueError(f"{path}: 'No. Variables' is {nvars} but {len(names)} variables are listed")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: duplicate variable names")
    return names, pos


def _read_values(path, data, pos, nvars, npoints):
    # each point is its index followed by one value a variable
    end = data.find(b"\nTitle:", pos)
    end = len(data) if end < 0 else end + 1
    tokens = data[pos:end].split()
    need = (nvars + 1) * npoints
    if len(tokens) != need:
        raise ValueError(
            f"{path}: {'truncated' if len(tokens) < need else 'overlong'} ASCII data: "
            f"{len(tokens)} numbers for {npoints} points of {nvars} variables ({need} numbers)"
        )
    try:
        table = np.array(tokens, dtype=float).reshape(npoints, nvars + 1)
    except ValueError:
        raise ValueError(f"{path}: ASCII data holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        raise ValueError(f"{path}: ASCII point indices are not 0 to {npoints - 1}")
    return table[:, 1:].copy(), end
