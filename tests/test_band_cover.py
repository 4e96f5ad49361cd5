import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import band_cover as bc  # noqa: E402
import ring_drift as rd  # noqa: E402
from model import params as pfile  # noqa: E402

VDD = 0.7
GRID = np.array([0.2, 0.3, 0.4, 0.5])


def table(mid, gain=0.8, vdd=VDD):
    """32 bands with f = mid (1 + gain (v - vdd/2)), linear in vctrl."""
    mid = np.asarray(mid, dtype=float)
    grid = np.array([0.2, 0.3, 0.4, vdd - 0.2])
    ring = mid[:, None] * (1 + gain * (grid[None, :] - vdd / 2))
    return pfile.Params(vdd=vdd, rscale=1.0, cscale=1.0, ring_vctrl=grid, ring_hz=ring,
                        pump_vctrl=np.array([0.18, vdd - 0.18]), pump_up={0: np.full(2, 16e-6)},
                        pump_dn={0: np.full(2, 16e-6)}, filter_r=15e3, filter_c1=5e-12, filter_c2=125e-15,
                        pfd_reset=60e-12, quad_delay=30e-12, fb_delay=40e-12, corner="tt", wire="1")


def ranges(low_top, seam, step=1.045):
    """Two current ranges of 16 bands each, step apart; band 16 at seam x band 15."""
    low = low_top * step ** (np.arange(16) - 15)
    high = low_top * seam * step ** np.arange(16)
    return np.concatenate([low, high])


def search(tmp_path, mid, target, errors=(0,) * 6):
    line = f"0 {' '.join(map(str, bc.counts(mid, target)))} {' '.join(map(str, errors))}"
    return bc.run_rtl([line], tmp_path)[0]


def test_rtl_keeps_the_nearest_band_of_a_monotonic_table(tmp_path):
    mid = 4.0e9 * 1.045 ** np.arange(32)
    for target, want in ((5.6e9, 8), (5.45e9, 7), (4.05e9, 0), (15.5e9, 31)):
        band, count, fail, seen = search(tmp_path, mid, target)
        assert band == want and seen[0] == 16
        assert count == bc.counts(mid, target)[want]
    # 15.5 GHz lies 4% above band 31 and 4.05 GHz 1% above band 0: neither fails
    assert not search(tmp_path, mid, 4.05e9)[2]


def test_rtl_count_error_moves_the_kept_band(tmp_path):
    mid = 4.0e9 * 1.045 ** np.arange(32)
    # 5.58 GHz: band 7 reads 250, band 8 261; +4 on band 7 and +4 on band 8 keep band 7
    target = 5.58e9
    assert search(tmp_path, mid, target)[0] == 8
    assert search(tmp_path, mid, target, (0, 0, 0, 0, 4, 4))[0] == 7


def test_rtl_far_target_fails(tmp_path):
    mid = 4.0e9 * 1.045 ** np.arange(32)
    band, count, fail, _ = search(tmp_path, mid, 17e9)
    assert band == 31 and fail and count < 256 - bc.TOL


def test_seam_forward_gap_keeps_the_nearer_side(tmp_path):
    mid = ranges(5.6e9, 1.11)
    # band 16 11% above band 15: the search goes down, counts 16 as the neighbour and keeps the nearer
    band, count, fail, seen = search(tmp_path, mid, 5.6e9 * 1.06)
    assert seen[0] == 16 and seen[4] == 15 and seen[5] == 16 and band == 16 and count == 268 and not fail
    band, count, _, _ = search(tmp_path, mid, 5.6e9 * 1.05)
    assert band == 15 and count == 243


def test_coverage_of_a_monotonic_table(tmp_path):
    p = table(4.0e9 * 1.045 ** np.arange(32))
    lines, index = bc.case_lines(bc.mids(p), [5.0e9, 6.0e9])
    cover = bc.coverage(p, index, bc.run_rtl(lines, tmp_path))
    assert cover["searches"] == 2 * 3 ** 6 and not cover["misses"]
    assert cover["worst_count"] <= 6 + bc.COUNT_ERROR
    assert cover["worst_margin"] > 0.05


def test_coverage_misses_a_band_gap(tmp_path):
    # bands 15 and 16 25% apart, with 8% over the window: 5.6 x 1.12 GHz lies in neither window
    p = table(ranges(5.6e9, 1.25), gain=0.27)
    lines, index = bc.case_lines(bc.mids(p), [5.6e9 * 1.12])
    cover = bc.coverage(p, index, bc.run_rtl(lines, tmp_path))
    assert cover["misses"] and all(m["fail"] for m in cover["misses"])
    assert cover["worst_margin"] == -np.inf


def test_counts_scale_with_the_target():
    assert list(bc.counts([5.6e9, 5.6e9 * 1.1], 5.6e9)) == [256, 281]
    assert list(bc.counts([5.6e9], 2 * 5.6e9)) == [128]


def test_landing_skips_slower_codes_across_a_backward_seam():
    mid = ranges(5.6e9, 0.90)
    # band 16 is 10% below band 15, 17 at 94%, 18 at 98%, 19 at 102.7%: the fourth code
    assert bc.landing(mid, 15, up=True, error=0) == [19]
    assert bc.landing(mid, 15, up=True, reach=3, error=0) == [None]
    mid = ranges(5.6e9, 0.82)
    # band 16 at 82%, 20 at 97.8%, 21 at 102.2%: the sixth code, past five
    assert bc.landing(mid, 15, up=True, error=0) == [None]
    assert bc.landing(mid, 15, up=True, reach=6, error=0) == [21]
    mid = ranges(5.6e9, 0.93)
    # band 18 at 101.6% of band 15
    assert bc.landing(mid, 15, up=True, error=0) == [18]
    # band 14 at 95.7% of band 15 is not below band 16 at 93%; band 13 at 91.6% is
    assert bc.landing(mid, 16, up=False, error=0) == [13]
    assert bc.landing(mid, 17, up=False, error=0) == [16]


def test_landing_forward_seam_and_end_bands():
    mid = ranges(5.6e9, 1.11)
    assert bc.landing(mid, 15, up=True, error=0) == [16]
    assert bc.landing(mid, 16, up=False, error=0) == [15]
    assert bc.landing(mid, 31, up=True, error=0) == [None]
    assert bc.landing(mid, 0, up=False, error=0) == [None]


def test_landing_with_count_error_takes_both_outcomes():
    mid = ranges(5.6e9, 1.0)
    # band 16 0.4% above band 15: 4 counts of 1024, within twice the error of 4
    mid[16] = mid[15] * 1.004
    assert bc.landing(mid, 15, up=True, error=4) == [16, 17]
    assert bc.landing(mid, 15, up=True, error=0) == [16]
    mid[16] = mid[15] * 0.996
    assert bc.landing(mid, 15, up=True, error=4) == [16, 17]
    assert bc.landing(mid, 15, up=True, error=0) == [17]


def test_nearest_in_both_directions():
    mid = ranges(5.6e9, 0.97)
    # band 16 at 97% lies between band 14 (95.7%) and band 15
    assert bc.nearest(mid, 15, up=False) == 16
    assert bc.nearest(mid, 14, up=True) == 16
    assert bc.nearest(mid, 31, up=True) is None


def test_step_lands_by_the_band_ratio():
    # 4.5% steps on a gain of 0.8 /V about mid: a trip at 0.65 x vdd, mid + 0.105 V, in band 10
    # locks band 11 at mid + ((1 + 0.8 x 0.105) / 1.045 - 1) / 0.8
    p = table(4.0e9 * 1.045 ** np.arange(32))
    rows = [r for r in bc.tracking(p, [10]) if r["band"] == 10]
    up = next(r for r in rows if r["up"] and r["exact"])
    down = next(r for r in rows if not r["up"] and r["exact"])
    assert up["first"] == 11 and down["first"] == 9
    v_up = VDD / 2 + ((1 + 0.8 * 0.105) / 1.045 - 1) / 0.8
    v_dn = VDD / 2 + ((1 - 0.8 * 0.105) * 1.045 - 1) / 0.8
    assert up["chain"][1][1] == pytest.approx(v_up, abs=1e-3)
    assert down["chain"][1][1] == pytest.approx(v_dn, abs=1e-3)
    assert up["step"] < 0 < down["step"]
    assert up["outcome"] == down["outcome"] == "ok"


def test_step_between_nominal_thresholds_hunts_under_mismatch():
    # 12% steps on a gain of 0.55 /V: up from a trip at 0.455 V band 11 locks at 0.249 V, above the
    # low tap at 0.245 V; from a trip at 0.44 V it locks at 0.235 V, below the low tap moved to 0.26 V
    p = table(4.0e9 * 1.12 ** np.arange(32) / 1.12 ** 10, gain=0.55)
    rows = [r for r in bc.tracking(p, [10]) if r["band"] == 10 and r["exact"]]
    assert rows and all(r["outcome"] == "ok" for r in rows)
    narrow = [r for r in bc.tracking(p, [10], bc.MISMATCH) if r["band"] == 10 and r["exact"]]
    assert narrow and all(r["outcome"] == "hunts" for r in narrow)
    wide = [r for r in bc.tracking(p, [10], -bc.MISMATCH) if r["band"] == 10 and r["exact"]]
    assert all(r["outcome"] == "ok" for r in wide)
    assert wide[0]["chain"][0][1] == pytest.approx(0.47)


def test_report_counts_misses_at_every_threshold_offset():
    p = table(4.0e9 * 1.12 ** np.arange(32) / 1.12 ** 10, gain=0.55)
    cover = {"searches": 3 ** 6, "misses": [], "worst_count": 4, "worst_margin": 0.1, "kept": [10]}
    spread = {o: bc.tracking(p, [10], o) for o in (0.0, bc.MISMATCH, -bc.MISMATCH)}
    out, ok = bc.report(p, cover, spread)
    assert not ok
    misses = int(next(x for x in out if x.startswith("tracking_misses_")).split("=")[1])
    assert misses == sum(r["outcome"] not in ("ok", "end band") for r in spread[bc.MISMATCH])
    assert misses > 0
    assert any(x.startswith("  thresholds 0.260 and 0.440 V:") for x in out)
    out, ok = bc.report(p, cover, {0.0: spread[0.0]})
    assert ok


def test_step_outside_the_window_is_a_miss():
    # 12% steps on a gain of 0.4 /V: the window holds 10%, so a step lands outside
    p = table(4.0e9 * 1.12 ** np.arange(32) / 1.12 ** 10, gain=0.4)
    rows = [r for r in bc.tracking(p, [10]) if r["exact"]]
    assert rows and all(r["outcome"] in ("outside", "end band") for r in rows)


def test_largest_step_in_both_orders():
    rows = [{"step": -0.05}, {"step": 0.08}, {"step": None}, {"step": -0.09}]
    assert bc.largest(rows)["step"] == -0.09
    assert bc.largest(list(reversed(rows)))["step"] == -0.09
    with pytest.raises(ValueError):
        bc.largest([{"step": None}])


def test_window_must_match_the_table():
    p = table(4.0e9 * 1.045 ** np.arange(32))
    bc.window_ok(p)
    p.ring_vctrl = np.array([0.15, 0.3, 0.4, 0.55])
    with pytest.raises(ValueError):
        bc.window_ok(p)


def test_garbled_cases_fail(tmp_path):
    with pytest.raises(RuntimeError, match="unread"):
        bc.run_rtl(["0 1 2 3"], tmp_path)
    with pytest.raises(RuntimeError, match="unread"):
        bc.run_rtl(["0 " + " ".join(["256"] * 32) + " 0 0 x 0 0 0"], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="missing"):
        bc.run_rtl(["0 " + " ".join(["256"] * 38)], tmp_path)


def test_ring_log_reads_every_band(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"band {b} vlow {4 + 0.1 * b:.4f} vhigh {5 + 0.1 * b:.4f} GHz\n" for b in range(32)))
    got = bc.ring_log(log)
    assert got.shape == (32, 2) and got[3, 0] == pytest.approx(4.3e9) and got[3, 1] == pytest.approx(5.3e9)
    log.write_text("".join(f"band {b} vlow 4 vhigh 5 GHz\n" for b in range(31)))
    with pytest.raises(ValueError, match="band 31"):
        bc.ring_log(log)
    log.write_text("".join(f"band {b} vlow 4 vhigh {'-5' if b == 7 else '5'} GHz\n" for b in range(32)))
    with pytest.raises(ValueError):
        bc.ring_log(log)


def test_seam_steps_at_three_points():
    mid = ranges(5.6e9, 1.08)
    p = table(mid)
    assert bc.seam(p) == pytest.approx([0.08, 0.08, 0.08])


def test_bands_in_use_are_those_tracking_reaches():
    p = table(ranges(5.6e9, 0.88))
    # kept in the upper range, three steps reach down to band 18, never band 15
    assert bc.in_use(p, [21]) == list(range(18, 25))
    assert 15 not in bc.in_use(p, [21, 22])
    # band 16 at 88%, 19 at 100.4% of band 15: from band 14 up to 15, then 19 as the fourth code, then 18 and 20
    assert bc.in_use(p, [14], error=0) == [11, 12, 13, 14, 15, 18, 19, 20]
    assert bc.in_use(p, [14], error=0, depth=2) == [12, 13, 14, 15, 19]
    p = table(ranges(5.6e9, 0.80))
    # band 21 at 99.7%, 22 at 104.2%: the seventh code, so band 15 leads nowhere up
    assert bc.in_use(p, [14]) == [11, 12, 13, 14, 15]


def test_reach_is_the_logic_s():
    text = (ROOT / "rtl" / "ctrl_seq.sv").read_text()
    found = re.findall(r"localparam\s+logic\s*\[\d+:0\]\s*TRK_REACH\s*=\s*\d+'d(\d+)\s*;", text)
    assert len(found) == 1, "TRK_REACH not found once in rtl/ctrl_seq.sv"
    assert bc.REACH == rd.REACH == int(found[0])


def test_thresholds_are_the_ladder_shares():
    p = table(4.0e9 * 1.045 ** np.arange(32))
    assert bc.thresholds(p) == pytest.approx((0.245, 0.455))
    assert bc.thresholds(p, bc.MISMATCH) == pytest.approx((0.26, 0.44))
    assert bc.thresholds(p, -bc.MISMATCH) == pytest.approx((0.23, 0.47))
    p = table(4.0e9 * 1.045 ** np.arange(32), vdd=0.665)
    assert bc.thresholds(p) == pytest.approx((0.23275, 0.43225))
    # further out than 0.20 V from the rails is past the window and the table
    with pytest.raises(ValueError):
        bc.thresholds(p, -0.04)


def drift_tables(tmp_path, seam):
    import ring_drift as rd
    pass1 = {e: {c: f / 1e9 for c, f in enumerate(ranges(5.6e9, seam))} for e in rd.EXTREMES}
    pass2 = {e: {} for e in rd.EXTREMES}
    path = tmp_path / "drift.txt"
    path.write_text("\n".join(rd.dump("ff", pass1, pass2)) + "\n")
    return path


def test_drift_search_at_each_extreme(tmp_path):
    out, ok = bc.drift_search(drift_tables(tmp_path, 1.08), tmp_path, step=100e6)
    assert ok and len(out) == 4 and all("+8.0% at mid" in x and " 0 cal_fail" in x for x in out)
    # an 11% gap: 5.9 GHz reads 243 in band 15 and 269 in band 16, so a count error of 4 sets cal_fail
    out, ok = bc.drift_search(drift_tables(tmp_path, 1.11), tmp_path, step=100e6)
    assert not ok and all(" 0 cal_fail" not in x and " 0 in the seam's gap" not in x and "from 5.900 to 5.900 GHz" in x
                          for x in out)


def test_drift_search_flags_a_gap_the_search_cannot_close(tmp_path):
    # bands 15 and 16 25% apart: targets in the gap fail with no band within reach, in the seam's gap
    out, ok = bc.drift_search(drift_tables(tmp_path, 1.25), tmp_path, step=100e6)
    assert not ok and all(" 0 with a band in reach" in x and " 0 in the seam's gap" not in x for x in out)
    # the same gap between band 17 and band 18 fails with no band in reach, outside the seam
    import ring_drift as rd
    mid = np.concatenate([ranges(5.6e9, 1.0)[:18], ranges(5.6e9, 1.0)[18:] * 1.25]) / 1e9
    path = tmp_path / "drift2.txt"
    path.write_text("\n".join(rd.dump("ff", {e: dict(enumerate(mid)) for e in rd.EXTREMES},
                                        {e: {} for e in rd.EXTREMES})) + "\n")
    out, ok = bc.drift_search(path, tmp_path, step=100e6)
    assert ok and all(" 0 cal_fail" not in x and " 0 in the seam's gap" in x for x in out)


def test_label_names_the_run_point(tmp_path):
    p = table(4.0e9 * 1.045 ** np.arange(32))
    assert bc.label(p, tmp_path / "ss_temp_0_wire_1.0" / "indaq_params.txt") == "tt_wire_1"
    p.corner = "ss"
    assert bc.label(p, tmp_path / "ss_temp_0_wire_1.0" / "indaq_params.txt") == "ss_temp_0_wire_1"
    assert bc.label(p, tmp_path / "model" / "indaq_params_tt.txt") == "ss_wire_1"
