# klasize

klasize sizes small analog blocks on the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd) for the least silicon area that meets a fixed specification. It then carries each block through layout, sign-off and hand-over. The first block is a two-stage Miller op-amp (`opamp`) that drives 2 pF. A constant-gm bias reference (`biasgen`) follows, and `opamp_biased` is the op-amp biased by its own reference, laid out as one block (doc/opamp_biased.rst). The folded-cascode option `opamp_fc` is a drop-in for the op-amp with more gain (doc/opamp_fc.rst).

A block is signed off only when `signoff run signoff/BLOCK.toml` ends in the line `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending), so it is not a sign-off.

## Getting started

On a fresh machine with the tools below installed, two commands are needed:

    make          # installs into .venv, builds every netlist and layout from source and runs sign-off
    make test     # the test suite

`make` leaves the GDS in build/gds/ and the sign-off report in build/signoff/BLOCK/report.json.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with venv | the klasize package (numpy, optuna, klayout, pytest) |
| ngspice 45 | every simulation, with the kit's OSDI models |
| KLayout with the IHP SG13G2 PDK under PDK_ROOT | layout from the kit's SG13_dev PCells |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| xschem | netlisting test of the symbols |
| OpenVAF | compiles the op-amp's Verilog-A macromodel |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners and mismatch |

PDK_ROOT must hold ihp-sg13g2 (the Makefile defaults to /opt/pdk), and every simulation runs with PDK=ihp-sg13g2. `signoff` is required, and only its last line `SIGNOFF PASS` counts as signed off.

## Flow

| Step | Command | Output |
|---|---|---|
| kit tables | `klasize tables` | build/tables/*.npz (gm/ID, gm/gds, ID/W and capacitances against L and VGS at tt) |
| op-amp hand sizing | `klasize size opamp --hand` | designs/opamp.hand.toml, build/size/opamp/paper.md |
| op-amp optimisation | `make size` (`klasize size opamp --trials 800 --batch 16 --seed 1`) | designs/opamp.toml, build/size/opamp/report.md with the convergence check |
| folded-cascode optimisation | `make size-hand-fc`, `make size-fc` (`klasize size opamp_fc --trials 800 --batch 16 --seed 1`) | designs/opamp_fc.hand.toml, designs/opamp_fc.toml and build/size/opamp_fc/report.md |
| reference optimisation | `make size-biasgen` (`klasize size biasgen --trials 400 --batch 16 --seed 1`) | designs/biasgen.toml, build/size/biasgen/report.md with the convergence check |
| flat model proof | `make prove-flat` | klasize/flat_proof.toml (every bench of both blocks on the flat models against the kit) |
| on-paper budget | `klasize budget opamp` | the equation model of the committed op-amp at every point |
| model agreement | `make check-model`, `make check-model-fc` (`klasize check-model BLOCK`) | each op-amp model's GBW, p2 and z against ngspice at every corner |
| sizer benchmark | `make bench-sizer` | build/perf/sizer.txt (`speedup = X` against the plain decks on the kit's subcircuits) |
| search benchmark | `make bench-search` | build/perf/search.txt (least area after 100 to 800 candidates, both searches, two seeds) |
| netlists | `make netlists` (`klasize netlist BLOCK`) | cells/BLOCK.spice |
| benches | `make benches` (`klasize benches BLOCK`) | benches/BLOCK/*.sp |
| layouts | `make layouts` (`klayout -zz -r layout/BLOCK.py`) | build/gds/BLOCK.gds |
| own layout rules | `make rules` (`klasize rules GDS`) | LU.b, wide-line spacing and guard-ring findings |
| LEF | `make lefs` (`klasize lef BLOCK`) | build/lef/BLOCK.lef, held equal to lef/BLOCK.lef |
| sign-off | `signoff run signoff/BLOCK.toml` | build/signoff/BLOCK/report.json |
| op-amp offset over 500 samples | `make mc500` (`klasize mc BLOCK` for opamp and opamp_fc) | build/mc500/BLOCK/report.txt: the sigma on the extracted netlist against the offset model |
| op-amp input range | `klasize window opamp` | build/window/opamp.txt: the VCM sweep in 25 mV steps on the extracted netlist and the span at each corner over which every binding row holds |
| reference mismatch | `make mismatch-biasgen` | Monte Carlo of the outputs against the mismatch model, build/mismatch/biasgen/report.md |
| reference study | `make study-biasgen` | the plain beta-multiplier attempts of doc/biasgen_study.rst |
| macromodels | `make va` (`klasize va BLOCK` for opamp and opamp_fc) | va/BLOCK.va compiled by OpenVAF, fitted at each locked corner, compared with the sign-off figures and held to the committed va/BLOCK_CORNER.params and va/BLOCK_defaults.vams (`--update` rewrites those that do not hold) |
| layout pictures | `make picture` | doc/*_layout.png |

The optimiser is led by the equation model on device grids and corrected by the simulations it runs, and it reads the kit's corner sections once a run into flat model files proven equal to the kit's subcircuits (doc/sizer.rst). Each sizing runs a second study with the next seed and the same budget and ends in CONVERGENCE PASS or FAIL. The budgets are 800 candidates for the op-amp and 400 for the reference. On this machine with 4 workers (the default on 8 cores), one 800-candidate op-amp study took 1536 to 1585 s and one 400-candidate reference study about 980 s with the search of commit cb0690f, so `make size-biasgen` takes about 33 minutes with another sizing of 4 workers running beside it. The op-amp study holds its rows over the operating window and IBIAS of 7.5 to 13 uA, nine settings at each point, and one 800-candidate study took about 59 minutes with 4 workers at commit baae595, beside three other studies; `make size` runs two of them, one after the other. The committed op-amp is the result of `make size` (doc/opamp.rst). The committed reference came from Optuna's TPE search (`klasize size biasgen --search tpe --trials 400`) and is not the least area that the search now finds (doc/biasgen.rst). A study can be spread over several processes or machines with `--storage` and a database URL.

cells/, benches/, designs/ and lef/ are generated and committed, as are the macromodels' parameter files in va/, and each file names its generator in its first line. The one exception is the reference's start point designs/biasgen.hand.toml, which no command writes: its sizes were taken from ngspice sweeps of the summed current. A test holds the committed netlists and benches equal to a fresh generation. symbols/ holds the xschem symbols of the four blocks, and va/ the Verilog-A macromodels of the two op-amps, which share one model body (va/opamp.va).

Each op-amp's macromodel ships as va/BLOCK.va with one parameter file for each locked corner (va/BLOCK_tt.params, va/BLOCK_ss_hot.params, va/BLOCK_ff_cold.params and va/BLOCK_ff_hot.params), each holding a subcircuit BLOCK on the compiled model. The tt set is also the module's default through va/BLOCK_defaults.vams. `make va` on commit 41364ff ended in VA PASS for both op-amps, with the model's gain equal to the extracted gain at every corner and its GBW 0.931 to 1.008 times the extracted GBW for opamp and 0.903 to 1.019 times for opamp_fc, against a bound of 20 percent. The hand-over sections of doc/opamp.rst and doc/opamp_fc.rst and the datasheets give each corner.

## CI

.ci/run installs what it uses, builds every view from source, runs `make test`, signs off the four blocks, runs `make va` and prints signoff/pending. It ends within 60 minutes on two cores, and each part has a budget from the plan (finding R12 of doc/design_review.rst). The times below are from `taskset -c 0,1 bash .ci/run` with an empty HOME on clean clones, of commit aee8622 (green in 527 s) and of commit 53a6455 (green in 998 s).

| Part | Budget on 2 cores | aee8622 | 53a6455 |
|---|---|---|---|
| install (tools present) | 5 min | 24 s | 39 s |
| build (netlists, benches, layouts, rules, LEFs) | 2 min | 14 s | 25 s |
| pytest | 5 min | 208 s | 362 s |
| sign-off opamp | 3 min | 53 s | 95 s |
| sign-off biasgen | 3 min | 40 s | 84 s |
| sign-off opamp_biased | 4 min | 101 s | 217 s |
| sign-off opamp_fc | 4 min | 78 s | 153 s |
| macromodels | 1 min | 9 s | 23 s |

Every part of the aee8622 run was within its budget. In the 53a6455 run every part took 1.6 to 2.6 times as long, and pytest was past its budget. The tests of commit c298c1b took 379 s on two other cores of the same machine, beside a CI run of commit daca838, so the growth comes from the machine rather than from the tests added since (signoff/pending, miss:ci_pytest_budget).

## Repository

| Path | Contents |
|---|---|
| klasize/ | the tool: the optimiser, model check, Monte Carlo, Verilog-A fit, datasheet and command line, written once for every block |
| klasize/blocks/ | each block's own code: topology, equation model, netlist, testbenches, area, constraints and study |
| layout/ | KLayout layout scripts |
| designs/ | committed sizes, one TOML file a block |
| cells/ | schematic netlists |
| benches/ | ngspice bench decks run by `signoff` |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | block descriptions and the design review table |
| tests/ | pytest tests, with cases/ for inputs the project writes |

## Packages

The plan names numpy, scipy, optuna, pytest and klayout.db. The tool imports numpy, optuna, SQLAlchemy (which Optuna brings, for `--storage` URLs), matplotlib and the klayout module (for the own layout rules and the LEF writer), and the tests use pytest. They are installed from PyPI into .venv. scipy is not needed so far. The layout scripts run in KLayout's own Python.
