import argparse
import math
import os
import sys
from pathlib import Path

from . import datasheet, flat, flatproof, kit, modelcheck, montecarlo, ngspice, spec, tables, va, window
from .blocks import OP_AMPS, biasgen, biasgen_study, opamp, opamp_biased, opamp_fc
from .optimize import OptimiserError

BLOCKS = {"opamp": opamp, "biasgen": biasgen, "opamp_biased": opamp_biased, "opamp_fc": opamp_fc}
# blocks that the optimiser sizes through the op-amp's search, with the window and IBIAS range
OPAMPS = tuple(OP_AMPS.values())


def _block(name):
    if name not in BLOCKS:
        raise SystemExit(f"klasize: unknown block {name!r}; known: {', '.join(BLOCKS)}")
    return BLOCKS[name]


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    print(f"wrote {path}")


def _seed(text):
    if text == "none":
        return "none"
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"a seed is a whole number or 'none', not {text!r}") from None


def _workers(value):
    return value or max(1, min(4, os.cpu_count() or 1))


def budget_table(bounds, evaluations, verdicts):
    """Markdown table of each bound's worst point on paper."""
    lines = [
        "| Row | Model figure | Bound | Worst value | At | Margin |",
        "|---|---|---|---|---|---|",
    ]
    for row, (label, value, margin, figure, low, high) in verdicts.items():
        bound = f">= {low:g}" if low is not None else f"<= {high:g}"
        shown = "missing" if value is None or not math.isfinite(value) else f"{value:.4g}"
        lines.append(f"| {row} | {figure} | {bound} | {shown} | {label} | {margin:.3g} |")
    return "\n".join(lines) + "\n"


def points_table(evaluations, figures):
    lines = ["| Point | " + " | ".join(figures) + " |", "|---" * (len(figures) + 1) + "|"]
    for label, values in evaluations:
        lines.append(f"| {label} | " + " | ".join(f"{values[name]:.4g}" for name in figures) + " |")
    return "\n".join(lines) + "\n"


def command_tables(args):
    for path in tables.build(args.out):
        print(f"wrote {path}")
    return 0


def command_size(args):
    block = _block(args.block)
    limits = spec.read(args.limits)
    if not args.hand:
        return command_optimise(args, block, limits)
    if block not in OPAMPS:
        raise SystemExit(f"klasize: {args.block} has no --hand sizing; its start point designs/{args.block}.hand.toml "
                         "is not generated")
    tables_dir = Path(args.tables)
    if not (tables_dir / "sg13_lv_nmos_tt.npz").is_file():
        tables.build(tables_dir)
    work = Path(args.work)
    design = block.size_hand(limits, tables_dir, work / "hand", workers=_workers(args.workers))
    status = _report(block, design, limits, work, f"klasize size {args.block} --hand", args.workers)
    _write(args.out, block.dump(design, f"klasize size {args.block} --hand"))
    return status


def _sizer(block):
    """The sizing module of a block and the settings that name the block to it."""
    from . import optimize

    if block is biasgen:
        from .blocks import biasgen_sizer

        return biasgen_sizer, {}
    if block in OPAMPS:
        return optimize, {"block": block}
    raise SystemExit(f"klasize: {block.BLOCK} is not sized by the optimiser")


def command_optimise(args, block, limits):
    from . import optimize

    sizer, named = _sizer(block)
    start = block.load(args.start)
    work = Path(args.work)
    settings = dict(workers=_workers(args.workers), storage=args.storage, method=args.search, **named)
    if block in OPAMPS:
        settings["window_v"] = args.window / 1000
    study = sizer.run(limits, start, args.trials, args.batch, args.seed, work, **settings)
    best = optimize.best_trial(study)
    command = (f"klasize size {args.block} --search {args.search} --trials {args.trials} --batch {args.batch} "
               f"--seed {args.seed}" + (f" --window {args.window:g}" if block in OPAMPS else ""))
    if args.storage:
        command += f" --storage {optimize.storage_for(args.storage, work).render_as_string(hide_password=True)}"
    text = sizer.report(study, start, limits, command, **named)

    second = None
    if args.second_seed is not None:
        print(f"second seed {args.second_seed}, the same budget, in {work / 'second'}")
        other = sizer.run(limits, start, args.trials, args.batch, args.second_seed, work / "second",
                          name=f"{block.BLOCK}-seed{args.second_seed}", **settings)
        second = optimize.least_after(other, math.inf)
    lines, converged = optimize.convergence_lines(args.seed, args.second_seed, optimize.least_after(study, math.inf),
                                                  second)
    _write(work / "report.md", text + "\n".join(lines))
    print(lines[-2])
    if best is None:
        print("klasize: no trial meets every constraint; designs are left as they are", file=sys.stderr)
        return 1
    design = sizer.best_design(best, start, **named)
    design.run = {"seed": args.seed, "trials": args.trials, "batch": args.batch, "trial": best.number,
                  "start": str(args.start)}
    _write(args.out, block.dump(design, command))
    return 0 if converged else 1


def _report(block, design, limits, work, title, workers):
    evaluations = block.evaluate_paper(design, limits.points(), work / "paper", workers=_workers(workers))
    bounds = block.paper_limits(limits)
    verdicts = block.judge(bounds, evaluations)
    text = [
        f"# On-paper budget ({title})",
        "",
        f"Drawn area {design.drawn_area_um2():.0f} um2, bounding-box estimate {design.bbox_estimate_um2():.0f} um2.",
        "",
        budget_table(bounds, evaluations, verdicts),
        points_table(evaluations, ["gain_db", "gbw_mhz", "pm_deg", "p2_mhz", "idd_ua",
                                   "slew_vus", "vn_nv", "offset_mv"]),
    ]
    _write(work / "paper.md", "\n".join(text))
    print(budget_table(bounds, evaluations, verdicts))
    missed = [row for row, verdict in verdicts.items() if verdict[2] < 0]
    if missed:
        print(f"on paper the design misses: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


def command_budget(args):
    block = _block(args.block)
    limits = spec.read(args.limits)
    design = block.load(args.design)
    return _report(block, design, limits, Path(args.work), f"klasize budget {args.block}", args.workers)


def command_netlist(args):
    block = _block(args.block)
    design = block.load(args.design)
    # the combined block is read from the cells' own netlists, which its header names
    text = block.netlist(design) if block is opamp_biased else block.netlist(design, source=args.design)
    _write(args.out, text)
    return 0


def command_benches(args):
    block = _block(args.block)
    for name, bench in block.BENCHES.items():
        _write(Path(args.out) / f"{name}.sp", bench.deck())
    return 0


def command_mismatch(args):
    design = biasgen.load(args.design)
    limits = spec.read(args.limits)
    row = limits.row("iout")
    rows, failures = biasgen.mismatch_check(design, args.netlist, limits.corners, args.samples, args.seed,
                                            Path(args.work), low=row.min, high=row.max,
                                            model_netlist=args.model_netlist)
    lines = [f"# klasize mismatch biasgen --samples {args.samples} --seed {args.seed} --netlist {args.netlist}"
             f" --model-netlist {args.model_netlist}",
             "| Point | Nominal (uA) | Sigma (%) | Model (%) | Low at 3 sigma (uA) | High at 3 sigma (uA) |",
             "|---|---|---|---|---|---|"]
    for name, temp, vdd, nominal, spread, model, lowest, highest in rows:
        lines.append(f"| {name} {temp:g}C {vdd:g}V | {nominal:.3f} | {100 * spread:.2f} | {100 * model:.2f} "
                     f"| {lowest:.3f} | {highest:.3f} |")
    _write(Path(args.work) / "report.md", "\n".join(lines) + "\n")
    print("\n".join(lines[1:]))
    for failure in failures:
        print(f"fail: {failure}")
    print("MISMATCH PASS" if not failures else f"MISMATCH FAIL: {len(failures)} of {2 * len(rows)} checks")
    return 0 if not failures else 1


def command_rules(args):
    from . import rules

    return rules.run(args.gds)


def command_lef(args):
    from . import lef

    block = _block(args.block)
    gds = args.gds or f"build/gds/{args.block}.gds"
    try:
        text = lef.abstract(gds, args.block, lef.ports(args.block, block.PORTS))
    except lef.LefError as error:
        print(f"klasize lef: {error}", file=sys.stderr)
        return 2
    _write(args.lef or f"build/lef/{args.block}.lef", text)
    return 0


def command_bench_sizer(args):
    from . import flat, optimize

    block = _block(args.block)
    if block is not opamp:
        raise SystemExit("klasize: bench-sizer measures the op-amp's runner only")
    limits = spec.read(args.limits)
    start = block.load(args.start)
    designs = optimize.sample_designs(start, args.candidates, args.seed)
    currents = sorted({start.ibias_ua, *start.ibias_range_ua})
    figures = optimize.benchmark(designs, limits.points(), currents, Path(args.work))
    lines = [
        f"# klasize bench-sizer {args.block} --candidates {args.candidates} --seed {args.seed}",
        "# production: flat models, one candidate, point and current a deck; baseline: the same decks on the"
        " kit's own subcircuits; one worker each, CPU-seconds of klasize and ngspice",
        f"# largest figure difference at {figures.pop('worst_at') or 'none'} (baseline against production)",
    ]
    lines += [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    _write(args.out, "\n".join(lines) + "\n")
    print("\n".join(lines[2:]))
    if not figures["worst_difference_percent"] <= flat.TOLERANCE_PERCENT:
        print(f"klasize: a figure differs by more than {flat.TOLERANCE_PERCENT} percent between the runners",
              file=sys.stderr)
        return 1
    return 0


def command_bench_search(args):
    from . import optimize

    block = _block(args.block)
    sizer, named = _sizer(block)
    limits = spec.read(args.limits)
    start = block.load(args.start)
    counts = sorted(args.at)
    work = Path(args.work) / args.block
    rows = []
    for method in ("tpe", "model"):
        for seed in args.seeds:
            study = sizer.run(limits, start, counts[-1], args.batch, seed, work / f"{method}-seed{seed}",
                              workers=_workers(args.workers), method=method, **named)
            for count in counts:
                trial = optimize.least_after(study, count)
                rows.append((method, seed, count, trial))
    known = optimize.BEST_KNOWN_UM2.get(args.block)
    areas = [trial.value for *_rest, trial in rows if trial is not None]
    reference = min([known] + areas) if known else min(areas, default=None)
    lines = [f"# klasize bench-search {args.block} --seeds {' '.join(map(str, args.seeds))} --at "
             f"{' '.join(map(str, counts))} --batch {args.batch}",
             f"# least feasible drawn area after each count of simulated candidates, with the floorplan estimate; "
             f"best known {reference:.1f} um2" + (f" (the least of {known} um2 from an earlier run and these runs)"
                                                      if known else " (the least of these runs)"),
             "| Search | Seed | Candidates | Drawn area (um2) | Floorplan estimate (um2) | Above best known |",
             "|---|---|---|---|---|---|"]
    for method, seed, count, trial in rows:
        if trial is None:
            lines.append(f"| {method} | {seed} | {count} | none | - | - |")
            continue
        above = 100 * (trial.value / reference - 1)
        box = trial.user_attrs.get("bbox")
        shown = "none kept" if box is None else f"{box:.0f}"
        lines.append(f"| {method} | {seed} | {count} | {trial.value:.1f} | {shown} | {above:.1f} percent |")
    for method, seed, count, trial in rows:
        name = f"{method}_seed{seed}_after_{count}"
        lines.append(f"{name} = {trial.value:.4g}" if trial is not None else f"# {name}: no feasible trial")
    _write(args.out or ("build/perf/search.txt" if block is opamp else f"build/perf/search-{args.block}.txt"),
           "\n".join(lines) + "\n")
    print("\n".join(lines[2:]))
    return 0


def parser():
    top = argparse.ArgumentParser(prog="klasize", description="least-area sizing of analog blocks on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("tables", help="gm/ID tables of the kit's 1.2 V devices at tt")
    sub.add_argument("--out", default="build/tables")
    sub.set_defaults(run=command_tables)

    sub = commands.add_parser("size", help="size a block")
    sub.add_argument("block")
    sub.add_argument("--hand", action="store_true", help="the hand point from the kit tables")
    sub.add_argument("--start", default=None, help="start point of the optimiser (default designs/BLOCK.hand.toml)")
    sub.add_argument("--trials", type=int, default=400)
    sub.add_argument("--batch", type=int, default=16)
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--limits", default=None)
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--out", default=None)
    sub.add_argument("--work", default=None)
    sub.add_argument("--workers", type=int, default=0)
    sub.add_argument("--second-seed", type=_seed, default=None,
                     help="seed of the convergence run with the same budget (default seed + 1; 'none' skips it, "
                          "which fails the convergence check)")
    sub.add_argument("--window", type=float, default=150.0,
                     help="op-amp: half width in mV of the input window about VDD/2 that every row must hold")
    sub.add_argument("--search", choices=["model", "tpe"], default="model",
                     help="the equation model corrected by the simulations (default), or Optuna's TPE alone")
    sub.add_argument("--storage", default=None,
                     help="an Optuna RDB URL shared by several processes (default: the journal in the work folder)")
    sub.set_defaults(run=command_size)

    sub = commands.add_parser("budget", help="the equation model of a committed design at every point")
    sub.add_argument("block")
    sub.add_argument("--limits", default=None)
    sub.add_argument("--design", default=None)
    sub.add_argument("--work", default=None)
    sub.add_argument("--workers", type=int, default=0)
    sub.set_defaults(run=command_budget)

    modelcheck.register(commands)
    montecarlo.register(commands)
    biasgen_study.register(commands)
    va.register(commands)
    datasheet.register(commands)
    flatproof.register(commands)
    window.register(commands)

    sub = commands.add_parser("bench-sizer", help="CPU-seconds of the sizer's runner against the plain baseline")
    sub.add_argument("block")
    sub.add_argument("--limits", default=None)
    sub.add_argument("--start", default=None)
    sub.add_argument("--candidates", type=int, default=16)
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--work", default="build/perf/sizer")
    sub.add_argument("--out", default="build/perf/sizer.txt")
    sub.set_defaults(run=command_bench_sizer)

    sub = commands.add_parser("bench-search", help="least area against simulated candidates for both searches")
    sub.add_argument("block")
    sub.add_argument("--limits", default=None)
    sub.add_argument("--start", default=None)
    sub.add_argument("--seeds", type=int, nargs="+", default=[1, 2])
    sub.add_argument("--at", type=int, nargs="+", default=[100, 200, 400, 800])
    sub.add_argument("--batch", type=int, default=16)
    sub.add_argument("--workers", type=int, default=0)
    sub.add_argument("--work", default="build/perf/search")
    sub.add_argument("--out", default=None, help="default build/perf/search.txt for the op-amp")
    sub.set_defaults(run=command_bench_search)

    sub = commands.add_parser("netlist", help="write the schematic netlist")
    sub.add_argument("block")
    sub.add_argument("--design", default=None)
    sub.add_argument("--out", default=None)
    sub.set_defaults(run=command_netlist)

    sub = commands.add_parser("benches", help="write the bench decks")
    sub.add_argument("block")
    sub.add_argument("--out", default=None)
    sub.set_defaults(run=command_benches)

    sub = commands.add_parser("mismatch", help="Monte Carlo of the reference's output against its mismatch model")
    sub.add_argument("block", choices=["biasgen"])
    sub.add_argument("--samples", type=int, default=200)
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--netlist", default="build/extracted/biasgen.spice")
    sub.add_argument("--model-netlist", default="cells/biasgen.spice",
                     help="netlist whose operating point feeds the mismatch model")
    sub.add_argument("--design", default=None)
    sub.add_argument("--limits", default=None)
    sub.add_argument("--work", default="build/mismatch/biasgen")
    sub.set_defaults(run=command_mismatch)

    sub = commands.add_parser("rules", help="the project's own layout rules (LU.b, wide-line spacing, guard ring)")
    sub.add_argument("gds", nargs="+", help="a built GDS with one top cell")
    sub.set_defaults(run=command_rules)

    sub = commands.add_parser("lef", help="LEF abstract of a block from its built GDS")
    sub.add_argument("block")
    sub.add_argument("--gds", default=None, help="default build/gds/BLOCK.gds")
    sub.add_argument("--out", dest="lef", default=None, help="default build/lef/BLOCK.lef")
    sub.set_defaults(run=command_lef)
    return top


def _defaults(args):
    block = getattr(args, "block", None)
    if block is None:
        return args
    if getattr(args, "limits", "") is None:
        args.limits = f"signoff/{block}.limits.toml"
    if getattr(args, "design", "") is None:
        args.design = getattr(BLOCKS.get(block), "DESIGN", f"designs/{block}.toml")
    if getattr(args, "work", "") is None and args.command in ("size", "budget"):
        args.work = f"build/size/{block}"
    if getattr(args, "second_seed", "") is None:
        args.second_seed = args.seed + 1
    if getattr(args, "second_seed", "") == "none":
        args.second_seed = None
    if getattr(args, "start", "") is None:
        args.start = f"designs/{block}.hand.toml"
    if getattr(args, "out", "") is None:
        hand = getattr(args, "hand", False)
        args.out = {
            "size": f"designs/{block}.hand.toml" if hand else f"designs/{block}.toml",
            "netlist": f"cells/{block}.spice",
            "benches": f"benches/{block}",
        }.get(args.command)
    return args


def main(argv=None):
    args = _defaults(parser().parse_args(argv))
    try:
        return args.run(args)
    except (spec.SpecError, kit.KitError, opamp.DesignError, biasgen.DesignError, opamp_biased.DesignError,
            tables.TableError, ngspice.SimulationError, OptimiserError, flat.FlatError, window.WindowError) as error:
        print(f"klasize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
