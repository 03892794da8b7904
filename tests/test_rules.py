import io
import random
import re
from collections import defaultdict

import klayout.db as db
import pytest

from klasize import cli, rules


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)

    def add(self, layer, left, bottom, right, top):
        self.shapes[layer].append((left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top):
        self.add("Activ", left, bottom, right, top).add("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        x, y = (left + right) / 2, (bottom + top) / 2
        return self.add("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nmos(self, left, bottom, width=2.0, height=1.0):
        self.add("Activ", left, bottom, left + width, bottom + height)
        middle = left + width / 2
        return self.add("GatPoly", middle - 0.1, bottom - 0.2, middle + 0.1, bottom + height + 0.2)

    def resistor(self, left, bottom, width=0.5, length=4.0):
        self.add("GatPoly", left, bottom - 0.4, left + width, bottom)
        self.add("PolyRes", left, bottom, left + width, bottom + length)
        return self.add("GatPoly", left, bottom + length, left + width, bottom + length + 0.4)

    def ring(self, left, bottom, right, top, width=1.0, missing=()):
        sides = {
            "bottom": (left, bottom, right, bottom + width),
            "top": (left, top - width, right, top),
            "left": (left, bottom + width, left + width, top - width),
            "right": (right - width, bottom + width, right, top - width),
        }
        for side, shape in sides.items():
            if side not in missing:
                self.tie(*shape)
        return self

    def write(self, path, cells=("block",)):
        layout = db.Layout()
        layout.dbu = 0.001
        for name in cells:
            top = layout.create_cell(name)
            for layer, boxes in self.shapes.items():
                index = layout.layer(*rules.LAYERS[layer])
                for shape in boxes:
                    top.shapes(index).insert(db.DBox(*shape))
        layout.write(str(path))
        return path


def healthy():
    drawing = Drawing().ring(0, 0, 30, 30).nmos(10, 10)
    return drawing.add("Metal1", 5, 5, 6, 5.2)


def gds(tmp_path, drawing, name="block.gds"):
    return rules.Gds(drawing.write(tmp_path / name))


def place(finding):
    return finding.x, finding.y


def number(finding, before):
    return float(re.search(rf"([0-9.]+) um {before}", finding.message).group(1))


def run(paths):
    out, err = io.StringIO(), io.StringIO()
    status = rules.run([str(path) for path in paths], out, err)
    return status, out.getvalue(), err.getvalue()


# LU.b

@pytest.mark.parametrize("far, flagged", [(20.9, False), (21.1, True)])
def test_lu_b_limit_along_an_edge(tmp_path, far, flagged):
    drawing = Drawing().tie(0, 0, 1, 1).add("Activ", 2, 0, far, 1)
    findings, _ = rules.latchup(gds(tmp_path, drawing))
    assert bool(findings) == flagged
    if flagged:
        assert findings[0].rule == "lu_b"
        assert number(findings[0], "from") == pytest.approx(20.1, abs=0.002)
        assert findings[0].x == pytest.approx(21.1)


@pytest.mark.parametrize("rise, flagged", [(15.9, False), (16.1, True)])
def test_lu_b_distance_is_euclidean(tmp_path, rise, flagged):
    # corner 12 um across and 15.9 or 16.1 um up from the tie's corner: 19.92 or 20.08 um
    drawing = Drawing().tie(0, 0, 1, 1).add("Activ", 12.5, 1.5, 13, 1 + rise)
    findings, _ = rules.latchup(gds(tmp_path, drawing))
    assert bool(findings) == flagged
    if flagged:
        assert number(findings[0], "from") == pytest.approx((12**2 + 16.1**2) ** 0.5, abs=0.002)
        assert place(findings[0]) == pytest.approx((13, 17.1))


@pytest.mark.parametrize("left, right", [(20.1, 19.9), (19.9, 20.1)])
def test_lu_b_reports_the_far_area_in_either_order(tmp_path, left, right):
    drawing = Drawing().tie(0, 0, 1, 1)
    drawing.add("Activ", -left, 0, -2, 1).add("Activ", 3, 0, 1 + right, 1)
    findings, _ = rules.latchup(gds(tmp_path, drawing))
    assert len(findings) == 1
    expected = -left if left > right else 1 + right
    assert findings[0].x == pytest.approx(expected)
    assert number(findings[0], "from") == pytest.approx(20.1, abs=0.002)


@pytest.mark.parametrize("apart, flagged", [(39.8, False), (40.2, True)])
def test_lu_b_between_two_ties(tmp_path, apart, flagged):
    # every corner of the strip is near a tie, the middle is not
    drawing = Drawing().tie(0, 0, 1, 1).tie(1 + apart, 0, 2 + apart, 1).add("Activ", 1.5, 0, 0.5 + apart, 1)
    findings, _ = rules.latchup(gds(tmp_path, drawing))
    assert len(findings) == int(flagged)
    if flagged:
        assert number(findings[0], "from") == pytest.approx(20.1, abs=0.01)
        assert findings[0].x == pytest.approx(21.1, abs=0.05)


@pytest.mark.parametrize("inner, flagged", [(39.8, False), (40.2, True)])
def test_lu_b_in_the_middle_of_a_ring(tmp_path, inner, flagged):
    middle = 1 + inner / 2
    drawing = Drawing().ring(0, 0, inner + 2, inner + 2)
    drawing.add("Activ", middle - 0.5, middle - 0.5, middle + 0.5, middle + 0.5)
    findings, _ = rules.latchup(gds(tmp_path, drawing))
    assert len(findings) == int(flagged)
    if flagged:
        assert number(findings[0], "from") == pytest.approx(20.1, abs=0.01)
        assert place(findings[0]) == pytest.approx((middle, middle), abs=0.05)


def test_lu_b_skips_p_plus_and_well_activ(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1)
    drawing.add("Activ", 40, 0, 41, 1).add("pSD", 39.9, -0.1, 41.1, 1.1)
    drawing.add("Activ", 40, 10, 41, 11).add("NWell", 39, 9, 42, 12)
    assert rules.latchup(gds(tmp_path, drawing)) == ([], "no N+ Activ outside NWell")


def test_lu_b_counts_only_contacted_ties_outside_nwell(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).add("NWell", -1, -1, 2, 2)
    drawing.add("Activ", 4, 0, 5, 1).add("pSD", 3.9, -0.1, 5.1, 1.1)
    drawing.add("Activ", 3, 3, 4, 4).add("Cont", 10, 10, 10.16, 10.16)
    findings, _ = rules.latchup(gds(tmp_path, drawing))
    assert len(findings) == 1
    assert "no substrate tie" in findings[0].message


# wide-line spacing

def beside(layer, wide, gap, wide_run=5.0, neighbour_run=None, neighbour_width=0.2, shift=0.0):
    # the wide line must be longer than it is wide, or the opening measures its length as its width
    """A wide line at x = 0 and a neighbour to its right, gap um away."""
    neighbour_run = wide_run if neighbour_run is None else neighbour_run
    drawing = Drawing().add(layer, 0, 0, wide, wide_run)
    drawing.add(layer, wide + gap, shift, wide + gap + neighbour_width, shift + neighbour_run)
    if layer != "Metal1":
        drawing.add("Metal1", 100, 100, 101, 100.2)
    return drawing


def spacing(tmp_path, drawing):
    findings, _ = rules.wide_metal_space(gds(tmp_path, drawing))
    return findings


@pytest.mark.parametrize("gap, flagged", [(0.21, True), (0.22, False)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, flagged):
    findings = spacing(tmp_path, beside("Metal1", 0.31, gap))
    assert len(findings) == int(flagged)
    if flagged:
        assert findings[0].rule == "wide_metal_space"
        assert "Metal1 space 0.210 um is under 0.22 um" in findings[0].message
        assert place(findings[0]) == pytest.approx((0.415, 2.5))


@pytest.mark.parametrize("wide, flagged", [(0.29, False), (0.30, False), (0.31, True)])
def test_metal1_width_threshold(tmp_path, wide, flagged):
    assert len(spacing(tmp_path, beside("Metal1", wide, 0.21))) == int(flagged)


@pytest.mark.parametrize("run, flagged", [(0.99, False), (1.0, False), (1.01, True)])
@pytest.mark.parametrize("shorter", ["wide line", "neighbour"])
def test_metal1_run_threshold(tmp_path, run, flagged, shorter):
    if shorter == "wide line":
        drawing = beside("Metal1", 0.31, 0.21, wide_run=run, neighbour_run=5.0)
    else:
        drawing = beside("Metal1", 0.31, 0.21, wide_run=5.0, neighbour_run=run)
    assert len(spacing(tmp_path, drawing)) == int(flagged)


def test_run_is_the_parallel_overlap(tmp_path):
    # the neighbour is 10 um long, but faces the wide line only where the two overlap
    findings = spacing(tmp_path, beside("Metal1", 0.31, 0.21, wide_run=10, neighbour_run=10, shift=8.5))
    assert len(findings) == 1
    assert number(findings[0], "run") == pytest.approx(1.5)
    assert spacing(tmp_path, beside("Metal1", 0.31, 0.21, wide_run=10, neighbour_run=10, shift=9.0)) == []


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, flagged", [(0.23, True), (0.24, False)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, layer, gap, flagged):
    findings = spacing(tmp_path, beside(layer, 0.4, gap))
    assert len(findings) == int(flagged)
    if flagged:
        assert f"{layer} space 0.230 um is under 0.24 um" in findings[0].message


@pytest.mark.parametrize("wide, flagged", [(0.38, False), (0.39, False), (0.40, True)])
def test_upper_metal_width_threshold(tmp_path, wide, flagged):
    assert len(spacing(tmp_path, beside("Metal2", wide, 0.23))) == int(flagged)


@pytest.mark.parametrize("run, flagged", [(1.0, False), (1.01, True)])
def test_upper_metal_run_threshold(tmp_path, run, flagged):
    assert len(spacing(tmp_path, beside("Metal3", 0.4, 0.23, neighbour_run=run))) == int(flagged)


@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("wide, run, gap, flagged", [
    (10.01, 10.01, 0.59, True),
    (10.01, 10.01, 0.60, False),
    (10.00, 10.01, 0.59, False),
    (10.01, 10.00, 0.59, False),
])
def test_space_beside_a_very_wide_line(tmp_path, layer, wide, run, gap, flagged):
    findings = spacing(tmp_path, beside(layer, wide, gap, wide_run=20.0, neighbour_run=run))
    assert len(findings) == int(flagged)
    if flagged:
        assert "space 0.590 um is under 0.6 um" in findings[0].message


@pytest.mark.parametrize("wide, run, gap, flagged", [
    (5.01, 50.01, 4.99, True),
    (5.01, 50.01, 5.00, False),
    (5.00, 50.01, 4.99, False),
    (5.01, 50.00, 4.99, False),
])
def test_topmetal2_space(tmp_path, wide, run, gap, flagged):
    drawing = beside("TopMetal2", wide, gap, wide_run=60.0, neighbour_run=run, neighbour_width=2.0)
    findings = spacing(tmp_path, drawing)
    assert len(findings) == int(flagged)
    if flagged:
        assert "TopMetal2 space 4.990 um is under 5 um" in findings[0].message


@pytest.mark.parametrize("left, right", [(0.21, 0.25), (0.25, 0.21)])
def test_reports_the_narrow_side_in_either_order(tmp_path, left, right):
    drawing = Drawing().add("Metal1", 0, 0, 0.31, 5)
    drawing.add("Metal1", -left - 0.2, 0, -left, 5).add("Metal1", 0.31 + right, 0, 0.51 + right, 5)
    findings = spacing(tmp_path, drawing)
    assert len(findings) == 1
    assert "space 0.210 um" in findings[0].message
    assert findings[0].x == pytest.approx(-0.105 if left < right else 0.415)


def test_two_wide_lines_give_one_finding(tmp_path):
    drawing = Drawing().add("Metal1", 0, 0, 0.5, 5).add("Metal1", 0.7, 0, 1.2, 5)
    assert len(spacing(tmp_path, drawing)) == 1


# guard ring

def ring_findings(tmp_path, drawing):
    findings, _ = rules.guard_ring(gds(tmp_path, drawing))
    return findings


def test_closed_ring_around_every_device(tmp_path):
    drawing = healthy().add("MIM", 15, 15, 20, 20).resistor(22, 5)
    findings, checked = rules.guard_ring(gds(tmp_path, drawing))
    assert findings == []
    assert checked == "3 devices, closed ring"


@pytest.mark.parametrize("side, where", [("top", (15, 29)), ("left", (0, 15))])
def test_open_ring_names_the_gap(tmp_path, side, where):
    drawing = Drawing().ring(0, 0, 30, 30, missing=(side,)).nmos(10, 10)
    findings = ring_findings(tmp_path, drawing)
    assert len(findings) == 1
    assert findings[0].rule == "guard_ring"
    assert "guard ring is open" in findings[0].message
    assert f"in its {side} side" in findings[0].message
    assert place(findings[0]) == pytest.approx(where)


def test_short_cut_in_one_side(tmp_path):
    drawing = Drawing().ring(0, 0, 30, 30, missing=("top",)).tie(0, 29, 14, 30).tie(16, 29, 30, 30).nmos(10, 10)
    findings = ring_findings(tmp_path, drawing)
    assert len(findings) == 1
    assert "2.000 um gap in its top side" in findings[0].message
    assert place(findings[0]) == pytest.approx((15, 30))


def test_open_outer_ring_around_a_closed_inner_ring(tmp_path):
    drawing = Drawing().ring(0, 0, 30, 30, missing=("right",)).ring(5, 5, 25, 25).nmos(10, 10)
    findings = ring_findings(tmp_path, drawing)
    assert len(findings) == 1
    assert "right side" in findings[0].message


@pytest.mark.parametrize("kind", ["MOS gate", "MIM cap", "poly resistor body"])
def test_device_outside_the_ring(tmp_path, kind):
    drawing = healthy()
    if kind == "MOS gate":
        drawing.nmos(40, 10)
    elif kind == "MIM cap":
        drawing.add("MIM", 40, 10, 42, 11)
    else:
        drawing.resistor(40.75, 10)
    findings = ring_findings(tmp_path, drawing)
    assert len(findings) == 1
    assert f"{kind} lies outside the guard ring" in findings[0].message
    assert findings[0].x == pytest.approx(41)


def test_device_across_the_ring(tmp_path):
    findings = ring_findings(tmp_path, healthy().add("MIM", 28, 10, 31, 12))
    assert len(findings) == 1
    assert "MIM cap overlaps the guard ring" in findings[0].message


@pytest.mark.parametrize("lone", ["bottom", "top"])
def test_devices_split_by_a_cross_bar(tmp_path, lone):
    # two devices share one opening and the third is alone in the other, which is the one reported
    drawing = Drawing().ring(0, 0, 30, 30).tie(1, 14, 29, 15)
    rows = [5, 20, 24] if lone == "bottom" else [3, 8, 20]
    for y in rows:
        drawing.nmos(10, y)
    findings = ring_findings(tmp_path, drawing)
    assert len(findings) == 1
    assert "sits in another of the guard ring's 2 openings" in findings[0].message
    assert (findings[0].y < 14) == (lone == "bottom")


def test_no_tie_at_all_is_a_finding(tmp_path):
    drawing = Drawing().nmos(10, 10).add("pSD", 50, 50, 51, 51).add("Cont", 50, 50, 50.16, 50.16)
    findings = ring_findings(tmp_path, drawing)
    assert len(findings) == 1
    assert "guard ring is missing" in findings[0].message


# whole runs and inputs that must fail

def test_healthy_block_passes(tmp_path):
    status, out, err = run([healthy().write(tmp_path / "block.gds")])
    assert status == 0, out + err
    assert "rules PASS: 0 findings, 0 errors in 1 GDS" in out
    assert err == ""


def test_findings_fail_the_run(tmp_path):
    drawing = Drawing().ring(0, 0, 30, 30, missing=("bottom",)).nmos(10, 10).add("Metal1", 5, 5, 6, 5.2)
    status, out, _ = run([drawing.write(tmp_path / "block.gds")])
    assert status == 1
    assert re.search(r"^guard_ring: block: guard ring is open.* at \(15\.000, 1\.000\) um$", out, re.M)
    assert "rules FAIL: 1 finding, 0 errors" in out


def test_missing_file_fails(tmp_path):
    status, out, err = run([tmp_path / "absent.gds"])
    assert status == 2
    assert "no such GDS file" in err
    assert "rules FAIL" in out


@pytest.mark.parametrize("header", [b"", rules.GDS_HEADER])
def test_garbled_file_fails(tmp_path, header):
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(7).randbytes(4096))
    status, _, err = run([path])
    assert status == 2
    assert "garbled.gds" in err


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, _, err = run([path])
    assert status == 2
    assert "not a GDS file" in err


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    status, _, err = run([path])
    assert status == 2
    assert "no top cell" in err


def test_several_top_cells_fail(tmp_path):
    path = healthy().write(tmp_path / "two.gds", cells=("first", "second"))
    status, _, err = run([path])
    assert status == 2
    assert "2 top cells (first, second)" in err


@pytest.mark.parametrize("layer, rule", [
    ("Activ", "lu_b"),
    ("pSD", "lu_b"),
    ("Cont", "lu_b"),
    ("Metal1", "wide_metal_space"),
])
def test_missing_layer_fails(tmp_path, layer, rule):
    drawing = healthy()
    del drawing.shapes[layer]
    status, out, err = run([drawing.write(tmp_path / "block.gds")])
    assert status == 2
    assert f"{rule} needs {layer}" in err
    assert f"{rule} did not run" in out


def test_no_device_fails(tmp_path):
    drawing = Drawing().ring(0, 0, 30, 30).add("Metal1", 5, 5, 6, 5.2)
    status, _, err = run([drawing.write(tmp_path / "block.gds")])
    assert status == 2
    assert "nothing to enclose" in err


def test_one_bad_file_fails_the_whole_run(tmp_path):
    good = healthy().write(tmp_path / "block.gds")
    status, out, _ = run([good, tmp_path / "absent.gds"])
    assert status == 2
    assert "0 findings, 1 error in 2 GDS" in out


def test_command_line(tmp_path, capsys):
    path = healthy().write(tmp_path / "block.gds")
    assert cli.main(["rules", str(path)]) == 0
    assert cli.main(["rules", str(path), str(tmp_path / "absent.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err
