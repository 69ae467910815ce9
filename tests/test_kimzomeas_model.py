import subprocess
import sys

import numpy as np
import pytest

from kimzomeas import model
from kimzomeas.waves import MeasureError

ROOT = model.ROOT


def ideal_streams(cycles, b_pos=(1.2, 1.4, 1.6, 1.8), b_neg=(1.2, 1.4, 1.6, 1.8), a=10.0,
                  delta=(0, 0, 0, 0), offset_pct=0.0):
    x = np.array([0.25 * a, -0.5 * a, 0.75 * a])
    code = 0
    bits = []
    for _ in range(cycles):
        decided = (x > 0.01 * offset_pct * a).astype(int)
        s = 2 * decided - 1
        b = np.where(x >= 0, np.take(b_pos, code), np.take(b_neg, code))
        x = np.clip(b * x - a * s + delta[code], -40, 40)
        majority = int(decided.sum() >= 2)
        code = 2 * majority + (decided[0] ^ decided[2] ^ majority)
        bits.append(decided)
    return np.array(bits).T


def run_model(tmp_path, bench, params, *plusargs):
    params_path = tmp_path / "params.txt"
    params_path.write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    vvp = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "kimzo_map.sv"),
                    str(ROOT / "model" / f"kimzo_map_{bench}.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", *plusargs],
                          capture_output=True, text=True, cwd=tmp_path)


def test_longest_run_both_orders():
    assert model.longest_run(np.array([0, 1, 1, 1, 0, 0])) == 3
    assert model.longest_run(np.array([0, 0, 1, 1, 1, 1])) == 4
    assert model.longest_run(np.array([1, 1, 1, 1, 0, 1])) == 4
    assert model.longest_run(np.ones(7, dtype=int)) == 7


def test_spectrum_flat_for_white_bits_and_not_for_a_coloured_stream():
    white = np.random.default_rng(5).integers(0, 2, 20000)
    assert model.spectrum_ripple_db(white) < 3
    coloured = white.copy()
    coloured[1::2] = 1 - coloured[::2]
    assert model.spectrum_ripple_db(coloured) > 10


def test_spectrum_needs_two_segments():
    with pytest.raises(MeasureError):
        model.spectrum_ripple_db(np.zeros(100, dtype=int))


def test_stream_figures_of_a_known_stream():
    stream = np.array([1, 1, 1, 0, 1, 0] * 100)
    figures = dict(model.stream_figures([stream]))
    assert figures["longest_run"] == 3
    assert figures["ones_fraction"] == pytest.approx(4 / 6)
    assert figures["transition_fraction"] == pytest.approx(399 / 599)


def test_read_streams_order_and_errors(tmp_path):
    path = tmp_path / "streams.txt"
    path.write_text("001\n011\n")
    streams = model.read_streams(path, 2)
    assert streams[0].tolist() == [1, 1]
    assert streams[1].tolist() == [0, 1]
    assert streams[2].tolist() == [0, 0]
    with pytest.raises(MeasureError):
        model.read_streams(path, 3)
    path.write_text("001\n0x1\n")
    with pytest.raises(MeasureError):
        model.read_streams(path, 2)


def test_model_steps_follow_the_map(tmp_path):
    params = {"b_pos2": 1.62, "b_neg2": 1.58, "a_pos": 10.4, "a_neg": 9.6, "delta2": 0.3}
    steps = tmp_path / "steps.txt"
    steps.write_text("5 2 1\n-5 2 -1\n0.5 2 -1\n")
    result = run_model(tmp_path, "step", params, f"+in={steps}", "+out=next.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    expected = [1.62 * 5 - 10.4 + 0.3, -1.58 * 5 + 9.6 + 0.3, 1.62 * 0.5 + 9.6 + 0.3]
    assert np.loadtxt(tmp_path / "next.txt") == pytest.approx(expected)


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    result = run_model(tmp_path, "step", {"b_pos9": 1.0}, "+in=none.txt", "+out=next.txt")
    assert result.returncode != 0
    assert "unknown parameter b_pos9" in result.stdout + result.stderr


@pytest.mark.parametrize("offset", [0.0, 5.0, -5.0])
def test_model_streams_match_the_ideal_equations(tmp_path, offset):
    params = {"b_pos1": 1.41, "b_neg3": 1.77, "delta0": 0.2}
    result = run_model(tmp_path, "streams", params, "+out=streams.txt", "+bits=2000",
                       f"+comp_offset_pct={offset}")
    assert result.returncode == 0, result.stdout + result.stderr
    streams = model.read_streams(tmp_path / "streams.txt", 2000)
    expected = ideal_streams(2000, b_pos=(1.2, 1.41, 1.6, 1.8), b_neg=(1.2, 1.4, 1.6, 1.77),
                             delta=(0.2, 0, 0, 0), offset_pct=offset)
    assert np.array_equal(streams, expected)


def test_forced_code_zero_keeps_runs_short(tmp_path):
    result = run_model(tmp_path, "streams", {}, "+out=streams.txt", "+bits=2000", "+force_code=0")
    assert result.returncode == 0, result.stdout + result.stderr
    streams = model.read_streams(tmp_path / "streams.txt", 2000)
    assert max(model.longest_run(stream) for stream in streams) <= 2


def test_command_needs_the_signoff_environment():
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    result = subprocess.run([sys.executable, "-m", "kimzomeas.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
