"""Held current shift across supply steps, supply_step bench."""
from pathlib import Path

import numpy as np

from . import cli
from .waves import MeasureError, crossings, read_waves

COLUMNS = ["vdd", "ph1", "ixo", "ibo", "pbias", "pcas", "ncas"]
HELD_COLUMNS = ["vdd", "ph1", "ixo", "ibo"]

# runs with one path held at its level before the steps, written beside the main run
HELD = ["line", "well", "bias", "j"]
PATHS = ["line", "well", "bias", "j", "rest"]
STEP = 0.05
MIN_PLATEAU = 5e-9
SETTLE = 3e-9
EDGE = 1e-9

# lines referred to vdd are read against it
LINES = {"pbias": True, "pcas": True, "ncas": False}


def plateaus(waves):
    supply = waves["vdd"]
    groups = []
    first = 0
    for i in range(1, len(supply) + 1):
        if i == len(supply) or abs(supply[i] - supply[first]) > 0.5 * STEP:
            groups.append((first, i - 1))
            first = i

    # ramp samples form short groups and are dropped
    merged = []
    for first, last in groups:
        if waves.time[last] - waves.time[first] < MIN_PLATEAU:
            continue
        level = np.median(supply[first:last + 1])
        if merged and abs(level - merged[-1][2]) <= STEP:
            merged[-1] = (merged[-1][0], last, merged[-1][2])
        else:
            merged.append((first, last, level))
    return merged


def supply_steps(waves):
    found = []
    levels = plateaus(waves)
    for (_, last, low), (first, _, high) in zip(levels, levels[1:]):
        span = slice(last, first + 1)
        level = waves["vdd"][span] - 0.5 * (low + high)
        times = crossings(waves.time[span], level, high > low)
        if not times.size:
            raise MeasureError(
                f"{waves.path}: supply step at {waves.time[last]:.6g} s has no clean edge")
        found.append(times[0])
    return found


def period(waves):
    rises = waves.windows("ph1")[0]
    if len(rises) < 3:
        raise MeasureError(f"{waves.path}: too few ph1 windows to find the clock period")
    return float(np.median(np.diff(rises)))


def excursion(waves, name, step, read, clock):
    # each sample is read against the same clock phase before the step, so the clock's own
    # kicks cancel
    inside = (waves.time > step + SETTLE) & (waves.time < read)
    times = np.concatenate(([step + SETTLE], waves.time[inside], [read]))
    earlier = times - clock * (np.floor((times - step + EDGE) / clock) + 1)
    line = waves.at(name, times) - waves.at(name, earlier)
    if LINES[name]:
        line -= waves.at("vdd", times) - waves.at("vdd", earlier)
    return line[np.argmax(np.abs(line))]


def reading_times(waves, step):
    ends = waves.ends("ph1")
    before = ends[ends < step]
    after = ends[ends >= step + SETTLE]
    if not before.size or not after.size:
        raise MeasureError(
            f"{waves.path}: no ph1 on both sides of the step at {step * 1e9:.4g} ns")
    return [before[-1], after[0]]


def held_shift(waves, step, a):
    """Signed change of the held output across one step, in % of A."""
    times = reading_times(waves, step)
    out = waves.at("ixo", times) + waves.at("ibo", times)
    return 100 * (out[1] - out[0]) / a


def holding_cell(waves, step):
    # cell 2 holds while ph1 is high, cell 1 while ph2 is
    return 2 if waves.level("ph1", [step])[0] else 1


def path_shares(total, held):
    """Each path's share of a shift, from the runs that held one path each."""
    shares = {
        "line": total - held["line"],
        "well": total - held["well"],
        "bias": total - held["bias"],
        "j": held["bias"] - held["j"],
    }
    shares["rest"] = total - sum(shares.values())
    return shares


def measure(waves, a, held_runs):
    if a <= 0:
        raise MeasureError("A must be positive")
    found = supply_steps(waves)
    if not found:
        raise MeasureError(f"{waves.path}: no supply step found")
    clock = period(waves)

    shifts = []
    lines = {name: [] for name in LINES}
    for step in found:
        shifts.append(held_shift(waves, step, a))
        after = reading_times(waves, step)[1]
        for name in LINES:
            lines[name].append(1e3 * excursion(waves, name, step, after, clock))

    figures = {"hold_shift_pct": max(np.abs(shifts)), "steps": len(shifts)}
    for name, values in lines.items():
        figures[f"{name}_mv"] = max(np.abs(values))

    # shares at the largest shift in each cell's hold; what the bias lines and J leave is the part
    # that the quiet hold rail is there to remove
    cells = [holding_cell(waves, step) for step in found]
    rail = []
    for cell in (1, 2):
        steps = [k for k, c in enumerate(cells) if c == cell]
        if not steps:
            raise MeasureError(f"{waves.path}: no supply step while cell {cell} holds")
        worst = max(steps, key=lambda k: abs(shifts[k]))
        step = found[worst]
        held = {}
        for path, run in held_runs.items():
            steps_held = supply_steps(run)
            if len(steps_held) != len(found):
                raise MeasureError(
                    f"{run.path}: {len(steps_held)} supply steps against {len(found)} in the main run")
            held[path] = held_shift(run, steps_held[worst], a)
        figures[f"cell{cell}_step"] = worst + 1
        figures[f"cell{cell}_shift_pct"] = shifts[worst]
        shares = path_shares(shifts[worst], held)
        for path, share in shares.items():
            figures[f"cell{cell}_{path}_pct"] = share
        rail.append(abs(shifts[worst] - shares["bias"] - shares["j"]))
    figures["rail_pct"] = max(rail)

    for k, shift in enumerate(shifts, 1):
        figures[f"shift_{k}_pct"] = abs(shift)
        for name, values in lines.items():
            figures[f"{name}_{k}_mv"] = values[k - 1]
    return figures


def held_path(path, name):
    path = Path(path)
    return path.with_name(f"{path.stem}_{name}{path.suffix}")


def main():
    parser = cli.parser("supply", "Held current shift across supply steps.")
    parser.add_argument("--a", type=float, default=1e-5)
    parser.add_argument("file")
    args = parser.parse_args()
    held = {name: read_waves(held_path(args.file, name), HELD_COLUMNS) for name in HELD}
    cli.report(measure(read_waves(args.file, COLUMNS), args.a, held))


if __name__ == "__main__":
    cli.run("supply", main)
