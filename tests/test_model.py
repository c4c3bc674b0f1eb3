import re
from pathlib import Path

import numpy as np
import pytest

from spalm import fit, model, tank
from spalm.measure import MeasureError
from spalm.model import ModelError
from spalm.waveform import WaveformError, read_waveform

from columns import write_columns

TOP = """\
.include spalm_core.sp
* wires
.subckt blk_wires vss a
ca a vss 10f
.ends blk_wires
.subckt spalm vdd vss a b
xone vdd vss a n1 blk $ first block
xtwo vdd vss n1
+ b blk
xcoil a b vdd coil l=9n q=10
xw vss a blk_wires
.ends spalm
"""

PORTS = {"blk": ["vdd", "vss", "in", "out"], "coil": ["a", "b", "ct"], "blk_wires": ["vss", "a"]}


# NETLIST TEXT

def test_logical_lines_join_continuations_and_drop_comments():
    lines = model.logical_lines(TOP)
    assert "xtwo vdd vss n1 b blk" in lines
    assert "xone vdd vss a n1 blk" in lines
    assert not any(line.startswith("*") for line in lines)


def test_continuation_with_nothing_before_fails():
    with pytest.raises(ModelError, match="continuation"):
        model.logical_lines("+ a b\n")


def test_subckt_ports_leave_parameters_out():
    ports = model.subckt_ports(".subckt coil a b ct l=5n q=10\n.ends\n")
    assert ports == {"coil": ["a", "b", "ct"]}


def test_top_instances():
    instances = model.top_instances(TOP)
    assert [name for name, *_ in instances] == ["xone", "xtwo", "xcoil", "xw"]
    assert instances[2] == ("xcoil", ["a", "b", "vdd"], "coil", ["l=9n", "q=10"])


def test_top_instances_fail_without_the_subcircuit():
    with pytest.raises(ModelError, match="no complete subcircuit spalm"):
        model.top_instances(".subckt other a\n.ends\n")
    with pytest.raises(ModelError, match="no subcircuit instance"):
        model.top_instances(".subckt spalm a\nr1 a 0 1k\n.ends\n")


def test_instance_lines_rename_by_instance_and_port():
    lines = model.instance_lines(model.top_instances(TOP), PORTS,
                                 {"xcoil": {"ct": "coil_ct"}, "xtwo": {"in": "probe"}})
    assert "xcoil a b coil_ct coil l=9n q=10" in lines
    # vss goes to ground, and only the named port of the named instance moves
    assert "xtwo vdd 0 probe b blk" in lines
    assert "xone vdd 0 a n1 blk" in lines


def test_instance_lines_drop_blocks():
    lines = model.instance_lines(model.top_instances(TOP), PORTS, drop=("blk",))
    assert [line.split()[0] for line in lines] == ["xcoil", "xw"]


@pytest.mark.parametrize("renames, ports, message", [
    ({"xnone": {"ct": "x"}}, PORTS, "no instance xnone"),
    ({"xcoil": {"nope": "x"}}, PORTS, "coil has no port nope"),
    ({}, {"blk": ["vdd", "vss", "in", "out"], "coil": ["a", "b"], "blk_wires": ["vss", "a"]},
     "xcoil has 3 nodes but coil has 2 ports"),
    ({}, {"coil": ["a", "b", "ct"], "blk_wires": ["vss", "a"]}, "no subcircuit blk"),
])
def test_instance_lines_reject(renames, ports, message):
    with pytest.raises(ModelError, match=message):
        model.instance_lines(model.top_instances(TOP), ports, renames)


def test_definitions_drop_includes_only():
    text = model.definitions(TOP)
    assert ".include" not in text
    assert ".subckt blk_wires vss a" in text


# BLOCK RUNS

def run_time(step=2e-12):
    return np.linspace(0.0, model.STOP, int(round(model.STOP / step)) + 1)


def test_steady_measures_from_settle_on(tmp_path):
    # Before 10 ns the core runs at 2.4 GHz with half the swing and 20 mA, so
    # a window that reaches back before SETTLE shows up in every figure.
    t = run_time()
    late = t >= 10e-9
    path = tmp_path / "alone_point_0.dat"
    write_columns(path, {
        "time": t,
        "tank": np.where(late, 0.6 * np.sin(2 * np.pi * 2.5e9 * t + 0.3),
                         0.3 * np.sin(2 * np.pi * 2.4e9 * t)),
        "out": np.where(late, 0.25 * np.sin(2 * np.pi * 2.5e9 * t + 1.1),
                        0.1 * np.sin(2 * np.pi * 2.4e9 * t)),
        "idd": np.where(late, 13e-3, 20e-3),
    })
    point = model.steady(path)
    assert point["frequency"] == pytest.approx(2.5e9, rel=1e-6)
    assert abs(point["drift"]) < 1e-6
    assert point["amplitude"] == pytest.approx(0.6, rel=1e-3)
    assert point["out"] == pytest.approx(0.25, rel=1e-3)
    assert point["idd_on"] == pytest.approx(13e-3, rel=1e-9)


def test_steady_fails_on_a_missing_column(tmp_path):
    t = run_time()
    path = tmp_path / "alone_point_0.dat"
    write_columns(path, {"time": t, "tank": 0.6 * np.sin(2 * np.pi * 2.5e9 * t),
                         "idd": np.full(t.size, 13e-3)})
    with pytest.raises(WaveformError, match="missing columns: out"):
        model.steady(path)


def start_run(path, ramp=5e-9, running=False):
    """A core released at RELEASE whose envelope ramps to 0.6 V in ramp.

    The supply draws 20 mA up to 0.3 ns, 7 mA from there to 2.1 ns and
    13 mA after, so only the window from QUIET_FROM to RELEASE gives 7 mA."""
    t = run_time()
    after = np.clip((t - model.RELEASE) / ramp, 0.0, 1.0)
    envelope = np.full(t.size, 0.6) if running else 0.6 * after
    write_columns(path, {
        "time": t,
        "tank": envelope * np.sin(2 * np.pi * 2.5e9 * (t - model.RELEASE)),
        "out": 0.4 * envelope * np.sin(2 * np.pi * 2.5e9 * (t - model.RELEASE)),
        "idd": np.where(t < 0.3e-9, 20e-3, np.where(t < 2.1e-9, 7e-3, 13e-3)),
    })


def test_start_up_times_from_release(tmp_path):
    # a linear ramp over 5 ns crosses 90% 4.5 ns after the enable edge
    path = tmp_path / "alone_start_point_0.dat"
    start_run(path)
    point = model.start_up(path)
    assert point["t90"] == pytest.approx(4.5e-9, abs=10e-12)
    assert point["idd_off"] == pytest.approx(7e-3, rel=1e-9)


def test_start_up_fails_when_running_before_release(tmp_path):
    path = tmp_path / "alone_start_point_0.dat"
    start_run(path, running=True)
    with pytest.raises(MeasureError, match="not quiet before release"):
        model.start_up(path)


def test_start_up_fails_on_a_missing_column(tmp_path):
    t = run_time()
    path = tmp_path / "alone_start_point_0.dat"
    write_columns(path, {"time": t, "tank": np.zeros(t.size)})
    with pytest.raises(WaveformError, match="missing columns: idd"):
        model.start_up(path)


def test_start_up_fails_without_a_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        model.start_up(tmp_path / "alone_start_point_0.dat")


# MODEL PARAMETERS

# itune = 1.6 mA - 2.5 mA/V u + 0.4 mA/V^2 u^2 + 0.1 mA/V^3 u^3 with u = vtune - 0.7 V
ITUNE_FIT = [1.6e-3, -2.5e-3, 0.4e-3, 0.1e-3]
CORE_ITUNES = [2.9375e-3, 2.2484375e-3, 1.0015625e-3, 0.4625e-3]  # at CORE_POINTS
SWEEP = np.round(0.15 + 0.1 * np.arange(12), 2)


def transfer_columns(sweep=SWEEP):
    return {
        "v-sweep": sweep,
        "itune": np.full(sweep.size, 5e-3),
        "itail": 100e-6 + 20e-6 * sweep,
        "ibuf": 300e-6 - 40e-6 * sweep,
        "vbm": 0.9 + 0.1 * sweep,
        "vibias": 0.79 + 0.02 * (sweep > 0.7),
        "idd_tune": 1e-3 + 0.2e-3 * sweep,
    }


def test_transfer_curve_reads_every_column(tmp_path):
    path = tmp_path / "transfer.dat"
    write_columns(path, transfer_columns())
    data = model.transfer_curve(path)
    assert set(data) == {"v-sweep", "itune", "itail", "ibuf", "vbm", "vibias", "idd_tune"}
    np.testing.assert_allclose(data["v-sweep"], SWEEP)
    np.testing.assert_allclose(data["ibuf"], 300e-6 - 40e-6 * SWEEP)


def test_transfer_curve_fails_on_the_compared_point(tmp_path):
    path = tmp_path / "transfer.dat"
    write_columns(path, transfer_columns(np.round(0.2 + 0.1 * np.arange(11), 2)))
    with pytest.raises(ModelError, match="holds vtune = 0.7 V"):
        model.transfer_curve(path)


def test_transfer_curve_fails_on_a_missing_column(tmp_path):
    columns = transfer_columns()
    del columns["idd_tune"]
    path = tmp_path / "transfer.dat"
    write_columns(path, columns)
    with pytest.raises(WaveformError, match="missing columns: idd_tune"):
        model.transfer_curve(path)


def test_transfer_curve_fails_on_the_wrong_scale(tmp_path):
    columns = transfer_columns()
    path = tmp_path / "transfer.dat"
    write_columns(path, {"vtune": columns.pop("v-sweep"), **columns})
    with pytest.raises(WaveformError, match="first column is 'vtune', expected 'v-sweep'"):
        model.transfer_curve(path)


def test_point_bias_takes_itune_from_the_fit():
    # at 0.5 V, between the sweep's 0.45 and 0.55 V rows; the swept itune
    # column is 5 mA everywhere, and the cubic gives 1.6 + 0.5 + 0.016 - 0.0008 mA
    bias = model.point_bias(transfer_columns(), 0.5, ITUNE_FIT)
    assert bias == pytest.approx({"itune": 2.1152e-3, "itail": 110e-6, "ibuf": 280e-6,
                                  "vbm": 0.95, "idd_tune": 1.1e-3}, rel=1e-9)


def test_point_bias_fails_outside_the_sweep():
    with pytest.raises(MeasureError, match="1.3 lies outside the sampled 0.15 to 1.25"):
        model.point_bias(transfer_columns(), 1.3, ITUNE_FIT)


def output_columns(reactance_sign=-1):
    frequency = np.linspace(1.8e9, 3.6e9, 91)
    return {"frequency": frequency,
            "zre": 40.0 * frequency / 2.5e9,
            "zim": reactance_sign / (2 * np.pi * frequency * 2e-12)}


def test_output_impedance_on_a_sweep_point(tmp_path):
    path = tmp_path / "output.dat"
    write_columns(path, output_columns())
    resistance, capacitance = model.output_impedance(path, 2.5e9)
    assert resistance == pytest.approx(40.0, rel=1e-8)
    assert capacitance == pytest.approx(2e-12, rel=1e-8)


def test_output_impedance_between_sweep_points(tmp_path):
    # the resistance column is linear, so 2.51 GHz gives 40.16 ohm exactly
    path = tmp_path / "output.dat"
    write_columns(path, output_columns())
    resistance, capacitance = model.output_impedance(path, 2.51e9)
    assert resistance == pytest.approx(40.16, rel=1e-8)
    assert capacitance == pytest.approx(2e-12, rel=1e-4)


def test_output_impedance_fails_outside_the_sweep(tmp_path):
    path = tmp_path / "output.dat"
    write_columns(path, output_columns())
    with pytest.raises(MeasureError, match="output resistance: 4e\\+09 lies outside"):
        model.output_impedance(path, 4e9)


def test_output_impedance_fails_when_inductive(tmp_path):
    path = tmp_path / "output.dat"
    write_columns(path, output_columns(reactance_sign=1))
    with pytest.raises(MeasureError, match="not capacitive"):
        model.output_impedance(path, 2.5e9)


# 1/f^2 = 1e-19 s^2 + 1.5e-18 s^2/A^0.5 sqrt(itune), so 1.6e-19 s^2 (2.5 GHz) at itune_mid
PERIOD_OFFSET = 1e-19
PERIOD_SLOPE = 1.5e-18
OPEN_SWING = (0.4, 50.0)     # V and V/A about itune_mid


def core_points(t90s=(1.5e-9, 3.2e-9, 2.0e-9, 2.4e-9)):
    points = []
    for k, itune in enumerate(CORE_ITUNES):
        frequency = (PERIOD_OFFSET + PERIOD_SLOPE * np.sqrt(itune)) ** -0.5
        series = np.hypot(40.0 + 50.0, 1 / (2 * np.pi * frequency * 2e-12))
        swing = OPEN_SWING[0] + OPEN_SWING[1] * (itune - 1.6e-3)
        points.append({
            "frequency": frequency,
            "out": swing * 50.0 / series,
            "t90": t90s[k],
            "idd_on": 12e-3 + 0.5e-3 * k,
            "idd_off": 6.5e-3 + 0.5e-3 * k,
            "bias": {"itune": itune, "idd_tune": 1e-3 + 0.1e-3 * k},
        })
    return points


CAPACITANCE = {"c_tune_low": 1.8e-12, "c_tune_high": 2.2e-12}
MODES = {"idd_pd": 0.4e-6, "t_ready": 6.1e-6, "ready_share": 0.8}


def fitted(points=None, capacitance=CAPACITANCE, modes=MODES):
    return model.model_parameters(transfer_columns(), core_points() if points is None else points,
                                  ITUNE_FIT, 40.0, 2e-12, capacitance, modes)


def test_model_parameters_reproduce_the_tuning_law():
    parameters = fitted()
    assert [parameters[f"itune_{k}"] for k in range(4)] == ITUNE_FIT
    assert parameters["itune_mid"] == 1.6e-3
    assert parameters["period_0"] == pytest.approx(1.6e-19, rel=1e-9)
    assert parameters["period_1"] == pytest.approx(PERIOD_SLOPE, rel=1e-9)

    # sqrt(itune) moves less than 0.02 A^0.5 from the centre
    assert abs(parameters["period_2"]) * 0.02 ** 2 < 1e-9 * parameters["period_0"]
    assert abs(parameters["period_3"]) * 0.02 ** 3 < 1e-9 * parameters["period_0"]
    for point in core_points():
        assert model.model_frequency(parameters, point["bias"]["itune"]) == pytest.approx(
            point["frequency"], rel=1e-9)


def test_model_parameters_fit_the_open_circuit_swing():
    parameters = fitted()
    assert parameters["swing_0"] == pytest.approx(OPEN_SWING[0], rel=1e-9)
    assert parameters["swing_1"] == pytest.approx(OPEN_SWING[1], rel=1e-9)
    assert abs(parameters["swing_2"]) * 1.5e-3 ** 2 < 1e-9
    assert abs(parameters["swing_3"]) * 1.5e-3 ** 3 < 1e-9


def test_model_parameters_bench_figures():
    parameters = fitted()
    assert parameters["vtune_min"] == 0.2
    assert parameters["vtune_max"] == 1.2
    assert parameters["vtune_mid"] == 0.7
    assert parameters["r_out"] == 40.0
    assert parameters["c_out"] == 2e-12

    # the core's mean supply plus the tune path's mean of 1.15 mA
    assert parameters["idd_on"] == pytest.approx(12.75e-3 + 1.15e-3, rel=1e-9)
    assert parameters["idd_off"] == pytest.approx(7.25e-3 + 1.15e-3, rel=1e-9)

    # the mean of 0.79 and 0.81 V at 100 uA
    assert parameters["r_ibias"] == pytest.approx(8e3, rel=1e-9)
    assert parameters["c_tune"] == pytest.approx(2e-12, rel=1e-9)
    assert parameters["idd_pd"] == 0.4e-6
    assert parameters["t_ready"] == 6.1e-6
    assert parameters["ready_share"] == 0.8
    assert all(type(value) is float for value in parameters.values())


@pytest.mark.parametrize("t90s", [(1.5e-9, 3.2e-9, 2.0e-9, 2.4e-9),
                                  (2.4e-9, 2.0e-9, 3.2e-9, 1.5e-9)])
def test_model_parameters_start_from_the_slowest_point(t90s):
    assert fitted(core_points(t90s))["t_start"] == pytest.approx(3.2e-9, rel=1e-12)


def test_model_parameters_reject_a_negative_capacitance():
    with pytest.raises(MeasureError, match="model parameter c_tune is -1e-12"):
        fitted(capacitance={"c_tune_low": -3e-12, "c_tune_high": 1e-12})


@pytest.mark.parametrize("modes, fault", [
    (MODES | {"idd_pd": -1e-9}, "model parameter idd_pd is -1e-09"),
    (MODES | {"t_ready": 0.0}, "model parameter t_ready is 0"),
    (MODES | {"ready_share": 1.0}, "model parameter ready_share is 1, it must be below 1"),
])
def test_model_parameters_reject_impossible_modes(modes, fault):
    with pytest.raises(MeasureError, match=fault):
        fitted(modes=modes)


def test_model_parameters_need_four_points():
    with pytest.raises(MeasureError, match="3 distinct points"):
        fitted(core_points()[:3])


def modes_files(folder, swing=0.0):
    t = np.linspace(0, 20e-6, 2001)
    write_columns(folder / "down.dat", {
        "time": t, "idd": 0.3e-6 + 5e-3 * np.clip(1 - t / 1e-6, 0, None),
        "tank": swing * np.sin(2 * np.pi * 3e5 * t)})
    t = np.linspace(0, 12e-6, 12001)
    timer = np.where(t < 0.5e-6, 0.0, 1.8 * (1 - np.exp(-(t - 0.5e-6) / 4e-6)))
    write_columns(folder / "wake.dat", {
        "time": t, "pd": np.where(t < 0.5e-6, 1.8, 0.0),
        "ready": np.where(timer > 0.8 * 1.8, 1.8, 0.0), "timer": timer})


def test_modes_run_of_a_known_wake(tmp_path):
    modes_files(tmp_path)
    modes = model.modes_run(tmp_path, 0.9)
    assert modes["idd_pd"] == pytest.approx(0.3e-6, rel=1e-9)
    # the timer reaches 80% of vdd after 4 us x ln 5
    assert modes["t_ready"] == pytest.approx(4e-6 * np.log(5), abs=5e-9)
    assert modes["ready_share"] == pytest.approx(0.8, abs=2e-3)


def test_modes_run_with_a_swinging_tank_fails(tmp_path):
    modes_files(tmp_path, swing=0.3)
    with pytest.raises(ModelError, match="the tank swings 0.3 V in power-down"):
        model.modes_run(tmp_path, 0.9)


def test_model_card_lines():
    card = model.model_card({"itune_0": 1.6e-3, "r_out": 40.0})
    assert card == "+ itune_0=1.6000000000e-03\n+ r_out=4.0000000000e+01"


def test_model_card_names_are_the_modules_parameters():
    source = (Path(__file__).resolve().parent.parent / "model" / "spalm.va").read_text()
    declared = re.findall(r"^\s*parameter real (\w+)", source, re.MULTILINE)
    card = model.model_card(fitted())
    names = re.findall(r"^\+ (\w+)=", card, re.MULTILINE)
    assert sorted(names) == sorted(declared)


# TUNING GAIN

LINEAR = {"vtune_mid": 0.7, "itune_mid": 1.6e-3,
          "itune_0": 1.6e-3, "itune_1": -2.5e-3, "itune_2": 0.0, "itune_3": 0.0,
          "period_0": 1.6e-19, "period_1": 1.5e-18, "period_2": 0.0, "period_3": 0.0}
CURVED = LINEAR | {f"itune_{k}": value for k, value in enumerate(ITUNE_FIT)} | {
    "period_2": 2e-18, "period_3": -5e-17}


def test_model_frequency_at_known_currents():
    # sqrt(0.9 mA) = 0.03, so the period falls by 1.5e-18 x 0.01 to 1.45e-19 s^2
    assert model.model_frequency(LINEAR, 1.6e-3) == pytest.approx(2.5e9, rel=1e-12)
    assert model.model_frequency(LINEAR, 0.9e-3) == pytest.approx(1.45e-19 ** -0.5, rel=1e-12)
    assert model.model_frequency(LINEAR, 2.5e-3) == pytest.approx(1.75e-19 ** -0.5, rel=1e-12)


def test_tuning_gain_at_the_centre():
    # df/ditune = -f^3 P' / (4 sqrt(itune)) = -(2.5e9)^3 1.5e-18 / 0.16 = -146.484 GHz/A,
    # times -2.5 mA/V, or times 1.6 mA for a unit share
    gain = model.tuning_gain(LINEAR, 0.7)
    assert gain["per_volt"] == pytest.approx(366.2109375e6, rel=1e-12)
    assert gain["per_share"] == pytest.approx(-234.375e6, rel=1e-12)


def test_tuning_gain_sign_follows_the_transfer():
    # an itune that rises with vtune turns the gain over
    rising = LINEAR | {"itune_1": 2.5e-3}
    assert model.tuning_gain(rising, 0.7)["per_volt"] == pytest.approx(-366.2109375e6, rel=1e-12)
    assert model.tuning_gain(rising, 0.7)["per_share"] == pytest.approx(-234.375e6, rel=1e-12)


@pytest.mark.parametrize("vtune", [0.3, 0.45, 0.7, 0.95, 1.15])
def test_tuning_gain_matches_differences_of_the_model(vtune):
    def frequency_at(v):
        return model.model_frequency(CURVED, fit.cubic(ITUNE_FIT, v - 0.7))

    step = 1e-5
    itune = fit.cubic(ITUNE_FIT, vtune - 0.7)
    per_volt = (frequency_at(vtune + step) - frequency_at(vtune - step)) / (2 * step)
    per_share = (model.model_frequency(CURVED, itune * (1 + step))
                 - model.model_frequency(CURVED, itune * (1 - step))) / (2 * step)
    gain = model.tuning_gain(CURVED, vtune)
    assert per_volt > 0
    assert gain["per_volt"] == pytest.approx(per_volt, rel=1e-6)
    assert gain["per_share"] == pytest.approx(per_share, rel=1e-6)


def test_tuning_gain_fails_where_the_period_is_not_positive():
    # at 1.18 V itune is 0.4 mA, so the period is 1.6e-19 - 1e-17 x 0.02 < 0
    steep = LINEAR | {"period_1": 1e-17}
    with pytest.raises((ModelError, MeasureError)):
        model.tuning_gain(steep, 1.18)


# ESTIMATE

def test_sensitivities_from_central_differences():
    # +2% of cross-coupled tail raises the frequency 4 MHz, +2% of buffer tail lowers it
    # 0.16 MHz, +10 mV on vbm raises it 0.1 MHz
    frequencies = {"itail_up": 2.504e9, "itail_down": 2.496e9,
                   "ibuf_up": 2.49984e9, "ibuf_down": 2.50016e9,
                   "vbm_up": 2.5001e9, "vbm_down": 2.4999e9}
    slopes = model.sensitivities(frequencies)
    assert set(slopes) == {"xcp_tail", "buffer_tail", "gate_bias"}
    assert slopes["xcp_tail"] == pytest.approx(8e6 / (2 * model.STEP), rel=1e-6)
    assert slopes["buffer_tail"] == pytest.approx(-8e6, rel=1e-6)
    assert slopes["gate_bias"] == pytest.approx(0.2e6 / (2 * model.VBM_STEP), rel=1e-6)


def test_sensitivities_keep_their_sign():
    frequencies = {"itail_up": 2.496e9, "itail_down": 2.504e9,
                   "ibuf_up": 2.50016e9, "ibuf_down": 2.49984e9,
                   "vbm_up": 2.4999e9, "vbm_down": 2.5001e9}
    slopes = model.sensitivities(frequencies)
    assert slopes["xcp_tail"] == pytest.approx(-200e6, rel=1e-6)
    assert slopes["buffer_tail"] == pytest.approx(8e6, rel=1e-6)
    assert slopes["gate_bias"] == pytest.approx(-10e6, rel=1e-6)


def noise_files(folder, last_gates=1e7):
    offsets = np.array([1e4, 1e5, 1e6, 1e7])
    write_columns(folder / "noise_miller.dat", {
        "frequency": offsets, "total": [9e-11, 7e-11, 5e-11, 4.5e-11],
        "bench": [4e-11, 3.5e-11, 3e-11, 2.9e-11]})
    write_columns(folder / "noise_gate.dat", {
        "frequency": offsets, "total": [8e-9, 6e-9, 5e-9, 4.8e-9], "bench": [0, 0, 0, 1e-10]})
    gates = offsets[offsets <= last_gates]
    write_columns(folder / "noise_gate_difference.dat", {
        "frequency": gates, "difference": [9e-9, 7e-9, 5.6e-9, 5.5e-9][:gates.size]})
    return {
        "miller": read_waveform(folder / "noise_miller.dat", ("total", "bench"), scale="frequency"),
        "gate": read_waveform(folder / "noise_gate.dat", ("total", "bench"), scale="frequency"),
        "gates": read_waveform(folder / "noise_gate_difference.dat", ("difference",),
                               scale="frequency"),
    }


def test_noise_at_picks_the_offset_row(tmp_path):
    spectra = noise_files(tmp_path)
    assert model.noise_at(spectra, 1e5) == pytest.approx({
        "miller_total": 7e-11, "miller_bench": 3.5e-11, "gate_total": 6e-9, "gate_bench": 0.0,
        "gates_difference": 7e-9}, rel=1e-9, abs=1e-30)
    assert model.noise_at(spectra, 1e7)["miller_total"] == pytest.approx(4.5e-11, rel=1e-9)


def test_noise_at_fails_on_a_missing_offset(tmp_path):
    spectra = noise_files(tmp_path, last_gates=1e6)
    with pytest.raises(ModelError, match="miller noise run has no single point at 300000 Hz"):
        model.noise_at(spectra, 3e5)
    with pytest.raises(ModelError, match="the gates noise run has no single point at 1e\\+07 Hz"):
        model.noise_at(spectra, 1e7)


OPERATING = {"miller_tail": 2e-3, "xcp_tail": 3.5e-3, "buffer_tail": 3e-3}
NOISE = {"miller_total": 5e-11, "miller_bench": 3e-11,          # 40 pA own, 2e-8 relative
         "xcp_total": 3.5e-11, "xcp_bench": 0.0,                # 1e-8 relative
         "buffer_total": 7.5e-10, "buffer_bench": 6e-10,        # 450 pA own, 1.5e-7 relative
         "gate_total": 5e-9, "gate_bench": 0.0,
         "gates_difference": 4e-9 * 2 ** 0.5}                   # sqrt(17) nV common
TANK = {"loss": 2e-3, "q": 3.0, "loop_gain": 2.5}
SLOPES = {"tune": -250e6, "xcp_tail": 200e6, "buffer_tail": -8e6, "gate_bias": 10e6}


def estimate_at(offset, noise=NOISE):
    return model.estimate(OPERATING, noise, 5e-12, TANK, SLOPES, 2.5e9, 0.8, offset)


def test_estimate_at_one_megahertz():
    terms = estimate_at(1e6)
    assert set(terms) == {"core", "tune", "xcp_tail", "buffer_tail", "gate_bias"}

    # Leeson: (5 pA / (2 mS x 0.8 V))^2 (2.5 GHz / (2 x 3 x 1 MHz))^2
    assert terms["core"] == pytest.approx(10 * np.log10((3.125e-9 * 2.5e9 / 6e6) ** 2), abs=1e-9)
    assert terms["core"] == pytest.approx(-117.707, abs=1e-3)

    # frequency noise of 5, 2 and 0.0412 Hz/rtHz over 2 fm^2
    assert terms["tune"] == pytest.approx(10 * np.log10(5.0 ** 2 / 2e12), abs=1e-9)
    assert terms["tune"] == pytest.approx(-109.031, abs=1e-3)
    assert terms["xcp_tail"] == pytest.approx(10 * np.log10(2.0 ** 2 / 2e12), abs=1e-9)
    # 8 MHz x 1.5e-7 is 1.2 Hz/rtHz
    assert terms["buffer_tail"] == pytest.approx(10 * np.log10(1.2 ** 2 / 2e12), abs=1e-9)
    assert terms["gate_bias"] == pytest.approx(10 * np.log10(17e-18 * 1e14 / 2e12), abs=1e-9)


def test_core_term_takes_the_capacitance_at_the_carrier():
    # An 8.75 nH tank whose small-signal resonance is at 2.03 GHz, while the
    # limit cycle runs at 2.488 GHz. At the carrier the coil resonates
    # 1 / ((2 pi 2.488 GHz)^2 8.75 nH) = 0.4677 pF, so
    # L(1 MHz) = (20 pA / (0.8 V x 4 pi x 0.4677 pF x 1 MHz))^2 = -107.42 dBc/Hz.
    # The small-signal resonance's Q of 4.480 would give -109.19.
    inductance, g_pair = 8.75e-9, 5e-3
    small_signal = 1 / ((2 * np.pi * 2.03e9) ** 2 * inductance)
    frequency = np.linspace(1.5e9, 4.5e9, 601)
    omega = 2 * np.pi * frequency
    yre = np.full_like(frequency, 2e-3 - g_pair)
    yim = omega * small_signal - 1 / (omega * inductance)

    core = tank.tank_at_carrier(frequency, yre, yim, g_pair, inductance, 2.488e9)
    terms = model.estimate(OPERATING, NOISE, 20e-12, core, SLOPES, 2.488e9, 0.8, 1e6)
    assert terms["core"] == pytest.approx(-107.42, abs=0.01)


@pytest.mark.parametrize("low, high", [(1e4, 1e5), (1e5, 1e6), (1e6, 1e7)])
def test_estimate_falls_twenty_decibels_a_decade(low, high):
    near = estimate_at(low)
    far = estimate_at(high)
    for name in near:
        assert near[name] - far[name] == pytest.approx(20.0, abs=1e-9)


def test_estimate_takes_the_bench_out():
    with pytest.raises(MeasureError, match="Miller tail noise: the excluded share"):
        estimate_at(1e6, NOISE | {"miller_bench": 6e-11})


@pytest.mark.parametrize("offset, label", [
    (1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz"),
    (2.5e6, "2.5mhz"), (1e3, "1khz"), (500.0, "500hz"),
])
def test_offset_label(offset, label):
    assert model.offset_label(offset) == label
