#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, through signoff sim, outside CI.

The verdict of each row is the one that signoff sim prints; this script only collects it with the
figures, the run's CPU time and its command, and writes build/crossings/results.csv and table.rst.
"""
import argparse
import csv
import json
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import read as read_params  # noqa: E402

CONFIG = "signoff/indaq.toml"
LIMITS = "signoff/indaq.limits.toml"
WIRE = 1

# name, corner, settings on top of the corner's own
CROSSINGS = (
    ("slow_cold", "ss", (("temp", "0"),)),
    ("fast_hot_low", "ff", (("temp", "105"), ("vdd", "0.665"))),
    ("slow_small_passives", "ss", (("rscale", "0.8"), ("cscale", "0.8"))),
    ("fast_large_passives", "ff", (("rscale", "1.2"), ("cscale", "1.2"))),
    ("slow_cold_small_passives", "ss", (("temp", "0"), ("rscale", "0.8"), ("cscale", "0.8"))),
    ("fast_hot_low_large_passives", "ff", (("temp", "105"), ("vdd", "0.665"), ("rscale", "1.2"), ("cscale", "1.2"))),
)
BENCHES = ("ring", "model", "quad", "monitor")

# printed figures that no row holds but that the doc needs
EXTRAS = {
    "model": ("band_300", "icp_300", "band_400", "icp_400", "loop_delay_ps"),
}

# rows of the ring deck that the model bench's ring table can stand in for
RING_ROWS = ("ring_low", "ring_high", "band_overlap")

VERDICT = re.compile(r"^row (\w+), (.+?): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def command(corner, settings, bench, out, config=CONFIG):
    at = []
    for name, value in (("wire", str(WIRE)), *settings):
        at += ["--at", f"{name}={value}"]
    return ["signoff", "sim", config, bench, "--corner", corner, *at, "-j", "1", "--out", str(out)]


def rows_of(limits, bench, corner):
    """The rows that a bench's run at a corner must answer, by name."""
    rows = []
    for spec in limits.get("spec", []):
        if spec["figure"].split(".")[0] == bench and corner in spec.get("corners", [corner]):
            rows.append(spec["name"])
    return rows


def verdicts(text):
    """Row name to (status, detail) from signoff sim's output; a row printed twice is an error."""
    out = {}
    for line in text.splitlines():
        found = VERDICT.match(line.strip())
        if found:
            name, status, detail = found.groups()
            if name in out:
                raise ValueError(f"row {name} printed twice")
            out[name] = (status, detail)
    return out


def place(text):
    """A run's place as values.csv writes it ("ss temp=0.0 wire=1"): the corner and its settings as numbers."""
    corner, *settings = text.split()
    parts = {}
    for item in settings:
        name, _, value = item.partition("=")
        parts[name] = float(value)
    return corner, parts


def values(path, corner, settings):
    """Row name to value for the run of one place in a run's values.csv."""
    want = (corner, {name: float(value) for name, value in (("wire", WIRE), *settings)})
    out = {}
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for row in table:
            if place(row["where"]) == want:
                out[row["row"]] = float(row["value"])
    return out


def printed(path):
    out = {}
    for line in Path(path).read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            out[found.group(1)] = float(found.group(2))
    return out


def cpu_seconds():
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return kids.ru_utime + kids.ru_stime


def run_one(limits, crossing, corner, settings, bench, root):
    out = root / crossing / bench
    log = root / crossing / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = command(corner, settings, bench, out)
    result = dict(crossing=crossing, bench=bench, command=" ".join(cmd), cpu_min="", outcome="", rows={},
                  figures={}, note="")
    start = cpu_seconds()
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    result["cpu_min"] = f"{(cpu_seconds() - start) / 60:.2f}"
    log.write_text(done.stdout)
    error = [line for line in done.stdout.splitlines() if line.startswith("SIGNOFF ERROR")]
    if error:
        result["outcome"] = "refused"
        result["note"] = error[0].removeprefix("SIGNOFF ERROR: ")
        return result
    found = verdicts(done.stdout)
    expected = rows_of(limits, bench, corner)
    table = out / "spec" / "values.csv"
    numbers = values(table, corner, settings) if table.is_file() else {}
    for name in expected:
        status, _ = found.get(name, ("no verdict", ""))
        result["rows"][name] = (status, numbers.get(name))
    for log_path in sorted((out / "spec" / bench).glob("*/command.log")):
        result["figures"].update({k: v for k, v in printed(log_path).items() if k in EXTRAS.get(bench, ())})
    missing = [name for name in expected if name not in found]
    if done.returncode not in (0, 1) or missing == expected:
        result["outcome"] = "failed to run"
        result["note"] = f"signoff sim exit {done.returncode}; see {log}"
    else:
        result["outcome"] = outcome(result["rows"], stretch_rows(limits))
    return result


def stretch_rows(limits):
    return {spec["name"] for spec in limits.get("spec", []) if spec.get("stretch")}


def outcome(rows, stretch):
    """From the binding rows: met, missed, not measured, or met where measured; a stretch row not met is only named."""
    binding = {name: status for name, (status, _) in rows.items() if name not in stretch}
    if all(status.startswith("met") for status in binding.values()):
        loose = [name for name, (status, _) in rows.items() if name in stretch and not status.startswith("met")]
        return "met" + (f" (stretch {', '.join(loose)} not met)" if loose else "")
    unmeasured = [status.startswith(("not measured", "no verdict")) for status in binding.values()]
    if not all(status.startswith("met") or gap for status, gap in zip(binding.values(), unmeasured)):
        return "missed"
    return "not measured" if all(unmeasured) else "met where measured"


def ring_table_figures(path):
    """The ring deck's figures from the model bench's ring table: band 0 at its lowest grid point, band 31 at
    its highest (GHz), and the smallest overlap of adjacent bands (%), as the ring deck takes them."""
    hz = read_params(path).ring_hz
    overlap = min((hz[k][-1] - hz[k + 1][0]) / hz[k + 1][0] * 100 for k in range(len(hz) - 1))
    return {"ring_low": hz[0][0] / 1e9, "ring_high": hz[-1][-1] / 1e9, "band_overlap": overlap}


def folder_place(name):
    """A run folder's place: ss_cscale_0.8_temp_0_wire_1.0 is corner ss and its settings as numbers."""
    corner, *words = name.split("_")
    if len(words) % 2:
        raise ValueError(f"run folder {name}: settings do not pair")
    return corner, {words[i]: float(words[i + 1]) for i in range(0, len(words), 2)}


def stand_in(limits, crossing, corner, settings, model_dir):
    """The ring rows from the model bench's ring table, for a crossing at which signoff refuses the ring deck.

    This is the project's own check, not the sign-off tool's: each figure against its row's limit."""
    want = (corner, {name: float(value) for name, value in (("wire", WIRE), *settings)})
    found = [path for path in sorted(Path(model_dir).glob("spec/model/*/indaq_params.txt"))
             if folder_place(path.parent.name) == want]
    if len(found) != 1:
        raise FileNotFoundError(f"{model_dir}: {len(found)} parameter files of the crossing, one due")
    figures = ring_table_figures(found[0])
    specs = {spec["name"]: spec for spec in limits["spec"]}
    rows = {}
    for name in RING_ROWS:
        spec, value = specs[name], figures[name]
        ok = spec.get("min", value) <= value <= spec.get("max", value)
        rows[name] = ("met, stand-in" if ok else "missed, stand-in", value)
    return dict(crossing=crossing, bench="ring table", command=f"from {found[0]}", cpu_min="",
                outcome=outcome(rows, set()), rows=rows, figures={}, note="")


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    return head + (" with local changes" if dirty else "") if head else "unknown"


def number(value):
    return f"{value:.4g}".replace("-", "−")


def figures_text(result, extras=True):
    parts = []
    for name, (status, value) in result["rows"].items():
        shown = number(value) if value is not None else "none"
        parts.append(f"{name} {shown}" + ("" if status.startswith("met") else f" ({status})"))
    if extras:
        parts += [f"{name} {number(value)}" for name, value in result["figures"].items()]
    return ", ".join(parts)


ORDER = ("ring", "model", "ring table", "quad", "monitor")


def table(results):
    lines = [".. generated by scripts/crossings.py (make crossings); each run names its commit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 16 8 46 10 20", "",
             "   * - Crossing", "     - Bench", "     - Figures (row value; status where not met)", "     - Verdict",
             "     - Run"]
    for r in results:
        detail = r["note"] or figures_text(r, extras=False)
        if r["cpu_min"]:
            run = f"{r['cpu_min']} CPU min, commit {r['commit']}"
        else:
            run = f"commit {r['commit']}" if r["outcome"] != "not run" else "not run"
        lines += [f"   * - {r['crossing']}", f"     - {r['bench']}", f"     - {detail}", f"     - {r['outcome']}",
                  f"     - {run}"]
    return "\n".join(lines) + "\n"


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["crossing", "bench", "row", "value", "status", "outcome", "cpu_min", "commit", "command", "note"])
        for r in results:
            for name, (status, value) in (r["rows"] or {"": ("", None)}).items():
                out.writerow([r["crossing"], r["bench"], name, "" if value is None else value, status, r["outcome"],
                              r["cpu_min"], r["commit"], r["command"], r["note"]])


def merge(previous, fresh):
    """The runs of both, a fresh run in place of an earlier one of the same crossing and bench, in table order."""
    runs = {(r["crossing"], r["bench"]): r for r in previous}
    runs.update({(r["crossing"], r["bench"]): r for r in fresh})
    names = [c[0] for c in CROSSINGS]
    return sorted(runs.values(), key=lambda r: (names.index(r["crossing"]), ORDER.index(r["bench"])))


def load(path):
    if not path.is_file():
        return []
    runs = json.loads(path.read_text())
    for r in runs:
        r["rows"] = {name: tuple(pair) for name, pair in r["rows"].items()}
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--crossing", action="append", choices=[c[0] for c in CROSSINGS],
                        help="this crossing only; the other runs of the last table stay in it")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="this bench only; the other runs of the last table stay in it")
    parser.add_argument("--table", action="store_true", help="write the table of the last runs again, running none")
    args = parser.parse_args(argv)
    root = Path(args.out)
    root.mkdir(parents=True, exist_ok=True)
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        built = {b["name"] for b in tomllib.load(handle).get("bench", [])}
    commit = revision()
    previous = load(root / "results.json") if args.crossing or args.bench or args.table else []
    if args.table:
        write_csv(root / "results.csv", previous)
        (root / "table.rst").write_text(table(previous))
        return 0

    fresh = []
    for crossing, corner, settings in CROSSINGS:
        if args.crossing and crossing not in args.crossing:
            continue
        for bench in BENCHES:
            if args.bench and bench not in args.bench:
                continue
            if bench not in built:
                runs = [dict(crossing=crossing, bench=bench, command="", cpu_min="", outcome="not run", rows={},
                             figures={}, note=f"no bench {bench} in {CONFIG}")]
            else:
                runs = [run_one(limits, crossing, corner, settings, bench, root)]
            ring = [r for r in merge(previous, fresh) if r["crossing"] == crossing and r["bench"] == "ring"]
            if bench == "model" and ring and ring[0]["outcome"] == "refused" and runs[0]["rows"]:
                runs.append(stand_in(limits, crossing, corner, settings, root / crossing / "model"))
            for r in runs:
                r["commit"] = commit
                print(f"{crossing} {r['bench']}: {r['outcome']}; {r['note'] or figures_text(r)}"
                      + (f"; {r['cpu_min']} CPU min" if r["cpu_min"] else ""), flush=True)
            fresh += runs

    results = merge(previous, fresh)
    (root / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    write_csv(root / "results.csv", results)
    (root / "table.rst").write_text(table(results))
    open_runs = [r for r in results if r["outcome"] != "met"]
    print(f"{len(results) - len(open_runs)} of {len(results)} runs met every row; table in {root / 'table.rst'}")
    return 1 if open_runs else 0


if __name__ == "__main__":
    sys.exit(main())
