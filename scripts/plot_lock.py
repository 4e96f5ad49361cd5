import argparse
import sys
from pathlib import Path

import numpy as np

# run as a script from any folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indaq import measure  # noqa: E402
from indaq.raw import read_raw  # noqa: E402


def pick(names, wanted, given):
    if given:
        if given not in names:
            raise ValueError(f"no signal {given!r}; the file holds {', '.join(names)}")
        return given
    hits = [n for n in names if n == f"v({wanted})" or n.endswith(f".{wanted})")]
    if len(hits) != 1:
        found = ", ".join(hits) if hits else "none"
        raise ValueError(f"cannot pick the {wanted} signal (matches: {found}); name it with --{wanted}")
    return hits[0]


def edges_of(t, v, level):
    if level is None:
        level = 0.5 * (v.min() + v.max())
    return measure.crossings(t, v, level, "rise")


def load(path, args):
    path = Path(path)
    if path.suffix == ".npz":
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
        with np.load(path) as z:
            data = {k: z[k] for k in z.files}
        for key in ("time", "vctrl"):
            if key not in data:
                raise ValueError(f"{path}: no array {key!r}")
        t, vctrl = data["time"], data["vctrl"]
        if args.run is None and "run" in data:
            args.run = f"{data['run']}, {data['corner']}, wire = {float(data['wire']):g}" if "corner" in data \
                else str(data["run"])
        if "ref_edges" in data and "fb_edges" in data:
            return t, vctrl, data["ref_edges"], data["fb_edges"]
        if "ref" in data and "fb" in data:
            return t, vctrl, edges_of(t, data["ref"], args.level), edges_of(t, data["fb"], args.level)
        raise ValueError(f"{path}: needs ref and fb, or ref_edges and fb_edges")
    data = read_raw(path)
    names = list(data)
    t = data["time"]
    vctrl = data[pick(names, "vctrl", args.vctrl)]
    ref = edges_of(t, data[pick(names, "ref", args.ref)], args.level)
    fb = edges_of(t, data[pick(names, "fb", args.fb)], args.level)
    return t, vctrl, ref, fb


def summary(t, vctrl, ref, fb):
    try:
        res = measure.lock_criterion(ref, fb, t, vctrl)
    except ValueError:
        return "too short for the lock test"
    state = "locked" if res.locked else "not locked"
    return f"{state}: spread {res.spread * 1e12:.2f} ps, vctrl drift {res.drift * 1e3:.2f} mV over 16 cycles"


def plot(t, vctrl, ref, fb, run, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, err = measure.phase_errors(ref, fb)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(t * 1e9, vctrl, lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(times * 1e9, err * 1e12, ".-", ms=3, lw=0.6)
    bottom.axhline(0, color="k", lw=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    fig.suptitle(f"{run}\n{summary(t, vctrl, ref, fb)}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Plot vctrl and the per-cycle phase error of a lock transient.",
        epilog="A raw file's ref, fb and vctrl default to the one variable named v(NAME) or "
        "v(X.NAME). An npz holds time and vctrl, and either ref and fb waveforms or "
        "ref_edges and fb_edges.",
    )
    ap.add_argument("input", help="ngspice raw file or npz")
    ap.add_argument("out", help="PNG to write")
    ap.add_argument("--run", help="run named in the title (default: the run an npz names, else the input's name)")
    ap.add_argument("--ref", help="raw signal of the reference clock")
    ap.add_argument("--fb", help="raw signal of the feedback clock")
    ap.add_argument("--vctrl", help="raw signal of the control voltage")
    ap.add_argument("--level", type=float, help="edge threshold in V (default: mid swing)")
    args = ap.parse_args(argv)
    try:
        t, vctrl, ref, fb = load(args.input, args)
        plot(t, vctrl, ref, fb, args.run or Path(args.input).name, args.out)
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"plot_lock: {e}")


if __name__ == "__main__":
    main()
