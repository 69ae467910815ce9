import numpy as np
import pytest

A = 1e-5
PERIOD = 1e-7
CYCLES = 24
STEPS = [(5, 20e-9, 1.9), (11, 20e-9, 1.8), (17, 70e-9, 1.7)]

# held output of each held-path run, as a fraction of the main run's shift
HELD = {"line": 0.6, "well": 0.8, "bias": 0.9, "j": 0.85}
SHARES = {"line": 0.4, "well": 0.2, "bias": 0.1, "j": 0.05, "rest": 0.25}
LAG_TAU = 10e-9
KICK_TAU = 2e-9


def after_steps(grid, times, sizes, tau):
    response = np.zeros_like(grid)
    for at, size in zip(times, sizes):
        later = grid >= at
        response[later] += size * np.exp(-(grid[later] - at) / tau)
    return response


def write_supply(bench, name, shifts, steps=STEPS, initial=1.8, lags=(0.01, 0.05, 0.2), held=HELD):
    stem, suffix = name.rsplit(".", 1)
    for path, fraction in held.items():
        write_run(bench, f"{stem}_{path}.{suffix}", [fraction * shift for shift in shifts],
                  steps, initial, lags, ["vdd", "ph1", "ixo", "ibo"])
    return write_run(bench, name, shifts, steps, initial, lags)


def write_run(bench, name, shifts, steps, initial, lags, columns=None):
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
        points += [(s + 1.5e-9, level(s + 1.5e-9)), (s + 2e-9, level(s + 2e-9) - 0.01),
                   (s + 2.5e-9, level(s + 2.5e-9))]
    vdd = tuple(np.array(sorted(points)).T)

    # held output shifts from the first ph1 ending 3 ns after each step
    values = np.full(CYCLES, 0.5 * A)
    ends = starts + 47e-9
    for at, shift in zip(times, shifts):
        values[ends >= at + 3e-9] += shift / 100 * A
        skipped = np.flatnonzero((ends > at) & (ends < at + 3e-9))
        values[skipped] += 0.05 * A

    # bias lines: a lag behind each supply step, and on ncas a kick at every clock edge as well
    sizes = np.diff([initial] + [new for _, _, new in steps])
    pbias_lag, pcas_lag, ncas_bump = lags

    def kicks(grid):
        return after_steps(grid, starts + 2e-9, np.full(CYCLES, 0.02), KICK_TAU)

    clock = bench.clock([(s + 2e-9, s + 49e-9) for s in starts], stop, 1.0)
    signals = {
        "vdd": vdd,
        "ph1": lambda grid, columns: np.interp(grid, *clock) * columns["vdd"],
        "ixo": bench.held(starts, 0.8 * values, 6e-9, 50e-9, stop),
        "ibo": bench.held(starts, 0.2 * values, 6e-9, 50e-9, stop),
        "pbias": lambda grid, columns: columns["vdd"] - 0.8
        - after_steps(grid, times, pbias_lag * sizes, LAG_TAU),
        "pcas": lambda grid, columns: columns["vdd"] - 1.0
        - after_steps(grid, times, pcas_lag * sizes, LAG_TAU),
        "ncas": lambda grid, columns: 0.9 + kicks(grid)
        + after_steps(grid, times, ncas_bump * sizes, LAG_TAU),
    }
    if columns:
        signals = {key: signals[key] for key in columns}
    return bench.write(name, signals, np.concatenate((clock[0], np.arange(0, stop, 0.25e-9))))


def lag_mv(size, share):
    return -1e3 * share * size * np.exp(-3e-9 / LAG_TAU)


@pytest.mark.parametrize("shifts", [(0.3, -0.5, 0.8), (0.8, -0.5, 0.3), (0.3, -0.8, 0.5)])
def test_worst_step(bench, shifts):
    result = bench.run("supply", write_supply(bench, "steps.txt", shifts))
    assert result.returncode == 0, result.stderr
    assert result["steps"] == 3
    assert result["hold_shift_pct"] == pytest.approx(0.8, rel=1e-6)
    for k, shift in enumerate(shifts, 1):
        assert result[f"shift_{k}_pct"] == pytest.approx(abs(shift), rel=1e-6)


def test_bias_lines(bench):
    result = bench.run("supply", write_supply(bench, "steps.txt", (0.3, -0.5, 0.8)))
    assert result.returncode == 0, result.stderr
    sizes = [0.1, -0.1, -0.1]
    for k, size in enumerate(sizes, 1):
        assert result[f"pbias_{k}_mv"] == pytest.approx(lag_mv(size, 0.01), rel=1e-2)
        assert result[f"pcas_{k}_mv"] == pytest.approx(lag_mv(size, 0.05), rel=1e-2)
        assert result[f"ncas_{k}_mv"] == pytest.approx(-lag_mv(size, 0.2), rel=1e-2)
    assert result["pbias_mv"] == pytest.approx(abs(lag_mv(0.1, 0.01)), rel=1e-2)
    assert result["ncas_mv"] == pytest.approx(abs(lag_mv(0.1, 0.2)), rel=1e-2)


@pytest.mark.parametrize("lags, worst", [((0.01, 0.05, 0.2), "ncas"), ((0.2, 0.05, 0.01), "pbias")])
def test_worst_line(bench, lags, worst):
    result = bench.run("supply", write_supply(bench, "steps.txt", (0.3, -0.5, 0.8), lags=lags))
    assert result.returncode == 0, result.stderr
    assert result[f"{worst}_mv"] == pytest.approx(abs(lag_mv(0.1, 0.2)), rel=1e-2)
    assert result["pcas_mv"] == pytest.approx(abs(lag_mv(0.1, 0.05)), rel=1e-2)


@pytest.mark.parametrize("shifts", [(0.3, -0.5, 0.8), (0.8, 0.5, -0.3)])
def test_path_shares(bench, shifts):
    result = bench.run("supply", write_supply(bench, "steps.txt", shifts))
    assert result.returncode == 0, result.stderr
    worst = 0 if abs(shifts[0]) > abs(shifts[1]) else 1
    assert result["cell2_step"] == worst + 1
    assert result["cell1_step"] == 3
    for cell, step in ((2, worst), (1, 2)):
        assert result[f"cell{cell}_shift_pct"] == pytest.approx(shifts[step], rel=1e-6)
        for path, share in SHARES.items():
            assert result[f"cell{cell}_{path}_pct"] == pytest.approx(share * shifts[step], abs=1e-6)
    rail = SHARES["line"] + SHARES["well"] + SHARES["rest"]
    expected = rail * max(abs(shifts[worst]), abs(shifts[2]))
    assert result["rail_pct"] == pytest.approx(expected, abs=1e-6)


def test_missing_held_run(bench):
    path = write_supply(bench, "steps.txt", (0.3, -0.5, 0.8), held={"line": 0.6, "well": 0.8, "bias": 0.9})
    result = bench.run("supply", path)
    assert result.failed and "steps_j.txt" in result.stderr


def test_held_run_without_steps(bench):
    path = write_supply(bench, "steps.txt", (0.3, -0.5, 0.8))
    write_supply(bench, "other.txt", (), steps=[])
    (bench.folder / "steps_well.txt").write_text((bench.folder / "other.txt").read_text())
    result = bench.run("supply", path)
    assert result.failed and "0 supply steps against 3" in result.stderr


def test_no_step_in_a_cell(bench):
    steps = [(5, 20e-9, 1.9), (11, 20e-9, 1.8)]
    result = bench.run("supply", write_supply(bench, "steps.txt", (0.3, -0.5), steps=steps))
    assert result.failed and "no supply step while cell 1 holds" in result.stderr


def test_a_scales(bench):
    path = write_supply(bench, "steps.txt", (0.3, -0.5, 0.8))
    assert bench.run("supply", "--a", 2e-5, path)["hold_shift_pct"] == pytest.approx(0.4, rel=1e-6)


def test_no_step(bench):
    result = bench.run("supply", write_supply(bench, "flat.txt", (), steps=[]))
    assert result.failed and "no supply step" in result.stderr


def test_step_before_first_ph1(bench):
    result = bench.run("supply", write_supply(bench, "early.txt", (0.3,), steps=[(0, 1e-9, 1.9)]))
    assert result.failed and "no ph1 on both sides" in result.stderr


def with_held_runs(bench, source, target):
    # the held-path runs of the source, under the target's name
    for path in HELD:
        held = source.with_name(f"{source.stem}_{path}{source.suffix}")
        (bench.folder / f"{target.stem}_{path}{target.suffix}").write_text(held.read_text())
    return target


def test_bad_inputs(bench):
    path = write_supply(bench, "steps.txt", (0.3, -0.5, 0.8))
    result = bench.run("supply", with_held_runs(bench, path, bench.rename(path, {"ph1": "phi"})))
    assert result.failed and "missing column ph1" in result.stderr
    swapped = bench.rename(path, {"ph1": "vdd", "vdd": "ph1"}, "swapped.txt")
    result = bench.run("supply", with_held_runs(bench, path, swapped))
    assert result.failed
    cascode = bench.rename(path, {"pcas": "pcascode"}, "cascode.txt")
    result = bench.run("supply", with_held_runs(bench, path, cascode))
    assert result.failed and "missing column pcas" in result.stderr
    nan = bench.replace_field(path, 40, 1, "-nan", "nan.txt")
    result = bench.run("supply", with_held_runs(bench, path, nan))
    assert result.failed and "vdd is -nan" in result.stderr
