import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import monitor  # noqa: E402
from indaq.monitor import reading_deg  # noqa: E402

CASES = ROOT / "tests" / "cases"


def standin_bench(tmp_path):
    args = argparse.Namespace(corner="tt", wire=1.0, dir=str(tmp_path), cells=str(CASES / "monitor_standin.spice"),
                              jobs=1)
    bench = monitor.Bench(args)
    # the stand-in has no filter nodes, and its kit buffer copies its input
    bench.filter_nodes = ()
    bench.kit.write_text((CASES / "monitor_standin_kit.spice").read_text())
    return bench


def test_sequence_reads_the_standin_codes(tmp_path):
    bench = standin_bench(tmp_path)
    case = monitor.Case("standin", 5.0)
    bench.run([case])
    # the stand-in's means sit mid-way between taps of codes 45, 20, 33 and 30
    assert case.codes == {"000": 45, "011": 20, "110": 33, "111": 30}
    assert reading_deg(case.codes) == pytest.approx(31 * 360 / 1024)
    assert case.result["skew"] == pytest.approx(5.0, abs=0.01)
    assert case.result["duty_q"] == pytest.approx(50.0, abs=0.05)


def test_two_readings_stop_after_the_quadrature_pair(tmp_path):
    bench = standin_bench(tmp_path)
    case = monitor.Case("pair", -10.0, readings=2, shares="standin")
    bench.run([case])
    assert case.codes == {"000": 45, "011": 20}
    assert case.result["skew"] == pytest.approx(-10.0, abs=0.01)


def test_shared_duty_codes_need_equal_duty():
    def done(duty_q, codes, readings):
        case = monitor.Case("c", 0.0, readings=readings)
        case.codes = codes
        case.result = dict(duty_i=50.0, duty_q=duty_q)
        return case
    source = done(50.0, {"000": 40, "011": 24, "110": 33, "111": 31}, 4)
    near = done(50.02, {"000": 45, "011": 20}, 2)
    assert monitor.share(near, source)
    assert near.codes == {"000": 45, "011": 20, "110": 33, "111": 31}
    far = done(50.2, {"000": 45, "011": 20}, 2)
    assert not monitor.share(far, source)


def test_rtl_timing_is_read_from_mon_seq(tmp_path):
    timing = monitor.rtl_timing()
    assert timing["step_cycles"] >= timing["strobe_at"] + 3
    assert monitor.reading_ends(timing, 2)[-1] == 2 * (timing["settle_gate"] + 6 * timing["step_cycles"])
    garbled = tmp_path / "mon_seq.sv"
    garbled.write_text(monitor.MON_SEQ.read_text().replace("STEP_CYCLES =", "STEP_COUNT ="))
    with pytest.raises(monitor.BenchError, match="STEP_CYCLES"):
        monitor.rtl_timing(garbled)
