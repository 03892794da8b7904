import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer and datatype from the kit's layer properties (sg13g2.lyp), drawing purpose unless named
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "PolyRes": (128, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_REACH = 20.0

# layer, least space, beside a line wider than, over a parallel run above (all um)
WIDE_SPACING = [
    ("Metal1", 0.22, 0.3, 1.0),
    ("Metal1", 0.6, 10.0, 10.0),
    *((metal, 0.24, 0.39, 1.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *((metal, 0.6, 10.0, 10.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TopMetal2", 5.0, 5.0, 50.0),
]

# sides of the polygon that stands for a circle, drawn just outside the true radius
CIRCLE_SIDES = 512


class RulesError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    message: str
    x: float
    y: float

    def line(self):
        return f"{self.rule}: {self.message} at ({self.x:.3f}, {self.y:.3f}) um"


class Gds:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RulesError(f"{self.path}: no such GDS file")
        try:
            with self.path.open("rb") as handle:
                header = handle.read(len(GDS_HEADER))
        except OSError as error:
            raise RulesError(f"{self.path}: cannot be read ({error.strerror})") from error
        if header != GDS_HEADER:
            raise RulesError(f"{self.path}: not a GDS file (no GDSII header record)")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise RulesError(f"{self.path}: unreadable GDS ({str(error).splitlines()[0]})") from error

        tops = self.layout.top_cells()
        if not tops:
            raise RulesError(f"{self.path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RulesError(f"{self.path}: {len(tops)} top cells ({names}), one is needed")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self._regions = {}

    def dbu_of(self, value):
        return round(value / self.dbu)

    def um(self, value):
        return value * self.dbu

    def _flat(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            self._regions[name] = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        return self._regions[name]

    def region(self, name):
        return self._flat(name).dup()

    def drawn(self, name):
        return not self._flat(name).is_empty()

    def need(self, name, rule, why):
        if not self.drawn(name):
            number, datatype = LAYERS[name]
            raise RulesError(f"{self.path}: {rule} needs {name} ({number}/{datatype}) but the layout has none, "
                             f"so {why}")
        return self.region(name)

    def nplus(self):
        """N+ Activ outside NWell, as the kit's deck derives it."""
        activ = self.need("Activ", "lu_b", "no device can be checked")
        return (activ - self.region("pSD") - self.region("nSD.block")
                - self.region("NWell") - self.region("PWell.block")).merged()

    def ties(self, rule):
        """Substrate ties: p+ Activ outside NWell that carries contacts."""
        activ = self.need("Activ", rule, "no tie can exist")
        psd = self.need("pSD", rule, "no p+ substrate tie can exist")
        cont = self.need("Cont", rule, "no tie can be contacted")
        ties = (activ & psd) - self.region("NWell") - self.region("PWell.block") - self.region("GatPoly")

        # kissing corners stay apart, because Activ that only touches at a point does not close a ring
        return ties.merged(True, 0).interacting(cont)


def _point_um(gds, point):
    return gds.um(point.x), gds.um(point.y)


def _segment_distance(x, y, edge):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return math.hypot(x - x1, y - y1)
    t = max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length2))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def _samples(polygon, step, grid=32):
    """Points along a polygon's edges, no further apart than step, and a coarse grid over its inside."""
    for edge in polygon.each_edge():
        count = max(1, math.ceil(edge.length() / step))
        for index in range(count):
            yield (edge.p1.x + edge.dx() * index / count, edge.p1.y + edge.dy() * index / count)

    # the farthest point can lie inside, as in the middle of a wide ring of ties
    box = polygon.bbox()
    for column in range(1, grid):
        for row in range(1, grid):
            x = box.left + box.width() * column / grid
            y = box.bottom + box.height() * row / grid
            if polygon.inside(db.Point(round(x), round(y))):
                yield (x, y)


def _circle(radius):
    # vertices sit 1 dbu beyond the circumscribing radius, so rounding to the grid never pulls an edge inside
    outer = radius / math.cos(math.pi / CIRCLE_SIDES) + 1
    points = [db.Point(round(outer * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return db.Polygon(points)


# LU.b

def latchup(gds):
    nplus = gds.nplus()
    if nplus.is_empty():
        return [], "no N+ Activ outside NWell"
    ties = gds.ties("lu_b")
    findings = []
    if ties.is_empty():
        for polygon in nplus.each():
            x, y = _point_um(gds, polygon.bbox().center())
            findings.append(Finding("lu_b", f"{gds.name}: N+ Activ has no substrate tie in the block", x, y))
        return findings, f"{nplus.count()} N+ areas, no tie"

    # reach of the ties, a 20 um disc around each. Only points less than 2 nm past the limit can slip through.
    # The ties are summed in convex pieces, because the sum of a ring with its hole is far slower.
    circle = _circle(gds.dbu_of(LU_B_REACH))
    reach = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            reach.insert(db.Polygon(piece).minkowski_sum(circle, False))
    reach.merge()

    tie_edges = [edge for polygon in ties.each() for edge in polygon.each_edge()]
    for polygon in (nplus - reach).merged().each():
        distance, far = max(((min(_segment_distance(x, y, edge) for edge in tie_edges), (x, y))
                             for x, y in _samples(polygon, gds.dbu_of(0.05))), key=lambda item: item[0])
        x, y = gds.um(far[0]), gds.um(far[1])
        findings.append(Finding(
            "lu_b", f"{gds.name}: N+ Activ lies {gds.um(distance):.3f} um from the nearest substrate tie, "
            f"over the {LU_B_REACH:g} um limit", x, y))
    return findings, f"{nplus.count()} N+ areas, {ties.count()} ties"


# wide-line spacing

def _run_length(pair):
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def wide_metal_space(gds):
    gds.need("Metal1", "wide_metal_space", "the block has no wiring to check")
    findings = []
    seen = set()
    for layer, space, wider, run in WIDE_SPACING:
        metal = gds.region(layer).merged()
        if metal.is_empty():
            continue
        half = gds.dbu_of(wider / 2)

        # the opening drops every part that is not wider than the threshold
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # shielding is off, because the wide part is a copy of the metal and would shield one wide line from
        # the next
        pairs = metal.separation_check(wide, gds.dbu_of(space), False, db.Metrics.Projection, None,
                                       gds.dbu_of(run) + 1, None, False)
        for pair in pairs.each():
            box = pair.bbox()
            key = (layer, space, box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            x, y = _point_um(gds, box.center())
            findings.append(Finding(
                "wide_metal_space",
                f"{gds.name}: {layer} space {gds.um(pair.distance()):.3f} um is under {space:g} um beside a line "
                f"wider than {wider:g} um over a {gds.um(_run_length(pair)):.3f} um run", x, y))
    layers = list(dict.fromkeys(layer for layer, *_ in WIDE_SPACING))
    checked = ", ".join(layer for layer in layers if gds.drawn(layer))
    empty = [layer for layer in layers if not gds.drawn(layer)]
    if empty:
        checked += f"; {', '.join(empty)} not drawn"
    return findings, checked


# guard ring

def _devices(gds):
    gates = (gds.region("Activ") & gds.region("GatPoly")) - gds.region("PolyRes")
    # the rppd PCell draws its body on PolyRes alone, with GatPoly only in the contacted heads
    resistors = gds.region("PolyRes").interacting(gds.region("GatPoly"))
    devices = [("MOS gate", gates.merged()), ("poly resistor body", resistors.merged()),
               ("MIM cap", gds.region("MIM").merged())]
    if all(region.is_empty() for _, region in devices):
        raise RulesError(f"{gds.path}: guard_ring finds no MOS gate, poly resistor or MIM, so it has nothing "
                         "to enclose")
    return devices


def _side(box, edge):
    if edge.p1.y == edge.p2.y:
        return "top" if edge.p1.y == box.top else "bottom"
    return "right" if edge.p1.x == box.right else "left"


def guard_ring(gds):
    gds.need("Activ", "guard_ring", "no ring or device can exist")
    devices = _devices(gds)
    count = sum(region.count() for _, region in devices)
    ties = gds.ties("guard_ring")
    if ties.is_empty():
        x, y = _point_um(gds, gds.top.bbox().center())
        return [Finding("guard_ring", f"{gds.name}: guard ring is missing, the block has no substrate tie", x, y)], \
            f"{count} devices, no ring"

    # the ring is the tie whose bounding box is largest, as an open ring keeps its box but loses its hole
    ring = max(ties.each(), key=lambda polygon: (polygon.bbox().area(), polygon.area()))
    box = ring.bbox()
    if ring.holes() == 0:
        gaps = ((db.Region(box) - db.Region(ring)).edges() & db.Region(box).edges()).merged()
        if gaps.is_empty():
            x, y = _point_um(gds, box.center())
            return [Finding("guard_ring", f"{gds.name}: guard ring is not closed, its tie has no opening", x, y)], \
                f"{count} devices, open ring"
        findings = []
        for gap in gaps.each():
            x, y = _point_um(gds, gap.bbox().center())
            findings.append(Finding(
                "guard_ring", f"{gds.name}: guard ring is open, with a {gds.um(gap.length()):.3f} um gap in its "
                f"{_side(box, gap)} side", x, y))
        return findings, f"{count} devices, open ring"

    openings = [db.Region(db.Polygon(list(ring.each_point_hole(index)))) for index in range(ring.holes())]
    everything = db.Region()
    for _, region in devices:
        everything += region
    inside = [(everything.inside(opening).count(), opening) for opening in openings]
    main = max(inside, key=lambda item: (item[0], item[1].area()))[1]
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))

    findings = []
    for kind, region in devices:
        for polygon in region.not_inside(main).each():
            piece = db.Region(polygon)
            if not (piece & db.Region(ring)).is_empty():
                where = "overlaps the guard ring"
            elif piece.inside(hull).is_empty():
                where = "lies outside the guard ring"
            else:
                where = f"sits in another of the guard ring's {ring.holes()} openings"
            x, y = _point_um(gds, polygon.bbox().center())
            findings.append(Finding("guard_ring", f"{gds.name}: {kind} {where}", x, y))
    return findings, f"{count} devices, closed ring"


RULES = [("lu_b", latchup), ("wide_metal_space", wide_metal_space), ("guard_ring", guard_ring)]


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def run(paths, out=None, err=None):
    """Every rule on every GDS; 0 when all ran and found nothing, 1 on findings, 2 when something could not run."""
    out = out or sys.stdout
    err = err or sys.stderr
    total = errors = 0
    for path in paths:
        try:
            gds = Gds(path)
        except RulesError as error:
            print(f"klasize rules: {error}", file=err)
            errors += 1
            continue
        parts = []
        for name, rule in RULES:
            try:
                findings, checked = rule(gds)
            except RulesError as error:
                print(f"klasize rules: {error}", file=err)
                errors += 1
                parts.append(f"{name} did not run")
                continue
            for finding in findings:
                print(finding.line(), file=out)
            total += len(findings)
            parts.append(f"{name} {_count(len(findings), 'finding')} ({checked})")
        print(f"{gds.name} ({gds.path}): " + "; ".join(parts), file=out)
    verdict = "FAIL" if total or errors else "PASS"
    print(f"rules {verdict}: {_count(total, 'finding')}, {_count(errors, 'error')} in {len(paths)} GDS", file=out)
    if errors:
        return 2
    return 1 if total else 0
