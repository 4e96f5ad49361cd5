import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from indaq import measure as m

FREF = 400e6
TREF = 1 / FREF


def clock(t, period, duty, delay=0.0, edge=20e-12, lo=0.0, hi=0.7):
    """Trapezoid clock whose mid-level rises at delay + k * period."""
    n = int(np.ceil((t[-1] - delay) / period)) + 2
    return clock_at(t, delay + np.arange(-1, n) * period, duty * period, edge, lo, hi)


def clock_at(t, rise, high, edge=20e-12, lo=0.0, hi=0.7):
    """Trapezoid clock with mid-level rises at `rise`, each high for `high`."""
    fall = rise + high
    x = np.stack([rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2], axis=1).ravel()
    y = np.tile([lo, hi, hi, lo], rise.size)
    return np.interp(t, x, y)


def grid(cycles, step=1e-12, period=TREF):
    return np.arange(0.0, cycles * period + step / 2, step)


def test_crossings_rise_and_fall():
    t = grid(8)
    v = clock(t, TREF, 0.3, delay=100e-12)
    rise = m.crossings(t, v, 0.35, "rise")
    fall = m.crossings(t, v, 0.35, "fall")
    k = np.arange(8)
    assert np.allclose(rise, 100e-12 + k * TREF, rtol=0, atol=1e-16)
    assert np.allclose(fall, 100e-12 + (k + 0.3) * TREF, rtol=0, atol=1e-16)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0])
    assert m.crossings(t, [1.0, 0.0], 0.25, "fall") == pytest.approx([0.75])
    assert m.crossings(t, [1.0, 0.0], 0.25, "rise").size == 0
    assert m.crossings(t, [0.0, 1.0], 0.25, "rise") == pytest.approx([0.25])


def test_crossings_on_level_count_once():
    t = np.arange(6.0)
    assert list(m.crossings(t, [0, 0.5, 0.5, 0.5, 1, 1], 0.5)) == [1.0]
    assert list(m.crossings(t, [0, 0.5, 1, 1, 0.5, 0], 0.5, "fall")) == [4.0]
    assert m.crossings(t, [0, 0.5, 0, 0.5, 0, 0], 0.5).size == 0


def test_crossings_bad_edge():
    with pytest.raises(ValueError, match="edge must be"):
        m.crossings([0, 1], [0, 1], 0.5, "up")


@pytest.mark.parametrize("d", [0.3, 0.7])
def test_duty(d):
    t = grid(10)
    v = clock(t, TREF, d, delay=50e-12)
    got = m.duty(t, v, 0.35)
    assert got.size == 9
    assert np.allclose(got, d, rtol=0, atol=1e-9)


def test_duty_needs_two_rises():
    t = grid(1)
    with pytest.raises(ValueError, match="two rising crossings"):
        m.duty(t, np.zeros_like(t), 0.35)


def test_frequency_of_sine():
    t = grid(2, period=10e-9)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 6.4e9 * t)
    e = m.crossings(t, v, 0.35)
    assert m.frequency(e) == pytest.approx(6.4e9, rel=1e-6)
    assert np.allclose(m.periods(e), 156.25e-12, rtol=1e-4)


def test_frequency_counts_whole_cycles():
    assert m.frequency([0.0, 1e-9, 2e-9, 3e-9]) == pytest.approx(1e9)
    assert m.frequency([0.0, 1e-9, 3e-9]) == pytest.approx(2 / 3e-9)
    assert m.frequency([0.0, 2e-9, 3e-9]) == pytest.approx(2 / 3e-9)
    with pytest.raises(ValueError, match="strictly increasing"):
        m.frequency([0.0, 2e-9, 1e-9])
    with pytest.raises(ValueError, match="at least 2"):
        m.periods([1e-9])


@pytest.mark.parametrize("shift", [7e-12, -7e-12])
def test_phase_error_sign(shift):
    ref = np.arange(10) * TREF + 1e-9
    times, err = m.phase_errors(ref, ref + shift)
    assert np.array_equal(times, ref)
    assert np.allclose(err, shift, rtol=0, atol=1e-18)


def test_phase_error_nearest_edge():
    ref = np.arange(4) * TREF + 1e-9
    late = np.sort(np.concatenate([ref + 7e-12, ref - 50e-12]))
    early = np.sort(np.concatenate([ref - 5e-12, ref + 40e-12]))
    assert np.allclose(m.phase_errors(ref, late)[1], 7e-12, rtol=0, atol=1e-18)
    assert np.allclose(m.phase_errors(ref, early)[1], -5e-12, rtol=0, atol=1e-18)


def test_phase_error_pairs_within_half_period():
    ref = np.arange(6) * TREF + 1e-9
    fb = np.array([ref[0] + 10e-12, ref[1] + 0.55 * TREF, ref[3] - 10e-12, ref[4] + 0.45 * TREF])
    times, err = m.phase_errors(ref, fb)
    assert np.allclose(times, ref[[0, 2, 3, 4]], rtol=0, atol=1e-18)
    assert np.allclose(err, [10e-12, -0.45 * TREF, -10e-12, 0.45 * TREF], rtol=0, atol=1e-18)


def test_sample_before():
    t = grid(4)
    got = m.sample_before(t, 2 * t, [1e-9, 2e-9], 20e-12)
    assert np.allclose(got, [2 * 0.98e-9, 2 * 1.98e-9], rtol=1e-12)
    with pytest.raises(ValueError, match="outside the waveform"):
        m.sample_before(t, t, [10e-12], 20e-12)


def loop_run(drift, fb_spread, cycles=40, seed=1, settle=None, spike_every=1):
    """Lock-like run: vctrl ramps by `drift` every 16 cycles with a 3 mV,
    60 ps spike just after each ref edge; fb errors lie within
    +-fb_spread/2 (or decay from `settle` first)."""
    t = grid(cycles + 1)
    ref = (np.arange(cycles) + 0.5) * TREF
    rng = np.random.default_rng(seed)
    err = rng.uniform(-0.5, 0.5, ref.size) * fb_spread
    err[-17] = -fb_spread / 2
    err[-2] = fb_spread / 2
    if settle is not None:
        err += settle * np.exp(-np.arange(ref.size) / 3)
    vctrl = 0.35 + drift * t / (16 * TREF)
    for r in ref[::spike_every]:
        vctrl += 3e-3 * ((t > r + 5e-12) & (t < r + 65e-12))
    return t, vctrl, ref, ref + err


def test_locked_with_spikes():
    t, vctrl, ref, fb = loop_run(0.3e-3, 1e-12)
    res = m.lock_criterion(ref, fb, t, vctrl)
    assert res.locked
    assert res.drift == pytest.approx(0.3e-3, rel=1e-6)
    assert res.spread == pytest.approx(1e-12, rel=1e-6)
    assert res.ref_times.size == 17 and res.ref_times[-1] == ref[-1]


def test_spikes_are_seen_after_the_edge():
    t, vctrl, ref, fb = loop_run(0.3e-3, 1e-12, spike_every=2)
    assert m.lock_criterion(ref, fb, t, vctrl).locked
    res = m.lock_criterion(ref, fb, t, vctrl, lead=-30e-12)
    assert not res.locked
    assert 3e-3 < res.drift <= 3.3e-3


def test_unlocked_on_drift():
    t, vctrl, ref, fb = loop_run(2e-3, 1e-12)
    res = m.lock_criterion(ref, fb, t, vctrl)
    assert not res.locked
    assert res.drift == pytest.approx(2e-3, rel=1e-6)


def test_unlocked_on_falling_drift():
    t, vctrl, ref, fb = loop_run(-2e-3, 1e-12)
    res = m.lock_criterion(ref, fb, t, vctrl)
    assert not res.locked
    assert res.drift == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_unlocked_on_spread(sign):
    t, vctrl, ref, fb = loop_run(0.3e-3, sign * 3e-12)
    res = m.lock_criterion(ref, fb, t, vctrl)
    assert not res.locked
    assert res.spread == pytest.approx(3e-12, rel=1e-6)


def test_lock_uses_last_cycles():
    t, vctrl, ref, fb = loop_run(0.3e-3, 1e-12, settle=100e-12)
    assert m.lock_criterion(ref, fb, t, vctrl).locked
    assert not m.lock_criterion(ref, fb, t, vctrl, cycles=30).locked


def test_lock_fails_when_fb_stops():
    t, vctrl, ref, fb = loop_run(0.3e-3, 1e-12)
    res = m.lock_criterion(ref, fb[:-5], t, vctrl)
    assert not res.locked
    assert res.spread == np.inf


def test_lock_needs_enough_edges():
    t, vctrl, ref, fb = loop_run(0.3e-3, 1e-12)
    with pytest.raises(ValueError, match="17 are needed"):
        m.lock_criterion(ref, fb[:10], t, vctrl)


def test_settle_time():
    ref = np.arange(40) * TREF
    err = 2e-12 + 100e-12 * np.exp(-np.arange(40) / 4)
    # 100 exp(-k/4) <= 1 from k = 19
    assert m.settle_time(ref, err, 2e-12, 1e-12) == ref[19]
    err[25] = 4e-12
    assert m.settle_time(ref, err, 2e-12, 1e-12) == ref[26]
    err[25] = 0
    assert m.settle_time(ref, err, 2e-12, 1e-12) == ref[26]
    assert m.settle_time(ref, np.full(40, 2e-12), 2e-12, 1e-12) == ref[0]


def test_settle_time_never():
    ref = np.arange(10) * TREF
    err = np.full(10, 0.0)
    err[-1] = 5e-12
    with pytest.raises(ValueError, match="never settled"):
        m.settle_time(ref, err, 0.0, 1e-12)


def ripple(t):
    return (0.35 + 1e-3 * np.sin(2 * np.pi * FREF * t + 0.4)
            + 3e-3 * np.sin(2 * np.pi * 2 * FREF * t + 1.1))


def test_tone_amplitude():
    t = grid(20)
    v = ripple(t)
    assert m.tone_amplitude(t, v, FREF, 2e-9, 8) == pytest.approx(1e-3, rel=1e-3)
    assert m.tone_amplitude(t, v, 2 * FREF, 2e-9, 8) == pytest.approx(3e-3, rel=1e-3)


def test_tone_amplitude_uneven_steps():
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.5e-12, 3e-12, 30000))
    v = ripple(t)
    assert m.tone_amplitude(t, v, FREF, 5e-9, 16) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_bad_window():
    t = grid(10)
    with pytest.raises(ValueError, match="outside the waveform"):
        m.tone_amplitude(t, ripple(t), FREF, 5e-9, 16)
    with pytest.raises(ValueError, match="whole number"):
        m.tone_amplitude(t, ripple(t), FREF, 0.0, 2.5)


def test_spur_dbc():
    # 3.6 GHz/V x 0.6 mV = 2.16 MHz peak deviation, index 5.4e-3, sideband 2.7e-3
    assert m.spur_dbc(0.6e-3, 3.6e9, 400e6) == pytest.approx(-51.373, abs=1e-3)
    assert m.spur_dbc(0.6e-3, -3.6e9, 300e6) == pytest.approx(-48.874, abs=1e-3)
    assert m.spur_dbc(0.0, 3.6e9, 400e6) == -np.inf
    with pytest.raises(ValueError, match="negative"):
        m.spur_dbc(-1e-3, 3.6e9, 400e6)


def test_average_power():
    t = grid(4)
    i = -1e-3 * (1 + t / 1e-9)
    # linear current: the mean is the value at the window's middle
    got = m.average_power(t, i, 0.7, 0.3e-9, 2.5e-9)
    assert got == pytest.approx(0.7e-3 * (1 + 1.4), rel=1e-9)
    got = m.average_power(t, i, np.full_like(t, 0.7), 0.3e-9, 2.5e-9)
    assert got == pytest.approx(0.7e-3 * (1 + 1.4), rel=1e-9)


def test_average_power_sign():
    t = grid(2)
    with pytest.raises(ValueError, match="negative while it delivers"):
        m.average_power(t, np.full_like(t, 1e-3), 0.7, 0.0, 1e-9)


def test_average_power_window():
    t = grid(2)
    with pytest.raises(ValueError, match="outside the waveform"):
        m.average_power(t, -np.ones_like(t), 0.7, 1e-9, 10e-9)
    with pytest.raises(ValueError, match="empty"):
        m.average_power(t, -np.ones_like(t), 0.7, 2e-9, 1e-9)


def t4():
    return np.array([0.0, 1e-9, 2e-9, 3e-9])


BAD = {
    "empty": (np.array([]), np.array([]), "at least 2"),
    "unequal lengths": (t4(), np.zeros(3), "differ in length"),
    "non-monotonic time": (t4()[[0, 2, 1, 3]], np.zeros(4), "not monotonic"),
    "NaN": (t4(), np.array([0, np.nan, 0, 0]), "NaN"),
    "2-D": (t4(), np.zeros((4, 1)), "1-D"),
}

CALLS = {
    "crossings": lambda t, v: m.crossings(t, v, 0.35),
    "duty": lambda t, v: m.duty(t, v, 0.35),
    "sample_before": lambda t, v: m.sample_before(t, v, [2e-9], 0.0),
    "tone_amplitude": lambda t, v: m.tone_amplitude(t, v, 1e9, 0.0, 1),
    "average_power": lambda t, v: m.average_power(t, v, 0.7, 0.0, 1e-9),
    "lock_criterion": lambda t, v: m.lock_criterion(np.arange(20) * 1e-10, np.arange(20) * 1e-10, t, v),
}


@pytest.mark.parametrize("case", BAD)
@pytest.mark.parametrize("call", CALLS)
def test_bad_waveform(call, case):
    t, v, msg = BAD[case]
    with pytest.raises(ValueError, match=msg):
        CALLS[call](t, v)


@pytest.mark.parametrize("edges", [[], [0.0, np.nan], [2e-9, 1e-9]])
def test_bad_edges(edges):
    with pytest.raises(ValueError):
        m.phase_errors(edges, [1e-9])
    with pytest.raises(ValueError):
        m.phase_errors([0.0, 1e-9, 2e-9], edges if edges else [np.nan])


PLOT = Path(__file__).parents[1] / "scripts" / "plot_lock.py"


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def write_binary_raw(path, signals):
    names = list(signals)
    lines = ["Title: plot case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(signals['time'])}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}" for k, n in enumerate(names)]
    table = np.stack([signals[n] for n in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def lock_case():
    t, vctrl, ref, fb = loop_run(0.3e-3, 1e-12, settle=100e-12)
    return t, vctrl, clock_at(t, ref, TREF / 2), clock_at(t, fb, TREF / 2), ref, fb


def plot_lock(*args):
    return subprocess.run([sys.executable, str(PLOT), *map(str, args)], capture_output=True, text=True, timeout=60)


def test_plot_lock_npz(tmp_path):
    t, vctrl, ref_v, fb_v, ref, fb = lock_case()
    np.savez(tmp_path / "edges.npz", time=t, vctrl=vctrl, ref_edges=ref, fb_edges=fb)
    run = plot_lock(tmp_path / "edges.npz", tmp_path / "lock.png", "--run", "loop tt wire=1")
    assert run.returncode == 0, run.stderr
    out = tmp_path / "lock.png"
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 100e3


def test_plot_lock_raw(tmp_path):
    t, vctrl, ref_v, fb_v, ref, fb = lock_case()
    assert np.allclose(m.crossings(t, fb_v, 0.35), fb, rtol=0, atol=1e-16)
    raw = tmp_path / "loop.raw"
    write_binary_raw(raw, {"time": t, "v(ref)": ref_v, "v(xdut.fb)": fb_v, "v(xdut.vctrl)": vctrl})
    run = plot_lock(raw, tmp_path / "lock.png")
    assert run.returncode == 0, run.stderr
    assert png_size(tmp_path / "lock.png") == (800, 500)


def test_plot_lock_bad_input(tmp_path):
    t, vctrl, ref_v, fb_v, ref, fb = lock_case()
    np.savez(tmp_path / "nofb.npz", time=t, vctrl=vctrl, ref=ref_v)
    run = plot_lock(tmp_path / "nofb.npz", tmp_path / "x.png")
    assert run.returncode != 0 and "needs ref and fb" in run.stderr
    run = plot_lock(tmp_path / "none.raw", tmp_path / "x.png")
    assert run.returncode != 0 and "none.raw" in run.stderr
    assert not (tmp_path / "x.png").exists()


def test_cycle_charges_known_pulses():
    # 25 uA for 40 ps each cycle and 5 uA out for 60 ps: +1.0 - 0.3 = +0.7 fC a cycle
    t = grid(6, step=0.5e-12)
    phase = np.mod(t, TREF)
    i = np.where(phase < 40e-12, 25e-6, 0.0) - np.where((phase >= 1e-9) & (phase < 1.06e-9), 5e-6, 0.0)
    q = m.cycle_charges(t, i, TREF / 2 + np.arange(5) * TREF)
    assert q.size == 4
    assert np.allclose(q, 0.7e-15, rtol=0, atol=0.02e-15)


def test_cycle_charges_sign_follows_the_current():
    t = grid(3)
    assert m.cycle_charges(t, np.full(t.size, -2e-9), [0.1e-9, 0.1e-9 + TREF])[0] == pytest.approx(-5e-18, rel=1e-9)
    assert m.cycle_charges(t, np.full(t.size, 2e-9), [0.1e-9, 0.1e-9 + TREF])[0] == pytest.approx(5e-18, rel=1e-9)


def test_cycle_charges_bounds_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    i = np.array([0.0, 1e-6, 0.0])
    # a triangle of 1 fC; from 0.5 to 1.5 ns it holds three quarters
    assert m.cycle_charges(t, i, [0.5e-9, 1.5e-9])[0] == pytest.approx(0.75e-15, rel=1e-9)


@pytest.mark.parametrize("bounds", [[1e-9], [2e-9, 1e-9], [-1e-9, 1e-9], [1e-9, 30e-9]])
def test_cycle_charges_bad_bounds_fail(bounds):
    t = grid(4)
    with pytest.raises(ValueError):
        m.cycle_charges(t, np.zeros(t.size), bounds)


def test_cycle_charges_garbled_current_fails():
    t = grid(2)
    i = np.zeros(t.size)
    i[10] = np.nan
    with pytest.raises(ValueError):
        m.cycle_charges(t, i, [0.1e-9, 2e-9])
    with pytest.raises(ValueError):
        m.cycle_charges(t, i[:-1], [0.1e-9, 2e-9])


def test_edge_spread_known_offsets():
    base = 5e-9 + 2.5e-9 * np.arange(4)
    late = np.array([0.0, 1.5e-12, -0.5e-12, 0.2e-12])
    outputs = [base + d for d in late]
    assert m.edge_spread(outputs) == pytest.approx(np.full(4, 2.0e-12), abs=1e-18)
    # the outputs in the other order give the same spread
    assert m.edge_spread(outputs[::-1]) == pytest.approx(np.full(4, 2.0e-12), abs=1e-18)


def test_edge_spread_pulse_by_pulse():
    base = 5e-9 + 2.5e-9 * np.arange(3)
    a = base
    b = base + np.array([1e-12, -3e-12, 0.5e-12])
    assert m.edge_spread([a, b]) == pytest.approx([1e-12, 3e-12, 0.5e-12], abs=1e-18)
    assert m.edge_spread([b, a]) == pytest.approx([1e-12, 3e-12, 0.5e-12], abs=1e-18)


def test_edge_spread_refuses_bad_input():
    base = 5e-9 + 2.5e-9 * np.arange(4)
    with pytest.raises(ValueError, match="at least two"):
        m.edge_spread([base])
    with pytest.raises(ValueError, match="not one each a pulse"):
        m.edge_spread([base, base[:3]])
    with pytest.raises(ValueError):
        m.edge_spread([base, np.array([])])
    with pytest.raises(ValueError):
        m.edge_spread([base, base[::-1]])
