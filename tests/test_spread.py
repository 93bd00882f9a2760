import math

import pytest

from vband_model import spread

CORNERS = ["tt", "ss", "ff"]


def test_spread_is_highest_less_lowest():
    assert spread.spread({"tt": 24.0, "ss": 17.5, "ff": 29.0}, CORNERS) == pytest.approx(11.5)


@pytest.mark.parametrize("gains", [{"tt": 20.0, "ss": 14.0, "ff": 30.0}, {"tt": 20.0, "ss": 30.0, "ff": 14.0}])
def test_spread_in_either_order(gains):
    assert spread.spread(gains, CORNERS) == pytest.approx(16.0)


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="no gain at ff"):
        spread.spread({"tt": 24.0, "ss": 17.5}, CORNERS)


def test_gain_not_a_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        spread.spread({"tt": 24.0, "ss": math.nan, "ff": 29.0}, CORNERS)


def test_printed_value():
    assert spread.printed("noise\ngain_db = 23.5\ncode = 6\n", "gain_db") == 23.5


@pytest.mark.parametrize("log", ["code = 6\n", "gain_db = 23.5\ngain_db = 23.6\n", "gain_db = nan\n"])
def test_printed_value_missing_or_garbled_fails(log):
    with pytest.raises(RuntimeError):
        spread.printed(log, "gain_db")
