import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from indaq.raw import read_raw

DECK = Path(__file__).parent / "cases" / "divider.cir"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; the raw reader cannot be tested"
    out = tmp_path_factory.mktemp("raw")
    run = subprocess.run([ngspice, "-b", str(DECK)], cwd=out, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("bin", "asc", "two", "op"):
        assert (out / f"divider_{name}.raw").is_file(), run.stdout + run.stderr
    return out


def check_divider(d):
    assert list(d) == ["time", "v(vdd)", "i(vdd)", "v(xdut.mid)"]
    t = d["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(1e-9, rel=1e-12)
    assert np.all(np.diff(t) > 0)
    assert np.allclose(d["v(vdd)"], 0.7 * t / 1e-9, rtol=0, atol=1e-12)
    assert np.allclose(d["v(xdut.mid)"], 0.5 * d["v(vdd)"], rtol=0, atol=1e-12)
    # a source delivering power reads a negative current
    assert np.allclose(d["i(vdd)"], -d["v(vdd)"] / 2e3, rtol=0, atol=1e-15)
    assert d["i(vdd)"][-1] == pytest.approx(-0.35e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["bin", "asc"])
def test_divider(raws, name):
    check_divider(read_raw(raws / f"divider_{name}.raw"))


def test_binary_and_ascii_agree(raws):
    b = read_raw(raws / "divider_bin.raw")
    a = read_raw(raws / "divider_asc.raw")
    for k in b:
        assert np.allclose(a[k], b[k], rtol=1e-12, atol=1e-18)


def test_transient_after_op(raws):
    check_divider(read_raw(raws / "divider_two.raw"))


def test_only_op_fails(raws):
    with pytest.raises(ValueError, match="divider_op.raw: no transient plot"):
        read_raw(raws / "divider_op.raw")


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.raw"):
        read_raw(tmp_path / "nothere.raw")


def test_empty_file(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"")
    with pytest.raises(ValueError, match="empty.raw"):
        read_raw(p)


def garble(src, dst, edit):
    data = edit(src.read_bytes())
    dst.write_bytes(data)
    return dst


@pytest.mark.parametrize("name", ["bin", "asc"])
def test_truncated(raws, tmp_path, name):
    p = garble(raws / f"divider_{name}.raw", tmp_path / "cut.raw", lambda d: d[: len(d) - 40])
    with pytest.raises(ValueError, match="cut.raw: truncated"):
        read_raw(p)


@pytest.mark.parametrize("name", ["bin", "asc"])
def test_no_variables(raws, tmp_path, name):
    def drop(d):
        head, sep, body = d.partition(b"Variables:\n")
        lines = body.split(b"\n")
        return head + b"\n".join(lines[4:])

    p = garble(raws / f"divider_{name}.raw", tmp_path / "novars.raw", drop)
    with pytest.raises(ValueError, match="novars.raw"):
        read_raw(p)


@pytest.mark.parametrize("count", [b"3", b"5"])
def test_variable_count_mismatch(raws, tmp_path, count):
    p = garble(
        raws / "divider_asc.raw",
        tmp_path / "count.raw",
        lambda d: d.replace(b"No. Variables: 4", b"No. Variables: " + count),
    )
    with pytest.raises(ValueError, match=r"count.raw: 'No. Variables' is " + count.decode()):
        read_raw(p)


def test_ascii_not_a_number(raws, tmp_path):
    def spoil(d):
        head, sep, body = d.partition(b"Values:\n")
        return head + sep + body.replace(b"e-", b"x-", 1)

    p = garble(raws / "divider_asc.raw", tmp_path / "nan.raw", spoil)
    with pytest.raises(ValueError, match="nan.raw: ASCII data holds a value that is not a number"):
        read_raw(p)


def test_header_only(raws, tmp_path):
    p = garble(raws / "divider_bin.raw", tmp_path / "head.raw", lambda d: d.partition(b"Variables:")[0])
    with pytest.raises(ValueError, match="head.raw: header ends before its data section"):
        read_raw(p)
