import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from spalm import datasheet
from spalm.datasheet import (DatasheetError, corner_range, enable_steps, figure_of_merit,
                             figure_value,
                             largest, limit_text, read_figures, spread,
                             step_gains, supply_current, tuning_gain)
from spalm.measure import MeasureError
from spalm.tune import SETTLE

from columns import write_columns

CASES = Path(__file__).parent / "cases" / "datasheet"
SIGNOFF = Path(__file__).parent.parent / "signoff"
VTUNE = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
AMPLITUDES = {"tt": 0.120, "slow_cold": 0.110, "fast_hot": 0.130}


def sine(amplitude, stop, before=None, frequency=1e9, points=8):
    """A sine sampled on its peaks, with another amplitude before SETTLE if given."""
    time = np.arange(int(round(stop * frequency * points)) + 1) / (frequency * points)
    level = np.full(time.size, amplitude)
    if before is not None:
        level[time < SETTLE] = before
    return time, level * np.sin(2 * np.pi * frequency * time)


@pytest.fixture
def tree(tmp_path):
    """The case run with its waveforms, and the arguments that read it."""
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    for corner, amplitude in AMPLITUDES.items():
        time, out = sine(amplitude, 13e-9, before=0.3)
        write_columns(run / "spalm/spec/tune" / corner / "tune_07.dat",
                      {"time": time, "tank": 5 * out, "out": out, "idd": 0 * out + 1e-2})
    time, tank = sine(0.8, 16e-9)
    tank[time < 2e-9] = 0.0
    write_columns(run / "spalm/spec/startup/tt/startup_07.dat", {"time": time, "tank": tank})
    layout = tmp_path / "layout.png"
    layout.write_bytes(b"\x89PNG\r\n\x1a\n")
    output = tmp_path / "doc" / "datasheet.md"
    arguments = ["--run", "CI run of commit abc1234", "--build", str(run),
                 "--limits", str(CASES / "spalm.limits.toml"),
                 str(CASES / "spalm_core.limits.toml"),
                 "--output", str(output), "--layout", str(layout)]
    return run, output, arguments


def failure(arguments, capsys):
    assert datasheet.main(arguments) == 1
    return capsys.readouterr().err


# TUNING GAIN

def frequencies():
    """GHz at VTUNE, stepping 10, 15, 20, 25, 30, 40, 45, 50, 60 and 80 MHz."""
    steps = [0.010, 0.015, 0.020, 0.025, 0.030, 0.040, 0.045, 0.050, 0.060, 0.080]
    return list(2.3 + np.concatenate([[0.0], np.cumsum(steps)]))


@pytest.mark.parametrize("low, high, gain", [
    (0.2, 0.3, 100.0),
    (0.6, 0.8, 350.0),
    (1.1, 1.2, 800.0),
    (0.2, 1.2, 375.0),
])
def test_tuning_gain(low, high, gain):
    assert tuning_gain(VTUNE, frequencies(), low, high) == pytest.approx(gain)


def test_falling_frequency_gives_negative_gain():
    falling = [-value for value in frequencies()]
    assert tuning_gain(VTUNE, falling, 0.6, 0.8) == pytest.approx(-350.0)


@pytest.mark.parametrize("low, high, message", [
    (0.8, 0.6, "start must be below the stop"),
    (0.25, 0.3, "0.25 V is not one of the tune points"),
    (0.2, 1.3, "1.3 V is not one of the tune points"),
])
def test_tuning_gain_bad_points(low, high, message):
    with pytest.raises(MeasureError, match=message):
        tuning_gain(VTUNE, frequencies(), low, high)


def test_tuning_gain_lengths_differ():
    with pytest.raises(MeasureError, match="11 vtune points but 10 frequencies"):
        tuning_gain(VTUNE, frequencies()[:-1], 0.2, 0.3)


def test_step_gains():
    middles, gains = step_gains(VTUNE, frequencies())
    np.testing.assert_allclose(middles, [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95,
                                         1.05, 1.15])
    np.testing.assert_allclose(gains, [100, 150, 200, 250, 300, 400, 450, 500, 600, 800])


# SUPPLY CURRENT AND FOM

def test_enable_steps_keep_sign_and_scale():
    steps = enable_steps({"tt": 2.4409, "fast_hot": 2.4179}, {"tt": 2.4465, "fast_hot": 2.4174})
    assert steps["tt"] == pytest.approx(-5.6)
    assert steps["fast_hot"] == pytest.approx(0.5)


def test_enable_steps_need_the_same_corners():
    with pytest.raises(DatasheetError, match="different corners"):
        enable_steps({"tt": 2.44}, {"slow_cold": 2.44})


@pytest.mark.parametrize("power, vdd, current", [
    (18.0, 1.8, 10.0),
    (19.44, 1.62, 12.0),
    (15.84, 1.98, 8.0),
])
def test_supply_current(power, vdd, current):
    assert supply_current(power, vdd) == pytest.approx(current)


@pytest.mark.parametrize("power, vdd, message", [
    (-1.0, 1.8, "supply power is -1"),
    (18.0, 0.0, "vdd is 0"),
    ("18 mW", 1.8, "supply power is not a number"),
])
def test_supply_current_bad_input(power, vdd, message):
    with pytest.raises(MeasureError, match=message):
        supply_current(power, vdd)


@pytest.mark.parametrize("noise, frequency, power, fom", [
    # 100 + 20 log10(1000) - 10 log10(10)
    (-100.0, 1.0, 10.0, 150.0),
    # 110 + 20 log10(2500) - 10 log10(1)
    (-110.0, 2.5, 1.0, 110 + 67.9588),
    # 120 + 20 log10(10000) - 10 log10(100)
    (-120.0, 10.0, 100.0, 180.0),
])
def test_figure_of_merit(noise, frequency, power, fom):
    assert figure_of_merit(noise, frequency, power) == pytest.approx(fom, abs=1e-3)


@pytest.mark.parametrize("frequency, power, message", [
    (0.0, 10.0, "frequency is 0"),
    (2.5, -1.0, "power is -1"),
])
def test_figure_of_merit_bad_input(frequency, power, message):
    with pytest.raises(MeasureError, match=message):
        figure_of_merit(-100.0, frequency, power)


# PICKING

@pytest.mark.parametrize("values", [
    {"tt": 2.0, "slow_cold": 1.0, "fast_hot": 3.0},
    {"tt": 2.0, "slow_cold": 3.0, "fast_hot": 1.0},
    {"fast_hot": 1.0, "slow_cold": 3.0, "tt": 2.0},
])
def test_corner_range_either_order(values):
    assert corner_range(values) == (1.0, 2.0, 3.0)


def test_corner_range_typical_is_not_the_middle():
    assert corner_range({"tt": -5.0, "slow_cold": -1.0, "fast_hot": -3.0}) == (-5.0, -5.0, -1.0)


@pytest.mark.parametrize("values, message", [
    ({}, "no corners"),
    ({"slow_cold": 1.0, "fast_hot": 2.0}, "no value at tt"),
    ({"tt": 1.0, "fast_hot": float("nan")}, "NaN or infinity"),
])
def test_corner_range_bad_input(values, message):
    with pytest.raises(MeasureError, match=message):
        corner_range(values)


@pytest.mark.parametrize("values", [[2.440, 2.450, 2.446], [2.450, 2.446, 2.440]])
def test_spread_either_order(values):
    low, high, deviation = spread(values)
    assert (low, high) == (2.440, 2.450)
    # sample standard deviation, not the population's 4.11 MHz
    assert 1e3 * deviation == pytest.approx(5.0332, abs=1e-4)


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError, match="1 samples, at least two"):
        spread([2.44])


@pytest.mark.parametrize("values, name", [
    ({"a": 1.0, "b": 3.0, "c": 2.0}, "b"),
    ({"c": 2.0, "a": 3.0, "b": 1.0}, "a"),
    ({"a": -3.0, "b": -1.0}, "b"),
])
def test_largest_either_order(values, name):
    assert largest(values) == (name, values[name])


# LOGS

def test_figures_and_messages(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("f_low_ghz = 2.316\n"
                    "tune: largest |vds| is 1585 mV, on core xm3\n"
                    "  vout_min_mv=118.4  \n"
                    "model: x = 3 is a message\n")
    figures = read_figures(path)
    assert figure_value(figures, path, "f_low_ghz") == 2.316
    assert figure_value(figures, path, "vout_min_mv") == 118.4
    assert set(figures) == {"f_low_ghz", "vout_min_mv"}


@pytest.mark.parametrize("text, message", [
    ("f_high_ghz = 2.7\n", "figure 'f_low_ghz' is missing"),
    ("f_low_ghz = \n", "line 1: figure 'f_low_ghz' is '', not a number"),
    ("f_low_ghz = 2.3 GHz\n", "is '2.3 GHz', not a number"),
    ("f_low_ghz = nan\n", "not finite"),
    ("f_low_ghz = 2.3\nf_low_ghz = 2.4\n", "given 2 times \\(lines 1, 2\\)"),
])
def test_bad_figures(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=f"post.log: .*{message}"):
        figure_value(read_figures(path), path, "f_low_ghz")


def test_missing_log(tmp_path):
    with pytest.raises(DatasheetError, match="post.log: no such file"):
        read_figures(tmp_path / "post.log")


# LIMITS

@pytest.mark.parametrize("row, text", [
    ({"max": 2.45}, "at most 2.45"),
    ({"min": 2.55}, "at least 2.55"),
    ({"min": 1, "max": 2}, "1 to 2"),
])
def test_limit_text(row, text):
    assert limit_text(row) == text


def test_limit_text_without_limit():
    with pytest.raises(DatasheetError, match="row 'power' has no limit"):
        limit_text({"name": "power"})


def test_project_limits_hold_every_row():
    specification = datasheet.Specification(
        [SIGNOFF / "spalm.limits.toml", SIGNOFF / "spalm_core.limits.toml"])
    cases = {}
    for name in ("spalm", "spalm_core"):
        cases |= {row["name"]: row
                  for row in tomllib.loads((CASES / f"{name}.limits.toml").read_text())["spec"]}
    for name, *_ in datasheet.SPEC_ROWS:
        _, row = specification.row(name)
        assert row["figure"] == cases[name]["figure"], name
        assert row.get("corners") == cases[name].get("corners"), name
    assert specification.vdd("slow_cold") == 1.62
    assert specification.row("startup_mismatch")[1]["samples"] >= 2


# GENERATOR

def test_datasheet_from_case_run(tree, capsys):
    run, output, arguments = tree
    assert datasheet.main(arguments) == 0
    text = output.read_text()

    assert text.startswith("*Generated by `make datasheet` (python3 -m spalm.datasheet)")
    assert "CI run of commit abc1234" in text.splitlines()[0]
    assert "$" not in text
    assert "verdict OPEN for signoff/spalm.toml and PASS for signoff/spalm_core.toml" in text
    assert "| tune_ratio | fmax/fmin, at tt only |  | 1.163 |  | at least 1.15 |" in text
    assert ("| startup_mismatch | Start-up in the mismatch samples (3 at tt) | 1.63 |  | 2.12 "
            "| at most 50 | ns |") in text
    assert "| core_startup | Start-up of the drawn core alone | 1.88 | 1.98 | 2.24 |" in text
    assert "| Tuning gain at vtune 0.2 V (0.2 to 0.3 V) | 50 | 100 | 150 |" in text
    assert "| Tuning gain at mid-band (0.6 to 0.8 V) | 175 | 350 | 525 |" in text
    assert "| Tuning gain at vtune 1.2 V (1.1 to 1.2 V) | 400 | 800 | 1200 |" in text
    assert ("| Supply current with en high, largest over the tune points "
            "| 8.00 | 10.00 | 12.00 | mA |") in text
    assert "into 100 ohm | 111.0 | 119.0 | 127.0 | mV | extracted core, model bench |" in text
    assert "| FoM at 1 MHz offset, vtune 0.7 V | 157.0 | 158.0 | 159.8 | dB |" in text
    assert "| 2.4400 GHz | 2.4500 GHz | 5.0 MHz |" in text
    assert "Vds at fast_hot, 1730 mV, 220 mV inside the 1.95 V range" in text
    assert "| Miller gate bias | -98.0 | -118.0 | -138.0 | -158.0 |" in text
    assert "| buffer tail | -90.0 | -110.0 | -130.0 | -150.0 |" in text
    assert "| total | -60.0 | -80.0 | -100.0 | -120.0 |" in text
    # modes: power-down current in uA, and the time to leave power-down
    assert ("| Power-down (pd high), supply current | 0.000 | 0.006 | 0.900 | uA "
            "| extracted core, modes bench |") in text
    assert "| Leaving power-down: pd falling to ready | 5.31 | 6.12 | 7.87 | us |" in text
    # the enable step keeps its sign, so the range runs from slow_cold's -58 to fast_hot's +31
    assert "until 200 ns after the fast-settle switches open | -58 | -17 | 31 | ppm |" in text
    # real use at 120 uA: f_high less 0.2 GHz a unit of reference, the output with it
    assert "| Highest frequency, reference 120 uA | 2.520 | 2.640 | 2.910 | GHz |" in text
    assert "| Smallest output, reference 80 uA | 97.8 | 104.9 | 112.0 | mV |" in text
    assert "| Gain error from 100 Hz to 2 MHz, vtune 1.1 V | 0.86 | 0.87 | 1.65 | % |" in text
    assert "| pd falling to ready, t_ready | 5.31 | 6.12 | 7.87 | us | Verilog-A model" in text
    assert "](../layout.png)" in text
    for name in ("tuning", "startup", "phase_noise", "output"):
        picture = output.with_name(f"datasheet_{name}.png")
        assert f"]({picture.name})" in text
        assert 0 < picture.stat().st_size < 150_000
    assert "datasheet: wrote" in capsys.readouterr().out


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def remove_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "spalm/spec/v2i/fast_hot/post.log").unlink(),
     "v2i/fast_hot/post.log: no such file"),
    (lambda run: remove_line(run / "spalm/spec/tune/slow_cold/post.log", "tank_mv_07"),
     "tune/slow_cold/post.log: figure 'tank_mv_07' is missing"),
    (lambda run: remove_line(run / "spalm/spec/model/tt/command.log", "pn_gate_bias_10mhz"),
     "model/tt/command.log: figure 'pn_gate_bias_10mhz_dbc_hz' is missing"),
    (lambda run: replace(run / "spalm/spec/model/fast_hot/command.log", "power_mid_mw = 12",
                         "power_mid_mw = twelve"),
     "model/fast_hot/command.log: line 6: figure 'power_mid_mw' is 'twelve', not a number"),
    (lambda run: shutil.rmtree(run / "spalm/spec/model/fast_hot"),
     "model/fast_hot: no such folder, so the run has no model bench of spalm at fast_hot"),
    (lambda run: shutil.rmtree(run / "spalm/spec/startup/tt_sample_3"),
     "startup/tt_sample_3: no such folder"),
    (lambda run: shutil.rmtree(run / "spalm_core"),
     "spalm_core/spec/core/tt: no such folder"),
    (lambda run: (run / "spalm/report.json").write_text('{"name": "spalm"}\n'),
     "spalm/report.json: no verdict"),
    (lambda run: (run / "spalm/spec/tune/tt/tune_07.dat").write_text("time out\n0 1\n1e-9 x\n"),
     "tune/tt/tune_07.dat: line 3: 'x' in column 'out' is not a number"),
    (lambda run: (run / "spalm/spec/startup/tt/startup_07.dat").unlink(),
     "startup/tt/startup_07.dat: no such file"),
    (lambda run: shutil.rmtree(run / "spalm/spec/margins/fast_hot_ibias_120u"),
     "margins/fast_hot_ibias_120u: no such folder"),
    (lambda run: remove_line(run / "spalm/spec/wake/slow_cold/post.log", "f_step_ppm"),
     "wake/slow_cold/post.log: figure 'f_step_ppm' is missing"),
    (lambda run: replace(run / "spalm/spec/flatness/tt/run.log", "f3db_mhz_12 = 1.400000e+02",
                         "f3db_mhz_12 = none"),
     "flatness/tt/run.log: line 11: figure 'f3db_mhz_12' is 'none', not a number"),
])
def test_damaged_run_fails_and_writes_nothing(tree, capsys, damage, message):
    run, output, arguments = tree
    damage(run)
    assert message in failure(arguments, capsys)
    assert not output.parent.exists()


def test_missing_layout_picture(tree, capsys):
    run, output, arguments = tree
    arguments[arguments.index("--layout") + 1] = str(run / "absent.png")
    assert "absent.png: no such picture of the layout" in failure(arguments, capsys)


def test_limits_without_the_row(tree, capsys, tmp_path):
    run, output, arguments = tree
    limits = tmp_path / "spalm.limits.toml"
    text = (CASES / "spalm.limits.toml").read_text()
    limits.write_text(text.replace('name = "model_agreement"', 'name = "model_other"'))
    arguments[arguments.index(str(CASES / "spalm.limits.toml"))] = str(limits)
    assert "the limits files have no row 'model_agreement'" in failure(arguments, capsys)


def test_limits_file_missing(tree, capsys):
    run, output, arguments = tree
    arguments[arguments.index(str(CASES / "spalm.limits.toml"))] = str(run / "a.limits.toml")
    assert "a.limits.toml: no such file" in failure(arguments, capsys)


def test_figures_of_merit_use_each_corner():
    values = {corner: figure_of_merit(noise, frequency, power)
              for corner, noise, frequency, power in (("tt", -100, 2.5, 10),
                                                      ("slow_cold", -98, 2.53, 8),
                                                      ("fast_hot", -103, 2.41, 12))}
    low, typical, high = corner_range(values)
    assert typical == pytest.approx(100 + 20 * math.log10(2500) - 10)
    assert (round(low, 1), round(high, 1)) == (157.0, 159.8)


@pytest.mark.parametrize("vgd, expected", [
    (1993.0, "Vgd at fast_hot, 1993 mV, 43 mV beyond the 1.95 V range"),
    (1900.0, "Vds at tt, 1920 mV, 30 mV inside the 1.95 V range"),
])
def test_stress_sentence_on_either_side_of_the_range(vgd, expected):
    voltages = {"Vds": {"tt": 1920.0, "fast_hot": 1700.0}, "Vgd": {"tt": 1500.0, "fast_hot": vgd}}
    assert expected in datasheet.stress_sentence(voltages)
