import ast
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from klasize import kit

from conftest import ROOT

BLOCKS = ("opamp", "biasgen", "opamp_biased", "opamp_fc")

# helpers that live in layout/common.py alone
SHARED = {
    "functions": {"path", "load_devices", "mos", "row_width", "pmos_level", "join_up", "short_dummy", "tap_ring",
                  "well_ring", "guard_ring", "guard_straps", "pad", "segment"},
    "constants": {"ROOT", "PTAP", "NTAP", "NMOS_CLEAR", "PMOS_CLEAR", "WELL_OVER_TAP", "WELL_TO_PTAP", "GUARD_CLEAR",
                  "HEAD_CLEAR", "HEAD_MIDDLE"},
}


def run_script(block, folder, **variables):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the layout scripts cannot run")

    # the kit's PCell library writes its modules to fixed names in the temporary folder, so every run gets its own
    temporary = folder / f"tmp-{block}"
    temporary.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), KLAYOUT_PATH=str(kit.klayout_dir()),
               TMPDIR=str(temporary))

    out = folder / f"{block}.gds"
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / f"{block}.py"), "-rd", f"out={out}"]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"layout/{block}.py failed:\n{result.stdout}{result.stderr}"
    assert out.is_file(), f"layout/{block}.py wrote no {out}"
    return out


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    built = {block: run_script(block, folder, design=ROOT / "designs" / f"{block}.toml") for block in ("opamp", "biasgen")}
    built["opamp_biased"] = run_script("opamp_biased", folder, design=ROOT / "cells" / "opamp_biased.spice", cells=folder)
    # the hand point, which stays in the repository while the sized design changes
    built["opamp_fc"] = run_script("opamp_fc", folder, design=ROOT / "designs" / "opamp_fc.hand.toml")
    return built


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    return build(tmp_path_factory.mktemp("first")), build(tmp_path_factory.mktemp("second"))


# comparison

def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def hierarchy(layout):
    return {cell.name: sorted((layout.cell(each.cell_index).name, str(each.dcplx_trans), each.size())
                              for each in cell.each_inst())
            for cell in layout.each_cell()}


def texts(layout):
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((cell.name, info.layer, info.datatype, shape.text_string, str(shape.dtext.trans)))
    return sorted(found)


def differences(first_path, second_path):
    """Every way two GDS files differ: top cells, hierarchy, texts, and the XOR of each layer flattened."""
    first, second = read(first_path), read(second_path)
    tops = ([cell.name for cell in first.top_cells()], [cell.name for cell in second.top_cells()])
    if tops[0] != tops[1] or len(tops[0]) != 1:
        return [f"top cells {tops[0]} and {tops[1]}"]

    found = []
    if first.dbu != second.dbu:
        found.append(f"database units {first.dbu} and {second.dbu}")
    if hierarchy(first) != hierarchy(second):
        found.append("cell hierarchy")
    if texts(first) != texts(second):
        found.append("texts")

    layers = {(layout.get_info(index).layer, layout.get_info(index).datatype)
              for layout in (first, second) for index in layout.layer_indexes()}
    for number, datatype in sorted(layers):
        regions = []
        for layout in (first, second):
            index = layout.find_layer(number, datatype)
            top = layout.top_cells()[0]
            regions.append(db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region())
        xor = regions[0] ^ regions[1]
        if not xor.is_empty():
            found.append(f"layer {number}/{datatype}: {xor.count()} XOR polygons")
    return found


def write_cell(path, shapes, label="A"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (number, datatype), box in shapes.items():
        top.shapes(layout.layer(number, datatype)).insert(box)
    top.shapes(layout.layer(8, 25)).insert(db.DText(label, 0.5, 0.5))
    layout.write(str(path))
    return path


def test_comparison_sees_a_moved_shape_and_a_renamed_label(tmp_path):
    shapes = {(1, 0): db.DBox(0, 0, 1, 1), (8, 0): db.DBox(0, 0, 2, 0.3)}
    reference = write_cell(tmp_path / "reference.gds", shapes)
    assert differences(reference, write_cell(tmp_path / "same.gds", shapes)) == []

    moved = {**shapes, (8, 0): db.DBox(0.005, 0, 2.005, 0.3)}
    assert differences(reference, write_cell(tmp_path / "moved.gds", moved)) == ["layer 8/0: 2 XOR polygons"]
    assert differences(reference, write_cell(tmp_path / "renamed.gds", shapes, "B")) == ["texts"]


# layout scripts

@pytest.mark.parametrize("block", BLOCKS)
def test_second_build_is_identical(builds, block):
    first, second = builds
    layout = read(first[block])
    assert [cell.name for cell in layout.top_cells()] == [block]
    assert not layout.top_cells()[0].dbbox().empty()
    assert differences(first[block], second[block]) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_scripts_take_the_shared_helpers_from_common(block):
    tree = ast.parse((ROOT / "layout" / f"{block}.py").read_text())
    functions = {node.name for node in tree.body if isinstance(node, ast.FunctionDef)}
    constants = {target.id for node in tree.body if isinstance(node, ast.Assign)
                 for target in ast.walk(node) if isinstance(target, ast.Name) and isinstance(target.ctx, ast.Store)}
    assert functions & SHARED["functions"] == set()
    assert constants & SHARED["constants"] == set()


def test_common_defines_every_shared_helper():
    tree = ast.parse((ROOT / "layout" / "common.py").read_text())
    defined = {node.name for node in ast.walk(tree) if isinstance(node, ast.FunctionDef)}
    defined |= {target.id for node in tree.body if isinstance(node, ast.Assign)
                for target in ast.walk(node) if isinstance(target, ast.Name) and isinstance(target.ctx, ast.Store)}
    assert SHARED["functions"] | SHARED["constants"] <= defined
