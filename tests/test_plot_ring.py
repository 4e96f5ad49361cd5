import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_ring  # noqa: E402


def write_table(path, codes, extra=""):
    lines = [f"band {code} vlow {3 + 0.1 * code:g} vhigh {3.8 + 0.1 * code:g} GHz" for code in codes]
    path.write_text("fmin_ghz = 3\n" + "\n".join(lines) + "\n" + extra)
    return path


def test_table_reads_both_ends_in_code_order(tmp_path):
    table = plot_ring.read_table(write_table(tmp_path / "run.log", reversed(range(32))))
    assert table[0] == (3.0, 3.8)
    assert table[31] == pytest.approx((6.1, 6.9))


def test_missing_band_fails(tmp_path):
    with pytest.raises(ValueError, match="31 rows"):
        plot_ring.read_table(write_table(tmp_path / "run.log", range(31)))


def test_plot_writes_png(tmp_path):
    log = write_table(tmp_path / "run.log", range(32))
    out = tmp_path / "bands.png"
    plot_ring.plot([("tt", log)], out, "test")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
