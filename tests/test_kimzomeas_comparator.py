import numpy as np
import pytest

A = 1e-5
VDD = 1.8
PERIOD = 1e-7
UP = np.arange(-5.0, 5.01, 1.0)
DOWN = np.arange(4.5, -4.51, -1.0)
PATTERN = np.array([120.0, -4.0, -120.0, 4.0])


def spans(up=len(UP), down=len(DOWN), pattern=len(PATTERN)):
    first = 1
    edges = np.cumsum([first, up, down, pattern]) * PERIOD
    return [f"{edges[i]:.6g}:{edges[i + 1]:.6g}" for i in range(3)]


def write(bench, name, rise, fall, inputs=None, flips=(), inverted=False):
    # percent of a: decisions follow the up threshold on the first ramp and the down one after
    inputs = np.concatenate((UP, DOWN, PATTERN)) if inputs is None else np.asarray(inputs)
    up = np.arange(len(inputs)) < len(UP)
    decisions = np.where(up, inputs > rise, inputs > fall)
    decisions[len(UP) + len(DOWN):] = inputs[len(UP) + len(DOWN):] > 0.5 * (rise + fall)
    decisions ^= inverted
    for index in flips:
        decisions[index] ^= True
    starts = PERIOD * (1 + np.arange(len(inputs)))
    stop = starts[-1] + 2 * PERIOD
    signals = {
        "ph1": bench.clock([(s + 2e-9, s + 49e-9) for s in starts], stop, VDD),
        "ixo": bench.held(starts, inputs / 100 * A, 1e-9, 60e-9, stop),
        # the previous decision is still on dout at the rising edge
        "dout": bench.held(starts, VDD * decisions, 9e-9, 95e-9, stop),
        "vdd": (np.array([0.0, stop]), np.array([VDD, VDD])),
    }
    return bench.write(name, signals)


def run(bench, path, *options):
    up, down, pattern = spans()
    return bench.run("comparator", "--up", up, "--down", down, "--pattern", pattern, *options, path)


@pytest.mark.parametrize("rise, fall, offset, hysteresis", [
    (1.3, 0.7, 1.25, 0.5), (-0.7, -1.3, -0.75, 0.5), (0.7, 1.3, 0.75, -0.5)])
def test_offset_and_hysteresis(bench, rise, fall, offset, hysteresis):
    result = run(bench, write(bench, "ramps.txt", rise, fall))
    assert result.returncode == 0, result.stderr
    assert result["offset_pct"] == pytest.approx(offset, abs=1e-6)
    assert result["hysteresis_pct"] == pytest.approx(hysteresis, abs=1e-6)
    assert result["order_errors"] == 0


def test_scale(bench):
    result = run(bench, write(bench, "ramps.txt", 1.3, 0.7), "--a", 2e-5)
    assert result["offset_pct"] == pytest.approx(0.625, abs=1e-6)
    assert result["hysteresis_pct"] == pytest.approx(0.25, abs=1e-6)


def test_threshold_outside(bench):
    result = run(bench, write(bench, "high.txt", 6.0, 6.0))
    assert result.failed and "up ramp ends before the threshold" in result.stderr
    result = run(bench, write(bench, "low.txt", -0.5, -6.0))
    assert result.failed and "down ramp ends before the threshold" in result.stderr
    result = run(bench, write(bench, "below.txt", -6.0, 0.0))
    assert result.failed and "up ramp starts beyond the threshold" in result.stderr


def test_out_of_order(bench):
    result = run(bench, write(bench, "ramp.txt", 1.3, 0.7, flips=[9]))
    assert result.failed and "1 decisions out of order on the up ramp" in result.stderr
    result = run(bench, write(bench, "ramp.txt", 1.3, 0.7, flips=[len(UP) + 8]))
    assert result.failed and "out of order on the down ramp" in result.stderr
    result = run(bench, write(bench, "large.txt", 1.3, 0.7, flips=[len(UP) + len(DOWN)]))
    assert result.failed and "1 decisions out of order in the pattern" in result.stderr


def test_inverted(bench):
    result = run(bench, write(bench, "inverted.txt", 1.3, 0.7, inverted=True))
    assert result.failed and "dout falls" in result.stderr


def test_stimulus(bench):
    inputs = np.concatenate((UP[::-1], DOWN, PATTERN))
    result = run(bench, write(bench, "falling.txt", 1.3, 0.7, inputs=inputs))
    assert result.failed and "up ramp does not rise" in result.stderr
    inputs = np.concatenate((UP, DOWN, [120.0, 3.0, 50.0, 4.0]))
    result = run(bench, write(bench, "one_sided.txt", 1.3, 0.7, inputs=inputs))
    assert result.failed and "does not cross the thresholds" in result.stderr
    result = bench.run("comparator", write(bench, "ramps.txt", 1.3, 0.7))
    assert result.returncode != 0 and "--up" in result.stderr


def test_bad_inputs(bench):
    path = write(bench, "ramps.txt", 1.3, 0.7)
    result = run(bench, bench.rename(path, {"dout": "d"}))
    assert result.failed and "missing column dout" in result.stderr
    result = run(bench, bench.rename(path, {"dout": "ph1", "ph1": "dout"}))
    assert result.failed
    result = run(bench, bench.replace_field(path, 12, 2, "1e-5e", "garbled.txt"))
    assert result.failed and "not a number: 1e-5e" in result.stderr
    lines = path.read_text().splitlines(keepends=True)
    result = run(bench, bench.edit(path, lambda _: "".join(lines[:3]), "cut.txt"))
    assert result.failed
