#!/usr/bin/env python3
"""Plot the ring bench's band table: frequency at both ends of the control window for every band."""
import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^band (\d+) vlow (\S+) vhigh (\S+) GHz\s*$")


def read_table(path):
    bands = {}
    with open(path) as handle:
        for line in handle:
            match = ROW.match(line)
            if match:
                bands[int(match[1])] = (float(match[2]), float(match[3]))
    if sorted(bands) != list(range(32)):
        raise ValueError(f"{path}: expected the table of bands 0 to 31, found {len(bands)} rows")
    return [bands[code] for code in range(32)]


def plot(logs, out, title):
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for label, path in logs:
        table = read_table(path)
        codes = range(32)
        line, = axis.plot(codes, [low for low, _ in table], "v-", markersize=3, label=f"{label}, vctrl = 0.20 V")
        axis.plot(codes, [high for _, high in table], "^--", markersize=3, color=line.get_color(),
                  label=f"{label}, vctrl = vdd - 0.20 V")
    axis.axhspan(4.8, 6.4, color="0.9", zorder=0)
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("logs", nargs="+", help="LABEL=RUN_LOG of the ring bench")
    parser.add_argument("--title", default="ring_vco bands, schematic")
    args = parser.parse_args()
    logs = []
    for item in args.logs:
        label, _, path = item.partition("=")
        if not path:
            sys.exit(f"expected LABEL=RUN_LOG, got {item}")
        logs.append((label, path))
    plot(logs, args.out, args.title)


if __name__ == "__main__":
    main()
