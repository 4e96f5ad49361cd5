import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.loop import GUARD_FINE, Bench, BenchError  # noqa: E402

KIT_PFD = {
    "pfd": (["vdd", "vss", "ref", "fb"], [["xffu", "vss", "vdd", "refc", "DFFASRHQNx1_ASAP7_75t_R"],
                                          ["xinv", "vss", "vdd", "ref", "refb", "INVx1_ASAP7_75t_R"]]),
    "DFFASRHQNx1_ASAP7_75t_R": (["VSS", "VDD", "CLK"], [["N0", "a", "b", "c", "d", "nmos_rvt"]]),
}
STAND_IN_PFD = {
    "pfd": (["vdd", "vss", "ref", "fb"], [["xu", "vdd", "vss", "ref", "up", "bdffr"]]),
    "bdffr": (["vdd", "vss", "clk", "q"], [["Bm", "vss", "m", "I=1u"]]),
}


def guard_step(blocks, fb_rise):
    return Bench.guard_step(SimpleNamespace(blocks=blocks), fb_rise)


def test_guard_step_follows_a_fast_kit_corner():
    assert guard_step(KIT_PFD, 6.2e-12) == pytest.approx(4.09e-12, rel=1e-3)
    assert guard_step(KIT_PFD, 3.1e-12) == pytest.approx(2.05e-12, rel=1e-2)


def test_guard_step_holds_at_slow_corners():
    assert guard_step(KIT_PFD, 7.7e-12) == GUARD_FINE
    assert guard_step(KIT_PFD, 12e-12) == GUARD_FINE


def test_guard_step_ignores_a_pfd_without_kit_cells():
    assert guard_step(STAND_IN_PFD, 3e-12) == GUARD_FINE


def test_guard_step_without_a_pfd_fails():
    with pytest.raises(BenchError, match="no pfd"):
        guard_step({"bdffr": STAND_IN_PFD["bdffr"]}, 6e-12)
