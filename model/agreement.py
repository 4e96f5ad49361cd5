#!/usr/bin/env python3
"""Model against the settling run: the SystemVerilog model's analog blocks started from the
settling run's state, closed without the logic (band, icp and pfd_en fixed), for the same
number of reference cycles. The figure is the largest difference of the two phase-error
trajectories as a share of the first error, in percent."""
import argparse
import json
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from model.params import WINDOW_HIGH_SHARE, WINDOW_LOW_SHARE

MODEL = Path(__file__).resolve().parent
SOURCES = ["agreement_top.sv", "ring_vco_rnm.sv", "quad_div_rnm.sv", "fb_div_rnm.sv", "pfd_rnm.sv",
           "charge_pump_rnm.sv", "loop_filter_rnm.sv"]
SCALARS = ["vdd", "rscale", "cscale", "fref_hz", "ratio", "band", "icp", "vctrl0", "pfd_reset_s", "quad_delay_s",
           "fb_delay_s", "close_s", "pump_charge_c"]
BANDS = 32
RATIO = 16


class AgreementError(ValueError):
    pass


def _number(rec, key, where="settle.json"):
    value = rec.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreementError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def _series(rec, key, where, min_len=2):
    value = rec.get(key)
    if not isinstance(value, list) or len(value) < min_len:
        raise AgreementError(f"{where}: {key} is not a list of at least {min_len} numbers")
    try:
        arr = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"{where}: {key} holds a value that is not a number") from None
    if arr.ndim != 1 or not np.all(np.isfinite(arr)):
        raise AgreementError(f"{where}: {key} holds a value that is not a finite number")
    return arr


def read_settle(path):
    """The settling run's record, checked; raises AgreementError on a missing or garbled file."""
    path = Path(path)
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        raise AgreementError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as why:
        raise AgreementError(f"{path}: not JSON ({why})") from None
    if not isinstance(rec, dict):
        raise AgreementError(f"{path}: not a JSON object")
    out = {k: _number(rec, k, path.name) for k in SCALARS}
    for key in ("band", "icp", "ratio"):
        if out[key] != int(out[key]):
            raise AgreementError(f"{path.name}: {key} is {out[key]}, not an integer")
        out[key] = int(out[key])
    if not 0 <= out["band"] < BANDS or not 0 <= out["icp"] <= 31:
        raise AgreementError(f"{path.name}: band {out['band']} or icp {out['icp']} outside 0 to 31")
    if out["ratio"] != RATIO:
        raise AgreementError(f"{path.name}: ratio {out['ratio']}, the model divides by {RATIO}")
    for key in ("vdd", "rscale", "cscale", "fref_hz"):
        if out[key] <= 0:
            raise AgreementError(f"{path.name}: {key} must be positive")
    for part, keys in (("ring", ("vctrl", "hz")), ("pump", ("vctrl", "up_a", "dn_a")),
                       ("filter", ("r_ohm", "c1_f", "c2_f"))):
        block = rec.get(part)
        if not isinstance(block, dict):
            raise AgreementError(f"{path.name}: {part} is missing or not an object")
        where = f"{path.name}: {part}"
        if part == "filter":
            out[part] = {k: _number(block, k, where) for k in keys}
            if min(out[part].values()) <= 0:
                raise AgreementError(f"{where}: values must be positive")
            continue
        out[part] = {k: _series(block, k, where) for k in keys}
        if len({len(v) for v in out[part].values()}) != 1:
            raise AgreementError(f"{where}: lists of unequal length")
    out["ref_times"] = _series(rec, "ref_times", path.name)
    out["errors_s"] = _series(rec, "errors_s", path.name)
    if out["ref_times"].size != out["errors_s"].size:
        raise AgreementError(f"{path.name}: {out['ref_times'].size} ref_times against {out['errors_s'].size} errors_s")
    period = 1 / out["fref_hz"]
    cycles = (out["ref_times"] - out["ref_times"][0]) / period
    index = np.rint(cycles).astype(int)
    if np.any(np.abs(cycles - index) > 0.1) or np.any(np.diff(index) <= 0):
        raise AgreementError(f"{path.name}: ref_times are not whole reference periods of {out['fref_hz']:g} Hz apart")
    if abs(out["ref_times"][0] - out["close_s"]) > period / 4:
        raise AgreementError(f"{path.name}: the first ref time is not the closing edge at close_s")
    out["index"] = index
    first = out["errors_s"][0]
    if first == 0 or abs(first) >= period / 2:
        raise AgreementError(f"{path.name}: first error {first:g} s is zero or beyond half a reference period")
    return out


def write_params(rec, path):
    """Model parameter file of the settling run: every band row holds the preset band's points,
    since only that band runs, and codes 0 and 31 hold the currents at the preset icp."""
    ring, pump, filt = rec["ring"], rec["pump"], rec["filter"]

    def row(values):
        return " ".join(f"{x:.10g}" for x in values)

    lines = [f"# written by model/agreement.py from a settling run: band {rec['band']}, icp {rec['icp']}",
             f"vdd {rec['vdd']:.10g}", f"rscale {rec['rscale']:.10g}", f"cscale {rec['cscale']:.10g}",
             f"ring_vctrl {ring['vctrl'].size} {row(ring['vctrl'])}"]
    lines += [f"ring_band {b} {row(ring['hz'])}" for b in range(BANDS)]
    lines.append(f"pump_vctrl {pump['vctrl'].size} {row(pump['vctrl'])}")
    for code in (0, 31):
        lines += [f"pump_up {code} {row(pump['up_a'])}", f"pump_dn {code} {row(pump['dn_a'])}"]
    lines += [f"filter_r {filt['r_ohm']:.10g}", f"filter_c1 {filt['c1_f']:.10g}", f"filter_c2 {filt['c2_f']:.10g}",
              f"pfd_reset {rec['pfd_reset_s']:.10g}", f"quad_delay {rec['quad_delay_s']:.10g}",
              f"fb_delay {rec['fb_delay_s']:.10g}", f"pump_charge {rec['pump_charge_c']:.10g}"]
    # agreement_top has no window detector; the reader takes the design thresholds of model/params.py
    lines += [f"window_low {WINDOW_LOW_SHARE * rec['vdd']:.10g}", f"window_high {WINDOW_HIGH_SHARE * rec['vdd']:.10g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(rec, work):
    """Model fb - ref at reference cycles 0 .. the record's last, in s, run in Icarus in work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AgreementError(f"{tool} is not on PATH")
    params = work / "agreement_params.txt"
    write_params(rec, params)
    vvp = work / "agreement.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-I{MODEL}", "-o", str(vvp), *(str(MODEL / s) for s in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise AgreementError(f"iverilog failed: {done.stderr.strip()}")
    cycles = int(rec["index"][-1]) + 1
    args = [f"+params={params}", f"+band={rec['band']}", f"+icp={rec['icp']}", f"+vctrl0={rec['vctrl0']:.9f}",
            f"+e0_ps={rec['errors_s'][0] * 1e12:.6f}", f"+fref_hz={rec['fref_hz']:.9g}", f"+cycles={cycles}"]
    done = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=work)
    (work / "agreement.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise AgreementError(f"vvp failed (exit {done.returncode}): {' / '.join(tail)}")
    ref, fb = [], []
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("ref", "fb"):
            (ref if words[0] == "ref" else fb).append(float(words[1]) * 1e-12)
    if len(ref) != cycles or not fb:
        raise AgreementError(f"the model ran {len(ref)} of {cycles} reference cycles with {len(fb)} fb edges")
    ref, fb = np.array(ref), np.array(fb)
    k = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    lo, hi = fb[k - 1], fb[np.minimum(k, fb.size - 1)]
    nearest = np.where(np.abs(hi - ref) < np.abs(lo - ref), hi, lo)
    return nearest - ref


def compare(rec, work):
    """Largest |e_model - e_settling| over the record's cycles as a share of |first error|, percent."""
    model = simulate(rec, work)[rec["index"]]
    return float(np.max(np.abs(model - rec["errors_s"])) / abs(rec["errors_s"][0]) * 100)


def model_error_pct(path, work=None):
    """The model comparison of the settling run whose settle.json is at path. It works in the
    folder work, or in a temporary folder under the json's folder that it removes."""
    rec = read_settle(path)
    if work is not None:
        return compare(rec, work)
    with tempfile.TemporaryDirectory(prefix="agreement_", dir=Path(path).resolve().parent) as tmp:
        return compare(rec, tmp)


def main():
    parser = argparse.ArgumentParser(description="Model against a settling run's phase errors.")
    parser.add_argument("settle", help="settle.json of the settling run")
    parser.add_argument("--work", help="folder for the model's files (kept)")
    args = parser.parse_args()
    try:
        pct = model_error_pct(args.settle, args.work)
    except AgreementError as why:
        print(f"agreement: {why}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
