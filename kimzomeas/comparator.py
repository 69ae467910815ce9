"""Comparator thresholds from two-way ramps, and decisions on large and small inputs."""
import argparse

import numpy as np

from . import cli
from .waves import MeasureError, read_waves

COLUMNS = ["ph1", "ixo", "dout", "vdd"]


def segment(times, x, decisions, span, name, path):
    start, stop = span
    if stop <= start:
        raise MeasureError(f"{path}: the {name} segment is empty ({start:.6g} s to {stop:.6g} s)")
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: fewer than two decisions in the {name} segment")
    return times[inside], x[inside], decisions[inside]


def first_error(times, x):
    return f"first at {times[0]:.6g} s, x = {x[0]:.4g} A"


def threshold(times, x, decisions, rising, path):
    name = "up" if rising else "down"
    steps = np.diff(x)
    if np.any(steps <= 0 if rising else steps >= 0):
        raise MeasureError(f"{path}: the {name} ramp does not {'rise' if rising else 'fall'} "
                           f"at every step")

    # in time order an up ramp must read 0...0 1...1, a down ramp 1...1 0...0
    before, after = (0, 1) if rising else (1, 0)
    if decisions[0] == after and decisions[-1] == before:
        raise MeasureError(f"{path}: dout falls as the input rises")
    if decisions[0] == after:
        raise MeasureError(f"{path}: the {name} ramp starts beyond the threshold")
    if decisions[-1] == before:
        raise MeasureError(f"{path}: the {name} ramp ends before the threshold")
    turn = np.flatnonzero(decisions == after)[0]
    wrong = np.flatnonzero(decisions[turn:] == before) + turn
    if wrong.size:
        raise MeasureError(f"{path}: {wrong.size} decisions out of order on the {name} ramp, "
                           + first_error(times[wrong], x[wrong]))
    return 0.5 * (x[turn - 1] + x[turn])


def measure(waves, a, up, down, pattern):
    if a <= 0:
        raise MeasureError("A must be positive")
    times = waves.ends("ph1")
    x = waves.at("ixo", times)
    decisions = waves.level("dout", times)

    rise = threshold(*segment(times, x, decisions, up, "up", waves.path), True, waves.path)
    fall = threshold(*segment(times, x, decisions, down, "down", waves.path), False, waves.path)

    # the hysteresis band between the two thresholds may decide either way
    times, x, decisions = segment(times, x, decisions, pattern, "pattern", waves.path)
    high, low = x > max(rise, fall), x < min(rise, fall)
    if not high.any() or not low.any():
        raise MeasureError(f"{waves.path}: the pattern does not cross the thresholds")
    wrong = np.flatnonzero((high & (decisions == 0)) | (low & (decisions == 1)))
    if wrong.size:
        raise MeasureError(f"{waves.path}: {wrong.size} decisions out of order in the pattern, "
                           + first_error(times[wrong], x[wrong]))

    return {
        "offset_pct": 100 * 0.5 * (rise + fall) / a,
        "hysteresis_pct": 100 * (rise - fall) / a,
        "order_errors": 0,
    }


def span(text):
    try:
        start, stop = (float(value) for value in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not START:STOP in seconds: {text}") from None
    return start, stop


def main():
    parser = cli.parser("comparator", "Comparator offset and hysteresis from two-way ramps.")
    parser.add_argument("--a", type=float, default=1e-5)
    parser.add_argument("--up", type=span, required=True, help="START:STOP of the up ramp's decisions")
    parser.add_argument("--down", type=span, required=True, help="START:STOP of the down ramp's decisions")
    parser.add_argument("--pattern", type=span, required=True,
                        help="START:STOP of the large and small inputs' decisions")
    parser.add_argument("file")
    args = parser.parse_args()
    waves = read_waves(args.file, COLUMNS)
    cli.report(measure(waves, args.a, args.up, args.down, args.pattern))


if __name__ == "__main__":
    cli.run("comparator", main)
