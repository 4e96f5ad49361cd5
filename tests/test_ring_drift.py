import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ring_drift as rd  # noqa: E402

COLD = (0, 0.665)
HOT = (105, 0.735)


def line(f0, slope, vs=(0.15, 0.2, 0.3, 0.4, 0.5)):
    return [(v, f0 + slope * (v - 0.2)) for v in vs]


def test_band_nearest_target():
    table = {10: 4.5, 11: 4.9, 12: 5.3}
    assert rd.pick_band(table, 4.8) == 11
    assert rd.pick_band(table, 5.2) == 12
    assert rd.pick_band(table, 4.6) == 10


def test_band_across_a_falling_seam():
    table = {15: 6.0, 16: 5.5, 17: 5.9}
    assert rd.pick_band(table, 5.96) == 15
    assert rd.pick_band(table, 5.6) == 16


def test_band_pick_ignores_table_order():
    table = {12: 5.3, 11: 4.9, 10: 4.5}
    assert rd.pick_band(table, 4.8) == 11
    assert rd.pick_band(dict(reversed(list(table.items()))), 4.8) == 11


def test_band_tie_keeps_lower_code():
    assert rd.pick_band({4: 5.0, 3: 4.0}, 4.5) == 3
    assert rd.pick_band({3: 4.0, 4: 5.0}, 4.5) == 3


@pytest.mark.parametrize("table, target", [
    ({}, 5.0),
    ({3: float("nan")}, 5.0),
    ({3: -4.0}, 5.0),
    ({3: "fast"}, 5.0),
    ({"3": 4.0}, 5.0),
    ({3: 4.0, "4": 5.0}, 5.0),
    ({32: 4.0}, 5.0),
    ({3: 4.0}, 0.0),
])
def test_band_pick_refuses_garbled_input(table, target):
    with pytest.raises(ValueError):
        rd.pick_band(table, target)


def test_vctrl_on_a_known_line():
    v, inside = rd.vctrl_for(line(5.0, 2.0), 5.4)
    assert v == pytest.approx(0.4) and inside


def test_vctrl_beyond_the_measured_curve_extends_the_end_segment():
    v, inside = rd.vctrl_for(line(5.0, 2.0), 5.8)
    assert v == pytest.approx(0.6) and not inside
    v, inside = rd.vctrl_for(line(5.0, 2.0), 4.8)
    assert v == pytest.approx(0.1) and not inside


@pytest.mark.parametrize("curve", [
    line(5.0, -2.0),
    [(0.2, 5.0)],
    [(0.2, 5.0), (0.2, 5.1)],
    [(0.2, 5.0), (0.3, float("nan"))],
    [(0.2, 5.0), (0.3, 0.0)],
])
def test_vctrl_refuses_garbled_curve(curve):
    with pytest.raises(ValueError):
        rd.vctrl_for(curve, 5.05)


def test_margin_sign_at_both_edges():
    assert rd.margin(0.30, 0.665) == pytest.approx(0.10)
    assert rd.margin(0.40, 0.665) == pytest.approx(0.065)
    assert rd.margin(0.50, 0.665) == pytest.approx(-0.035)
    assert rd.margin(0.18, 0.665) == pytest.approx(-0.02)


def test_reach_is_the_missing_share_of_range():
    curve = line(5.0, 2.0)
    assert rd.reach(curve, 0.7, 5.5) == 0.0
    assert rd.reach(curve, 0.7, 6.16) == pytest.approx(6.16 / 5.6 - 1)
    assert rd.reach(curve, 0.7, 4.5) == pytest.approx(1 - 4.5 / 5.0)


def test_worst_in_both_orders():
    rows = [{"margin": 0.05}, {"margin": -0.02}, {"margin": 0.01}]
    assert rd.worst(rows)["margin"] == -0.02
    assert rd.worst(reversed(rows))["margin"] == -0.02


@pytest.mark.parametrize("rows", [[], [{"margin": float("nan")}], [{"other": 0.1}]])
def test_worst_refuses_garbled_rows(rows):
    with pytest.raises((ValueError, KeyError)):
        rd.worst(rows)


def test_check_keeps_the_cold_band_when_hot():
    pass1 = {COLD: {3: 4.7, 4: 5.1}, HOT: {3: 5.2, 4: 5.6}}
    pass2 = {
        COLD: {3: line(4.5, 2.0), 4: line(4.9, 2.0)},
        HOT: {3: line(5.0, 2.0), 4: line(5.4, 2.0)},
    }
    rows = rd.check(pass1, pass2, targets=(4.8,), extremes=(COLD, HOT))
    cold_cal, hot_cal = rows
    assert (cold_cal["cal"], cold_cal["code"], cold_cal["at"]) == (COLD, 3, HOT)
    # band 3 hot is 5.0 GHz at 0.2 V, so 4.8 GHz needs 0.1 V
    assert cold_cal["vctrl"] == pytest.approx(0.1)
    assert cold_cal["margin"] == pytest.approx(-0.1)
    assert cold_cal["reach"] == pytest.approx(1 - 4.8 / 5.0)
    assert cold_cal["cal_error"] == pytest.approx(4.7 / 4.8 - 1)
    # band 3 kept hot as well (5.2 is nearer 4.8 than 5.6); cold it needs 0.35 V
    assert (hot_cal["code"], hot_cal["at"]) == (3, COLD)
    assert hot_cal["vctrl"] == pytest.approx(0.35)
    assert hot_cal["margin"] == pytest.approx(0.665 - 0.2 - 0.35)


def test_check_fails_without_the_kept_band_curve():
    pass1 = {COLD: {3: 4.7}, HOT: {3: 5.2}}
    pass2 = {COLD: {3: line(4.5, 2.0)}, HOT: {4: line(5.4, 2.0)}}
    with pytest.raises(ValueError):
        rd.check(pass1, pass2, targets=(4.8,), extremes=(COLD, HOT))


def square(freqs, vdd=0.7, dwell=2e-9, dt=1e-12):
    n = int(round(dwell / dt))
    t = np.arange(n * len(freqs)) * dt
    f = np.repeat(freqs, n)
    phase = 2 * np.pi * np.cumsum(f) * dt
    ro = vdd / 2 * (1 + np.tanh(4 * np.sin(phase)))
    windows = [(round(0.2 + 0.1 * i, 3), i * dwell + 0.2e-9, (i + 1) * dwell) for i in range(len(freqs))]
    return t, ro, windows


def test_window_frequencies_known_steps():
    t, ro, windows = square([5e9, 6.4e9])
    got = rd.window_frequencies(t, ro, 0.7, windows, t[-1])
    assert [v for v, _ in got] == [0.2, 0.3]
    assert got[0][1] == pytest.approx(5.0, rel=1e-3)
    assert got[1][1] == pytest.approx(6.4, rel=1e-3)


def test_window_frequencies_fail_on_short_run():
    t, ro, windows = square([5e9, 6.4e9])
    with pytest.raises(ValueError):
        rd.window_frequencies(t, ro, 0.7, windows, 2 * t[-1])


def test_window_frequencies_fail_without_edges():
    t, ro, windows = square([5e9, 6.4e9])
    with pytest.raises(ValueError):
        rd.window_frequencies(t, np.zeros_like(ro), 0.7, windows, t[-1])


def test_window_frequencies_fail_on_unsettled_window():
    t, ro, windows = square([5e9, 6.4e9])
    a, b = windows[1][1] - 0.5e-9, windows[1][2]
    with pytest.raises(ValueError):
        rd.window_frequencies(t, ro, 0.7, [(0.3, a, b)], t[-1])


def test_deck_levels_and_bits():
    text, windows, tstop = rd.deck("ss", 105, 0.665, 22, rd.levels(0.665), 1e-9, 2.5e-12, 1, "x.raw")
    assert "7nm_SS.pm" in text and ".temp 105" in text and "cscale=1.2" in text
    assert "vb4 band4 0 {1*vdd}" in text and "vb0 band0 0 {0*vdd}" in text
    assert "vb2 band2 0 {1*vdd}" in text and "vb1 band1 0 {1*vdd}" in text
    assert [w[0] for w in windows] == rd.levels(0.665)
    assert windows[-1][2] == pytest.approx(tstop)
    assert 0.2 in rd.levels(0.665) and 0.465 in rd.levels(0.665) and 0.3325 in rd.levels(0.665)


def tables():
    pass1 = {e: {c: 4.0 + 0.1 * c + 0.01 * i for c in range(3)} for i, e in enumerate(rd.EXTREMES)}
    pass2 = {e: {1: line(4.0 + 0.01 * i, 2.0)} for i, e in enumerate(rd.EXTREMES)}
    return pass1, pass2


def test_printed_tables_read_back():
    pass1, pass2 = tables()
    got = rd.parse_tables(["proc header", *rd.dump("ss", pass1, pass2), "worst_margin_mv = 3"])
    back1, back2 = got["ss"]
    for e in rd.EXTREMES:
        assert back1[e] == pytest.approx(pass1[e])
        assert np.allclose(back2[e][1], pass2[e][1], rtol=0, atol=1e-4)


@pytest.mark.parametrize("edit", [
    lambda ls: ls[1:],
    lambda ls: [ls[0].replace("0C/0.665V", "25C/0.700V"), *ls[1:]],
    lambda ls: [ls[0].replace("0C/0.665V", "cold"), *ls[1:]],
    lambda ls: [ls[0].replace("# ss", "# nokit"), *ls[1:]],
    lambda ls: [ls[0].replace("0:", "0="), *ls[1:]],
    lambda ls: [ls[0].split(": ")[0] + ": ", *ls[1:]],
    lambda ls: [ls[0], ls[1].replace("band 1", "band"), *ls[2:]],
    lambda ls: [ls[0], ls[1].replace(":4.0000", ":nan"), *ls[2:]],
    lambda ls: [],
])
def test_garbled_tables_fail(edit):
    lines = rd.dump("ss", *tables())
    with pytest.raises(ValueError):
        rd.parse_tables(edit(lines))


def test_envelope_targets_the_midpoint_between_bands():
    pass1 = {COLD: {3: 5.0, 4: 5.5}, HOT: {3: 5.4, 4: 5.9}}
    pass2 = {
        COLD: {3: line(4.8, 2.0), 4: line(5.3, 2.0)},
        HOT: {3: line(5.2, 2.0), 4: line(5.7, 2.0)},
    }
    rows = rd.envelope(pass1, pass2, count=0.0, extremes=(COLD, HOT), span=(4.8, 6.4))
    cold = [r for r in rows if r["cal"] == COLD]
    assert sorted((r["code"], round(r["target"], 6)) for r in cold) == [(3, 5.25), (4, 5.25)]
    # band 3 hot is 5.2 GHz at 0.2 V: 5.25 GHz needs 0.225 V
    r3 = next(r for r in cold if r["code"] == 3)
    assert r3["vctrl"] == pytest.approx(0.225) and r3["margin"] == pytest.approx(0.025)
    r4 = next(r for r in cold if r["code"] == 4)
    assert r4["vctrl"] == pytest.approx(0.2 - 0.45 / 2) and r4["margin"] < 0


def test_envelope_count_error_widens_the_target():
    pass1 = {COLD: {3: 5.0, 4: 5.5}, HOT: {3: 5.4, 4: 5.9}}
    pass2 = {e: {3: line(5.0, 2.0), 4: line(5.5, 2.0)} for e in (COLD, HOT)}
    rows = rd.envelope(pass1, pass2, count=0.02, extremes=(COLD, HOT), span=(4.8, 6.4))
    up = next(r for r in rows if r["cal"] == COLD and r["code"] == 3)
    assert up["target"] == pytest.approx(5.0 * 1.07)


def test_envelope_skips_targets_outside_the_range():
    pass1 = {COLD: {3: 5.0, 4: 5.5}, HOT: {3: 5.4, 4: 5.9}}
    pass2 = {e: {3: line(5.0, 2.0), 4: line(5.5, 2.0)} for e in (COLD, HOT)}
    assert rd.envelope(pass1, pass2, count=0.0, extremes=(COLD, HOT), span=(6.0, 6.4)) == []
    rows = rd.envelope(pass1, pass2, count=0.0, extremes=(COLD, HOT), span=(5.3, 6.4))
    assert {r["cal"] for r in rows} == {HOT}


def ladder(f0=5.0, step=1.045, codes=range(8, 14)):
    """Bands step apart at 0.5 x vdd, each a line of 2 GHz/V through it at 0.35 V."""
    mids = {c: f0 * step ** (c - 10) for c in codes}
    curves = {c: line(mids[c] - 2.0 * 0.15, 2.0) for c in codes}
    return mids, curves


def test_landing_takes_the_first_faster_code():
    mids = {15: 6.0, 16: 5.4, 17: 5.7, 18: 6.1, 19: 6.4}
    assert rd.landing(mids, 15, up=True) == 18
    assert rd.landing(mids, 18, up=False) == 17
    # counted at calibration, band 15 ran at 5.5: band 17 is beyond that count
    assert rd.landing(mids, 15, up=True, present=5.5) == 17
    # five codes counted: band 20 is the fifth, band 21 the sixth
    slow = {15: 6.0, 16: 5.4, 17: 5.7, 18: 5.9, 19: 5.8, 20: 6.1, 21: 6.3}
    assert rd.landing(slow, 15, up=True) == 20
    assert rd.landing(slow, 15, up=True, reach=3) is None
    slow[20] = 5.95
    assert rd.landing(slow, 15, up=True) is None
    assert rd.landing({31: 9.0}, 31, up=True) is None
    with pytest.raises(ValueError):
        rd.landing({15: 6.0}, 15, up=True)


def test_track_steps_down_from_a_low_lock_point():
    mids, curves = ladder()
    # band 11 runs 4.925 GHz at 0.2 V; 4.9 GHz needs 0.1875 V, below 0.245 V: one band down
    code, v, path, status = rd.track(mids, curves, 11, 4.9, 0.7)
    assert (code, status) == (10, "ok") and len(path) == 1
    assert v == pytest.approx(0.35 + (4.9 - 5.0) / 2.0)
    # inside the thresholds nothing steps
    code, v, path, status = rd.track(mids, curves, 10, 5.0, 0.7)
    assert (code, path, status) == (10, [], "ok") and v == pytest.approx(0.35)


def test_track_steps_up_twice_and_stops_between_the_thresholds():
    mids, curves = ladder()
    # 5.51 GHz needs 0.605 V in band 10 and 0.4925 V in band 11, both above 0.455 V, and 0.375 V in band 12
    target = 5.0 * 1.045 ** 2.2
    code, v, path, status = rd.track(mids, curves, 10, target, 0.7)
    assert [c for c, _ in path] == [11, 12] and code == 12 and status == "ok"
    assert 0.245 <= v <= 0.455


def test_thresholds_are_the_ladder_shares():
    assert rd.thresholds(0.7) == pytest.approx((0.245, 0.455))
    assert rd.thresholds(0.665) == pytest.approx((0.23275, 0.43225))
    assert rd.thresholds(0.735, 0.015) == pytest.approx((0.27225, 0.46275))
    assert rd.thresholds(0.735, -0.015) == pytest.approx((0.24225, 0.49275))
    with pytest.raises(ValueError):
        rd.thresholds(0.7, 0.11)
    with pytest.raises(ValueError):
        rd.thresholds(0.0)


def test_track_thresholds_under_mismatch():
    mids, curves = ladder()
    # 5.0 GHz - 0.2 GHz needs 0.25 V in band 10: inside 0.245 V, beyond 0.26 V, inside 0.23 V
    assert rd.track(mids, curves, 10, 4.8, 0.7)[2:] == ([], "ok")
    code, v, path, status = rd.track(mids, curves, 10, 4.8, 0.7, offset=0.015)
    assert (code, status) == (9, "ok") and v == pytest.approx(0.35 + (4.8 - 5.0 / 1.045) / 2.0)
    assert rd.track(mids, curves, 10, 4.8, 0.7, offset=-0.015)[2:] == ([], "ok")
    # at the top: 5.0 + 0.21 GHz needs 0.455 V, beyond 0.44 V only
    assert rd.track(mids, curves, 10, 5.21, 0.7)[2] == []
    assert [c for c, _ in rd.track(mids, curves, 10, 5.21, 0.7, offset=0.015)[2]] == [11]


def test_by_target_counts_each_variant():
    rows = []
    for target, margin, steps, status in ((4.8, 0.03, 1, "ok"), (4.8, -0.01, 0, "no band"), (5.6, 0.05, 2, "ok")):
        r = {"target": target}
        for key in rd.VARIANTS:
            r.update({f"{key}_margin": margin, f"{key}_steps": [(0, 0.3)] * steps, f"{key}_status": status})
        rows.append(r)
    got = rd.by_target("tt", rows, rows[2:])
    assert len(got) == 3 * len(rd.VARIANTS)
    first = next(x for x in got if x.startswith("tt 4.8 GHz  track"))
    assert ("  2 cases,   1 between the thresholds,   1 inside the window, smallest margin  -10 mV, "
            "most steps 1") in first
    assert any(x.startswith("tt envelope wide") and "+50 mV, most steps 2" in x for x in got)


def test_track_stored_count_skips_a_band():
    mids, curves = ladder()
    # the ring has sped up 6% since band 11 was counted: band 10 now reads above that count
    code, v, path, status = rd.track(mids, curves, 11, 4.9, 0.7, present=mids[11] / 1.06)
    assert [c for c, _ in path] == [9] and status == "ok"


def test_track_reports_hunting_and_missing_bands():
    mids, curves = ladder(step=1.15)
    # 15% steps on a 0.4 V wide ladder line: a step down from 0.24 V lands above 0.455 V
    target = curves[11][0][1] + 2.0 * (0.24 - 0.2)
    code, v, path, status = rd.track(mids, curves, 11, target, 0.7)
    assert status == "hunts" and code == 10 and v > 0.455
    mids, curves = ladder()
    mids.update({9: 5.2, 8: 5.3, 7: 5.4, 6: 5.1, 5: 5.05})
    assert rd.track(mids, curves, 10, 4.5, 0.7)[3] == "no band"
    mids, curves = ladder()
    del curves[10]
    with pytest.raises(rd.Unmeasured):
        rd.track(mids, curves, 11, 4.9, 0.7)


def test_missing_lists_the_bands_tracking_reaches():
    mids, curves = ladder()
    pass1 = {COLD: dict(mids), HOT: dict(mids)}
    pass2 = {COLD: {11: curves[11]}, HOT: {11: curves[11]}}
    rows = [{"target": 4.9, "cal": COLD, "code": 11, "at": HOT, "vctrl": 0.1875}]
    assert rd.missing(rows, pass1, pass2) == {(HOT, 10)}
    pass2[HOT][10] = curves[10]
    assert rd.missing(rows, pass1, pass2) == set()
    got = rd.with_tracking(rows, pass1, pass2)[0]
    assert got["track_code"] == 10 and got["track_status"] == "ok" and got["track_margin"] > 0


def test_moves_by_kind():
    rows = [{"cal": (0, 0.665), "at": (105, 0.665)}, {"cal": (0, 0.665), "at": (0, 0.735)},
            {"cal": (0, 0.665), "at": (105, 0.735)}]
    got = rd.moves(rows)
    assert [len(got[k]) for k in ("temperature", "supply", "both")] == [1, 1, 1]
    assert got["both"][0]["at"] == (105, 0.735)


def test_drift_summary_known_ratios():
    speed = {(0, 0.665): 1.0, (0, 0.735): 1.02, (105, 0.665): 1.05, (105, 0.735): 1.08}
    pass2 = {e: {7: [(v, 5.0 * k * (1 + 0.8 * (v - 0.3))) for v in (0.15, 0.2, 0.3, 0.4, 0.5, 0.6)]}
             for e, k in speed.items()}
    d = rd.drift_summary(pass2, [7])
    assert d["both"] == pytest.approx((0.08, 0.08))
    assert d["temperature"] == pytest.approx((0.05, 1.08 / 1.02 - 1))
    assert d["supply"] == pytest.approx((0.02, 1.08 / 1.05 - 1))
    lo, hi = d["gain"]
    assert 0.7 < lo < hi < 0.8


def test_summary_lines_among_the_tables_are_read_past():
    pass1, pass2 = tables()
    lines = [*rd.dump("ss", pass1, pass2), "# ss kept bands at 0.30 V: temperature +3.3 to +6.0%",
             "# ss largest step to the next code among kept bands, seam aside: 5.2%",
             "# ss by move: kind, worst margin in mV without tracking / with / with the stored count",
             "# ss by target: variant, cases, ending between the thresholds, inside the window",
             "# ss filled bands: 0C/0.735V:3 105C/0.735V:19"]
    assert set(rd.parse_tables(lines)) == {"ss"}
    with pytest.raises(ValueError):
        rd.parse_tables([*lines, "# ss warm bands: 3"])


def test_fill_measures_the_bands_tracking_reaches(monkeypatch, tmp_path):
    mids, curves = ladder()
    pass1 = {COLD: dict(mids), HOT: dict(mids)}
    pass2 = {COLD: {11: curves[11]}, HOT: {11: curves[11]}}
    # one kept band, at one target, drifted to 4.9 GHz at HOT: tracking steps down to band 10
    monkeypatch.setattr(rd, "EXTREMES", (COLD, HOT))
    monkeypatch.setattr(rd, "kept_codes", lambda p1, targets=None: [11])
    monkeypatch.setattr(rd, "envelope", lambda *a, **k: [])
    monkeypatch.setattr(rd, "check", lambda p1, p2, targets=None: [
        {"target": 4.9, "cal": COLD, "code": 11, "at": HOT, "vctrl": 0.1875}])
    ran = []

    def simulate(job):
        process, t, v, c, lv, f_low, wire, work = job
        ran.append((process, (t, v), c, wire, len(lv)))
        return job, curves[c]

    monkeypatch.setattr(rd, "simulate", simulate)
    added = rd.fill("tt", pass1, pass2, 2, tmp_path, map_pool())
    assert added == {(HOT, 10)} and pass2[HOT][10] == curves[10]
    assert ran == [("tt", HOT, 10, 2, len(rd.levels(HOT[1])))]
    assert rd.fill("tt", pass1, pass2, 2, tmp_path, map_pool()) == set()


def map_pool():
    class Pool:
        map = staticmethod(lambda f, jobs: [f(j) for j in jobs])
    return Pool()


def test_fill_needs_tables(tmp_path):
    with pytest.raises(SystemExit):
        rd.main(["--fill", "--work", str(tmp_path)])
