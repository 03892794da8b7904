import math
import tomllib
from pathlib import Path

import numpy
import pytest

from klasize.blocks import OP_AMPS

CASES_DIR = Path(__file__).resolve().parent / "cases"
GENERATOR_LINE = "# written by tests/cases/make_opamp_boxes.py"
TOLERANCE = 0.10


class CasesError(Exception):
    pass


def cases_file(block):
    return CASES_DIR / f"{block.BLOCK}_boxes.toml"


def load_cases(path, block):
    """The drawn-box cases of a file written by make_opamp_boxes.py for block; anything else raises CasesError."""
    path = Path(path)
    if not path.is_file():
        raise CasesError(f"{path} is missing: remake it with tests/cases/make_opamp_boxes.py --block {block.BLOCK}")
    text = path.read_text()
    if not text.startswith(GENERATOR_LINE):
        raise CasesError(f"{path}: the first line does not name make_opamp_boxes.py")
    try:
        cases = tomllib.loads(text).get("case", [])
    except tomllib.TOMLDecodeError as error:
        raise CasesError(f"{path} is not valid TOML: {error}") from None
    if not cases:
        raise CasesError(f"{path} holds no cases")

    names = set()
    for index, case in enumerate(cases):
        name = case.get("name")
        if not isinstance(name, str) or name in names:
            raise CasesError(f"{path}: case {index} has no name of its own")
        names.add(name)
        params = case.get("params")
        if not isinstance(params, dict) or set(params) != set(block.SPACE):
            raise CasesError(f"{path}: {name} does not hold exactly the search parameters of {block.BLOCK}")
        if "error" in case:
            if not isinstance(case["error"], str) or "width_um" in case or "height_um" in case:
                raise CasesError(f"{path}: {name} has both a layout error and a box")
            continue
        for key in ("width_um", "height_um"):
            value = case.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise CasesError(f"{path}: {name} has no usable {key}")
    return cases


def within(estimate, box, tolerance=TOLERANCE):
    return abs(estimate - box) <= tolerance * box


def estimate_and_box(block, case):
    design = block.design_from(case["params"])
    return design.bbox_estimate_um2(), case["width_um"] * case["height_um"]


CASES = {name: load_cases(cases_file(block), block) for name, block in OP_AMPS.items()}


def case_param(name, case):
    marks = []
    if "error" in case:
        marks.append(pytest.mark.xfail(reason=f"layout run failed: {case['error']}", strict=True))
    return pytest.param(OP_AMPS[name], case, id=f"{name}-{case['name']}", marks=marks)


# drawn boxes

@pytest.mark.parametrize("block, case", [case_param(name, case) for name, cases in CASES.items() for case in cases])
def test_estimate_within_tolerance_of_drawn_box(block, case):
    assert "error" not in case, case.get("error")
    estimate, box = estimate_and_box(block, case)
    assert within(estimate, box), (
        f"{case['name']}: estimate {estimate:.0f} um2 against a drawn box of {box:.0f} um2 ({estimate / box:.3f})")


# the comparison itself

@pytest.mark.parametrize("name", OP_AMPS)
@pytest.mark.parametrize("ratio, expected", [(1.0, True), (1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_comparison_at_the_tolerance_edge(name, ratio, expected):
    block = OP_AMPS[name]
    case = dict(CASES[name][0])
    estimate, _box = estimate_and_box(block, case)
    case["width_um"], case["height_um"] = estimate / ratio, 1.0
    assert within(*estimate_and_box(block, case)) is expected


# the sizer scores a population at once

@pytest.mark.parametrize("name", OP_AMPS)
def test_estimate_of_a_population_matches_each_design(name):
    block = OP_AMPS[name]
    params = [case["params"] for case in CASES[name]]
    values = numpy.array([[each[key] for key in block.SPACE] for each in params])
    population = block.stacked(values).bbox_estimate_um2()
    one_by_one = [block.design_from(each).bbox_estimate_um2() for each in params]
    assert population.shape == (len(params),)
    assert population == pytest.approx(one_by_one, rel=1e-9)


# broken case files

@pytest.mark.parametrize("name", OP_AMPS)
def test_missing_cases_file_fails(tmp_path, name):
    with pytest.raises(CasesError, match="missing"):
        load_cases(tmp_path / f"{name}_boxes.toml", OP_AMPS[name])


def test_cases_of_another_block_fail():
    with pytest.raises(CasesError, match="search parameters of opamp_fc"):
        load_cases(cases_file(OP_AMPS["opamp"]), OP_AMPS["opamp_fc"])


GARBLED = [
    (lambda good: good.split("\n", 1)[1], "first line"),
    (lambda good: good.replace("[case.params]", "[case.params", 1), "valid TOML"),
    (lambda good: good.split("[[case]]")[0], "no cases"),
    (lambda good: good.replace("width_um = ", "width_um = -", 1), "width_um"),
    (lambda good: good.replace("height_um = ", "height_um = \"", 1), "valid TOML"),
    (lambda good: good.replace("\nl1 = ", "\nlength1 = ", 1), "search parameters"),
    (lambda good: good.replace("name = ", "label = ", 1), "no name"),
]
GARBLED_IDS = ["no generator line", "broken table", "no cases", "negative width", "unclosed string",
               "renamed parameter", "unnamed case"]


@pytest.mark.parametrize("name", OP_AMPS)
@pytest.mark.parametrize("garble, message", GARBLED, ids=GARBLED_IDS)
def test_garbled_cases_file_fails(tmp_path, name, garble, message):
    block = OP_AMPS[name]
    text = garble(cases_file(block).read_text())
    assert text != cases_file(block).read_text()
    path = tmp_path / f"{name}_boxes.toml"
    path.write_text(text)
    with pytest.raises(CasesError, match=message):
        load_cases(path, block)
