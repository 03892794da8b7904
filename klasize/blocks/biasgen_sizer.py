import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import flat, kit, ngspice, optimize
from ..optimize import OptimiserError
from . import biasgen

# search space: low, high, step (None for an integer)
SPACE = {
    "w1": (1.0, 16.0, 0.01),
    "l1": (0.5, 4.0, 0.05),
    "k": (4, 16, None),
    "wp": (2.0, 16.0, 0.02),
    "lp": (0.5, 4.0, 0.05),
    "w7": (2.0, 20.0, 0.01),
    "l7": (0.5, 4.0, 0.05),
    "rs": (4.0, 60.0, 0.05),
    "r2": (10.0, 80.0, 0.05),
}
STUDY = "biasgen"
SIGMAS = 3.0
PMOS_ROW = ["M3", "M4", "M5", "M6", "M9", "M11", "M12"]


def design_from(params, start):
    """A design on the PCell grid from one set of search parameters; the rest comes from the start point."""
    value = {name: round(float(params[name]), 6) for name in SPACE}
    devices = dict(start.devices)
    mos = lambda name, w, l, units=1: biasgen.Mos(name, kit.snap_finger(w), kit.snap_length(l), units)
    devices["M1"] = mos("M1", value["w1"], value["l1"])
    devices["M2"] = mos("M2", value["w1"], value["l1"], int(value["k"]))
    for name in PMOS_ROW:
        devices[name] = mos(name, value["wp"], value["lp"])
    devices["M10"] = mos("M10", value["wp"] / 2, value["lp"])
    devices["M7"] = mos("M7", value["w7"], value["l7"], start.devices["M7"].units)
    resistors = dict(start.resistors)
    resistors["RS"] = biasgen.Resistor("RS", start.resistors["RS"].w, kit.snap(value["rs"]), start.resistors["RS"].segments)
    resistors["R2"] = biasgen.Resistor("R2", start.resistors["R2"].w, kit.snap(value["r2"]), start.resistors["R2"].segments)
    return biasgen.Design(devices, resistors, method="optimiser").check()


def params_of(design):
    devices = design.devices
    if any(abs(devices[name].w - devices["M3"].w) > 1e-6 or devices[name].l != devices["M3"].l for name in PMOS_ROW):
        raise OptimiserError("the start point's PMOS row is not one size")
    if devices["M1"].w != devices["M2"].w or devices["M1"].l != devices["M2"].l:
        raise OptimiserError("the start point's M2 units are not M1's size")
    params = {
        "w1": devices["M1"].w, "l1": devices["M1"].l, "k": devices["M2"].units,
        "wp": devices["M3"].w, "lp": devices["M3"].l,
        "w7": devices["M7"].w, "l7": devices["M7"].l,
        "rs": design.resistors["RS"].l, "r2": design.resistors["R2"].l,
    }
    for name, value in params.items():
        low, high, step = SPACE[name]
        if not low <= value <= high:
            raise OptimiserError(f"start point {name} = {value} lies outside {low} to {high}")
    return params


def points(limits):
    """Every corner with every temperature and supply of the iout row."""
    row = limits.row("iout")
    temps = row.at.get("temp", [None])
    supplies = row.at.get("vdd", [None])
    result = []
    for corner in limits.corners:
        for temp in temps:
            for vdd in supplies:
                point = dict(corner)
                point["temp"] = corner["temp"] if temp is None else float(temp)
                point["vdd"] = corner["vdd"] if vdd is None else float(vdd)
                point["label"] = f"{corner['name']} {point['temp']:g}C {point['vdd']:g}V"
                result.append(point)
    return result


# evaluation

NAMES = [f"{name.lower()}_{quantity}" for name in biasgen.OP_DEVICES for quantity in ("ids", "gm")]


@dataclass
class Evaluation:
    outputs: dict = field(default_factory=dict)
    sigma: dict = field(default_factory=dict)
    failure: str = ""


def evaluate(designs, point_list, work_dir, workers=2, library=None):
    """Both output currents and the mismatch model of every candidate at every point, one run each."""
    work_dir = Path(work_dir)
    own = library is None
    library = library or flat.Library(work_dir / "models", generator="klasize size biasgen")

    def one(job):
        index, position = job
        point = point_list[position]
        design = designs[index]
        header = library.header(point, biasgen.netlist(design, generator="klasize size biasgen"))
        deck = ngspice.with_header(biasgen.op_deck(design), header)
        folder = work_dir / f"c{index:03d}_p{position:02d}"
        try:
            result = ngspice.run(deck, folder)
            values = ngspice.expect(result, NAMES)
            currents = biasgen.outputs(result)
            shutil.rmtree(folder)
        except ngspice.SimulationError as error:
            return index, point, str(error)
        op = {name: {"ids": values[f"{name.lower()}_ids"], "gm": values[f"{name.lower()}_gm"]}
              for name in biasgen.OP_DEVICES}
        return index, point, (currents, op)

    jobs = [(index, position) for index in range(len(designs)) for position in range(len(point_list))]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs))
    if own:
        library.clear()

    evaluations = [Evaluation() for _ in designs]
    for index, point, outcome in done:
        if isinstance(outcome, str):
            evaluations[index].failure = evaluations[index].failure or f"{point['label']}: {outcome}"
            continue
        currents, op = outcome
        evaluations[index].outputs[point["label"]] = currents
        try:
            evaluations[index].sigma[point["label"]] = biasgen.output_sigma(
                designs[index], op, point.get("res", "typ"), point["temp"])
        except biasgen.DesignError as error:
            evaluations[index].failure = evaluations[index].failure or f"{point['label']}: {error}"
    return evaluations


def constraints(evaluation, limits, sigmas=SIGMAS):
    """Normalised violation of the window's two ends with the outputs spread by mismatch (at most 0 is met)."""
    row = limits.row("iout")
    if evaluation.failure or not evaluation.outputs:
        reason = evaluation.failure or "no figures"
        return {"iout_low": (1.0, reason), "iout_high": (1.0, reason)}
    low = (-math.inf, "")
    high = (-math.inf, "")
    for label, currents in evaluation.outputs.items():
        spread = sigmas * evaluation.sigma[label]
        for current in currents:
            if not math.isfinite(current):
                return {"iout_low": (1.0, f"{label}: non-finite"), "iout_high": (1.0, f"{label}: non-finite")}
            below = (row.min - current * (1 - spread)) / row.min
            above = (current * (1 + spread) - row.max) / row.max
            if below > low[0]:
                low = (below, label)
            if above > high[0]:
                high = (above, label)
    return {"iout_low": low, "iout_high": high}


# study

def best_design(trial, start):
    return design_from(trial.params, start)


class Sizer:
    """The reference as the search sees it: its space, designs, runs, constraints and model on paper."""

    block = biasgen.BLOCK
    space = SPACE

    def __init__(self, limits, start, tables_dir="build/tables"):
        self.limits = limits
        self.start = start
        self.points = points(limits)
        self.tables_dir = tables_dir
        self.paper = None

    def problem(self):
        from .. import tables

        if self.paper is None:
            self.paper = Problem(self.limits, self.start, tables.Grids(self.tables_dir))
        return self.paper

    def design(self, params):
        return design_from(params, self.start)

    def evaluate(self, designs, folder, workers, library):
        return evaluate(designs, self.points, folder, workers, library)

    def judge(self, trial, design, evaluation):
        """Both ends of the window; the trial keeps where each binds, the output range and the spread."""
        violations = constraints(evaluation, self.limits)
        trial.set_user_attr("constraints", [violations[row][0] for row in violations])
        trial.set_user_attr("worst", {row: [value, where] for row, (value, where) in violations.items()})
        trial.set_user_attr("failure", evaluation.failure)
        currents = [value for values in evaluation.outputs.values() for value in values]
        if currents:
            trial.set_user_attr("range", [min(currents), max(currents)])
            trial.set_user_attr("sigma", max(evaluation.sigma.values()))
        return {row: value for row, (value, _where) in violations.items()}


def run(limits, start, trials, batch, seed, work_dir, workers=2, log=sys.stdout, storage=None, method="model",
        name=STUDY):
    """Least drawn area with the output window held over every corner, temperature, supply and mismatch."""
    study = optimize.open_study(name, params_of(start), trials, batch, seed, work_dir, storage, method)
    return optimize.drive(study, Sizer(limits, start), trials, batch, seed, work_dir, workers, log, method)


def report(study, start, limits, command):
    import optuna

    completed = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
    feasible = [t for t in completed if all(value <= 0 for value in t.user_attrs.get("constraints", [1.0]))]
    failed = [t for t in completed if t.user_attrs.get("failure")]
    best = optimize.best_trial(study)
    lines = [f"# Sizing of {biasgen.BLOCK}", "", f"Command: `{command}`.", "",
             "| Item | Value |", "|---|---|",
             f"| trials | {len(completed)} |",
             f"| trials meeting every constraint | {len(feasible)} |",
             f"| trials with a failed simulation | {len(failed)} |",
             f"| start drawn area | {start.drawn_area_um2():.1f} um2 |"]
    if best is None:
        return "\n".join(lines + ["| least feasible area | none |", ""]) + "\n"
    low, high = best.user_attrs["range"]
    lines += [f"| least feasible area | {best.value:.1f} um2 (trial {best.number}) |",
              f"| output range over every point | {low:.3f} to {high:.3f} uA |",
              f"| largest output sigma (model) | {100 * best.user_attrs['sigma']:.2f} percent |",
              "", "| Constraint | Violation | At |", "|---|---|---|"]
    for row, (value, where) in best.user_attrs["worst"].items():
        lines.append(f"| {row} | {value:.4f} | {where} |")
    return "\n".join(lines) + "\n"


# search on the equation model

def stacked(values, start):
    """A design whose sizes are arrays, one entry a row of search values, for the model on paper."""
    value = {name: values[:, index] for index, name in enumerate(SPACE)}
    ones = numpy.ones(len(values))
    devices = {name: biasgen.Mos(name, device.w * ones, device.l * ones, device.units * ones)
               for name, device in start.devices.items()}
    devices["M1"] = biasgen.Mos("M1", value["w1"], value["l1"], ones)
    devices["M2"] = biasgen.Mos("M2", value["w1"], value["l1"], value["k"])
    for name in PMOS_ROW:
        devices[name] = biasgen.Mos(name, value["wp"], value["lp"], ones)
    devices["M10"] = biasgen.Mos("M10", value["wp"] / 2, value["lp"], ones)
    devices["M7"] = biasgen.Mos("M7", value["w7"], value["l7"], start.devices["M7"].units * ones)
    resistors = {
        "RS": biasgen.Resistor("RS", start.resistors["RS"].w, value["rs"], start.resistors["RS"].segments),
        "R2": biasgen.Resistor("R2", start.resistors["R2"].w, value["r2"], start.resistors["R2"].segments),
    }
    return biasgen.Design(devices, resistors, method="paper")


class Problem:
    """The reference's window, moved by its mismatch, as columns of violations on paper and in simulation."""

    def __init__(self, limits, start, grids, sigmas=SIGMAS):
        self.row = limits.row("iout")
        self.start = start
        self.grids = grids
        self.sigmas = sigmas
        self.points = points(limits)
        self.keys = [(side, point["label"]) for side in ("iout_low", "iout_high") for point in self.points]

    def _sides(self, current_ua, sigma):
        spread = self.sigmas * sigma
        below = (self.row.min - current_ua * (1 - spread)) / self.row.min
        above = (current_ua * (1 + spread) - self.row.max) / self.row.max
        return below, above

    def paper(self, values):
        from .. import search

        design = stacked(values, self.start)
        low, high = {}, {}
        # the supplies of one corner and temperature share their grids, so they run as one leading axis
        groups = {}
        for point in self.points:
            groups.setdefault((point["name"], point["temp"]), []).append(point)
        for members in groups.values():
            first = dict(members[0], vdd=numpy.array([[point["vdd"]] for point in members]))
            current, op = biasgen.paper_point(design, first, self.grids.at(first))
            sigma = biasgen.output_sigma(design, op, first.get("res", "typ"), first["temp"])
            below, above = self._sides(current * 1e6, sigma)
            for position, point in enumerate(members):
                low[point["label"]] = numpy.broadcast_to(below, (len(members), len(values)))[position]
                high[point["label"]] = numpy.broadcast_to(above, (len(members), len(values)))[position]
        labels = [point["label"] for point in self.points]
        violations = numpy.column_stack([low[label] for label in labels] + [high[label] for label in labels])
        violations = numpy.nan_to_num(violations, nan=1.0, posinf=1.0)
        return search.Scored(numpy.asarray(design.drawn_area_um2()), violations)

    def simulated(self, design, evaluation):
        """Violations of a simulated candidate in the paper's columns, the worse of its two outputs; None
        for a failed one."""
        if evaluation.failure:
            return None
        low, high = [], []
        for point in self.points:
            sides = [self._sides(current, evaluation.sigma[point["label"]])
                     for current in evaluation.outputs[point["label"]]]
            low.append(max(below for below, _ in sides))
            high.append(max(above for _, above in sides))
        return numpy.array(low + high, dtype=float)
