import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kimzomeas import cli, supply
from kimzomeas.waves import read_waves

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
PLOTS = ["b_codes.png", "supply_step.png", "comparator_offset.png", "model_streams.png"]
EXTRACTED = "* The cells of bench slope\n* kimzo_core, extracted by Magic\n.subckt kimzo_core vdd vss\n"
SCHEMATIC = "* The cells of bench comparator\n* kimzo_comp\n.subckt kimzo_comp vdd vss\n"

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def write_run(folder, figures, cells, log="post.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(f"{name} = {cli.text(value)}\n" for name, value in figures))
    (folder / "cells.spice").write_text(cells)


def write_supply_data(path):
    time = np.arange(0, 1e-6, 0.5e-9)
    vdd = 1.8 + np.interp(time, [0, 425e-9, 426e-9, 625e-9, 626e-9, 770e-9, 771e-9, 1e-6],
                          [0, 0, 0.1, 0.1, 0, 0, 0.1, 0.1])
    ph1 = vdd * np.interp(time % 1e-7, [0, 3e-9, 4e-9, 49e-9, 50e-9, 1e-7], [0, 0, 1, 1, 0, 0])
    ixo = -11.6e-6 + 0.03e-6 * ((time > 430e-9) & (time < 630e-9))
    columns = {"vdd": vdd, "ph1": ph1, "ixo": ixo, "ibo": np.full_like(time, -2.9e-6),
               "pbias": vdd - 0.8, "pcas": vdd - 1.0, "ncas": np.full_like(time, 1.07)}
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(["time", *columns]), comments="")


@pytest.fixture
def run(tmp_path):
    root = tmp_path / "spec"

    # slope
    for point, error in (("tt_temp_85", 0.99), ("ss_temp_-40", 1.01), ("tt_sample_1", 0.98)):
        figures = [(f"b{code}_{sign}", error * (1.2 + 0.2 * code)) for code in range(4) for sign in ("pos", "neg")]
        write_run(root / "slope" / point, figures, EXTRACTED)

    # supply step, post.log from the bench's own measurement
    folder = root / "supply_step" / "tt_temp_85"
    folder.mkdir(parents=True)
    write_supply_data(folder / "supply_step.dat")
    for path in supply.HELD:
        write_supply_data(folder / f"supply_step_{path}.dat")
    held = {path: read_waves(folder / f"supply_step_{path}.dat", supply.HELD_COLUMNS) for path in supply.HELD}
    figures = supply.measure(read_waves(folder / "supply_step.dat", supply.COLUMNS), 1e-5, held)
    (folder / "post.log").write_text("".join(f"{name} = {cli.text(value)}\n" for name, value in figures.items()))
    (folder / "cells.spice").write_text(EXTRACTED)

    # comparator
    generator = np.random.default_rng(5)
    for corner in ("tt", "ss", "ff"):
        for sample in range(1, 31):
            write_run(root / "comparator" / f"{corner}_sample_{sample}",
                      [("offset_pct", generator.normal(0.8, 0.5)), ("hysteresis_pct", 0.5), ("order_errors", 0)],
                      SCHEMATIC)

    # model
    for corner in ("tt", "ss", "ff"):
        for offset in ("", "_comp_offset_pct_-5", "_comp_offset_pct_5"):
            figures = []
            for ones in (0.44, 0.49, 0.52):
                figures += [("longest_run", 3), ("ones_fraction", ones), ("transition_fraction", 0.5),
                            ("spectrum_ripple_db", 2.0)]
            write_run(root / "model" / f"{corner}{offset}", figures, EXTRACTED, "command.log")
    return root


def draw(root):
    out = root.parent / "plots"
    process = subprocess.run([sys.executable, str(SCRIPT), str(root), str(out)], cwd=ROOT,
                             capture_output=True, text=True)
    return process, out


def test_whole_run_gives_four_small_plots(run):
    process, out = draw(run)
    assert process.returncode == 0, process.stderr
    for name in PLOTS:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert 5000 < len(data) < 40000


def test_missing_bench_folder_fails(run):
    shutil.rmtree(run / "comparator")
    process, out = draw(run)
    assert process.returncode != 0
    assert "comparator: no such bench folder" in process.stderr
    assert not out.exists()


def test_missing_sample_fails(run):
    shutil.rmtree(run / "comparator" / "ss_sample_17")
    process, out = draw(run)
    assert process.returncode != 0
    assert "ss needs samples 1 to 30, missing [17]" in process.stderr
    assert not out.exists()


@pytest.mark.parametrize("path, text, message", [
    ("slope/tt_temp_85/post.log", "b2_neg = nan\n", "not a 'name = number' line"),
    ("slope/ss_temp_-40/post.log", "b0_pos = 1.2\n", "b0_neg is printed 0 times"),
    ("model/ff_comp_offset_pct_5/command.log", "ones_fraction = 0.5\ntransition_fraction = 0.5\n",
     "ones_fraction is printed 1 times, not 3"),
    ("supply_step/tt_temp_85/post.log",
     "hold_shift_pct = 0.3\nsteps = 3\nshift_1_pct = 0.3\nshift_2_pct = 0.1\nshift_3_pct = 0.2\n",
     "differ from post.log"),
])
def test_bad_figures_fail(run, path, text, message):
    (run / path).write_text(text)
    process, out = draw(run)
    assert process.returncode != 0
    assert message in process.stderr
    assert not out.exists()


def test_missing_model_point_fails(run):
    shutil.rmtree(run / "model" / "ss_comp_offset_pct_-5")
    process, _ = draw(run)
    assert process.returncode != 0
    assert "no run at ss comp_offset_pct -5" in process.stderr


def test_points_and_netlists(tmp_path):
    corners = {"tt": (0, 1.8, 27), "ss": (1, 1.62, -40)}
    point = plot.parse_point(tmp_path / "ss_temp_85", corners)
    assert (point.corner, point.vdd, point.temp, point.sample) == ("ss", 1.62, 85, 0)
    point = plot.parse_point(tmp_path / "tt_comp_offset_pct_-5", corners)
    assert (point.temp, point.offset) == (27, -5)
    with pytest.raises(plot.PlotError, match="not a point"):
        plot.parse_point(tmp_path / "zz_temp_85", corners)

    write_run(tmp_path / "tt_temp_85", [], EXTRACTED)
    write_run(tmp_path / "tt_sample_1", [], SCHEMATIC)
    assert plot.netlist([plot.parse_point(tmp_path / "tt_temp_85", corners)]) == "extracted core"
    assert plot.netlist([plot.parse_point(tmp_path / "tt_sample_1", corners)]) == "schematic"
