import numpy as np
import pytest

A = 1e-5
PERIOD = 1e-7
CYCLES = 24
STEPS = [(5, 20e-9, 1.9), (11, 20e-9, 1.8), (17, 45.5e-9, 1.7)]


def write_supply(bench, name, shifts, steps=STEPS, initial=1.8):
    starts = PERIOD * (1 + np.arange(CYCLES))
    stop = starts[-1] + 2 * PERIOD
    times = [starts[cycle] + offset for cycle, offset, _ in steps]

    # supply steps, and a 10 mV dip at every rising clock edge
    def level(t):
        return ([initial] + [new for (_, _, new), at in zip(steps, times) if at < t])[-1]

    points = [(0.0, initial), (stop, level(stop))]
    for at, (_, _, new) in zip(times, steps):
        points += [(at - 0.5e-9, level(at - 1e-9)), (at + 0.5e-9, new)]
    for s in starts:
        points += [(s + 1.5e-9, level(s)), (s + 2e-9, level(s) - 0.01), (s + 2.5e-9, level(s))]
    vdd = tuple(np.array(sorted(points)).T)

    # held output shifts from the first ph1 ending 3 ns after each step
    values = np.full(CYCLES, 0.5 * A)
    ends = starts + 47e-9
    for at, shift in zip(times, shifts):
        values[ends >= at + 3e-9] += shift / 100 * A
        skipped = np.flatnonzero((ends > at) & (ends < at + 3e-9))
        values[skipped] += 0.05 * A

    clock = bench.clock([(s + 2e-9, s + 49e-9) for s in starts], stop, 1.0)
    signals = {
        "vdd": vdd,
        "ph1": lambda grid, columns: np.interp(grid, *clock) * columns["vdd"],
        "ixo": bench.held(starts, 0.8 * values, 6e-9, 50e-9, stop),
        "ibo": bench.held(starts, 0.2 * values, 6e-9, 50e-9, stop),
    }
    return bench.write(name, signals, clock[0])


@pytest.mark.parametrize("shifts", [(0.3, -0.5, 0.8), (0.8, -0.5, 0.3), (0.3, -0.8, 0.5)])
def test_worst_step(bench, shifts):
    result = bench.run("supply", write_supply(bench, "steps.txt", shifts))
    assert result.returncode == 0, result.stderr
    assert result["steps"] == 3
    assert result["hold_shift_pct"] == pytest.approx(0.8, rel=1e-6)
    for k, shift in enumerate(shifts, 1):
        assert result[f"shift_{k}_pct"] == pytest.approx(abs(shift), rel=1e-6)


def test_a_scales(bench):
    path = write_supply(bench, "steps.txt", (0.3, -0.5, 0.8))
    assert bench.run("supply", "--a", 2e-5, path)["hold_shift_pct"] == pytest.approx(0.4, rel=1e-6)


def test_no_step(bench):
    result = bench.run("supply", write_supply(bench, "flat.txt", (), steps=[]))
    assert result.failed and "no supply step" in result.stderr


def test_step_before_first_ph1(bench):
    result = bench.run("supply", write_supply(bench, "early.txt", (0.3,), steps=[(0, 1e-9, 1.9)]))
    assert result.failed and "no ph1 on both sides" in result.stderr


def test_bad_inputs(bench):
    path = write_supply(bench, "steps.txt", (0.3, -0.5, 0.8))
    result = bench.run("supply", bench.rename(path, {"ph1": "phi"}))
    assert result.failed and "missing column ph1" in result.stderr
    result = bench.run("supply", bench.rename(path, {"ph1": "vdd", "vdd": "ph1"}))
    assert result.failed
    result = bench.run("supply", bench.replace_field(path, 40, 1, "-nan", "nan.txt"))
    assert result.failed and "vdd is -nan" in result.stderr
