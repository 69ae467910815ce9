import math

import numpy as np
import pytest

from kimzomeas.settling import settle_time
from kimzomeas.waves import MeasureError

A = 1e-5
VDD = 1.8
PERIOD = 1e-7
SPACING = 6
TRIALS = np.array([24, 8, 40, 16, 32, 12, 36, 20, 28]) * 1e-9


def exponential(tau):
    return lambda track: 200 * math.exp(-track / tau)


def settle(tau):
    return tau * math.log(400)


def write_cell(bench, name, cell, error, trials=TRIALS):
    cycles = 2 + SPACING * len(trials) + 4
    starts = PERIOD * (1 + np.arange(cycles))
    stop = starts[-1] + 2 * PERIOD
    hold = np.full(cycles, 47e-9)
    values = np.full(cycles, -1.2 * A)
    level = -A
    steps = [(0.0, level)]
    for j, track in enumerate(trials):
        c = 2 + SPACING * j
        if cell == 1:
            step = starts[c] + 49e-9 - track
        else:
            step = starts[c] + 0.5e-9
            hold[c] = track
        steps += [(step - 0.5e-9, level), (step + 0.5e-9, -level)]

        # cell 2 still holds the old level until the ph2 after the step
        values[c + 1] = -1.2 * level + np.sign(level) * A * error(track) / 100
        values[c + 2:] = -1.2 * level
        level = -level
    steps.append((stop, level))

    ph1 = [(start + 2e-9, start + 49e-9) for start in starts]
    ph2 = [(start + 52e-9, start + 52e-9 + width) for start, width in zip(starts, hold)]
    signals = {
        "ph1": bench.clock(ph1, stop, VDD),
        "ph2": bench.clock(ph2, stop, VDD),
        "iin": tuple(np.array(steps).T),
        "ixo": bench.held(starts, values / 1.2, 8e-9, 51e-9, stop),
        "ibo": bench.held(starts, values * 0.2 / 1.2, 8e-9, 51e-9, stop),
        "vdd": (np.array([0.0, stop]), np.array([VDD, VDD])),
    }
    return bench.write(name, signals)


def run_settling(bench, first, second):
    return bench.run("settling", "--cell1", first, "--cell2", second)


@pytest.mark.parametrize("tau1, tau2", [(4e-9, 3e-9), (3e-9, 4e-9)])
def test_exponential_settling(bench, tau1, tau2):
    first = write_cell(bench, "cell1.txt", 1, exponential(tau1))
    second = write_cell(bench, "cell2.txt", 2, exponential(tau2))
    result = run_settling(bench, first, second)
    assert result.returncode == 0, result.stderr
    assert result["settle1_ns"] == pytest.approx(1e9 * settle(tau1), rel=1e-4)
    assert result["settle2_ns"] == pytest.approx(1e9 * settle(tau2), rel=1e-4)
    assert result["settle_ns"] == pytest.approx(1e9 * settle(4e-9), rel=1e-4)
    assert result["err1_max_pct"] == pytest.approx(exponential(tau1)(40e-9), rel=1e-3)
    assert result["err2_max_pct"] == pytest.approx(exponential(tau2)(40e-9), rel=1e-3)


def test_extrapolated_and_already_met(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(8e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(1e-9))
    result = run_settling(bench, first, second)
    assert result["settle1_ns"] == pytest.approx(1e9 * settle(8e-9), rel=1e-4)
    assert result["settle2_ns"] == pytest.approx(8.0, rel=1e-4)


def test_flat_error_fails(bench):
    first = write_cell(bench, "cell1.txt", 1, lambda track: 1.0)
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9))
    result = run_settling(bench, first, second)
    assert result.failed and "does not decrease" in result.stderr


def test_files_swapped(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9))
    result = run_settling(bench, second, first)
    assert result.failed and "does not land inside ph1" in result.stderr


def test_phases_swapped(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9))
    result = run_settling(bench, bench.rename(first, {"ph1": "ph2", "ph2": "ph1"}), second)
    assert result.failed


def test_bad_inputs(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9))
    assert bench.run("settling", "--cell1", first).returncode != 0
    result = run_settling(bench, first, bench.rename(second, {"ibo": "ib"}))
    assert result.failed and "missing column ibo" in result.stderr
    result = run_settling(bench, first, bench.replace_field(second, 30, 4, "nan", "nan.txt"))
    assert result.failed and "ixo is nan" in result.stderr
    text = second.read_text()
    cut = bench.edit(second, lambda _: text[: len(text) // 2], "cut.txt")
    result = run_settling(bench, first, cut)
    assert result.failed and "values where" in result.stderr


def test_settle_time_rules():
    ns = 1e-9
    # the last miss and the first trial after it bracket the answer
    trials = [(10 * ns, 2.0), (15 * ns, 0.3), (20 * ns, 0.8), (25 * ns, 0.2), (30 * ns, 0.1)]
    expected = 20 + 5 * math.log(0.5 / 0.8) / math.log(0.2 / 0.8)
    assert settle_time(trials) / ns == pytest.approx(expected)
    assert settle_time(trials[::-1]) / ns == pytest.approx(expected)

    assert settle_time([(10 * ns, 0.8), (20 * ns, 0.5), (30 * ns, 0.2)]) / ns == pytest.approx(20)
    assert settle_time([(10 * ns, 0.4), (20 * ns, 0.1)]) / ns == pytest.approx(10)

    # both directions at one length: the worse one decides
    tied = [(10 * ns, 4.0), (20 * ns, 0.4), (20 * ns, 1.0), (30 * ns, 0.25)]
    assert settle_time(tied) / ns == pytest.approx(20 + 10 * math.log(0.5) / math.log(0.25))

    extrapolated = [(10 * ns, 8.0), (20 * ns, 2.0), (20 * ns, 1.0)]
    assert settle_time(extrapolated) / ns == pytest.approx(30)

    for trials, message in [
        ([], "no steps"),
        ([(10 * ns, 2.0)], "one trial length"),
        ([(10 * ns, 2.0), (20 * ns, 2.0)], "does not decrease"),
        ([(10 * ns, 1.0), (20 * ns, 2.0)], "does not decrease"),
    ]:
        with pytest.raises(MeasureError, match=message):
            settle_time(trials)


def test_one_file_split(bench, tmp_path):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9))
    head = np.loadtxt(first, skiprows=1)
    tail = np.loadtxt(second, skiprows=1)
    split = head[-1, 0] + 1e-9
    tail[:, 0] += split
    names = open(first).readline()
    joined = tmp_path / "joined.txt"
    with open(joined, "w") as out:
        out.write(names)
        np.savetxt(out, np.vstack((head, tail)))

    apart = run_settling(bench, first, second)
    together = bench.run("settling", "--split", split, joined)
    assert together.returncode == 0, together.stderr
    for name in ("settle_ns", "settle1_ns", "settle2_ns"):
        assert together[name] == pytest.approx(apart[name], rel=1e-6)
    assert bench.run("settling", "--split", split, "--cell1", first, joined).returncode != 0
