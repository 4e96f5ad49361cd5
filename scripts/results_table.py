"""Write the datasheet's results table from a whole signoff run's folder.

Judged rows come from the tool's spec/values.csv; the loop's extra figures and each bench's CPU
minutes from the figures that the command benches printed in their run folders.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import crossings  # noqa: E402

CORNERS = ("tt", "ss", "ff")
WIRES = (1, 2)

# row, label; rows the limits file holds take their limit from it
ROWS = (
    ("ring_low", "Lowest band at vctrl = 0.20 V (GHz)"),
    ("ring_high", "Highest band at vctrl = vdd − 0.20 V (GHz)"),
    ("band_overlap", "Smallest overlap of adjacent bands (%)"),
    ("quad_error", "clk-to-clkq error at 1.6 GHz, 30 seeds (°)"),
    ("duty_low", "Lowest duty cycle of clk and clkq, 30 seeds (%)"),
    ("duty_high", "Highest duty cycle of clk and clkq, 30 seeds (%)"),
    ("monitor", "Monitor reading against measured skew (°)"),
    ("bandwidth_low", "Lowest closed-loop bandwidth (MHz)"),
    ("bandwidth_high", "Highest closed-loop bandwidth (MHz)"),
    ("phase_margin", "Lowest phase margin (°)"),
    ("jitter", "Integrated jitter, 100 kHz to 150 MHz, estimate (ps)"),
    ("cold_start", "Cold start locks at 300 and 400 MHz (1 = yes)"),
    ("lock_time", "Lock from cold start (µs), stretch"),
    ("lock", "Closed loop locks on transistors (1 = yes)"),
    ("spur", "Reference spur at the ring output (dBc)"),
    ("power", "Supply power, locked at 6.4 GHz (mW)"),
    ("model_agreement", "Model against the settling run (%)"),
)

# figures without a row: label, bench, printed name
EXTRAS = (
    ("Settling within 1 ps of the static offset after a 100 ps step (ns)", "loop", "settle_ns"),
    ("Static phase offset, fb − ref (ps)", "loop", "phase_offset_ps"),
)

CPU_FIGURES = (("quad", "cpu_min"), ("monitor", "cpu_min"), ("model", "cpu_min"), ("loop", "bench_cpu_min"))


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}".replace("-", "−")
    if "max" in spec:
        return f"at most {spec['max']:g}".replace("-", "−")
    raise ValueError(f"row {spec['name']} has no limit")


def number(value):
    return f"{value:.4g}".replace("-", "−")


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        rows = csv.DictReader(handle)
        if rows.fieldnames is None or not {"row", "where", "value"} <= set(rows.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for row in rows:
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def printed(spec_dir, bench):
    runs = {}
    folder = spec_dir / bench
    if not folder.is_dir():
        return runs
    for corner in CORNERS:
        for wire in WIRES:
            log = folder / f"{corner}_wire_{wire}" / "command.log"
            if log.is_file():
                runs[(corner, wire)] = crossings.printed(log)
    return runs


def cell(pair, ran=(True, True)):
    if not any(ran):
        return "not run"
    return " / ".join(number(v) if v is not None else "–" if r else "not run" for v, r in zip(pair, ran))


def table(limits, values, spec_dir, run):
    specs = {spec["name"]: spec for spec in limits["spec"]}
    lines = [f"Every figure below comes from {run}, on the schematic netlists. Each cell gives wire = 1 / wire = 2;",
             "a dash is a run whose figure the sign-off tool did not judge, or that printed none. Limits are the specification's.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 12 14 14 14", "",
             "   * - Row (wire = 1 / wire = 2)", "     - Limit", "     - tt", "     - ss", "     - ff"]
    for name, label in ROWS:
        if name not in specs:
            raise ValueError(f"row {name} is not in the limits")
        spec = specs[name]
        corners = spec.get("corners", CORNERS)
        lines += [f"   * - {label}", f"     - {limit_text(spec)}"]
        for corner in CORNERS:
            if corner not in corners:
                lines.append("     - ")
                continue
            bench = spec["figure"].split(".")[0]
            ran = [(spec_dir / bench / f"{corner}_wire_{w}").is_dir() for w in WIRES]
            lines.append(f"     - {cell([values.get((name, f'{corner} wire={w}')) for w in WIRES], ran)}")
    for label, bench, key in EXTRAS:
        runs = printed(spec_dir, bench)
        lines += [f"   * - {label}", "     - "]
        for corner in CORNERS:
            lines.append(f"     - {cell([runs.get((corner, w), {}).get(key) for w in WIRES], [(corner, w) in runs for w in WIRES])}")
    lines += ["", "CPU minutes of one command bench run, as the bench printed them (wire = 1 / wire = 2):", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 34 22 22 22", "",
              "   * - Bench", "     - tt", "     - ss", "     - ff"]
    for bench, key in CPU_FIGURES:
        runs = printed(spec_dir, bench)
        lines.append(f"   * - {bench}")
        for corner in CORNERS:
            lines.append(f"     - {cell([runs.get((corner, w), {}).get(key) for w in WIRES], [(corner, w) in runs for w in WIRES])}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("report", help="a whole signoff run's folder, build/signoff/indaq")
    parser.add_argument("--limits", default="signoff/indaq.limits.toml")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default="doc/results.rst")
    args = parser.parse_args(argv)
    spec_dir = Path(args.report) / "spec"
    values_path = spec_dir / "values.csv"
    if not values_path.is_file():
        sys.exit(f"{values_path}: missing")
    with open(args.limits, "rb") as handle:
        limits = tomllib.load(handle)
    text = table(limits, read_values(values_path), spec_dir, args.run)
    head = ".. generated by scripts/results_table.py from a whole signoff run's folder; do not edit\n\n"
    Path(args.out).write_text(head + text)


if __name__ == "__main__":
    main()
