import argparse
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "quad_standin.spice"
sys.path.insert(0, str(ROOT / "bench"))

import quad  # noqa: E402


def run(cells, folder, seeds=3):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "quad.py"), "--corner", "tt", "--cells", str(cells),
                           "--dir", str(folder), "--seeds", str(seeds)], cwd=ROOT, capture_output=True, text=True)
    found = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, found, done.stdout + done.stderr


def variant(tmp_path, name, old, new):
    text = STANDIN.read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("quad")
    # the skewed path's RC is 8 ps slower than the other's
    skewed = variant(base, "skewed", ".param skew_r=0", ".param skew_r=800")
    dead = variant(base, "dead", "Bph vss ph I=v(fctl,vss)", "Bph vss ph I=0*v(fctl,vss)")
    return {"even": run(STANDIN, base / "even"), "skewed": run(skewed, base / "skewed"),
            "dead": run(dead, base / "dead", seeds=1)}


def test_even_stand_in_reads_quadrature(runs):
    code, found, log = runs["even"]
    assert code == 0, log
    assert found["error_deg"] < 0.5, log
    assert 49.8 < found["duty_min_pct"] <= found["duty_max_pct"] < 50.2, log
    assert found["ring_ghz"] == pytest.approx(6.4, rel=0.003), log
    assert found["band"] == 19, log
    assert found["seeds"] == 3, log
    assert found["cpu_min"] > 0, log
    assert log.count("devices drawn") == 3, log


def test_late_clkq_reads_positive(runs):
    code, found, log = runs["skewed"]
    assert code == 0, log
    # an RC 8 ps slower delays a step by 5.5 ps (3.2 deg at 1.6 GHz), an edge of finite rise a little more
    assert 3.0 < found["error_deg"] < 4.0, log
    assert found["nominal_error_deg"] == pytest.approx(found["error_deg"], abs=0.2), log
    assert re.search(r"worst quadrature: seed \d+, (rising|falling) edges, cycle \d, clkq [\d.]+ deg late", log), log


def test_stopped_ring_gives_no_figures(runs):
    code, found, log = runs["dead"]
    assert code != 0, log
    assert found == {}, log
    assert "rising edges" in log, log


def test_failed_seed_run_fails_the_batch(tmp_path):
    args = argparse.Namespace(corner="tt", wire=1, dir=str(tmp_path), cells=str(STANDIN), seeds=1)
    bench = quad.Bench(args)
    good = "* good\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1p 10p\nwrite good.raw\n.endc\n.end\n"
    bad = "* bad\nV1 a 0 1\nx1 a nosuchcell\n.control\ntran 1p 10p\nwrite bad.raw\n.endc\n.end\n"
    with pytest.raises(quad.BenchError, match="bad"):
        bench.run_all([("bad", bad, 10e-12), ("good", good, 10e-12), ("late", good, 10e-12)])
    assert (tmp_path / "good.raw").is_file()
    assert not (tmp_path / "late.sp").exists()


def test_run_short_of_its_end_fails(tmp_path):
    args = argparse.Namespace(corner="tt", wire=1, dir=str(tmp_path), cells=str(STANDIN), seeds=1)
    bench = quad.Bench(args)
    short = "* short\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1p 10p\nwrite short.raw\n.endc\n.end\n"
    with pytest.raises(quad.BenchError, match="stopped at"):
        bench.run("short", short, 20e-12)


def test_source_driven_nodes_take_no_initial_condition():
    cells = (".subckt a vdd vss x y\nBy y vss V=v(x)\nxb vdd vss y z b\n.ends\n"
             ".subckt b vdd vss p q\nEq q vss p vss 1\nR1 p n 1k\nVn n m 0\n.ends\n")
    found = quad.source_nodes(cells, ["Vdd vdd 0 1", "xa vdd 0 in out a"])
    assert found == {"vdd", "out", "xa.z", "xa.xb.n"}
