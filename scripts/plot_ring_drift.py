#!/usr/bin/env python3
"""Plot the ring drift study at one process: the kept band's lock vctrl at each temperature and
supply extreme, without band tracking and with it, from the tables a drift run printed."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_drift as rd  # noqa: E402


def series(pass1, pass2):
    """(target, calibration extreme, band) -> lock vctrl at each extreme, without and with tracking."""
    rows = rd.with_tracking(rd.check(pass1, pass2), pass1, pass2)
    out = {}
    for r in rows:
        key = (r["target"], r["cal"], r["code"])
        if key not in out:
            v = rd.vctrl_for(pass2[r["cal"]][r["code"]], r["target"])[0]
            out[key] = ({r["cal"]: v}, {r["cal"]: v})
        out[key][0][r["at"]] = r["vctrl"]
        out[key][1][r["at"]] = r["track_vctrl"]
    return out


def plot(pass1, pass2, out, title):
    data = series(pass1, pass2)
    xs = range(len(rd.EXTREMES))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    colours = {4.8: "tab:blue", 5.6: "tab:green", 6.4: "tab:red"}
    for axis, which, name in ((axes[0], 0, "band kept from calibration"), (axes[1], 1, "with band tracking")):
        for x, (_, vdd) in zip(xs, rd.EXTREMES):
            axis.fill_between([x - 0.3, x + 0.3], rd.EDGE, vdd - rd.EDGE, color="0.9", zorder=0)
            axis.hlines(rd.thresholds(vdd), x - 0.3, x + 0.3, colors="0.5", linestyles=":", linewidth=1)
        for (target, cal, _), pair in sorted(data.items()):
            ys = [pair[which][e] for e in rd.EXTREMES]
            axis.plot(xs, ys, "-", color=colours.get(target, "k"), linewidth=1, alpha=0.8)
            axis.plot(rd.EXTREMES.index(cal), pair[which][cal], "o", color=colours.get(target, "k"), markersize=4)
        axis.set_xticks(list(xs))
        axis.set_xticklabels([f"{t} C\n{v:.3f} V" for t, v in rd.EXTREMES], fontsize=7)
        axis.set_title(name, fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("lock vctrl (V)")
    for target, colour in colours.items():
        axes[1].plot([], [], "-", color=colour, label=f"{target} GHz")
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=9)
    figure.text(0.5, 0.005, "grey: vctrl window 0.20 V to vdd - 0.20 V; dotted: tracking thresholds; "
                "dot: calibration extreme", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("tables", type=Path, help="output of scripts/ring_drift.py")
    ap.add_argument("out", type=Path)
    ap.add_argument("--process", default="ss", choices=list(rd.PROCESSES))
    ap.add_argument("--title", required=True)
    args = ap.parse_args(argv)
    measured = rd.parse_tables(args.tables.read_text().splitlines())
    if args.process not in measured:
        ap.error(f"{args.tables} holds no tables of {args.process}")
    plot(*measured[args.process], args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
