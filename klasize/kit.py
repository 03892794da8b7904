import math
import os
import shutil
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"

# PCell grid and limits
GRID_UM = 0.005
FINGER_STEP_UM = 0.01
FINGER_MIN_UM = 0.3
LENGTH_MIN_UM = 0.13
RPPD_WIDTH_MIN_UM = 0.5
CMIM_SIDE_MIN_UM = 1.14

# contacted diffusion beside the gates, as the kit's model counts it
DIFF_END_UM = 0.34
DIFF_INNER_UM = 0.38

# cap_cmim at typ, F/m2
CMIM_DENSITY = 1.5e-3
# Metal5 enclosure of the MIM plate
CMIM_ENCLOSURE_UM = 0.6
# rppd head (contact area at each end), as the kit's model counts it
RPPD_HEAD_UM = 0.43
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; klasize sizes on {KIT} only")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist: install the {KIT} kit under PDK_ROOT")
    return Path(root)


def kit_dir():
    return pdk_root() / KIT


def spiceinit():
    path = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def models_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def klayout_dir():
    return kit_dir() / "libs.tech" / "klayout"


def prepare_run_folder(folder):
    """Make a run folder with the kit's .spiceinit and one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = spiceinit().read_text()
    text += "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def ngspice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise KitError("ngspice is not on PATH")
    return path


def corner_header(corner, mismatch=False):
    """Model, temperature and supply lines of one corner."""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    mos = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    lines = [
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def snap(value, step=GRID_UM):
    return round(round(value / step) * step, 6)


def snap_finger(width_um):
    """A finger width on the 10 nm grid, at least 0.3 um."""
    if not math.isfinite(width_um) or width_um <= 0:
        raise ValueError(f"finger width {width_um} um is not a size")
    width = snap(width_um, FINGER_STEP_UM)
    if width < FINGER_MIN_UM:
        raise ValueError(f"finger width {width_um} um is under {FINGER_MIN_UM} um")
    return width


def snap_length(length_um):
    if not math.isfinite(length_um) or length_um <= 0:
        raise ValueError(f"length {length_um} um is not a size")
    length = snap(length_um)
    if length < LENGTH_MIN_UM:
        raise ValueError(f"length {length_um} um is under {LENGTH_MIN_UM} um")
    return length


def mos_activ_um2(w_um, l_um, ng):
    """Activ area of one MOS PCell instance (w is the total width)."""
    finger = w_um / ng
    return finger * (ng * l_um + 2 * DIFF_END_UM + (ng - 1) * DIFF_INNER_UM)


def cmim_farad(w_um, l_um, scale=1.0):
    return CMIM_DENSITY * scale * w_um * l_um * 1e-12


def rppd_ohm(w_um, l_um, corner="typ"):
    return RPPD_SHEET[corner] * l_um / w_um


def read_design(path, block, error):
    """The parsed design file of a block; a missing, unreadable or foreign file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: design file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error_read:
        raise error(f"{path}: cannot be read as TOML: {error_read}") from None
    if data.get("block") != block:
        raise error(f"{path}: block is {data.get('block')!r}, not {block!r}")
    return data
