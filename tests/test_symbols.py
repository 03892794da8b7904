import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "symbols"
BLOCKS = ("opamp", "opamp_fc", "biasgen", "opamp_biased")
INSTANCE = "x1"

DIRECTIONS = {
    "opamp": {"INP": "in", "INN": "in", "OUT": "out", "IBIAS": "in", "VDD": "inout", "VSS": "inout"},
    "biasgen": {"IOUT1": "out", "IOUT2": "out", "VDD": "inout", "VSS": "inout"},
    "opamp_biased": {"INP": "in", "INN": "in", "OUT": "out", "IOUT2": "out", "VDD": "inout", "VSS": "inout"},
}
# the folded cascode is a drop-in for opamp, pin for pin
DIRECTIONS["opamp_fc"] = DIRECTIONS["opamp"]

SWAPS = {
    "opamp": {"names": ("INP", "INN"), "order": ("OUT", "IBIAS")},
    "biasgen": {"names": ("IOUT1", "IOUT2"), "order": ("VDD", "VSS")},
    "opamp_biased": {"names": ("INP", "INN"), "order": ("OUT", "IOUT2")},
}
SWAPS["opamp_fc"] = SWAPS["opamp"]


class SymbolError(Exception):
    pass


def kit_rc():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def find_xschem():
    path = shutil.which("xschem")
    if path is None:
        raise SymbolError("xschem is not on PATH (.ci/run installs it with apt)")
    return path


def subckt_ports(block, cells=ROOT / "cells"):
    text = (cells / f"{block}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == block:
            return [word for word in words[2:] if "=" not in word]
    raise SymbolError(f"no .subckt {block} line in cells/{block}.spice")


def symbol_pins(symbol):
    pins = []
    for line in symbol.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not match:
            continue
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        if "name" not in attributes:
            raise SymbolError(f"pin without a name in {symbol}: {line}")
        pins.append({
            "name": attributes["name"],
            "dir": attributes.get("dir"),
            "x": (x1 + x2) / 2,
            "y": (y1 + y2) / 2,
        })
    if not pins:
        raise SymbolError(f"no pins in {symbol}")
    return pins


def symbol_properties(symbol):
    match = re.search(r"^K \{(.*?)\n?\}$", symbol.read_text(), re.M | re.S)
    if not match:
        raise SymbolError(f"no K block in {symbol}")
    return dict(re.findall(r'(\w+)=("[^"]*"|\S+)', match.group(1)))


def write_schematic(path, block, pins):
    lines = [
        "v {xschem version=3.4.4 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"C {{{block}.sym}} 0 0 0 0 {{name={INSTANCE}}}",
    ]
    # every net is a port of the test schematic, so xschem reports no undriven node
    for index, pin in enumerate(pins):
        lines.append(f"C {{iopin.sym}} {pin['x']:g} {pin['y']:g} 0 0 {{name=p{index} lab=net_{pin['name']}}}")
    path.write_text("\n".join(lines) + "\n")


def netlist(block, library, work):
    xschem = find_xschem()
    symbol = library / f"{block}.sym"
    pins = symbol_pins(symbol) if symbol.exists() else []

    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = work / "out"
    out.mkdir(exist_ok=True)
    rc = work / "xschemrc"
    rc.write_text(
        f"source {{{kit_rc()}}}\n"
        f"set XSCHEM_LIBRARY_PATH \"{library}:$XSCHEM_LIBRARY_PATH\"\n"
    )
    schematic = work / f"top_{block}.sch"
    write_schematic(schematic, block, pins)
    log = work / "xschem.log"

    env = dict(os.environ, HOME=str(home), PWD=str(work), PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    # keep undo in memory, since xschem runs started close together can otherwise exit 1
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
               "-o", str(out), "-l", str(log), str(schematic)]
    try:
        result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem timed out on {schematic}")
    messages = result.stdout + result.stderr + (log.read_text() if log.exists() else "")
    if result.returncode != 0:
        raise SymbolError(f"xschem exited {result.returncode}:\n{messages}")
    for line in messages.splitlines():
        if re.search(r"error|not found|missing", line, re.I):
            raise SymbolError(f"xschem reported: {line}")

    spice = out / f"top_{block}.spice"
    if not spice.exists():
        raise SymbolError(f"xschem wrote no netlist {spice}:\n{messages}")
    text = spice.read_text()
    if "IS MISSING" in text:
        raise SymbolError(f"{block}.sym was not found on the library path")
    if not re.search(rf"^\*\* sym_path: {re.escape(str(symbol))}$", text, re.M):
        raise SymbolError(f"the netlist does not use {symbol}")
    # an empty .subckt from the symbol would shadow the cell netlist in ngspice
    if re.search(rf"^\.subckt\s+{block}\b", text, re.M | re.I):
        raise SymbolError(f"the netlist defines .subckt {block} itself")

    instances = [line.split() for line in text.splitlines() if line.split()[:1] == [INSTANCE]]
    if len(instances) != 1:
        raise SymbolError(f"expected one {INSTANCE} line in {spice}, found {len(instances)}")
    words = instances[0]
    if words[-1] != block:
        raise SymbolError(f"{INSTANCE} calls {words[-1]}, not {block}")
    names = []
    for node in words[1:-1]:
        if not node.startswith("net_"):
            raise SymbolError(f"unlabelled node {node} on {INSTANCE}")
        names.append(node.removeprefix("net_"))
    return names


def check_order(names, ports):
    if names != ports:
        raise SymbolError(f"symbol pin order {' '.join(names)} differs from .subckt {' '.join(ports)}")


def swapped_symbol(block, kind, folder):
    first, second = SWAPS[block][kind]
    lines = (SYMBOLS / f"{block}.sym").read_text().splitlines()
    index = {}
    for number, line in enumerate(lines):
        match = re.match(r"B 5 .*name=(\w+) ", line)
        if match and match.group(1) in (first, second):
            index[match.group(1)] = number
    if kind == "names":
        other = {first: second, second: first}
        for number in index.values():
            lines[number] = re.sub(r"name=(\w+) ", lambda match: f"name={other[match.group(1)]} ", lines[number])
    else:
        lines[index[first]], lines[index[second]] = lines[index[second]], lines[index[first]]
    folder.mkdir()
    (folder / f"{block}.sym").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def xschem():
    try:
        return find_xschem()
    except SymbolError as error:
        pytest.fail(str(error))


# committed symbols

@pytest.mark.parametrize("block", BLOCKS)
def test_netlist_follows_subckt_order(block, xschem, tmp_path):
    check_order(netlist(block, SYMBOLS, tmp_path), subckt_ports(block))


@pytest.mark.parametrize("block", BLOCKS)
def test_pin_directions(block):
    pins = symbol_pins(SYMBOLS / f"{block}.sym")
    assert {pin["name"]: pin["dir"] for pin in pins} == DIRECTIONS[block]
    assert [pin["name"] for pin in pins] == subckt_ports(block)


@pytest.mark.parametrize("block", BLOCKS)
def test_symbol_properties(block):
    properties = symbol_properties(SYMBOLS / f"{block}.sym")
    assert properties["type"] == "subcircuit"
    assert properties["template"] == '"name=x1"'
    assert properties["format"] == f'"@name @pinlist {block}"'


def test_folded_cascode_symbol_places_like_opamp():
    assert symbol_pins(SYMBOLS / "opamp_fc.sym") == symbol_pins(SYMBOLS / "opamp.sym")


# faults the check must reject

@pytest.mark.parametrize("kind", ["names", "order"])
@pytest.mark.parametrize("block", BLOCKS)
def test_swapped_pins_are_rejected(block, kind, xschem, tmp_path):
    library = swapped_symbol(block, kind, tmp_path / "swapped")
    names = netlist(block, library, tmp_path)
    assert sorted(names) == sorted(subckt_ports(block))
    with pytest.raises(SymbolError, match="differs from .subckt"):
        check_order(names, subckt_ports(block))


@pytest.mark.parametrize("block", BLOCKS)
def test_symbol_without_definition_is_rejected(block, xschem, tmp_path):
    library = tmp_path / "stub"
    library.mkdir()
    text = (SYMBOLS / f"{block}.sym").read_text()
    (library / f"{block}.sym").write_text(re.sub(r"^spice_sym_def=.*\n", "", text, flags=re.M))
    with pytest.raises(SymbolError, match=f"defines .subckt {block}"):
        netlist(block, library, tmp_path)


def test_missing_symbol_fails(xschem, tmp_path):
    library = tmp_path / "empty"
    library.mkdir()
    with pytest.raises(SymbolError, match="not found|IS MISSING|missing"):
        netlist("opamp", library, tmp_path)


@pytest.mark.parametrize("script, message", [
    ("exit 1", "exited 1"),
    ("exit 0", "wrote no netlist"),
])
def test_xschem_that_cannot_netlist_fails(script, message, tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stub = bin_folder / "xschem"
    stub.write_text(f"#!/bin/sh\n{script}\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    with pytest.raises(SymbolError, match=message):
        netlist("opamp", SYMBOLS, tmp_path)


def test_xschem_off_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SymbolError, match="not on PATH"):
        find_xschem()


def test_garbled_subckt_line_fails(tmp_path):
    (tmp_path / "opamp.spice").write_text("* opamp\n.subckt opamp_old INP INN\n.ends\n")
    with pytest.raises(SymbolError, match="no .subckt opamp"):
        subckt_ports("opamp", tmp_path)
