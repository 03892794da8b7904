from dataclasses import dataclass

import klayout.db as db

from . import rules

# LEF names of the kit's metals, bottom up, with their GDS layers (drawing purpose)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYERS = {**rules.LAYERS, "TopMetal1": (126, 0)}

# purposes that carry a port's name on a metal: drawing, pin and the kit's text purpose
LABEL_PURPOSES = (0, 2, 25)

DIRECTIONS = {
    "opamp": {"INP": "INPUT", "INN": "INPUT", "OUT": "OUTPUT", "IBIAS": "INPUT", "VDD": "INOUT", "VSS": "INOUT"},
    "opamp_fc": {"INP": "INPUT", "INN": "INPUT", "OUT": "OUTPUT", "IBIAS": "INPUT", "VDD": "INOUT", "VSS": "INOUT"},
    "biasgen": {"IOUT1": "OUTPUT", "IOUT2": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
    "opamp_biased": {"INP": "INPUT", "INN": "INPUT", "OUT": "OUTPUT", "IOUT2": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
}
USES = {"VDD": "POWER", "VSS": "GROUND"}

NM = 0.001


class LefError(Exception):
    pass


@dataclass
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"


def ports(block, names):
    table = DIRECTIONS.get(block, {})
    missing = [name for name in names if name not in table]
    if missing:
        raise LefError(f"{block}: no pin direction is known for {', '.join(missing)}")
    return [Port(name, table[name], USES.get(name, "SIGNAL")) for name in names]


def _read(path):
    try:
        gds = rules.Gds(path)
    except rules.RulesError as error:
        raise LefError(str(error)) from error
    if abs(gds.dbu - NM) > 1e-12:
        raise LefError(f"{gds.path}: database unit is {gds.dbu:g} um, and the LEF is written on a 1 nm grid")
    return gds


def _metal(gds, name):
    index = gds.layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(gds.top.begin_shapes_rec(index)).merged()


def _labels(gds):
    """{text: [(metal, point)]} for the texts on metal in the top cell."""
    numbers = {LAYERS[name][0]: name for name in METALS}
    found = {}
    for index in gds.layout.layer_indexes():
        info = gds.layout.get_info(index)
        if info.layer not in numbers or info.datatype not in LABEL_PURPOSES:
            continue
        for shape in gds.top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((numbers[info.layer], db.Point(text.x, text.y)))
    return found


def _pin_metal(gds, metals, port, labels):
    if not labels:
        raise LefError(f"{gds.path}: port {port.name} has no label on metal in the top cell {gds.name}")
    shapes = {}
    for metal, point in sorted(labels, key=lambda item: (METALS.index(item[0]), item[1].x, item[1].y)):
        under = [polygon for polygon in metals[metal].each() if polygon.inside(point)]
        if not under:
            raise LefError(f"{gds.path}: the label {port.name} at ({gds.um(point.x):.3f}, {gds.um(point.y):.3f}) um "
                           f"has no {metal} under it")
        shapes.setdefault(metal, db.Region())
        shapes[metal].insert(under[0])
    return {metal: region.merged() for metal, region in shapes.items()}


def _pieces(region):
    """Canonical pieces of a merged region: horizontal slabs cut at the polygon's own vertices, then slabs of
    equal width stacked again. Each piece is (x1, y1, x2, y2) for a rectangle or a tuple of points."""
    pieces = []
    for polygon in region.merged().each():
        if polygon.is_box():
            box = polygon.bbox()
            pieces.append((box.left, box.bottom, box.right, box.top))
            continue
        heights = sorted({point.y for point in polygon.each_point_hull()}
                         | {point.y for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
        box = polygon.bbox()
        whole = db.Region(polygon)
        slabs = []
        for bottom, top in zip(heights, heights[1:]):
            for piece in (whole & db.Region(db.Box(box.left, bottom, box.right, top))).merged().each():
                if piece.is_box():
                    part = piece.bbox()
                    slabs.append((part.left, part.bottom, part.right, part.top))
                else:
                    pieces.append(tuple((point.x, point.y) for point in piece.each_point_hull()))

        # stack slabs that share both sides
        open_slabs = {}
        for left, bottom, right, top in sorted(slabs, key=lambda item: (item[1], item[0])):
            below = open_slabs.pop((left, right, bottom), None)
            open_slabs[(left, right, top)] = (left, below[1] if below else bottom, right, top)
        pieces.extend(open_slabs.values())
    rectangles = sorted((piece for piece in pieces if isinstance(piece[0], int)), key=lambda item: (item[1], item[0],
                                                                                                    item[3], item[2]))
    polygons = sorted(piece for piece in pieces if not isinstance(piece[0], int))
    return rectangles + polygons


def _number(value):
    return f"{value * NM:.3f}"


def _shape_lines(region, indent):
    lines = []
    for piece in _pieces(region):
        if isinstance(piece[0], int):
            lines.append(f"{indent}RECT {' '.join(_number(value) for value in piece)} ;")
        else:
            points = " ".join(f"{_number(x)} {_number(y)}" for x, y in piece)
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(gds_path, block, block_ports):
    """LEF 5.8 text of one block macro from its built GDS."""
    gds = _read(gds_path)
    if gds.name != block:
        raise LefError(f"{gds.path}: the top cell is {gds.name}, not {block}")
    metals = {name: _metal(gds, name) for name in METALS}
    if all(region.is_empty() for region in metals.values()):
        raise LefError(f"{gds.path}: {block} has no metal on {', '.join(METALS)}")
    box = gds.top.bbox()

    labels = _labels(gds)
    pins = {port.name: _pin_metal(gds, metals, port, labels.get(port.name, [])) for port in block_ports}

    # two ports on one piece of metal are a short
    for metal in METALS:
        owners = [(name, shapes[metal]) for name, shapes in pins.items() if metal in shapes]
        for index, (first, region) in enumerate(owners):
            for second, other in owners[index + 1:]:
                if not (region & other).is_empty():
                    raise LefError(f"{gds.path}: ports {first} and {second} share the same {metal}")

    lines = [
        f"# generated by klasize lef {block}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {block}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_number(-box.left)} {_number(-box.bottom)} ;",
        f"  FOREIGN {gds.name} ;",
        f"  SIZE {_number(box.width())} BY {_number(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in block_ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT"]
        for metal in METALS:
            if metal in pins[port.name]:
                lines.append(f"      LAYER {metal} ;")
                lines += _shape_lines(pins[port.name][metal], "        ")
        lines += ["    END", f"  END {port.name}"]

    obstructions = []
    for metal in METALS:
        rest = metals[metal] - sum((shapes[metal] for shapes in pins.values() if metal in shapes), db.Region())
        if not rest.is_empty():
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += _shape_lines(rest, "      ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {block}", "", "END LIBRARY", ""]
    return "\n".join(lines)
