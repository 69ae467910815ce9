"""Slope B of each code and the held output at zero input, slope bench."""
import numpy as np

from . import cli
from .waves import MeasureError, read_waves

COLUMNS = ["ph1", "iin", "ixo", "ibo", "d1", "d0", "vdd"]
CODES = range(4)
SIGNS = {1: "pos", 0: "zero", -1: "neg"}
SAME_INPUT = 1e-9
MIN_PERIODS = 3


def plateau_ends(inputs, codes, min_periods=MIN_PERIODS):
    ends = []
    first = 0
    for i in range(1, len(inputs) + 1):
        if (i == len(inputs) or codes[i] != codes[first]
                or abs(inputs[i] - inputs[first]) > SAME_INPUT):
            if i - first >= min_periods:
                ends.append(i - 1)
            first = i
    return ends


def held_levels(waves, min_periods=MIN_PERIODS):
    """(input, xo + bo) at the end of the last plateau of each code and input sign."""
    times = waves.ends("ph1")
    inputs = waves.at("iin", times)
    out = waves.at("ixo", times) + waves.at("ibo", times)
    codes = 2 * waves.level("d1", times) + waves.level("d0", times)

    # last period of each plateau, the latest one winning for a repeated level
    held = {}
    for i in plateau_ends(inputs, codes, min_periods):
        sign = 0 if abs(inputs[i]) < SAME_INPUT else int(np.sign(inputs[i]))
        held[codes[i], sign] = (inputs[i], out[i])
    for code in CODES:
        missing = [SIGNS[sign] for sign in SIGNS if (code, sign) not in held]
        if missing:
            raise MeasureError(f"code {code} has no {', '.join(missing)} input plateau")
    return held


def measure(waves, a):
    if a <= 0:
        raise MeasureError("A must be positive")
    held = held_levels(waves)
    slopes = {}
    zeros = {}
    for code in CODES:
        zero = held[code, 0][1]
        zeros[code] = 100 * abs(zero) / a
        for sign in (1, -1):
            current, value = held[code, sign]
            slopes[code, sign] = (value - zero) / current

    worst = max(100 * abs(b / (1.2 + 0.2 * code) - 1) for (code, _), b in slopes.items())
    figures = {"b_error_pct": worst, "zero_pct": max(zeros.values())}
    for code in CODES:
        figures[f"b{code}_pos"] = slopes[code, 1]
        figures[f"b{code}_neg"] = slopes[code, -1]
    for code in CODES:
        figures[f"zero{code}"] = zeros[code]
    return figures


def main():
    parser = cli.parser("slope", "Slope B of each code and the held output at zero input.")
    parser.add_argument("--a", type=float, default=1e-5)
    parser.add_argument("file")
    args = parser.parse_args()
    cli.report(measure(read_waves(args.file, COLUMNS), args.a))


if __name__ == "__main__":
    cli.run("slope", main)
