"""Model bench: block runs of one channel at the corner, the model's parameters, its one-step
agreement with the transistors and its streams."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import cli
from .slope import held_levels
from .waves import MeasureError, read_waves

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
A_NOMINAL = 10e-6
PLATEAU_PERIODS = 2
SLOPE_INPUT = 6e-6
SUPPLY_STEP = 0.05
ORBIT_START_INPUT = 3e-6
CODE_SEED = 2718
STREAM_BITS = 20000
SPECTRUM_SEGMENT = 64
SPECTRUM_TOP = 0.4
COLUMNS = ["ph1", "iin", "ixo", "ibo", "ist", "dout", "d1", "d0", "vdd"]

STEER = "@m.xsteer.xm{0}.msky130_fd_pr__{1}[id]"


class Timeline:
    """Times of the block runs: slope plateaus, the supply plateaus and the orbit."""

    def __init__(self, orbit_cycles):
        self.plateau_start = 2 * PERIOD
        self.plateau = PLATEAU_PERIODS * PERIOD
        self.slope_end = self.plateau_start + 12 * self.plateau
        self.supply_low = self.slope_end
        self.supply_high = self.supply_low + self.plateau
        self.supply_end = self.supply_high + self.plateau
        self.run_start = self.supply_end + 2 * PERIOD
        self.orbit_start = self.run_start + 2 * PERIOD
        self.orbit_cycles = orbit_cycles
        self.stop = self.orbit_start + orbit_cycles * PERIOD + 0.5 * PERIOD


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.6g}n {v}" for t, v in points) + ")"


def steps(changes, edge=1e-9):
    """Points of a stepped waveform from (time, value) changes, the first at t = 0."""
    points = [(0.0, changes[0][1])]
    for (time, value), (_, before) in zip(changes[1:], changes[:-1]):
        points += [(time, before), (time + edge, value)]
    return points


def code_sequence(cycles):
    generator = np.random.default_rng(CODE_SEED)
    return generator.integers(0, 4, size=cycles)


def deck(header, netlist, vdd, timeline, codes):
    """One channel held in reset for the slope and supply plateaus, then released into an orbit."""
    supply_step = SUPPLY_STEP if vdd < 1.8 else -SUPPLY_STEP

    # input and code plateaus: for each code +0.6 A, zero and -0.6 A
    inputs = [(0.0, 0)]
    code_changes = [(0.0, 0)]
    for k in range(12):
        start = timeline.plateau_start + k * timeline.plateau
        inputs.append((start, [SLOPE_INPUT, 0, -SLOPE_INPUT][k % 3]))
        if k % 3 == 0:
            code_changes.append((start, k // 3))
    inputs.append((timeline.supply_low, 0))
    code_changes.append((timeline.supply_low, 3))
    inputs.append((timeline.supply_end, ORBIT_START_INPUT))

    # a fixed code sequence in the orbit, each code set after the falling clock edge before its cycle
    for n, code in enumerate(codes):
        code_changes.append((timeline.orbit_start + (n - 0.5) * PERIOD + 2e-9, int(code)))
    d1 = [(t, f"{{vdd}}" if c >> 1 else "0") for t, c in code_changes]
    d0 = [(t, f"{{vdd}}" if c & 1 else "0") for t, c in code_changes]
    supply = steps([(0.0, "{vdd}"), (timeline.supply_high, f"{{vdd{supply_step:+g}}}"),
                    (timeline.supply_end, "{vdd}")], edge=10e-9)

    lib = ROOT / "benches" / "lib"
    run = steps([(0.0, "0"), (timeline.run_start, "{vdd}")], edge=0.17e-9)
    return f"""kimzo model blocks: one channel in reset for slope and supply plateaus, then an orbit
.include {header}
.include {netlist}
.param period={PERIOD * 1e9:g}n

Vsupply vsupply 0 {pwl(supply)}
Rsupply vsupply vdd 0.5
Cdecap vdd 0 200p
Iref vdd iref_src 10u
Rref_src iref_src 0 20meg
Rref_wire iref_src iref 100

* phases from ideal sources at the clock generator's edge times
* The track window goes to rsk while the channel is in reset and to trk once it runs, as in
* kimzo_clkgen. Ideal phases keep the clock generator's time points out of a bench that runs at
* every corner and comparator offset; the clock generator is judged by its own bench and the loop.
.include {lib / 'phases.sp'}
Xtrack track 0 kimzo_phase_high rise=8.227n fall={{period/2+0.993n}} period={{period}} vdd={{vdd}}
Xtrackb trackb 0 kimzo_phase_low fall=8.263n rise={{period/2+0.938n}} period={{period}} vdd={{vdd}}
Vrun run 0 {pwl(run)}
Btrk trk 0 V = v(track) * v(run) / {{vdd}}
Btrkb trkb 0 V = {{vdd}} - ({{vdd}} - v(trackb)) * v(run) / {{vdd}}
Brsk rsk 0 V = v(track) * (1 - v(run) / {{vdd}})
Brskb rskb 0 V = {{vdd}} - ({{vdd}} - v(trackb)) * (1 - v(run) / {{vdd}})
.include {lib / 'channel_body.sp'}
.include {lib / 'core.sp'}

Iin 0 tin {pwl(steps(inputs))}
Vd1 d1_src 0 {pwl(steps(d1))}
Vd0 d0_src 0 {pwl(steps(d0))}

.save v(xsteer.aps) v(xsteer.ans)
.save {STEER.format('apx', 'pfet_01v8_lvt')} {STEER.format('anx', 'nfet_01v8_lvt')}
.tran 0.5n {timeline.stop * 1e9:.6g}n

.control
run
.include {lib / 'channel_probe.sp'}
let iin = @iin[current]
let sg_ap = v(xsteer.aps) - v(xin)
let sg_an = v(xin) - v(xsteer.ans)
let ist = {STEER.format('apx', 'pfet_01v8_lvt')} * sg_ap / (abs(sg_ap) + 1e-7) - {STEER.format('anx', 'nfet_01v8_lvt')} * sg_an / (abs(sg_an) + 1e-7)
let dout = v(dout)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata model_blocks.dat {' '.join(COLUMNS)}
.endc
.end
"""


def parameters(waves, timeline, vdd):
    """Slope, zero-input output and supply sensitivity from the plateaus, steering from the orbit."""
    held = held_levels(waves.window(0, timeline.slope_end), PLATEAU_PERIODS)
    params = {}
    for code in range(4):
        zero = held[code, 0][1]
        params[f"delta{code}"] = 1e6 * zero
        for sign, name in ((1, "b_pos"), (-1, "b_neg")):
            current, value = held[code, sign]
            params[f"{name}{code}"] = (value - zero) / current

    # held output at zero input and code 3, at the end of each supply plateau
    ends = waves.ends("ph1")
    low = ends[(ends > timeline.supply_low) & (ends < timeline.supply_high)]
    high = ends[(ends > timeline.supply_high) & (ends < timeline.supply_end)]
    if len(low) < PLATEAU_PERIODS or len(high) < PLATEAU_PERIODS:
        raise MeasureError(f"{waves.path}: the supply plateaus hold too few ph1 windows")
    out = lambda t: waves.at("ixo", t) + waves.at("ibo", t)
    shift = waves.at("vdd", high[-1:])[0] - waves.at("vdd", low[-1:])[0]
    if abs(shift) < 0.5 * SUPPLY_STEP:
        raise MeasureError(f"{waves.path}: the supply moved {shift * 1e3:.3g} mV, not a step")
    params["supply_sens"] = 1e6 * (out(high[-1:])[0] - out(low[-1:])[0]) / shift
    params["x_limit"] = 40.0
    return params


def orbit(waves, timeline, codes):
    """X(n), D(n) and s(n) of the transistor orbit, and the steering for each sign."""
    times = timeline.orbit_start + (np.arange(timeline.orbit_cycles) + 0.45) * PERIOD
    x = waves.at("ixo", times)
    bits = waves.level("dout", times)
    code = 2 * waves.level("d1", times) + waves.level("d0", times)
    if np.any(code != codes):
        raise MeasureError(f"{waves.path}: the orbit's code differs from its sequence")
    steering = np.abs(waves.at("ist", times))
    signs = 2 * bits - 1
    if np.all(signs > 0) or np.all(signs < 0):
        raise MeasureError(f"{waves.path}: the orbit never changes its decision")
    return x, code, signs, steering


def run(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{what}: {command[0]} is not installed") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise MeasureError(f"{what} failed (exit {result.returncode}): {' | '.join(tail)}")
    return result


def simulate(folder, text):
    path = folder / "model_blocks.sp"
    path.write_text(text)
    result = run(["ngspice", "-b", path.name], folder, "ngspice")
    (folder / "model_blocks.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise MeasureError(f"ngspice: {errors[0]}")
    return read_waves(folder / "model_blocks.dat", COLUMNS)


def write_params(path, params):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))


def model_steps(folder, params_path, x, code, signs):
    steps_in = folder / "steps.txt"
    steps_in.write_text("".join(f"{1e6 * v:.9g} {c} {s}\n" for v, c, s in zip(x, code, signs)))
    run(["iverilog", "-g2012", "-o", "step.vvp", str(ROOT / "model" / "kimzo_map.sv"),
         str(ROOT / "model" / "kimzo_map_step.sv")], folder, "iverilog")
    run(["vvp", "-n", "step.vvp", f"+params={params_path}", f"+in={steps_in}",
         "+out=steps_model.txt"], folder, "vvp")
    predicted = np.loadtxt(folder / "steps_model.txt", ndmin=1)
    if predicted.shape != x.shape:
        raise MeasureError("the model gave a different number of steps")
    return 1e-6 * predicted


def model_streams(folder, params_path, comp_offset_pct, bits=STREAM_BITS):
    run(["iverilog", "-g2012", "-o", "streams.vvp", str(ROOT / "model" / "kimzo_map.sv"),
         str(ROOT / "model" / "kimzo_map_streams.sv")], folder, "iverilog")
    run(["vvp", "-n", "streams.vvp", f"+params={params_path}", "+out=streams.txt",
         f"+bits={bits}", f"+comp_offset_pct={comp_offset_pct}"], folder, "vvp")
    return read_streams(folder / "streams.txt", bits)


def read_streams(path, bits):
    lines = Path(path).read_text().split()
    if len(lines) != bits or any(len(line) != 3 or set(line) - {"0", "1"} for line in lines):
        raise MeasureError(f"{path}: not {bits} lines of three bits")
    table = np.array([[int(c) for c in line] for line in lines])
    return table[:, ::-1].T


def longest_run(stream):
    edges = np.flatnonzero(np.diff(stream)) + 1
    bounds = np.concatenate(([0], edges, [len(stream)]))
    return int(np.diff(bounds).max())


def spectrum_ripple_db(stream, segment=SPECTRUM_SEGMENT, top=SPECTRUM_TOP):
    """Spread in dB of the segment-averaged power spectrum from the first bin to top of the clock."""
    count = len(stream) // segment
    if count < 2:
        raise MeasureError("too few bits for a segment-averaged spectrum")
    values = 2.0 * np.asarray(stream[:count * segment], dtype=float) - 1.0
    segments = values.reshape(count, segment)
    segments = segments - segments.mean(axis=1, keepdims=True)
    power = np.mean(np.abs(np.fft.rfft(segments * np.hanning(segment), axis=1)) ** 2, axis=0)
    band = power[1:int(top * segment) + 1]
    if np.any(band <= 0):
        raise MeasureError("the spectrum has an empty bin")
    level = 10 * np.log10(band)
    return level.max() - level.min()


def stream_figures(streams):
    figures = []
    for stream in streams:
        figures += [
            ("longest_run", longest_run(stream)),
            ("ones_fraction", stream.mean()),
            ("transition_fraction", np.count_nonzero(np.diff(stream)) / (len(stream) - 1)),
            ("spectrum_ripple_db", spectrum_ripple_db(stream)),
        ]
    return figures


def main():
    parser = cli.parser("model", "Block runs, parameters, agreement and streams of the model.")
    parser.add_argument("--orbit-cycles", type=cli.count, default=100)
    parser.add_argument("--steering-cycles", type=cli.count, default=8)
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; run me as a signoff command bench")
    offset = os.environ.get("SIGNOFF_COMP_OFFSET_PCT")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")

    # the orbit of the one-step agreement runs where no comparator offset is set
    cycles = args.orbit_cycles if offset is None else args.steering_cycles
    if cycles < 2:
        raise MeasureError("the orbit needs at least two cycles")
    timeline = Timeline(cycles)
    codes = code_sequence(cycles)
    waves = simulate(folder, deck(header, netlist, vdd, timeline, codes))

    params = parameters(waves, timeline, vdd)
    x, code, signs, steering = orbit(waves, timeline, codes)
    params["a_pos"] = 1e6 * steering[signs > 0].mean()
    params["a_neg"] = 1e6 * steering[signs < 0].mean()
    params_path = folder / "model_params.txt"
    write_params(params_path, params)

    figures = {name: value for name, value in params.items() if name != "x_limit"}
    if offset is None:
        predicted = model_steps(folder, params_path, x[:-1], code[:-1], signs[:-1])
        a = 0.5e-6 * (params["a_pos"] + params["a_neg"])
        figures["map_rms_pct"] = 100 * np.sqrt(np.mean((x[1:] - predicted) ** 2)) / a
    streams = model_streams(folder, params_path, 0.0 if offset is None else float(offset))
    lines = [f"{name} = {cli.text(value)}" for name, value in stream_figures(streams)]
    cli.report(figures, lines)


if __name__ == "__main__":
    cli.run("model", main)
