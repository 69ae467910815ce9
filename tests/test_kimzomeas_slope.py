import numpy as np
import pytest

A = 1e-5
VDD = 1.8
PERIOD = 1e-7
LENGTH = 5
INPUT = 0.6 * A


def write_slope(bench, name, errors=None, zeros=None, skip=(), polarity=1):
    errors, zeros = errors or {}, zeros or {}
    inputs, codes, outs = [], [], []
    for code in range(4):
        for sign in (1, 0, -1):
            if (code, sign) in skip:
                continue
            current = sign * INPUT
            slope = (1.2 + 0.2 * code) * (1 + errors.get((code, sign), 0.0))
            held = slope * current + zeros.get(code, 0.0) * A
            for period in range(LENGTH):
                # the first two periods of a plateau are still settling
                transient = 0.05 * A if period < 2 else 0.0
                inputs.append(current)
                codes.append(code)
                outs.append(held + transient)

    inputs, codes, outs = np.array(inputs), np.array(codes), np.array(outs)
    starts = PERIOD * (1 + np.arange(len(inputs)))
    stop = starts[-1] + 2 * PERIOD
    windows = [(start + 2e-9, start + 49e-9) for start in starts]
    signals = {
        "ph1": bench.clock(windows, stop, VDD),
        "iin": bench.held(starts, polarity * inputs, 0.5e-9, 99.5e-9, stop),
        "ixo": bench.held(starts, inputs, 8e-9, 60e-9, stop),
        "ibo": bench.held(starts, outs - inputs, 8e-9, 60e-9, stop),
        "d1": bench.held(starts, VDD * (codes // 2), 0.5e-9, 99.5e-9, stop),
        "d0": bench.held(starts, VDD * (codes % 2), 0.5e-9, 99.5e-9, stop),
        "vdd": (np.array([0.0, stop]), np.array([VDD, VDD])),
    }
    return bench.write(name, signals)


def test_ideal(bench):
    result = bench.run("slope", write_slope(bench, "ideal.txt"))
    assert result.returncode == 0, result.stderr
    assert result["b_error_pct"] < 1e-6
    assert result["zero_pct"] < 1e-6
    for code in range(4):
        assert result[f"b{code}_pos"] == pytest.approx(1.2 + 0.2 * code, rel=1e-9)
        assert result[f"b{code}_neg"] == pytest.approx(1.2 + 0.2 * code, rel=1e-9)


@pytest.mark.parametrize("errors", [
    {(0, 1): 0.02, (3, -1): -0.03},
    {(0, 1): -0.03, (3, -1): 0.02},
    {(1, -1): 0.03, (2, 1): 0.01},
])
def test_worst_slope(bench, errors):
    result = bench.run("slope", write_slope(bench, "slope.txt", errors=errors))
    assert result["b_error_pct"] == pytest.approx(3.0, rel=1e-6)
    for (code, sign), error in errors.items():
        name = f"b{code}_{'pos' if sign > 0 else 'neg'}"
        assert result[name] == pytest.approx((1.2 + 0.2 * code) * (1 + error), rel=1e-9)


@pytest.mark.parametrize("zeros", [{1: 0.004, 2: -0.007}, {1: -0.007, 2: 0.004}])
def test_zero_input(bench, zeros):
    path = write_slope(bench, "zero.txt", zeros=zeros)
    result = bench.run("slope", path)
    assert result["zero_pct"] == pytest.approx(0.7, rel=1e-6)
    assert result["zero1"] == pytest.approx(100 * abs(zeros[1]), rel=1e-6)
    assert result["zero0"] < 1e-6
    assert result["b_error_pct"] < 1e-6
    assert bench.run("slope", "--a", 2e-5, path)["zero_pct"] == pytest.approx(0.35, rel=1e-6)


def test_reversed_input_sign(bench):
    result = bench.run("slope", write_slope(bench, "reversed.txt", polarity=-1))
    assert result["b_error_pct"] > 100


def test_swapped_code_bits(bench):
    path = bench.rename(write_slope(bench, "ideal.txt"), {"d1": "d0", "d0": "d1"})
    result = bench.run("slope", path)
    assert result.failed or result["b_error_pct"] > 10


def test_missing_level(bench):
    result = bench.run("slope", write_slope(bench, "short.txt", skip=[(2, -1)]))
    assert result.failed and "code 2 has no neg input plateau" in result.stderr


def test_bad_inputs(bench):
    path = write_slope(bench, "ideal.txt")
    lines = path.read_text().splitlines(keepends=True)
    result = bench.run("slope", bench.rename(path, {"ibo": "ib0"}))
    assert result.failed and "missing column ibo" in result.stderr
    result = bench.run("slope", bench.replace_field(path, 20, 3, "NaN", "nan.txt"))
    assert result.failed and "ixo is NaN" in result.stderr
    truncated = bench.edit(path, lambda text: "".join(lines[: len(lines) * 3 // 4]), "cut.txt")
    result = bench.run("slope", truncated)
    assert result.failed and "has no" in result.stderr
