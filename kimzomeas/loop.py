"""Map error, decisions, streams and power of the loop bench."""
from itertools import combinations

import numpy as np

from . import cli
from .waves import MeasureError, read_waves

CHANNELS = (1, 2, 3)
NEAR_ZERO = 0.05
COLUMNS = ["vdd", "vddh", "ivdd", "d1", "d0"] + [
    f"{name}{k}" for k in CHANNELS for name in ("ixo", "ibo", "ist", "dout")]


def measure(waves, period, start, cycles, sample=0.45):
    if period <= 0:
        raise MeasureError("period must be positive")
    if cycles < 2:
        raise MeasureError("at least two cycles are needed")
    if not 0 < sample < 1:
        raise MeasureError("sample must lie between 0 and 1 of the period")
    times = start + (np.arange(cycles) + sample) * period

    # samples per channel and cycle
    x = np.array([waves.at(f"ixo{k}", times) for k in CHANNELS])
    bits = np.array([waves.level(f"dout{k}", times) for k in CHANNELS])
    steering = np.array([np.abs(waves.at(f"ist{k}", times)) for k in CHANNELS])
    code = 2 * waves.level("d1", times) + waves.level("d0", times)
    sign = 2 * bits - 1
    slope = 1.2 + 0.2 * code
    a = steering.mean(axis=1)
    if np.any(a <= 0):
        raise MeasureError("a channel has no steering current")

    # s(n) comes from the latched bit, so a decision near zero costs no 2A
    predicted = slope[:-1] * x[:, :-1] - a[:, None] * sign[:, :-1]
    error = x[:, 1:] - predicted
    map_error = 100 * np.sqrt(np.mean(error**2)) / a.mean()

    ratio = np.abs(x) / a[:, None]
    wrong = np.count_nonzero((ratio > NEAR_ZERO) & (sign != np.sign(x)))

    # the slope code of cycle n must come from the bits of cycle n - 1
    majority = (bits.sum(axis=0) >= 2).astype(int)
    expected = 2 * majority + (bits[0] ^ bits[2] ^ majority)
    code_errors = np.count_nonzero(code[1:] != expected[:-1])

    # streams
    toggles = np.count_nonzero(np.diff(bits, axis=1), axis=1)
    distinct = min(np.count_nonzero(bits[i] != bits[j])
                   for i, j in combinations(range(len(CHANNELS)), 2))

    # power, time-weighted because ngspice steps unevenly
    power = waves.average(waves["vdd"] * waves["ivdd"], start, start + cycles * period)

    # the hold rail starts without its line load, so its drop is read over the second half
    drop = waves.average(waves["vdd"] - waves["vddh"], start + cycles // 2 * period,
                         start + cycles * period)

    figures = {
        "map_error_pct": map_error,
        "wrong_decisions": wrong,
        "distinct_min": distinct,
        "x_peak_ratio": ratio.max(),
        "toggles_min": int(toggles.min()),
        "power_mw": 1e3 * power,
        "vddh_drop_mv": 1e3 * drop,
        "code_errors": code_errors,
        "a_ua": 1e6 * a.mean(),
        "ones_fraction": bits.mean(),
        "transition_fraction": toggles.sum() / (len(CHANNELS) * (cycles - 1)),
    }
    return figures, bits


def main():
    parser = cli.parser("loop", "Map error, decisions, streams and power of the loop bench.")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--cycles", type=cli.count, required=True)
    parser.add_argument("--sample", type=float, default=0.45)
    parser.add_argument("--streams", action="store_true")
    parser.add_argument("file")
    args = parser.parse_args()

    waves = read_waves(args.file, COLUMNS)
    figures, bits = measure(waves, args.period, args.start, args.cycles, args.sample)
    streams = []
    if args.streams:
        streams = [f"stream {k}: " + "".join(map(str, row)) for k, row in zip(CHANNELS, bits)]
    cli.report(figures, streams)


if __name__ == "__main__":
    cli.run("loop", main)
