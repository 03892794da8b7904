import json
import math
import shutil
import sys
import threading
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import flat, kit, ngspice
from .blocks import opamp

BENCHES = ["loop", "dc"]
# the study holds every binding row at the ends and the middle of the IBIAS range that the reference can
# give at the crossings, and at both ends of the input window about VDD/2
CURRENTS_UA = [7.5, 10.0, 13.0]
WINDOW_V = 0.15


class OptimiserError(Exception):
    pass


# evaluation

@dataclass
class Evaluation:
    figures: dict = field(default_factory=dict)
    failure: str = ""
    runs: int = 0
    stepped: int = 0


def _names(bench, block):
    names = list(block.BENCHES[bench].figures)
    if bench == "dc":
        names += opamp.probe_names(block)
    return names


def where(key):
    """A point, IBIAS current and input offset from VDD/2 as text: 'ss_hot 12uA' or 'ss_hot 12uA +150mV'."""
    point, current, offset = key
    return f"{point} {current:g}uA" + (f" {1000 * offset:+.0f}mV" if offset else "")


def evaluate(designs, points, currents, work_dir, workers=2, library=None, offsets=(0.0,), block=opamp):
    """Loop and dc benches of every candidate at every point, IBIAS current and input offset, one run each.

    Each run is the committed bench deck with the candidate's netlist. The library gives the model
    lines: flat models by default, or the kit's own subcircuits for the plain baseline. The folder
    of a run that succeeds is removed, and a failed run's folder is kept.
    """
    work_dir = Path(work_dir)
    own = library is None
    library = library or flat.Library(work_dir / "models", generator=f"klasize size {block.BLOCK}")
    jobs = [(index, point, current, offset, bench) for index in range(len(designs)) for point in points
            for current in currents for offset in offsets for bench in BENCHES]

    def one(job):
        index, point, current, offset, bench = job
        deck = block.BENCHES[bench].deck(extra=opamp.dc_probes(designs[index], block) if bench == "dc" else None)
        deck = deck.replace(".param ibias=10u\n", f".param ibias={current:g}u\n")
        deck = deck.replace(".param dvcm=0\n", f".param dvcm={offset:g}\n")
        header = library.header(point, opamp.netlist(designs[index], f"klasize size {block.BLOCK}", block))
        folder = work_dir / f"c{index:03d}_{point['name']}_{current:g}uA_{1000 * offset:+.0f}mV_{bench}"
        result = ngspice.run(ngspice.with_header(deck, header), folder)
        try:
            outcome = ngspice.expect(result, _names(bench, block))
            shutil.rmtree(folder)
        except ngspice.SimulationError as error:
            outcome = str(error)
        return bench, (point["name"], current, offset), index, outcome, ngspice.stepped(result)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, jobs))
    if own:
        library.clear()

    evaluations = [Evaluation() for _ in designs]
    for bench, key, index, outcome, stepped in outcomes:
        evaluation = evaluations[index]
        evaluation.runs += 1
        evaluation.stepped += stepped
        if isinstance(outcome, str):
            evaluation.failure = evaluation.failure or f"{bench} at {where(key)}: {outcome}"
            continue
        figures = evaluation.figures.setdefault(key, {})
        figures.update(outcome)
        if bench == "dc":
            figures.update(opamp.derived(designs[index], outcome, block))
    return evaluations


# constraints

def bounds(limits, block=opamp):
    """The binding rows as (figure, lower, upper) with the sizing margins kept."""
    return block.paper_limits(limits)


def _scale(limits, row, low, high, block):
    """A row's violations are normalised to its limit, and a bound of the model alone to the block's scale."""
    if any(entry.name == row for entry in limits.rows):
        limit = limits.row(row)
        return abs(limit.min if limit.min is not None else limit.max)
    return block.MODEL_SCALES[row]


def constraints(design, evaluation, limits, block=opamp):
    """Normalised violation of each binding row, worst over the points (at most 0 is met), and where."""
    result = {}
    for row, (figure, low, high) in bounds(limits, block).items():
        scale = _scale(limits, row, low, high, block)
        if evaluation.failure:
            result[row] = (1.0, evaluation.failure)
            continue
        if figure == "bbox_um2":
            result[row] = ((design.bbox_estimate_um2() - high) / scale, "floorplan")
            continue
        worst = (-math.inf, "")
        for key, figures in evaluation.figures.items():
            value = figures.get(figure)
            if value is None or not math.isfinite(value):
                violation = 1.0
            elif low is not None:
                violation = (low - value) / scale
            else:
                violation = (value - high) / scale
            if violation > worst[0]:
                worst = (violation, where(key))
        if not evaluation.figures:
            worst = (1.0, "no figures")
        result[row] = worst
    return result


def binding_at_points(evaluation, limits, block=opamp):
    """For each point, current and input offset, the row with the least margin."""
    table = {}
    for key, figures in evaluation.figures.items():
        least = None
        for row, (figure, low, high) in bounds(limits, block).items():
            if figure not in figures:
                continue
            scale = _scale(limits, row, low, high, block)
            margin = (figures[figure] - low) / scale if low is not None else (high - figures[figure]) / scale
            if least is None or margin < least[1]:
                least = (row, margin, figures[figure])
        table[key] = least
    return table


# study

def suggest(trial, space=None):
    params = {}
    for name, (low, high, step) in (space or opamp.SPACE).items():
        if step is None:
            params[name] = trial.suggest_int(name, low, high)
        else:
            params[name] = trial.suggest_float(name, low, high, step=step)
    return params


# heartbeat of an RDB study's running trials, so that those of a process that died are failed and asked again
HEARTBEAT_S = 30
GRACE_S = 300
# wait between looks at a study whose last trials run in other processes
POLL_S = 10
CONNECT_TRIES = 5


def storage_for(url, work_dir):
    """The Optuna storage that --storage names: the journal in work_dir by default, or an RDB URL.

    A URL is read before anything is written, so a garbled one fails with nothing created.
    """
    if url is None:
        return None
    from sqlalchemy.engine import make_url
    from sqlalchemy.exc import ArgumentError, NoSuchModuleError

    try:
        parsed = make_url(url)
        parsed.get_dialect()
    except (ArgumentError, NoSuchModuleError, ValueError) as error:
        raise OptimiserError(f"--storage {url!r} is not a database URL (such as sqlite:///build/size/opamp.db "
                             f"or postgresql://user@host/klasize): {error}") from None
    return parsed


def _connect(parsed):
    import optuna
    from sqlalchemy.exc import SQLAlchemyError

    if parsed.get_backend_name() == "sqlite" and parsed.database not in (None, "", ":memory:"):
        Path(parsed.database).parent.mkdir(parents=True, exist_ok=True)
    url = parsed.render_as_string(hide_password=False)
    # processes started together race to create the tables; the losers find them made at the next try
    for attempt in range(CONNECT_TRIES):
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
                return optuna.storages.RDBStorage(url, heartbeat_interval=HEARTBEAT_S, grace_period=GRACE_S)
        except ImportError as error:
            raise OptimiserError(f"the database driver for {parsed.drivername} is not installed: {error}") from None
        except SQLAlchemyError as error:
            if attempt == CONNECT_TRIES - 1:
                raise OptimiserError(f"cannot open the study storage {parsed!r}: {error}") from None
            time.sleep(1 + attempt)


def open_study(name, start_params, trials, batch, seed, work_dir, storage=None, method="tpe", conditions=None):
    """The Optuna study, new with the start point queued first, or joined or resumed.

    The journal in work_dir serves one process, so trials that it holds as running were left by an
    interrupted run and are failed. An RDB storage serves several processes, each with its own seed.
    """
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend

    if trials < 1 or batch < 1:
        raise OptimiserError("trials and batch must be at least 1")
    parsed = storage_for(storage, work_dir)
    work_dir = Path(work_dir)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if parsed is None:
        work_dir.mkdir(parents=True, exist_ok=True)
        backend = JournalStorage(JournalFileBackend(str(work_dir / "study.journal")))
        where = work_dir / "study.journal"
    else:
        backend = _connect(parsed)
        where = parsed
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True,
                                         n_startup_trials=min(32, trials))
    settings = {"batch": batch, "start": start_params, "search": method, **(conditions or {})}
    try:
        study = optuna.create_study(study_name=name, storage=backend, sampler=sampler, direction="minimize")
        study.set_user_attr("settings", settings)
        study.enqueue_trial(settings["start"])
    except optuna.exceptions.DuplicatedStudyError:
        study = optuna.load_study(study_name=name, storage=backend, sampler=sampler)
        # a process that joins as another creates the study waits for its settings
        for _ in range(30):
            if "settings" in study.user_attrs:
                break
            time.sleep(1)
        recorded = study.user_attrs.get("settings")
        if recorded != json.loads(json.dumps(settings)):
            raise OptimiserError(f"{where} holds a study with other settings {recorded}: "
                                 "remove it or pass --work or --storage to a new one")
    if parsed is None:
        for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
            study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
    return study


def next_batch(study, trials, batch, log=sys.stdout, prepare=None):
    """Trials for this process to run, at most batch, so that every process together completes exactly
    trials; an empty list once they are complete. Waits while the last trials run in other processes.
    prepare(count), when given, queues the parameters of the trials about to be asked."""
    import optuna

    complete, running = optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.RUNNING
    waiting = False
    while True:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            optuna.storages.fail_stale_trials(study)
        states = [trial.state for trial in study.get_trials(deepcopy=False)]
        done, busy = states.count(complete), states.count(running)
        if done >= trials:
            return []
        count = min(batch, trials - done - busy)
        if count > 0:
            if prepare is not None:
                prepare(count - states.count(optuna.trial.TrialState.WAITING))
            return [study.ask() for _ in range(count)]
        if not waiting:
            print(f"waiting for {busy} trials that run in other processes", file=log, flush=True)
            waiting = True
        time.sleep(POLL_S)


class Heartbeat:
    """Records the heartbeat of the trials in hand while a batch runs, where the storage keeps one."""

    def __init__(self, study, asked):
        self.storage = asked[0].storage if asked else None
        self.ids = [trial._trial_id for trial in asked]
        self.stop = threading.Event()
        self.thread = None

    def beat(self):
        while not self.stop.wait(HEARTBEAT_S):
            for trial_id in self.ids:
                self.storage.record_heartbeat(trial_id)

    def __enter__(self):
        interval = getattr(self.storage, "get_heartbeat_interval", lambda: None)()
        if interval is not None:
            for trial_id in self.ids:
                self.storage.record_heartbeat(trial_id)
            self.thread = threading.Thread(target=self.beat, daemon=True)
            self.thread.start()
        return self

    def __exit__(self, *exception):
        self.stop.set()
        if self.thread is not None:
            self.thread.join()


METHODS = ["model", "tpe"]


def drive(study, sizer, trials, batch, seed, work_dir, workers=2, log=sys.stdout, method="model"):
    """Run the study to its trial count: each batch's parameters from the corrected model or from TPE."""
    if method not in METHODS:
        raise OptimiserError(f"unknown search {method!r}; known: {', '.join(METHODS)}")
    work_dir = Path(work_dir)
    library = flat.Library(work_dir / "models", generator=f"klasize size {sizer.block}")
    if library.reason:
        print(f"note: {library.reason}", file=log)
    prepare = None
    if method == "model":
        from . import search

        finder = search.Search(sizer.space, sizer.problem().paper, seed)

        def prepare(count):
            for params in finder.propose(history(study, sizer.space), count, batch) if count > 0 else []:
                study.enqueue_trial(params)

    begun = time.monotonic()
    while asked := next_batch(study, trials, batch, log, prepare):
        designs = [sizer.design(suggest(trial, sizer.space)) for trial in asked]
        with Heartbeat(study, asked):
            evaluations = sizer.evaluate(designs, work_dir / "runs" / f"trial{asked[0].number:05d}", workers, library)
        library.clear()
        for trial, design, evaluation in zip(asked, designs, evaluations):
            for row, value in sizer.judge(trial, design, evaluation).items():
                trial.set_constraint(row, value)
            violations = sizer.problem().simulated(design, evaluation) if method == "model" else None
            trial.set_user_attr("violations", None if violations is None else [float(v) for v in violations])
            trial.set_user_attr("seed", seed)
            study.tell(trial, design.drawn_area_um2())
        progress(study, trials, begun, log)
    return study


def history(study, space):
    """The simulated candidates of a study in trial order, as the model search reads them."""
    import optuna

    from . import search

    grid = search.Space(space)
    done = []
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        violations = trial.user_attrs.get("violations")
        done.append(search.Simulated(grid.row(trial.params), trial.value,
                                     None if violations is None else numpy.array(violations)))
    return done


class Sizer:
    """An op-amp as the search sees it: its space, designs, runs, constraints and model on paper."""

    def __init__(self, limits, start, tables_dir="build/tables", window_v=WINDOW_V, currents=CURRENTS_UA,
                 block=opamp):
        self.kind = block
        self.block = block.BLOCK
        self.space = block.SPACE
        self.limits = limits
        self.start = start
        self.points = limits.points()
        self.currents = list(currents)
        self.offsets = [0.0] if window_v == 0 else [-window_v, 0.0, window_v]
        self.tables_dir = tables_dir
        self.paper = None

    def problem(self):
        from . import tables

        if self.paper is None:
            self.paper = Problem(self.limits, self.points, self.currents, tables.Grids(self.tables_dir),
                                 self.offsets, self.kind)
        return self.paper

    def design(self, params):
        return self.kind.design_from(params, (min(self.currents), max(self.currents)))

    def evaluate(self, designs, folder, workers, library):
        return evaluate(designs, self.points, self.currents, folder, workers, library, self.offsets, self.kind)

    def judge(self, trial, design, evaluation):
        """The constraint of each binding row; the trial keeps the worst points and the binding rows."""
        violations = constraints(design, evaluation, self.limits, self.kind)
        trial.set_user_attr("constraints", [violations[row][0] for row in violations])
        trial.set_user_attr("worst", {row: [value, where] for row, (value, where) in violations.items()})
        trial.set_user_attr("failure", evaluation.failure)
        trial.set_user_attr("bbox", design.bbox_estimate_um2())
        trial.set_user_attr("binding", [[*key, *least] for key, least
                                        in binding_at_points(evaluation, self.limits, self.kind).items() if least])
        return {row: value for row, (value, _where) in violations.items()}


def run(limits, start, trials, batch, seed, work_dir, workers=2, log=sys.stdout, storage=None, method="model",
        name=None, window_v=WINDOW_V, block=opamp):
    """Least drawn area over every point, IBIAS current and input offset, from the start design, with a
    fixed trial count and seed."""
    sizer = Sizer(limits, start, window_v=window_v, block=block)
    conditions = {"currents_ua": sizer.currents, "offsets_v": sizer.offsets}
    try:
        params = block.params_of(start)
    except opamp.DesignError as error:
        raise OptimiserError(str(error)) from None
    study = open_study(name or block.BLOCK, params, trials, batch, seed, work_dir, storage, method, conditions)
    return drive(study, sizer, trials, batch, seed, work_dir, workers, log, method)


def progress(study, trials, begun, log):
    import optuna

    finished = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))
    best = best_trial(study)
    shown = f"{best.value:.1f} um2 (trial {best.number})" if best else "none feasible yet"
    print(f"trials {finished}/{trials}, {time.monotonic() - begun:.0f} s, least feasible area {shown}",
          file=log, flush=True)


def best_design(trial, start, block=opamp):
    return block.design_from(trial.params, (min(CURRENTS_UA), max(CURRENTS_UA)))


# drawn areas this close count as equal, and the smaller floorplan estimate is taken among them
AREA_TIE = 0.01


def _feasible(study, count):
    import optuna

    return [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE and t.number < count
            and all(value <= 0 for value in t.user_attrs.get("constraints", [1.0]))]


def best_trial(study):
    """The design to take: among feasible trials within AREA_TIE of the least area, the one with the
    smallest floorplan estimate where trials record one, then the least area and the earliest."""
    feasible = _feasible(study, math.inf)
    if not feasible:
        return None
    least = min(t.value for t in feasible)
    close = [t for t in feasible if t.value <= least * (1 + AREA_TIE)]
    return min(close, key=lambda t: (t.user_attrs.get("bbox", 0.0), t.value, t.number))


# least drawn area known for the committed specification: `klasize size opamp --search tpe --trials 1600
# --seed 2` on commit 9640ecc and again on the runner of commit 8753273, trial 1576
BEST_KNOWN_UM2 = {"opamp": 370.9}


def least_after(study, count):
    """The least-area feasible trial among the first count trials of a study (the earliest on a tie), or None."""
    feasible = _feasible(study, count)
    return min(feasible, key=lambda t: (t.value, t.number)) if feasible else None


# a second seed's least area within this share of the first's shows the search converged
CONVERGED = 0.02


def convergence(first, second, tolerance=CONVERGED):
    """Gap between two seeds' least areas, relative to the smaller, and whether it is within tolerance.

    A second run that is missing or found no feasible trial gives no gap and fails.
    """
    if first is None or second is None:
        missing = "the first seed" if first is None else "the second seed"
        return None, False, f"{missing} found no feasible trial or was not run, so convergence is not shown"
    if not (first > 0 and second > 0 and math.isfinite(first) and math.isfinite(second)):
        return None, False, f"least areas {first!r} and {second!r} are not areas"
    gap = abs(first - second) / min(first, second)
    passed = gap <= tolerance
    verdict = "within" if passed else "outside"
    return gap, passed, (f"{first:.1f} um2 against {second:.1f} um2 from the second seed, a gap of "
                         f"{100 * gap:.2f} percent, {verdict} the {100 * tolerance:g} percent that shows convergence")


def convergence_lines(first_seed, second_seed, first, second):
    """Report lines of the convergence check, with the verdict last."""
    gap, passed, text = convergence(None if first is None else first.value, None if second is None else second.value)
    lines = ["", "Convergence:", "", "| Seed | Least feasible area | Trial |", "|---|---|---|"]
    for seed, trial in ((first_seed, first), (second_seed, second)):
        shown = f"{trial.value:.1f} um2 | {trial.number}" if trial is not None else "none | -"
        lines.append(f"| {seed} | {shown} |")
    lines += ["", f"CONVERGENCE {'PASS' if passed else 'FAIL'}: {text}.", ""]
    return lines, passed


def report(study, start, limits, command, block=opamp):
    """Trials, least area and the binding row at each point of the best trial."""
    import optuna

    completed = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
    feasible = [t for t in completed if all(value <= 0 for value in t.user_attrs.get("constraints", [1.0]))]
    failed = [t for t in completed if t.user_attrs.get("failure")]
    best = best_trial(study)
    lines = [
        f"# Sizing of {block.BLOCK}",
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
    design = best_design(best, start, block)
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
              "", "| Point | IBIAS (uA) | VCM - VDD/2 (mV) | Row | Margin | Value |", "|---|---|---|---|---|---|"]
    for point, current, offset, row, margin, value in best.user_attrs.get("binding", []):
        lines.append(f"| {point} | {current:g} | {1000 * offset:+.0f} | {row} | {margin:.4f} | {value:.4g} |")
    return "\n".join(lines) + "\n"


def sample_params(space, generator):
    """One point drawn evenly from a search space, on its steps."""
    params = {}
    for name, (low, high, step) in space.items():
        if step is None:
            params[name] = generator.randint(low, high)
        else:
            params[name] = round(low + step * generator.randint(0, int(round((high - low) / step))), 6)
    return params


def sample_designs(start, count, seed):
    """The start point and count - 1 designs drawn evenly from the search space."""
    import random

    generator = random.Random(seed)
    designs = [start]
    while len(designs) < count:
        designs.append(opamp.design_from(sample_params(opamp.SPACE, generator), start.ibias_range_ua))
    return designs


def _cpu_seconds():
    import resource

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def difference(baseline, other):
    """Largest relative difference of any figure between two lists of evaluations, and where it lies.

    A candidate that failed in one list only, or a figure that one list lacks, is an infinite difference.
    """
    worst = (0.0, "")
    for index, (first, second) in enumerate(zip(baseline, other, strict=True)):
        if bool(first.failure) != bool(second.failure):
            return math.inf, f"candidate {index}: failed in one run only ({first.failure or second.failure})"
        for key in sorted(set(first.figures) | set(second.figures)):
            listed = [{name: [value] for name, value in figures.get(key, {}).items()} for figures in
                      (first.figures, second.figures)]
            relative, at = flat.compare(*listed)
            if relative > worst[0]:
                worst = (relative, f"candidate {index} {where(key)} {at}")
    return worst


def benchmark(designs, points, currents, work_dir, library=None):
    """The production runner against the plain baseline on the same candidates, one worker each."""
    work_dir = Path(work_dir)
    library = library or flat.Library(work_dir / "models", generator="klasize bench-sizer opamp")
    if not library.flat:
        raise OptimiserError(f"bench-sizer needs the flat model path: {library.reason}")
    timings = {}
    runs = {}
    for name, chosen in (("baseline", flat.Library(flat=False)), ("production", library)):
        shutil.rmtree(work_dir / name, ignore_errors=True)
        cpu = _cpu_seconds()
        runs[name] = evaluate(designs, points, currents, work_dir / name, workers=1, library=chosen)
        decks = sum(evaluation.runs for evaluation in runs[name])
        stepped = sum(evaluation.stepped for evaluation in runs[name])
        timings[name] = (_cpu_seconds() - cpu, decks, stepped)
    worst, where = difference(runs["baseline"], runs["production"])
    count = len(designs)
    base, production = timings["baseline"], timings["production"]
    return {
        "candidates": count,
        "points": len(points),
        "currents": len(currents),
        "baseline_cpu_s": base[0],
        "production_cpu_s": production[0],
        "baseline_s_per_candidate": base[0] / count,
        "production_s_per_candidate": production[0] / count,
        "speedup": base[0] / production[0],
        "baseline_decks": base[1],
        "production_decks": production[1],
        "baseline_stepped_share": base[2] / base[1],
        "production_stepped_share": production[2] / production[1],
        "failed_candidates": sum(1 for evaluation in runs["production"] if evaluation.failure),
        "worst_difference_percent": 100 * worst,
        "worst_at": where,
    }


# search on the equation model

# the model's GBW is its unity crossing, which is what the loop bench measures
PAPER_FIGURES = {"gbw_mhz": "unity_mhz"}


class Problem:
    """The op-amp's constraints as columns of violations, on paper and from simulated figures."""

    def __init__(self, limits, points, currents, grids, offsets=(0.0,), block=opamp):
        self.block = block
        self.limits = limits
        self.points = points
        self.currents = list(currents)
        self.offsets = list(offsets)
        self.grids = grids
        self.bounds = bounds(limits, block)
        self.keys = []
        for row, (figure, _low, _high) in self.bounds.items():
            if figure == "bbox_um2":
                self.keys.append((row, None))
            else:
                self.keys += [(row, (point["name"], current, offset)) for point in points
                              for current in self.currents for offset in self.offsets]

    def _violation(self, row, value):
        figure, low, high = self.bounds[row]
        scale = _scale(self.limits, row, low, high, self.block)
        value = numpy.where(numpy.isfinite(value), value, numpy.nan)
        violation = (low - value) / scale if low is not None else (value - high) / scale
        return numpy.where(numpy.isnan(violation), 1.0, violation)

    def paper(self, values):
        from . import search

        design = self.block.stacked(values, (min(self.currents), max(self.currents)))
        figures = {}
        for offset in self.offsets:
            for (point, current), values_at in self.block.evaluate_on_paper(design, self.points, self.currents,
                                                                            self.grids, offset).items():
                figures[(point, current, offset)] = values_at
        bbox = design.bbox_estimate_um2()
        columns = []
        for row, key in self.keys:
            figure = self.bounds[row][0]
            if figure == "bbox_um2":
                columns.append(self._violation(row, bbox))
            else:
                columns.append(self._violation(row, figures[key][PAPER_FIGURES.get(figure, figure)]))
        return search.Scored(numpy.asarray(design.drawn_area_um2()), numpy.column_stack(columns))

    def simulated(self, design, evaluation):
        """Violations of a simulated candidate in the paper's columns; None for a failed one."""
        if evaluation.failure:
            return None
        columns = []
        for row, key in self.keys:
            figure = self.bounds[row][0]
            if figure == "bbox_um2":
                columns.append(self._violation(row, design.bbox_estimate_um2()))
            else:
                columns.append(self._violation(row, evaluation.figures[key].get(figure, numpy.nan)))
        return numpy.array(columns, dtype=float)
