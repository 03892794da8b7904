from pathlib import Path

import numpy

from . import kit, ngspice

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 3.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
VGS_STEP = 0.01
QUANTITIES = ["ids", "gm", "gds", "cgg", "cdd", "cjd"]
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2}


class TableError(Exception):
    pass


def sweep_deck(kind, corner=TT):
    model = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    lines = [f"{model} sweep of gm/ID against L and VGS", kit.corner_header(corner).rstrip()]
    lines.append(f"Vg g 0 dc 0")
    lines.append(f"Vd d 0 dc {sign * VDS}")
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 0 {model} w={WIDTH_UM}u l={length}u ng=1")
        for quantity in QUANTITIES:
            saves.append(f"@n.x{index}.n{model}[{quantity}]")
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc Vg 0 {sign * 1.2} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(path, kind):
    text = Path(path).read_text().splitlines()
    if len(text) < 3:
        raise TableError(f"{path}: sweep output is empty")
    names = text[0].split()
    try:
        data = numpy.array([[float(x) for x in line.split()] for line in text[1:]])
    except ValueError as error:
        raise TableError(f"{path}: unparsed sweep line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise TableError(f"{path}: sweep output is garbled")
    sign = 1 if kind == "nmos" else -1
    table = {"vgs": sign * data[:, 0], "l_um": numpy.array(LENGTHS_UM), "w_um": WIDTH_UM, "vds": VDS}
    model = DEVICES[kind]
    for quantity in QUANTITIES:
        columns = [names.index(f"@n.x{index}.n{model}[{quantity}]") for index in range(len(LENGTHS_UM))]
        table[quantity] = numpy.abs(data[:, columns].T)
    return table


def build(out_dir, corner=TT):
    """Sweep both devices at one corner and write one .npz a device."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for kind, model in DEVICES.items():
        folder = out_dir / "runs" / f"{kind}_{corner['name']}"
        result = ngspice.run(sweep_deck(kind, corner), folder)
        if result.failures:
            raise TableError(f"{model} sweep failed: {'; '.join(result.failures)}")
        table = read_sweep(folder / "sweep.txt", kind)
        path = out_dir / f"{model}_{corner['name']}.npz"
        numpy.savez(path, **table)
        written.append(path)
    return written


def load(out_dir, kind, corner="tt"):
    path = Path(out_dir) / f"{DEVICES[kind]}_{corner}.npz"
    if not path.is_file():
        raise TableError(f"{path} is missing: run klasize tables")
    with numpy.load(path) as data:
        return {key: data[key] for key in data.files}


def at_gm_id(table, length_um, gm_id):
    """Current density, intrinsic gain and VGS of one length at a target gm/ID (strong-inversion side)."""
    lengths = list(table["l_um"])
    if length_um not in lengths:
        raise TableError(f"L = {length_um} um is not swept; swept: {lengths}")
    row = lengths.index(length_um)
    ids = table["ids"][row]
    valid = ids > 1e-12
    ratio = numpy.where(valid, table["gm"][row] / numpy.maximum(ids, 1e-30), 0.0)
    peak = int(numpy.argmax(ratio))
    if gm_id > ratio[peak]:
        raise TableError(f"gm/ID {gm_id} is above the peak {ratio[peak]:.1f} at L = {length_um} um")
    falling = ratio[peak:]
    index = peak + int(numpy.argmax(falling <= gm_id))
    lower, upper = index - 1, index
    width = float(table["w_um"])
    fraction = (ratio[lower] - gm_id) / (ratio[lower] - ratio[upper])

    def pick(values):
        return float(values[lower] + fraction * (values[upper] - values[lower]))

    return {
        "id_per_um": pick(ids) / width,
        "gm_gds": pick(table["gm"][row] / numpy.maximum(table["gds"][row], 1e-30)),
        "vgs": pick(table["vgs"]),
        "cgg_per_um": pick(table["cgg"][row]) / width,
    }


# grids over length, finger width and the three voltages, one for each process and temperature

GRID_LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0]
GRID_WIDTHS_UM = [0.3, 0.6, 1.2, 2.5, 5.0, 10.0, 20.0]
GRID_VSB = [0.0, 0.2, 0.4, 0.6]
GRID_VDS = (0.05, 1.3, 0.05)
GRID_VGS = (0.0, 1.3, 0.025)
GRID_QUANTITIES = ["ids", "gm", "gds", "cgg", "cdd", "cjd"]


def _steps(start, stop, step):
    return numpy.round(numpy.arange(start, stop + step / 2, step), 6)


def grid_deck(kind):
    """One instance a length and finger width, swept over VGS and VDS at each VSB."""
    model = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    lines = [f"{model} grid of small-signal values against L, W, VSB, VDS and VGS", "Vg g 0 dc 0", "Vd d 0 dc 0",
             "Vb b 0 dc 0"]
    names = []
    for first, length in enumerate(GRID_LENGTHS_UM):
        for second, width in enumerate(GRID_WIDTHS_UM):
            instance = f"x{first}_{second}"
            lines.append(f"{instance} d g 0 b {model} w={width}u l={length}u ng=1")
            names += [f"@n.{instance}.n{model}[{quantity}]" for quantity in GRID_QUANTITIES]
    lines += [".control", "save " + " ".join(names), "set wr_singlescale", "set wr_vecnames"]
    for index, vsb in enumerate(GRID_VSB):
        lines += [f"alter Vb dc={-sign * vsb}",
                  f"dc Vg {GRID_VGS[0]} {sign * GRID_VGS[1]} {sign * GRID_VGS[2]} "
                  f"Vd {sign * GRID_VDS[0]} {sign * GRID_VDS[1]} {sign * GRID_VDS[2]}",
                  f"wrdata grid{index}.txt " + " ".join(names)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def grid_name(kind, process, temp):
    return f"grid_{DEVICES[kind]}_{process}_{temp:g}C.npz".replace("-", "m")


def read_grid(folder, kind):
    """The grid's arrays, each (length, width, VSB, VDS, VGS) and per um of finger width."""
    vgs, vds = _steps(*GRID_VGS), _steps(*GRID_VDS)
    shape = (len(GRID_LENGTHS_UM), len(GRID_WIDTHS_UM), len(GRID_VSB), len(vds), len(vgs))
    arrays = {quantity: numpy.zeros(shape) for quantity in GRID_QUANTITIES}
    model = DEVICES[kind]
    for index in range(len(GRID_VSB)):
        path = Path(folder) / f"grid{index}.txt"
        if not path.is_file():
            raise TableError(f"{path} is missing")
        lines = path.read_text().splitlines()
        names = lines[0].split()
        try:
            data = numpy.array([[float(x) for x in line.split()] for line in lines[1:]])
        except ValueError as error:
            raise TableError(f"{path}: unparsed grid line: {error}") from None
        if data.ndim != 2 or data.shape != (len(vds) * len(vgs), len(names)) or not numpy.all(numpy.isfinite(data)):
            raise TableError(f"{path}: grid output is garbled")
        for first in range(len(GRID_LENGTHS_UM)):
            for second, width in enumerate(GRID_WIDTHS_UM):
                for quantity in GRID_QUANTITIES:
                    column = names.index(f"@n.x{first}_{second}.n{model}[{quantity}]")
                    values = numpy.abs(data[:, column]).reshape(len(vds), len(vgs)) / width
                    arrays[quantity][first, second, index] = values
    return arrays


def build_grids(out_dir, conditions, workers=4):
    """A grid for each device and (process, temperature), on the proven flat models."""
    from concurrent.futures import ThreadPoolExecutor

    from . import flat

    out_dir = Path(out_dir)
    library = flat.Library(out_dir / "models", generator="klasize tables --grid")
    jobs = [(kind, process, temp) for kind in DEVICES for process, temp in sorted(set(conditions))]

    def one(job):
        kind, process, temp = job
        path = out_dir / grid_name(kind, process, temp)
        if path.is_file():
            return path
        deck, _names = grid_deck(kind)
        title, _, body = deck.partition("\n")
        cells = "".join(line + "\n" for line in body.splitlines() if line.startswith("x"))
        rest = "".join(line + "\n" for line in body.splitlines() if not line.startswith("x"))
        point = {"name": process, "process": process, "temp": temp, "vdd": 1.2}
        folder = out_dir / "runs" / path.stem
        result = ngspice.run(f"{title}\n{library.header(point, cells)}{rest}", folder)
        if result.failures:
            raise TableError(f"{path.stem} sweep failed: {'; '.join(result.failures)}")
        arrays = read_grid(folder, kind)
        partial = path.with_name(path.stem + ".part.npz")
        numpy.savez(partial, **arrays)
        partial.replace(path)
        return path

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


class Grid:
    """Multilinear lookup in log L, log W, VSB, VDS and VGS; currents in log, gm as gm/ID."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path} is missing: run klasize tables --grid")
        with numpy.load(path) as data:
            arrays = {key: data[key] for key in data.files}
        ids = numpy.maximum(arrays["ids"], 1e-18)
        self.log_ids = numpy.log(ids)
        # one array, last axis log ids, gm/ID, log gds and the capacitances, so that a lookup gathers once
        self.stack = numpy.stack([self.log_ids, arrays["gm"] / ids, numpy.log(numpy.maximum(arrays["gds"], 1e-18)),
                                  arrays["cgg"], arrays["cdd"], arrays["cjd"]], axis=-1)
        self.axes = [numpy.log(GRID_LENGTHS_UM), numpy.log(GRID_WIDTHS_UM), numpy.array(GRID_VSB),
                     _steps(*GRID_VDS), _steps(*GRID_VGS)]

    @staticmethod
    def _locate(axis, x):
        x = numpy.clip(x, axis[0], axis[-1])
        index = numpy.clip(numpy.searchsorted(axis, x) - 1, 0, len(axis) - 2)
        fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
        return index, fraction

    def _corners(self, coordinates):
        """Weights and flat offsets of the 2^d grid corners around each point, d the number of coordinates."""
        strides = numpy.cumprod((self.log_ids.shape[1:] + (1,))[::-1])[::-1]
        weights = [1.0]
        offsets = [0]
        base = 0
        for axis, value, stride in zip(self.axes, coordinates, strides):
            position, fraction = self._locate(axis, value)
            base = base + position * stride
            weights = [weight * part for weight in weights for part in (1 - fraction, fraction)]
            offsets = [offset + step for offset in offsets for step in (0, stride)]
        return weights, [base + offset for offset in offsets]

    def _coordinates(self, shape, l_um, w_um, *voltages):
        return [numpy.broadcast_to(value, shape).astype(float) for value in
                (numpy.log(l_um), numpy.log(w_um), *voltages)]

    def at(self, l_um, w_um, vsb, vds, vgs):
        """ids, gm, gds and capacitances of one finger of width w_um."""
        shape = numpy.broadcast(l_um, w_um, vsb, vds, vgs).shape
        weights, indices = self._corners(self._coordinates(shape, l_um, w_um, vsb, vds, vgs))
        flat = self.stack.reshape(-1, self.stack.shape[-1])
        looked = sum(weight[..., None] * flat[index] for weight, index in zip(weights, indices))
        width = numpy.broadcast_to(w_um, shape)
        ids = numpy.exp(looked[..., 0]) * width
        return {"ids": ids, "gm": looked[..., 1] * ids, "gds": numpy.exp(looked[..., 2]) * width,
                "cgg": looked[..., 3] * width, "cdd": looked[..., 4] * width, "cjd": looked[..., 5] * width}

    def current(self, l_um, w_um, vsb, vds, vgs):
        """ids alone of one finger of width w_um, which costs a sixth of at()."""
        shape = numpy.broadcast(l_um, w_um, vsb, vds, vgs).shape
        weights, indices = self._corners(self._coordinates(shape, l_um, w_um, vsb, vds, vgs))
        flat = self.log_ids.ravel()
        looked = sum(weight * flat[index] for weight, index in zip(weights, indices))
        return numpy.exp(looked) * numpy.broadcast_to(w_um, shape)

    def vgs(self, ids, l_um, w_um, vsb, vds):
        """The VGS at which one finger of width w_um carries ids, at its VSB and VDS (clipped to the sweep)."""
        shape = numpy.broadcast(ids, l_um, w_um, vsb, vds).shape
        weights, indices = self._corners(self._coordinates(shape, l_um, w_um, vsb, vds))
        flat = self.log_ids.ravel()

        def log_ids(step):
            return sum(weight * flat[index + step] for weight, index in zip(weights, indices))

        # the current rises with VGS, so the step that brackets the target is found by bisection
        target = numpy.log(numpy.maximum(numpy.broadcast_to(ids, shape), 1e-30) / numpy.broadcast_to(w_um, shape))
        steps = self.axes[4]
        low = numpy.zeros(shape, dtype=int)
        high = numpy.full(shape, len(steps) - 1)
        while numpy.any(high - low > 1):
            middle = (low + high) // 2
            above = log_ids(middle) >= target
            high = numpy.where(above, middle, high)
            low = numpy.where(above, low, middle)
        lower, upper = log_ids(low), log_ids(high)
        fraction = numpy.clip((target - lower) / numpy.where(upper > lower, upper - lower, 1.0), 0.0, 1.0)
        return steps[low] + fraction * (steps[high] - steps[low])


class Grids:
    """The grids of both devices at each (process, temperature), built on first use."""

    def __init__(self, folder="build/tables", workers=4):
        self.folder = Path(folder)
        self.workers = workers
        self.loaded = {}

    def build(self, points):
        build_grids(self.folder, [(point["process"], float(point["temp"])) for point in points], self.workers)

    def at(self, point):
        key = (point["process"], float(point["temp"]))
        if key not in self.loaded:
            path = {kind: self.folder / grid_name(kind, *key) for kind in DEVICES}
            if not all(item.is_file() for item in path.values()):
                build_grids(self.folder, [key], self.workers)
            self.loaded[key] = {kind: Grid(item) for kind, item in path.items()}
        return self.loaded[key]
