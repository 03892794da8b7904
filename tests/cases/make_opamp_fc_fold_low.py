"""Write opamp_fc_fold_low.toml: the folded cascode's hand point with long PMOS cascodes.

M11 and M12 are drawn 24 um wide and 8 um long, so their gate capacitance holds the folding-node
pole well below the Miller split pole. A W/L of 3 is about the narrowest that keeps M12 saturated
at tt, and M20 is made weaker (1.5/2 um) so that pc drops with the cascodes' larger VSG and M9 and
M10 stay saturated. Run from the repository root with the project's venv:

    .venv/bin/python tests/cases/make_opamp_fc_fold_low.py
"""

from pathlib import Path

from klasize.blocks import opamp_fc
from klasize.blocks.opamp import snapped_mos

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "tests/cases/make_opamp_fc_fold_low.py"
SOURCE = "designs/opamp_fc.hand.toml"
OUT = Path(__file__).resolve().parent / "opamp_fc_fold_low.toml"

CASCODE = (24.0, 8.0)
BIAS = (1.5, 2.0)


def main():
    design = opamp_fc.load(ROOT / SOURCE)
    for name in ("M11", "M12"):
        design.devices[name] = snapped_mos(name, *CASCODE, 1, 1, "pmos")
    design.devices["M20"] = snapped_mos("M20", *BIAS, 1, 1, "pmos")
    design.method = "test"
    design.note = "hand point with M11 and M12 at 24/8 um and M20 at 1.5/2 um"
    design.run = {}
    OUT.write_text(opamp_fc.dump(design.check(), f"{GENERATOR} from {SOURCE}"))
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
