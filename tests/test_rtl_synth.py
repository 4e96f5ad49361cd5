import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rtl_synth as rs  # noqa: E402

STAT = """
=== indaq_ctrl ===
     2809  400.45 cells
      395  149.737   DFFASRHQNx1_ASAP7_75t_R
   Chip area for module '\\indaq_ctrl': 400.450000
"""


def test_waiver_needs_a_reason(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("^ABC: Warning: x$ | \n")
    with pytest.raises(SystemExit):
        rs.read_waivers(f)


def test_waiver_filters_only_its_warning(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("# comment\n^ABC: Warning: The network is combinational.*$ | reason\n")
    waivers = rs.read_waivers(f)
    log = "ABC: Warning: The network is combinational (run fraig).\nWarning: Wire x is used but has no driver.\nok\n"
    assert rs.unwaived(rs.warnings(log), waivers) == ["Warning: Wire x is used but has no driver."]


def test_project_waivers_have_reasons():
    assert len(rs.read_waivers(ROOT / "scripts" / "rtl_waivers.txt")) == 2


def test_stat_parsed():
    assert rs.parse_stat(STAT) == (2809, 400.45, [])


def test_latch_found():
    cells, area, latches = rs.parse_stat(STAT + "        2    0.4   DHLx1_ASAP7_75t_R\n")
    assert latches == ["DHLx1"]


def test_garbled_stat_fails():
    with pytest.raises(SystemExit):
        rs.parse_stat("=== indaq_ctrl ===\n")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit):
        rs.liberty(tmp_path / "nokit", tmp_path)
