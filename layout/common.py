import os
import tomllib

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GRID = 0.005
LIBRARY = "SG13_dev"

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
PIN, LABEL = 2, 25
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]

# cut above each metal: layer, size, space
CUTS = {
    "metal1": ("via1", 0.19, 0.22),
    "metal2": ("via2", 0.19, 0.22),
    "metal3": ("via3", 0.19, 0.22),
    "metal4": ("via4", 0.19, 0.22),
    "metal5": ("topvia1", 0.42, 0.42),
}

# square landing pads, large enough for the enclosures and the minimum area
PADS = {"metal1": 0.40, "metal2": 0.40, "metal3": 0.40, "metal4": 0.40, "metal5": 0.64, "topmetal1": 1.64}

# gate contact row beside the channel, measured from the edge of Activ
POLY_NEAR, POLY_FAR = 0.07, 0.43
CONT_NEAR, CONT_SIZE, CONT_SPACE = 0.20, 0.16, 0.18
GATE_METAL_NEAR, GATE_METAL_FAR = 0.18, 0.44
HEAD_MIDDLE = (GATE_METAL_NEAR + GATE_METAL_FAR) / 2
HEAD_CLEAR = GATE_METAL_FAR + 0.3
MIN_CONTACT_POLY = 0.30

STRIP_PAD_WIDTH, STRIP_PAD_HEIGHT = 0.32, 0.31
MIN_GATE_METAL = 0.36
WIRE = 0.30
ROW_GAP = 0.5

# tap rings and wells
PTAP, NTAP = 0.78, 1.0
NMOS_CLEAR = 0.6
WELL_OVER_TAP = 0.24

# ntap1 draws nBuLay as far out as its NWell, and NBL.f keeps that 0.5 um from unrelated P+ Activ,
# so the pmos devices and the ptap rings stand further off than the well rules alone would ask
PMOS_CLEAR = 0.9
WELL_TO_PTAP = 0.6
GUARD_CLEAR = 0.6


def path(value, default):
    """A -rd path given to the script, or default, relative to the repository root unless absolute."""
    value = value or default
    return value if os.path.isabs(value) else os.path.join(ROOT, value)


def load_devices(design_path):
    with open(design_path, "rb") as handle:
        return tomllib.load(handle)["device"]


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):g}u"


def box(left, bottom, right, top):
    return pya.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))


def pmos_level(ptap_top):
    """The lowest Activ bottom of a pmos row above a ptap ring whose outer top is ptap_top."""
    return ptap_top + WELL_TO_PTAP + WELL_OVER_TAP + NTAP + PMOS_CLEAR


def pad(layer, x, y):
    half = PADS[layer] / 2
    return box(x - half, y - half, x + half, y + half)


def segment(x1, y1, x2, y2, width=WIRE):
    """The box of a straight wire between two points, its ends covering both."""
    return box(min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def contact_margin(length):
    """Distance from the end of a tap of this length to its first contact, as the tap PCells place them."""
    count = int((length - 2 * 0.07 + CONT_SPACE + 1e-6) / (CONT_SIZE + CONT_SPACE))
    used = count * (CONT_SIZE + CONT_SPACE) - CONT_SPACE + 2 * 0.07
    return 0.07 + int((length - used) / 2 / GRID + 1e-6) * GRID


def span(boxes):
    total = pya.DBox()
    for each in boxes:
        total += each
    return total


def row_width(parts):
    return sum(part.activ.width() for part in parts) + ROW_GAP * (len(parts) - 1)


def mos(block, devices, name, fingers=None):
    """The transistor PCell of a design device, its width shared among fingers, or among the device's own ng
    where fingers is None."""
    device = devices[name]
    if fingers is None:
        fingers = device["ng"]
    finger = device["w"] / fingers
    if finger < 0.3 - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"{name}: a finger of {finger:g} um gets no contacts from the PCell")
    return block.part(device["kind"], w=um(device["w"]), l=um(device["l"]), ng=str(fingers))


class Part:
    """A PCell variant and the geometry that routing needs, relative to its origin."""

    def __init__(self, block, name, params):
        cell = block.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {name}")
        self.cell = cell
        dbu = block.layout.dbu

        def merged(layer):
            region = pya.Region(cell.begin_shapes_rec(block.layer(layer))).merged()
            return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()), key=lambda each: (each.left, each.bottom))

        self.activ = span(merged("activ"))
        self.strips = merged("metal1")
        self.fingers = merged("gatpoly")
        self.bbox = cell.dbbox()
        self.extents = {layer: span(merged(layer)) for layer in ("psd", "metal5", "topmetal1")}


class Placed:
    """A placed PCell instance with its geometry in the top cell's coordinates."""

    def __init__(self, block, part, x, y, rotation=0):
        x, y = snap(x), snap(y)
        move = pya.DTrans(rotation, False, x, y)
        block.top.insert(pya.DCellInstArray(part.cell.cell_index(), move))
        self.block = block
        self.activ = move * part.activ
        self.strips = [move * each for each in part.strips]
        self.fingers = [move * each for each in part.fingers]
        self.bbox = move * part.bbox
        self.extents = {layer: move * extent for layer, extent in part.extents.items()}

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def gate_head(self, side):
        """Poly bar across every finger on one side of the channel, contacted to a Metal1 bar, which is returned."""
        block = self.block
        left, right = self.fingers[0].left, self.fingers[-1].right
        if right - left < MIN_CONTACT_POLY:
            middle = (left + right) / 2
            left, right = middle - MIN_CONTACT_POLY / 2, middle + MIN_CONTACT_POLY / 2
        if side == "top":
            edge, sign = self.activ.top, 1
        else:
            edge, sign = self.activ.bottom, -1
        block.rect("gatpoly", left, edge + sign * POLY_NEAR, right, edge + sign * POLY_FAR)
        count = max(1, int((right - left - 2 * POLY_NEAR + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9))
        start = (left + right) / 2 - (count * CONT_SIZE + (count - 1) * CONT_SPACE) / 2
        for index in range(count):
            x = start + index * (CONT_SIZE + CONT_SPACE)
            block.rect("cont", x, edge + sign * CONT_NEAR, x + CONT_SIZE, edge + sign * (CONT_NEAR + CONT_SIZE))
        if right - left < MIN_GATE_METAL:
            middle = (left + right) / 2
            left, right = middle - MIN_GATE_METAL / 2, middle + MIN_GATE_METAL / 2
        return block.rect("metal1", left, edge + sign * GATE_METAL_NEAR, right, edge + sign * GATE_METAL_FAR)

    def gate_metal_y(self, side):
        return self.activ.top + HEAD_MIDDLE if side == "top" else self.activ.bottom - HEAD_MIDDLE


class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.parts = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, layer, left, bottom, right, top, purpose=None):
        shape = box(left, bottom, right, top)
        if shape.area() > 0:
            self.top.shapes(self.layer(layer, purpose)).insert(shape)
        return shape

    def fill(self, layer, shape, purpose=None):
        return self.rect(layer, shape.left, shape.bottom, shape.right, shape.top, purpose)

    # pcells

    def part(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.parts:
            self.parts[key] = Part(self, name, params)
        return self.parts[key]

    def place(self, part, x, y, rotation=0):
        """An instance of part at (x, y), turned by rotation quarter turns anticlockwise about its origin."""
        return Placed(self, part, x, y, rotation)

    def row(self, parts, left, level, align, gap=ROW_GAP):
        """Place parts left to right with their Activ tops (or bottoms) on one level."""
        placed = []
        for part in parts:
            y = level - (part.activ.top if align == "top" else part.activ.bottom)
            placed.append(self.place(part, left - part.activ.left, y))
            left = placed[-1].activ.right + gap
        return placed

    # wires

    def hwire(self, layer, x1, x2, y, width=WIRE):
        return self.fill(layer, segment(x1, y, x2, y, width))

    def vwire(self, layer, x, y1, y2, width=WIRE):
        return self.fill(layer, segment(x, y1, x, y2, width))

    def via(self, lower, x, y, lower_pad=True, upper_pad=True):
        """One cut from metal lower to the metal above, centred on (x, y), with square pads where asked."""
        cut, size, _ = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal, wanted in ((lower, lower_pad), (upper, upper_pad)):
            if wanted:
                self.fill(metal, pad(metal, x, y))

    def via_row(self, lower, left, right, y):
        """As many cuts as fit between left and right on one line, without pads."""
        _, size, space = CUTS[lower]
        count = max(1, int((right - left - size) / (size + space) + 1e-9) + 1)
        start = (left + right) / 2 - (count - 1) * (size + space) / 2
        for index in range(count):
            self.via(lower, start + index * (size + space), y, lower_pad=False, upper_pad=False)

    def stack(self, x, y, bottom, top, bottom_pad=True, top_pad=True):
        """Cuts and pads from metal bottom up to metal top at one point."""
        first, last = METALS.index(bottom), METALS.index(top) - 1
        for index in range(first, last + 1):
            self.via(METALS[index], x, y, lower_pad=bottom_pad or index > first, upper_pad=top_pad or index < last)

    def strip_via(self, strip, y):
        """Via1 on a source or drain strip, which is too narrow to enclose the cut alone."""
        x = strip.center().x
        bottom = max(y - STRIP_PAD_HEIGHT / 2, strip.bottom)
        top = min(bottom + STRIP_PAD_HEIGHT, strip.top)
        self.rect("metal1", x - STRIP_PAD_WIDTH / 2, bottom, x + STRIP_PAD_WIDTH / 2, top)
        self.via("metal1", x, y, lower_pad=False, upper_pad=False)

    def track(self, strips, y, extra=()):
        """Via1 on every strip and one Metal2 track through them at y, reaching the x positions in extra too."""
        xs = list(extra)
        for strip in strips:
            self.strip_via(strip, y)
            xs.append(strip.center().x)
        return self.hwire("metal2", min(xs), max(xs), y)

    def extend(self, strip, y):
        if y > strip.top:
            return self.rect("metal1", strip.left, strip.top, strip.right, y)
        return self.rect("metal1", strip.left, y, strip.right, strip.bottom)

    def join_up(self, strips, level):
        for strip in strips:
            self.extend(strip, level)

    def short_dummy(self, dummy, rail):
        """Gate head below the channel, tied to both strips, which run on to the supply rail."""
        head = dummy.gate_head("bottom")
        self.rect("metal1", dummy.strips[0].left, head.bottom, dummy.strips[-1].right, dummy.activ.bottom)
        self.join_up(dummy.strips, rail.bottom)

    # taps

    @staticmethod
    def tap_outer(inner, width):
        """The outer box of a tap ring around inner. The PCells centre their contact arrays, so the height is
        stretched until the first contact of a left or right side keeps Cnt.b to the last row of the bottom side."""
        outer = inner.enlarged(width, width)
        outer = box(outer.left, outer.bottom, outer.right, outer.top)
        while contact_margin(width) + contact_margin(outer.height() - 2 * width) < CONT_SPACE + 1e-6:
            outer.top = snap(outer.top + GRID)
        return outer

    def tap_side(self, kind, outer, side, width):
        """One side of a tap ring inside the box outer. The bottom and top sides run the full width and the
        left and right sides fit between them, so no two PCells overlap. The side's Metal1 is returned."""
        if side == "bottom":
            left, bottom, w, l = outer.left, outer.bottom, outer.width(), width
        elif side == "top":
            left, bottom, w, l = outer.left, outer.top - width, outer.width(), width
        elif side == "left":
            left, bottom, w, l = outer.left, outer.bottom + width, width, outer.height() - 2 * width
        else:
            left, bottom, w, l = outer.right - width, outer.bottom + width, width, outer.height() - 2 * width
        self.place(self.part(kind, w=um(w), l=um(l)), left, bottom)

        # the PCells' Metal1 stops short of the corners, so each side's own Metal1 runs into them
        inset = 0.07
        if side in ("bottom", "top"):
            return self.rect("metal1", left + inset, bottom + inset, left + w - inset, bottom + l - inset)
        return self.rect("metal1", left + inset, outer.bottom + inset, left + w - inset, outer.top - inset)

    def tap_ring(self, kind, inner, width):
        """A closed tap ring around inner: its outer box and the Metal1 of each side."""
        outer = self.tap_outer(inner, width)
        return outer, {side: self.tap_side(kind, outer, side, width) for side in ("bottom", "top", "left", "right")}

    def well_ring(self, inner):
        """An ntap ring around inner with its NWell: the Metal1 of each side and the well."""
        outer, ring = self.tap_ring("ntap1", inner, NTAP)
        return ring, self.fill("nwell", outer.enlarged(WELL_OVER_TAP, WELL_OVER_TAP))

    def miller_cap(self, cc, rz_x, nz_y, floor, level, clear=0.8):
        """Cc right of the Rz stack at (rz_x, nz_y), the bottom of its Metal5 plate at floor, with a TopMetal1 tab
        from the stack to its top plate (nz). Returns both plates and the point on the bottom plate (out) nearest
        to level that keeps 1 um from nz."""
        part = self.part("cmim", w=um(cc["w"]), l=um(cc["l"]))
        plate = part.extents["metal5"]
        plate_left = snap(rz_x + PADS["metal5"] / 2 + clear)
        cap = self.place(part, plate_left - plate.left, floor - plate.bottom)
        bottom_plate, top_plate = cap.extents["metal5"], cap.extents["topmetal1"]

        half = PADS["topmetal1"] / 2
        tab_y = min(max(nz_y, top_plate.bottom + half), top_plate.top - half)
        self.rect("topmetal1", rz_x - half, min(nz_y, tab_y) - half, rz_x + half, max(nz_y, tab_y) + half)
        self.rect("topmetal1", rz_x - half, tab_y - half, top_plate.left + half, tab_y + half)

        out_y = min(max(level, bottom_plate.bottom + 0.5), bottom_plate.top - 0.5)
        if abs(out_y - nz_y) < 1.0:
            out_y = nz_y - 1.0 if nz_y - 1.0 >= bottom_plate.bottom + 0.5 else nz_y + 1.0
        return bottom_plate, top_plate, bottom_plate.left + 0.3, out_y

    def guard_ring(self, inside, strap):
        """The substrate ptap ring around inside, strapped to the bottom of strap."""
        outer, _ = self.tap_ring("ptap1", inside.enlarged(GUARD_CLEAR, GUARD_CLEAR), PTAP)
        self.guard_straps(outer, strap)
        return outer

    def guard_straps(self, guard_outer, strap):
        """Three Metal1 straps from the bottom of strap down into the guard ring below it."""
        for x in (strap.left + 1.0, strap.center().x, strap.right - 1.0):
            self.rect("metal1", x - 0.5, guard_outer.bottom + PTAP / 2, x + 0.5, strap.bottom)

    # pins

    def pin(self, net, layer, shape):
        """A port: its pin shape and its label, on the purposes that the kit's LVS reads."""
        self.fill(layer, shape, PIN)
        self.label(net, layer, shape)

    def label(self, net, layer, shape):
        """A net name on metal that is no port, so the extracted netlist keeps the name for probes."""
        center = shape.center()
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, LABEL)).insert(pya.DText(net, center.x, center.y))

    def write(self, out_path):
        os.makedirs(os.path.dirname(out_path), exist_ok=True)
        self.layout.write(out_path)
