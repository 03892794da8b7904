import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
# ngspice carries on after these and still exits 0
FAILURES = [
    re.compile(r"^\s*meas\S*\s.*\bfailed!", re.I),
    re.compile(r"^Error\b.*", re.I),
    re.compile(r"Pole-zero (iteration limit reached|converging to numerical aberrations)", re.I),
    re.compile(r"giving up", re.I),
    re.compile(r"doAnalyses: .*", re.I),
    re.compile(r"run simulation\(s\) aborted", re.I),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"is not available or has zero length", re.I),
]

TIMEOUT_S = 600


class SimulationError(Exception):
    pass


@dataclass
class Result:
    figures: dict
    failures: list = field(default_factory=list)
    log: str = ""


def parse(text):
    """Read 'name = value' lines and the lines that say a run went wrong."""
    figures = {}
    failures = []
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                failures.append(line.strip())
                break
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw.rstrip(","))
        except ValueError:
            failures.append(f"{name}: unparsed value {raw!r}")
            continue
        figures.setdefault(name, []).append(value)
    return Result(figures=figures, failures=failures, log=text)


def expect(result, names):
    """One finite value for each expected figure, or a SimulationError saying which is not."""
    problems = list(result.failures)
    values = {}
    for name in names:
        found = result.figures.get(name)
        if not found:
            problems.append(f"{name}: missing")
            continue
        if not all(math.isfinite(value) for value in found):
            problems.append(f"{name}: not finite ({found})")
            continue
        values[name] = found[0] if len(found) == 1 else found
    if problems:
        raise SimulationError("; ".join(problems))
    return values


def split(result, tags, names):
    """Figures of each copy of a batched run, by its tag, and the failures that name no tag.

    A copy's figures are printed as TAG_NAME. A copy with a failure line naming it, or with
    a missing or non-finite figure, gets the reason as a string in place of its figures.
    """
    patterns = {tag: re.compile(rf"(?<![A-Za-z0-9]){re.escape(tag)}(?![A-Za-z0-9])", re.I) for tag in tags}
    own = {tag: [] for tag in tags}
    shared = []
    for line in result.failures:
        named = [tag for tag, pattern in patterns.items() if pattern.search(line)]
        for tag in named:
            own[tag].append(line)
        if not named:
            shared.append(line)
    copies = {}
    for tag in tags:
        single = Result(figures={name: result.figures.get(f"{tag}_{name}", []) for name in names},
                        failures=own[tag])
        single.figures = {name: values for name, values in single.figures.items() if values}
        try:
            copies[tag] = expect(single, names)
        except SimulationError as error:
            copies[tag] = str(error)
    return copies, shared


def stepped(result):
    """1 if the run's operating point needed dynamic gmin stepping, else 0."""
    return int("dynamic gmin stepping" in result.log)


def with_header(deck, header):
    """Insert model and netlist lines after a deck's title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{header}{body}"


def run(deck, folder, timeout=TIMEOUT_S):
    """Run one deck in its own run folder with one thread, and parse what it printed."""
    folder = kit.prepare_run_folder(folder)
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(
            [kit.ngspice_binary(), "-b", "deck.sp"],
            cwd=folder, env=kit.ngspice_env(), capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (Path(folder) / "ngspice.out").write_text(log)
    result = parse(log)
    if done.returncode != 0:
        result.failures.append(f"ngspice exited with {done.returncode}")
    return result
