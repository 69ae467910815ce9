import numpy as np
import pytest

A = 1e-5
VDD = 1.8
PERIOD = 1e-7
RAMP = np.arange(-5.0, 5.01, 0.25)


def write_ramp(bench, name, threshold, flips=(), inverted=False):
    decisions = (RAMP > threshold) != inverted
    for value in flips:
        decisions[np.isclose(RAMP, value)] ^= True
    starts = PERIOD * (1 + np.arange(len(RAMP)))
    stop = starts[-1] + 2 * PERIOD
    signals = {
        "ph1": bench.clock([(s + 2e-9, s + 49e-9) for s in starts], stop, VDD),
        "ixo": bench.held(starts, RAMP / 100 * A, 1e-9, 60e-9, stop),
        # the previous decision is still on dout at the rising edge
        "dout": bench.held(starts, VDD * decisions, 9e-9, 95e-9, stop),
        "vdd": (np.array([0.0, stop]), np.array([VDD, VDD])),
    }
    return bench.write(name, signals)


@pytest.mark.parametrize("threshold, offset", [(1.3, 1.375), (-1.3, -1.375), (0.1, 0.125)])
def test_offset(bench, threshold, offset):
    result = bench.run("comparator", write_ramp(bench, "ramp.txt", threshold))
    assert result.returncode == 0, result.stderr
    assert result["offset_pct"] == pytest.approx(offset, rel=1e-6)
    assert result["overlap"] == 0


def test_overlap(bench):
    path = write_ramp(bench, "noisy.txt", 1.3, flips=[2.0])
    result = bench.run("comparator", path)
    assert result["offset_pct"] == pytest.approx(1.75, rel=1e-6)
    assert result["overlap"] == 2
    result = bench.run("comparator", "--a", 2e-5, path)
    assert result["offset_pct"] == pytest.approx(0.875, rel=1e-6)


def test_one_sided(bench):
    result = bench.run("comparator", write_ramp(bench, "high.txt", 10.0))
    assert result.failed and "never decides 1" in result.stderr
    result = bench.run("comparator", write_ramp(bench, "low.txt", -10.0))
    assert result.failed and "never decides 0" in result.stderr


def test_inverted(bench):
    result = bench.run("comparator", write_ramp(bench, "inverted.txt", 1.3, inverted=True))
    assert result.failed and "dout falls" in result.stderr


def test_bad_inputs(bench):
    path = write_ramp(bench, "ramp.txt", 1.3)
    result = bench.run("comparator", bench.rename(path, {"dout": "d"}))
    assert result.failed and "missing column dout" in result.stderr
    result = bench.run("comparator", bench.rename(path, {"dout": "ph1", "ph1": "dout"}))
    assert result.failed
    result = bench.run("comparator", bench.replace_field(path, 12, 2, "1e-5e", "garbled.txt"))
    assert result.failed and "not a number: 1e-5e" in result.stderr
    lines = path.read_text().splitlines(keepends=True)
    result = bench.run("comparator", bench.edit(path, lambda _: "".join(lines[:3]), "cut.txt"))
    assert result.failed
