import dataclasses
import json
import os
import re

import pytest

from klasize import cli, datasheet, spec, va
from klasize.blocks import OP_AMPS

LIMITS = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 56
unit = "dB"
about = "DC loop gain"

[[spec]]
name = "idd"
figure = "dc.idd_ua"
max = 150
unit = "uA"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 40
unit = "nV/rtHz"
stretch = true
"""

CONFIG = """include = "limits.toml"

[[spec]]
name = "pm_ibias"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin at the ends of the bias range"
"""


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},{unit},layout" for name, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_report(folder, statuses, verdict="PASS", name="opamp"):
    items = [{"name": row, "status": status, "text": f"{row} {status}"} for row, status in statuses.items()]
    report = {"name": name, "verdict": verdict, "figures": {"opamp.area_um2": 1829.3}, "inputs": {},
              "checks": {"spec": {"status": "pass", "items": items, "notes": []}}}
    if verdict is None:
        del report["verdict"]
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


@pytest.fixture
def specs(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return limits, config


def good_rows(gain=(58.0, 57.0), idd=(90.0, 95.0), noise=(30.0, 45.0), pm=(66.0, 70.0)):
    rows = []
    for name, unit, pair in (("gain", "dB", gain), ("idd", "uA", idd), ("noise", "nV/rtHz", noise),
                             ("pm_ibias", "deg", pm)):
        rows += [(name, "tt", pair[0], unit), (name, "ss_hot", pair[1], unit)]
    return rows


def lines_by_name(tmp_path, specs, rows, statuses):
    values = datasheet.read_values(write_values(tmp_path, rows))
    report = datasheet.read_report(write_report(tmp_path, statuses))
    _limits, lines = datasheet.lines_of(*specs, values, report)
    return {line.row.name: line for line in lines}


PASSING = {"gain": "pass", "idd": "pass", "pm_ibias": "pass"}


# worst value

@pytest.mark.parametrize("order", [(57.0, 58.0), (58.0, 57.0)])
def test_min_row_picks_the_least(order):
    row = spec.Row(name="gain", figure="loop.gain_db", min=56)
    values = [datasheet.Value(where, value, "dB", "layout") for where, value in zip(("a", "b"), order)]
    assert datasheet.worst(row, values).value == 57.0


@pytest.mark.parametrize("order", [(95.0, 90.0), (90.0, 95.0)])
def test_max_row_picks_the_greatest(order):
    row = spec.Row(name="idd", figure="dc.idd_ua", max=150)
    values = [datasheet.Value(where, value, "uA", "layout") for where, value in zip(("a", "b"), order)]
    assert datasheet.worst(row, values).value == 95.0


@pytest.mark.parametrize("order", [(9.3, 10.8), (10.8, 9.3)])
def test_two_sided_row_picks_the_nearer_edge(order):
    row = spec.Row(name="iout", figure="dc.iout_ua", min=9, max=11)
    values = [datasheet.Value(where, value, "uA", "layout") for where, value in zip(("a", "b"), order)]
    assert datasheet.worst(row, values).value == 10.8


def test_worst_value_and_place_reach_the_table(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(gain=(58.0, 57.0), idd=(95.0, 90.0)), PASSING)
    assert (lines["gain"].worst.value, lines["gain"].worst.where) == (57.0, "ss_hot")
    assert (lines["idd"].worst.value, lines["idd"].worst.where) == (95.0, "tt")
    assert lines["gain"].count == 2


# met and missed

def test_value_just_inside_is_met(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(gain=(56.001, 60.0), idd=(149.999, 90.0)), PASSING)
    assert lines["gain"].status == "met" and lines["gain"].met
    assert lines["idd"].status == "met" and lines["idd"].met


def test_value_just_past_is_missed(tmp_path, specs):
    statuses = {"gain": "fail", "idd": "fail", "pm_ibias": "pass"}
    lines = lines_by_name(tmp_path, specs, good_rows(gain=(55.999, 60.0), idd=(150.001, 90.0)), statuses)
    assert lines["gain"].status == "missed" and not lines["gain"].met
    assert lines["idd"].status == "missed" and not lines["idd"].met


def test_value_past_the_limit_is_missed_even_where_the_item_passed(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(gain=(55.999, 60.0)), PASSING)
    assert not lines["gain"].met
    assert lines["gain"].status.startswith("missed")


def test_failed_item_is_missed_even_where_the_values_hold(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(), {"gain": "fail", "idd": "error", "pm_ibias": "pass"})
    assert lines["gain"].status == "missed"
    assert lines["idd"].status == "not met (error)"
    assert not lines["gain"].met and not lines["idd"].met


def test_missing_item_is_not_met(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(), {"gain": "pass", "idd": "pass"})
    assert not lines["pm_ibias"].met
    assert "not judged" in lines["pm_ibias"].status


def test_printed_value_never_equals_a_limit_it_misses():
    assert datasheet.number(55.99999, 56) != "56"
    assert float(datasheet.number(150.000001, 150)) > 150
    assert datasheet.number(56.0, 56) == "56"


def test_stretch_rows_are_marked(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(noise=(30.0, 45.0)), PASSING)
    assert lines["noise"].status == "missed (stretch)"
    lines = lines_by_name(tmp_path, specs, good_rows(noise=(30.0, 39.0)), PASSING)
    assert lines["noise"].status == "met (stretch)"


def test_project_rows_follow_the_limits(tmp_path, specs):
    lines = lines_by_name(tmp_path, specs, good_rows(), PASSING)
    assert list(lines) == ["gain", "idd", "noise", "pm_ibias"]
    assert lines["pm_ibias"].about == "phase margin at the ends of the bias range"


# inputs that must fail

def test_row_without_a_value_fails(tmp_path, specs):
    rows = [row for row in good_rows() if row[0] != "idd"]
    with pytest.raises(datasheet.DatasheetError, match="idd has no value"):
        lines_by_name(tmp_path, specs, rows, PASSING)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "spec" / "values.csv")


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_report(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["", "row,where,value\ngain,tt,58\n", "row,where,value,unit,netlist\ngain,tt,fast,dB,layout\n",
                                  "row,where,value,unit,netlist\ngain,tt,58,dB\n", "row,where,value,unit,netlist\n"])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


@pytest.mark.parametrize("text", ["{\"verdict\": \"PASS\",", "[]", "{\"verdict\": \"PASS\", \"figures\": {}, \"inputs\": {}}",
                                  "{\"verdict\": \"PASS\", \"figures\": {}, \"inputs\": {}, \"checks\": {\"spec\": {\"items\": []}}}"])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_report(path)


def test_report_without_verdict_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.read_report(write_report(tmp_path, PASSING, verdict=None))


def test_partial_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="PARTIAL"):
        datasheet.read_report(write_report(tmp_path, PASSING, verdict="PARTIAL"))


def test_changed_input_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n")
    report = {"inputs": {"deck.sp": "0" * 64}}
    with pytest.raises(datasheet.DatasheetError, match="changed since"):
        datasheet.check_inputs(report, "report.json", "signoff/opamp.toml", tmp_path)


# block documents and the Monte Carlo report

@pytest.mark.parametrize("block", ["opamp", "opamp_fc", "biasgen", "opamp_biased"])
def test_ports_come_from_the_block_document(root, block):
    _title, paragraph, ports = datasheet.block_text(block, root / "doc" / f"{block}.rst")
    assert [port for port, _direction, _description in ports] == datasheet.BLOCKS[block].PORTS
    assert paragraph


def test_ports_of_the_combined_block_come_from_its_document(cases):
    title, paragraph, ports = datasheet.block_text("opamp_biased", cases / "opamp_biased.rst")
    assert [port for port, _direction, _description in ports] == datasheet.BLOCKS["opamp_biased"].PORTS
    assert title.endswith("(opamp_biased)") and paragraph


def test_document_of_another_block_fails(root):
    with pytest.raises(datasheet.DatasheetError, match="the block has"):
        datasheet.block_text("opamp_biased", root / "doc" / "opamp.rst")


def test_mismatch_report_is_judged(tmp_path):
    row = spec.Row(name="iout", figure="dc.iout_ua", min=9, max=11)
    path = tmp_path / "report.md"
    header = ["# klasize mismatch biasgen --samples 200 --seed 1 --netlist x.spice",
              "| Point | Nominal (uA) | Sigma (%) | Model (%) | Low at 3 sigma (uA) | High at 3 sigma (uA) |",
              "|---|---|---|---|---|---|"]
    path.write_text("\n".join(header + ["| tt 27C 1.2V | 10.000 | 1.00 | 1.00 | 9.700 | 10.300 |"]) + "\n")
    command, table, failures = datasheet.mismatch_table(path, row)
    assert command.startswith("klasize mismatch biasgen") and len(table) == 3 and not failures
    path.write_text("\n".join(header + ["| ss_hot 125C 1.14V | 9.400 | 2.00 | 2.00 | 8.836 | 9.964 |"]) + "\n")
    assert datasheet.mismatch_table(path, row)[2]
    path.write_text("\n".join(header + ["| ss_hot 125C 1.14V | 9.400 | wide | 2.00 | 8.836 | 9.964 |"]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.mismatch_table(path, row)


# the command

def biasgen_run(folder, drop=None):
    rows = []
    for corner, offset in (("tt", 0.0), ("ss_hot", -0.4), ("ff_cold", 0.4)):
        for temp in (-40, 27, 125):
            for vdd in (1.14, 1.2, 1.26):
                rows += [("iout", f"{corner} temp={temp} vdd={vdd}", 10.0 + offset, "uA")] * 2
        for temp in (-40, 125):
            for vdd in (1.14, 1.26):
                rows += [("startup", f"{corner} temp={temp} vdd={vdd}", 9.9 + offset, "uA")] * 2
    rows += [("iout_mismatch", f"tt sample {sample}", 10.0 + 0.01 * sample, "uA") for sample in range(1, 41)]
    write_values(folder, [row for row in rows if row[0] != drop])
    path = write_report(folder, {"iout": "pass", "startup": "pass", "iout_mismatch": "pass"}, name="biasgen",
                        verdict="OPEN")
    report = json.loads(path.read_text())
    # the second tap tree is not built, so its rows fail with no value and are pending, as in the sign-off run
    for name in ("isink", "startup_sink", "isink_mismatch"):
        report["checks"]["spec"]["items"].append({"name": name, "status": "fail", "text": "no value was printed",
                                                  "pending": "the second tap tree is not built yet"})
    report["figures"] = {"biasgen.area_um2": 1721.0}
    report["checks"]["drc"] = {"status": "pass", "items": [{"name": "biasgen", "status": "pass", "text": "no violation"}]}
    report["checks"]["lvs"] = {"status": "pass", "items": [{"name": "biasgen", "status": "pass", "text": "30 devices"}]}
    path.write_text(json.dumps(report))


def test_command_writes_the_biasgen_sheet(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    biasgen_run(tmp_path / "run")
    out = tmp_path / "sheet" / "biasgen.md"
    assert cli.main(["datasheet", "biasgen", "--run", str(tmp_path / "run"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("<!-- generated by klasize datasheet biasgen")
    assert "| iout | each bias output into 0.55 V | 9 to 11 uA | 9.6 uA | ss_hot temp=-40 vdd=1.14 | 54 | met |" in text
    assert ("| isink | each output of the second tap tree, sinking from 0.65 V | 9 to 11 uA | none | not built | 0 "
            "| open (pending: the second tap tree is not built yet) |") in text
    assert "Verdict: **OPEN**" in text
    assert (tmp_path / "sheet" / "biasgen_iout.png").stat().st_size < 100_000


def test_command_fails_on_a_missing_row(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    biasgen_run(tmp_path / "run", drop="startup")
    out = tmp_path / "sheet" / "biasgen.md"
    assert cli.main(["datasheet", "biasgen", "--run", str(tmp_path / "run"), "--out", str(out)]) != 0
    assert "startup has no value" in capsys.readouterr().err
    assert not out.exists()


def test_command_fails_on_a_missing_run(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert cli.main(["datasheet", "biasgen", "--run", str(tmp_path / "none"), "--out", str(tmp_path / "b.md")]) != 0
    assert "missing" in capsys.readouterr().err


def opamp_biased_run(folder, drop=None, name="opamp_biased"):
    corners = ("tt", "ss_hot", "ff_cold", "ff_hot")
    rows = []
    for row, unit, value in (("gain", "dB", 59.5), ("gbw", "MHz", 16.9), ("pm", "deg", 65.7), ("idd", "uA", 90.3),
                             ("gain_high", "dB", 59.5), ("slew", "V/us", 13.6), ("psrr", "dB", 50.1),
                             ("noise", "nV/rtHz", 43.6)):
        rows += [(row, corner, value, unit) for corner in corners]
    for row, unit, value in (("gain_window", "dB", 57.7), ("gbw_window", "MHz", 13.3), ("pm_window", "deg", 65.8),
                             ("idd_window", "uA", 91.8)):
        rows += [(row, f"{corner} dvcm={dvcm}", value, unit) for corner in corners for dvcm in (-0.15, 0.15)]
    rows += [("offset_sigma", "tt", 1.566, "mV"),
             ("area", "the bounding box of opamp_biased", 3757.4, "um2")]
    for corner in corners:
        for temp in (-40, 125):
            for vdd in (1.14, 1.26):
                rows.append(("startup", f"{corner} temp={temp} vdd={vdd}", 9.351 if corner == "ss_hot" else 10.2, "uA"))
    write_values(folder, [row for row in rows if row[0] != drop])
    gating = ["gain", "gbw", "pm", "idd", "offset_sigma", "area", "startup", "gain_window", "gbw_window",
              "pm_window", "idd_window"]
    path = write_report(folder, {row: "pass" for row in gating}, name=name)
    report = json.loads(path.read_text())
    report["figures"] = {"opamp_biased.area_um2": 3757.3712}
    report["checks"]["drc"] = {"status": "pass", "items": [{"name": "opamp_biased", "status": "pass", "text": "no violation"}]}
    report["checks"]["lvs"] = {"status": "pass", "items": [
        {"name": "opamp_biased", "status": "pass", "text": "44 devices and 6 ports match"}]}
    report["checks"]["lef"] = {"status": "pass", "items": [
        {"name": "opamp_biased/size", "status": "pass", "text": "104.14 by 36.08 um"}]}
    path.write_text(json.dumps(report))


def test_the_combined_sheet_is_written(root, cases, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    opamp_biased_run(tmp_path / "run")
    out, lines, figures = datasheet.build("opamp_biased", root=root, run_dir=tmp_path / "run",
                                          out=tmp_path / "sheet" / "opamp_biased.md",
                                          document=cases / "opamp_biased.rst")
    text = out.read_text()
    assert text.startswith("<!-- generated by klasize datasheet opamp_biased")
    assert "| IOUT2 | output | spare 10 uA tap sourced from VDD |" in text
    assert ("| startup | spare tap 5 us after release of the held zero state, 0 V supply ramp | at least 9 uA "
            "| 9.351 uA | ss_hot temp=-40 vdd=1.14 | 16 | met |") in text
    assert "| lef | opamp_biased/size | pass | 104.14 by 36.08 um |" in text
    assert "![opamp_biased layout](../../" in text
    assert "Verdict: **PASS**" in text
    assert not figures and all(line.met for line in lines if not line.row.stretch)


@pytest.mark.parametrize("fault, message", [
    ({"drop": "startup"}, "startup has no value"),
    ({"name": "opamp"}, "the report of 'opamp', not of opamp_biased"),
    ({"document": "absent.rst"}, "absent.rst is missing"),
    ({"document": "garbled.rst"}, "the Ports table is garbled"),
], ids=["missing row", "report of another block", "missing document", "garbled ports table"])
def test_the_combined_sheet_fails_on_bad_input(root, cases, tmp_path, monkeypatch, fault, message):
    monkeypatch.chdir(root)
    document = cases / "opamp_biased.rst"
    if "document" in fault:
        document = tmp_path / fault["document"]
        if fault["document"] == "garbled.rst":
            document.write_text((cases / "opamp_biased.rst").read_text().replace("     - spare 10 uA", "spare 10 uA"))
    opamp_biased_run(tmp_path / "run", drop=fault.get("drop"), name=fault.get("name", "opamp_biased"))
    out = tmp_path / "sheet" / "opamp_biased.md"
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build("opamp_biased", root=root, run_dir=tmp_path / "run", out=out, document=document)
    assert not out.exists()


# the folded cascode beside opamp

OP_AMP_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
OP_AMP_ROWS = {"gain": ("dB", 60.0), "gbw": ("MHz", 17.0), "pm": ("deg", 66.0), "idd": ("uA", 60.0),
               "gain_high": ("dB", 60.0), "slew": ("V/us", 14.0), "psrr": ("dB", 50.0), "noise": ("nV/rtHz", 38.0)}
OP_AMP_CONDITIONS = {"ibias": ["ibias=7.5u", "ibias=13u"], "window": ["dvcm=-0.15 ibias=7.5u", "dvcm=0.15 ibias=13u"]}


def op_amp_run(folder, block, changed=None, drop=None, name=None, verdict="PASS", statuses=None, area=2000.0):
    """A sign-off run of either op-amp with every row of its limits and its own rows; changed sets
    single values by (row, corner)."""
    changed = changed or {}
    rows = []
    for row, (unit, value) in OP_AMP_ROWS.items():
        rows += [(row, corner, changed.get((row, corner), value), unit) for corner in OP_AMP_CORNERS]
    for suffix, conditions in OP_AMP_CONDITIONS.items():
        for row in ("gain", "gbw", "pm", "idd"):
            unit, value = OP_AMP_ROWS[row]
            rows += [(f"{row}_{suffix}", f"{corner} {condition}", value, unit)
                     for corner in OP_AMP_CORNERS for condition in conditions]
    rows += [("offset_sigma", "tt", 1.5, "mV"), ("area", f"the bounding box of {block}", area, "um2")]
    write_values(folder, [row for row in rows if row[0] != drop])
    gating = ["gain", "gbw", "pm", "idd", "offset_sigma", "area"]
    gating += [f"{row}_{suffix}" for suffix in OP_AMP_CONDITIONS for row in ("gain", "gbw", "pm", "idd")]
    path = write_report(folder, {row: "pass" for row in gating} | (statuses or {}), verdict=verdict,
                        name=name or block)
    report = json.loads(path.read_text())
    report["figures"] = {f"{block}.area_um2": area}
    report["checks"]["drc"] = {"status": "pass", "items": [{"name": block, "status": "pass", "text": "no violation"}]}
    report["checks"]["lvs"] = {"status": "pass", "items": [{"name": block, "status": "pass", "text": "6 ports match"}]}
    path.write_text(json.dumps(report))
    return folder


FOLDED_GAIN = {("gain", "tt"): 75.14, ("gain", "ss_hot"): 72.0, ("gain", "ff_cold"): 76.88, ("gain", "ff_hot"): 69.27}


def folded_cascode_sheet(root, tmp_path, **compared):
    op_amp_run(tmp_path / "opamp_fc", "opamp_fc", changed=FOLDED_GAIN, area=3023.6)
    op_amp_run(tmp_path / "opamp", "opamp", **compared)
    out = tmp_path / "sheet" / "opamp_fc.md"
    datasheet.build("opamp_fc", root=root, run_dir=tmp_path / "opamp_fc", compared_run_dir=tmp_path / "opamp",
                    out=out, plots=False, va_path=tmp_path / "va" / "report.md")
    return out.read_text()


def test_the_folded_cascode_sheet_sets_both_op_amps_side_by_side(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    text = folded_cascode_sheet(root, tmp_path, changed={("gain", "ff_hot"): 59.53}, area=1958.8)
    assert text.startswith("<!-- generated by klasize datasheet opamp_fc")
    assert "| opamp | `signoff run signoff/opamp.toml` |" in text
    assert "| opamp_fc | `signoff run signoff/opamp_fc.toml` |" in text
    assert "| Row | Limit | opamp | Where (opamp) | opamp_fc | Where (opamp_fc) |" in text
    assert "| gain | at least 56 dB | 59.53 dB, met | ff_hot | 69.27 dB, met | ff_hot |" in text
    assert ("| area | at most 6000 um2 | 1959 um2, met | the bounding box of opamp | 3024 um2, met "
            "| the bounding box of opamp_fc |") in text
    assert "| gain_high | at least 66 dB | 60 dB, missed (stretch) | tt | 60 dB, missed (stretch) | tt |" in text
    assert "| idd_window | at most 150 uA | 60 uA, met | tt dvcm=-0.15 ibias=7.5u |" in text
    assert "Both runs judge the rows at the corners of the specification above." in text
    assert "build/mc500/opamp_fc/report.txt" in text
    assert "opamp_fc_layout.png)" in text
    assert text.index("## Comparison with opamp") < text.index("## Monte Carlo") < text.index("## Macromodel") < (
        text.index("## Layout"))


@pytest.mark.parametrize("first, second", [(58.0, 57.0), (57.0, 58.0)])
def test_each_side_takes_its_own_worst_value(root, tmp_path, monkeypatch, first, second):
    monkeypatch.chdir(root)
    text = folded_cascode_sheet(root, tmp_path, changed={("gain", "tt"): first, ("gain", "ff_hot"): second,
                                                         ("idd", "ss_hot"): 60 + first, ("idd", "ff_cold"): 60 + second})
    low = "tt" if first < second else "ff_hot"
    high = "ss_hot" if first > second else "ff_cold"
    assert f"| gain | at least 56 dB | 57 dB, met | {low} | 69.27 dB, met | ff_hot |" in text
    assert f"| idd | at most 150 uA | 118 uA, met | {high} | 60 uA, met | tt |" in text


@pytest.mark.parametrize("gain, status", [(56.001, "met"), (55.999, "missed")])
def test_a_compared_row_just_past_its_limit_is_missed(root, tmp_path, monkeypatch, gain, status):
    monkeypatch.chdir(root)
    item = "pass" if status == "met" else "fail"
    text = folded_cascode_sheet(root, tmp_path, changed={("gain", "ff_hot"): gain}, statuses={"gain": item},
                                verdict="PASS" if item == "pass" else "FAIL")
    assert f"| gain | at least 56 dB | {gain} dB, {status} | ff_hot | 69.27 dB, met | ff_hot |" in text


@pytest.mark.parametrize("fault, message", [
    ({"absent": True}, "opamp/spec/values.csv is missing"),
    ({"values": "row,where,value\ngain,tt,58\n"}, "garbled"),
    ({"name": "opamp_fc"}, "the report of 'opamp_fc', not of opamp"),
    ({"drop": "gbw"}, "row gbw has no value"),
    ({"verdict": "PARTIAL"}, "PARTIAL"),
    ({"inputs": {"signoff/opamp.toml": "0" * 64}}, "changed since"),
], ids=["missing run", "garbled values", "report of another block", "missing row", "partial run", "changed input"])
def test_the_folded_cascode_sheet_fails_on_a_bad_compared_run(root, tmp_path, monkeypatch, fault, message):
    monkeypatch.chdir(root)
    op_amp_run(tmp_path / "opamp_fc", "opamp_fc")
    compared = tmp_path / "opamp"
    if not fault.get("absent"):
        op_amp_run(compared, "opamp", drop=fault.get("drop"), name=fault.get("name"),
                   verdict=fault.get("verdict", "PASS"))
    if "values" in fault:
        (compared / "spec" / "values.csv").write_text(fault["values"])
    if "inputs" in fault:
        report = json.loads((compared / "report.json").read_text())
        report["inputs"] = fault["inputs"]
        (compared / "report.json").write_text(json.dumps(report))
    out = tmp_path / "sheet" / "opamp_fc.md"
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build("opamp_fc", root=root, run_dir=tmp_path / "opamp_fc", compared_run_dir=compared, out=out,
                        plots=False, va_path=tmp_path / "va" / "report.md")
    assert not out.exists()


def test_differing_limits_corners_and_rows_are_shown(root, tmp_path, specs):
    limits, config = specs
    write_values(tmp_path / "main", good_rows())
    write_report(tmp_path / "main", PASSING)
    main = datasheet.load_run("opamp", root, tmp_path / "main", limits, config)
    other_limits = tmp_path / "other.limits.toml"
    slow = '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.14\ntemp = 125\n'
    assert slow in LIMITS
    other_limits.write_text(LIMITS.replace(slow, "").replace("min = 56", "min = 60"))
    write_values(tmp_path / "other", [row for row in good_rows(gain=(61.0, 61.0)) if row[1] == "tt"])
    write_report(tmp_path / "other", {"gain": "pass", "idd": "pass"})
    other = dataclasses.replace(datasheet.load_run("opamp", root, tmp_path / "other", other_limits, other_limits),
                                block="other")
    text = "\n".join(datasheet.comparison_section(main, other))
    assert "Note that the runs judge different corners, other at tt and opamp at tt, ss_hot." in text
    assert "| gain | other at least 60 dB, opamp at least 56 dB | 61 dB, met | tt | 57 dB, met | ss_hot |" in text
    assert "| pm_ibias | at least 60 deg | not a row |  | 66 deg, met | tt |" in text


def test_the_input_range_plot_is_named_for_its_block(root, tmp_path, monkeypatch):
    from klasize import window
    from klasize.blocks import opamp_fc

    limits = spec.read(root / "signoff" / "opamp_fc.limits.toml")
    inside = {"gain_db": 70.0, "gbw_mhz": 20.0, "pm_deg": 65.0, "idd_ua": 110.0}
    outside = dict(inside, gain_db=50.0)
    sweeps = {corner["name"]: {offset: inside if abs(offset) <= 0.2 else outside for offset in window.offsets()}
              for corner in limits.corners}
    seen = {}

    def sweep(corners, netlist, folder, workers, block):
        seen["block"] = block
        folder.mkdir(parents=True)
        return sweeps

    monkeypatch.setattr(window, "run", sweep)
    text, (path, _heading, caption), spans = datasheet.input_range(limits, tmp_path / "x.spice", tmp_path / "scratch",
                                                                   tmp_path / "sheet", block=opamp_fc)
    assert seen["block"] is opamp_fc
    assert path == tmp_path / "sheet" / "opamp_fc_window.png" and path.is_file()
    assert "benches/opamp_fc/loop.sp" in caption
    assert "| tt | 0.400 | 0.800 | 400 |" in text
    assert (tmp_path / "scratch" / "window.txt").read_text().startswith("# written by klasize datasheet opamp_fc")


# the larger Monte Carlo run beside the sign-off's samples

def test_the_mc500_sigma_is_read_beside_the_sign_off_figure(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("# written by klasize mc opamp\n"
                    "netlist build/extracted/opamp.spice, corner tt, IBIAS 10 uA\n"
                    "samples 500 in 5 decks, seeds 1 2 3 4 5\n"
                    "vos_mv sigma 1.4970 mV, standard error 0.0473 mV, mean 0.0100 mV\n")
    text = datasheet.mc500_text(path)
    assert "1.497 mV" in text and "500 samples" in text and "build/extracted/opamp.spice at tt, read" in text
    assert "missing" in datasheet.mc500_text(tmp_path / "none.txt")
    path.write_text("netlist x, corner tt\nsamples 500 in 5 decks\nvos_mv sigma wide mV, standard error 0.04 mV\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.mc500_text(path)
    path.write_text("samples 500 in 5 decks\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.mc500_text(path)


def test_the_offset_row_carries_the_mc500_sigma(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("# written by klasize mc opamp\n"
                    "netlist build/extracted/opamp.spice, corner tt, IBIAS 10 uA\n"
                    "samples 500 in 5 decks, seeds 1 2 3 4 5\n"
                    "vos_mv sigma 1.4764 mV, standard error 0.0467 mV, mean 3.0197 mV\n")
    assert datasheet.mc500_where(path) == "1.476 mV over 500 samples at tt in `make mc500`"
    assert "not run" in datasheet.mc500_where(tmp_path / "none.txt")
    path.write_text("vos_mv sigma 1.4764 mV, standard error 0.0467 mV\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.mc500_where(path)


# the macromodel against the extracted figures

def va_report(folder, gbw_ratio=0.93, corners=("tt", "ss_hot"), block="opamp", differing=()):
    """A report as `klasize va` writes it, with the model's gain equal to the extracted one."""
    extracted = {corner: {"gain": 62.0, "gbw": 28.0} for corner in corners}
    model = {corner: {"gain": 62.0, "gbw": 28.0 * gbw_ratio} for corner in corners}
    comparisons = va.compare(model, extracted)
    parameters = {corner: va.Parameters(a0=1259.0, p1=20.7e3, p2=195e6, z=-138e6, idd=49.5e-6, rbias=56.2e3)
                  for corner in corners}
    figures = {corner: {"pm_deg": 72.0} for corner in corners}
    values = write_values(folder, [("gain", corner, 62.0, "dB") for corner in corners])
    verdict = "pass" if va.passes(comparisons) and not differing else "fail"
    path = folder / "report.md"
    path.write_text(va.report(comparisons, parameters, figures, values, 9.0, verdict, list(differing),
                              OP_AMPS[block]))
    return path, values


def macromodel_text(tmp_path, block="opamp", **options):
    path, values = va_report(tmp_path, block=block, **options)
    limits = spec.read(tmp_path / "limits.toml")
    return "\n".join(datasheet.macromodel(block, limits, path, values))


def test_the_macromodel_section_names_the_shipped_files_and_the_run(tmp_path, specs):
    text = macromodel_text(tmp_path)
    assert text.startswith("## Macromodel")
    assert "va/opamp.va is compiled by OpenVAF" in text
    assert "va/opamp_CORNER.params (tt, ss_hot)" in text
    assert "va/opamp_defaults.vams" in text
    assert "written by `klasize va opamp` on the " in text
    assert "that run ended in VA PASS" in text
    assert "| tt | 62.000 | 62.000 | 1.0000 | 26.040 | 28.000 | 0.9300 | pass |" in text


@pytest.mark.parametrize("ratio, shown", [(0.79, "VA FAIL"), (0.81, "VA PASS"), (1.21, "VA FAIL")])
def test_the_macromodel_section_gives_the_verdict_of_its_run(tmp_path, specs, ratio, shown):
    assert f"that run ended in {shown}" in macromodel_text(tmp_path, gbw_ratio=ratio)


def test_stale_committed_files_fail_the_macromodel_section(tmp_path, specs):
    text = macromodel_text(tmp_path, differing=["va/opamp_tt.params is missing"])
    assert "that run ended in VA FAIL" in text


def test_missing_macromodel_run_is_said(tmp_path, specs):
    values = write_values(tmp_path, [("gain", "tt", 62.0, "dB")])
    text = datasheet.macromodel("opamp", spec.read(specs[0]), tmp_path / "none.md", values)
    assert "not compared for this sheet: " in text[-2] and "`make va` makes it" in text[-2]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("<!-- generated by klasize va opamp -->", "# notes"), "not a report of klasize va"),
    (lambda text: text.replace("Verdict: pass.", "Verdict unknown."), "no command line, verdict"),
    (lambda text: text.replace("Made by", "Run by"), "no command line, verdict"),
    (lambda text: text.replace("| tt | 62.000", "| tt | sixty"), "garbled: | tt | sixty"),
    (lambda text: text.replace("| ss_hot |", "| ff_hot |", 1), "compares the corners tt, ff_hot, not tt, ss_hot"),
    (lambda text: "\x00\x01garbage", "not a report of klasize va"),
])
def test_garbled_macromodel_report_fails(tmp_path, specs, change, message):
    path, values = va_report(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.macromodel("opamp", spec.read(specs[0]), path, values)


def test_undecodable_macromodel_report_fails(tmp_path, specs):
    path, values = va_report(tmp_path)
    path.write_bytes(b"\xff\xfe\x00" + path.read_bytes())
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.macromodel("opamp", spec.read(specs[0]), path, values)


def test_report_of_the_other_op_amp_fails(tmp_path, specs):
    path, values = va_report(tmp_path, block="opamp_fc")
    with pytest.raises(datasheet.DatasheetError, match="not a report of klasize va opamp"):
        datasheet.macromodel("opamp", spec.read(specs[0]), path, values)


def test_macromodel_run_older_than_the_sign_off_fails(tmp_path, specs):
    path, values = va_report(tmp_path)
    os.utime(path, (1000, 1000))
    os.utime(values, (2000, 2000))
    with pytest.raises(datasheet.DatasheetError, match="older than .* run `make va` again"):
        datasheet.macromodel("opamp", spec.read(specs[0]), path, values)
