import shutil
import subprocess
import sys

import pytest

from klasize import montecarlo, spec
from klasize.blocks import opamp, opamp_fc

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


def test_sigma_just_past_the_limit_misses():
    assert montecarlo.judge(1.7999, 1.7999, 500) == []
    assert len(montecarlo.judge(1.8001, 1.8001, 500)) == 1


def test_model_just_past_five_percent_misses_in_both_orders():
    assert montecarlo.judge(1.0, 1.0499, 500) == []
    assert montecarlo.judge(1.0, 0.9501, 500) == []
    assert len(montecarlo.judge(1.0, 1.0501, 500)) == 1
    assert len(montecarlo.judge(1.0, 0.9499, 500)) == 1
    assert len(montecarlo.judge(1.0 / 0.9499, 1.0, 500)) == 1
    assert montecarlo.judge(1.0 / 0.9501, 1.0, 500) == []


def test_fewer_than_500_samples_miss():
    assert len(montecarlo.judge(1.0, 1.0, 499)) == 1
    assert montecarlo.judge(1.0, 1.0, 500) == []


def test_unusable_figures_miss():
    for measured, model in [(float("nan"), 1.0), (1.0, float("nan")), (0.0, 1.0), (1.0, 0.0), (1.0, float("inf"))]:
        assert montecarlo.judge(measured, model, 500), (measured, model)


def test_deck_split_and_seeds():
    assert montecarlo.deck_seeds(1, 500) == [(100, 1000 + k) for k in range(5)]
    assert montecarlo.deck_seeds(2, 201) == [(100, 2000), (101, 2001)]
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.deck_seeds(1, 1)


def test_repeated_samples_mean_no_mismatch():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.check_distinct([0.25] * 10)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.check_distinct([0.1, 0.2, 0.3, 0.4, 0.5] * 2)
    montecarlo.check_distinct([0.1, 0.2, 0.3, 0.4, 0.5])


SUBCKT = ".subckt opamp INP INN OUT IBIAS VDD VSS\n"


@pytest.mark.parametrize("text", [
    "",
    "\x00\x01 not a netlist\n",
    ".subckt opamp INN INP OUT IBIAS VDD VSS\nR1 OUT VSS 1k\n.ends opamp\n",
    ".subckt opamp INP INN OUT IBIAS VDD\nR1 OUT VSS 1k\n.ends opamp\n",
    SUBCKT + "R1 OUT VSS 1k\n",
    SUBCKT + ".ends opamp\n" + SUBCKT + ".ends opamp\n",
])
def test_garbled_netlist_is_refused(tmp_path, text):
    path = tmp_path / "opamp.spice"
    path.write_text(text)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.check_netlist(path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.check_netlist(tmp_path / "opamp.spice")


def test_netlist_that_ngspice_cannot_read_fails(tt, tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(SUBCKT + "XM1 n2 INN tail VSS sg13_lv_nmos w=banana\n.ends opamp\n")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.split_offsets(path, tt, 4, 1, tmp_path / "mc", per_deck=2)


def test_split_run_repeats_and_its_decks_differ(root, tt, tmp_path):
    netlist = root / "cells" / "opamp.spice"
    first, plan = montecarlo.split_offsets(netlist, tt, 12, 3, tmp_path / "a", per_deck=6)
    second, _plan = montecarlo.split_offsets(netlist, tt, 12, 3, tmp_path / "b", per_deck=6)
    assert [seed for _count, seed in plan] == [3000, 3001]
    assert first == second
    assert first[:6] != first[6:]


def test_missing_netlist_fails_the_command(root, tmp_path):
    done = subprocess.run([sys.executable, "-m", "klasize", "mc", "opamp", "--netlist", str(tmp_path / "none.spice"),
                           "--work", str(tmp_path / "mc")], cwd=root, capture_output=True, text=True)
    assert done.returncode == 2
    assert "netlist is missing" in done.stderr


def test_short_run_is_a_miss_of_the_command(root, tmp_path):
    done = subprocess.run([sys.executable, "-m", "klasize", "mc", "opamp", "--netlist", "cells/opamp.spice",
                           "--samples", "4", "--per-deck", "2", "--work", str(tmp_path / "mc")],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "MC MISS" in done.stdout
    assert (tmp_path / "mc" / "report.txt").is_file()


# block by name

def test_netlist_of_the_other_op_amp_is_refused(root, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="expected one .subckt opamp_fc"):
        montecarlo.check_netlist(root / "cells" / "opamp.spice", opamp_fc)


def test_unknown_block_is_refused_by_the_command(root):
    done = subprocess.run([sys.executable, "-m", "klasize", "mc", "noblock"], cwd=root, capture_output=True, text=True)
    assert done.returncode == 2
    assert "invalid choice: 'noblock'" in done.stderr


def test_folded_cascode_paths_default_from_its_name(root, tmp_path):
    for folder, name in (("signoff", "opamp_fc.limits.toml"), ("designs", "opamp_fc.hand.toml")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(root / folder / name, tmp_path / folder / name.replace(".hand", ""))
    done = subprocess.run([sys.executable, "-m", "klasize", "mc", "opamp_fc"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "build/extracted/opamp_fc.spice: netlist is missing" in done.stderr


def test_short_run_on_the_folded_cascode(root, tmp_path):
    design = root / "designs" / "opamp_fc.hand.toml"
    netlist = tmp_path / "opamp_fc.spice"
    netlist.write_text(opamp_fc.netlist(opamp_fc.load(design)))
    done = subprocess.run([sys.executable, "-m", "klasize", "mc", "opamp_fc", "--design", str(design),
                           "--netlist", str(netlist), "--samples", "4", "--per-deck", "2",
                           "--work", str(tmp_path / "mc")], cwd=root, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "MC MISS: 4 samples are too few" in done.stdout
    assert (tmp_path / "mc" / "report.txt").read_text().startswith("# written by klasize mc opamp_fc\n")
