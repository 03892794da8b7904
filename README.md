# klasize

klasize sizes small analog blocks on the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd) for the least silicon area that meets a fixed specification. It then carries each block through layout, sign-off and hand-over. The first block is a two-stage Miller op-amp (`opamp`) that drives 2 pF. A constant-gm bias reference (`biasgen`) follows.

A block is signed off only when `signoff run signoff/BLOCK.toml` ends in the line `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending), so it is not a sign-off.

## Getting started

On a fresh machine with the tools below installed, two commands are needed:

    make          # installs into .venv, builds every netlist and layout from source and runs sign-off
    make test     # the test suite

`make` leaves the GDS in build/gds/ and the sign-off report in build/signoff/BLOCK/report.json.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with venv | the klasize package (numpy, pytest) |
| ngspice 45 | every simulation, with the kit's OSDI models |
| KLayout with the IHP SG13G2 PDK under PDK_ROOT | layout from the kit's SG13_dev PCells |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners and mismatch |

PDK_ROOT must hold ihp-sg13g2 (the Makefile defaults to /opt/pdk), and every simulation runs with PDK=ihp-sg13g2. `signoff` is required, and only its last line `SIGNOFF PASS` counts as signed off.

## Flow

| Step | Command | Output |
|---|---|---|
| kit tables | `klasize tables` | build/tables/*.npz (gm/ID, gm/gds, ID/W and capacitances against L and VGS at tt) |
| hand sizing | `klasize size opamp --hand` | designs/opamp.hand.toml, build/size/opamp/paper.md |
| optimisation | `make size` (`klasize size opamp --trials 400 --batch 16 --seed 1`) | designs/opamp.toml, build/size/opamp/report.md |
| on-paper budget | `klasize budget opamp` | the equation model of the committed design at every point |
| model agreement | `klasize check-model opamp` | the model's GBW, p2 and z against ngspice at every corner |
| sizer benchmark | `make bench-sizer` | build/perf/sizer.txt (`speedup = X`) |
| netlist | `klasize netlist opamp` | cells/opamp.spice |
| benches | `klasize benches opamp` | benches/opamp/*.sp |
| layout | `make layouts` (`klayout -zz -r layout/opamp.py`) | build/gds/opamp.gds |
| sign-off | `signoff run signoff/opamp.toml` | build/signoff/opamp/report.json |

cells/, benches/ and designs/ are generated and committed, and each file names its generator in its first line. A test holds the committed netlist and benches equal to a fresh generation.

## Repository

| Path | Contents |
|---|---|
| klasize/ | the tool |
| layout/ | KLayout layout scripts |
| designs/ | committed sizes, one TOML file a block |
| cells/ | schematic netlists |
| benches/ | ngspice bench decks run by `signoff` |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | block descriptions and the design review table |
| tests/ | pytest tests, with cases/ for inputs the project writes |

## Packages

The plan names numpy, scipy, optuna, pytest and klayout.db. The tool imports numpy and optuna, and the tests use pytest. They are installed from PyPI into .venv. scipy is not needed so far. The layout scripts run in KLayout's own Python.
