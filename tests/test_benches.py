import numpy as np
import pytest

from spalm import startup, tune
from spalm.measure import MeasureError, time_average
from spalm.waveform import WaveformError, read_values


def write_columns(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# AVERAGES AND VALUES

def test_time_average_weights_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    v = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    # a triangle of height 4 and base 0.2 on a level of 1, over 4 s
    assert time_average(t, v) == pytest.approx(1 + 0.4 / 4)
    assert time_average(t, v) != pytest.approx(np.mean(v))


def test_read_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vtune 0.7\nxcp_gm 0.0161\n")
    assert read_values(path, ("vtune", "xcp_gm")) == {"vtune": 0.7, "xcp_gm": 0.0161}


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("vtune\n", "not 'name value'"),
    ("vtune 0.7 1\n", "not 'name value'"),
    ("vtune abc\n", "not a number"),
    ("vtune nan\n", "NaN or infinity"),
    ("vtune 0.7\nvtune 0.8\n", "given twice"),
    ("vtune 0.7\n", "missing values: xcp_gm"),
])
def test_read_values_rejects(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_values(path, ("vtune", "xcp_gm"))


def test_read_values_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_values(tmp_path / "op.txt")


# TUNE SUMMARY

BIAS = {"itail": 1e-4, "itune": 7e-4, "ibuf": 1e-4, "ifold": 1.6e-3, "xcp_tail": 2.5e-3,
        "miller_tail": 1.75e-3, "buffer_tail": 3e-3}


def point(label, frequency, vout, power, silent=False):
    return {"label": label, "vtune": int(label) / 10, "frequency": frequency, "vout": vout,
            "power": power, "silent": silent, "margin": 0.1, "bias": BIAS}


def figures_of(points):
    return dict(tune.summarize(points))


@pytest.mark.parametrize("order", [1, -1])
def test_tune_summary_picks_worst_in_either_order(order):
    points = [point("02", 2.30e9, 0.120, 0.026), point("07", 2.50e9, 0.140, 0.022),
              point("12", 2.70e9, 0.150, 0.019)][::order]
    figures = figures_of(points)
    assert figures["f_low_ghz"] == pytest.approx(2.30)
    assert figures["f_high_ghz"] == pytest.approx(2.70)
    assert figures["f_ratio"] == pytest.approx(2.70 / 2.30)
    assert figures["vout_min_mv"] == pytest.approx(120)
    assert figures["power_max_mw"] == pytest.approx(26)
    assert figures["points_silent"] == 0
    assert figures["off_sign_steps"] == 0


def test_tune_summary_counts_a_reversed_step():
    points = [point("02", 2.30e9, 0.1, 0.02), point("03", 2.40e9, 0.1, 0.02),
              point("04", 2.35e9, 0.1, 0.02), point("05", 2.60e9, 0.1, 0.02)]
    assert figures_of(points)["off_sign_steps"] == 1


def test_silent_point_leaves_the_band_unprinted():
    points = [point("02", 2.30e9, 0.120, 0.026), point("07", None, 1e-6, 0.020, silent=True),
              point("12", 2.70e9, 0.150, 0.019)]
    figures = figures_of(points)
    assert figures["points_silent"] == 1
    assert figures["vout_min_mv"] == pytest.approx(1e-3)
    for name in ("f_low_ghz", "f_high_ghz", "f_ratio", "off_sign_steps"):
        assert name not in figures


def tune_folder(tmp_path, frequencies, amplitude=0.07):
    t = np.arange(0, 30e-9, 2e-12)
    for label, frequency in zip(tune.LABELS, frequencies):
        phase = 2 * np.pi * frequency * t
        gate = 1.2 + 0.25 * np.sin(phase)
        columns = {
            "time": t,
            "tank": 0.6 * np.sin(phase),
            "out": 2 * amplitude * np.sin(phase + 0.3),
            "idd": np.full(t.size, 0.012),
            "gp": gate, "gn": 2.4 - gate,
            "dp": 1.45 - 0.3 * np.sin(phase), "dn": 1.45 + 0.3 * np.sin(phase),
            "ms": np.full(t.size, 0.5),
        }
        write_columns(tmp_path / f"tune_{label}.dat", columns)
        bias = "".join(f"{name} {value}\n" for name, value in BIAS.items())
        (tmp_path / f"op_{label}.txt").write_text(
            f"vtune {int(label) / 10}\nxcp_gm 0.016\nmiller_vth 0.75\n" + bias)
    frequency = np.linspace(1.5e9, 4.5e9, 401)
    omega = 2 * np.pi * frequency
    for label in tune.BAND_ENDS:
        columns = {"frequency": frequency, "yre": np.full(frequency.size, -4e-3),
                   "yim": omega * 0.35e-12 - 1 / (omega * 8e-9)}
        write_columns(tmp_path / f"ac_{label}.dat", columns)


def test_tune_main_on_known_waveforms(tmp_path, monkeypatch, capsys):
    frequencies = np.linspace(2.3e9, 2.7e9, 11)
    tune_folder(tmp_path, frequencies)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert tune.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["f_low_ghz"]) == pytest.approx(2.3, rel=1e-4)
    assert float(lines["f_high_ghz"]) == pytest.approx(2.7, rel=1e-4)
    assert float(lines["vout_min_mv"]) == pytest.approx(140, rel=1e-2)
    assert float(lines["power_max_mw"]) == pytest.approx(21.6, rel=1e-6)
    assert float(lines["points_silent"]) == 0
    # gate peak 1.45 V, drain there 1.15 V, vth 0.75 V
    assert float(lines["miller_margin_mv_07"]) == pytest.approx(450, abs=3)
    # G = 4 mS less the net -4 mS, so loss 4 mS and loop gain 2
    assert float(lines["loop_gain_02"]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines["ifold_ua"]) == pytest.approx(1600)
    assert float(lines["miller_tail_ua_12"]) == pytest.approx(1750)


def test_tune_main_fails_on_a_missing_point(tmp_path, monkeypatch, capsys):
    tune_folder(tmp_path, np.linspace(2.3e9, 2.7e9, 11))
    (tmp_path / "tune_05.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert tune.main() == 1
    assert "tune_05.dat: no such file" in capsys.readouterr().err


# START-UP SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_the_slowest_in_either_order(order):
    times = dict(zip(("02", "07", "12")[::order], (12e-9, 31e-9, 18e-9)))
    figures = dict(startup.summarize(times))
    assert figures["t90_ns"] == pytest.approx(31)
    assert figures["t90_ns_07"] == pytest.approx(31)


def test_startup_slowest_first_and_last():
    assert dict(startup.summarize({"02": 40e-9, "07": 10e-9, "12": 20e-9}))["t90_ns"] == pytest.approx(40)
    assert dict(startup.summarize({"02": 10e-9, "07": 20e-9, "12": 40e-9}))["t90_ns"] == pytest.approx(40)


def startup_folder(tmp_path, grow_tau, dead_label=None):
    t = np.arange(0, 80e-9, 2e-12)
    reference_t = np.arange(0, 40e-9, 2e-12)
    phase = 2 * np.pi * 2.5e9
    for label in startup.LABELS:
        write_columns(tmp_path / f"reference_{label}.dat",
                      {"time": reference_t, "tank": 0.6 * np.sin(phase * reference_t)})
        after = np.clip(t - startup.RELEASE, 0, None)
        if label == dead_label:
            envelope = 2e-3 * np.exp(-after / 0.3e-9) * (t >= startup.RELEASE) + 1e-9
        else:
            envelope = 0.6 / (1 + (0.6 / 2e-3 - 1) * np.exp(-after / grow_tau))
        write_columns(tmp_path / f"startup_{label}.dat", {"time": t, "tank": envelope * np.sin(phase * t)})


def test_startup_main_on_a_logistic_start(tmp_path, monkeypatch, capsys):
    tau = 1.5e-9
    startup_folder(tmp_path, tau)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # logistic: 90% of the end at tau * ln(9 (A/a0 - 1))
    expected = tau * np.log(9 * (0.6 / 2e-3 - 1)) * 1e9
    assert float(lines["t90_ns"]) == pytest.approx(expected, abs=0.2)
    assert float(lines["end_mv_07"]) == pytest.approx(600, rel=1e-2)


def test_startup_main_fails_when_the_kick_dies(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, 1.5e-9, dead_label="12")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
    captured = capsys.readouterr()
    assert "did not start" in captured.err
    assert "t90_ns =" not in captured.out
