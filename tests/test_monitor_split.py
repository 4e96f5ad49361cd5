import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import monitor  # noqa: E402
from indaq.monitor import (  # noqa: E402
    check_schedule,
    check_split,
    fourier,
    output_resistance,
    pooled_output_resistance,
    period_means,
    ripple_charge,
    sel_changes,
    split_cell,
    thevenin_period,
)

CELL = """* made-up monitor: an inverter pair at the clocks, a gate onto y, a filter and a comparator
.subckt mon vdd vss clk clkq sel code st out
Ni1 a clk vss vss nmos_lvt nfin=2
Ni2 a clkq vdd vdd pmos_lvt nfin=2
Ns sb sel vss vss nmos_lvt nfin=1
Ng1 y a vss vss nmos_lvt nfin=2
Ng2 y a p vdd pmos_lvt nfin=2
Ng3 p sb vdd vdd pmos_lvt nfin=2
R1 y f {20k*rscale} m=1
C1 f vss 70f
Nc1 x f t vss nmos_lvt nfin=4
Nc2 t st vss vss nmos_lvt nfin=4
Nc3 out x vdd vdd pmos_lvt nfin=2
Rl code f 400k
Cwire0 clk vss {0.15f*wire}
Cwire1 a vss {0.15f*wire}
Cwire2 y vss {0.15f*wire}
Cwire3 f vss {0.15f*wire}
Cwire4 sel vss {0.15f*wire}
.ends mon
"""


def split(text=CELL, cut="y"):
    return split_cell(text, "mon", ("clk", "clkq"), cut)


def test_split_removes_the_fast_part_and_keeps_the_slow():
    slow, removed, fast = split()
    assert sorted(removed) == ["Cwire0", "Cwire1", "Ng1", "Ng2", "Ng3", "Ni1", "Ni2", "Ns"]
    assert fast == {"clk", "clkq", "a", "p", "sb"}
    kept = [line.split()[0] for line in slow.splitlines()[1:-1]]
    assert kept == ["R1", "C1", "Nc1", "Nc2", "Nc3", "Rl", "Cwire2", "Cwire3", "Cwire4"]
    assert slow.splitlines()[0] == ".subckt mon_slow vdd vss sel code st out y"
    assert slow.splitlines()[-1] == ".ends mon_slow"


def test_split_follows_the_nets_not_the_sizes():
    resized = CELL.replace("Ng1 y a vss vss nmos_lvt nfin=2", "Ng1 y a vss vss nmos_lvt nfin=6")
    assert split(resized)[1] == split()[1]


def test_split_fails_without_the_cut():
    with pytest.raises(ValueError, match="cut net yy is missing"):
        split(cut="yy")


def test_split_fails_when_a_slow_device_reads_a_fast_net():
    # the comparator's tail clocked from the gate's input: the fast part reaches the port out
    with pytest.raises(ValueError, match="touches port out"):
        split(CELL.replace("Nc2 t st vss", "Nc2 t a vss"))


@pytest.mark.parametrize("edit", [
    lambda c: c.replace("Nc1 x f t", "Nc1 x y t"),
    lambda c: c.replace("Ng2 y a p vdd", "Ng2 y sb p vdd"),
    lambda c: c.replace("R1 y f", "R1 f2 f"),
])
def test_split_fails_when_the_cut_carries_more_than_its_resistor(edit):
    with pytest.raises(ValueError, match="carries"):
        split(edit(CELL))


def test_check_fails_when_a_kept_device_touches_a_fast_net():
    slow, _, fast = split()
    bad = slow.replace("Rl code f 400k", "Rl code f 400k\nRx a f 1k")
    with pytest.raises(ValueError, match="Rx touches the fast net a"):
        check_split(bad, "mon_slow", fast, "y")
    check_split(slow, "mon_slow", fast, "y")


def test_check_reads_continued_lines():
    slow, _, fast = split()
    bad = slow.replace("Rl code f 400k", "Rl code\n+ a 400k")
    with pytest.raises(ValueError, match="Rl touches the fast net a"):
        check_split(bad, "mon_slow", fast, "y")


T = 625e-12


def square(delay, high=0.7, duty=0.5, edge=1e-15):
    """One period of a square wave, high from delay for duty of the period, as a PWL from 0 to T."""
    up, down = delay, delay + duty * T
    times = np.array([0, up, up + edge, down, down + edge, T])
    volts = np.array([0, 0, high, high, 0, 0])
    return times, volts


@pytest.mark.parametrize("delay", [T / 8, 3 * T / 8])
def test_square_wave_gives_its_mean_and_phase(delay):
    mean, terms = fourier(*square(delay), T, 3)
    assert mean == pytest.approx(0.35, abs=1e-6)
    a1, b1 = terms[0]
    w = 2 * np.pi / T
    # fundamental of 0.7 V high from delay for half a period: (1.4/pi) sin(w (t - delay))
    assert a1 == pytest.approx(-1.4 / np.pi * np.sin(w * delay), abs=1e-5)
    assert b1 == pytest.approx(1.4 / np.pi * np.cos(w * delay), abs=1e-5)
    assert terms[1] == pytest.approx((0, 0), abs=1e-6)


def test_duty_moves_the_mean():
    assert fourier(*square(T / 8, duty=0.51), T, 1)[0] == pytest.approx(0.7 * 0.51, abs=1e-6)


def test_fourier_needs_one_whole_period():
    times, volts = square(T / 8)
    with pytest.raises(ValueError):
        fourier(times[:-1], volts[:-1], T, 3)


def gate_run(r_gate=8e3, r_load=20e3, level=0.3, periods=4):
    """A square source behind r_gate into r_load at a fixed level, sampled every ps."""
    t = np.arange(0, periods * T + 0.5e-12, 1e-12)
    source = np.where(np.mod(t - T / 8, T) < T / 2, 0.7, 0.0)
    i = (source - level) / (r_gate + r_load)
    return t, source - r_gate * i, i


def test_thevenin_period_gives_back_the_source():
    t, vy, i = gate_run()
    times, volts = thevenin_period(t, vy, i, 8e3, 2 * T, T, 2e-3)
    assert fourier(times, volts, T, 1)[0] == pytest.approx(0.35, abs=2e-3)
    assert volts.max() == pytest.approx(0.7) and volts.min() == pytest.approx(0.0, abs=1e-12)


def test_a_period_that_does_not_close_fails():
    t, vy, i = gate_run()
    drift = vy + 0.01 * t / T
    with pytest.raises(ValueError, match="does not close"):
        thevenin_period(t, drift, i, 8e3, 2 * T, T, 2e-3)


def test_output_resistance_of_a_drifting_load():
    levels = [0.32, 0.31, 0.305, 0.302]
    mv, mi = [], []
    for level in levels:
        t, vy, i = gate_run(level=level, periods=1)
        mv.append(period_means(t, vy, 0, T, 1)[0])
        mi.append(period_means(t, i, 0, T, 1)[0])
    r, v, residual = output_resistance(mv, mi)
    assert r == pytest.approx(8e3, rel=1e-3)
    # the sampled square's own mean, one sample of 0.7 V off 0.35
    assert v == pytest.approx(0.35, abs=2e-3)
    assert residual < 1e-6
    with pytest.raises(ValueError):
        output_resistance(mv[:2], mi[:2])


def test_pooled_resistance_resolves_a_flat_selection():
    # 650 ohm shared; the second selection's load current barely moves, the first's does
    r_true, levels = 650.0, (0.33, 0.41)
    groups = []
    for level, currents in zip(levels, ([2e-6, 1e-6, 0.4e-6], [1.0e-8, 1.1e-8, 0.9e-8])):
        mi = np.array(currents)
        groups.append((level - r_true * mi, mi))
    r, v, residual = pooled_output_resistance(groups)
    assert r == pytest.approx(r_true, rel=1e-6)
    assert v == pytest.approx(list(levels), abs=1e-9)
    assert residual < 1e-9
    # the order of the selections does not matter
    r2, v2, _ = pooled_output_resistance(groups[::-1])
    assert r2 == pytest.approx(r_true, rel=1e-6) and v2 == pytest.approx(list(levels[::-1]), abs=1e-9)


def test_pooled_resistance_shows_two_drivers():
    mi = np.array([2e-6, 1e-6, 0.4e-6])
    _, _, residual = pooled_output_resistance([(0.33 - 650 * mi, mi), (0.41 - 8000 * mi, mi)])
    assert residual > 1e-3


def test_pooled_resistance_needs_three_periods_everywhere():
    mi = np.array([2e-6, 1e-6, 0.4e-6])
    with pytest.raises(ValueError):
        pooled_output_resistance([(0.33 - 650 * mi, mi), (np.array([0.4, 0.4]), np.array([1e-6, 0.5e-6]))])
    with pytest.raises(ValueError):
        pooled_output_resistance([])


def sel_bits(changes, t_stop=40e-9, edge=20e-12):
    """Bit waveforms of sel, 000 at first, changing to each (time, sel) with edges of edge."""
    t = np.arange(0, t_stop, 1e-12)
    bits = []
    for b in range(3):
        v = np.zeros_like(t)
        now = 0
        for at, sel in changes:
            new = int(sel[b])
            if new != now:
                ramp = np.clip((t - (at - edge / 2)) / edge, 0, 1)
                v = v + (new - now) * 0.7 * ramp
                now = new
        bits.append(v)
    return t, bits


SCHEDULE = [(10e-9, "011"), (20e-9, "110"), (30e-9, "111")]


def test_schedule_of_the_rtl_passes():
    t, bits = sel_bits(SCHEDULE)
    got = sel_changes(t, bits, 0.35, 30e-12)
    assert [s for _, s in got] == ["011", "110", "111"]
    assert [x for x, _ in got] == pytest.approx([x for x, _ in SCHEDULE], abs=2e-12)
    check_schedule(SCHEDULE, got, 50e-12)


@pytest.mark.parametrize("wrong", [
    [(10e-9, "011"), (20.1e-9, "110"), (30e-9, "111")],
    [(10e-9, "011"), (20e-9, "111"), (30e-9, "110")],
    [(10e-9, "011"), (20e-9, "110")],
    [(10e-9, "011"), (15e-9, "010"), (20e-9, "110"), (30e-9, "111")],
])
def test_a_sel_change_off_the_rtl_timing_fails(wrong):
    t, bits = sel_bits(wrong)
    with pytest.raises(ValueError, match="sel change"):
        check_schedule(SCHEDULE, sel_changes(t, bits, 0.35, 30e-12), 50e-12)


def test_output_edges_hold_the_reading_ends():
    timing = monitor.rtl_timing()
    rises, other = monitor.output_edges(timing, 4)
    ends = monitor.reading_ends(timing, 4)
    assert set(ends) <= set(other)
    # per reading: a strobe rise for each bit; the code at each step's start, each strobe fall and the end
    assert len(rises) == 4 * 6
    assert len(other) == 1 + 4 * 13
    assert not set(rises) & set(other)
    assert rises[0] == ends[0] - 6 * timing["step_cycles"] + timing["strobe_at"]


def test_ripple_charge_is_the_integral_of_the_ripple():
    times, volts = square(T / 8)
    mean, terms = fourier(times, volts, T, 5)
    charge = ripple_charge(terms, T, 0.1e-9)
    t = 0.1e-9 + np.linspace(0, 3 * T, 3001)
    w = 2 * np.pi / T
    x = t - 0.1e-9
    ripple = sum(a * np.cos(k * w * x) + b * np.sin(k * w * x) for k, (a, b) in enumerate(terms, 1))
    # the charge's slope is the ripple and it closes over a period, so it carries no mean
    assert np.gradient(charge(t), t) == pytest.approx(ripple, abs=2e-3)
    assert charge(t[0] + T) == pytest.approx(charge(t[0]), abs=1e-18)
    assert np.max(np.abs(charge(t))) < 0.7 * T
