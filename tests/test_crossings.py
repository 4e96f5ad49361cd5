import subprocess
import tomllib

import pytest

from scripts import crossings as cx

with open(cx.LIMITS, "rb") as handle:
    LIMITS = tomllib.load(handle)

VALUES = "row,where,value,unit,netlist\n"
SMALL = (("rscale", "0.8"), ("cscale", "0.8"))


def fake_signoff(monkeypatch, stdout, returncode=0, values=None):
    def run(cmd, **kwargs):
        out = cmd[cmd.index("--out") + 1]
        if values is not None:
            spec = cx.Path(out) / "spec"
            spec.mkdir(parents=True, exist_ok=True)
            (spec / "values.csv").write_text(VALUES + values)
        return subprocess.CompletedProcess(cmd, returncode, stdout=stdout)
    monkeypatch.setattr(cx.subprocess, "run", run)


def test_command_sets_wire_and_crossing():
    cmd = cx.command("ff", (("temp", "105"), ("vdd", "0.665")), "ring", "out")
    assert cmd[:6] == ["signoff", "sim", "signoff/indaq.toml", "ring", "--corner", "ff"]
    assert " ".join(cmd[6:12]) == "--at wire=1 --at temp=105 --at vdd=0.665"
    assert cmd[-4:] == ["-j", "1", "--out", "out"]


def test_rows_follow_the_corners_of_each_row():
    assert cx.rows_of(LIMITS, "ring", "ss") == ["ring_low", "ring_high", "band_overlap"]
    loop_ss = cx.rows_of(LIMITS, "loop", "ss")
    assert "lock" in loop_ss and "lock_tt" not in loop_ss and "power" not in loop_ss
    assert "power" in cx.rows_of(LIMITS, "loop", "tt")


def test_verdict_lines():
    text = ("ring ss temp=0.0 wire=1: fmin_ghz=2.1\n"
            "row ring_low, met on the schematic: 2.1 GHz (at most 4.8) at ss temp=0.0 wire=1\n"
            "row ring_high, missed on the schematic: 6.2 GHz (at least 6.4) at ss temp=0.0 wire=1\n")
    assert cx.verdicts(text) == {"ring_low": ("met on the schematic", "2.1 GHz (at most 4.8) at ss temp=0.0 wire=1"),
                                 "ring_high": ("missed on the schematic", "6.2 GHz (at least 6.4) at ss temp=0.0 wire=1")}
    with pytest.raises(ValueError):
        cx.verdicts(text + "row ring_low, met on the schematic: 2.2 GHz\n")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_values_take_the_crossing_at_wire_1(tmp_path, order):
    figures = {1: 7.5, 2: 7.3}
    lines = [f"ring_high,ss temp=0.0 wire={w},{figures[w]},GHz,schematic\n" for w in order]
    lines.append("ring_high,ss temp=105.0 wire=1,9.9,GHz,schematic\n")
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "".join(lines))
    assert cx.values(path, "ss", (("temp", "0"),)) == {"ring_high": 7.5}
    path.write_text(VALUES + "ring_high,ss wire=1 temp=0,7.5,GHz,schematic\n")
    assert cx.values(path, "ss", (("temp", "0"),)) == {"ring_high": 7.5}
    assert cx.values(path, "ff", (("temp", "0"),)) == {}


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a;b\n1;2\n")
    with pytest.raises(ValueError):
        cx.values(path, "ss", ())
    path.write_text(VALUES + "ring_high,ss wire=1,fast,GHz,schematic\n")
    with pytest.raises(ValueError):
        cx.values(path, "ss", ())
    with pytest.raises(OSError):
        cx.values(tmp_path / "none.csv", "ss", ())


def test_met_and_missed_runs(tmp_path, monkeypatch):
    where = "ss wire=1 temp=0.0"
    rows = f"ring_low,{where},2.1,GHz,s\nring_high,{where},6.2,GHz,s\nband_overlap,{where},15,%,s\n"
    met = "".join(f"row {n}, met on the schematic: x\n" for n in ("ring_low", "ring_high", "band_overlap"))
    fake_signoff(monkeypatch, met, values=rows)
    r = cx.run_one(LIMITS, "slow_cold", "ss", (("temp", "0"),), "ring", tmp_path)
    assert r["outcome"] == "met" and r["rows"]["ring_high"] == ("met on the schematic", 6.2)
    assert (tmp_path / "slow_cold" / "ring.log").read_text() == met

    missed = met.replace("row ring_high, met", "row ring_high, missed")
    fake_signoff(monkeypatch, missed, returncode=1, values=rows)
    r = cx.run_one(LIMITS, "slow_cold", "ss", (("temp", "0"),), "ring", tmp_path)
    assert r["outcome"] == "missed" and r["rows"]["ring_low"][0].startswith("met")


def test_a_row_without_verdict_is_not_met(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, "row ring_low, met on the schematic: x\nrow ring_high, met on the schematic: x\n",
                 values="")
    r = cx.run_one(LIMITS, "slow_cold", "ss", (("temp", "0"),), "ring", tmp_path)
    assert r["outcome"] == "met where measured" and r["rows"]["band_overlap"] == ("no verdict", None)


def test_refusal_crash_and_silence_fail(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, "SIGNOFF ERROR: the deck of bench ring never uses {cscale}, which this row sets\n", 2)
    r = cx.run_one(LIMITS, "slow_small_passives", "ss", (("rscale", "0.8"), ("cscale", "0.8")), "ring", tmp_path)
    assert r["outcome"] == "refused" and "never uses {cscale}" in r["note"]

    fake_signoff(monkeypatch, "Traceback (most recent call last):\n", 1)
    assert cx.run_one(LIMITS, "slow_cold", "ss", (("temp", "0"),), "ring", tmp_path)["outcome"] == "failed to run"

    fake_signoff(monkeypatch, "", 0)
    assert cx.run_one(LIMITS, "slow_cold", "ss", (("temp", "0"),), "ring", tmp_path)["outcome"] == "failed to run"


def test_table_names_commit_and_misses():
    results = [dict(crossing="slow_cold", bench="ring", command="c", cpu_min="3.80", outcome="missed", note="",
                    rows={"ring_low": ("met on the schematic", 2.129), "ring_high": ("missed on the schematic", 6.2)},
                    figures={"band_400": 10}, commit="abc1234"),
               dict(crossing="slow_cold", bench="quad", command="", cpu_min="", outcome="not run", rows={}, figures={},
                    note="no bench quad in signoff/indaq.toml", commit="abc1234")]
    text = cx.table(results)
    assert "     - ring_low 2.129, ring_high 6.2 (missed on the schematic)\n" in text
    assert cx.figures_text(results[0]).endswith("band_400 10")
    assert "     - 3.80 CPU min, commit abc1234" in text
    assert "     - no bench quad in signoff/indaq.toml" in text and "     - not run" in text


def test_merge_keeps_earlier_runs_in_table_order():
    def run(crossing, bench, commit):
        return dict(crossing=crossing, bench=bench, commit=commit)
    previous = [run("slow_cold", "ring", "a"), run("slow_cold", "quad", "a"), run("fast_hot_low", "ring", "a")]
    fresh = [run("fast_hot_low", "quad", "b"), run("slow_cold", "quad", "b"), run("slow_cold", "ring table", "b")]
    merged = cx.merge(previous, fresh)
    assert [(r["crossing"], r["bench"], r["commit"]) for r in merged] == [
        ("slow_cold", "ring", "a"), ("slow_cold", "ring table", "b"), ("slow_cold", "quad", "b"),
        ("fast_hot_low", "ring", "a"), ("fast_hot_low", "quad", "b")]


def test_outcome_of_binding_and_stretch_rows():
    stretch = {"lock_time"}
    met, miss, none = ("met on the schematic", 1), ("missed on the schematic", 1), ("not measured", None)
    assert cx.outcome({"cold_start": met, "lock_time": met}, stretch) == "met"
    assert cx.outcome({"cold_start": met, "lock_time": miss}, stretch) == "met (stretch lock_time not met)"
    assert cx.outcome({"cold_start": miss, "lock_time": met}, stretch) == "missed"
    assert cx.outcome({"cold_start": none, "bandwidth_low": none, "lock_time": none}, stretch) == "not measured"
    assert cx.outcome({"cold_start": none, "bandwidth_low": miss}, stretch) == "missed"
    assert cx.outcome({"cold_start": met, "jitter": none}, stretch) == "met where measured"
    assert cx.outcome({"cold_start": met, "jitter": ("no verdict", None)}, stretch) == "met where measured"


def ring_params(tmp_path, table, folder="ss_cscale_0.8_rscale_0.8_wire_1.0"):
    """The typical parameter file with its ring table replaced, where the stand-in looks for it."""
    out = []
    for line in cx.Path("model/indaq_params_tt.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == "ring_band":
            line = f"ring_band {words[1]} " + " ".join(f"{f:.6e}" for f in table[int(words[1])])
        out.append(line)
    path = tmp_path / "spec" / "model" / folder / "indaq_params.txt"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(out) + "\n")
    return path


def bands(points, low_ghz=3.0, step=1.04, span=1.2, dip=None):
    """32 bands, each `span` from its lowest to its highest grid point, each `step` above the one before."""
    table = []
    for band in range(32):
        f0 = low_ghz * 1e9 * step ** band
        table.append([f0 * (1 + (span - 1) * i / (points - 1)) for i in range(points)])
    if dip is not None:
        band, top = dip
        table[band][-1] = table[band + 1][0] * top
    return table


@pytest.mark.parametrize("dip_band", [3, 27])
def test_ring_table_figures(tmp_path, dip_band):
    points = cx.read_params("model/indaq_params_tt.txt").ring_vctrl.size
    path = ring_params(tmp_path, bands(points, dip=(dip_band, 1.02)))
    f = cx.ring_table_figures(path)
    assert f["ring_low"] == pytest.approx(3.0)
    assert f["ring_high"] == pytest.approx(3.0 * 1.04 ** 31 * 1.2, rel=1e-6)
    assert f["band_overlap"] == pytest.approx(2.0, abs=1e-4)


def test_stand_in_against_the_rows(tmp_path):
    points = cx.read_params("model/indaq_params_tt.txt").ring_vctrl.size
    ring_params(tmp_path, bands(points, low_ghz=5.0))
    ring_params(tmp_path, bands(points, low_ghz=2.0), "ss_cscale_0.8_rscale_0.8_temp_0_wire_1.0")
    r = cx.stand_in(LIMITS, "slow_small_passives", "ss", SMALL, tmp_path)
    assert r["rows"]["ring_low"] == ("missed, stand-in", pytest.approx(5.0))
    assert r["rows"]["band_overlap"][0] == "met, stand-in" and r["outcome"] == "missed"


def test_stand_in_without_a_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cx.stand_in(LIMITS, "slow_small_passives", "ss", SMALL, tmp_path)
    path = tmp_path / "spec" / "model" / "ss_cscale_0.8_rscale_0.8_wire_1.0" / "indaq_params.txt"
    path.parent.mkdir(parents=True)
    path.write_text("# generated by bench/loop.py --mode model at corner ss, wire 1; do not edit\nvdd fast\n")
    with pytest.raises(ValueError):
        cx.stand_in(LIMITS, "slow_small_passives", "ss", SMALL, tmp_path)


def test_results_round_trip_and_garbled_file(tmp_path):
    run = dict(crossing="slow_cold", bench="ring", command="c", cpu_min="3.3", outcome="met", note="",
               rows={"ring_low": ("met on the schematic", 2.129)}, figures={}, commit="abc1234")
    path = tmp_path / "results.json"
    path.write_text(cx.json.dumps([run]))
    assert cx.load(path) == [run]
    assert cx.load(tmp_path / "none.json") == []
    path.write_text("[{\"crossing\": ")
    with pytest.raises(ValueError):
        cx.load(path)


def test_folder_place():
    assert cx.folder_place("ss_cscale_0.8_rscale_0.8_temp_0_wire_1.0") == (
        "ss", {"cscale": 0.8, "rscale": 0.8, "temp": 0.0, "wire": 1.0})
    with pytest.raises(ValueError):
        cx.folder_place("ss_temp")
