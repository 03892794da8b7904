import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

# crossings run outside CI and held by the sizing (plan, Specification)
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "res": "wcs", "cap": "wcs", "temp": -40, "vdd": 1.14},
    {"name": "ss_bcs", "process": "ss", "res": "bcs", "cap": "bcs", "temp": 125, "vdd": 1.14},
    {"name": "ff_wcs", "process": "ff", "res": "wcs", "cap": "wcs", "temp": -40, "vdd": 1.26},
]

PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVES = {"typ", "bcs", "wcs"}


class SpecError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """(value - limit)/limit on the failing side's sign; negative fails."""
        if value is None or not math.isfinite(value):
            return -math.inf
        worst = math.inf
        if self.min is not None:
            worst = min(worst, (value - self.min) / abs(self.min))
        if self.max is not None:
            worst = min(worst, (self.max - value) / abs(self.max))
        return worst

    def holds(self, value):
        return self.margin(value) >= 0


@dataclass
class Limits:
    path: Path
    kit: str
    corners: list
    rows: list

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: no row named {name!r}")

    def binding(self):
        return [row for row in self.rows if not row.stretch]

    def points(self):
        """The locked corners followed by the crossings."""
        names = {corner["name"] for corner in self.corners}
        return self.corners + [c for c in CROSSINGS if c["name"] not in names]


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {where} is not a number: {value!r}")
    return float(value)


def _corner(path, entry):
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise SpecError(f"{path}: a corner has no {key}")
    if entry["process"] not in PROCESSES:
        raise SpecError(f"{path}: corner {entry['name']} has unknown process {entry['process']!r}")
    corner = {
        "name": str(entry["name"]),
        "process": entry["process"],
        "vdd": _number(path, f"corner {entry['name']} vdd", entry["vdd"]),
        "temp": _number(path, f"corner {entry['name']} temp", entry["temp"]),
        "res": entry.get("res", "typ"),
        "cap": entry.get("cap", "typ"),
    }
    for key in ("res", "cap"):
        if corner[key] not in PASSIVES:
            raise SpecError(f"{path}: corner {corner['name']} has unknown {key} {corner[key]!r}")
    return corner


def _row(path, entry):
    for key in ("name", "figure"):
        if key not in entry:
            raise SpecError(f"{path}: a spec row has no {key}")
    if "." not in entry["figure"]:
        raise SpecError(f"{path}: row {entry['name']} figure {entry['figure']!r} is not BENCH.NAME")
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{path}: row {entry['name']} has neither min nor max")
    return Row(
        name=entry["name"],
        figure=entry["figure"],
        min=_number(path, f"row {entry['name']} min", entry["min"]) if "min" in entry else None,
        max=_number(path, f"row {entry['name']} max", entry["max"]) if "max" in entry else None,
        unit=entry.get("unit", ""),
        stretch=bool(entry.get("stretch", False)),
        samples=int(entry.get("samples", 0)),
        statistic=entry.get("statistic", ""),
        at=dict(entry.get("at", {})),
    )


def read(path):
    """Read a locked limits file into corners and rows."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: limits file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot be read as TOML: {error}") from None
    if "kit" not in data:
        raise SpecError(f"{path}: no kit")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise SpecError(f"{path}: {error}") from None
    corners = [_corner(path, entry) for entry in data.get("corner", [])]
    rows = [_row(path, entry) for entry in data.get("spec", [])]
    if not corners:
        raise SpecError(f"{path}: no corners")
    if not rows:
        raise SpecError(f"{path}: no spec rows")
    if not any(corner["process"] == "tt" for corner in corners):
        raise SpecError(f"{path}: no typical corner")
    return Limits(path=path, kit=data["kit"], corners=corners, rows=rows)
