"""Datasheet plots of a whole run: slope codes, supply step, comparator offset and model streams."""
import argparse
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimzomeas import supply  # noqa: E402
from kimzomeas.waves import MeasureError, read_waves  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

LIMITS = ROOT / "signoff" / "kimzo.limits.toml"
A = 1e-5
CODES = range(4)
STREAMS = 3
SUPPLY_POINT = "tt_temp_85"
FIGURE = re.compile(r"(\w+) = (\S+)")
CHANGE = re.compile(r"_([a-z_]+?)_(-?\d+(?:\.\d+)?)")


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    folder: Path
    corner: str
    order: int
    vdd: float
    temp: float
    sample: int = 0
    offset: float = None

    @property
    def key(self):
        return (self.order, self.temp, self.vdd, self.sample, -math.inf if self.offset is None else self.offset)

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"


def ideal(code):
    return 1.2 + 0.2 * code


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None


def read_limits(path=LIMITS):
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    corners = {entry["name"]: (order, entry["vdd"], entry["temp"])
               for order, entry in enumerate(limits.get("corner", []))}
    rows = {entry["name"]: entry for entry in limits.get("spec", [])}
    wanted = {"b_ratio": ("max",), "supply_step": ("max",), "comparator_offset": ("min", "max", "samples"),
              "ones_fraction": ("min", "max"), "transition_fraction": ("min", "max")}
    for name, keys in wanted.items():
        if name not in rows:
            raise PlotError(f"{path}: no row {name}")
        missing = [key for key in keys if key not in rows[name]]
        if missing:
            raise PlotError(f"{path}: row {name} has no {', '.join(missing)}")
    if not corners:
        raise PlotError(f"{path}: no corner")
    return corners, rows


def read_figures(path):
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
        figures.setdefault(match[1], []).append(value)
    return figures


def printed(figures, name, path, count=1):
    values = figures.get(name, [])
    if len(values) != count:
        raise PlotError(f"{path}: {name} is printed {len(values)} times, not {count}")
    return values[0] if count == 1 else values


def parse_point(folder, corners):
    match = re.fullmatch(r"([a-z]+)((?:_[a-z_]+?_-?\d+(?:\.\d+)?)*)", folder.name)
    if not match or match[1] not in corners:
        raise PlotError(f"{folder}: the folder name is not a point of the corners {', '.join(corners)}")
    order, vdd, temp = corners[match[1]]
    changes = dict(CHANGE.findall(match[2]))
    unknown = set(changes) - {"vdd", "temp", "sample", "comp_offset_pct"}
    if unknown:
        raise PlotError(f"{folder}: unknown condition {', '.join(sorted(unknown))} in the folder name")
    offset = changes.get("comp_offset_pct")
    return Point(folder, match[1], order, float(changes.get("vdd", vdd)), float(changes.get("temp", temp)),
                 int(changes.get("sample", 0)), None if offset is None else float(offset))


def points(spec, bench, corners):
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such bench folder")
    found = sorted((parse_point(path, corners) for path in folder.iterdir() if path.is_dir()),
                   key=lambda point: point.key)
    if not found:
        raise PlotError(f"{folder}: no run folder")
    return found


def netlist(found):
    names = set()
    for point in found:
        extracted = re.findall(r"(?m)^\* (\S+), extracted by Magic$", read_text(point.folder / "cells.spice"))
        names.add("extracted " + ", ".join(name.removeprefix("kimzo_") for name in extracted)
                  if extracted else "schematic")
    return " and ".join(sorted(names))


def plural(count, noun):
    return f"{count} {noun}" + "s" * (count != 1)


def listing(values):
    values = list(dict.fromkeys(values))
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


# slope codes

def read_slope(spec, corners):
    found = points(spec, "slope", corners)
    slopes = {}
    for point in found:
        path = point.folder / "post.log"
        figures = read_figures(path)
        slopes[point] = {(code, sign): printed(figures, f"b{code}_{sign}", path)
                         for code in CODES for sign in ("pos", "neg")}
    return slopes, netlist(found)


def describe_slope_points(found):
    fixed = [point for point in found if not point.sample]
    temps = {}
    for corner in dict.fromkeys(point.corner for point in fixed):
        key = tuple(f"{point.temp:g}" for point in fixed if point.corner == corner)
        temps.setdefault(key, []).append(corner)
    parts = [f"{listing(corners)} at {listing(key)} C" for key, corners in temps.items()]
    samples = [point.label for point in found if point.sample]
    for label in dict.fromkeys(samples):
        parts.append(f"{plural(samples.count(label), 'mismatch sample')} at {label}")
    return "; ".join(parts)


def plot_slope(slopes, netlist_name, limit):
    found = list(slopes)
    fixed = [point for point in found if not point.sample]
    colors = {point: f"C{k % 10}" for k, point in enumerate(fixed)}
    shifts = np.linspace(-0.3, 0.3, len(found)) if len(found) > 1 else [0.0]
    codes = np.array(CODES)

    figure, axes = plt.subplots(figsize=(5, 4), dpi=80)
    axes.axhspan(-limit, limit, color="0.92", linewidth=0)
    for level in (-limit, limit):
        axes.axhline(level, color="r", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="k", linewidth=0.6)
    for point, shift in zip(found, shifts):
        color = colors.get(point, "0.55")
        size = 16 if point in colors else 9
        for sign, marker in (("pos", "^"), ("neg", "v")):
            values = np.array([slopes[point][code, sign] for code in CODES])
            axes.scatter(codes + shift, 100 * (values / ideal(codes) - 1), s=size, marker=marker,
                         color=color, linewidths=0)

    handles = [Line2D([], [], color=colors[point], marker="s", linestyle="", label=point.label)
               for point in fixed]
    sampled = [point for point in found if point.sample]
    if sampled:
        handles.append(Line2D([], [], color="0.55", marker="s", linestyle="",
                              label=plural(len(sampled), "mismatch sample")))
    handles += [Line2D([], [], color="k", marker="^", linestyle="", label="positive input"),
                Line2D([], [], color="k", marker="v", linestyle="", label="negative input"),
                Line2D([], [], color="r", linestyle="--", linewidth=0.8, label=f"limits ±{limit:g}%")]
    axes.legend(handles=handles, fontsize=6, ncol=3, loc="upper center", framealpha=0.9)
    axes.set_ylabel("B / (1.2 + 0.2·D) − 1 (%)")
    axes.set_xlabel("slope code D (ideal B)")
    axes.set_xticks(codes)
    axes.set_xticklabels([f"{code} ({ideal(code):.1f})" for code in CODES])
    axes.set_xlim(-0.5, 3.5)
    axes.set_ylim(-1.7 * limit, 2.4 * limit)
    axes.grid(linewidth=0.3)
    axes.set_title(f"slope bench, {netlist_name}: B of each code against 1.2 + 0.2·D\n"
                   f"{describe_slope_points(found)}", fontsize=8)
    figure.tight_layout()
    return figure


# supply step

def read_supply(spec, corners):
    found = points(spec, "supply_step", corners)
    chosen = next((point for point in found if point.folder.name == SUPPLY_POINT), found[0])
    path = chosen.folder / "post.log"
    figures = read_figures(path)
    worst = printed(figures, "hold_shift_pct", path)
    count = printed(figures, "steps", path)
    if not count.is_integer() or count < 1:
        raise PlotError(f"{path}: steps = {count:g} is not a count of supply steps")
    count = int(count)
    reported = [printed(figures, f"shift_{k}_pct", path) for k in range(1, count + 1)]

    waves = read_waves(chosen.folder / "supply_step.dat", supply.COLUMNS)
    steps = supply.supply_steps(waves)
    ends = waves.ends("ph1")
    if len(steps) != count:
        raise PlotError(f"{chosen.folder}: the data holds {len(steps)} supply steps and post.log {count}")
    first = np.flatnonzero(ends < steps[0])
    if not first.size:
        raise PlotError(f"{chosen.folder}: no ph1 before the first supply step")
    held = waves.at("ixo", ends) + waves.at("ibo", ends)
    reference = held[first[-1]]

    # the same pairs of ph1 ends as the bench's own measurement, checked against post.log
    pairs = []
    for step in steps:
        after = np.flatnonzero(ends >= step + supply.SETTLE)
        if not after.size:
            raise PlotError(f"{chosen.folder}: no ph1 after the step at {step * 1e9:.4g} ns")
        before = np.flatnonzero(ends < step)[-1]
        pairs.append((step, after[0], 100 * abs(held[after[0]] - held[before]) / A))
    shifts = np.array([shift for *_, shift in pairs])
    if not np.allclose(shifts, reported, rtol=1e-4, atol=1e-4):
        raise PlotError(f"{chosen.folder}: the shifts of supply_step.dat "
                        f"({', '.join(f'{shift:.4g}' for shift in shifts)}%) differ from post.log")

    shares = {cell: [printed(figures, f"cell{cell}_{path}_pct", path) for path in supply.PATHS]
              for cell in (1, 2)}

    shown = ends >= ends[first[-1]] - 2 * supply.period(waves)
    return {
        "point": chosen, "netlist": netlist([chosen]), "worst": worst, "shares": shares,
        "ends": ends[shown], "held": 100 * (held[shown] - reference) / A,
        "time": waves.time, "vdd": waves["vdd"],
        "shifts": [(ends[index], 100 * (held[index] - reference) / A, shift) for _, index, shift in pairs],
    }


def plot_supply(run, limit):
    figure, (axes, share_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=72,
                                              gridspec_kw={"width_ratios": [5, 3]})
    supply_axes = axes.twinx()
    inside = run["time"] >= run["ends"][0] - 20e-9
    supply_axes.plot(1e9 * run["time"][inside], run["vdd"][inside], color="0.6", linewidth=0.8)
    supply_axes.set_ylabel("vdd (V)", color="0.4")
    low, high = run["vdd"][inside].min(), run["vdd"][inside].max()
    supply_axes.set_ylim(low - 0.6 * (high - low), high + 0.3 * (high - low))

    axes.axhline(0, color="k", linewidth=0.6)
    axes.plot(1e9 * run["ends"], run["held"], color="C0", marker="o", markersize=4, linewidth=0.8,
              label="xo + bo at each end of ph1")
    for end, level, shift in run["shifts"]:
        axes.annotate(f"{shift:.2f}%", (1e9 * end, level), xytext=(5, -3), textcoords="offset points",
                      fontsize=7, color="C3")
    axes.set_zorder(supply_axes.get_zorder() + 1)
    axes.patch.set_visible(False)
    axes.set_xlim(1e9 * run["time"][inside][0], 1e9 * run["time"][-1] + 150)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("held current change (% of A)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="best", frameon=False)
    point = run["point"]
    axes.set_title(f"supply_step bench, {point.label}, {run['netlist']}\n"
                   f"from before the first 100 mV step; shift per step in red, "
                   f"worst {run['worst']:.2f}% (limit {limit:g}%)", fontsize=8)

    # each path's share of the largest shift in each cell's hold
    positions = np.arange(len(supply.PATHS))
    for offset, cell in ((-0.2, 1), (0.2, 2)):
        share_axes.bar(positions + offset, run["shares"][cell], width=0.4, label=f"cell {cell}")
    share_axes.axhline(0, color="k", linewidth=0.6)
    share_axes.set_xticks(positions, ["lines", "n-wells", "bias", "J", "rest"], fontsize=8)
    share_axes.set_ylabel("share of the shift (% of A)")
    share_axes.grid(axis="y", linewidth=0.3)
    share_axes.legend(fontsize=7, frameon=False)
    share_axes.set_title("share of each path, largest step of each cell", fontsize=8)
    figure.tight_layout()
    return figure


# comparator offset

def read_comparator(spec, corners, row):
    found = [point for point in points(spec, "comparator", corners) if point.sample]
    wanted = set(range(1, int(row["samples"]) + 1))
    offsets = {}
    for corner in row.get("corners", list(corners)):
        chosen = [point for point in found if point.corner == corner]
        numbers = {point.sample for point in chosen}
        if numbers != wanted or len(chosen) != len(wanted):
            missing = sorted(wanted - numbers)
            extra = sorted(numbers - wanted)
            raise PlotError(f"{Path(spec) / 'comparator'}: {corner} needs samples 1 to {len(wanted)}, "
                            f"missing {missing or 'none'}, unexpected {extra or 'none'}")
        values = []
        for point in chosen:
            path = point.folder / "post.log"
            values.append(printed(read_figures(path), "offset_pct", path))
        offsets[chosen[0]] = np.array(values)
    return offsets, netlist(found)


def plot_comparator(offsets, netlist_name, low, high):
    values = np.concatenate(list(offsets.values()))
    edges = np.arange(math.floor(min(values.min(), low) * 2) / 2 - 0.5,
                      math.ceil(max(values.max(), high) * 2) / 2 + 0.75, 0.25)

    figure, axes = plt.subplots(figsize=(5, 4), dpi=80)
    for k, (point, samples) in enumerate(offsets.items()):
        mean, sigma = samples.mean(), samples.std(ddof=1)
        axes.hist(samples, bins=edges, histtype="step", linewidth=1.2, color=f"C{k}",
                  label=f"{point.label}: {mean - 3 * sigma:.2f}% to {mean + 3 * sigma:.2f}%")
    for level in (low, high):
        axes.axvline(level, color="r", linestyle="--", linewidth=0.8)
    axes.plot([], [], color="r", linestyle="--", linewidth=0.8, label=f"limits {low:g}% and {high:g}%")
    axes.set_xlabel("comparator offset (% of A)")
    axes.set_ylabel("samples per 0.25% bin")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", frameon=False, title="mean ± 3 sigma", title_fontsize=7)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.35)
    count = len(next(iter(offsets.values())))
    axes.set_title(f"comparator bench, {netlist_name}\n"
                   f"{count} mismatch samples at each of {listing(point.corner for point in offsets)}",
                   fontsize=8)
    figure.tight_layout()
    return figure


# model streams

def read_model(spec, corners, rows):
    found = points(spec, "model", corners)
    wanted = set()
    for name in ("ones_fraction", "transition_fraction"):
        at = rows[name].get("at", {}).get("comp_offset_pct", [])
        wanted |= {(corner, float(offset)) for corner in corners for offset in at}
    missing = wanted - {(point.corner, point.offset) for point in found}
    if missing:
        raise PlotError(f"{Path(spec) / 'model'}: no run at "
                        + ", ".join(f"{corner} comp_offset_pct {offset:g}" for corner, offset in sorted(missing)))
    streams = {}
    for point in found:
        path = point.folder / "command.log"
        figures = read_figures(path)
        streams[point] = {name: np.array(printed(figures, name, path, STREAMS))
                          for name in ("ones_fraction", "transition_fraction")}
    return streams


def plot_model(streams, rows):
    found = list(streams)
    figure, panels = plt.subplots(2, 1, figsize=(5, 4.4), dpi=80, sharex=True)
    positions = np.arange(len(found))
    outside = 0
    for axes, name, title in zip(panels, ("ones_fraction", "transition_fraction"),
                                 ("ones fraction", "transition fraction")):
        low, high = rows[name]["min"], rows[name]["max"]
        axes.axhspan(low, high, color="0.88", linewidth=0)
        for level in (low, high):
            axes.axhline(level, color="g", linestyle="--", linewidth=0.7)
        for stream, marker in zip(range(STREAMS), ("o", "s", "D")):
            values = np.array([streams[point][name][stream] for point in found])
            bad = (values < low) | (values > high)
            outside += np.count_nonzero(bad)
            x = positions + 0.15 * (stream - 1)
            axes.scatter(x[~bad], values[~bad], s=14, marker=marker, color="C0", linewidths=0)
            axes.scatter(x[bad], values[bad], s=22, marker=marker, color="C3", edgecolors="k",
                         linewidths=0.5)
        axes.set_ylabel(f"{title}\nwindow {low:g} to {high:g}", fontsize=9)
        axes.grid(linewidth=0.3)
        every = np.concatenate([streams[point][name] for point in found] + [[low, high]])
        margin = 0.1 * (every.max() - every.min())
        axes.set_ylim(every.min() - margin, every.max() + margin)

    handles = [Line2D([], [], color="C0", marker=marker, linestyle="", label=f"dout{stream + 1}")
               for stream, marker in zip(range(STREAMS), ("o", "s", "D"))]
    handles.append(Line2D([], [], color="C3", marker="o", markeredgecolor="k", linestyle="",
                          label="outside the window"))
    figure.legend(handles=handles, fontsize=7, ncol=4, loc="lower center", frameon=False)
    labels = [f"{point.corner}\n{point.offset:+g}%" if point.offset else f"{point.corner}\n0%"
              for point in found]
    panels[1].set_xticks(positions)
    panels[1].set_xticklabels(labels, fontsize=7)
    panels[1].set_xlabel("corner and comparator offset")
    panels[0].set_title(f"model bench, real-number model, {listing(point.corner for point in found)}\n"
                        f"{STREAMS} streams per point, {outside} figures outside their window",
                        fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", pil_kwargs={"optimize": True})
    plt.close(figure)
    return buffer.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a whole run, build/signoff/kimzo/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()

    corners, rows = read_limits()
    spec = Path(args.spec)
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder")

    # everything is read before anything is drawn, so a failed run leaves no plot
    slopes, slope_netlist = read_slope(spec, corners)
    supply_run = read_supply(spec, corners)
    offsets, comparator_netlist = read_comparator(spec, corners, rows["comparator_offset"])
    streams = read_model(spec, corners, rows)

    images = {
        "b_codes.png": render(plot_slope(slopes, slope_netlist, rows["b_ratio"]["max"])),
        "supply_step.png": render(plot_supply(supply_run, rows["supply_step"]["max"])),
        "comparator_offset.png": render(plot_comparator(
            offsets, comparator_netlist, rows["comparator_offset"]["min"], rows["comparator_offset"]["max"])),
        "model_streams.png": render(plot_model(streams, rows)),
    }
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (out / name).write_bytes(data)
        print(f"{out / name}: {len(data)} bytes")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasureError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
