import math
import subprocess
import sys

import numpy
import pytest

from klasize import cli, spec
from klasize.blocks import opamp, opamp_fc

from conftest import ROOT


def device(ids, gm, gds, vds, cgg=10e-15, cdd=5e-15, cjd=2e-15):
    return {"ids": ids, "gm": gm, "gds": gds, "vds": vds, "cgg": cgg, "cdd": cdd, "cjd": cjd, "sid": 0.0, "sfl": 0.0}


def hand_point():
    """Round small-signal values, each device well in saturation."""
    op = {name: device(10e-6, 100e-6, 1e-6, 0.4) for name in opamp_fc.TOPOLOGY}
    op["M1"] = op["M2"] = device(5e-6, 100e-6, 2e-6, 0.5)
    op["M9"] = op["M10"] = device(15e-6, 150e-6, 1e-6, 0.3)
    op["M11"] = op["M12"] = device(10e-6, 200e-6, 2e-6, 0.3)
    op["M13"] = op["M14"] = device(10e-6, 200e-6, 4e-6, 0.3)
    op["M15"] = op["M16"] = device(10e-6, 100e-6, 2e-6, 0.3)
    op["M6"] = device(40e-6, 400e-6, 4e-6, 0.6)
    op["M7"] = device(40e-6, 300e-6, 4e-6, 0.6)
    return op


@pytest.fixture
def hand_design(root):
    return opamp_fc.load(root / "designs" / "opamp_fc.hand.toml")


def test_gain_follows_the_cascodes_as_a_hand_calculation(hand_design):
    op = hand_point()
    corner = {"name": "tt", "res": "typ", "cap": "typ"}
    figures = opamp_fc.model(hand_design, op, corner)

    # up: gm12 ro12 (ro10 || ro2) = 100 x 1/(3 uS) = 33.3 Mohm; down: gm14 ro14 ro16 = 50 x 0.5 Mohm = 25 Mohm
    up = 100 / 3e-6
    down = 50 * 0.5e6
    rout = up * down / (up + down)
    first = 100e-6 * rout
    second = 400e-6 / 8e-6
    assert rout == pytest.approx(14.286e6, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(first * second), abs=0.01)
    assert figures["gain_db"] == pytest.approx(97.08, abs=0.01)

    # without the cascodes the first stage would give 100 uS / 3 uS, about 33 dB less
    assert figures["gain_db"] - 20 * math.log10(100e-6 / 3e-6 * second) == pytest.approx(32.6, abs=0.1)


def test_gbw_and_the_folding_pole_as_a_hand_calculation(hand_design):
    op = hand_point()
    corner = {"name": "tt", "res": "typ", "cap": "typ"}
    figures = opamp_fc.model(hand_design, op, corner)
    cc = hand_design.cc(corner)
    assert figures["gbw_mhz"] == pytest.approx(100e-6 / (2 * math.pi * cc) / 1e6, rel=1e-6)
    # on paper the grids give no gmb or source capacitance, so the stated shares of gm and cgg stand in
    c_fold = 7e-15 + 7e-15 + 0.87 * 10e-15
    assert figures["p_fold_mhz"] == pytest.approx(1.17 * 200e-6 / (2 * math.pi * c_fold) / 1e6, rel=1e-6)
    assert figures["p2_mhz"] == pytest.approx(min(figures["p2_miller_mhz"], figures["p_fold_mhz"]), rel=1e-9)

    # from a simulated operating point: gm + gmb over the source node's own capacitances and the two drains
    op["M12"] = dict(op["M12"], gmb=40e-6, css=6e-15, cgsol=2e-15, cjs=1e-15)
    figures = opamp_fc.model(hand_design, op, corner)
    assert figures["p_fold_mhz"] == pytest.approx(240e-6 / (2 * math.pi * 23e-15) / 1e6, rel=1e-6)


def headroom_verdict(limits, margin_v):
    """The headroom bound of the model on a point where M11 sits margin_v past 2 ID/gm."""
    op = hand_point()
    op["M11"] = device(10e-6, 200e-6, 2e-6, 2 * 10e-6 / 200e-6 + margin_v)
    figures = {"headroom_mv": opamp_fc.headroom(op) * 1e3}
    bounds = {"headroom": opamp_fc.paper_limits(limits)["headroom"]}
    return opamp.judge(bounds, [("tt", figures)])["headroom"]


def test_a_device_just_out_of_its_headroom_fails(root):
    limits = spec.read(root / "signoff" / "opamp_fc.limits.toml")
    bound_mv = 1000 * opamp_fc.HEADROOM_MARGIN_V
    label, value, margin, *_ = headroom_verdict(limits, opamp_fc.HEADROOM_MARGIN_V - 0.001)
    assert margin < 0 and value == pytest.approx(bound_mv - 1)
    label, value, margin, *_ = headroom_verdict(limits, opamp_fc.HEADROOM_MARGIN_V + 0.001)
    assert margin > 0 and value == pytest.approx(bound_mv + 1)


def test_headroom_is_the_least_device_in_either_order():
    op = {name: dict(values, vds=1.0) for name, values in hand_point().items()}

    # M9 has 2 ID/gm = 0.2 V and M13 0.1 V
    op["M9"]["vds"], op["M13"]["vds"] = 0.30, 0.16
    assert opamp_fc.headroom(op) == pytest.approx(0.06)
    op["M9"]["vds"], op["M13"]["vds"] = 0.24, 0.18
    assert opamp_fc.headroom(op) == pytest.approx(0.04)


def test_simulated_headroom_is_the_least_probe(hand_design):
    figures = {f"{quantity}_{name.lower()}": 1e-4 for quantity, name in opamp_fc.OFFSET_PROBES}
    figures.update({f"headroom_{name.lower()}": 0.2 for name in opamp_fc.HEADROOM_DEVICES})
    figures["headroom_m12"] = 0.01
    assert opamp.derived(hand_design, figures, opamp_fc)["headroom_mv"] == pytest.approx(10.0)
    del figures["headroom_m12"]
    with pytest.raises(KeyError):
        opamp.derived(hand_design, figures, opamp_fc)


def test_the_hand_point_netlist_has_every_device(hand_design):
    text = opamp_fc.netlist(hand_design)
    assert text.startswith("* opamp_fc: folded-cascode op-amp")
    assert ".subckt opamp_fc INP INN OUT IBIAS VDD VSS" in text
    for name, device in hand_design.devices.items():
        for instance in device.instances():
            assert f"\n{instance} " in text


def test_a_design_file_of_another_block_fails(root):
    with pytest.raises(opamp.DesignError, match="not 'opamp_fc'"):
        opamp_fc.load(root / "designs" / "opamp.toml")
    with pytest.raises(opamp.DesignError, match="not 'opamp'"):
        opamp.load(root / "designs" / "opamp_fc.hand.toml")


def test_a_garbled_design_file_fails(tmp_path, root):
    text = (root / "designs" / "opamp_fc.hand.toml").read_text()
    path = tmp_path / "opamp_fc.toml"
    path.write_text(text.replace("[device.M13]", "[device.M99]"))
    with pytest.raises(opamp.DesignError):
        opamp_fc.load(path)
    path.write_text(text.replace("w = ", "w = wide", 1))
    with pytest.raises(opamp.DesignError):
        opamp_fc.load(path)


def test_a_block_that_does_not_exist_fails(root):
    done = subprocess.run([sys.executable, "-m", "klasize", "size", "noblock", "--hand"], cwd=root,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "unknown block 'noblock'" in done.stderr
    assert "opamp_fc" in cli.BLOCKS


def test_search_values_round_trip_through_a_design(hand_design):
    params = opamp_fc.params_of(hand_design)
    again = opamp_fc.design_from(params, hand_design.ibias_range_ua)
    assert opamp_fc.params_of(again) == params
    values = numpy.array([[params[name] for name in opamp_fc.SPACE]] * 2)
    stacked = opamp_fc.stacked(values)
    assert numpy.allclose(stacked.drawn_area_um2(), again.drawn_area_um2())
