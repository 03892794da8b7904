import io
import math
from dataclasses import dataclass, field

import numpy
import pytest

from klasize import optimize, search, tables

# least x + y with x y >= 16 on a 0.01 grid: its analytic minimum is x = y = 4, area 8
SPACE = {"x": (1.0, 10.0, 0.01), "y": (1.0, 10.0, 0.01)}
LEAST = 8.0


def exact(values):
    x, y = values[:, 0], values[:, 1]
    return search.Scored(x + y, ((16 - x * y) / 16)[:, None])


def optimistic(values):
    """The same problem as a model that reads x y 10 percent high."""
    x, y = values[:, 0], values[:, 1]
    return search.Scored(x + y, ((16 - 1.1 * x * y) / 16)[:, None])


def simulate(finder, params):
    row = finder.space.row(params)
    scored = exact(row[None, :])
    return search.Simulated(row, float(scored.area[0]), scored.violations[0])


# the unit cube and its steps

def test_values_land_on_their_steps_and_integers():
    space = search.Space({"w": (0.5, 8.0, 0.01), "n": (2, 16, None)})
    values = space.values(numpy.array([[0.123456, 0.51], [1.7, -0.2]]))
    assert values.tolist() == [[1.43, 9.0], [8.0, 2.0]]
    assert space.params(values[0]) == {"w": 1.43, "n": 9}
    assert numpy.allclose(space.values(space.unit(values)), values)
    with pytest.raises(search.SearchError):
        search.Space({"w": (2.0, 2.0, 0.01)})


def test_ranking_puts_the_feasible_first_by_area_in_both_orders():
    for order in ([0, 1, 2, 3], [3, 2, 1, 0]):
        area = numpy.array([5.0, 3.0, 1.0, 2.0])[order]
        violations = numpy.array([[-0.1], [-0.2], [0.3], [0.1]])[order]
        ranked = search._rank(search.Scored(area, violations))
        assert [float(area[i]) for i in ranked] == [3.0, 5.0, 2.0, 1.0]
    # a margin turns a point just inside into one outside
    scored = search.Scored(numpy.array([3.0, 5.0]), numpy.array([[-0.001], [-0.2]]))
    assert search._rank(scored, margin=0.002)[0] == 1


# the start on the model and the corrected search

def test_the_model_start_reaches_the_analytic_least_area():
    finder = search.Search(SPACE, exact, seed=1)
    best = finder.start(8)
    first = simulate(finder, best[0])
    assert first.feasible
    assert first.area == pytest.approx(LEAST, rel=0.01)
    assert len({tuple(params.values()) for params in best}) == 8


def test_the_corrected_search_reaches_it_from_an_optimistic_model():
    finder = search.Search(SPACE, optimistic, seed=2)
    history = []
    for _ in range(8):
        history += [simulate(finder, params) for params in finder.propose(history, 8, 8)]
    # the model alone would put the least area at 2 sqrt(16/1.1) = 7.63, which is not feasible
    best = min(item.area for item in history if item.feasible)
    assert best == pytest.approx(LEAST, rel=0.01)
    assert len({tuple(item.values) for item in history}) == len(history)


def test_the_corrected_model_takes_the_error_of_the_nearest_simulated_point():
    finder = search.Search(SPACE, optimistic, seed=3)
    near = simulate(finder, {"x": 4.0, "y": 4.0})
    far = search.Simulated(numpy.array([9.0, 9.0]), 18.0, numpy.array([0.5]))
    score = finder.corrected([far, near])
    corrected = score(numpy.array([[4.01, 4.0]])).violations[0, 0]
    assert corrected == pytest.approx(exact(numpy.array([[4.01, 4.0]])).violations[0, 0], abs=1e-3)


def test_the_trust_region_grows_on_a_better_point_and_shrinks_otherwise():
    finder = search.Search(SPACE, exact, seed=1)
    good = lambda area: search.Simulated(numpy.array([1.0, 1.0]), area, numpy.array([-0.1]))
    bad = search.Simulated(numpy.array([1.0, 1.0]), 1.0, numpy.array([0.1]))
    assert finder.radius([good(9.0), bad], 2) == pytest.approx(search.RADIUS_START * search.GROW)
    assert finder.radius([good(9.0), bad, good(9.5), bad], 2) == pytest.approx(
        search.RADIUS_START * search.GROW * search.SHRINK)
    assert finder.radius([bad] * 40, 2) == search.RADIUS_LEAST


def test_a_history_with_no_figures_cannot_centre_the_search():
    finder = search.Search(SPACE, exact, seed=1)
    with pytest.raises(search.SearchError):
        finder.centre([search.Simulated(numpy.array([1.0, 1.0]), 2.0, None)])


# convergence of two seeds

@pytest.mark.parametrize("first, second, passed", [
    (100.0, 101.99, True), (101.99, 100.0, True), (100.0, 102.01, False), (102.01, 100.0, False)])
def test_convergence_just_inside_and_outside_two_percent_in_both_orders(first, second, passed):
    gap, verdict, _text = optimize.convergence(first, second)
    assert verdict is passed
    assert gap == pytest.approx(abs(first - second) / min(first, second))


@pytest.mark.parametrize("first, second", [(100.0, None), (None, 100.0), (100.0, math.nan), (100.0, 0.0)])
def test_convergence_without_a_second_area_fails(first, second):
    gap, verdict, text = optimize.convergence(first, second)
    assert gap is None and verdict is False and text


# the driver with a model search, on a problem that needs no simulation

@dataclass
class Evaluation:
    violations: numpy.ndarray
    failure: str = ""


@dataclass
class Design:
    values: numpy.ndarray

    def drawn_area_um2(self):
        return float(self.values.sum())


@dataclass
class Problem:
    paper: object = field(default=optimistic)

    def simulated(self, design, evaluation):
        return None if evaluation.failure else evaluation.violations


class Sizer:
    block = "toy"
    space = SPACE

    def problem(self):
        return Problem()

    def design(self, params):
        return Design(numpy.array([params["x"], params["y"]]))

    def evaluate(self, designs, folder, workers, library):
        return [Evaluation(exact(design.values[None, :]).violations[0]) for design in designs]

    def judge(self, trial, design, evaluation):
        trial.set_user_attr("constraints", [float(evaluation.violations[0])])
        return {"product": float(evaluation.violations[0])}


def test_the_driver_runs_the_model_search_through_the_study_and_resumes(tmp_path):
    log = io.StringIO()
    start = {"x": 10.0, "y": 10.0}
    study = optimize.open_study("toy", start, 24, 8, 1, tmp_path, method="model")
    optimize.drive(study, Sizer(), 24, 8, 1, tmp_path, workers=1, log=log, method="model")
    assert len(study.trials) == 24
    assert study.trials[0].params == start
    best = optimize.best_trial(study)
    assert best.value == pytest.approx(LEAST, rel=0.02)
    assert all(trial.user_attrs["violations"] is not None for trial in study.trials)

    again = optimize.open_study("toy", start, 32, 8, 1, tmp_path, method="model")
    optimize.drive(again, Sizer(), 32, 8, 1, tmp_path, workers=1, log=log, method="model")
    assert len(again.trials) == 32
    with pytest.raises(optimize.OptimiserError, match="other settings"):
        optimize.open_study("toy", start, 32, 8, 1, tmp_path, method="tpe")
    with pytest.raises(optimize.OptimiserError, match="unknown search"):
        optimize.drive(again, Sizer(), 40, 8, 1, tmp_path, workers=1, log=log, method="annealing")


# the device grids

def synthetic_grid(path):
    """A grid whose log current is linear in every coordinate, so that lookup and inverse are exact."""
    axes = [numpy.log(tables.GRID_LENGTHS_UM), numpy.log(tables.GRID_WIDTHS_UM), numpy.array(tables.GRID_VSB),
            tables._steps(*tables.GRID_VDS), tables._steps(*tables.GRID_VGS)]
    mesh = numpy.meshgrid(*axes, indexing="ij")
    log_ids = -12 - 0.5 * mesh[0] + 0.1 * mesh[1] - 2.0 * mesh[2] + 0.3 * mesh[3] + 20.0 * mesh[4]
    ids = numpy.exp(log_ids)
    numpy.savez(path, ids=ids, gm=20.0 * ids, gds=0.01 * ids, cgg=numpy.ones_like(ids) * 1e-15,
                cdd=numpy.zeros_like(ids), cjd=numpy.zeros_like(ids))
    return lambda l, w, vsb, vds, vgs: numpy.exp(-12 - 0.5 * numpy.log(l) + 0.1 * numpy.log(w) - 2.0 * vsb
                                                 + 0.3 * vds + 20.0 * vgs) * w


def test_grid_lookup_and_its_inverse_on_a_known_surface(tmp_path):
    truth = synthetic_grid(tmp_path / "grid.npz")
    grid = tables.Grid(tmp_path / "grid.npz")
    l, w, vsb, vds, vgs = numpy.array([0.7, 2.3]), numpy.array([1.9, 7.0]), 0.13, numpy.array([0.41, 0.9]), 0.537
    values = grid.at(l, w, vsb, vds, vgs)
    assert numpy.allclose(values["ids"], truth(l, w, vsb, vds, vgs), rtol=1e-9)
    assert numpy.allclose(values["gm"], 20.0 * values["ids"], rtol=1e-9)
    assert numpy.allclose(grid.current(l, w, vsb, vds, vgs), values["ids"], rtol=1e-12)
    assert numpy.allclose(grid.vgs(values["ids"], l, w, vsb, vds), vgs, atol=1e-9)
    # a current past the top of the sweep reads the last step
    assert grid.vgs(truth(1.0, 1.0, 0.0, 0.5, 1.3) * 10, 1.0, 1.0, 0.0, 0.5) == pytest.approx(1.3)


def test_a_missing_or_garbled_grid_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.Grid(tmp_path / "none.npz")
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_grid(tmp_path, "nmos")
    for index in range(len(tables.GRID_VSB)):
        (tmp_path / f"grid{index}.txt").write_text("v-sweep a b\n0 1 2\n")
    with pytest.raises(tables.TableError, match="garbled"):
        tables.read_grid(tmp_path, "nmos")
    (tmp_path / "grid0.txt").write_text("v-sweep a\n0 x\n")
    with pytest.raises(tables.TableError, match="unparsed"):
        tables.read_grid(tmp_path, "nmos")


# least area among the first trials

def study_of(trials):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize")
    distribution = {"x": optuna.distributions.FloatDistribution(0.0, 1.0)}
    for area, feasible, box in trials:
        study.add_trial(optuna.trial.create_trial(
            params={"x": 0.5}, distributions=distribution, value=area,
            user_attrs={"constraints": [-0.1 if feasible else 0.1], "bbox": box}))
    return study


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_after_a_count_of_trials_in_both_orders(order):
    trials = [(400.0, True, 1800.0), (300.0, False, 1700.0), (350.0, True, 1900.0), (340.0, True, 1950.0)]
    study = study_of(trials[::order])
    expected = {1: {1: 400.0, 3: 350.0, 4: 340.0}, -1: {1: 340.0, 2: 340.0, 4: 340.0}}[order]
    # the least area alone, not the tie rule that picks the design
    assert optimize.least_after(study_of([(340.0, True, 2100.0), (342.0, True, 1900.0)]), 5).value == 340.0
    for count, area in expected.items():
        assert optimize.least_after(study, count).value == area
    assert optimize.least_after(study_of([(300.0, False, 1700.0)]), 5) is None


def test_within_one_percent_the_smaller_floorplan_is_taken():
    study = study_of([(340.0, True, 2100.0), (342.0, True, 1900.0), (344.0, True, 1800.0)])
    assert optimize.best_trial(study).value == 342.0
    study = study_of([(340.0, True, 2100.0), (343.5, True, 1800.0)])
    assert optimize.best_trial(study).value == 340.0


def test_the_convergence_report_fails_without_a_feasible_second_run():
    first = study_of([(340.0, True, 1900.0)])
    second = study_of([(300.0, False, 1900.0)])
    lines, passed = optimize.convergence_lines(1, 2, optimize.best_trial(first), optimize.best_trial(second))
    assert not passed and lines[-2].startswith("CONVERGENCE FAIL")
    lines, passed = optimize.convergence_lines(1, None, optimize.best_trial(first), None)
    assert not passed and "| None | none | - |" in lines
    close = study_of([(345.0, True, 1900.0)])
    lines, passed = optimize.convergence_lines(1, 2, optimize.best_trial(first), optimize.best_trial(close))
    assert passed and lines[-2].startswith("CONVERGENCE PASS")
