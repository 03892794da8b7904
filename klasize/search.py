import math
from dataclasses import dataclass

import numpy

# cross-entropy search of the model: samples a pass, passes, and the share kept as elites, over the
# whole space at the start and inside the trust region for each batch
POPULATION = 1024
PASSES = 24
REGION_POPULATION = 512
REGION_PASSES = 20
ELITE_SHARE = 0.08
SMOOTHING = 0.7
RESTARTS = 3
# trust region in the unit cube of the search space
RADIUS_START = 0.15
RADIUS_LEAST = 0.02
STEPS_IN_REGION = 1.5
RADIUS_MOST = 0.4
GROW = 1.5
SHRINK = 0.6
# margins held below the uncorrected model in the first batch, one candidate each, repeated as needed
START_MARGINS = [0.0, 0.01, 0.02, 0.03, 0.05, 0.08, 0.12, 0.2]
# margins held below the corrected model, as multiples of its last error, one candidate each
MARGIN_STEPS = [0.0, 0.0, 0.25, 0.5, 1.0, 1.5, 2.0, 3.0]


class SearchError(Exception):
    pass


class Space:
    """A box of named parameters, each on its step or an integer, mapped to and from the unit cube."""

    def __init__(self, space):
        self.names = list(space)
        self.low = numpy.array([space[name][0] for name in self.names], dtype=float)
        self.high = numpy.array([space[name][1] for name in self.names], dtype=float)
        self.step = numpy.array([space[name][2] or 1 for name in self.names], dtype=float)
        self.integer = numpy.array([space[name][2] is None for name in self.names])
        if numpy.any(self.high <= self.low):
            raise SearchError("every parameter needs a range with high above low")

    @property
    def size(self):
        return len(self.names)

    def values(self, unit):
        """Parameter values on their steps for points of the unit cube, one row a point."""
        unit = numpy.clip(numpy.atleast_2d(unit), 0.0, 1.0)
        raw = self.low + unit * (self.high - self.low)
        values = self.low + numpy.round((raw - self.low) / self.step) * self.step
        return numpy.round(numpy.clip(values, self.low, self.high), 6)

    def unit(self, values):
        return (numpy.atleast_2d(values) - self.low) / (self.high - self.low)

    def params(self, row):
        return {name: int(value) if integer else float(value)
                for name, value, integer in zip(self.names, row, self.integer)}

    def row(self, params):
        return numpy.array([float(params[name]) for name in self.names])


@dataclass
class Scored:
    """Objective and normalised violations (at most 0 is met) of points, one row a point."""
    area: numpy.ndarray
    violations: numpy.ndarray

    def worst(self, margin=0.0):
        return self.violations.max(axis=1) + margin


def _rank(scored, margin=0.0):
    """Order of points: those that meet every constraint by least area, then the rest by total violation."""
    worst = scored.worst(margin)
    excess = numpy.where(scored.violations + margin > 0, scored.violations + margin, 0.0).sum(axis=1)
    feasible = worst <= 0
    key = numpy.where(feasible, scored.area, 1e12 + excess)
    return numpy.argsort(key, kind="stable")


def cross_entropy(space, score, rng, mean, spread, lower=0.0, upper=1.0, passes=PASSES, population=POPULATION):
    """Least-area points of a model by the cross-entropy method inside a box of the unit cube.

    Returns every point drawn, in unit coordinates and as values, with their scores.
    """
    mean = numpy.clip(numpy.array(mean, dtype=float), lower, upper)
    spread = numpy.broadcast_to(numpy.array(spread, dtype=float), mean.shape).copy()
    elites = max(2, int(population * ELITE_SHARE))
    drawn, scores = [], []
    for _ in range(passes):
        unit = numpy.clip(mean + spread * rng.standard_normal((population, space.size)), lower, upper)
        values = space.values(unit)
        scored = score(values)
        drawn.append(values)
        scores.append(scored)
        best = space.unit(values[_rank(scored)[:elites]])
        mean = SMOOTHING * best.mean(axis=0) + (1 - SMOOTHING) * mean
        # the spread never falls below half a step, where every draw would snap to the same value
        floor = 0.5 * space.step / (space.high - space.low)
        spread = numpy.maximum(SMOOTHING * best.std(axis=0) + (1 - SMOOTHING) * spread, floor)
    values = numpy.vstack(drawn)
    scored = Scored(numpy.concatenate([item.area for item in scores]),
                    numpy.vstack([item.violations for item in scores]))
    return values, scored


def distinct(values, taken):
    """Rows of values not yet in taken (a set of tuples), in order, each once."""
    kept = []
    for row in values:
        key = tuple(numpy.round(row, 6))
        if key in taken:
            continue
        taken.add(key)
        kept.append(row)
    return kept


@dataclass
class Simulated:
    """One candidate that ngspice has run: its values, area and violations (None for a failed run)."""
    values: numpy.ndarray
    area: float
    violations: numpy.ndarray | None

    @property
    def feasible(self):
        return self.violations is not None and bool(numpy.all(self.violations <= 0))


class Search:
    """Least area by the equation model, corrected by the simulations already run inside a trust region.

    paper(values) gives the model's Scored for rows of values; the violations of a simulated
    candidate come in the same columns. The correction at a point is the difference between
    simulation and model at the nearest simulated candidate.
    """

    def __init__(self, space, paper, seed):
        self.space = Space(space)
        self.paper = paper
        self.seed = seed

    def rng(self, salt):
        return numpy.random.default_rng([self.seed, salt])

    def start(self, count):
        """The model's least-area points over the whole space, from several restarts, at a ladder of margins
        because the uncorrected model's error is not known yet."""
        drawn = [cross_entropy(self.space, self.paper, self.rng(restart), numpy.full(self.space.size, 0.5), 0.3)
                 for restart in range(RESTARTS)]
        values = numpy.vstack([item[0] for item in drawn])
        scored = Scored(numpy.concatenate([item[1].area for item in drawn]),
                        numpy.vstack([item[1].violations for item in drawn]))
        picked, taken = [], set()
        for margin in numpy.resize(START_MARGINS, count):
            for row in values[_rank(scored, margin=margin)]:
                if distinct([row], taken):
                    picked.append(row)
                    break
        return [self.space.params(row) for row in picked[:count]]

    def corrected(self, history):
        """The model with each point moved by the error of the nearest simulated candidate."""
        known = [item for item in history if item.violations is not None]
        if not known:
            return self.paper
        units = self.space.unit(numpy.array([item.values for item in known]))
        errors = numpy.array([item.violations for item in known]) - self.paper(
            numpy.array([item.values for item in known])).violations

        def score(values):
            model = self.paper(values)
            distance = ((self.space.unit(values)[:, None, :] - units[None, :, :]) ** 2).sum(axis=2)
            nearest = numpy.argmin(distance, axis=1)
            return Scored(model.area, model.violations + errors[nearest])

        return score

    def centre(self, history):
        """The least-area candidate that met every constraint, or else the one nearest to meeting them."""
        feasible = [item for item in history if item.feasible]
        if feasible:
            return min(feasible, key=lambda item: item.area)
        known = [item for item in history if item.violations is not None]
        if not known:
            raise SearchError("no simulated candidate has figures to centre the search on")
        return min(known, key=lambda item: float(numpy.where(item.violations > 0, item.violations, 0).sum()))

    def radius(self, history, batch):
        """The trust region's half width after the batches so far: grown on a better point, shrunk otherwise."""
        radius = RADIUS_START
        best = math.inf
        for start in range(0, len(history), batch):
            chunk = history[start:start + batch]
            least = min((item.area for item in chunk if item.feasible), default=math.inf)
            if least < best:
                best = least
                radius = min(radius * GROW, RADIUS_MOST)
            else:
                radius = max(radius * SHRINK, RADIUS_LEAST)
        return radius

    def error_scale(self, history, batch):
        """The corrected model's typical error on the last batch, before that batch corrected it."""
        if len(history) <= batch:
            return 0.01
        before, last = history[:-batch], history[-batch:]
        score = self.corrected(before)
        known = [item for item in last if item.violations is not None]
        if not known:
            return 0.01
        predicted = score(numpy.array([item.values for item in known])).violations
        actual = numpy.array([item.violations for item in known])
        binding = numpy.abs(actual) < 0.05
        spread = numpy.abs(predicted - actual)[binding]
        return float(numpy.median(spread)) if spread.size else 0.01

    def propose(self, history, count, batch):
        """count new candidates: the corrected model's least area inside the trust region, at a ladder of margins."""
        if not history:
            return self.start(count)
        centre = self.space.unit(self.centre(history).values)[0]
        radius = self.radius(history, batch)
        scale = self.error_scale(history, batch)
        score = self.corrected(history)
        taken = {tuple(numpy.round(item.values, 6)) for item in history}
        # an integer or a coarse step stays movable by one step however small the region gets
        width = numpy.maximum(radius, STEPS_IN_REGION * self.space.step / (self.space.high - self.space.low))
        lower, upper = numpy.clip(centre - width, 0, 1), numpy.clip(centre + width, 0, 1)
        rng = self.rng(1000 + len(history))
        values, scored = cross_entropy(self.space, score, rng, centre, width / 2, lower, upper,
                                       passes=REGION_PASSES, population=REGION_POPULATION)
        picked = []
        # one candidate a batch is the corrected model's least area over the whole space, which can
        # lead the region out of a basin that it would not leave by small steps
        wide, wide_scored = cross_entropy(self.space, score, self.rng(2000 + len(history)),
                                          numpy.full(self.space.size, 0.5), 0.3,
                                          passes=REGION_PASSES, population=REGION_POPULATION)
        for row in wide[_rank(wide_scored, margin=scale)]:
            if distinct([row], taken):
                picked.append(row)
                break
        for step in MARGIN_STEPS:
            if len(picked) >= count:
                break
            for row in values[_rank(scored, margin=step * scale)]:
                if distinct([row], taken):
                    picked.append(row)
                    break
        if len(picked) < count:
            order = _rank(scored, margin=scale)
            pool = values[order[:max(4 * count, 64)]]
            rng.shuffle(pool)
            picked += distinct(pool, taken)[:count - len(picked)]
        return [self.space.params(row) for row in picked[:count]]
