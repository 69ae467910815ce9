import math

import numpy as np
import pytest

from kimzomeas.settling import settle_time
from kimzomeas.waves import MeasureError

A = 1e-5
VDD = 1.8
PERIOD = 1e-7
SPACING = 4
WINDOW = 38e-9
TRIALS = np.array([24, 8, 38, 16, 32, 12, 20, 28]) * 1e-9


def exponential(tau):
    return lambda track: 200 * math.exp(-track / tau)


def settle(tau):
    return tau * math.log(400)


def write_cell(bench, name, cell, xo_error, bo_error, trials=TRIALS):
    cycles = 2 + SPACING * len(trials) + 2
    starts = PERIOD * (1 + np.arange(cycles))
    stop = starts[-1] + 2 * PERIOD
    hold = np.full(cycles, 47e-9)
    xo = np.full(cycles, -A)
    bo = np.full(cycles, -0.8 * A)
    level = -A
    steps = [(0.0, level)]
    for j, track in enumerate(trials):
        c = 2 + SPACING * j
        if cell == 1:
            # the longest trial steps before the track window opens
            step = starts[c] + 48e-9 - track if track < WINDOW else starts[c] - 5e-9
        else:
            step = starts[c] + 0.5e-9
            hold[c] = track
        steps += [(step - 0.5e-9, level), (step + 0.5e-9, -level)]

        # cell 2 still holds the old level until the ph2 after the step
        sign = np.sign(level)
        xo[c + 1] = -level + sign * A * xo_error(track) / 100
        bo[c + 1] = -0.8 * level + sign * A * bo_error(track) / 100
        xo[c + 2:] = -level
        bo[c + 2:] = -0.8 * level
        level = -level
    steps.append((stop, level))

    ph1 = [(start + 2e-9, start + 49e-9) for start in starts]
    track = [(start + 10e-9, start + 48e-9) for start in starts]
    ph2 = [(start + 52e-9, start + 52e-9 + width) for start, width in zip(starts, hold)]
    signals = {
        "ph1": bench.clock(ph1, stop, VDD),
        "ph2": bench.clock(ph2, stop, VDD),
        "rsk": bench.clock(track, stop, VDD),
        "iin": tuple(np.array(steps).T),
        "ixo": bench.held(starts, xo, 8e-9, 51e-9, stop),
        "ibo": bench.held(starts, bo, 8e-9, 51e-9, stop),
        "vdd": (np.array([0.0, stop]), np.array([VDD, VDD])),
    }
    return bench.write(name, signals)


def run_settling(bench, first, second, trials=len(TRIALS)):
    return bench.run("settling", "--trials", trials, "--cell1", first, "--cell2", second)


@pytest.mark.parametrize("taus", [(4e-9, 3e-9, 3.5e-9, 2.5e-9), (2.5e-9, 3.5e-9, 3e-9, 4e-9)])
def test_exponential_settling(bench, taus):
    xo1, bo1, xo2, bo2 = taus
    first = write_cell(bench, "cell1.txt", 1, exponential(xo1), exponential(bo1))
    second = write_cell(bench, "cell2.txt", 2, exponential(xo2), exponential(bo2))
    result = run_settling(bench, first, second)
    assert result.returncode == 0, result.stderr
    assert result["settle1_xo_ns"] == pytest.approx(1e9 * settle(xo1), rel=1e-4)
    assert result["settle1_bo_ns"] == pytest.approx(1e9 * settle(bo1), rel=1e-4)
    assert result["settle2_xo_ns"] == pytest.approx(1e9 * settle(xo2), rel=1e-4)
    assert result["settle2_bo_ns"] == pytest.approx(1e9 * settle(bo2), rel=1e-4)
    assert result["settle_ns"] == pytest.approx(1e9 * settle(4e-9), rel=1e-4)
    assert result["window1_ns"] == pytest.approx(38, rel=1e-6)
    assert result["window2_ns"] == pytest.approx(38, rel=1e-6)
    assert result["err1_xo_pct"] == pytest.approx(exponential(xo1)(38e-9), rel=1e-3)
    assert result["err2_bo_pct"] == pytest.approx(exponential(bo2)(38e-9), rel=1e-3)


def test_already_met(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(1e-9), exponential(1e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(1e-9), exponential(1.2e-9))
    result = run_settling(bench, first, second)
    assert result.returncode == 0, result.stderr
    assert result["settle_ns"] == pytest.approx(8.0, rel=1e-4)


@pytest.mark.parametrize("cell, output", [(1, "bo"), (2, "xo")])
def test_unsettled_at_longest_window_fails(bench, cell, output):
    slow = {output: exponential(8e-9)}
    first = write_cell(bench, "cell1.txt", 1, *(
        slow.get(name, exponential(3e-9)) if cell == 1 else exponential(3e-9)
        for name in ("xo", "bo")))
    second = write_cell(bench, "cell2.txt", 2, *(
        slow.get(name, exponential(3e-9)) if cell == 2 else exponential(3e-9)
        for name in ("xo", "bo")))
    result = run_settling(bench, first, second)
    assert result.failed
    assert f"cell {cell} {output} is" in result.stderr and "longest window, 38 ns" in result.stderr


def test_flat_error_fails(bench):
    first = write_cell(bench, "cell1.txt", 1, lambda track: 1.0, exponential(3e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9), exponential(3e-9))
    result = run_settling(bench, first, second)
    assert result.failed and "cell 1 xo" in result.stderr


def test_files_swapped(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9), exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9), exponential(3e-9))
    result = run_settling(bench, second, first)
    assert result.failed


def test_phases_swapped(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9), exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9), exponential(3e-9))
    result = run_settling(bench, bench.rename(first, {"ph1": "ph2", "ph2": "ph1"}), second)
    assert result.failed


def test_bad_inputs(bench):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9), exponential(4e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9), exponential(3e-9))
    assert bench.run("settling", "--trials", 8, "--cell1", first).returncode != 0
    assert bench.run("settling", "--cell1", first, "--cell2", second).returncode != 0
    result = run_settling(bench, first, second, trials=7)
    assert result.failed and "8 steps where the bench makes 7" in result.stderr
    result = run_settling(bench, first, bench.rename(second, {"ibo": "ib"}))
    assert result.failed and "missing column ibo" in result.stderr
    result = run_settling(bench, bench.rename(first, {"rsk": "trk"}), second)
    assert result.failed and "missing column rsk" in result.stderr
    result = run_settling(bench, first, bench.replace_field(second, 30, 5, "nan", "nan.txt"))
    assert result.failed and "ixo is nan" in result.stderr
    text = second.read_text()
    lines = text.splitlines(keepends=True)
    cut = bench.edit(second, lambda _: "".join(lines[: len(lines) // 2]), "cut.txt")
    result = run_settling(bench, first, cut)
    assert result.failed and "steps where the bench makes 8" in result.stderr
    cut = bench.edit(second, lambda _: text[: len(text) // 2 + 7], "torn.txt")
    assert run_settling(bench, first, cut).failed


def test_settle_time_rules():
    ns = 1e-9
    # the last miss and the trial length after it bracket the answer
    trials = [(10 * ns, 2.0), (15 * ns, 0.3), (20 * ns, 0.8), (25 * ns, 0.2), (30 * ns, 0.1)]
    expected = 20 + 5 * math.log(0.5 / 0.8) / math.log(0.2 / 0.8)
    assert settle_time(trials) / ns == pytest.approx(expected)
    assert settle_time(trials[::-1]) / ns == pytest.approx(expected)

    assert settle_time([(10 * ns, 0.8), (20 * ns, 0.5), (30 * ns, 0.2)]) / ns == pytest.approx(20)
    assert settle_time([(10 * ns, 0.4), (20 * ns, 0.1)]) / ns == pytest.approx(10)

    # both directions at one length: the worse one decides, in either order
    tied = [(10 * ns, 4.0), (20 * ns, 0.4), (20 * ns, 1.0), (30 * ns, 0.25)]
    assert settle_time(tied) / ns == pytest.approx(20 + 10 * math.log(0.5) / math.log(0.25))
    assert settle_time(tied[::-1]) / ns == pytest.approx(20 + 10 * math.log(0.5) / math.log(0.25))

    # trials a few picoseconds apart are one length, at its shortest, in either order
    jittered = [(10 * ns, 4.0), (20.01 * ns, 0.4), (19.99 * ns, 1.0), (30 * ns, 0.25)]
    expected = 19.99 + 10.01 * math.log(0.5) / math.log(0.25)
    assert settle_time(jittered) / ns == pytest.approx(expected)
    assert settle_time(jittered[::-1]) / ns == pytest.approx(expected)
    for trials in ([(10 * ns, 0.2), (30.01 * ns, 0.3), (29.99 * ns, 0.6)],
                   [(10 * ns, 0.2), (29.99 * ns, 0.3), (30.01 * ns, 0.6)]):
        with pytest.raises(MeasureError, match="0.6% of A .* longest window, 29.99 ns"):
            settle_time(trials)

    # no figure beyond the longest window
    for trials in ([(10 * ns, 8.0), (20 * ns, 2.0), (20 * ns, 1.0)],
                   [(10 * ns, 2.0)], [(10 * ns, 1.0), (20 * ns, 2.0)],
                   [(10 * ns, 0.2), (20 * ns, 0.3), (30 * ns, 0.6)]):
        with pytest.raises(MeasureError, match="longest window"):
            settle_time(trials)
    with pytest.raises(MeasureError, match="no steps"):
        settle_time([])


def test_one_file_split(bench, tmp_path):
    first = write_cell(bench, "cell1.txt", 1, exponential(4e-9), exponential(3e-9))
    second = write_cell(bench, "cell2.txt", 2, exponential(3e-9), exponential(3.5e-9))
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
    together = bench.run("settling", "--trials", 8, "--split", split, joined)
    assert together.returncode == 0, together.stderr
    for name in ("settle_ns", "settle1_xo_ns", "settle2_bo_ns"):
        assert together[name] == pytest.approx(apart[name], rel=1e-6)
    assert bench.run("settling", "--trials", 8, "--split", split, "--cell1", first,
                     joined).returncode != 0
