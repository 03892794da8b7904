import argparse
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, ngspice, spec
from .blocks import OP_AMPS, opamp

NETLIST = "build/extracted/{block}.spice"
DESIGN = "designs/{block}.toml"
LIMITS = "signoff/{block}.limits.toml"
WORK = "build/mc/{block}"


class MonteCarloError(Exception):
    pass


def offset_deck(netlist_path, corner, samples, seed, block=opamp):
    """The dc bench with one follower a sample, drawn from the mismatch library under a fixed seed."""
    if samples < 2:
        raise MonteCarloError("a sigma needs at least 2 samples")
    copies = [(f"s{index:04d}", block.BLOCK, None) for index in range(samples)]
    deck = block.BENCHES["dc"].deck(copies)
    # set rndseed does not repeat a draw; .option seed does
    header = kit.corner_header(corner, mismatch=True)
    header += f".option seed={seed}\n.param ibias=10u\n.include {Path(netlist_path).resolve()}\n"
    return ngspice.with_header(deck, header), [tag for tag, _cell, _ibias in copies]


def offsets(netlist_path, corner, samples, seed, folder, block=opamp):
    deck, tags = offset_deck(netlist_path, corner, samples, seed, block)
    result = ngspice.run(deck, folder, timeout=3600)
    copies, shared = ngspice.split(result, tags, ["vos_mv"])
    if shared:
        raise MonteCarloError(f"Monte Carlo deck failed: {'; '.join(shared)}")
    failed = {tag: reason for tag, reason in copies.items() if isinstance(reason, str)}
    if failed:
        tag, reason = next(iter(failed.items()))
        raise MonteCarloError(f"{len(failed)} of {samples} samples failed, first {tag}: {reason}")
    return [copies[tag]["vos_mv"] for tag in tags]


def sigma(values):
    """Sample standard deviation and its standard error."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MonteCarloError("a sigma needs at least 2 finite samples")
    spread = statistics.stdev(values)
    return spread, spread / math.sqrt(2 * (len(values) - 1))


# calibration run of the offset model
SIGMA_MAX_MV = 1.8
MODEL_TOLERANCE = 0.05
CALIBRATION_SAMPLES = 500
DECK_SAMPLES = 100
MAX_DECKS_AT_ONCE = 2
# share of distinct sample values below which mismatch or the seed is taken as not in effect
DISTINCT_MIN = 0.99

SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.I | re.M)


def check_netlist(path, block=opamp):
    """The file must hold the block's subcircuit with the schematic's port order."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: netlist is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"{path}: cannot be read: {error}") from None
    found = [(name, ports.split()) for name, ports in SUBCKT.findall(text) if name.lower() == block.BLOCK]
    if len(found) != 1:
        raise MonteCarloError(f"{path}: expected one .subckt {block.BLOCK}, found {len(found)}")
    ports = [port.upper() for port in found[0][1]]
    if ports != block.PORTS:
        raise MonteCarloError(f"{path}: ports {' '.join(ports)} are not {' '.join(block.PORTS)}")
    if not re.search(r"^[ \t]*\.ends\b", text, re.I | re.M):
        raise MonteCarloError(f"{path}: .subckt {block.BLOCK} has no .ends")
    return path


def deck_seeds(seed, samples, per_deck=DECK_SAMPLES):
    """Sample count and fixed seed of each deck of a split run."""
    if samples < 2 or per_deck < 2:
        raise MonteCarloError("a sigma needs at least 2 samples a deck")
    counts = []
    left = samples
    while left > 0:
        count = min(per_deck, left)
        counts.append(count)
        left -= count
    # a short last deck is merged so that every deck can give a sigma
    if len(counts) > 1 and counts[-1] < 2:
        last = counts.pop()
        counts[-1] += last
    return [(count, seed * 1000 + index) for index, count in enumerate(counts)]


def split_offsets(netlist_path, corner, samples, seed, folder, per_deck=DECK_SAMPLES, workers=MAX_DECKS_AT_ONCE,
                  block=opamp):
    """Offsets of every sample over several decks, each with its own fixed seed."""
    netlist_path = check_netlist(netlist_path, block)
    plan = deck_seeds(seed, samples, per_deck)
    folder = Path(folder)

    def one(job):
        index, (count, deck_seed) = job
        return offsets(netlist_path, corner, count, deck_seed, folder / f"deck{index:02d}", block)

    workers = max(1, min(workers, MAX_DECKS_AT_ONCE))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        groups = list(pool.map(one, enumerate(plan)))
    values = [value for group in groups for value in group]
    check_distinct(values)
    return values, plan


def check_distinct(values):
    distinct = len(set(values))
    if distinct < DISTINCT_MIN * len(values):
        raise MonteCarloError(f"only {distinct} of {len(values)} samples differ: mismatch or the seed is not in effect")


def model_sigma_mv(design, corner, folder, block=opamp):
    """The offset model on the schematic's operating point at the design's IBIAS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{block.BLOCK}.spice"
    netlist_path.write_text(block.netlist(design, generator=f"klasize mc {block.BLOCK}"))
    op = block.operating_point(design, corner, netlist_path, folder / "op", ibias=design.ibias_ua * 1e-6)
    return block.offset_sigma(design, op) * 1e3


def judge(measured_mv, model_mv, samples):
    """Misses of the Monte Carlo sigma and of the model against it; an unusable figure is a miss."""
    misses = []
    if samples < CALIBRATION_SAMPLES:
        misses.append(f"{samples} samples are too few to calibrate the model, {CALIBRATION_SAMPLES} are needed")
    if not (math.isfinite(measured_mv) and measured_mv > 0):
        return misses + [f"Monte Carlo sigma {measured_mv} mV is not a spread"]
    if not (math.isfinite(model_mv) and model_mv > 0):
        return misses + [f"model figure {model_mv} mV is not a sigma"]
    if measured_mv > SIGMA_MAX_MV:
        misses.append(f"sigma {measured_mv:.4g} mV is over {SIGMA_MAX_MV:g} mV")
    ratio = model_mv / measured_mv
    if abs(ratio - 1) > MODEL_TOLERANCE:
        misses.append(f"model/sigma {ratio:.4f} is outside 1 +- {MODEL_TOLERANCE:g}")
    return misses


def command(args):
    started = time.monotonic()
    block = OP_AMPS[args.block]
    netlist = args.netlist or NETLIST.format(block=args.block)
    limits_path = args.limits or LIMITS.format(block=args.block)
    work = Path(getattr(args, "work", None) or WORK.format(block=args.block))
    try:
        limits = spec.read(limits_path)
        corners = {corner["name"]: corner for corner in limits.points()}
        if args.corner not in corners:
            raise MonteCarloError(f"corner {args.corner!r} is not in {limits_path}")
        corner = corners[args.corner]
        design = block.load(args.design or DESIGN.format(block=args.block))
        values, plan = split_offsets(netlist, corner, args.samples, args.seed, work / "samples",
                                     args.per_deck, args.workers, block)
        measured, error = sigma(values)
        model_mv = model_sigma_mv(design, corner, work / "model", block)
    except (MonteCarloError, spec.SpecError, opamp.DesignError, kit.KitError, ngspice.SimulationError) as error:
        print(f"klasize mc: {error}", file=sys.stderr)
        print("MC FAILED")
        return 2
    elapsed = time.monotonic() - started

    misses = judge(measured, model_mv, len(values))
    mean = statistics.fmean(values)
    lines = [
        f"netlist {netlist}, corner {args.corner}, IBIAS {design.ibias_ua:g} uA",
        f"samples {len(values)} in {len(plan)} decks, seeds {' '.join(str(seed) for _count, seed in plan)}",
        f"vos_mv sigma {measured:.4f} mV, standard error {error:.4f} mV, mean {mean:.4f} mV",
        f"offset model {model_mv:.4f} mV",
        f"model/sigma {model_mv / measured:.4f} (limit 1 +- {MODEL_TOLERANCE:g}), sigma limit {SIGMA_MAX_MV:g} mV",
        f"run time {elapsed:.0f} s",
    ]
    verdict = "MC PASS" if not misses else "MC MISS: " + "; ".join(misses)
    text = "\n".join(lines + [verdict]) + "\n"
    work.mkdir(parents=True, exist_ok=True)
    (work / "report.txt").write_text(f"# written by klasize mc {args.block}\n" + text)
    (work / "values.txt").write_text(f"# written by klasize mc {args.block}: vos_mv of each sample\n"
                                     + "\n".join(f"{value:.7g}" for value in values) + "\n")
    print(text, end="")
    return 1 if misses else 0


def register(subparsers):
    sub = subparsers.add_parser("mc", help="offset sigma by Monte Carlo mismatch, held against the offset model")
    sub.add_argument("block", choices=list(OP_AMPS))
    sub.add_argument("--netlist", default=None, help=f"default {NETLIST}")
    sub.add_argument("--samples", type=int, default=500)
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--limits", default=None, help=f"default {LIMITS}")
    sub.add_argument("--design", default=None, help=f"default {DESIGN}")
    # the top-level parser fills a work folder of None with the sizer's, so this one is left unset
    sub.add_argument("--work", default=argparse.SUPPRESS, help=f"default {WORK}")
    sub.add_argument("--per-deck", type=int, default=DECK_SAMPLES)
    sub.add_argument("--workers", type=int, default=MAX_DECKS_AT_ONCE, help=f"decks at once, at most {MAX_DECKS_AT_ONCE}")
    sub.set_defaults(run=command)
