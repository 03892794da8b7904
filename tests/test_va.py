import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from klasize import cli, ngspice, spec, va
from klasize.blocks import OP_AMPS, opamp, opamp_fc

ROOT = Path(__file__).resolve().parent.parent
LOOP_BENCH = va.LOOP_BENCH.format(block="opamp")

HEADER = "row,where,value,unit,netlist\n"

# one-pole model with the second pole and the zero out of the way
A0 = 1000.0
P1_HZ = 20e3
FAR_HZ = 1e12


def one_pole(a0=A0, p1=P1_HZ):
    return va.Parameters(a0=a0, p1=p1, p2=FAR_HZ, z=va.NO_ZERO_HZ, idd=80e-6, rbias=50e3)


def values_file(path, rows):
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def both_rows(corner, gain=60.0, gbw=20.0, netlist="layout"):
    return [f"gain,{corner},{gain},dB,{netlist}", f"gbw,{corner},{gbw},MHz,{netlist}"]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH: the macromodel cannot be compiled, so it cannot be checked")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the macromodel cannot be run")
    return va.compile_model(ROOT / va.SOURCE.format(block="opamp"), tmp_path_factory.mktemp("va") / "opamp.osdi")


@pytest.fixture(scope="module")
def osdi_fc(osdi, tmp_path_factory):
    return va.compile_model(ROOT / va.SOURCE.format(block="opamp_fc"), tmp_path_factory.mktemp("va") / "opamp_fc.osdi")


@pytest.fixture
def tt(root):
    return spec.read(root / va.LIMITS.format(block="opamp")).corners[0]


def loop(root, tt, parameters, folder, osdi):
    params = va.write_params(parameters, "tt", folder / "opamp_tt.params")
    return va.run_model(root / LOOP_BENCH, tt, params, osdi, folder / "run")


# model through ngspice

def test_one_pole_gbw_is_a0_times_p1(root, tt, tmp_path, osdi):
    figures = loop(root, tt, one_pole(), tmp_path, osdi)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A0), abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(A0 * P1_HZ / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(90, abs=1)


def _off(row, factor):
    if row == "gbw":
        return one_pole(p1=P1_HZ * factor)
    # the gain scaled, with p1 moved to keep the GBW
    a0 = A0 * factor
    return one_pole(a0=a0, p1=A0 * P1_HZ / a0)


def scaled(row, value, factor):
    """A figure as printed, with the quantity behind it scaled by factor (the gain is printed in dB)."""
    return value + 20 * math.log10(factor) if row == "gain" else value * factor


@pytest.mark.parametrize("row", ["gain", "gbw"])
@pytest.mark.parametrize("factor, inside", [(1.25, False), (0.75, False), (1.15, True), (0.85, True)])
def test_parameter_set_off_by_a_share(root, tt, tmp_path, osdi, row, factor, inside):
    figures = loop(root, tt, _off(row, factor), tmp_path, osdi)
    extracted = va.read_values(values_file(tmp_path / "values.csv", both_rows("tt")), ["tt"])
    model = {"tt": {name: figures[va.COMPARED[name][0]] for name in va.COMPARED}}
    comparisons = va.compare(model, extracted)
    judged = next(item for item in comparisons if item.row == row)
    assert judged.ratio == pytest.approx(factor, rel=0.01)
    assert judged.inside is inside
    assert va.passes(comparisons) is inside


def test_output_stays_within_the_rails(tmp_path, osdi):
    params = va.write_params(one_pole(), "tt", tmp_path / "opamp_tt.params")
    deck = "\n".join([
        "rails of the macromodel",
        f".include {params}",
        "Vdd vdd 0 1.2",
        "Ibias vdd ibias 10u",
        "Vp inp 0 0.6",
        "Vn inn 0 0.6",
        "xdut inp inn out ibias vdd 0 opamp",
        ".control",
        f"pre_osdi {osdi}",
        "dc Vp 0.2 1.0 0.4",
        "let low = v(out)[0]",
        "let middle = v(out)[1]",
        "let high = v(out)[2]",
        "print low middle high",
        ".endc",
        ".end",
        "",
    ])
    figures = ngspice.expect(ngspice.run(deck, tmp_path / "run"), ["low", "middle", "high"])
    assert -1e-3 < figures["low"] < 0.01
    assert figures["middle"] == pytest.approx(0.6, abs=1e-3)
    assert 1.19 < figures["high"] < 1.2 + 1e-3


def test_unknown_model_parameter_fails(root, tt, tmp_path, osdi):
    params = va.write_params(one_pole(), "tt", tmp_path / "opamp_tt.params")
    params.write_text(params.read_text().replace("rbias=", "bogus=1 rbias="))
    with pytest.raises(va.ModelError, match="unrecognized parameter"):
        va.run_model(root / LOOP_BENCH, tt, params, osdi, tmp_path / "run")


def test_missing_compiled_model_fails(root, tt, tmp_path):
    params = va.write_params(one_pole(), "tt", tmp_path / "opamp_tt.params")
    with pytest.raises(va.ModelError, match="compiled model is missing"):
        va.run_model(root / LOOP_BENCH, tt, params, tmp_path / "none.osdi", tmp_path / "run")


def test_missing_openvaf_fails(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(va.ModelError, match="openvaf is not on PATH"):
        va.compile_model(root / va.SOURCE.format(block="opamp"), tmp_path / "opamp.osdi")


# fit

def test_fit_recovers_a_known_response():
    a0, p1, p2, z = 900.0, 25e3, 120e6, -350e6
    frequency = np.logspace(1, 9, 321)
    s = 2j * math.pi * frequency
    response = a0 * (1 + s / (2 * math.pi * z)) / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    fitted = va.fit_response(frequency, response)
    assert fitted.a0 == pytest.approx(a0, rel=1e-3)
    assert fitted.p1 == pytest.approx(p1, rel=0.01)
    assert fitted.p2 == pytest.approx(p2, rel=0.02)
    assert fitted.z == pytest.approx(z, rel=0.02)


def test_fit_refuses_an_inverted_loop():
    frequency = np.logspace(1, 9, 321)
    response = -1000 / (1 + 1j * frequency / 20e3)
    with pytest.raises(va.ModelError, match="positive real"):
        va.fit_response(frequency, response)


def test_fit_refuses_a_loop_below_unity():
    frequency = np.logspace(1, 9, 321)
    response = 0.5 / (1 + 1j * frequency / 20e3)
    with pytest.raises(va.ModelError, match="unity"):
        va.fit_response(frequency, response)


def test_parameter_file_round_trip(tmp_path):
    written = va.Parameters(a0=995.9, p1=28.1e3, p2=128.7e6, z=-353e6, idd=79.4e-6, rbias=58.8e3)
    read = va.read_params(va.write_params(written, "tt", tmp_path / "opamp_tt.params"))
    for name in va.PARAMETERS:
        assert getattr(read, name) == pytest.approx(getattr(written, name), rel=1e-5)


def test_garbled_parameter_file_fails(tmp_path):
    path = va.write_params(one_pole(), "tt", tmp_path / "opamp_tt.params")
    path.write_text(path.read_text().replace("p2=", "p2=x"))
    with pytest.raises(va.ModelError, match="unparsed"):
        va.read_params(path)


def test_bench_with_two_control_sections_fails(tt, tmp_path):
    bench = "title\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"
    with pytest.raises(va.ModelError, match="one .control"):
        va.model_deck(bench, tt, tmp_path / "p", tmp_path / "o")


# defaults of the module

def module_with_defaults(folder, defaults):
    """Copies of the model sources, each block with its own defaults file, compiled per block."""
    for block in OP_AMPS:
        shutil.copy(ROOT / va.SOURCE.format(block=block), folder / f"{block}.va")
    for block, parameters in defaults.items():
        va.write_defaults(parameters, "tt", folder / va.DEFAULTS.format(block=block), OP_AMPS[block])
    return {block: va.compile_model(folder / f"{block}.va", folder / f"{block}.osdi") for block in defaults}


def test_each_module_takes_its_own_defaults(root, tt, tmp_path, osdi):
    # opamp_fc at half the gain of opamp, with the same p1, so half the GBW
    compiled = module_with_defaults(tmp_path, {"opamp": one_pole(), "opamp_fc": one_pole(a0=A0 / 2)})
    for block, gain_db, gbw_mhz in [("opamp", 60.0, 20.0), ("opamp_fc", 20 * math.log10(A0 / 2), 10.0)]:
        params = bare_instance(block, tmp_path / f"{block}_bare.params")
        figures = va.run_model(root / va.LOOP_BENCH.format(block=block), tt, params, compiled[block],
                               tmp_path / "run" / block)
        assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
        assert figures["gbw_mhz"] == pytest.approx(gbw_mhz, rel=0.005)


def test_defaults_file_names_its_generator_and_every_parameter(tmp_path):
    path = va.write_defaults(one_pole(), "tt", tmp_path / "opamp_fc_defaults.vams", opamp_fc)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("// generated by klasize va opamp_fc: the parameters fitted at tt")
    assert lines[1:] == [f"`define OPAMP_{name.upper()} {value:.6g}" for name, value in one_pole().values().items()]


def test_module_without_a_defaults_file_does_not_compile(tmp_path):
    shutil.copy(ROOT / va.SOURCE.format(block="opamp"), tmp_path / "opamp.va")
    with pytest.raises(va.ModelError, match="openvaf failed"):
        va.compile_model(tmp_path / "opamp.va", tmp_path / "opamp.osdi")


# committed files held to a fresh fit

def fitted_file(folder, a0=1300.95, name="opamp_tt.params"):
    parameters = va.Parameters(a0=a0, p1=20449.8, p2=195.72e6, z=-138.524e6, idd=49.5082e-6, rbias=56192.2)
    parameters.notes.append("open loop: unity at 29.08 MHz, second-order fit within 16.94% from 10 p1 to 3 GBW")
    folder.mkdir(parents=True, exist_ok=True)
    return va.write_params(parameters, "tt", folder / name, ["from the extracted netlist at tt"])


@pytest.mark.parametrize("share, held", [(0.9e-3, True), (1.1e-3, False), (-0.9e-3, True), (-1.1e-3, False)])
@pytest.mark.parametrize("committed_first", [True, False])
def test_a_number_is_held_within_its_share(tmp_path, share, held, committed_first):
    low = fitted_file(tmp_path / "low").read_text()
    high = fitted_file(tmp_path / "high", a0=1300.95 * (1 + share)).read_text()
    pair = (low, high) if committed_first else (high, low)
    assert (va.difference(*pair) is None) is held


@pytest.mark.parametrize("change", [
    lambda text: text.replace("opamp_tt opamp ", "opamp_tt opamp_fc "),
    lambda text: text.replace(" z=", " zero="),
    lambda text: text.replace("16.94%", "17.94%"),
    lambda text: text + "* one more line\n",
    lambda text: text.replace("rbias=56192.2", "rbias=56192.2 idd=1"),
])
def test_a_changed_word_or_line_is_not_held(tmp_path, change):
    fresh = fitted_file(tmp_path / "fresh").read_text()
    assert va.difference(change(fresh), fresh) is not None


def test_committed_files_are_judged_against_the_fresh_ones(tmp_path):
    fresh = [fitted_file(tmp_path / "fresh"), fitted_file(tmp_path / "fresh", name="opamp_ss_hot.params"),
             fitted_file(tmp_path / "fresh", name="opamp_ff_cold.params"),
             fitted_file(tmp_path / "fresh", name="opamp_ff_hot.params")]
    shipped = tmp_path / "va"
    shipped.mkdir()
    assert va.stale(fresh, shipped) == {path: f"{shipped / path.name} is missing" for path in fresh}

    va.ship(fresh, shipped)
    assert va.stale(fresh, shipped) == {}

    fitted_file(shipped, a0=1400.0, name="opamp_ss_hot.params")
    (shipped / "opamp_ff_cold.params").write_bytes(b"\xff\xfe\x00garbled")
    (shipped / "opamp_ff_hot.params").unlink()
    found = va.stale(fresh, shipped)
    assert list(found) == fresh[1:]
    found = list(found.values())
    assert found[0].startswith(f"{shipped / 'opamp_ss_hot.params'} is not the fit in ")
    assert "1400 against 1300.95" in found[0]
    assert found[1].startswith(f"{shipped / 'opamp_ff_cold.params'} cannot be read")
    assert found[2] == f"{shipped / 'opamp_ff_hot.params'} is missing"


def test_command_without_a_committed_defaults_file_fails(root, tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    shutil.copy(root / "signoff" / "opamp.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    status = cli.main(["va", "opamp", "--values", str(Path(str(SIGNED_OFF).format(block="opamp")))])
    assert status == 2
    assert "va/opamp_defaults.vams is missing: `klasize va opamp --update` writes it" in capsys.readouterr().err


# comparison

@pytest.mark.parametrize("factor, inside", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
@pytest.mark.parametrize("row", ["gain", "gbw"])
def test_limit_is_twenty_percent(row, factor, inside):
    extracted = {"tt": {"gain": 60.0, "gbw": 20.0}}
    model = {"tt": dict(extracted["tt"])}
    model["tt"][row] = scaled(row, model["tt"][row], factor)
    comparisons = va.compare(model, extracted)
    assert va.passes(comparisons) is inside


@pytest.mark.parametrize("first, second, expected", [(1.1, 1.3, "ss_hot"), (1.3, 1.1, "tt"),
                                                      (0.7, 1.2, "tt"), (1.2, 0.7, "ss_hot")])
@pytest.mark.parametrize("row", ["gain", "gbw"])
def test_worst_corner(row, first, second, expected):
    extracted = {"tt": {"gain": 60.0, "gbw": 20.0}, "ss_hot": {"gain": 58.0, "gbw": 17.0}}
    model = {corner: dict(rows) for corner, rows in extracted.items()}
    model["tt"][row] = scaled(row, model["tt"][row], first)
    model["ss_hot"][row] = scaled(row, model["ss_hot"][row], second)
    comparisons = va.compare(model, extracted)
    assert va.worst(comparisons, row).corner == expected
    assert not va.passes(comparisons)


def test_non_finite_model_figure_fails_and_is_worst():
    extracted = {"tt": {"gain": 60.0, "gbw": 20.0}, "ss_hot": {"gain": 58.0, "gbw": 17.0}}
    model = {"tt": {"gain": 60.0, "gbw": math.nan}, "ss_hot": {"gain": 58.0, "gbw": 30.0}}
    comparisons = va.compare(model, extracted)
    assert va.worst(comparisons, "gbw").corner == "tt"
    assert not va.passes(comparisons)


def test_missing_model_corner_fails():
    with pytest.raises(va.ModelError, match="no model gbw at ss_hot"):
        va.compare({"tt": {"gain": 60.0, "gbw": 20.0}, "ss_hot": {"gain": 58.0}},
                   {"tt": {"gain": 60.0, "gbw": 20.0}, "ss_hot": {"gain": 58.0, "gbw": 17.0}})


# sign-off values

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]


def test_values_of_every_corner_are_read(tmp_path):
    rows = [row for corner in CORNERS for row in both_rows(corner)]
    rows += ["gain_ibias,tt ibias=9u,60.1,dB,layout", "pm,tt,73.0,deg,layout"]
    found = va.read_values(values_file(tmp_path / "values.csv", rows), CORNERS)
    assert found == {corner: {"gain": 60.0, "gbw": 20.0} for corner in CORNERS}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(va.ModelError, match="signoff run"):
        va.read_values(tmp_path / "values.csv", CORNERS)


@pytest.mark.parametrize("text", [
    "",
    "not,a,table\n1,2,3\n",
    HEADER + "gain,tt,sixty,dB,layout\n",
    HEADER + "gain,tt,nan,dB,layout\n",
    HEADER + "gain,tt,60,MHz,layout\n",
    HEADER + "gain,tt,60,dB,schematic\n",
    HEADER + "gain,tt,60,dB,layout\ngain,tt,61,dB,layout\n",
    "\x00\x01\x02garbage",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(va.ModelError):
        va.read_values(path, ["tt"])


@pytest.mark.parametrize("dropped", ["gain,ff_hot", "gbw,ss_hot"])
def test_missing_corner_row_fails(tmp_path, dropped):
    rows = [row for corner in CORNERS for row in both_rows(corner) if not row.startswith(dropped + ",")]
    row, corner = dropped.split(",")
    with pytest.raises(va.ModelError, match=f"no value for {row} at {corner}"):
        va.read_values(values_file(tmp_path / "values.csv", rows), CORNERS)


def test_values_older_than_the_layout_fail(tmp_path):
    values = values_file(tmp_path / "values.csv", both_rows("tt"))
    layout = tmp_path / "opamp.gds"
    layout.write_bytes(b"")
    os.utime(values, (1000, 1000))
    os.utime(layout, (2000, 2000))
    with pytest.raises(va.ModelError, match="older than"):
        va.check_fresh(values, layout)
    os.utime(values, (3000, 3000))
    va.check_fresh(values, layout)


def test_command_without_values_fails(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    status = cli.main(["va", "opamp", "--values", str(tmp_path / "values.csv"), "--work", str(tmp_path / "va")])
    assert status == 2
    assert "signoff run signoff/opamp.toml" in capsys.readouterr().err


# block by name

def test_parameters_of_the_folded_cascode_name_its_cell(tmp_path):
    written = va.Parameters(a0=1.4e4, p1=1.3e3, p2=30e6, z=-72e6, idd=120e-6, rbias=60e3)
    path = va.write_params(written, "tt", tmp_path / "opamp_fc_tt.params", block=opamp_fc)
    text = path.read_text()
    assert ".subckt opamp_fc INP INN OUT IBIAS VDD VSS" in text
    assert "Nmodel INP INN OUT IBIAS VDD VSS opamp_fc_tt" in text
    assert ".model opamp_fc_tt opamp_fc " in text
    assert va.read_params(path, opamp_fc).p2 == pytest.approx(30e6)


@pytest.mark.parametrize("written, read", [(opamp, opamp_fc), (opamp_fc, opamp)])
def test_parameters_of_the_other_op_amp_fail(tmp_path, written, read):
    path = va.write_params(one_pole(), "tt", tmp_path / "tt.params", block=written)
    with pytest.raises(va.ModelError, match=f"of type '{written.BLOCK}', not {read.BLOCK}"):
        va.read_params(path, read)


def test_folded_cascode_model_runs_in_its_own_loop_bench(root, tt, tmp_path, osdi_fc):
    params = va.write_params(one_pole(), "tt", tmp_path / "opamp_fc_tt.params", block=opamp_fc)
    figures = va.run_model(root / va.LOOP_BENCH.format(block="opamp_fc"), tt, params, osdi_fc, tmp_path / "run")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A0), abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(A0 * P1_HZ / 1e6, rel=0.005)


def test_folded_cascode_parameters_on_the_opamp_model_fail(root, tt, tmp_path, osdi):
    params = va.write_params(one_pole(), "tt", tmp_path / "opamp_fc_tt.params", block=opamp_fc)
    with pytest.raises(va.ModelError, match="Unknown model type opamp_fc"):
        va.run_model(root / va.LOOP_BENCH.format(block="opamp_fc"), tt, params, osdi, tmp_path / "run")


def test_folded_cascode_paths_default_from_its_name(root, tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    shutil.copy(root / "signoff" / "opamp_fc.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    status = cli.main(["va", "opamp_fc"])
    assert status == 2
    assert "build/signoff/opamp_fc/spec/values.csv is missing: run `signoff run signoff/opamp_fc.toml` first" in (
        capsys.readouterr().err)


def test_unknown_block_is_refused_by_the_command(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["va", "noblock"])
    assert raised.value.code == 2
    assert "invalid choice: 'noblock'" in capsys.readouterr().err


# models as they ship

# the gain and gbw rows of build/signoff/BLOCK/spec/values.csv, copied from `signoff run signoff/BLOCK.toml`
# on commit c298c1b
SIGNED_OFF = ROOT / "tests" / "fixtures" / "{block}" / "values.csv"
SHIPPED_CORNERS = [(block, corner["name"]) for block in OP_AMPS
                   for corner in spec.read(ROOT / va.LIMITS.format(block=block)).corners]


@pytest.fixture(scope="module")
def shipped_osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH: the macromodel cannot be compiled, so it cannot be checked")
    folder = tmp_path_factory.mktemp("shipped")
    return {block: va.compile_model(ROOT / va.SOURCE.format(block=block), folder / f"{block}.osdi")
            for block in OP_AMPS}


def bare_instance(block, path):
    """The cell on the compiled module with no parameter given, as a user gets it from va/ alone."""
    ports = " ".join(OP_AMPS[block].PORTS)
    path.write_text(f"* {block} on the module's defaults\n.subckt {block} {ports}\nNmodel {ports} {block}_bare\n"
                    f".ends {block}\n.model {block}_bare {block}\n")
    return path


def shipped_against_signoff(block, corner_name, params, osdi, folder):
    corner = next(corner for corner in spec.read(ROOT / va.LIMITS.format(block=block)).corners
                  if corner["name"] == corner_name)
    figures = va.run_model(ROOT / va.LOOP_BENCH.format(block=block), corner, params, osdi, folder)
    extracted = va.read_values(Path(str(SIGNED_OFF).format(block=block)), [corner_name])
    model = {corner_name: {row: figures[va.COMPARED[row][0]] for row in va.COMPARED}}
    return va.compare(model, extracted)


def outside(comparisons):
    return [f"{item.row} {item.model:.4g} against {item.extracted:.4g} (ratio {item.ratio:.3f})"
            for item in comparisons if not item.inside]


@pytest.mark.parametrize("block, corner_name", SHIPPED_CORNERS)
def test_shipped_model_meets_the_extracted_gain_and_gbw(block, corner_name, shipped_osdi, tmp_path):
    shipped = ROOT / "va" / f"{va.model_name(corner_name, OP_AMPS[block])}.params"
    problems = []
    if shipped.is_file():
        params = shipped
    else:
        problems.append(f"{shipped.relative_to(ROOT)} is not committed, so the module's defaults were run")
        params = bare_instance(block, tmp_path / "bare.params")
    problems += outside(shipped_against_signoff(block, corner_name, params, shipped_osdi[block], tmp_path / "run"))
    assert not problems, f"{block} at {corner_name}: " + "; ".join(problems)


@pytest.mark.parametrize("block", OP_AMPS)
def test_instance_without_parameters_is_the_typical_op_amp(block, shipped_osdi, tmp_path):
    params = bare_instance(block, tmp_path / "bare.params")
    problems = outside(shipped_against_signoff(block, "tt", params, shipped_osdi[block], tmp_path / "run"))
    assert not problems, f"{block} with no parameter file at tt: " + "; ".join(problems)
