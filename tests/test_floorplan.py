import math
import tomllib
from pathlib import Path

import pytest

from klasize.blocks import opamp

CASES_FILE = Path(__file__).resolve().parent / "cases" / "opamp_boxes.toml"
GENERATOR_LINE = "# written by tests/cases/make_opamp_boxes.py"
TOLERANCE = 0.10


class CasesError(Exception):
    pass


def load_cases(path):
    """The drawn-box cases of a file written by make_opamp_boxes.py; anything else raises CasesError."""
    path = Path(path)
    if not path.is_file():
        raise CasesError(f"{path} is missing: remake it with tests/cases/make_opamp_boxes.py")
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
        if not isinstance(params, dict) or set(params) != set(opamp.SPACE):
            raise CasesError(f"{path}: {name} does not hold exactly the search parameters")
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


def estimate_and_box(case):
    design = opamp.design_from(case["params"])
    return design.bbox_estimate_um2(), case["width_um"] * case["height_um"]


CASES = load_cases(CASES_FILE)


def case_param(case):
    marks = []
    if "error" in case:
        marks.append(pytest.mark.xfail(reason=f"layout run failed: {case['error']}", strict=True))
    return pytest.param(case, id=case["name"], marks=marks)


# drawn boxes

@pytest.mark.parametrize("case", [case_param(case) for case in CASES])
def test_estimate_within_tolerance_of_drawn_box(case):
    assert "error" not in case, case.get("error")
    estimate, box = estimate_and_box(case)
    assert within(estimate, box), (
        f"{case['name']}: estimate {estimate:.0f} um2 against a drawn box of {box:.0f} um2 ({estimate / box:.3f})")


# the comparison itself

@pytest.mark.parametrize("ratio, expected", [(1.0, True), (1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_comparison_at_the_tolerance_edge(ratio, expected):
    case = dict(CASES[0])
    estimate, _box = estimate_and_box(case)
    case["width_um"], case["height_um"] = estimate / ratio, 1.0
    assert within(*estimate_and_box(case)) is expected


# broken case files

def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(CasesError, match="missing"):
        load_cases(tmp_path / "opamp_boxes.toml")


GOOD = CASES_FILE.read_text()


@pytest.mark.parametrize("text, message", [
    (GOOD.split("\n", 1)[1], "first line"),
    (GOOD.replace("[case.params]", "[case.params", 1), "valid TOML"),
    (GOOD.split("[[case]]")[0], "no cases"),
    (GOOD.replace("width_um = ", "width_um = -", 1), "width_um"),
    (GOOD.replace("height_um = ", "height_um = \"", 1), "valid TOML"),
    (GOOD.replace("\nl3 = ", "\nlength3 = ", 1), "search parameters"),
    (GOOD.replace("name = ", "label = ", 1), "no name"),
], ids=["no generator line", "broken table", "no cases", "negative width", "unclosed string",
        "renamed parameter", "unnamed case"])
def test_garbled_cases_file_fails(tmp_path, text, message):
    path = tmp_path / "opamp_boxes.toml"
    path.write_text(text)
    with pytest.raises(CasesError, match=message):
        load_cases(path)
