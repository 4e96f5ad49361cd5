import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from loop_full_agreement import record, ring_points  # noqa: E402

LOG = """loop: ring band 20 at 0.350 V: 6.100 GHz
loop: ring band 21 at 0.322 V: 6.280 GHz
loop: ring band 21 at 0.362 V: 6.474 GHz
loop: ring band 21 at 0.342 V: 6.376 GHz
"""


def test_ring_points_keep_the_band_in_rising_control():
    vctrl, hz = ring_points(LOG, 21)
    assert vctrl == [0.322, 0.342, 0.362]
    assert hz == pytest.approx([6.280e9, 6.376e9, 6.474e9])


def test_ring_points_fail_short_of_three():
    with pytest.raises(ValueError, match="1 ring points of band 20"):
        ring_points(LOG, 20)


def test_record_fails_without_the_lock_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        record(tmp_path, LOG, ROOT / "model" / "indaq_params_tt.txt", "tt", 1)
