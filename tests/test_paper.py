import shutil

import pytest

from klasize import tables
from klasize.blocks import biasgen, opamp

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

TT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27.0, "vdd": 1.2}


@pytest.fixture(scope="module")
def grids(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    found = tables.Grids(folder, workers=2)
    found.at(TT)
    return found


def test_the_opamp_operating_point_on_paper_follows_ngspice(root, grids, tmp_path):
    design = opamp.load(root / "designs" / "opamp.toml")
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(opamp.netlist(design))
    simulated = opamp.operating_point(design, TT, netlist, tmp_path / "op", ibias=10e-6)
    paper = opamp.paper_point(design, TT, 10e-6, grids.at(TT))
    for name in opamp.TOPOLOGY:
        assert float(paper[name]["ids"]) == pytest.approx(simulated[name]["ids"], rel=0.05), name
        assert float(paper[name]["gm"]) == pytest.approx(simulated[name]["gm"], rel=0.05), name
    # gds sets the gain, and the drain voltages on paper are estimates
    for name in ("M2", "M4", "M6", "M7"):
        assert float(paper[name]["gds"]) == pytest.approx(simulated[name]["gds"], rel=0.25), name
    figures = opamp.model(design, paper, TT)
    assert figures["gain_db"] == pytest.approx(opamp.model(design, simulated, TT)["gain_db"], abs=1.0)


def test_the_reference_output_on_paper_follows_ngspice(root, grids, tmp_path):
    design = biasgen.load(root / "designs" / "biasgen.toml")
    netlist = tmp_path / "biasgen.spice"
    netlist.write_text(biasgen.netlist(design))
    simulated = biasgen.simulate("dc", TT, netlist, tmp_path / "dc")
    current, _op = biasgen.paper_point(design, TT, grids.at(TT))
    assert float(current) * 1e6 == pytest.approx(simulated[0], rel=0.05)
