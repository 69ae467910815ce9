import numpy as np
import pytest

from kimzomeas.waves import MeasureError, read_waves


def write(folder, text, name="waves.txt"):
    path = folder / name
    path.write_text(text)
    return path


CLOCK = """ time ph1 iout vdd
 0.0e+00 1.8 0.0 1.8
 1.0e-09 1.8 1.0e-06 1.8
 2.0e-09 0.0 3.0e-06 1.8
 1.0e-08 0.0 3.0e-06 1.8
 1.1e-08 1.8 1.0e-06 1.8
 3.0e-08 1.8 1.0e-06 1.8
 3.2e-08 0.0 1.0e-06 1.8
 4.0e-08 0.0 1.0e-06 1.8
"""


def test_columns_and_sampling(tmp_path):
    waves = read_waves(write(tmp_path, CLOCK), ["ph1", "iout"])
    assert waves.names == ["time", "ph1", "iout", "vdd"]
    assert waves.at("iout", [0.5e-9, 1.5e-9, 5e-9]) == pytest.approx([0.5e-6, 2e-6, 3e-6])
    with pytest.raises(MeasureError, match="outside the data"):
        waves.at("iout", [4.1e-8])
    with pytest.raises(MeasureError, match="missing column iin"):
        waves.at("iin", [1e-9])


def test_levels(tmp_path):
    waves = read_waves(write(tmp_path, CLOCK))
    assert list(waves.level("ph1", [0.5e-9, 5e-9, 2e-8])) == [1, 0, 1]
    with pytest.raises(MeasureError, match="ambiguous level of ph1"):
        waves.level("ph1", [1.5e-9])


def test_windows_skip_the_partial_first_one(tmp_path):
    waves = read_waves(write(tmp_path, CLOCK))
    assert waves.crossings("ph1", False) == pytest.approx([1.5e-9, 3.1e-8])
    rises, falls = waves.windows("ph1")
    assert rises == pytest.approx([1.05e-8])
    assert falls == pytest.approx([3.1e-8])
    assert waves.ends("ph1") == pytest.approx([2.9e-8])


def test_threshold_follows_the_supply(tmp_path):
    text = "time ph1 vdd\n0 0 2.0\n1e-9 1.0 2.0\n2e-9 1.0 1.6\n3e-9 0 1.6\n"
    waves = read_waves(write(tmp_path, text))
    assert waves.crossings("ph1", True) == pytest.approx([1e-9])
    assert waves.crossings("ph1", False) == pytest.approx([2.2e-9])


def test_time_weighted_average(tmp_path):
    # many samples at 1 and few at 0: an unweighted mean would be near 1
    times = np.concatenate((np.linspace(0, 1e-9, 50), [1.001e-9, 4e-9]))
    values = np.where(times <= 1e-9, 1.0, 0.0)
    text = "time p vdd\n" + "".join(f"{t:.6e} {v} 1.8\n" for t, v in zip(times, values))
    waves = read_waves(write(tmp_path, text))
    assert waves.average(waves["p"], 0.0, 4e-9) == pytest.approx((1e-9 + 0.5e-12) / 4e-9)
    assert waves.average(waves["p"], 0.5e-9, 1e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="outside the data"):
        waves.average(waves["p"], 0.0, 5e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    ("0 1 2\n1 2 3\n", "holds numbers"),
    ("ph1 time vdd\n0 0 1.8\n1 1 1.8\n", "first column is ph1"),
    ("time a a\n0 1 2\n1 2 3\n", "repeated column a"),
    ("time a vdd\n0 1 2\n", "fewer than two data rows"),
    ("time a vdd\n0 1 2\n1 2\n", ":3: 2 values where 3"),
    ("time a vdd\n0 1 2\n1 2 3 4\n", ":3: 4 values where 3"),
    ("time a vdd\n0 1 2\n1 2 volt\n", ":3: not a number: volt"),
    ("time a vdd\n0 1 2\n1 nan 3\n", ":3: a is nan"),
    ("time a vdd\n0 1 2\n1 inf 3\n", ":3: a is inf"),
    ("time a vdd\n0 1 2\n1 2 3\n1 2 3\n", ":4: time does not increase"),
    ("time a vdd\n0 1 2\n1 2 3\n0.5 2 3\n", ":4: time does not increase"),
])
def test_malformed(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_waves(write(tmp_path, text))


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_waves(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="missing column ixo, ibo"):
        read_waves(write(tmp_path, CLOCK), ["ph1", "ixo", "ibo"])
