from itertools import combinations

import numpy as np
import pytest

A = 1e-5
VDD = 1.8
PERIOD = 1e-7
START = 3e-7
CYCLES = 40
STEERING = (1.0e-5, 1.01e-5, 0.99e-5)
SEEDS = (0.25, -0.5, 0.75)
POWER_MW = 1e3 * VDD * 0.4075e-3
# the rail falls linearly from 20 mV to 30 mV below vdd; mean over the second half of the cycles
DROP_MV = 20 + 10 * 30 / 41


def code_of(bits):
    b1, b2, b3 = (int(b) for b in bits)
    d1 = int(b1 + b2 + b3 >= 2)
    return 2 * d1 + (b1 ^ b3 ^ d1)


def orbit(seeds=SEEDS, offset=0.0, gain=1.0, bias=0.0, flips=()):
    x = np.zeros((3, CYCLES))
    bits = np.zeros((3, CYCLES), dtype=int)
    codes = np.zeros(CYCLES, dtype=int)
    x[:, 0] = np.multiply(seeds, A)
    for n in range(CYCLES):
        bits[:, n] = x[:, n] > offset * A
        for k, m in flips:
            if m == n:
                bits[k, n] ^= 1

        # registered code from the previous cycle's bits
        if n:
            codes[n] = code_of(bits[:, n - 1])
        if n + 1 < CYCLES:
            sign = 2 * bits[:, n] - 1
            slope = gain * (1.2 + 0.2 * codes[n])
            x[:, n + 1] = slope * x[:, n] - np.multiply(STEERING, sign) + bias * A
    return x, bits, codes


def write_orbit(bench, name, x, bits, codes, order=(0, 1, 2)):
    starts = START + PERIOD * np.arange(CYCLES)
    stop = START + PERIOD * (CYCLES + 1)
    slope = 1.2 + 0.2 * codes
    window = (0.1 * PERIOD, 0.9 * PERIOD, stop)
    signals = {"vdd": (np.array([0.0, stop]), np.array([VDD, VDD]))}
    for k, source in enumerate(order, 1):
        sign = 2 * bits[source] - 1
        signals[f"ixo{k}"] = bench.held(starts, x[source], *window)
        signals[f"ibo{k}"] = bench.held(starts, (slope - 1) * x[source], *window)
        signals[f"ist{k}"] = bench.held(starts, -STEERING[source] * sign, *window)
        signals[f"dout{k}"] = bench.held(starts, VDD * bits[source], *window)
    signals["d1"] = bench.held(starts, VDD * (codes // 2), *window)
    signals["d0"] = bench.held(starts, VDD * (codes % 2), *window)

    # 1 mA for a fifth of each cycle, densely sampled, so an unweighted mean is far off
    cycles = START + PERIOD * np.arange(CYCLES + 1)
    offsets = np.array([0.0, 0.2, 0.21, 0.99]) * PERIOD
    current = np.tile([1e-3, 1e-3, 0.25e-3, 0.25e-3], CYCLES + 1)
    signals["ivdd"] = (np.concatenate(([0.0], np.ravel(cycles[:, None] + offsets), [stop])),
                       np.concatenate(([0.25e-3], current, [0.25e-3])))
    signals["vddh"] = (np.array([0.0, START, stop]), np.array([VDD, VDD - 0.02, VDD - 0.03]))
    dense = np.ravel(cycles[:, None] + np.linspace(0, 0.2 * PERIOD, 21))
    return bench.write(name, signals, dense)


def run_loop(bench, path, *extra):
    return bench.run("loop", "--period", PERIOD, "--start", START, "--cycles", CYCLES, *extra, path)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_ideal_orbit(bench, order):
    x, bits, codes = orbit()
    ratio = np.abs(x) / np.array(STEERING)[:, None]
    toggles = np.count_nonzero(np.diff(bits, axis=1), axis=1)
    distinct = [np.count_nonzero(bits[i] != bits[j]) for i, j in combinations(range(3), 2)]
    assert len(set(ratio.max(axis=1))) == 3 and len(set(toggles)) == 3 and len(set(distinct)) == 3

    result = run_loop(bench, write_orbit(bench, "ideal.txt", x, bits, codes, order), "--streams")
    assert result.returncode == 0, result.stderr
    assert result["map_error_pct"] < 1e-6
    assert result["wrong_decisions"] == 0
    assert result["x_peak_ratio"] == pytest.approx(ratio.max(), rel=1e-5)
    assert result["toggles_min"] == toggles.min()
    assert result["distinct_min"] == min(distinct)
    assert result["a_ua"] == pytest.approx(10.0, rel=1e-5)
    assert result["power_mw"] == pytest.approx(POWER_MW, rel=1e-6)
    assert result["vddh_drop_mv"] == pytest.approx(DROP_MV, rel=1e-6)
    assert result["ones_fraction"] == pytest.approx(bits.mean(), rel=1e-5)
    transitions = toggles.sum() / (3 * (CYCLES - 1))
    assert result["transition_fraction"] == pytest.approx(transitions, rel=1e-5)
    # channels 1 and 3 enter the code alike, channel 2 does not
    if order[1] == 1:
        assert result["code_errors"] == 0
    else:
        assert result["code_errors"] > 0
    for k, source in enumerate(order, 1):
        assert f"stream {k}: " + "".join(map(str, bits[source])) in result.stdout.splitlines()


def test_streams_only_on_request(bench):
    result = run_loop(bench, write_orbit(bench, "ideal.txt", *orbit()))
    assert result.returncode == 0 and "stream" not in result.stdout


def test_comparator_offset_costs_nothing(bench):
    result = run_loop(bench, write_orbit(bench, "offset.txt", *orbit(offset=0.01)))
    assert result["map_error_pct"] < 1e-6
    assert result["wrong_decisions"] == 0


def test_decision_against_small_input(bench):
    x, bits, codes = orbit(seeds=(0.005, -0.5, 0.75), offset=0.01)
    assert x[0, 0] > 0 and bits[0, 0] == 0
    result = run_loop(bench, write_orbit(bench, "near_zero.txt", x, bits, codes))
    assert result["map_error_pct"] < 1e-6
    assert result["wrong_decisions"] == 0


def test_wrong_decision_counted(bench):
    x, _, _ = orbit()
    late = [n for n in range(CYCLES - 2) if 0.1 * A < abs(x[1, n]) < 0.3 * A][-1]
    result = run_loop(bench, write_orbit(bench, "flip.txt", *orbit(flips=[(1, late)])))
    assert result["wrong_decisions"] == 1
    assert result["map_error_pct"] < 1e-6


def test_slope_ten_percent_high(bench):
    result = run_loop(bench, write_orbit(bench, "steep.txt", *orbit(gain=1.1)))
    assert result["map_error_pct"] > 7


@pytest.mark.parametrize("bias", [0.02, -0.02])
def test_planted_bias(bench, bias):
    result = run_loop(bench, write_orbit(bench, "bias.txt", *orbit(bias=bias)))
    assert result["map_error_pct"] == pytest.approx(2.0, abs=1e-4)


def test_sample_point_matters(bench):
    path = write_orbit(bench, "ideal.txt", *orbit())
    result = run_loop(bench, path, "--sample", 0.02)
    assert result.failed or result["map_error_pct"] > 5


@pytest.mark.parametrize("swap", [
    {f"{a}{k}": f"{b}{k}" for k in (1, 2, 3) for a, b in (("ixo", "ibo"), ("ibo", "ixo"))},
    {"d1": "d0", "d0": "d1"},
    {"ist2": "ixo2", "ixo2": "ist2"},
])
def test_swapped_columns(bench, swap):
    path = bench.rename(write_orbit(bench, "ideal.txt", *orbit()), swap)
    result = run_loop(bench, path)
    assert result.failed or result["map_error_pct"] > 5


def test_bad_inputs(bench):
    path = write_orbit(bench, "ideal.txt", *orbit())
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    cases = {
        "missing column d0": bench.rename(path, {"d0": "dzero"}),
        "not a number: 1.0.0": bench.replace_field(path, 5, 3, "1.0.0", "garbled.txt"),
        "ixo1 is nan": bench.replace_field(path, 7, 2, "nan", "nan.txt"),
        "values where": text[:int(len(text) * 0.6)],
        "lies outside the data": "".join(lines[:len(lines) // 2]),
        "time does not increase": "".join(lines[:9] + [lines[10], lines[9]] + lines[11:]),
        "fewer than two data rows": lines[0],
        "empty file": "",
        "no such file": bench.folder / "absent.txt",
    }
    for i, (message, case) in enumerate(cases.items()):
        if isinstance(case, str):
            case = bench.edit(path, lambda _: case, f"bad{i}.txt")
        result = run_loop(bench, case)
        assert result.failed, message
        assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_ambiguous_level(bench):
    x, bits, codes = orbit()
    path = write_orbit(bench, "ideal.txt", x, bits, codes)
    stuck = bench.rename(path, {"dout2": "unused"}, "stuck.txt")
    text = stuck.read_text().splitlines()
    text[0] += " dout2"
    text[1:] = [line + " 9.0e-01" for line in text[1:]]
    stuck.write_text("\n".join(text) + "\n")
    result = run_loop(bench, stuck)
    assert result.failed and "ambiguous level of dout2" in result.stderr


def test_options_required(bench):
    path = write_orbit(bench, "ideal.txt", *orbit())
    result = bench.run("loop", "--period", PERIOD, "--cycles", CYCLES, path)
    assert result.returncode != 0 and not result.figures


def test_same_cycle_code_counted(bench):
    x, bits, codes = orbit()
    same = np.array([code_of(bits[:, n]) for n in range(CYCLES)])
    result = run_loop(bench, write_orbit(bench, "same_cycle.txt", x, bits, same))
    assert result.returncode == 0, result.stderr
    assert result["code_errors"] == np.count_nonzero(same[1:] != codes[1:])
    assert result["code_errors"] > 0
