"""Settling of cell 1 and cell 2 after a full-scale step, settling bench."""
import math

import numpy as np

from . import cli
from .waves import END_MARGIN, MeasureError, crossings, read_waves

COLUMNS = ["ph1", "ph2", "rsk", "iin", "ixo", "ibo", "vdd"]
OUTPUTS = {"xo": "ixo", "bo": "ibo"}
LIMIT = 0.5
EDGE_SLACK = 1e-9
SAME_LENGTH = 0.5e-9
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


def errors(waves, first, step, following, swing):
    # the first read after the trial against the last read before the next step
    falls = waves.windows("ph1")[1]
    last = np.flatnonzero(falls < following)
    if first >= len(falls) or not last.size or last[-1] <= first:
        raise MeasureError(
            f"{waves.path}: too few ph1 windows after the step at {step * 1e9:.4g} ns")
    ends = falls[[first, last[-1]]] - END_MARGIN
    found = {}
    for output, column in OUTPUTS.items():
        out = waves.at(column, ends)
        found[output] = 100 * abs(out[0] - out[1]) / (0.5 * swing)
    return found


def cell1_trials(waves):
    track_rises, track_falls = waves.windows("rsk")
    rises, falls = waves.windows("ph1")
    trials = []
    for step, before, after, following in steps(waves):
        later = np.flatnonzero(track_falls > step)
        if not later.size:
            raise MeasureError(f"{waves.path}: no track window after the step at {step * 1e9:.4g} ns")
        window = later[0]
        start, end = track_rises[window], track_falls[window]
        inside = (rises <= start) & (falls >= end - EDGE_SLACK)
        if not inside.any():
            raise MeasureError(
                f"{waves.path}: the track window after the step at {step * 1e9:.4g} ns "
                "does not lie in ph1")
        first = np.flatnonzero(rises > end)
        first = first[0] if first.size else len(rises)
        track = end - max(step, start)
        trials.append((track, errors(waves, first, step, following, abs(after - before))))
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
        track = hold_falls[hold] - hold_rises[hold]
        trials.append((track, errors(waves, first, step, following, abs(after - before))))
    return trials


def lengths(trials):
    # trials of one nominal length differ by the clock's edge jitter, so nearby ones are one
    # length, taken at its shortest
    groups = []
    for time, error in sorted(trials):
        if groups and time - groups[-1][0] < SAME_LENGTH:
            groups[-1][1] = max(groups[-1][1], error)
        else:
            groups.append([time, error])
    return groups


def settle_time(trials, label="cell"):
    if not trials:
        raise MeasureError("no steps found")
    worst = lengths(trials)
    missed = [i for i, (_, error) in enumerate(worst) if error > LIMIT]
    if not missed:
        return worst[0][0]
    if missed[-1] == len(worst) - 1:
        raise MeasureError(
            f"{label} is {worst[-1][1]:.3g}% of A from its settled value after its "
            f"longest window, {worst[-1][0] * 1e9:.4g} ns")

    # log-linear between the last miss and the next length, both inside the tried windows
    (short, high), (long, low) = worst[missed[-1]], worst[missed[-1] + 1]
    slope = (math.log(max(low, FLOOR)) - math.log(high)) / (long - short)
    return short + (math.log(LIMIT) - math.log(high)) / slope


def longest_error(trials, output):
    return lengths([(time, error[output]) for time, error in trials])[-1][1]


def main():
    parser = cli.parser("settling", "Settling of cell 1 and cell 2 after a full-scale step.")
    parser.add_argument("--cell1", help="cell 1 trials in a file of their own")
    parser.add_argument("--cell2", help="cell 2 trials in a file of their own")
    parser.add_argument("--split", type=float,
                        help="one file: cell 1 trials before this time, cell 2 trials after it")
    parser.add_argument("--trials", type=cli.count, required=True,
                        help="steps the bench makes for each cell")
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

    figures = {}
    errors_found = {}
    failures = []
    for cell, trials in ((1, cell1_trials(cell1)), (2, cell2_trials(cell2))):
        if len(trials) != args.trials:
            raise MeasureError(
                f"cell {cell}: {len(trials)} steps where the bench makes {args.trials}")
        figures[f"window{cell}_ns"] = 1e9 * lengths([(time, 0.0) for time, _ in trials])[-1][0]
        for output in OUTPUTS:
            pairs = [(time, error[output]) for time, error in trials]
            try:
                figures[f"settle{cell}_{output}_ns"] = 1e9 * settle_time(
                    pairs, f"cell {cell} {output}")
            except MeasureError as error:
                failures.append(str(error))
            errors_found[f"err{cell}_{output}_pct"] = longest_error(trials, output)
    if failures:
        raise MeasureError("; ".join(failures))
    times = [value for name, value in figures.items() if name.startswith("settle")]
    cli.report({"settle_ns": max(times), **figures, **errors_found})

if __name__ == "__main__":
    cli.run("settling", main)
