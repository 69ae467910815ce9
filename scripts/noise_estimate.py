#!/usr/bin/env python3
"""Noise estimate of the memory cell and the comparator from ngspice .noise runs."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
A = 10e-6
BOLTZMANN = 1.380649e-23
CAPACITANCE_CHECK_HZ = 10e6
TOLERANCE = 0.1


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    fet: str
    resistors: str
    temperature: float
    vdd: float
    window: float


# sense window (ph1s) widths from the clkgen bench at each point
CORNERS = {
    "tt": Corner("tt", "typical", 27, 1.8, 8.4e-9),
    "ss": Corner("ss", "high", -40, 1.62, 12.3e-9),
    "ff": Corner("ff", "low", 85, 1.98, 7.1e-9),
}

DECKS = {
    "memcell_noise": ["kimzo_bias", "kimzo_memcell", "kimzo_mirror", "kimzo_steer"],
    "comp_noise": ["kimzo_bias", "kimzo_memcell", "kimzo_steer", "kimzo_comp"],
}

STATES = ("zero", "plus", "minus")

# tracked current of each state in units of A
TRACKED = {
    "alone": {"zero": 0.0, "plus": 1.0, "minus": -1.0},
    "copy": {"zero": 0.0, "plus": -1.0, "minus": 1.0},
    "route": {"zero": 0.0, "plus": 0.91, "minus": -0.91},
}

# the sign-off runs' settings, read from the run folder
# Without ng_nomodcheck a model parameter check of the kit's hvt pfets stops every run at ss -40 C.
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]
FAILURES = re.compile(
    r"error|singular|too small|stepping failed|no convergence|KLU as Direct", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# spectra and integrals

def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise NoiseError(f"{path}: the first line is not the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS):
            raise NoiseError(f"{path}: line {number} is not three numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    frequency, inoise, onoise = data.T
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies are not positive and rising")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise NoiseError(f"{path}: a noise density is not positive")
    return frequency, inoise, onoise


def band_power(frequency, density, low, high):
    """Integral of a power spectral density from low to high, each interval taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not low < high:
        raise NoiseError(f"empty band from {low:.6g} Hz to {high:.6g} Hz")
    if low < frequency[0] * (1 - 1e-12) or high > frequency[-1] * (1 + 1e-12):
        raise NoiseError(f"the band {low:.6g} Hz to {high:.6g} Hz leaves the sweep "
                         f"({frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz)")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a noise density is not positive and finite")
    inside = frequency[(frequency > low) & (frequency < high)]
    edges = np.concatenate(([low], inside, [high]))
    values = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density)))
    ratio = edges[1:] / edges[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    power = slope + 1
    flat = np.abs(power) < 1e-9
    safe = np.where(flat, 1.0, power)
    pieces = np.where(flat, values[:-1] * edges[:-1] * np.log(ratio),
                      values[:-1] * edges[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def pole_frequency(frequency, gain):
    """First frequency at which the gain is 3 dB below its low-frequency value."""
    ratio = np.asarray(gain, dtype=float) / gain[0]
    decade = frequency <= 10 * frequency[0]
    if np.any(np.abs(ratio[decade] - 1) > 0.01):
        raise NoiseError("the gain is not flat over the first decade of the sweep")
    below = np.flatnonzero(ratio <= 1 / math.sqrt(2))
    if not below.size:
        raise NoiseError("the gain never falls 3 dB inside the sweep")
    i = below[0]
    x0, x1 = np.log(frequency[i - 1]), np.log(frequency[i])
    y0, y1 = np.log(ratio[i - 1]), np.log(ratio[i])
    return float(np.exp(x0 + (np.log(1 / math.sqrt(2)) - y0) * (x1 - x0) / (y1 - y0)))


def cell_figures(spectrum):
    # the probe's inoise is the stored current's density ahead of the tracking pole, and
    # v(g) over its low-frequency transimpedance is the stored current itself
    frequency, inoise, onoise = spectrum
    gain = onoise / inoise
    tau = 1 / (2 * math.pi * pole_frequency(frequency, gain))
    band = 1 / (4 * tau)
    sampled = math.sqrt(band_power(frequency, inoise ** 2, frequency[0], band))
    direct = math.sqrt(band_power(frequency, (onoise / gain[0]) ** 2, frequency[0], frequency[-1]))
    return {"tau": tau, "band": band, "sampled": sampled, "direct": direct}


def comparator_figures(preamp, sense, capacitance, window, temperature):
    if capacitance <= 0 or window <= 0:
        raise NoiseError("the sense node capacitance and the window must be positive")
    band = 1 / (2 * window)

    frequency, density, output = preamp
    volts = math.sqrt(band_power(frequency, density ** 2, frequency[0], band))
    gain = output / density
    fullband = math.sqrt(band_power(frequency, (output / gain[0]) ** 2, frequency[0], frequency[-1]))

    kelvin = temperature + 273.15
    reset = math.sqrt(BOLTZMANN * kelvin * capacitance)

    frequency, current, voltage = sense
    held = math.sqrt(band_power(frequency, current ** 2, frequency[0], band))
    impedance = np.exp(np.interp(np.log(CAPACITANCE_CHECK_HZ), np.log(frequency),
                                 np.log(voltage / current)))
    probed = 1 / (2 * math.pi * CAPACITANCE_CHECK_HZ * impedance)

    return {
        "band": band,
        "preamp_volts": volts,
        "preamp": capacitance * volts / window,
        "preamp_fullband": capacitance * fullband / window,
        "reset": reset / window,
        "held": held,
        "probed_capacitance": probed,
    }


# runs

def header(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NoiseError("PDK_ROOT is not set")
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    level = {"typical": "nom"}.get(corner.resistors, corner.resistors)
    rescap = f"res_{corner.resistors}__cap_{corner.resistors}"
    files = [
        f"continuous/parameters_fet_{corner.fet}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.fet}.spice",
        f"corners/{corner.fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* {corner.fet}"]
    for name in ["MC_MM_SWITCH", "MC_PR_SWITCH"]:
        lines.append(f".param {name}=0")
    for name in ["corner_factor", "process_mc_factor", "mismatch_factor"]:
        lines.append(f".param {name}=1")
    for name in files:
        path = combined / name
        if not path.is_file():
            raise NoiseError(f"{path}: missing from the PDK")
        lines.append(f".include {path}")
    kit = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise NoiseError(f"{kit}: missing from the PDK")
    lines += [f".include {kit}", ".option seed=1", f".temp {corner.temperature:g}",
              f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run_deck(name, corner, folder, outputs):
    deck = ROOT / "benches" / "noise" / f"{name}.sp"
    if not deck.is_file():
        raise NoiseError(f"{deck}: missing")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise NoiseError(f"{deck}: the first line is not a title")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / ".spiceinit").write_text(INIT)
    includes = [f".include {folder / 'header.spice'}"]
    for block in DECKS[name]:
        netlist = ROOT / "spice" / f"{block}.spice"
        if not netlist.is_file():
            raise NoiseError(f"{netlist}: missing")
        includes.append(f".include {netlist}")
    run = folder / f"{name}.sp"
    for output in [f"{name}.log", *outputs]:
        (folder / output).unlink(missing_ok=True)
    run.write_text("\n".join([lines[0], *includes, *lines[1:]]) + "\n")

    process = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise NoiseError(f"{folder / name}.log: ngspice exited with {process.returncode}")
    for line in log.splitlines():
        if FAILURES.search(line):
            raise NoiseError(f"{folder / name}.log: {line.strip()}")
    if "Compatibility modes selected: hs a" not in log:
        raise NoiseError(f"{folder / name}.log: ngspice did not read {folder / '.spiceinit'}")
    if "Using SPARSE 1.3" not in log:
        raise NoiseError(f"{folder / name}.log: no analysis ran with the Sparse 1.3 solver")
    return log


def read_figures(log, names, source):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{source}: unparsed figure line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise NoiseError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{source}: no figure {', '.join(missing)}")
    return found


def memcell(corner, folder):
    spectra = [f"{group}_{state}.dat" for group in TRACKED for state in STATES]
    log = run_deck("memcell_noise", corner, folder, spectra)
    names = [f"{group}_{state}_tracked_a" for group in TRACKED for state in STATES]
    tracked = read_figures(log, names, folder / "memcell_noise.log")

    figures = {}
    for group, expected in TRACKED.items():
        for state in STATES:
            current = tracked[f"{group}_{state}_tracked_a"]
            if abs(current - expected[state] * A) > TOLERANCE * A:
                raise NoiseError(
                    f"{folder}: the {group} {state} cell tracks {current * 1e6:.3g} uA, "
                    f"not {expected[state] * A * 1e6:.3g} uA")
            figures[group, state] = cell_figures(read_spectrum(folder / f"{group}_{state}.dat"))
            figures[group, state]["tracked"] = current
    return figures


def comparator(corner, folder):
    log = run_deck("comp_noise", corner, folder, ["comp_preamp.dat", "comp_sense.dat"])
    names = ["vref_v", "sense_v", "strobe_v", "reset_v", "reset_bar_v", "preamp_sense_v",
             "preamp_reference_v", "sense_capacitance_f"]
    state = read_figures(log, names, folder / "comp_noise.log")
    if abs(state["sense_v"] - state["vref_v"]) > 1e-6:
        raise NoiseError(f"{folder}: the sense node is not held at vref")
    if state["strobe_v"] > 0.1 * corner.vdd or state["reset_v"] > 0.1 * corner.vdd \
            or state["reset_bar_v"] < 0.9 * corner.vdd:
        raise NoiseError(f"{folder}: the latch is not in precharge or the reset is not open")

    capacitance = state["sense_capacitance_f"]
    figures = comparator_figures(read_spectrum(folder / "comp_preamp.dat"),
                                 read_spectrum(folder / "comp_sense.dat"),
                                 capacitance, corner.window, corner.temperature)
    if abs(figures["probed_capacitance"] / capacitance - 1) > 0.1:
        raise NoiseError(f"{folder}: the sense node reads {capacitance * 1e15:.4g} fF from the ac "
                         f"drive but {figures['probed_capacitance'] * 1e15:.4g} fF from the probe")
    figures["capacitance"] = capacitance
    return figures


def worst(figures, group):
    return max((figures[group, state] for state in STATES), key=lambda item: item["sampled"])


def corner_lines(name, corner, cells, sensing):
    alone = worst(cells, "alone")
    route = worst(cells, "route")
    copy = worst(cells, "copy")
    cycle = math.hypot(route["sampled"], copy["sampled"])
    comp = math.hypot(sensing["preamp"], sensing["reset"])
    decision = math.hypot(comp, sensing["held"])
    values = [
        ("memcell_tau_ns", alone["tau"] * 1e9),
        ("memcell_band_mhz", alone["band"] * 1e-6),
        ("memcell_noise_na", alone["sampled"] * 1e9),
        ("memcell_noise_pct", 100 * alone["sampled"] / A),
        ("memcell_direct_na", alone["direct"] * 1e9),
        ("route_tau_ns", route["tau"] * 1e9),
        ("route_noise_na", route["sampled"] * 1e9),
        ("copy_tau_ns", copy["tau"] * 1e9),
        ("copy_noise_na", copy["sampled"] * 1e9),
        ("cycle_noise_na", cycle * 1e9),
        ("cycle_noise_pct", 100 * cycle / A),
        ("sense_capacitance_pf", sensing["capacitance"] * 1e12),
        ("sense_window_ns", corner.window * 1e9),
        ("comp_preamp_uv", sensing["preamp_volts"] * 1e6),
        ("comp_preamp_na", sensing["preamp"] * 1e9),
        ("comp_preamp_fullband_na", sensing["preamp_fullband"] * 1e9),
        ("comp_reset_ktc_na", sensing["reset"] * 1e9),
        ("comp_noise_na", comp * 1e9),
        ("comp_noise_pct", 100 * comp / A),
        ("comp_held_cell_na", sensing["held"] * 1e9),
        ("decision_noise_na", decision * 1e9),
        ("decision_noise_pct", 100 * decision / A),
    ]
    return [(f"{figure}_{name}", value) for figure, value in values]


def state_lines(name, cells):
    lines = []
    for (group, state), item in cells.items():
        prefix = f"{group}_{state}"
        lines += [
            (f"{prefix}_tracked_ua_{name}", item["tracked"] * 1e6),
            (f"{prefix}_tau_ns_{name}", item["tau"] * 1e9),
            (f"{prefix}_noise_na_{name}", item["sampled"] * 1e9),
            (f"{prefix}_direct_na_{name}", item["direct"] * 1e9),
        ]
    return lines


def text(lines):
    for figure, value in lines:
        if not math.isfinite(value):
            raise NoiseError(f"{figure} is not finite")
    return "\n".join(f"{figure} = {value:.4g}" for figure, value in lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "noise")
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        raise NoiseError("ngspice is not installed")

    (args.out / "figures.txt").unlink(missing_ok=True)
    summary, details = [], []
    for name in args.corners:
        corner = CORNERS[name]
        folder = args.out.resolve() / name
        cells = memcell(corner, folder)
        sensing = comparator(corner, folder)
        summary += corner_lines(name, corner, cells, sensing)
        details += state_lines(name, cells)

    output = text(summary)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "figures.txt").write_text(output + text(details))
    print(output, end="")


if __name__ == "__main__":
    try:
        main()
    except NoiseError as error:
        print(f"noise_estimate: error: {error}", file=sys.stderr)
        sys.exit(1)
