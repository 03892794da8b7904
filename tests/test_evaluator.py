import csv
import re
import shutil
import subprocess
import tomllib

import pytest

from klasize import optimize, spec
from klasize.blocks import opamp

pytestmark = pytest.mark.skipif(shutil.which("signoff") is None or shutil.which("ngspice") is None,
                                reason="signoff or ngspice is not on PATH")


def row_figures(root):
    rows = {}
    for path in (root / "signoff" / "opamp.limits.toml", root / "signoff" / "opamp.toml"):
        for entry in tomllib.loads(path.read_text()).get("spec", []):
            rows[entry["name"]] = entry["figure"]
    return rows


def signoff_values(root, bench):
    done = subprocess.run(["signoff", "sim", "signoff/opamp.toml", bench, "--schematic"],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    path = root / "build" / "signoff" / f"opamp.sim.{bench}" / "spec" / "values.csv"
    with open(path) as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("bench", ["loop", "dc"])
def test_evaluator_matches_signoff_sim_within_2_percent(root, tmp_path, bench):
    limits = spec.read(root / "signoff" / "opamp.limits.toml")
    design = opamp.load(root / "designs" / "opamp.toml")
    figures = row_figures(root)
    values = signoff_values(root, bench)
    currents = [7.5, 9.0, 10.0, 12.0, 13.0]
    (evaluation,) = optimize.evaluate([design], limits.corners, currents, tmp_path, workers=2,
                                      offsets=(-0.15, 0.0, 0.15))
    assert not evaluation.failure

    compared = 0
    for line in values:
        figure = figures[line["row"]]
        name = figure.split(".", 1)[1]
        if not figure.startswith(f"{bench}.") or "sigma" in line["where"] or name == "vos_mv":
            continue
        match = re.fullmatch(r"(\w+)(?: dvcm=(-?[\d.]+))?(?: ibias=([\d.]+)u)?", line["where"])
        assert match, line
        corner, offset, current = match.group(1), float(match.group(2) or 0), float(match.group(3) or 10)
        ours = evaluation.figures[(corner, current, offset)][name]
        assert ours == pytest.approx(float(line["value"]), rel=0.02), (line, ours)
        compared += 1
    corners = len(limits.corners)
    # the locked rows, the IBIAS rows at four currents and the window rows at two offsets and five currents
    expected = {"loop": 4 * corners + 3 * 4 * corners + 3 * 10 * corners, "dc": corners + 4 * corners + 10 * corners}[bench]
    assert compared == expected
