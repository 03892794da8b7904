import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, ngspice
from .blocks import opamp

# search space: low, high, step (None for an integer)
SPACE = {
    "w1": (1.0, 16.0, 0.01),
    "l1": (0.5, 4.0, 0.05),
    "w3": (0.5, 8.0, 0.01),
    "l3": (0.3, 2.0, 0.05),
    "w8": (0.5, 8.0, 0.01),
    "l8": (0.5, 4.0, 0.05),
    "n7": (3, 10, None),
    "w6": (0.5, 8.0, 0.01),
    "n6": (2, 16, None),
    "l6": (0.13, 1.0, 0.01),
    "cc": (12.0, 32.0, 0.1),
    "rz": (2.0, 30.0, 0.1),
}
BENCHES = ["loop", "dc"]
STUDY = "opamp"


class OptimiserError(Exception):
    pass


def design_from(params, ibias_range_ua=(9.0, 12.0)):
    """A design on the PCell grid from one set of search parameters."""
    value = {name: round(float(params[name]), 6) for name in SPACE}
    devices = {
        "M1": opamp.snapped_mos("M1", value["w1"], value["l1"], 1, 2),
        "M2": opamp.snapped_mos("M2", value["w1"], value["l1"], 1, 2),
        "M3": opamp.snapped_mos("M3", value["w3"], value["l3"], 1, 2),
        "M4": opamp.snapped_mos("M4", value["w3"], value["l3"], 1, 2),
        "M5": opamp.snapped_mos("M5", value["w8"], value["l8"]),
        "M8": opamp.snapped_mos("M8", value["w8"], value["l8"]),
        "M7": opamp.snapped_mos("M7", value["w8"] * int(value["n7"]), value["l8"], int(value["n7"])),
        "M6": opamp.snapped_mos("M6", value["w6"] * int(value["n6"]), value["l6"], int(value["n6"])),
    }
    design = opamp.Design(devices=devices, rz_w=opamp.RZ_WIDTH_UM, rz_l=kit.snap(value["rz"]),
                          cc_w=kit.snap(value["cc"]), cc_l=kit.snap(value["cc"]),
                          ibias_range_ua=list(ibias_range_ua), method="optimiser")
    return design.check()


def params_of(design):
    """Search parameters of a design of the same structure (the hand point)."""
    devices = design.devices
    if devices["M1"].units != 2 or devices["M3"].units != 2 or devices["M8"].ng != 1:
        raise OptimiserError("the start point does not have the optimiser's structure")
    if abs(devices["M7"].finger - devices["M8"].w) > 1e-6 or devices["M7"].l != devices["M8"].l:
        raise OptimiserError("the start point's M7 is not fingers of M8")
    if abs(design.cc_w - design.cc_l) > 1e-6:
        raise OptimiserError("the start point's Cc is not square")
    params = {
        "w1": devices["M1"].w, "l1": devices["M1"].l,
        "w3": devices["M3"].w, "l3": devices["M3"].l,
        "w8": devices["M8"].w, "l8": devices["M8"].l, "n7": devices["M7"].ng,
        "w6": round(devices["M6"].finger, 6), "n6": devices["M6"].ng, "l6": devices["M6"].l,
        "cc": design.cc_w, "rz": design.rz_l,
    }
    for name, value in params.items():
        low, high, step = SPACE[name]
        if not low <= value <= high:
            raise OptimiserError(f"start point {name} = {value} lies outside {low} to {high}")
        if step is not None and abs(round((value - low) / step) * step + low - value) > 1e-6:
            raise OptimiserError(f"start point {name} = {value} is off the {step} step")
    return params


# batched evaluation

def cell_text(design, cell):
    text = opamp.netlist(design, generator="klasize size opamp")
    return text.replace(f".subckt {opamp.BLOCK} ", f".subckt {cell} ").replace(f".ends {opamp.BLOCK}", f".ends {cell}")


def offset_probes(design):
    """Operating-point lines that the offset model needs, printed under each copy's tag."""
    def lines(tag):
        out = []
        for quantity, name in (("gm", "M1"), ("gm", "M3"), ("ids", "M1")):
            device = design.devices[name]
            terms = " + ".join(
                f"abs(@n.xdut_{tag}.{instance.lower()}.n{opamp.MODELS[device.kind]}[{quantity}])"
                for instance in device.instances())
            out.append(f"let {tag}_{quantity}_{name.lower()} = {terms}")
            out.append(f"print {tag}_{quantity}_{name.lower()}")
        return out
    return lines


PROBE_NAMES = ["gm_m1", "gm_m3", "ids_m1"]


def offset_from(design, figures):
    op = {
        "M1": {"gm": figures["gm_m1"], "ids": figures["ids_m1"]},
        "M3": {"gm": figures["gm_m3"]},
    }
    return opamp.offset_sigma(design, op) * 1e3


@dataclass
class Evaluation:
    figures: dict = field(default_factory=dict)
    failure: str = ""


def _tag(candidate, current):
    return f"c{candidate:03d}i{current}"


def _deck(bench, point, designs, indices, currents):
    copies = []
    cells = []
    for index in indices:
        cell = f"{opamp.BLOCK}_c{index:03d}"
        cells.append(cell_text(designs[index], cell))
        for position, current in enumerate(currents):
            copies.append((_tag(index, position), cell, current * 1e-6))
    extra = None
    if bench == "dc":
        probes = {index: offset_probes(designs[index]) for index in indices}
        extra = lambda tag: probes[int(tag[1:4])](tag)
    deck = opamp.BENCHES[bench].deck(copies, extra=extra)
    header = kit.corner_header(point) + "".join(cells)
    return ngspice.with_header(deck, header), [tag for tag, _cell, _ibias in copies]


def _names(bench):
    names = list(opamp.BENCHES[bench].figures)
    if bench == "dc":
        names += PROBE_NAMES
    return names


def _run_job(bench, point, designs, indices, currents, folder):
    """One corner's bench for several candidates, retried one candidate a deck if the deck fails whole."""
    deck, tags = _deck(bench, point, designs, indices, currents)
    result = ngspice.run(deck, folder)
    copies, shared = ngspice.split(result, tags, _names(bench))
    if not shared:
        return copies
    if len(indices) == 1:
        reason = "; ".join(shared)
        return {tag: f"deck failed: {reason}" for tag in tags}
    copies = {}
    for index in indices:
        copies.update(_run_job(bench, point, designs, [index], currents, Path(f"{folder}_c{index:03d}")))
    return copies


def evaluate(designs, points, currents, work_dir, workers=2):
    """Loop and dc benches of every candidate at every point and IBIAS current, one corner a deck."""
    work_dir = Path(work_dir)
    indices = list(range(len(designs)))
    jobs = [(bench, point) for point in points for bench in BENCHES]

    def one(job):
        bench, point = job
        folder = work_dir / f"{point['name']}_{bench}"
        return job, _run_job(bench, point, designs, indices, currents, folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs))

    evaluations = [Evaluation() for _ in designs]
    for (bench, point), copies in done:
        for index in indices:
            for position, current in enumerate(currents):
                outcome = copies[_tag(index, position)]
                key = (point["name"], current)
                if isinstance(outcome, str):
                    evaluations[index].failure = evaluations[index].failure or f"{bench} at {point['name']} {current:g}uA: {outcome}"
                    continue
                figures = evaluations[index].figures.setdefault(key, {})
                figures.update(outcome)
                if bench == "dc":
                    figures["offset_mv"] = offset_from(designs[index], outcome)
    return evaluations


# constraints

def bounds(limits):
    """The binding rows as (figure, lower, upper) with the sizing margins kept."""
    return opamp.paper_limits(limits)


def constraints(design, evaluation, limits):
    """Normalised violation of each binding row, worst over the points (at most 0 is met), and where."""
    result = {}
    for row, (figure, low, high) in bounds(limits).items():
        scale = abs(limits.row(row).min if limits.row(row).min is not None else limits.row(row).max)
        if evaluation.failure:
            result[row] = (1.0, evaluation.failure)
            continue
        if figure == "bbox_um2":
            result[row] = ((design.bbox_estimate_um2() - high) / scale, "floorplan")
            continue
        worst = (-math.inf, "")
        for (point, current), figures in evaluation.figures.items():
            value = figures.get(figure)
            if value is None or not math.isfinite(value):
                violation = 1.0
            elif low is not None:
                violation = (low - value) / scale
            else:
                violation = (value - high) / scale
            if violation > worst[0]:
                worst = (violation, f"{point} {current:g}uA")
        if not evaluation.figures:
            worst = (1.0, "no figures")
        result[row] = worst
    return result


def binding_at_points(evaluation, limits):
    """For each point and current, the row with the least margin."""
    table = {}
    for (point, current), figures in evaluation.figures.items():
        least = None
        for row, (figure, low, high) in bounds(limits).items():
            if figure not in figures:
                continue
            scale = abs(limits.row(row).min if limits.row(row).min is not None else limits.row(row).max)
            margin = (figures[figure] - low) / scale if low is not None else (high - figures[figure]) / scale
            if least is None or margin < least[1]:
                least = (row, margin, figures[figure])
        table[(point, current)] = least
    return table


# study

def suggest(trial, space=None):
    params = {}
    for name, (low, high, step) in (space or SPACE).items():
        if step is None:
            params[name] = trial.suggest_int(name, low, high)
        else:
            params[name] = trial.suggest_float(name, low, high, step=step)
    return params


def open_study(name, start_params, trials, batch, seed, work_dir):
    """The Optuna study in work_dir's journal, new with the start point queued first or resumed."""
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend

    if trials < 1 or batch < 1:
        raise OptimiserError("trials and batch must be at least 1")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = JournalStorage(JournalFileBackend(str(work_dir / "study.journal")))
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True,
                                         n_startup_trials=min(32, trials))
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler,
                                direction="minimize", load_if_exists=True)
    recorded = study.user_attrs.get("settings")
    settings = {"seed": seed, "batch": batch, "start": start_params}
    if recorded is None:
        study.set_user_attr("settings", settings)
        study.enqueue_trial(settings["start"])
    elif recorded != json.loads(json.dumps(settings)):
        raise OptimiserError(f"{work_dir / 'study.journal'} holds a study with other settings {recorded}: "
                             "remove it or pass --work to a new folder")
    return study


def run(limits, start, trials, batch, seed, work_dir, workers=2, log=sys.stdout):
    """Least drawn area over every point, from the start design, with a fixed trial count and seed."""
    import optuna

    study = open_study(STUDY, params_of(start), trials, batch, seed, work_dir)
    work_dir = Path(work_dir)
    points = limits.points()
    currents = sorted({start.ibias_ua, *start.ibias_range_ua})
    finished = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
    begun = time.monotonic()
    while len(finished) < trials:
        count = min(batch, trials - len(finished))
        asked = [study.ask() for _ in range(count)]
        designs = [design_from(suggest(trial), start.ibias_range_ua) for trial in asked]
        number = len(finished) // batch
        evaluations = evaluate(designs, points, currents, work_dir / "runs" / f"batch{number:03d}", workers)
        for trial, design, evaluation in zip(asked, designs, evaluations):
            violations = constraints(design, evaluation, limits)
            for row, (value, _where) in violations.items():
                trial.set_constraint(row, value)
            trial.set_user_attr("constraints", [violations[row][0] for row in violations])
            trial.set_user_attr("worst", {row: [value, where] for row, (value, where) in violations.items()})
            trial.set_user_attr("failure", evaluation.failure)
            trial.set_user_attr("binding", [[point, current, *least] for (point, current), least
                                            in binding_at_points(evaluation, limits).items() if least])
            study.tell(trial, design.drawn_area_um2())
        finished = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
        best = best_trial(study)
        shown = f"{best.value:.1f} um2 (trial {best.number})" if best else "none feasible yet"
        print(f"trials {len(finished)}/{trials}, {time.monotonic() - begun:.0f} s, least feasible area {shown}",
              file=log, flush=True)
    return study


def best_design(trial, start):
    return design_from(trial.params, start.ibias_range_ua)


def best_trial(study):
    """The least-area trial that meets every constraint; the earliest on a tie."""
    import optuna

    feasible = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE
                and all(value <= 0 for value in t.user_attrs.get("constraints", [1.0]))]
    if not feasible:
        return None
    return min(feasible, key=lambda t: (t.value, t.number))


def report(study, start, limits, command):
    """Trials, least area and the binding row at each point of the best trial."""
    import optuna

    completed = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
    feasible = [t for t in completed if all(value <= 0 for value in t.user_attrs.get("constraints", [1.0]))]
    failed = [t for t in completed if t.user_attrs.get("failure")]
    best = best_trial(study)
    lines = [
        f"# Sizing of {opamp.BLOCK}",
        "",
        f"Command: `{command}`.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| trials | {len(completed)} |",
        f"| trials meeting every constraint | {len(feasible)} |",
        f"| trials with a failed simulation | {len(failed)} |",
        f"| start drawn area | {start.drawn_area_um2():.1f} um2 |",
    ]
    if best is None:
        lines += ["| least feasible area | none |", ""]
        return "\n".join(lines) + "\n"
    design = design_from(best.params, start.ibias_range_ua)
    lines += [
        f"| least feasible area | {best.value:.1f} um2 (trial {best.number}) |",
        f"| bounding-box estimate | {design.bbox_estimate_um2():.0f} um2 |",
        "",
        "Worst normalised margin of each binding row on the best trial (negative values are met):",
        "",
        "| Row | Violation | At |",
        "|---|---|---|",
    ]
    for row, (value, where) in best.user_attrs["worst"].items():
        lines.append(f"| {row} | {value:.4f} | {where} |")
    lines += ["", "Binding row at each point on the best trial (margin normalised to the limit, after the kept margins):",
              "", "| Point | IBIAS (uA) | Row | Margin | Value |", "|---|---|---|---|---|"]
    for point, current, row, margin, value in best.user_attrs.get("binding", []):
        lines.append(f"| {point} | {current:g} | {row} | {margin:.4f} | {value:.4g} |")
    return "\n".join(lines) + "\n"


def sample_designs(start, count, seed):
    """The start point and count - 1 designs drawn evenly from the search space."""
    import random

    generator = random.Random(seed)
    designs = [start]
    while len(designs) < count:
        params = {}
        for name, (low, high, step) in SPACE.items():
            if step is None:
                params[name] = generator.randint(low, high)
            else:
                params[name] = round(low + step * generator.randint(0, int(round((high - low) / step))), 6)
        designs.append(design_from(params, start.ibias_range_ua))
    return designs


def _children_cpu():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def benchmark(designs, points, currents, work_dir):
    """CPU-seconds of ngspice for one deck a corner against one deck a candidate, on the same candidates."""
    work_dir = Path(work_dir)
    before = _children_cpu()
    batched = evaluate(designs, points, currents, work_dir / "batched", workers=1)
    batched_cpu = _children_cpu() - before

    before = _children_cpu()
    single = []
    for index, design in enumerate(designs):
        single += evaluate([design], points, currents, work_dir / f"single{index:03d}", workers=1)
    single_cpu = _children_cpu() - before

    for one, many in zip(single, batched):
        if one.failure != many.failure or (not one.failure and one.figures.keys() != many.figures.keys()):
            raise OptimiserError("the batched and the single runs disagree on which figures came back")
    count = len(designs)
    return {
        "candidates": count,
        "batched_cpu_s": batched_cpu,
        "single_cpu_s": single_cpu,
        "batched_per_cpu_s": count / batched_cpu,
        "single_per_cpu_s": count / single_cpu,
        "speedup": single_cpu / batched_cpu,
    }
