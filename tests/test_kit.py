import pytest

from indaq import kit


def test_corners_come_from_the_limits():
    assert kit.CORNERS["ss"] == dict(process="ss", vdd=0.665, temp=105, rscale=1.2, cscale=1.2)
    assert kit.CORNERS["ff"]["temp"] == 0 and kit.CORNERS["tt"]["vdd"] == 0.7


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(KeyError):
        kit.corners(path)
