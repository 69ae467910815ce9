"""Reader and sampling of ngspice wrdata waveforms."""
from pathlib import Path

import numpy as np

HIGH = 0.7
LOW = 0.3
END_MARGIN = 2e-9


class MeasureError(Exception):
    pass


class Waves:
    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = names
        self.index = {name: i for i, name in enumerate(names)}
        self.data = data
        self.time = data[:, 0]

    def __getitem__(self, name):
        if name not in self.index:
            raise MeasureError(f"{self.path}: missing column {name}")
        return self.data[:, self.index[name]]

    def check_times(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        first, last = self.time[0], self.time[-1]
        outside = (times < first) | (times > last)
        if outside.any():
            raise MeasureError(
                f"{self.path}: sample at {times[outside][0]:.6g} s lies outside "
                f"the data ({first:.6g} s to {last:.6g} s)")

    def at(self, name, times):
        self.check_times(times)
        return np.interp(times, self.time, self[name])

    def level(self, name, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        supply = self.at("vdd", times)
        if np.any(supply <= 0):
            raise MeasureError(f"{self.path}: vdd is not positive at {times[supply <= 0][0]:.6g} s")
        ratio = self.at(name, times) / supply
        ambiguous = (ratio >= LOW) & (ratio <= HIGH)
        if ambiguous.any():
            raise MeasureError(
                f"{self.path}: ambiguous level of {name} at {times[ambiguous][0]:.6g} s "
                f"({ratio[ambiguous][0]:.2f} vdd)")
        return (ratio > HIGH).astype(int)

    def average(self, values, start, stop):
        if stop <= start:
            raise MeasureError(f"{self.path}: empty averaging window")
        self.check_times([start, stop])
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        points = np.concatenate((
            [np.interp(start, self.time, values)], values[inside],
            [np.interp(stop, self.time, values)]))
        area = np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(times))
        return area / (stop - start)

    def crossings(self, name, rising):
        # threshold at half the local supply, so it follows a stepped vdd
        return crossings(self.time, self[name] - 0.5 * self["vdd"], rising)

    def windows(self, name):
        rises = self.crossings(name, True)
        falls = self.crossings(name, False)
        if len(rises):
            falls = falls[falls > rises[0]]
        count = min(len(rises), len(falls))
        if count == 0:
            raise MeasureError(f"{self.path}: {name} has no complete high window")
        return rises[:count], falls[:count]

    def window(self, start, stop):
        inside = (self.time >= start) & (self.time < stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{self.path}: fewer than two rows from {start:.6g} s to {stop:.6g} s")
        return Waves(self.path, self.names, self.data[inside])

    def ends(self, name):
        return self.windows(name)[1] - END_MARGIN


def crossings(time, level, rising):
    high = level >= 0
    if rising:
        found = np.flatnonzero(~high[:-1] & high[1:])
    else:
        found = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = level[found], level[found + 1]
    fraction = before / (before - after)
    return time[found] + fraction * (time[found + 1] - time[found])


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waves(path, columns=()):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    rows = lines[1:]

    # header
    if is_number(names[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)}")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # rows
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values where {len(names)} are expected")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not is_number(field):
                    raise MeasureError(f"{path}:{number}: not a number: {field}") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(
            f"{path}:{rows[row][0]}: {names[column]} is {rows[row][1][column]}")
    stalled = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if len(stalled):
        raise MeasureError(f"{path}:{rows[stalled[0] + 1][0]}: time does not increase")

    return Waves(path, names, data)
