# Corners of the limits files

import pytest

from hodemir import corners

from tests.conftest import LIMITS


def test_sign_off_corners_and_the_crossing(every_corner):
    names = [corner.name for corner in every_corner]
    print(f"corners: {names}")
    assert names == ["tt", "ss_hot", "ff_cold", "slow_cold"]
    crossing = every_corner[-1]
    assert (crossing.process, crossing.temp, crossing.vdd) == ("ss", -40.0, 1.62)
    assert crossing.param("vcm") == 0.45


def test_crossing_takes_the_coldest_and_lowest_in_either_order():
    warm = corners.Corner("warm_low", "ss", 85.0, 1.5, params=(("vcm", 0.4),))
    cold = corners.Corner("cold_high", "ff", -20.0, 2.0)
    for listed in ([warm, cold], [cold, warm]):
        crossing = corners.slow_cold(listed)
        assert (crossing.temp, crossing.vdd) == (-20.0, 1.5)


def test_no_slow_corner_fails():
    with pytest.raises(corners.CornerError, match="no ss corner"):
        corners.slow_cold([corners.Corner("tt", "tt", 27.0, 1.8)])


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="no such limits file"):
        corners.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(corners.CornerError, match="not a readable TOML file"):
        corners.load(garbled)


def test_corner_without_a_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('process = "tt"', 'process = "nokit"', 1))
    with pytest.raises(corners.CornerError, match="corner tt has no known process"):
        corners.load(path)


def test_missing_parameter_fails(every_corner):
    with pytest.raises(corners.CornerError, match="no parameter 'vbias'"):
        every_corner[0].param("vbias")
