"""Input offset of the current comparator from a slow ramp, comparator bench."""
import numpy as np

from . import cli
from .waves import MeasureError, read_waves

COLUMNS = ["ph1", "ixo", "dout", "vdd"]


def measure(waves, a):
    if a <= 0:
        raise MeasureError("A must be positive")
    times = waves.ends("ph1")
    x = waves.at("ixo", times)
    decisions = waves.level("dout", times)

    zeros, ones = x[decisions == 0], x[decisions == 1]
    if not zeros.size or not ones.size:
        raise MeasureError(f"{waves.path}: the ramp never decides {0 if not zeros.size else 1}")

    # a comparator wired the wrong way round would still give a midpoint near zero
    if ones.mean() <= zeros.mean():
        raise MeasureError(f"{waves.path}: dout falls as the input rises")

    threshold = 0.5 * (zeros.max() + ones.min())
    overlap = np.count_nonzero((x > threshold) & (decisions == 0)) + np.count_nonzero(
        (x < threshold) & (decisions == 1))
    return {"offset_pct": 100 * threshold / a, "overlap": int(overlap)}


def main():
    parser = cli.parser("comparator", "Input offset of the current comparator from a slow ramp.")
    parser.add_argument("--a", type=float, default=1e-5)
    parser.add_argument("file")
    args = parser.parse_args()
    cli.report(measure(read_waves(args.file, COLUMNS), args.a))


if __name__ == "__main__":
    cli.run("comparator", main)
