import math
import re
import shutil

import pytest

from klasize import cli, ngspice, spec
from klasize.blocks import biasgen_study as study

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture
def limits(root):
    return spec.read(root / "signoff" / "biasgen.limits.toml")


# lowest and highest

def test_extremes_in_both_orders():
    currents = [("ss_hot -40 C 1.14 V", 9.2), ("ff_cold 125 C 1.26 V", 10.9), ("tt 27 C 1.2 V", 10.0)]
    assert study.extremes(currents) == (currents[0], currents[1])
    assert study.extremes(currents[::-1]) == (currents[0], currents[1])


def test_extremes_of_nothing_or_a_non_finite_current_fail():
    with pytest.raises(study.StudyError, match="no output currents"):
        study.extremes([])
    with pytest.raises(study.StudyError, match="not finite"):
        study.extremes([("tt 27 C 1.2 V", 10.0), ("tt 125 C 1.2 V", math.nan)])


def test_least_ratio_in_both_orders():
    wide = ("K = 2", [study.Step(20.0, [("a", 5.0), ("b", 15.0)])])
    narrow = ("K = 8", [study.Step(30.0, [("a", 6.0), ("b", 14.0)])])
    assert study.least_ratio([wide, narrow]) is narrow
    assert study.least_ratio([narrow, wide]) is narrow
    with pytest.raises(study.StudyError):
        study.least_ratio([])


def test_drift_reads_the_typical_corner_and_a_missing_point_fails(limits):
    currents = [(study.label(point), 1.0) for point in study.points(limits)]
    currents = [(where, 17.0 if where == "tt 125 C 1.2 V" else 10.0 if where == "tt -40 C 1.2 V" else value)
                for where, value in currents]
    assert study.drift(limits, currents) == pytest.approx(1.7)
    with pytest.raises(study.StudyError, match="0 output currents at tt 125 C 1.2 V"):
        study.drift(limits, [pair for pair in currents if pair[0] != "tt 125 C 1.2 V"])
    with pytest.raises(study.StudyError, match="2 output currents"):
        study.value_at(currents + [("tt 27 C 1.2 V", 1.0)], "tt 27 C 1.2 V")


# one run's output

def test_current_reads_one_line():
    assert study.current(ngspice.parse("iout_ua = 1.000349e+01\n")) == pytest.approx(10.00349)


def test_missing_or_garbled_output_fails():
    for text in ["", "Note: Simulation executed from .control section\n", "iout_ua = 1.0e+01x\n",
                 "iout_ua = nan\n", "iout_ua = 1.0e+01\niout_ua = 1.1e+01\n",
                 "Error: no such vector iout_ua\niout_ua = 1.0e+01\n"]:
        with pytest.raises(ngspice.SimulationError):
            study.current(ngspice.parse(text))


def test_zero_state_floor():
    with pytest.raises(ngspice.SimulationError, match="zero state"):
        study.current(ngspice.parse("iout_ua = -1.7e-06\n"))
    with pytest.raises(ngspice.SimulationError, match="zero state"):
        study.current(ngspice.parse(f"iout_ua = {study.STUCK_UA * 0.99}\n"))
    assert study.current(ngspice.parse(f"iout_ua = {study.STUCK_UA * 1.01}\n")) == pytest.approx(1.01)


# centring

def test_centring_step_by_hand():
    # weak core, step 0: middle (7.504 + 17.841)/2 = 12.6725 uA, 13 um x 1.26725 = 16.474 um
    assert study.next_length(13, 7.504, 17.841, 1) == 16.475
    # strong core, K = 4: 45.97 um x sqrt(10.4835/10) = 47.068 um
    assert study.next_length(45.97, 5.309, 15.658, 2) == 47.07


def test_slope_between_two_steps():
    steps = [study.Step(10.0, [("a", 8.0), ("b", 16.0)]), study.Step(20.0, [("a", 2.0), ("b", 4.0)])]
    assert study.slope(steps, 1.0) == pytest.approx(2.0)
    assert study.slope(steps[:1], 1.0) == 1.0
    assert study.slope([steps[0], steps[0]], 1.5) == 1.5


def test_centre_converges_on_a_one_over_r_core(monkeypatch, limits):
    run_points = study.points(limits)

    def sweep(core, points, folder, workers):
        return [(study.label(point), scale * 150 / core.rs_length_um) for point, scale in zip(points, [0.6, 1.4] * 14)]

    monkeypatch.setattr(study, "sweep", sweep)
    core, steps = study.centre(study.weak_core(), run_points, "unused", report=lambda text: None)
    assert [step.length for step in steps] == [13, 15]
    assert core.rs_length_um == 15
    assert steps[-1].middle == pytest.approx(10.0)


def test_centre_that_never_moves_fails(monkeypatch, limits):
    monkeypatch.setattr(study, "sweep", lambda core, points, folder, workers: [("a", 5.0), ("b", 7.0)])
    with pytest.raises(study.StudyError, match="not within"):
        study.centre(study.weak_core(), study.points(limits), "unused", report=lambda text: None)


# points and decks

def test_points_of_the_iout_row(limits):
    run_points = study.points(limits)
    assert len(run_points) == 27
    assert len({study.label(point) for point in run_points}) == 27
    assert {(point["name"], point["res"]) for point in run_points} == {("tt", "typ"), ("ss_hot", "wcs"), ("ff_cold", "bcs")}
    assert study.folder_name(run_points[0]) == "tt_m40C_1.14V"


def test_iout_row_without_a_temperature_list_fails(limits):
    limits.row("iout").at.pop("temp")
    with pytest.raises(study.StudyError, match="no temp list"):
        study.points(limits)


def test_deck_repeats_units_and_loads_the_corner(limits):
    point = study.points(limits)[9]
    text = study.deck(study.strong_core(16), point)
    assert text.splitlines()[0].startswith("beta multiplier output")
    assert not re.search(r"\bm\s*=", text, re.I)
    assert len(re.findall(r"^XM2_\d+ pbias nbias ns VSS sg13_lv_nmos w=0.5u l=2u ng=1$", text, re.M)) == 16
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerRES.lib res_wcs" in text
    assert ".temp -40.0" in text and ".param vdd=1.14" in text
    assert "XRS ns VSS VSS rppd w=0.5u" in text


@needs_ngspice
def test_weak_core_at_one_point(limits, tmp_path):
    point = next(point for point in study.points(limits) if study.label(point) == "tt 27 C 1.2 V")
    [(where, value)] = study.sweep(study.weak_core(), [point], tmp_path)
    assert where == "tt 27 C 1.2 V"
    assert 5 < value < 20
    assert "set num_threads=1" in (tmp_path / "tt_27C_1.2V" / ".spiceinit").read_text()


def test_missing_limits_fail_the_command(tmp_path):
    assert cli.main(["study", "biasgen", "--limits", str(tmp_path / "none.toml"), "--work", str(tmp_path)]) == 2


# crossings

NETLIST = """* biasgen
.subckt biasgen IOUT1 IOUT2 VDD VSS
XM1 nbias nbias VSS VSS sg13_lv_nmos w=2.9u l=3.9u ng=1
XR2_1 nx r2_1 VSS rppd w=0.5u l=16.25u
XR2_2 r2_1 VSS VSS rppd w=0.5u l=16.25u
.ends biasgen
"""


def test_crossing_points_pair_the_mos_corners_the_other_way(limits):
    crossed = study.crossing_points(limits)
    assert len(crossed) == 18
    assert {(point["name"], point["process"], point["res"], point["cap"]) for point in crossed} == {
        ("ss_bcs", "ss", "bcs", "bcs"), ("ff_wcs", "ff", "wcs", "wcs")}
    labels = {study.label(point) for point in crossed}
    assert len(labels) == 18
    assert not labels & {study.label(point) for point in study.points(limits)}
    assert ".lib cornerRES.lib res_bcs" in study.deck(study.weak_core(), crossed[0])


def test_crossings_with_a_missing_corner_field_fail(limits):
    limits.corners[1].pop("res")
    with pytest.raises(study.StudyError, match="ss_hot has no res"):
        study.crossing_points(limits)


def test_crossings_need_two_paired_corners(limits):
    limits.corners = [corner for corner in limits.corners if corner["process"] != "ff"]
    with pytest.raises(study.StudyError, match="the other way"):
        study.crossings(limits)


def test_part_picks_the_corners_by_name(limits):
    currents = [("ss_bcs 125 C 1.14 V IOUT1", 12.5), ("ss_hot 125 C 1.14 V IOUT1", 9.4), ("tt 27 C 1.2 V", 10.0)]
    assert study.part(currents, study.crossings(limits)) == currents[:1]
    assert study.part(currents, limits.corners) == currents[1:]
    with pytest.raises(study.StudyError, match="no output currents"):
        study.part(currents[1:], study.crossings(limits))


def test_held_just_past_each_limit(limits):
    row = limits.row("iout")
    assert study.held(row, [("a", 9.0), ("b", 11.0)])
    assert not study.held(row, [("a", 8.99), ("b", 10.0)])
    assert not study.held(row, [("a", 10.0), ("b", 11.01)])


def test_least_ratio_over_all_points_in_both_orders(tmp_path):
    path = tmp_path / "biasgen.spice"
    path.write_text(NETLIST)
    design = study.summed_design(path)
    wide = (design, [study.Step(16.25, [("tt 27 C 1.2 V IOUT1", 10.0), ("ss_bcs 125 C 1.14 V IOUT1", 12.8),
                                        ("ff_wcs 125 C 1.14 V IOUT1", 7.7)])])
    narrow = (design, [study.Step(17.9, [("tt 27 C 1.2 V IOUT1", 9.0), ("ss_bcs 125 C 1.14 V IOUT1", 11.2),
                                         ("ff_wcs 125 C 1.14 V IOUT1", 6.9)])])
    assert study.least_ratio([wide, narrow]) is narrow
    assert study.least_ratio([narrow, wide]) is narrow


def test_summed_design_scales_every_r2_segment(tmp_path):
    path = tmp_path / "biasgen.spice"
    path.write_text(NETLIST)
    design = study.summed_design(path)
    assert design.ports == ("IOUT1", "IOUT2", "VDD", "VSS") and design.outputs == ("IOUT1", "IOUT2")
    assert design.r2_length_um == 16.25
    lengths = [step.r2_length_um for step in study.r2_scan(design)]
    assert 16.25 in lengths and len(set(lengths)) == len(study.R2_STEPS)
    longer = study.r2_scan(design)[-1].subckt()
    assert len(re.findall(rf"^XR2_\d .* l={lengths[-1]:g}u$", longer, re.M)) == 2
    assert "l=3.9u" in longer


def test_summed_deck_loads_and_prints_both_outputs(limits, tmp_path):
    path = tmp_path / "biasgen.spice"
    path.write_text(NETLIST)
    text = study.deck(study.summed_design(path), study.crossing_points(limits)[0])
    assert "xdut iout1 iout2 vdd vss biasgen" in text
    assert "Vload_iout2 iout2 0 dc 0.55" in text
    assert "print iout1_ua" in text and "print iout2_ua" in text


def test_summed_netlist_with_other_ports_or_no_r2_fails(tmp_path):
    path = tmp_path / "biasgen.spice"
    path.write_text(NETLIST.replace("IOUT2 VDD", "IOUT2 ISNK1 ISNK2 VDD"))
    with pytest.raises(study.StudyError, match="IOUT ports, VDD and VSS only"):
        study.summed_design(path)
    path.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith("XR2")))
    with pytest.raises(study.StudyError, match="R2 segments of one length"):
        study.summed_design(path)
    path.write_text(NETLIST.replace("l=16.25u\nXR2_2", "l=16.2.5u\nXR2_2"))
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.summed_design(path)
    with pytest.raises(study.StudyError, match="missing"):
        study.summed_design(tmp_path / "none.spice")


def test_both_outputs_read_and_a_garbled_line_fails(limits, tmp_path):
    path = tmp_path / "biasgen.spice"
    path.write_text(NETLIST)
    design = study.summed_design(path)
    point = study.crossing_points(limits)[0]
    pairs = study.output_currents(design, point, ngspice.parse("iout1_ua = 1.25e+01\niout2_ua = 1.26e+01\n"))
    assert pairs == [("ss_bcs -40 C 1.14 V IOUT1", 12.5), ("ss_bcs -40 C 1.14 V IOUT2", 12.6)]
    for text in ["iout1_ua = 1.25e+01\niout2_ua = 1.26e+01x\n", "iout1_ua = 1.25e+01\n",
                 "iout1_ua = 1.25e+01\niout2_ua = 1.26e+01\niout2_ua = 1.27e+01\n"]:
        with pytest.raises(ngspice.SimulationError):
            study.output_currents(design, point, ngspice.parse(text))


def test_crossing_summary_names_both_parts(limits):
    currents = [(study.label(point), 10.0) for point in study.points(limits)]
    currents += [(study.label(point), 7.7 if point["name"] == "ff_wcs" else 12.8) for point in study.crossing_points(limits)]
    text = study.crossing_summary(limits, study.weak_core(), study.Step(16.5, currents))
    assert "locked: 10.00 uA" in text and "ratio 1.000" in text
    assert "crossings: 7.70 uA at ff_wcs -40 C 1.14 V to 12.80 uA at ss_bcs -40 C 1.14 V" in text
    assert "all 45 points" in text and "not held" in text
