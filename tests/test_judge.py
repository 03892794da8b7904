import math

import pytest

from klasize import spec
from klasize.blocks import opamp


@pytest.fixture
def bounds(root):
    return opamp.paper_limits(spec.read(root / "signoff" / "opamp.limits.toml"))


def test_paper_bounds_keep_the_extraction_margins(bounds):
    assert bounds["gain"] == ("gain_db", 57.0, None)
    assert bounds["pm"] == ("pm_deg", 63.0, None)
    assert bounds["gbw"] == ("gbw_mhz", 10.0, None)
    assert bounds["idd"] == ("idd_ua", None, 150.0)
    assert bounds["offset_sigma"] == ("offset_mv", None, 1.6)
    assert bounds["area"] == ("bbox_um2", None, 5100.0)


def good():
    return {"gain_db": 60.0, "gbw_mhz": 15.0, "pm_deg": 70.0, "idd_ua": 90.0, "offset_mv": 1.0, "bbox_um2": 4000.0}


@pytest.mark.parametrize("figure, value", [
    ("gain_db", 56.999), ("gbw_mhz", 9.999), ("pm_deg", 62.999),
    ("idd_ua", 150.001), ("offset_mv", 1.601), ("bbox_um2", 5100.1),
])
def test_just_past_each_bound_fails(bounds, figure, value):
    figures = good()
    figures[figure] = value
    verdicts = opamp.judge(bounds, [("tt", figures)])
    failed = [row for row, verdict in verdicts.items() if verdict[2] < 0]
    assert len(failed) == 1 and bounds[failed[0]][0] == figure


def test_at_each_bound_passes(bounds):
    figures = {"gain_db": 57.0, "gbw_mhz": 10.0, "pm_deg": 63.0, "idd_ua": 150.0, "offset_mv": 1.6, "bbox_um2": 5100.0}
    verdicts = opamp.judge(bounds, [("tt", figures)])
    assert all(verdict[2] >= 0 for verdict in verdicts.values())


def test_worst_point_in_both_orders(bounds):
    low = good()
    low["gain_db"], low["idd_ua"] = 58.0, 95.0
    high = good()
    high["gain_db"], high["idd_ua"] = 61.0, 120.0
    for order in ([("a", low), ("b", high)], [("b", high), ("a", low)]):
        verdicts = opamp.judge(bounds, order)
        assert verdicts["gain"][0] == "a" and verdicts["gain"][1] == 58.0
        assert verdicts["idd"][0] == "b" and verdicts["idd"][1] == 120.0


def test_missing_or_non_finite_figure_fails(bounds):
    figures = good()
    del figures["pm_deg"]
    assert opamp.judge(bounds, [("tt", figures)])["pm"][2] == -math.inf
    figures = good()
    figures["pm_deg"] = float("nan")
    assert opamp.judge(bounds, [("tt", figures)])["pm"][2] == -math.inf
    assert opamp.judge(bounds, [])["pm"][2] == -math.inf
