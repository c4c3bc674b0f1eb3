import re
from pathlib import Path

import numpy as np
import pytest

from spalm.waveform import WaveformError, read_waveform, window

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<14s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ROUND TRIP

def test_round_trip(tmp_path):
    steps = np.random.default_rng(7).uniform(1e-12, 2e-12, 199)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    tank = 0.35 * np.sin(2 * np.pi * 2.5e9 * time)
    idd = -1.2e-2 - 1e-3 * tank
    path = tmp_path / "tank.dat"
    write_wrdata(path, {"time": time, "tank": tank, "idd": idd})

    data = read_waveform(path)

    assert list(data) == ["time", "tank", "idd"]
    for name, expected in (("time", time), ("tank", tank), ("idd", idd)):
        np.testing.assert_allclose(data[name], expected, rtol=1e-7, atol=1e-16)


def test_selected_names(tmp_path):
    time = np.arange(5) * 1e-12
    path = tmp_path / "tank.dat"
    write_wrdata(path, {"time": time, "tp": time * 2, "tn": time * 3, "idd": time * 4})

    data = read_waveform(path, names=["idd", "tp"])

    assert list(data) == ["time", "idd", "tp"]
    np.testing.assert_allclose(data["idd"], time * 4, rtol=1e-7)


def test_dc_sweep_scale():
    data = read_waveform(CASES / "wrong_scale.dat", scale="v-sweep")
    np.testing.assert_allclose(data["v-sweep"], [0.0, 0.1])
    np.testing.assert_allclose(data["tank"], [0.12, 0.13])


# MALFORMED FILES

@pytest.mark.parametrize("name, fault", [
    ("absent.dat", "no such file"),
    ("empty.dat", "empty file"),
    ("header_only.dat", "header but no data rows"),
    ("wrong_scale.dat", "first column is 'v-sweep', expected 'time'"),
    ("duplicate_name.dat", "duplicated column names: tank"),
    ("short_row.dat", "line 3 has 2 fields, the header has 3"),
    ("not_number.dat", "'6.28318q9e-04' in column 'tank' is not a number"),
    ("nan.dat", "line 3: NaN or infinity in column 'tank'"),
    ("infinity.dat", "line 3: NaN or infinity in column 'idd'"),
    ("decreasing.dat", "time is not strictly increasing at line 4"),
    ("single_row.dat", "fewer than two data rows"),
])
def test_malformed_file(name, fault):
    with pytest.raises(WaveformError, match=re.escape(name) + ".*" + re.escape(fault)):
        read_waveform(CASES / name)


def test_missing_column(tmp_path):
    path = tmp_path / "tank.dat"
    write_wrdata(path, {"time": [0.0, 1e-12], "tank": [0.0, 1e-3]})
    with pytest.raises(WaveformError, match=r"tank\.dat: missing columns: tp, tn"):
        read_waveform(path, names=["tank", "tp", "tn"])


def test_repeated_time(tmp_path):
    path = tmp_path / "tank.dat"
    write_wrdata(path, {"time": [0.0, 1e-12, 1e-12], "tank": [0.0, 1e-3, 2e-3]})
    with pytest.raises(WaveformError, match="not strictly increasing at line 4"):
        read_waveform(path)


def test_directory(tmp_path):
    with pytest.raises(WaveformError, match="is a directory"):
        read_waveform(tmp_path)


# WINDOW

def sample_data():
    time = np.arange(10) * 1e-12
    return {"time": time, "tank": time * 1e9}


def test_window_inclusive():
    data = sample_data()
    part = window(data, data["time"][2], data["time"][5])
    np.testing.assert_array_equal(part["time"], data["time"][2:6])
    np.testing.assert_array_equal(part["tank"], data["tank"][2:6])


def test_window_to_end():
    data = sample_data()
    part = window(data, 6.5e-12)
    np.testing.assert_array_equal(part["time"], data["time"][7:])


@pytest.mark.parametrize("t_start, t_stop, fault", [
    (-1e-12, 5e-12, "lies outside the data"),
    (2e-12, 12e-12, "lies outside the data"),
    (5e-12, 2e-12, "is not before its stop"),
    (2.2e-12, 2.8e-12, "fewer than two rows"),
    (3.5e-12, 4.5e-12, "fewer than two rows"),
])
def test_window_fault(t_start, t_stop, fault):
    with pytest.raises(WaveformError, match=fault):
        window(sample_data(), t_start, t_stop)
