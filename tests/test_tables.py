import shutil

import pytest

from klasize import tables
from klasize.blocks import opamp


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("tables")
    tables.build(folder)
    return folder


def test_tables_hold_every_length(built):
    for kind in ("nmos", "pmos"):
        table = tables.load(built, kind)
        assert table["gm"].shape == (len(tables.LENGTHS_UM), len(table["vgs"]))


def test_weak_inversion_slope_at_one_point(built):
    # gm/ID tops out near 1/(n UT): 27.6 to 35.2 per volt at 27 C for n of 1.4 down to 1.1
    table = tables.load(built, "nmos")
    ratio = table["gm"][4] / table["ids"][4]
    assert 27.6 < ratio[1:].max() < 35.2


def test_gm_id_lookup_and_its_limits(built):
    table = tables.load(built, "nmos")
    point = tables.at_gm_id(table, 3.0, 12.0)
    assert 0.3 < point["vgs"] < 0.45
    with pytest.raises(tables.TableError, match="above the peak"):
        tables.at_gm_id(table, 3.0, 60.0)
    with pytest.raises(tables.TableError, match="not swept"):
        tables.at_gm_id(table, 2.5, 12.0)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(tables.TableError, match="klasize tables"):
        tables.load(tmp_path, "nmos")
    bad = tmp_path / "sweep.txt"
    bad.write_text("v-sweep @n.x0.nsg13_lv_nmos[ids]\n0.0 1e-12\n0.01 garbled\n")
    with pytest.raises(tables.TableError):
        tables.read_sweep(bad, "nmos")


def test_committed_design_holds_on_paper(root, tmp_path):
    from klasize import spec

    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    limits = spec.read(root / "signoff" / "opamp.limits.toml")
    design = opamp.load(root / "designs" / "opamp.toml")
    evaluations = opamp.evaluate_paper(design, limits.points(), tmp_path, workers=2)
    verdicts = opamp.judge(opamp.paper_limits(limits), evaluations)
    assert len(evaluations) == 7 * 3
    assert all(verdict[2] >= 0 for verdict in verdicts.values()), verdicts
