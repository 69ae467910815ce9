import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_estimate.py"

spec = importlib.util.spec_from_file_location("noise_estimate", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

SWEEP = np.logspace(3, 11, 161)


def write_spectrum(path, frequency, inoise, onoise, header="frequency inoise_spectrum onoise_spectrum"):
    rows = [header]
    rows += [f" {f:.8e}  {i:.8e}  {o:.8e} " for f, i, o in zip(frequency, inoise, onoise)]
    path.write_text("\n".join(rows) + "\n")
    return path


def single_pole(density, resistance, pole):
    gain = resistance / np.sqrt(1 + (SWEEP / pole) ** 2)
    inoise = np.full_like(SWEEP, density)
    return SWEEP, inoise, inoise * gain


# integrals

def test_flat_density_gives_known_rms():
    density = (3e-12) ** 2
    power = noise.band_power(SWEEP, np.full_like(SWEEP, density), 1e3, 2.5e8)
    assert math.sqrt(power) == pytest.approx(3e-12 * math.sqrt(2.5e8 - 1e3), rel=1e-9)


def test_band_ends_between_sweep_points():
    density = np.full_like(SWEEP, 4e-24)
    assert noise.band_power(SWEEP, density, 1.5e4, 3.3e7) == pytest.approx(4e-24 * (3.3e7 - 1.5e4))


def test_flicker_density_integrates_as_a_logarithm():
    constant = 2e-18
    power = noise.band_power(SWEEP, constant / SWEEP, 1e4, 1e8)
    assert power == pytest.approx(constant * math.log(1e4), rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(noise.NoiseError, match="leaves the sweep"):
        noise.band_power(SWEEP, np.ones_like(SWEEP), 1e2, 1e6)
    with pytest.raises(noise.NoiseError, match="empty band"):
        noise.band_power(SWEEP, np.ones_like(SWEEP), 1e6, 1e6)


# memory cell

def test_cell_figures_of_a_single_pole():
    # 1e-24 A^2/Hz over 1/(4 tau) with tau = 1 ns is 15.81 nA, and twice the band or the
    # amplitude density in place of the power would read 22.4 nA or more
    tau = 1e-9
    cell = noise.cell_figures(single_pole(1e-12, 3400, 1 / (2 * math.pi * tau)))
    assert cell["tau"] == pytest.approx(tau, rel=2e-3)
    assert cell["band"] == pytest.approx(2.5e8, rel=2e-3)
    assert cell["sampled"] == pytest.approx(15.81e-9, rel=2e-3)
    assert cell["direct"] == pytest.approx(15.81e-9, rel=2e-3)


def test_cell_figures_follow_the_density():
    low = noise.cell_figures(single_pole(1e-12, 3400, 1.6e8))
    high = noise.cell_figures(single_pole(2e-12, 3400, 1.6e8))
    assert high["sampled"] / low["sampled"] == pytest.approx(2, rel=1e-6)


def test_gain_without_a_pole_fails():
    frequency = SWEEP
    inoise = np.full_like(frequency, 1e-12)
    with pytest.raises(noise.NoiseError, match="never falls 3 dB"):
        noise.cell_figures((frequency, inoise, inoise * 3400))


def test_gain_that_is_not_flat_fails():
    frequency, inoise, onoise = single_pole(1e-12, 3400, 1e3)
    with pytest.raises(noise.NoiseError, match="not flat"):
        noise.cell_figures((frequency, inoise, onoise))


# comparator

def test_comparator_figures():
    capacitance, window = 90e-15, 10e-9
    volts = np.full_like(SWEEP, 30e-9)
    current = np.full_like(SWEEP, 3e-12)
    voltage = current / (2 * math.pi * SWEEP * capacitance)
    figures = noise.comparator_figures((SWEEP, volts, 9 * volts), (SWEEP, current, voltage),
                                       capacitance, window, 27)

    band = 1 / (2 * window)
    expected_volts = 30e-9 * math.sqrt(band - 1e3)
    assert figures["preamp_volts"] == pytest.approx(expected_volts, rel=1e-6)
    assert figures["preamp"] == pytest.approx(capacitance * expected_volts / window, rel=1e-6)
    fullband = capacitance * 30e-9 * math.sqrt(SWEEP[-1] - SWEEP[0]) / window
    assert figures["preamp_fullband"] == pytest.approx(fullband, rel=1e-6)
    reset = math.sqrt(1.380649e-23 * 300.15 * capacitance) / window
    assert figures["reset"] == pytest.approx(reset, rel=1e-6)
    assert figures["reset"] == pytest.approx(1.931e-9, rel=1e-3)
    assert figures["held"] == pytest.approx(3e-12 * math.sqrt(band - 1e3), rel=1e-6)
    assert figures["probed_capacitance"] == pytest.approx(capacitance, rel=1e-6)


# files

def test_spectrum_file_is_read(tmp_path):
    path = write_spectrum(tmp_path / "cell.dat", *single_pole(1e-12, 3400, 1.6e8))
    frequency, inoise, onoise = noise.read_spectrum(path)
    assert len(frequency) == len(SWEEP)
    assert inoise[0] == pytest.approx(1e-12)
    assert onoise[0] == pytest.approx(3.4e-9, rel=1e-6)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_spectrum(tmp_path / "absent.dat")


def test_garbled_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "cell.dat", *single_pole(1e-12, 3400, 1.6e8))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match="line 41"):
        noise.read_spectrum(path)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:1] + [rows[1] + " 1e-9"] + rows[2:], "three numbers"),
    (lambda rows: rows[:2], "fewer than two"),
    (lambda rows: ["frequency onoise_spectrum inoise_spectrum"] + rows[1:], "first line"),
    (lambda rows: rows[:5] + [rows[5].replace(rows[5].split()[1], "nan")] + rows[6:], "not finite"),
    (lambda rows: rows[:5] + [rows[7], rows[6]] + rows[8:], "rising"),
    (lambda rows: rows[:5] + [rows[5].replace(rows[5].split()[2], "0")] + rows[6:], "not positive"),
])
def test_bad_spectrum_fails(tmp_path, change, message):
    path = write_spectrum(tmp_path / "cell.dat", *single_pole(1e-12, 3400, 1.6e8))
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectrum(path)


def test_figures_are_read_from_the_log():
    log = "Note: gmin stepping\nvref_v = 0.690591\nsense_capacitance_f = 1.7504E-13\n"
    figures = noise.read_figures(log, ["vref_v", "sense_capacitance_f"], "log")
    assert figures == {"vref_v": 0.690591, "sense_capacitance_f": 1.7504e-13}


@pytest.mark.parametrize("log, message", [
    ("vref_v = 0.69\n", "no figure sense_v"),
    ("vref_v = 0.69\nsense_v = 0.6x9\n", "unparsed"),
    ("vref_v = 0.69\nsense_v = nan\n", "not finite"),
])
def test_bad_figures_fail(log, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_figures(log, ["vref_v", "sense_v"], "log")


# command line

def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    process = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)],
                             capture_output=True, text=True, env=environment)
    assert process.returncode != 0
    assert "ngspice is not installed" in process.stderr
    assert process.stdout == ""


def test_unknown_corner_fails(tmp_path):
    process = subprocess.run([sys.executable, str(SCRIPT), "--corners", "nokit", "--out",
                              str(tmp_path)], capture_output=True, text=True)
    assert process.returncode != 0
    assert "nokit" in process.stderr
