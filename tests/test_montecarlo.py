import shutil

import pytest

from klasize import montecarlo, spec
from klasize.blocks import opamp

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture
def tt(root):
    return spec.read(root / "signoff" / "opamp.limits.toml").corners[0]


def test_offset_model_within_three_standard_errors_of_40_samples(root, tt, tmp_path):
    netlist = root / "cells" / "opamp.spice"
    design = opamp.load(root / "designs" / "opamp.toml")
    values = montecarlo.offsets(netlist, tt, 40, 11, tmp_path / "mc")
    measured, error = montecarlo.sigma(values)
    op = opamp.operating_point(design, tt, netlist, tmp_path / "op")
    predicted = opamp.offset_sigma(design, op) * 1e3
    assert abs(predicted - measured) <= 3 * error, (predicted, measured, error)


def test_same_seed_gives_the_same_sigma(root, tt, tmp_path):
    netlist = root / "cells" / "opamp.spice"
    first = montecarlo.sigma(montecarlo.offsets(netlist, tt, 10, 7, tmp_path / "a"))
    second = montecarlo.sigma(montecarlo.offsets(netlist, tt, 10, 7, tmp_path / "b"))
    other = montecarlo.sigma(montecarlo.offsets(netlist, tt, 10, 8, tmp_path / "c"))
    assert first == second
    assert other != first


def test_too_few_or_broken_samples_fail():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.sigma([1.0])
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.sigma([1.0, float("nan"), 2.0])
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.offset_deck("cells/opamp.spice", {"process": "tt", "temp": 27, "vdd": 1.2}, 1, 1)
