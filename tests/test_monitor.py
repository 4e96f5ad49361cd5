import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from indaq.monitor import (  # noqa: E402
    LSB_DEG,
    codes_by_sel,
    duty_pct,
    parse_steps,
    quad_code,
    reading_deg,
    skew_deg,
    worst_error,
)


def code_of(mean):
    return int(math.floor(256 * mean)) - 96


def ideal_codes(skew_deg_, duty_i=0.5, duty_q=0.5):
    """Codes of an ideal monitor: the XOR means of mon_seq's header for clkq late by skew_deg_."""
    d = skew_deg_ / 360
    return {"000": code_of(0.5 + 2 * d - (duty_i - duty_q)), "011": code_of(0.5 - 2 * d + (duty_i - duty_q)),
            "110": code_of(duty_i), "111": code_of(duty_q)}


def steps_text(sel_codes, prefix=""):
    lines, t = [], 1000
    for sel, code in sel_codes:
        now = 32
        for bit in range(5, -1, -1):
            out = code >> bit & 1
            now = now if out else now & ~(1 << bit)
            lines.append(f"{prefix}mon_seq step t_ps={t} sel={sel} bit={bit} out={out} code={now}")
            if bit:
                now |= 1 << (bit - 1)
            t += 12500
    return "\n".join(lines) + "\n"


def test_known_codes_read_known_degrees():
    assert quad_code(45, 20, 33, 30) == 31
    assert reading_deg({"000": 45, "011": 20, "110": 33, "111": 30}) == pytest.approx(31 * 360 / 1024)
    assert LSB_DEG == pytest.approx(0.3515625)


@pytest.mark.parametrize("skew", [-10.0, -5.0, 5.0, 10.0])
def test_clkq_late_reads_positive(skew):
    reading = reading_deg(ideal_codes(skew))
    assert np.sign(reading) == np.sign(skew)
    # two floors of the difference: within two LSB
    assert abs(reading - skew) <= 2 * LSB_DEG


def test_duty_codes_count_twice():
    # clk at 53% and clkq at 50% with no skew: the duty term cancels the 12-code error of
    # the two XOR readings only with its weight of 2
    codes = ideal_codes(0.0, duty_i=0.53, duty_q=0.50)
    assert codes["000"] - codes["011"] == -15
    assert abs(reading_deg(codes)) <= 2 * LSB_DEG


def test_quad_is_held_to_the_register():
    assert quad_code(63, 0, 63, 0) == 127
    assert quad_code(0, 63, 0, 63) == -128


@pytest.mark.parametrize("bad", [64, -1, True, 3.0, None])
def test_garbled_code_fails(bad):
    with pytest.raises(ValueError):
        quad_code(bad, 20, 33, 30)


def test_missing_reading_fails():
    with pytest.raises(ValueError, match="111"):
        reading_deg({"000": 45, "011": 20, "110": 33})


def test_steps_give_codes_in_order():
    text = "Reference value :  1.2e-10" + steps_text([("000", 45), ("011", 20), ("110", 33), ("111", 30)],
                                                    prefix="")
    readings = parse_steps(text)
    assert [r.code for r in readings] == [45, 20, 33, 30]
    assert codes_by_sel(readings, ("000", "011", "110", "111")) == {"000": 45, "011": 20, "110": 33, "111": 30}
    assert readings[0].decisions == (1, 0, 1, 1, 0, 1)


def test_steps_after_progress_count_on_one_line():
    text = steps_text([("000", 7)]).replace("mon_seq step", " Reference value :  5.1e-09mon_seq step", 1)
    assert [r.code for r in parse_steps(text)] == [7]


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("bit=3", "bit=2", 1),
    lambda s: s.replace("sel=000", "sel=011", 1),
    lambda s: s.replace("code=45", "code=44", 1),
    lambda s: s.replace("out=1", "out=x", 1),
    lambda s: s.replace("t_ps=1000 ", "t_ps=1e3 ", 1),
    lambda s: "\n".join(s.splitlines()[:-1]),
    lambda s: "",
])
def test_garbled_steps_fail(edit):
    with pytest.raises(ValueError):
        parse_steps(edit(steps_text([("000", 45)])))


def test_readings_out_of_order_fail():
    readings = parse_steps(steps_text([("011", 20), ("000", 45)]))
    with pytest.raises(ValueError, match="expected 000 011"):
        codes_by_sel(readings, ("000", "011"))


def square(t, period, delay, duty, edge=10e-12):
    phase = np.mod(t - delay, period)
    high = duty * period
    return np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1) * 0.7


def clocks(skew, duty_q=0.5):
    period = 625e-12
    t = np.arange(0, 20e-9, 1e-12)
    clk = square(t, period, 100e-12, 0.5)
    clkq = square(t, period, 100e-12 + period / 4 + skew / 360 * period, duty_q)
    return t, clk, clkq


@pytest.mark.parametrize("skew", [-10.0, 7.2])
def test_skew_of_known_clocks(skew):
    t, clk, clkq = clocks(skew)
    mean, spread = skew_deg(t, clk, clkq, 0.35, 2e-9, 18e-9)
    assert mean == pytest.approx(skew, abs=0.01)
    assert spread < 0.01


def test_skew_ignores_clkq_duty():
    t, clk, clkq = clocks(3.0, duty_q=0.51)
    assert skew_deg(t, clk, clkq, 0.35, 2e-9, 18e-9)[0] == pytest.approx(3.0, abs=0.01)


def test_skew_with_swapped_clocks_reads_far_off():
    t, clk, clkq = clocks(5.0)
    assert skew_deg(t, clkq, clk, 0.35, 2e-9, 18e-9)[0] == pytest.approx(180 - 5.0, abs=0.01)


def test_skew_of_an_empty_window_fails():
    t, clk, clkq = clocks(0.0)
    with pytest.raises(ValueError):
        skew_deg(t, clk, clkq, 0.35, 19.5e-9, 19.9e-9)


def test_duty_of_known_clock():
    t, clk, clkq = clocks(0.0, duty_q=0.51)
    assert duty_pct(t, clkq, 0.35, 2e-9, 18e-9) == pytest.approx(51.0, abs=0.01)
    assert duty_pct(t, clk, 0.35, 2e-9, 18e-9) == pytest.approx(50.0, abs=0.01)


def test_worst_error_in_both_orders():
    cases = {"a": (1.0, 0.2), "b": (-0.5, 0.9)}
    assert worst_error(cases) == ("b", pytest.approx(1.4))
    assert worst_error(dict(reversed(list(cases.items())))) == ("b", pytest.approx(1.4))


@pytest.mark.parametrize("bad", [{}, {"a": (float("nan"), 0.0)}, {"a": ("x", 0.0)}])
def test_worst_error_of_garbled_cases_fails(bad):
    with pytest.raises(ValueError):
        worst_error(bad)
