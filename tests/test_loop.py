import shutil

import pytest

from klasize import ngspice, spec
from klasize.blocks import opamp

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_probe_agrees_with_the_broken_loop(root, tmp_path, corner_name):
    corner = {c["name"]: c for c in spec.read(root / "signoff" / "opamp.limits.toml").corners}[corner_name]
    netlist = root / "cells" / "opamp.spice"
    probe = opamp.simulate("loop", corner, netlist, tmp_path / "probe")
    deck = ngspice.with_header(opamp.open_loop_deck(), opamp.header(corner, netlist))
    broken = ngspice.expect(ngspice.run(deck, tmp_path / "broken"), ["gain_db", "gbw_mhz"])
    assert abs(probe["gain_db"] - broken["gain_db"]) <= 1.0
    assert probe["gbw_mhz"] == pytest.approx(broken["gbw_mhz"], rel=0.05)


def test_bench_figures_come_back_at_tt(root, tmp_path):
    tt = spec.read(root / "signoff" / "opamp.limits.toml").corners[0]
    netlist = root / "cells" / "opamp.spice"
    for bench in opamp.BENCHES:
        figures = opamp.simulate(bench, tt, netlist, tmp_path / bench)
        assert set(figures) == set(opamp.BENCHES[bench].figures)


def test_dc_supply_current_counts_the_bias_input(root, tmp_path):
    tt = spec.read(root / "signoff" / "opamp.limits.toml").corners[0]
    netlist = root / "cells" / "opamp.spice"
    design = opamp.load(root / "designs" / "opamp.toml")
    dc = opamp.simulate("dc", tt, netlist, tmp_path / "dc")
    op = opamp.operating_point(design, tt, netlist, tmp_path / "op")
    branches = op["M5"]["ids"] + op["M7"]["ids"] + op["M8"]["ids"]
    assert dc["idd_ua"] == pytest.approx(branches * 1e6, rel=0.01)
    assert op["M8"]["ids"] == pytest.approx(10e-6, rel=0.01)
