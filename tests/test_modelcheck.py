import argparse
import io
import json
import math
import shutil

import numpy as np
import pytest

from klasize import modelcheck, ngspice, spec
from klasize.blocks import opamp, opamp_fc

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

GBW_HZ = 16.6e6


def check_model(*argv, block="opamp"):
    top = argparse.ArgumentParser(prog="klasize")
    modelcheck.register(top.add_subparsers(dest="command", required=True))
    args = top.parse_args(["check-model", block, *argv])
    return args.run(args)


def corners(root, block="opamp"):
    return spec.read(root / "signoff" / f"{block}.limits.toml").corners


# rational fit

def test_fit_returns_known_poles_and_zeros():
    gain, p1, p2, p3 = 1400.0, 13e3, 50e6, 110e6
    z_rhp, z_input, z_lhp = 170e6, 185e6, -300e6
    frequency = np.logspace(1, 9, 321)
    s = 2j * math.pi * frequency
    response = gain * (1 - s / (2 * math.pi * z_rhp)) * (1 - s / (2 * math.pi * z_input))
    response *= (1 - s / (2 * math.pi * z_lhp))
    response /= (1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)) * (1 + s / (2 * math.pi * p3))

    result = modelcheck.fit(frequency, response)
    figures = modelcheck.loop_figures(result)
    assert result.error < 1e-6
    assert figures["a0"] == pytest.approx(gain, rel=0.02)
    assert figures["p1_mhz"] == pytest.approx(p1 / 1e6, rel=0.02)
    assert figures["p2_mhz"] == pytest.approx(p2 / 1e6, rel=0.02)
    assert figures["z_mhz"] == pytest.approx(z_rhp / 1e6, rel=0.02)
    poles = sorted(abs(pole) for pole in result.poles_hz())
    zeros = sorted(result.zeros_hz(), key=abs)
    assert poles[2] == pytest.approx(p3, rel=0.02)
    assert zeros[2].real == pytest.approx(z_lhp, rel=0.02)


def poles_and_zeros(frequency, gain, poles, zeros):
    s = 2j * math.pi * frequency
    response = gain * np.ones_like(s)
    for pole in poles:
        response /= 1 + s / (2 * math.pi * pole)
    for zero in zeros:
        response *= 1 - s / (2 * math.pi * zero)
    return response


def test_fit_keeps_three_poles_where_they_suffice():
    frequency = np.logspace(1, 9, 321)
    response = poles_and_zeros(frequency, 1400.0, [13e3, 50e6, 110e6], [170e6, 185e6, -300e6])
    result = modelcheck.fit_lowest(frequency, response)
    assert len(result.denominator) == 4
    assert result.error <= modelcheck.FIT_ERROR_MAX


def test_fit_order_is_raised_until_the_response_is_held():
    # the folded cascode's fold and mirror nodes add poles that three do not hold
    frequency = np.logspace(1, 9, 321)
    response = poles_and_zeros(frequency, 14000.0, [1.3e3, 30e6, 150e6, 400e6, 900e6], [72e6, -520e6, 1.9e9])
    assert modelcheck.fit(frequency, response).error > modelcheck.FIT_ERROR_MAX
    result = modelcheck.fit_lowest(frequency, response)
    assert 4 <= len(result.denominator) - 1 <= modelcheck.FIT_ORDER_MAX
    assert result.error <= modelcheck.FIT_ERROR_MAX
    assert modelcheck.loop_figures(result)["p2_mhz"] == pytest.approx(30, rel=0.02)


def test_response_that_no_order_holds_fails():
    frequency = np.logspace(1, 9, 321)
    response = poles_and_zeros(frequency, 1000.0, [20e3, 60e6], [200e6])
    response *= 1 + 0.05 * np.random.default_rng(1).standard_normal(len(frequency))
    with pytest.raises(ngspice.SimulationError, match="misses the response by more than 2%"):
        modelcheck.fit_lowest(frequency, response)


@pytest.mark.parametrize("fixed, moving", [(268e6, 516e6), (516e6, 268e6)])
def test_zero_of_cc_is_the_one_that_moves(fixed, moving):
    zeros = [complex(fixed, 0), complex(moving, 0)]
    scaled = [complex(fixed * 1.01, 0), complex(moving / 1.09, 0)]
    assert modelcheck.cc_zero(zeros, scaled, 1.1) == complex(moving, 0)
    assert modelcheck.cc_zero(zeros[::-1], scaled[::-1], 1.1) == complex(moving, 0)


def test_close_zeros_are_paired_one_to_one():
    zeros = [complex(169.4e6, 0), complex(175.5e6, 0)]
    scaled = [complex(148.4e6, 0), complex(183.5e6, 0)]
    assert modelcheck.cc_zero(zeros, scaled, 1.1) == zeros[0]
    assert modelcheck.cc_zero(zeros[::-1], scaled[::-1], 1.1) == zeros[0]
    assert modelcheck.cc_zero(zeros, scaled + [complex(900e6, 0)], 1.1) == zeros[0]


def test_no_zero_moving_with_cc_is_a_failed_run():
    zeros = [complex(268e6, 0), complex(516e6, 0)]
    with pytest.raises(ngspice.SimulationError, match="moves with Cc"):
        modelcheck.cc_zero(zeros, [complex(266e6, 0), complex(516e6 / 1.02, 0)], 1.1)
    assert modelcheck.cc_zero(zeros, [complex(266e6, 0), complex(516e6 / 1.03, 0)], 1.1) == zeros[1]


def test_cc_is_scaled_in_area(root):
    text = (root / "cells" / "opamp.spice").read_text()
    scaled = modelcheck.scale_cc(text, 2.25)
    line = next(line for line in scaled.splitlines() if line.startswith("XCC"))
    original = next(line for line in text.splitlines() if line.startswith("XCC"))
    width = float(original.split("w=")[1].split("u")[0])
    assert f"w={width * 1.5:.4g}u" in line
    with pytest.raises(modelcheck.CheckError):
        modelcheck.scale_cc(text.replace("XCC", "XCX"), 1.5)


def test_closed_loop_poles_are_the_roots_of_one_plus_t():
    gain, p1, p2, z = 1000.0, 20e3, 60e6, 200e6
    frequency = np.logspace(1, 9, 161)
    s = 2j * math.pi * frequency
    response = gain * (1 - s / (2 * math.pi * z)) / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    result = modelcheck.fit(frequency, response, zeros=1, poles=2)

    # (1 + s/p1)(1 + s/p2) + A0 (1 - s/z) in s/(2 pi), highest power first
    expected = np.roots([1 / (p1 * p2), 1 / p1 + 1 / p2 - gain / z, 1 + gain])
    found = result.closed_loop_poles_hz()
    for root in expected:
        assert min(abs(found - root)) < 1e-3 * abs(root)


# netlist copy

def test_rz_is_replaced_by_a_zero_volt_source(root):
    text = opamp.netlist(opamp.load(root / "designs" / "opamp.toml"))
    shorted = modelcheck.short_rz(text)
    assert "rppd" not in shorted
    assert "VRZ n1 nz 0" in shorted
    assert shorted.replace("VRZ n1 nz 0\n", "") == "".join(
        line + "\n" for line in text.splitlines() if not line.startswith("XRZ "))


def test_netlist_without_rz_is_refused():
    with pytest.raises(modelcheck.CheckError, match="XRZ"):
        modelcheck.short_rz(".subckt opamp INP INN OUT IBIAS VDD VSS\n.ends opamp\n")


def test_rz_and_cc_keep_their_own_nets():
    text = "XRZ na nb VSS rppd w=0.5u l=20u\nXCC nb no cap_cmim w=20u l=20u\n"
    assert modelcheck.passive_nodes(text) == (("na", "nb"), ("nb", "no"))
    assert modelcheck.short_rz(text).splitlines()[0] == "VRZ na nb 0"
    assert modelcheck.scale_cc(text, 2.25).splitlines()[1] == "XCC nb no cap_cmim w=30u l=30u"
    with pytest.raises(modelcheck.CheckError, match="XCC"):
        modelcheck.passive_nodes(text.splitlines()[0] + "\n")


# pz reader

def test_pz_give_up_is_a_failed_run(cases):
    # ngspice 45 on the committed design at tt, Rz shorted
    result = ngspice.parse((cases / "pz_iteration_limit.out").read_text())
    with pytest.raises(ngspice.SimulationError, match="giving up"):
        modelcheck.read_pz(result, GBW_HZ)


def test_pz_without_a_pole_between_gbw_and_ten_gbw_is_a_failed_run(cases):
    # written printout, poles at 9.5 MHz and from 1.2 GHz up only
    result = ngspice.parse((cases / "pz_no_pole_in_band.out").read_text())
    with pytest.raises(ngspice.SimulationError, match="no pole between GBW"):
        modelcheck.read_pz(result, GBW_HZ)


def test_pz_with_right_half_plane_poles_is_a_failed_run(cases):
    # ngspice 45 on the committed design at ss_hot: no warning, 60 of 87 poles in the right half plane
    result = ngspice.parse((cases / "pz_spurious_poles.out").read_text())
    with pytest.raises(ngspice.SimulationError, match="right half plane"):
        modelcheck.read_pz(result, 11.3e6)


def test_pz_in_band_pair_is_read_and_matched(cases):
    # written printout with the pair and real pole of the fitted closed loop at tt
    result = ngspice.parse((cases / "pz_clean.out").read_text())
    found = modelcheck.read_pz(result, GBW_HZ)
    assert sorted(round(abs(pole) / 1e6, 1) for pole in found) == [27.5, 129.9]
    fitted = [complex(-9.7591e7, 1.42622e8) / (2 * math.pi), complex(-9.7591e7, -1.42622e8) / (2 * math.pi),
              complex(-8.16188e8, 0) / (2 * math.pi)]
    target = modelcheck.fitted_target(fitted, GBW_HZ)
    nearest = modelcheck.nearest_pole(target, found)
    assert abs(nearest) / abs(target) == pytest.approx(1.0, abs=0.01)


# linearised follower

DEVICE = {
    "gm": 1e-4, "gmb": 2e-5, "gds": 1e-6, "cgsol": 2e-15, "cgdol": 1e-15, "cjd": 3e-15, "cjs": 4e-15,
    "cdg": 12e-15, "cds": -10e-15, "cdb": 2e-15,
    "cgd": 2e-15, "cgs": 40e-15, "cgb": 6e-15,
    "csd": 1e-15, "csg": 30e-15, "csb": 5e-15,
    "cbd": 1e-15, "cbg": 8e-15, "cbs": 3e-15,
}


def test_linear_device_lines():
    lines, sensed = modelcheck.linear_element_lines("XM1A", ("n2", "INN", "tail", "VSS"), DEVICE)
    assert lines == [
        "GXM1A_gm n2 tail INN tail 0.0001",
        "GXM1A_gmb n2 tail VSS tail 2e-05",
        "GXM1A_gds n2 tail n2 tail 1e-06",
        "CXM1A_dg n2 INN 8e-15",
        "CXM1A_ds n2 tail -4.5e-15",
        "CXM1A_db n2 VSS 4.5e-15",
        "CXM1A_gs INN tail 3.7e-14",
        "CXM1A_gb INN VSS 7e-15",
        "CXM1A_sb tail VSS 8e-15",
        "FXM1A_dg n2 0 VS_INN -0.005",
        "FXM1A_ds n2 0 VS_tail 0.0055",
        "FXM1A_db n2 0 VS_VSS -0.0005",
        "FXM1A_gd INN 0 VS_n2 0.005",
        "FXM1A_gs INN 0 VS_tail -0.005",
        "FXM1A_gb INN 0 VS_VSS 0.001",
        "FXM1A_sd tail 0 VS_n2 -0.0055",
        "FXM1A_sg tail 0 VS_INN 0.005",
        "FXM1A_sb tail 0 VS_VSS -0.001",
        "FXM1A_bd VSS 0 VS_n2 0.0005",
        "FXM1A_bg VSS 0 VS_INN -0.001",
        "FXM1A_bs VSS 0 VS_tail 0.001",
    ]
    assert sensed == ["INN", "tail", "VSS", "n2"]


def test_linear_device_on_shared_nodes_has_no_element_across_one_node():
    lines, sensed = modelcheck.linear_element_lines("XM3A", ("n2", "n2", "VDD", "VDD"), DEVICE)
    assert [line.split()[0] for line in lines] == [
        "GXM3A_gm", "GXM3A_gds", "CXM3A_ds", "CXM3A_db", "CXM3A_gs", "CXM3A_gb",
        "FXM3A_ds", "FXM3A_db", "FXM3A_gs", "FXM3A_gb", "FXM3A_sd", "FXM3A_sg", "FXM3A_bd", "FXM3A_bg"]
    assert "GXM3A_gm n2 VDD n2 VDD 0.0001" in lines
    assert "CXM3A_ds n2 VDD -4.5e-15" in lines
    assert sensed == ["VDD", "n2"]


def point_of(design, skip=None, block=opamp):
    devices = {}
    for name in block.TOPOLOGY:
        for instance in design.devices[name].instances():
            devices[instance] = {quantity: value for quantity, value in DEVICE.items() if (instance, quantity) != skip}
    return {"cc_ohm": 0.055, "cc_farad": 3.675e-13, "devices": devices}


def test_linear_netlist_holds_every_instance(root):
    design = opamp.load(root / "designs" / "opamp.toml")
    text = modelcheck.linear_netlist(design, point_of(design))
    instances = [instance for device in design.devices.values() for instance in device.instances()]
    for instance in instances:
        assert f"G{instance}_gds " in text
    assert "rppd" not in text and "cap_cmim" not in text and "sg13_lv" not in text
    assert "VRZ n1 nz 0\nRCC nz ncc 0.055\nCCC ncc OUT 3.675e-13\n.ends opamp\n" in text
    for node in ("INN", "tail", "n1", "n2", "OUT", "IBIAS"):
        assert f"VS_{node} zs_{node} 0 0" in text


def test_linear_netlist_of_the_folded_cascode(root):
    design = opamp_fc.load(root / "designs" / "opamp_fc.hand.toml")
    text = modelcheck.linear_netlist(design, point_of(design, block=opamp_fc), block=opamp_fc)
    assert text.splitlines()[1] == ".subckt opamp_fc INP INN OUT IBIAS VDD VSS"
    for name in opamp_fc.TOPOLOGY:
        for instance in design.devices[name].instances():
            assert f"G{instance}_gds " in text
    for node in ("f1", "f2", "d11", "x1", "x2", "pb", "pc", "nc", "n1", "OUT"):
        assert f"VS_{node} zs_{node} 0 0" in text
    assert "VRZ n1 nz 0\nRCC nz ncc 0.055\nCCC ncc OUT 3.675e-13\n.ends opamp_fc\n" in text
    deck = modelcheck.linear_op_deck(design, opamp_fc)
    assert "xdut inp out out ibias vdd vss opamp_fc" in deck
    assert "let xm9c_cgd = @n.xdut.xm9c.nsg13_lv_pmos[cgd]" in deck


def test_missing_operating_point_quantity_fails(root):
    design = opamp.load(root / "designs" / "opamp.toml")
    with pytest.raises(modelcheck.CheckError, match="XM6: the operating point has no cgdol"):
        modelcheck.linear_netlist(design, point_of(design, skip=("XM6", "cgdol")))
    point = point_of(design)
    del point["cc_farad"]
    with pytest.raises(modelcheck.CheckError, match="Cc: the operating point has no cc_farad"):
        modelcheck.linear_netlist(design, point)
    point = point_of(design)
    point["devices"]["XM7"]["cbs"] = math.nan
    with pytest.raises(modelcheck.CheckError, match="XM7: cbs is not a finite number"):
        modelcheck.linear_netlist(design, point)


def test_missing_quantity_in_the_operating_point_printout_fails(root, tmp_path, monkeypatch):
    design = opamp.load(root / "designs" / "opamp.toml")
    deck = modelcheck.linear_op_deck(design)
    printed = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
    assert "xm1a_cdg" in printed and "cc_farad" in printed
    text = "\n".join(f"{name} = 1e-15" for name in printed if name != "xm4b_cjd")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: ngspice.parse(text))
    with pytest.raises(ngspice.SimulationError, match="xm4b_cjd: missing"):
        modelcheck.linear_point(design, corners(root)[0], tmp_path / "opamp.spice", tmp_path)


def single_pole(gain, pole_hz, scale=1.0):
    frequency = np.logspace(1, 9, 321)
    return frequency, scale * gain / (1 + 1j * frequency / pole_hz)


@pytest.mark.parametrize("scale", [1.019, 1 / 1.019])
def test_linear_loop_just_inside_two_percent_is_held(scale):
    real = single_pole(1000, 20e3)
    gbw_hz = modelcheck.unity_hz(*real)
    crossing, deviation = modelcheck.hold_to_real(real, single_pole(1000, 20e3, scale), gbw_hz)
    assert crossing / gbw_hz == pytest.approx(scale, rel=1e-3)
    assert deviation == pytest.approx(abs(scale - 1), rel=1e-6)


@pytest.mark.parametrize("scale", [1.021, 1 / 1.021])
def test_linear_gbw_just_past_two_percent_fails(scale):
    real = single_pole(1000, 20e3)
    with pytest.raises(ngspice.SimulationError, match="GBW"):
        modelcheck.hold_to_real(real, single_pole(1000, 20e3, scale), modelcheck.unity_hz(*real))


def test_linear_response_off_below_ten_gbw_fails():
    real = single_pole(1000, 20e3)
    gbw_hz = modelcheck.unity_hz(*real)
    frequency, response = real

    # a pole at 8 GBW leaves the crossing in place but not the response below 10 GBW
    extra = response / (1 + 1j * frequency / (8 * gbw_hz))
    with pytest.raises(ngspice.SimulationError, match="differs from the real one"):
        modelcheck.hold_to_real(real, (frequency, extra), gbw_hz)

    # the same pole at 1000 GBW is only 1 percent off at 10 GBW
    above = response / (1 + 1j * frequency / (1000 * gbw_hz))
    crossing, deviation = modelcheck.hold_to_real(real, (frequency, above), gbw_hz)
    assert deviation < 0.02


def test_linear_response_on_another_sweep_fails():
    real = single_pole(1000, 20e3)
    frequency, response = real
    with pytest.raises(ngspice.SimulationError, match="different sweeps"):
        modelcheck.hold_to_real(real, (frequency[:-1], response[:-1]), modelcheck.unity_hz(*real))


@needs_ngspice
def test_linear_pz_on_an_rc_ladder(tmp_path):
    # INP to OUT through 10k, 1p, 10k, with the deck's 2 pF on OUT and INP held by
    # the pz input: s^2 R1 R2 C1 C2 + s (R1 C1 + R2 C2 + R1 C2) + 1 = 0 gives
    # -2.1922e7 and -2.2808e8 rad/s (3.4889 and 36.300 MHz)
    ladder = tmp_path / "ladder.spice"
    ladder.write_text("\n".join([
        "* rc ladder in place of the op-amp",
        ".subckt opamp INP INN OUT IBIAS VDD VSS",
        "R1 INP mid 10k",
        "C1 mid VSS 1p",
        "R2 mid OUT 10k",
        "RB IBIAS VSS 1k",
        ".ends opamp",
        "",
    ]))
    result = ngspice.run(modelcheck.pz_deck(ladder), tmp_path / "pz")
    poles = [complex(float(real), float(imaginary)) / (2 * math.pi)
             for real, imaginary in modelcheck.POLE_LINE.findall(result.log)]
    assert not result.failures, result.failures
    assert len(poles) == 2
    expected = np.roots([1e8 * 2e-24, 1e-8 + 2e-8 + 2e-8, 1]) / (2 * math.pi)
    for found, root in zip(sorted(poles, key=abs), sorted(expected, key=abs)):
        assert abs(found.imag) < 1e-6 * abs(root)
        assert found.real == pytest.approx(root, rel=2e-4)
    band = modelcheck.read_pz(result, 3e6)
    assert [round(abs(pole) / 1e6, 3) for pole in band] == [3.489]


# poles from the MNA matrices

def stand_in(folder, lines):
    """A subcircuit named opamp made of the given element lines, for pz_deck to wrap."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "stand_in.spice"
    netlist.write_text("\n".join(["* stand-in for the op-amp", ".subckt opamp INP INN OUT IBIAS VDD VSS", *lines,
                                  "RB IBIAS VSS 1k", ".ends opamp", ""]))
    return netlist


def stand_in_deck(folder, lines):
    deck = folder / "deck.sp"
    deck.write_text(modelcheck.pz_deck(stand_in(folder, lines)))
    return deck


LADDER = ["R1 INP mid 10k", "C1 mid VSS 1p", "R2 mid OUT 10k"]


@pytest.mark.parametrize("first_ohm, second_ohm", [(10e3, 1e3), (1e3, 10e3)])
def test_eigen_poles_of_two_buffered_sections(tmp_path, first_ohm, second_ohm):
    # E1 keeps the sections apart, so each pole is 1/(2 pi R C). INP is held by the pz
    # input and the deck's 2 pF on OUT is the second section's capacitor
    deck = stand_in_deck(tmp_path, [f"R1 INP a {first_ohm:g}", "C1 a VSS 1p", "E1 b VSS a VSS 1",
                                    f"R2 b OUT {second_ohm:g}"])
    expected = [-1 / (2 * math.pi * first_ohm * 1e-12), -1 / (2 * math.pi * second_ohm * 2e-12)]
    poles = modelcheck.eigen_poles(deck, 10e6)
    assert len(poles) == 2
    for found, root in zip(sorted(poles, key=abs), sorted(expected, key=abs)):
        assert abs(found.imag) < 1e-9 * abs(root)
        assert found.real == pytest.approx(root, rel=1e-9)


def test_eigen_poles_of_the_rc_ladder(tmp_path):
    # the ladder of test_linear_pz_on_an_rc_ladder, 3.4889 and 36.300 MHz
    deck = stand_in_deck(tmp_path, LADDER)
    expected = np.roots([1e8 * 2e-24, 1e-8 + 2e-8 + 2e-8, 1]) / (2 * math.pi)
    poles = modelcheck.eigen_poles(deck, 3e6)
    assert len(poles) == 2
    for found, root in zip(sorted(poles, key=abs), sorted(expected, key=abs)):
        assert abs(found.imag) < 1e-9 * abs(root)
        assert found.real == pytest.approx(root, rel=1e-9)


def test_eigen_poles_of_controlled_sources(tmp_path):
    # F1 draws three times the current of R1 out of node a and G1 adds 0.2 mS at node b, so
    # the poles are (1 + 3)/(10k 1p) and (0.1m + 0.2m)/1p rad/s. The pz input is a current
    # and is left open. A sign slip in either source would put its pole in the right half plane.
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "controlled sources", "Ca a 0 1p", "VS a a2 0", "R1 a2 0 10k", "F1 a 0 VS 3",
        "Cb b 0 1p", "Rb b 0 10k", "G1 b 0 b 0 0.2m",
        ".control", "pz a 0 b 0 cur pol", ".endc", ".end", ""]))
    poles = sorted(modelcheck.eigen_poles(deck, 10e6), key=abs)
    assert len(poles) == 2
    assert poles[0] == pytest.approx(-3e8 / (2 * math.pi), rel=1e-9)
    assert poles[1] == pytest.approx(-4e8 / (2 * math.pi), rel=1e-9)


@pytest.mark.parametrize("line, message", [
    ("L1 a VSS 1u", "element L1 is of a kind the eigen method does not take"),
    ("M1 a INP VSS VSS sg13_lv_nmos w=1u l=1u", "element M1 is of a kind the eigen method does not take"),
    ("C2 a VSS", "expected one value after the nodes of C2"),
    ("R3 a VSS abc", "'abc' is not a number"),
    ("G2 a VSS INP", "G2 needs 4 nodes"),
    ("F2 a VSS VNONE 2", "reads the current of vnone, which is no voltage source"),
    (".model nch nmos", "does not take the .model card"),
    (".ends opamp", ".ends with no .subckt open"),
])
def test_eigen_refuses_a_netlist_it_cannot_read(tmp_path, line, message):
    deck = stand_in_deck(tmp_path, ["R1 INP a 10k", "C1 a VSS 1p", line, "R2 a OUT 1k"])
    with pytest.raises(modelcheck.CheckError, match=message) as caught:
        modelcheck.eigen_poles(deck, 10e6)
    assert "stand_in.spice:" in str(caught.value)


@pytest.mark.parametrize("lines", [["C9 lone afloat 1p"], ["V9 mid VSS 0", "V8 mid VSS 0"]])
def test_eigen_refuses_a_singular_netlist(tmp_path, lines):
    deck = stand_in_deck(tmp_path, LADDER + lines)
    with pytest.raises(modelcheck.CheckError, match="singular"):
        modelcheck.eigen_poles(deck, 10e6)


def test_eigen_needs_the_pz_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("no analysis\nR1 a 0 1k\nC1 a 0 1p\n.end\n")
    with pytest.raises(modelcheck.CheckError, match="no pz analysis"):
        modelcheck.eigen_poles(deck, 10e6)
    deck.write_text("input on no element\nR1 a 0 1k\nC1 a 0 1p\n.pz b 0 a 0 vol pol\n.end\n")
    with pytest.raises(modelcheck.CheckError, match="pz input node b is in no element"):
        modelcheck.eigen_poles(deck, 10e6)
    with pytest.raises(modelcheck.CheckError, match="missing"):
        modelcheck.eigen_poles(tmp_path / "absent.sp", 10e6)


def fake_pz(monkeypatch, printout):
    def run(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        return ngspice.parse(printout)

    monkeypatch.setattr(ngspice, "run", run)


@pytest.mark.parametrize("case", ["pz_iteration_limit.out", "pz_no_pole_in_band.out"])
def test_pz_give_up_hands_on_to_eigen(cases, tmp_path, monkeypatch, case):
    fake_pz(monkeypatch, (cases / case).read_text())
    netlist = stand_in(tmp_path / "linear", LADDER)
    method, found, reason = modelcheck.closed_loop_poles(netlist, tmp_path / "pz", GBW_HZ)
    assert method == "eigen"
    assert reason
    assert [round(abs(pole) / 1e6, 2) for pole in found] == [36.3]


def test_completed_pz_is_kept(cases, tmp_path, monkeypatch):
    fake_pz(monkeypatch, (cases / "pz_clean.out").read_text())
    netlist = stand_in(tmp_path / "linear", LADDER)
    method, found, reason = modelcheck.closed_loop_poles(netlist, tmp_path / "pz", GBW_HZ)
    assert (method, reason) == ("pz", "")
    assert sorted(round(abs(pole) / 1e6, 1) for pole in found) == [27.5, 129.9]


def test_pz_error_is_not_handed_on(tmp_path, monkeypatch):
    # a deck that ngspice refuses may be at fault itself, so eigen does not stand in
    fake_pz(monkeypatch, "Error: unknown subckt: xdut inp out out ibias vdd vss opamp\n")
    netlist = stand_in(tmp_path / "linear", LADDER)
    with pytest.raises(ngspice.SimulationError, match="unknown subckt") as caught:
        modelcheck.closed_loop_poles(netlist, tmp_path / "pz", 3e6)
    assert "eigen" not in str(caught.value)


def test_pz_give_up_with_an_unreadable_netlist_fails(cases, tmp_path, monkeypatch):
    fake_pz(monkeypatch, (cases / "pz_iteration_limit.out").read_text())
    netlist = stand_in(tmp_path / "linear", LADDER + ["L1 mid VSS 1u"])
    with pytest.raises(ngspice.SimulationError, match="giving up.*eigen: .*element L1"):
        modelcheck.closed_loop_poles(netlist, tmp_path / "pz", 3e6)


def test_method_is_printed_beside_the_pz_ratio():
    row = modelcheck.Row("opamp_fc.hand.toml", "tt", ratios={"gbw": 0.8, "p2": 1.0, "z": 1.0, "pz": 0.991},
                         poles_by="eigen")
    assert "pz  0.991 by eigen" in modelcheck._line(row)
    row.poles_by = "pz"
    assert "pz  0.991 by pz " in modelcheck._line(row)


def test_eigen_poles_match_pz_on_the_opamp_at_tt(root, tmp_path):
    # no skip without ngspice: this comparison is what the eigen method is held to
    design = opamp.load(root / "designs" / "opamp.toml")
    netlists = modelcheck.write_netlists(design, tmp_path)
    tt = corners(root)[0]
    assert tt["name"] == "tt"
    _, figures = modelcheck.open_loop(tt, netlists, tmp_path / "open")
    gbw_hz = figures["unity_mhz"] * 1e6
    response = modelcheck.read_response(tmp_path / "open" / "response.txt")
    netlist, _, _ = modelcheck.linear_follower(design, tt, netlists.shorted, tmp_path / "linear", gbw_hz, response)

    result = ngspice.run(modelcheck.pz_deck(netlist), tmp_path / "pz")
    assert not result.failures, result.failures
    pz = [complex(float(real), float(imaginary)) / (2 * math.pi)
          for real, imaginary in modelcheck.POLE_LINE.findall(result.log)]
    eigen = modelcheck.eigen_poles(tmp_path / "pz" / "deck.sp", gbw_hz)

    # every pole up to 1000 GBW on both sides, the series pole of Cc near 40 THz apart
    reach = 1000 * gbw_hz
    near_pz = [pole for pole in pz if abs(pole) <= reach]
    near_eigen = [pole for pole in eigen if abs(pole) <= reach]
    assert len(near_pz) == len(near_eigen) >= 3
    for pole in near_pz:
        assert min(abs(other - pole) for other in near_eigen) <= 1e-3 * abs(pole), (pole, near_eigen)
    band = modelcheck.band_poles(eigen, gbw_hz)
    for found, expected in zip(band, modelcheck.read_pz(result, gbw_hz)):
        assert abs(found - expected) <= 1e-3 * abs(expected)


# bad input

def test_missing_design_fails(root, tmp_path, capsys):
    status = check_model("--design", str(tmp_path / "absent.toml"), "--work", str(tmp_path / "work"),
                         "--limits", str(root / "signoff" / "opamp.limits.toml"))
    assert status != 0
    assert "design file is missing" in capsys.readouterr().err


def test_garbled_design_fails(root, tmp_path, capsys):
    design = tmp_path / "opamp.toml"
    design.write_text('block = "opamp"\n[device.M1\n')
    status = check_model("--design", str(design), "--work", str(tmp_path / "work"),
                         "--limits", str(root / "signoff" / "opamp.limits.toml"))
    assert status != 0
    assert "cannot be read as TOML" in capsys.readouterr().err


def test_missing_default_design_is_named_and_fails(root, tmp_path, monkeypatch, capsys):
    (tmp_path / "designs").mkdir()
    shutil.copy(root / "designs" / "opamp_fc.hand.toml", tmp_path / "designs")
    monkeypatch.chdir(tmp_path)
    status = check_model("--limits", str(root / "signoff" / "opamp_fc.limits.toml"), block="opamp_fc")
    captured = capsys.readouterr()
    assert status == 2
    assert "design file is missing: designs/opamp_fc.toml" in captured.err
    assert "CHECK-MODEL FAILED" in captured.out
    assert not (tmp_path / "build").exists()


def test_unknown_block_is_refused(capsys):
    with pytest.raises(SystemExit):
        check_model(block="noblock")
    assert "invalid choice: 'noblock'" in capsys.readouterr().err
    with pytest.raises(modelcheck.CheckError, match="unknown op-amp 'noblock'"):
        modelcheck.block_named("noblock")


def test_missing_limits_fails(root, tmp_path, capsys):
    status = check_model("--design", str(root / "designs" / "opamp.toml"), "--work", str(tmp_path / "work"),
                         "--limits", str(tmp_path / "absent.limits.toml"))
    assert status != 0
    assert "limits file is missing" in capsys.readouterr().err


def test_failed_pz_is_never_a_pass():
    row = modelcheck.Row("opamp.toml", "tt", ratios={"gbw": 1.0, "p2": 1.0, "z": 1.0, "p2_simple": 1.3},
                         problems=["pz: giving up"])
    assert row.verdict == "failed"
    row = modelcheck.Row("opamp.toml", "tt", ratios={"gbw": 1.0, "p2": 1.0, "z": 1.0, "p2_simple": 1.3})
    assert row.verdict == "failed"
    row.ratios["pz"] = 1.25
    assert row.verdict == "miss"
    row.ratios["pz"] = 1.1
    assert row.verdict == "pass"


# against ngspice

@needs_ngspice
@pytest.mark.parametrize("block, name", [(opamp, "opamp.hand.toml"), (opamp, "opamp.toml"),
                                         (opamp_fc, "opamp_fc.hand.toml")])
def test_design_ratios_at_every_locked_corner(root, tmp_path, block, name):
    design = block.load(root / "designs" / name)
    netlists = modelcheck.write_netlists(design, tmp_path, block)
    for corner in corners(root, block.BLOCK):
        row = modelcheck.check_corner(name, design, corner, netlists, tmp_path / corner["name"], pz=False,
                                      block=block)
        assert not row.problems, row.problems
        for figure in modelcheck.JUDGED:
            assert 1 / 1.5 <= row.ratios[figure] <= 1.5, (corner["name"], figure, row.ratios[figure])


@needs_ngspice
def test_committed_design_passes_at_every_locked_corner(root, tmp_path):
    out = io.StringIO()
    rows = modelcheck.run_check([root / "designs" / "opamp.toml"], root / "signoff" / "opamp.limits.toml",
                                tmp_path, out=out)
    assert len(rows) == len(corners(root))
    assert all(row.verdict == "pass" for row in rows), out.getvalue()


@needs_ngspice
def test_m6_at_one_micron_needs_c1_in_p2(root, cases, tmp_path):
    design = opamp.load(cases / "opamp_m6_1um.toml")
    netlists = modelcheck.write_netlists(design, tmp_path)
    tt = corners(root)[0]
    row = modelcheck.check_corner("opamp_m6_1um.toml", design, tt, netlists, tmp_path / "tt", pz=False)
    assert not row.problems, row.problems
    assert not 1 / 1.5 <= row.ratios["p2_simple"] <= 1.5
    assert 1 / 1.5 <= row.ratios["p2"] <= 1.5


# folded cascode

# ngspice 45's .pz search gives up on the linearised hand point at tt, ff_cold and ff_hot, where the
# poles come from the MNA eigenvalues instead
@needs_ngspice
def test_folded_cascode_hand_point_passes_with_pz(root, tmp_path):
    out = io.StringIO()
    rows = modelcheck.run_check([root / "designs" / "opamp_fc.hand.toml"], root / "signoff" / "opamp_fc.limits.toml",
                                tmp_path, out=out, block=opamp_fc)
    assert len(rows) == len(corners(root, "opamp_fc"))
    assert all(row.verdict == "pass" for row in rows), out.getvalue()
    report = json.loads((tmp_path / "report.json").read_text())
    assert [entry["poles_by"] for entry in report] == [row.poles_by for row in rows]
    assert all(row.poles_by in ("pz", "eigen") for row in rows)
    assert all(f"by {row.poles_by}" in out.getvalue() for row in rows)


def test_fold_pole_below_the_miller_split_is_held_by_p2(root, cases, tmp_path):
    design = opamp_fc.load(cases / "opamp_fc_fold_low.toml")
    netlists = modelcheck.write_netlists(design, tmp_path, opamp_fc)
    tt = corners(root, "opamp_fc")[0]
    row = modelcheck.check_corner("opamp_fc_fold_low.toml", design, tt, netlists, tmp_path / "tt", pz=False,
                                  block=opamp_fc)
    if row.problems:
        pytest.fail(f"the check did not complete: {row.problems}")
    if not row.figures["model_p_fold_mhz"] < row.figures["model_p2_miller_mhz"] / 1.5:
        pytest.fail(f"the case no longer puts the fold pole below the Miller split: {row.figures}")
    assert not 1 / 1.5 <= row.ratios["p2_miller"] <= 1.5
    assert 1 / 1.5 <= row.ratios["p2"] <= 1.5, row.figures
