import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

EDGE = 1e-9


class Result:
    def __init__(self, process):
        self.returncode = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                self.figures[name] = float(value)

    def __getitem__(self, name):
        return self.figures[name]

    @property
    def failed(self):
        return self.returncode != 0 and not self.figures and self.stderr.strip() != ""


class Bench:
    def __init__(self, folder):
        self.folder = folder

    def write(self, name, signals, extra=()):
        # tuples are breakpoints, callables see the merged grid
        points = [np.asarray(signal[0]) for signal in signals.values() if isinstance(signal, tuple)]
        # rounded to a femtosecond so that the written times stay distinct
        grid = np.unique(np.round(np.concatenate([*points, np.asarray(extra, dtype=float)]), 15))
        columns = {}
        for column, signal in signals.items():
            if isinstance(signal, tuple):
                columns[column] = np.interp(grid, *signal)
            else:
                columns[column] = signal(grid, columns)
        path = self.folder / name
        with open(path, "w") as file:
            file.write(" ".join(["time", *columns]) + "\n")
            for i, t in enumerate(grid):
                row = [t, *(column[i] for column in columns.values())]
                file.write(" ".join(f"{value:.12e}" for value in row) + "\n")
        return path

    def run(self, module, *args):
        command = [sys.executable, "-m", f"kimzomeas.{module}", *map(str, args)]
        return Result(subprocess.run(command, cwd=ROOT, capture_output=True, text=True))

    def rename(self, path, mapping, name=None):
        lines = path.read_text().splitlines(keepends=True)
        lines[0] = " ".join(mapping.get(column, column) for column in lines[0].split()) + "\n"
        target = self.folder / (name or f"renamed_{path.name}")
        target.write_text("".join(lines))
        return target

    def edit(self, path, change, name):
        target = self.folder / name
        target.write_text(change(path.read_text()))
        return target

    def replace_field(self, path, row, column, text, name):
        lines = path.read_text().splitlines(keepends=True)
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields) + "\n"
        return self.edit(path, lambda _: "".join(lines), name)

    @staticmethod
    def clock(windows, stop, high=1.8):
        times, values = [0.0], [0.0]
        for rise, fall in windows:
            times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
            values += [0.0, high, high, 0.0]
        return np.array(times + [stop]), np.array(values + [0.0])

    @staticmethod
    def held(starts, values, begin, end, stop=None):
        times = np.ravel(np.column_stack((np.add(starts, begin), np.add(starts, end))))
        levels = np.repeat(np.asarray(values, dtype=float), 2)
        if stop is not None:
            times = np.concatenate(([0.0], times, [stop]))
            levels = np.concatenate(([levels[0]], levels, [levels[-1]]))
        return times, levels


@pytest.fixture
def bench(tmp_path):
    return Bench(tmp_path)
