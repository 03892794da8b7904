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
