import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, ngspice, spec, va
from .blocks import OP_AMPS, biasgen, opamp, opamp_biased, opamp_fc

BLOCKS = {"opamp": opamp, "opamp_fc": opamp_fc, "biasgen": biasgen, "opamp_biased": opamp_biased}
# the block whose sheet sets its rows beside another block's, each from its own sign-off run
COMPARED_WITH = {"opamp_fc": "opamp"}
MC500_REPORT = "build/mc500/{block}/report.txt"
VA_REPORT = va.WORK + "/report.md"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# PARTIAL and ERROR runs leave checks out, so they cannot stand behind a datasheet
VERDICTS = {"PASS", "OPEN", "FAIL"}
PLOT_SIZE_IN = (8, 5)
PLOT_DPI = 100
PLOT_METADATA = {"Software": None}
# edges of the pulse in the op-amps' slew benches
STEP_RISE_S = 1e-6
STEP_FALL_S = 5.001e-6
STEP_BEFORE_S = 10e-9
STEP_AFTER_S = 80e-9


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Line:
    row: spec.Row
    about: str
    worst: Value
    count: int
    status: str
    met: bool


# sign-off outputs

def read_values(path):
    """Rows of a sign-off run's values.csv, by spec row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} is garbled: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER) or not record[0]:
            raise DatasheetError(f"{path} line {number} is garbled: {record}")
        name, where, raw, unit, netlist = record
        try:
            value = float(raw)
        except ValueError:
            raise DatasheetError(f"{path} line {number} has no number: {raw!r}") from None
        values.setdefault(name, []).append(Value(where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_report(path):
    """A sign-off report.json, with its verdict, figures and checks in the expected shape."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} is garbled: not a JSON object")
    verdict = report.get("verdict")
    if not verdict:
        raise DatasheetError(f"{path} has no verdict")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path} has verdict {verdict!r}; a datasheet needs a whole run (PASS, OPEN or FAIL)")
    for key in ("figures", "checks", "inputs"):
        if not isinstance(report.get(key), dict):
            raise DatasheetError(f"{path} is garbled: no {key}")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{path} is garbled: check {name} has no status or items")
        for item in check["items"]:
            if not isinstance(item, dict) or not all(key in item for key in ("name", "status", "text")):
                raise DatasheetError(f"{path} is garbled: an item of check {name} lacks name, status or text")
    return report


def check_inputs(report, report_path, config_path, root):
    """Every file the run hashed must still be as it was, or the sheet would mix two runs."""
    for name, digest in report["inputs"].items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} has changed since the run that wrote {report_path}; "
                                 f"run signoff run {config_path} again")


def item(report, check, name):
    for entry in report["checks"].get(check, {}).get("items", []):
        if entry["name"] == name:
            return entry
    return None


# rows and their worst values

def spec_rows(limits_path, config_path):
    """(row, about) for every row of the limits file, then the project's own rows."""
    limits = spec.read(limits_path)
    config_path = Path(config_path)
    if not config_path.is_file():
        raise DatasheetError(f"{config_path} is missing")
    about = {}
    project = []
    for source in (Path(limits_path), config_path):
        try:
            data = tomllib.loads(source.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise DatasheetError(f"{source} cannot be read as TOML: {error}") from None
        for entry in data.get("spec", []):
            about[entry.get("name")] = entry.get("about", "")
            if source == config_path:
                project.append(spec._row(source, entry))
    return limits, [(row, about.get(row.name, "")) for row in limits.rows + project]


def margin(row, value):
    """Distance to the nearer limit in the row's unit; negative past it."""
    if not math.isfinite(value):
        return -math.inf
    distances = []
    if row.min is not None:
        distances.append(value - row.min)
    if row.max is not None:
        distances.append(row.max - value)
    return min(distances)


def worst(row, values):
    """The value with the least margin: the least for a min row, the greatest for a max row."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(values, key=lambda value: margin(row, value.value))


def judge(row, about, values, report):
    """A table line for one row; met only when the worst value holds and sign-off passed the item."""
    found = values.get(row.name)
    if not found:
        entry = item(report, "spec", row.name)
        if entry is not None and entry["status"] == "fail" and "pending" in entry:
            return Line(row, about, None, 0, f"open (pending: {entry['pending']})", False)
        raise DatasheetError(f"row {row.name} has no value in values.csv")
    pick = worst(row, found)
    holds = all(margin(row, value.value) >= 0 for value in found)
    if row.stretch:
        status = "met (stretch)" if holds else "missed (stretch)"
        return Line(row, about, pick, len(found), status, holds)
    entry = item(report, "spec", row.name)
    if entry is None:
        return Line(row, about, pick, len(found), "not judged (no sign-off item)", False)
    if entry["status"] != "pass":
        status = "missed" if entry["status"] == "fail" else f"not met ({entry['status']})"
        if "pending" in entry:
            status += f" (pending: {entry['pending']})"
        return Line(row, about, pick, len(found), status, False)
    if not holds:
        return Line(row, about, pick, len(found), "missed (the sign-off item passed but values.csv does not hold)", False)
    return Line(row, about, pick, len(found), "met", True)


def lines_of(limits_path, config_path, values, report):
    limits, rows = spec_rows(limits_path, config_path)
    return limits, [judge(row, about, values, report) for row, about in rows]


def number(value, limit=None):
    """Enough digits that a value just past a limit never prints as the limit."""
    if not math.isfinite(value):
        return str(value)
    for digits in range(4, 13):
        text = f"{value:.{digits}g}"
        if limit is None or value == limit or float(text) != limit:
            return text
    return repr(value)


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    return f"at most {row.max:g}"


def nearest_limit(row, value):
    candidates = [bound for bound in (row.min, row.max) if bound is not None]
    return min(candidates, key=lambda bound: abs(bound - value)) if math.isfinite(value) else None


# provenance

def _git(root, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def feeding_paths(block, report):
    paths = [name for name in report["inputs"] if not name.startswith("build/")]
    paths += [f"signoff/{block}.toml", f"signoff/{block}.limits.toml", f"designs/{block}.toml",
              f"layout/{block}.py", "layout/common.py", f"benches/{block}", "klasize/datasheet.py"]

    # a combined block is built from its cells' own designs and layouts
    for cell, _wiring in getattr(BLOCKS[block], "INSTANCES", {}).values():
        paths += [f"designs/{cell}.toml", f"layout/{cell}.py"]
    return sorted(set(paths))


def revision(root, paths):
    head = _git(root, "rev-parse", "--short", "HEAD").strip()
    changed = _git(root, "status", "--porcelain", "--", *paths).strip()
    if changed:
        return f"working tree on top of commit {head}, with uncommitted changes"
    return f"commit {head}"


# block texts from the block documents

def block_text(block, document):
    """Title, first paragraph and Ports table of doc/BLOCK.rst."""
    document = Path(document)
    if not document.is_file():
        raise DatasheetError(f"{document} is missing")
    lines = document.read_text().splitlines()
    if len(lines) < 3 or not re.fullmatch(r"=+", lines[1].strip()):
        raise DatasheetError(f"{document} does not begin with a title")
    title = lines[0].strip()
    paragraph = []
    for line in lines[2:]:
        if line.strip():
            paragraph.append(line.strip())
        elif paragraph:
            break
    ports = _ports(document, lines)
    wanted = BLOCKS[block].PORTS
    if [port for port, _, _ in ports] != wanted:
        raise DatasheetError(f"{document}: the Ports table lists {[port for port, _, _ in ports]}, "
                             f"the block has {wanted}")
    return title, " ".join(paragraph), ports


def _ports(document, lines):
    try:
        start = lines.index("Ports")
        start = lines.index(".. list-table::", start)
    except ValueError:
        raise DatasheetError(f"{document} has no Ports table") from None
    rows = []
    for line in lines[start + 1:]:
        if line.strip() and not line.startswith(" "):
            break
        match = re.match(r"^\s+(\*\s+)?-\s+(.*)$", line)
        if not match:
            continue
        if match.group(1):
            rows.append([])
        if not rows:
            raise DatasheetError(f"{document}: the Ports table is garbled")
        rows[-1].append(match.group(2).strip())
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise DatasheetError(f"{document}: the Ports table is garbled")
    return [tuple(row) for row in rows[1:]]


# plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 10})
    return pyplot


def _save(pyplot, figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI, metadata=PLOT_METADATA)
    pyplot.close(figure)
    return path


def _read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or rows[0] != names:
        raise DatasheetError(f"{path} is garbled: expected columns {names}, found {rows[0] if rows else 'nothing'}")
    columns = [[] for _ in names]
    for row in rows[1:]:
        if len(row) != len(names):
            raise DatasheetError(f"{path} is garbled: {row}")
        for column, text in zip(columns, row):
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} is garbled: {row}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} holds a value that is not finite")
            column.append(value)
    return columns


def _bench_run(bench, corner, netlist, folder, writes, names, figures):
    """Run a committed bench with wrdata added before .endc; returns its figures and columns."""
    deck = Path(bench).read_text()
    if deck.count("\n.endc") != 1:
        raise DatasheetError(f"{bench} does not hold exactly one .endc")
    deck = deck.replace("\n.endc", f"\nset wr_singlescale\nset wr_vecnames\nwrdata {writes}\n.endc")
    deck = ngspice.with_header(deck, opamp.header(corner, netlist))
    result = ngspice.run(deck, folder)
    measured = ngspice.expect(result, figures)
    return measured, _read_columns(Path(folder) / writes.split()[0], names)


def opamp_plots(limits, netlist, scratch, out_dir, block=opamp):
    """Bode plot of the loop gain and the slew bench's step, at tt on the extracted netlist."""
    corner = next(corner for corner in limits.corners if corner["process"] == "tt")
    scratch, out_dir = Path(scratch), Path(out_dir)
    name = block.BLOCK
    loop, (frequency, magnitude, phase) = _bench_run(
        f"benches/{name}/loop.sp", corner, netlist, scratch / "loop", "loop.txt loopdb loopph",
        ["frequency", "loopdb", "loopph"], ["gain_db", "gbw_mhz", "pm_deg"])
    slew, (time, source, output) = _bench_run(
        f"benches/{name}/slew.sp", corner, netlist, scratch / "slew", "slew.txt v(inp) v(out)",
        ["time", "v(inp)", "v(out)"], ["slew_vus"])
    pyplot = _pyplot()
    conditions = f"tt, {corner['temp']:g} C, VDD {corner['vdd']:g} V, extracted netlist"

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_SIZE_IN)
    upper.semilogx(frequency, magnitude, color="tab:blue")
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.axvline(loop["gbw_mhz"] * 1e6, color="grey", linewidth=0.8, linestyle="--")
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"{name} loop gain, unity follower, 2 pF ({conditions})")
    upper.grid(True, which="both", linewidth=0.3)
    lower.semilogx(frequency, phase, color="tab:red")
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.axvline(loop["gbw_mhz"] * 1e6, color="grey", linewidth=0.8, linestyle="--")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", linewidth=0.3)
    lower.annotate(f"{loop['gbw_mhz']:.1f} MHz, PM {loop['pm_deg']:.1f} deg",
                   (loop["gbw_mhz"] * 1e6, -180 + loop["pm_deg"]), xytext=(-150, -25),
                   textcoords="offset points", arrowprops={"arrowstyle": "->"})
    figure.tight_layout()
    bode = _save(pyplot, figure, out_dir / f"{name}_loop.png")

    # the edges last tens of ns in a 10 us run, so each edge gets its own panel
    figure, panels = pyplot.subplots(1, 2, sharey=True, figsize=PLOT_SIZE_IN)
    for axes, (edge, start) in zip(panels, (("rising", STEP_RISE_S), ("falling", STEP_FALL_S))):
        window = [index for index, t in enumerate(time) if start - STEP_BEFORE_S <= t <= start + STEP_AFTER_S]
        if len(window) < 10:
            raise DatasheetError(f"the slew run holds too few points around the {edge} edge")
        axes.plot([(time[index] - start) * 1e9 for index in window], [source[index] for index in window],
                  color="grey", linewidth=0.8, label="INP")
        axes.plot([(time[index] - start) * 1e9 for index in window], [output[index] for index in window],
                  color="tab:blue", label="OUT")
        axes.set_xlabel(f"time from the {edge} step (ns)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[1].legend(loc="upper right")
    figure.suptitle(f"{name} step response, unity follower, 2 pF ({conditions})")
    figure.tight_layout()
    step = _save(pyplot, figure, out_dir / f"{name}_step.png")
    return [
        (bode, "Loop gain",
         f"Loop gain of the unity follower at tt from benches/{name}/loop.sp. This run gives "
         f"{loop['gain_db']:.2f} dB at 10 Hz, unity gain at {loop['gbw_mhz']:.2f} MHz and a phase margin "
         f"of {loop['pm_deg']:.1f} deg."),
        (step, "Step response",
         f"Output of benches/{name}/slew.sp at tt. The slower edge of this run slews at "
         f"{slew['slew_vus']:.1f} V/us between 20 and 80 percent of the step."),
    ]


def _where_point(text):
    """(corner, temp, vdd) from a values.csv place such as 'tt temp=-40 vdd=1.14'."""
    match = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", text.strip())
    if not match:
        raise DatasheetError(f"values.csv place {text!r} is not 'CORNER temp=T vdd=V'")
    try:
        return match.group(1), float(match.group(2)), float(match.group(3))
    except ValueError:
        raise DatasheetError(f"values.csv place {text!r} is not 'CORNER temp=T vdd=V'") from None


def biasgen_plots(limits, values, out_dir, source):
    """Output current against temperature at each corner, from the sign-off values."""
    row = limits.row("iout")
    found = values.get(row.name)
    if not found:
        raise DatasheetError(f"row {row.name} has no value in values.csv")
    points = {}
    for value in found:
        corner, temp, vdd = _where_point(value.where)
        points.setdefault(corner, {}).setdefault(temp, {}).setdefault(vdd, []).append(value.value)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE_IN)
    colours = ["tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple"]
    nominal = next(corner["vdd"] for corner in limits.corners if corner["process"] == "tt")
    for colour, corner in zip(colours, [corner["name"] for corner in limits.corners]):
        if corner not in points:
            raise DatasheetError(f"values.csv has no iout value at corner {corner}")
        temps = sorted(points[corner])
        low = [min(min(currents) for currents in points[corner][temp].values()) for temp in temps]
        high = [max(max(currents) for currents in points[corner][temp].values()) for temp in temps]
        middle = []
        for temp in temps:
            if nominal not in points[corner][temp]:
                raise DatasheetError(f"values.csv has no iout value at {corner} {temp:g} C {nominal:g} V")
            currents = points[corner][temp][nominal]
            middle.append(sum(currents) / len(currents))
        axes.fill_between(temps, low, high, color=colour, alpha=0.2, linewidth=0)
        axes.plot(temps, middle, color=colour, marker="o", label=corner)
    for bound in (row.min, row.max):
        if bound is not None:
            axes.axhline(bound, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("biasgen output current into 0.55 V, extracted netlist")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", title="corner models")
    figure.tight_layout()
    path = _save(pyplot, figure, Path(out_dir) / "biasgen_iout.png")
    return [
        (path, "Output current against temperature",
         f"Values of the iout row from {source}. The line is the mean of IOUT1 and IOUT2 at VDD {nominal:g} V, "
         f"the band covers both outputs at every supply of the row, and the dashed lines are the limits "
         f"of {limit_text(row)} {row.unit}. The row sets temperature and supply itself, so a corner contributes "
         f"only its device and passive models."),
    ]


# Monte Carlo

def mismatch_table(path, row):
    """The table of a klasize mismatch report and the failures that biasgen.judge_mismatch finds in it."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# klasize mismatch"):
        raise DatasheetError(f"{path} is garbled: no command line")
    table = [line for line in lines[1:] if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{path} is garbled: no table")
    rows = []
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        match = re.fullmatch(r"(\S+) (\S+)C (\S+)V", cells[0]) if len(cells) == 6 else None
        try:
            if not match:
                raise ValueError
            rows.append((match.group(1), float(match.group(2)), float(match.group(3)), float(cells[1]),
                         float(cells[2]) / 100, float(cells[3]) / 100, float(cells[4]), float(cells[5])))
        except ValueError:
            raise DatasheetError(f"{path} is garbled: {line}") from None
    return lines[0][2:], table, biasgen.judge_mismatch(rows, row.min, row.max)


def monte_carlo(block, limits, lines, mismatch_path, source, mc500_path):
    text = ["## Monte Carlo", ""]
    sampled = [line for line in lines if line.row.samples]
    for line in sampled:
        if line.worst is None:
            text.append(f"In {source} the {line.row.name} row ({line.about or line.row.figure}) has no value, and "
                        f"it is {line.status}.")
            continue
        value = number(line.worst.value, nearest_limit(line.row, line.worst.value))
        text.append(f"In {source} the {line.row.name} row ({line.about or line.row.figure}) is {value} "
                    f"{line.row.unit} ({line.worst.where}). Its limit is {limit_text(line.row)} {line.row.unit}, "
                    f"and it is {line.status}.")
    mismatch_path = Path(mismatch_path)
    if block == "biasgen":
        if mismatch_path.is_file():
            command, table, failures = mismatch_table(mismatch_path, limits.row("iout"))
            text += [f"The table below is read from {mismatch_path}, written by `{command}`. Its commit is not "
                     f"recorded in that report. The output must stay within {limit_text(limits.row('iout'))} uA "
                     f"at three sigma.", "", *table, ""]
            if failures:
                text.append("The table does not hold: " + "; ".join(failures) + ".")
            else:
                text.append("Every point of the table holds at three sigma and agrees with the mismatch model.")
        else:
            text.append(f"Monte Carlo mismatch was not run for this block: {mismatch_path} is missing. "
                        f"`make mismatch-biasgen` makes it.")
    elif block in OP_AMPS:
        text.append(mc500_text(mc500_path))
    elif not sampled:
        text.append("No row of this block is taken over mismatch samples.")
    return text + [""]


MC500 = re.compile(r"^vos_mv sigma (\S+) mV, standard error (\S+) mV", re.M)
MC500_SAMPLES = re.compile(r"^samples (\d+) in", re.M)
MC500_NETLIST = re.compile(r"^netlist (\S+), corner ([^,\s]+)", re.M)


def mc500_figures(path):
    """Sigma, standard error, sample count, netlist and corner of a `make mc500` report, or None if it is missing."""
    path = Path(path)
    if not path.is_file():
        return None
    report = path.read_text()
    found, samples, netlist = MC500.search(report), MC500_SAMPLES.search(report), MC500_NETLIST.search(report)
    if not (found and samples and netlist):
        raise DatasheetError(f"{path} is garbled: no sigma, sample count or netlist line")
    try:
        sigma, error = float(found.group(1)), float(found.group(2))
    except ValueError:
        raise DatasheetError(f"{path} is garbled: {found.group(0)!r}") from None
    return sigma, error, int(samples.group(1)), netlist.group(1), netlist.group(2)


def mc500_text(path):
    """A sentence with the sigma of the larger Monte Carlo run beside the sign-off's 40 samples."""
    figures = mc500_figures(path)
    if figures is None:
        return (f"The larger Monte Carlo run was not made for this sheet: {path} is missing, and `make mc500` "
                f"makes it. A 40-sample sigma has a relative standard error near 11 percent.")
    sigma, error, samples, netlist, corner = figures
    return (f"`make mc500` gives an offset sigma of {sigma:.3f} mV (standard error {error:.3f} mV) over "
            f"{samples} samples of {netlist} at {corner}, read from {path}. A 40-sample "
            f"sigma has a relative standard error near 11 percent, so the sign-off figure above can read well away from it.")


def mc500_where(path):
    """The note that the offset row's Where cell carries: the larger run's sigma beside the 40 samples."""
    figures = mc500_figures(path)
    if figures is None:
        return f"`make mc500` not run ({path} is missing)"
    sigma, _error, samples, _netlist, corner = figures
    return f"{sigma:.3f} mV over {samples} samples at {corner} in `make mc500`"


# the macromodel against the extracted figures

VA_MADE = re.compile(r"^Made by `(klasize va \S+)` on the (.+?), against the sign-off figures", re.M)
VA_VERDICT = re.compile(r"^Verdict: (pass|fail)\.", re.M)


def va_table(path, block, corners):
    """The command, revision, comparison table and verdict of a `klasize va` report."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not lines or lines[0] != f"<!-- generated by klasize va {block} -->":
        raise DatasheetError(f"{path} is garbled: not a report of klasize va {block}")
    text = "\n".join(lines)
    made, verdict = VA_MADE.search(text), VA_VERDICT.search(text)
    start = next((index for index, line in enumerate(lines) if line == va.TABLE_HEADER), None)
    if not (made and verdict and start is not None):
        raise DatasheetError(f"{path} is garbled: no command line, verdict or comparison table")
    table = lines[start:start + 2 + len(corners)]
    found = []
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            if len(cells) != 8:
                raise ValueError
            [float(cell) for cell in cells[1:7]]
        except ValueError:
            raise DatasheetError(f"{path} is garbled: {line}") from None
        found.append(cells[0])
    if found != corners:
        raise DatasheetError(f"{path} compares the corners {', '.join(found) or 'none'}, "
                             f"not {', '.join(corners)}")
    return made.group(1), made.group(2), table, verdict.group(1)


def macromodel(block, limits, report_path, values_path):
    """The shipped model files, and the comparison of the last `make va` run."""
    corners = [corner["name"] for corner in limits.corners]
    params = f"{va.SHIPPED}/{block}_CORNER.params"
    defaults = f"{va.SHIPPED}/{va.DEFAULTS.format(block=block)}"
    text = ["## Macromodel", "",
            f"The Verilog-A macromodel {va.SOURCE.format(block=block)} is compiled by OpenVAF into the module "
            f"{block}. Each locked corner has its fitted parameters in {params} ({', '.join(corners)}), where "
            f"the subcircuit {block} places the compiled model with that corner's set. The {va.DEFAULT_CORNER} set "
            f"is also the module's default through {defaults}, so an instance with no parameter file is the "
            f"typical op-amp. A deck loads the compiled model with pre_osdi and includes one parameter file.", ""]
    report_path = Path(report_path)
    if not report_path.is_file():
        return text + [f"The macromodel was not compared for this sheet: {report_path} is missing, and `make va` "
                       f"makes it.", ""]
    if report_path.stat().st_mtime < Path(values_path).stat().st_mtime:
        raise DatasheetError(f"{report_path} is older than {values_path}: run `make va` again")
    command, run, table, verdict = va_table(report_path, block, corners)
    shown = "VA PASS" if verdict == "pass" else "VA FAIL"
    text += [f"In the loop bench the model gives the gain and GBW below against the extracted figures of the "
             f"sign-off run, read from {report_path}, written by `{command}` on the {run}. A ratio is taken on "
             f"the gain in V/V, the bound is {va.TOLERANCE * 100:g} percent at every corner, and that run ended in "
             f"{shown}.",
             "", *table, ""]
    return text


# one sign-off run

@dataclass
class Run:
    block: str
    config: Path
    values_path: Path
    report_path: Path
    values: dict
    report: dict
    limits: spec.Limits
    lines: list
    revision: str


def load_run(block, root, run_dir, limits_path, config_path):
    """A block's last sign-off run, held to the files that it hashed, with a table line for every row."""
    run_dir = Path(run_dir)
    values_path, report_path = run_dir / "spec" / "values.csv", run_dir / "report.json"
    values = read_values(values_path)
    report = read_report(report_path)
    if report.get("name") != block:
        raise DatasheetError(f"{report_path} is the report of {report.get('name')!r}, not of {block}")
    check_inputs(report, report_path, config_path, root)
    limits, lines = lines_of(limits_path, config_path, values, report)
    return Run(block, Path(config_path), values_path, report_path, values, report, limits, lines,
               revision(root, feeding_paths(block, report)))


# the sheet

def _cell(text):
    return str(text).replace("|", r"\|")


def _where(value):
    return value.where if value.netlist == "layout" else f"{value.where} ({value.netlist} netlist)"


def _side(line):
    """Worst value with its status, and where it was found; a row that the block lacks has neither."""
    if line is None:
        return "not a row", ""
    if line.worst is None:
        return f"none, {line.status}", "not built"
    value = number(line.worst.value, nearest_limit(line.row, line.worst.value))
    return f"{value} {line.worst.unit}, {line.status}", _where(line.worst)


def comparison_section(main, other):
    """Each row's worst value for both blocks side by side, each from its own sign-off run."""
    text = [f"## Comparison with {other.block}", "",
            f"{main.block} has the ports of {other.block} and can replace it. The table below sets the worst value of "
            f"each row of either block side by side, over the corners and conditions of that block's own sign-off run "
            f"and with the row's status in that run. The runs are these.", "",
            "| Block | Sign-off run | Revision | Verdict | Values |", "|---|---|---|---|---|"]
    for run in (other, main):
        text.append(f"| {run.block} | `signoff run {run.config.as_posix()}` | {run.revision} "
                    f"| {run.report['verdict']} | {run.values_path.as_posix()} |")
    corners = {run.block: [(corner["name"], corner["process"], corner["vdd"], corner["temp"], corner["res"],
                            corner["cap"]) for corner in run.limits.corners] for run in (other, main)}
    text.append("")
    if corners[main.block] == corners[other.block]:
        text.append("Both runs judge the rows at the corners of the specification above.")
    else:
        listed = {block: ", ".join(corner[0] for corner in found) for block, found in corners.items()}
        text.append(f"Note that the runs judge different corners, {other.block} at {listed[other.block]} and "
                    f"{main.block} at {listed[main.block]}.")

    ours = {line.row.name: line for line in main.lines}
    theirs = {line.row.name: line for line in other.lines}
    text += ["", f"| Row | Limit | {other.block} | Where ({other.block}) | {main.block} | Where ({main.block}) |",
             "|---|---|---|---|---|---|"]
    for name in list(ours) + [name for name in theirs if name not in ours]:
        limits = {run.block: f"{limit_text(line.row)} {line.row.unit}"
                  for run, line in ((other, theirs.get(name)), (main, ours.get(name))) if line is not None}
        if len(set(limits.values())) == 1:
            limit = next(iter(limits.values()))
        else:
            limit = ", ".join(f"{block} {text}" for block, text in limits.items())
        (their_value, their_where), (our_value, our_where) = _side(theirs.get(name)), _side(ours.get(name))
        text.append(f"| {name} | {_cell(limit)} | {_cell(their_value)} | {_cell(their_where)} | {_cell(our_value)} "
                    f"| {_cell(our_where)} |")
    return text + [""]


def layout_section(block, report, out_path, picture):
    figures = report["figures"]
    area = figures.get(f"{block}.area_um2")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not math.isfinite(area):
        raise DatasheetError(f"the report has no figure {block}.area_um2")
    picture = Path(picture)
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing; make picture makes it")
    relative = Path(os.path.relpath(picture, Path(out_path).parent))
    text = ["## Layout", "", f"![{block} layout]({relative.as_posix()})", "",
            f"The layout's bounding box is {area:.0f} um2 ({block}.area_um2 of the LVS check)."]
    text += ["", "| Check | Item | Status | Result |", "|---|---|---|---|"]
    for check, name in (("drc", block), ("lvs", block), ("lvs", f"{block}/port_order"), ("pex", block),
                        ("lef", f"{block}/size"), ("lef", f"{block}/pins")):
        entry = item(report, check, name)
        if entry is None:
            if name == block and check in ("drc", "lvs"):
                raise DatasheetError(f"the report has no {check} item {name}")
            continue
        text.append(f"| {check} | {_cell(name)} | {entry['status']} | {_cell(entry['text'])} |")
    return text + [""]


def verdict_section(report, config_path, run):
    text = ["## Sign-off", "",
            f"Verdict: **{report['verdict']}**, from `signoff run {config_path}` on the {run}.", ""]
    open_items = []
    for check, result in report["checks"].items():
        for entry in result["items"]:
            if entry["status"] != "pass":
                reason = f" (pending: {entry['pending']})" if "pending" in entry else ""
                open_items.append(f"- {check} {entry['name']}: {entry['status']}, {entry['text']}{reason}")
        if result["status"] == "n/a" and not result["items"]:
            open_items.append(f"- {check}: not applicable, {'; '.join(result.get('notes', [])) or 'no reason given'}")
    for name in report.get("not_run", []):
        open_items.append(f"- {name}: not run")
    if open_items:
        text += ["Checks and items that did not pass or had nothing to judge:", "", *open_items, ""]
    else:
        text += ["Every item of every check passed.", ""]
    notes = [f"- {check}: {note}" for check, result in report["checks"].items()
             for note in result.get("notes", []) if result["status"] != "n/a"]
    if notes:
        text += ["Notes of the run:", "", *notes, ""]
    return text


def render(block, title, paragraph, ports, limits, lines, report, sources, run, config_path,
           plots, sections, layout, out_path, netlist=None, notes=None):
    """The sheet's text; sections follow the specification, and notes adds a remark to the Where cell of
    the rows that it names."""
    notes = notes or {}
    text = [f"<!-- generated by klasize datasheet {block} from {sources['values']} and {sources['report']}; "
            f"do not edit -->", f"# {title} datasheet", "", paragraph, "",
            "## Ports", "", "| Port | Direction | Description |", "|---|---|---|"]
    text += [f"| {port} | {direction} | {_cell(description)} |" for port, direction, description in ports]
    text += ["", "## Specification", "",
             f"Sign-off judges the rows at the corners below on the extracted layout netlist. The Where column "
             f"gives the corner and any condition that the row adds, and Values counts the values judged. The worst "
             f"value is the one nearest to or furthest past a limit, over {sources['values']} from "
             f"`signoff run {config_path}` on the {run}. A stretch row is recorded and gates nothing.", "",
             "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    text += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {corner['res']} "
             f"| {corner['cap']} |" for corner in limits.corners]
    text += ["", "| Row | Description | Limit | Worst value | Where | Values | Status |",
             "|---|---|---|---|---|---|---|"]
    for line in lines:
        if line.worst is None:
            text.append(f"| {line.row.name} | {_cell(line.about or line.row.figure)} | {limit_text(line.row)} "
                        f"{line.row.unit} | none | not built | 0 | {_cell(line.status)} |")
            continue
        where = _where(line.worst)
        if line.row.name in notes:
            where += f"; {notes[line.row.name]}"
        value = number(line.worst.value, nearest_limit(line.row, line.worst.value))
        text.append(f"| {line.row.name} | {_cell(line.about or line.row.figure)} | {limit_text(line.row)} {line.row.unit} "
                    f"| {value} {line.worst.unit} | {_cell(where)} | {line.count} | {line.status} |")
    text += [""]
    text += sections
    if plots:
        plot_source = f" from {netlist} (written by `signoff extract {config_path}`)" if netlist else ""
        text += ["## Plots", ""]
        for path, heading, caption in plots:
            relative = Path(path).relative_to(Path(out_path).parent).as_posix()
            text += [f"### {heading}", "", f"![{heading}]({relative})", "",
                     f"{caption} Made by `klasize datasheet {block}`{plot_source} on the {run}.", ""]
    text += layout
    text += verdict_section(report, config_path, run)
    return "\n".join(text).rstrip("\n") + "\n"


def input_range(limits, netlist, scratch, out_dir, workers=2, block=opamp):
    """The span of VCM over which every binding row holds at each locked corner, and loop gain against VCM."""
    from . import window

    scratch, out_dir = Path(scratch), Path(out_dir)
    sweeps = window.run(limits.corners, netlist, scratch / "window", workers, block=block)
    window.write(scratch / "window.txt", sweeps, f"klasize datasheet {block.BLOCK} on {netlist}")
    spans = {}
    for corner in limits.corners:
        if corner["name"] not in sweeps:
            raise DatasheetError(f"no run of the input sweep came back at {corner['name']}")
        spans[corner["name"]] = window.span(limits, corner["name"], corner["vdd"], sweeps[corner["name"]])
    narrow, narrow_span = window.narrowest(spans)
    rows = []
    for name, found in spans.items():
        if found is None:
            rows.append(f"| {name} | none | none | 0 |")
        else:
            rows.append(f"| {name} | {found[0]:.3f} | {found[1]:.3f} | {1000 * (found[1] - found[0]):.0f} |")
    text = ["## Input range", "",
            f"The input range is the span of VCM, in steps of {1000 * window.STEP_V:g} mV about VDD/2, over which the "
            f"gain, GBW, phase-margin and supply-current rows all hold at IBIAS of 10 uA, from the loop and dc benches "
            f"on {netlist}. In the unity follower VCM is also the output voltage. The offset row is left out, because "
            f"it is a spread over mismatch samples. The sweep reaches {1000 * window.SPAN_V:g} mV each side of VDD/2, "
            f"and its figures are in {scratch / 'window.txt'}.", "",
            "| Corner | Lowest VCM (V) | Highest VCM (V) | Width (mV) |", "|---|---|---|---|", *rows, ""]
    if narrow_span is None:
        text.append(f"The rows do not hold at VDD/2 at {narrow}, so the block has no input range there.")
    else:
        text.append(f"The narrowest range is {narrow_span[0]:.3f} to {narrow_span[1]:.3f} V, at {narrow}.")
    text.append("")

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE_IN)
    colours = ["tab:blue", "tab:red", "tab:green", "tab:orange"]
    for colour, corner in zip(colours, limits.corners):
        sweep = sweeps[corner["name"]]
        offsets = sorted(offset for offset in sweep if "gain_db" in sweep[offset])
        axes.plot([corner["vdd"] / 2 + offset for offset in offsets], [sweep[offset]["gain_db"] for offset in offsets],
                  color=colour, marker=".", label=corner["name"])
    axes.axhline(limits.row("gain").min, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VCM (V)")
    axes.set_ylabel("loop gain at 10 Hz (dB)")
    axes.set_title(f"{block.BLOCK} loop gain against the input common-mode voltage, extracted netlist")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    path = _save(pyplot, figure, out_dir / f"{block.BLOCK}_window.png")
    caption = (f"Loop gain of the unity follower at 10 Hz against VCM at each locked corner, from "
               f"benches/{block.BLOCK}/loop.sp with the input moved by dvcm. The dashed line is the gain row.")
    return text, (path, "Loop gain against VCM", caption), spans


def build(block, root=".", run_dir=None, out=None, limits_path=None, config_path=None, scratch=None,
          netlist=None, mismatch_path=None, picture=None, document=None, plots=True,
          mc500_path=None, compared_run_dir=None, va_path=None):
    """Write doc/datasheet/BLOCK.md from the last sign-off run of the block, and of the block it is compared with."""
    if block not in BLOCKS:
        raise DatasheetError(f"unknown block {block!r}; known: {', '.join(BLOCKS)}")
    root = Path(root)
    run_dir = Path(run_dir or f"build/signoff/{block}")
    out = Path(out or f"doc/datasheet/{block}.md")
    limits_path = Path(limits_path or f"signoff/{block}.limits.toml")
    config_path = Path(config_path or f"signoff/{block}.toml")
    scratch = Path(scratch or f"build/datasheet/{block}")
    netlist = Path(netlist or f"build/extracted/{block}.spice")
    mismatch_path = Path(mismatch_path or f"build/mismatch/{block}/report.md")
    picture = Path(picture or f"doc/{block}_layout.png")
    document = Path(document or f"doc/{block}.rst")
    mc500_path = Path(mc500_path or MC500_REPORT.format(block=block))

    found = load_run(block, root, run_dir, limits_path, config_path)
    values, report, limits, lines, run = found.values, found.report, found.limits, found.lines, found.revision
    title, paragraph, ports = block_text(block, document)
    sources = {"values": found.values_path.as_posix(), "report": found.report_path.as_posix()}

    sections = []
    if block in COMPARED_WITH:
        other = COMPARED_WITH[block]
        compared = load_run(other, root, compared_run_dir or f"build/signoff/{other}",
                            f"signoff/{other}.limits.toml", f"signoff/{other}.toml")
        sections += comparison_section(found, compared)

    figures = []
    if plots and block in OP_AMPS:
        gds = root / f"build/gds/{block}.gds"
        if not netlist.is_file():
            raise DatasheetError(f"{netlist} is missing; run signoff extract {config_path}")
        if gds.is_file() and netlist.stat().st_mtime < gds.stat().st_mtime:
            raise DatasheetError(f"{netlist} is older than {gds}; run signoff extract {config_path}")
        figures = opamp_plots(limits, netlist, scratch, out.parent, OP_AMPS[block])
        ranges, plot, _spans = input_range(limits, netlist, scratch, out.parent, block=OP_AMPS[block])
        figures.append(plot)
        sections += ranges
    elif plots and block == "biasgen":
        figures = biasgen_plots(limits, values, out.parent,
                                f"{found.values_path.as_posix()} (`signoff run {config_path}`)")

    sections += monte_carlo(block, limits, lines, mismatch_path, f"`signoff run {config_path}`", mc500_path)
    if block in OP_AMPS:
        sections += macromodel(block, limits, va_path or VA_REPORT.format(block=block), found.values_path)
    layout = layout_section(block, report, out, picture)
    text = render(block, title, paragraph, ports, limits, lines, report, sources, run, config_path,
                  figures, sections, layout, out, netlist if block in OP_AMPS else None,
                  notes={"offset_sigma": mc500_where(mc500_path)} if block in OP_AMPS else None)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".part")
    temporary.write_text(text)
    temporary.replace(out)
    return out, lines, figures


def command(args):
    try:
        out, lines, figures = build(args.block, run_dir=args.run_dir, out=args.sheet, scratch=args.scratch)
    except (DatasheetError, spec.SpecError, kit.KitError, ngspice.SimulationError) as error:
        print(f"klasize datasheet: {error}", file=sys.stderr)
        return 1
    for path, _heading, _caption in figures:
        print(f"wrote {path}")
    print(f"wrote {out}")
    missed = [line.row.name for line in lines if not line.met and not line.row.stretch]
    if missed:
        print(f"klasize datasheet: rows not met: {', '.join(missed)}", file=sys.stderr)
    return 0


def register(subparsers):
    sub = subparsers.add_parser("datasheet", help="datasheet of a block from its last sign-off run")
    sub.add_argument("block", choices=list(BLOCKS))
    sub.add_argument("--run", dest="run_dir", default=None, help="the sign-off run folder (default build/signoff/BLOCK)")
    sub.add_argument("--out", dest="sheet", default=None, help="default doc/datasheet/BLOCK.md")
    sub.add_argument("--scratch", default=None, help="simulation folder (default build/datasheet/BLOCK)")
    sub.set_defaults(run=command)
