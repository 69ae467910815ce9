"""Settling of cell 1 and cell 2 after a full-scale step, settling bench."""
import math

import numpy as np

from . import cli
from .waves import END_MARGIN, MeasureError, crossings, read_waves

COLUMNS = ["ph1", "ph2", "iin", "ixo", "ibo", "vdd"]
LIMIT = 0.5
EDGE_SLACK = 1e-9
RESOLUTION = 1e-12
FLOOR = 1e-12


def steps(waves):
    current = waves["iin"]
    top, bottom = current.max(), current.min()
    if top - bottom < 1e-9:
        raise MeasureError(f"{waves.path}: iin never steps")
    level = current - 0.5 * (top + bottom)
    times = np.sort(np.concatenate((
        crossings(waves.time, level, True), crossings(waves.time, level, False))))

    # input levels from the middle of each plateau
    bounds = np.concatenate(([waves.time[0]], times, [waves.time[-1]]))
    levels = waves.at("iin", 0.5 * (bounds[:-1] + bounds[1:]))
    following = np.append(times[1:], np.inf)
    return [(times[i], levels[i], levels[i + 1], following[i]) for i in range(len(times))]


def error_pct(waves, falls, first, step, following, swing):
    last = np.flatnonzero(falls < following)
    if first >= len(falls) or not last.size or last[-1] <= first:
        raise MeasureError(
            f"{waves.path}: too few ph1 windows after the step at {step * 1e9:.4g} ns")
    ends = falls[[first, last[-1]]] - END_MARGIN
    out = waves.at("ixo", ends) + waves.at("ibo", ends)
    return 100 * abs(out[0] - out[1]) / (0.5 * swing)


def cell1_trials(waves):
    rises, falls = waves.windows("ph1")
    trials = []
    for step, before, after, following in steps(waves):
        inside = np.flatnonzero((rises < step) & (step < falls))
        if not inside.size:
            raise MeasureError(
                f"{waves.path}: step at {step * 1e9:.4g} ns does not land inside ph1")
        window = inside[0]
        error = error_pct(waves, falls, window + 1, step, following, abs(after - before))
        trials.append((falls[window] - step, error))
    return trials


def cell2_trials(waves):
    rises, falls = waves.windows("ph1")
    hold_rises, hold_falls = waves.windows("ph2")
    trials = []
    for step, before, after, following in steps(waves):
        later = np.flatnonzero(hold_rises > step)
        if not later.size:
            raise MeasureError(f"{waves.path}: no ph2 after the step at {step * 1e9:.4g} ns")
        hold = later[0]

        # cell 1 must have tracked a whole ph1 before this ph2
        full = (rises >= step - EDGE_SLACK) & (falls <= hold_rises[hold])
        if not full.any():
            raise MeasureError(
                f"{waves.path}: step at {step * 1e9:.4g} ns does not land before a ph1")

        first = np.flatnonzero(rises > hold_falls[hold])
        first = first[0] if first.size else len(falls)
        error = error_pct(waves, falls, first, step, following, abs(after - before))
        trials.append((hold_falls[hold] - hold_rises[hold], error))
    return trials


def settle_time(trials):
    if not trials:
        raise MeasureError("no steps found")
    trials = sorted((round(time / RESOLUTION) * RESOLUTION, error) for time, error in trials)
    missed = [i for i, (_, error) in enumerate(trials) if error > LIMIT]
    if not missed:
        return trials[0][0]

    if missed[-1] + 1 < len(trials):
        (short, high), (long, low) = trials[missed[-1]], trials[missed[-1] + 1]
    else:
        # worst error at each of the two longest trial lengths
        worst = {}
        for time, error in trials:
            worst[time] = max(error, worst.get(time, 0.0))
        if len(worst) < 2:
            raise MeasureError("one trial length cannot be extrapolated")
        (short, high), (long, low) = sorted(worst.items())[-2:]
        if low >= high:
            raise MeasureError("error does not decrease at the longest trials")

    slope = (math.log(max(low, FLOOR)) - math.log(high)) / (long - short)
    return short + (math.log(LIMIT) - math.log(high)) / slope


def longest_error(trials):
    longest = max(round(time / RESOLUTION) for time, _ in trials)
    return max(error for time, error in trials if round(time / RESOLUTION) == longest)


def main():
    parser = cli.parser("settling", "Settling of cell 1 and cell 2 after a full-scale step.")
    parser.add_argument("--cell1", help="cell 1 trials in a file of their own")
    parser.add_argument("--cell2", help="cell 2 trials in a file of their own")
    parser.add_argument("--split", type=float,
                        help="one file: cell 1 trials before this time, cell 2 trials after it")
    parser.add_argument("file", nargs="?")
    args = parser.parse_args()

    if args.split is not None:
        if args.file is None or args.cell1 or args.cell2:
            parser.error("--split takes one file and neither --cell1 nor --cell2")
        waves = read_waves(args.file, COLUMNS)
        cell1 = waves.window(waves.time[0], args.split)
        cell2 = waves.window(args.split, np.inf)
    else:
        if args.file is not None or not (args.cell1 and args.cell2):
            parser.error("give --cell1 and --cell2, or one file with --split")
        cell1 = read_waves(args.cell1, COLUMNS)
        cell2 = read_waves(args.cell2, COLUMNS)

    first = cell1_trials(cell1)
    second = cell2_trials(cell2)
    settle1, settle2 = settle_time(first), settle_time(second)
    cli.report({
        "settle_ns": 1e9 * max(settle1, settle2),
        "settle1_ns": 1e9 * settle1,
        "settle2_ns": 1e9 * settle2,
        "err1_max_pct": longest_error(first),
        "err2_max_pct": longest_error(second),
    })


if __name__ == "__main__":
    cli.run("settling", main)
