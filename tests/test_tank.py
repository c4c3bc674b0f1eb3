import numpy as np
import pytest

from spalm import measure, tank
from spalm.measure import MeasureError
from spalm.tank import (largest_differences, loaded_q_and_loop_gain, miller_vds_at_peak,
                        pair_conductance, resonance, tail_headroom, tank_at_carrier)

COIL_R = 13.82          # ohm, 8.8 nH at Q 10 and 2.5 GHz


# PARALLEL RLC WITH A NEGATIVE CONDUCTANCE

def tank_admittance(frequency, g_loss, capacitance, inductance, g_pair):
    omega = 2 * np.pi * frequency
    y = g_loss - g_pair + 1j * (omega * capacitance - 1 / (omega * inductance))
    return y.real, y.imag


def test_pair_conductance():
    assert pair_conductance(1 / COIL_R - 4e-3, COIL_R) == pytest.approx(4e-3, rel=1e-9)
    # a pair that overwhelms the coil leaves y_low negative
    assert pair_conductance(-2e-3, COIL_R) == pytest.approx(1 / COIL_R + 2e-3, rel=1e-9)


@pytest.mark.parametrize("y_low, coil_r, fault", [
    (1 / COIL_R, COIL_R, "the pair adds no negative conductance"),
    (1 / COIL_R + 1e-4, COIL_R, "y_low 0.07246 S is not below 1/coil_r 0.07236 S"),
    (1e-3, 0.0, "coil_r is 0, it must be above 0"),
    (1e-3, -COIL_R, "coil_r is -13.82, it must be above 0"),
    ("abc", COIL_R, "y_low is not a number"),
    (np.nan, COIL_R, "y_low is not finite"),
])
def test_pair_conductance_rejects(y_low, coil_r, fault):
    with pytest.raises(MeasureError, match=fault):
        pair_conductance(y_low, coil_r)


def test_resonance_and_q_of_a_known_tank():
    inductance, capacitance, g_loss, g_pair = 8e-9, 0.5e-12, 2e-3, 4e-3
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    frequency = np.linspace(1.5e9, 4.5e9, 3001)
    yre, yim = tank_admittance(frequency, g_loss, capacitance, inductance, g_pair)

    result = loaded_q_and_loop_gain(frequency, yre, yim, g_pair)

    assert result["f0"] == pytest.approx(f0, rel=1e-4)
    assert result["q"] == pytest.approx(2 * np.pi * f0 * capacitance / g_loss, rel=1e-2)
    assert result["loop_gain"] == pytest.approx(2.0, rel=1e-6)


def test_loop_gain_below_one():
    frequency = np.linspace(1.5e9, 4.5e9, 601)
    yre, yim = tank_admittance(frequency, 3e-3, 0.5e-12, 8e-9, 1.5e-3)
    result = loaded_q_and_loop_gain(frequency, yre, yim, 1.5e-3)
    assert result["loop_gain"] == pytest.approx(0.5, rel=1e-6)
    assert result["q"] == pytest.approx(2 * np.pi * result["f0"] * 0.5e-12 / 3e-3, rel=1e-2)


def test_figures_from_the_low_frequency_admittance():
    # a lossy series coil, a parallel load and the pair, with y_low read at 1 MHz
    inductance, capacitance, load = 8.8e-9, 0.45e-12, 0.5e-3
    resistance = 2 * np.pi * 2.5e9 * inductance / 10
    g_pair = 5e-3

    def admittance(frequency):
        omega = 2 * np.pi * frequency
        return 1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance + load - g_pair

    # the load is behind a capacitor at 1 MHz, so only the coil and the pair
    # remain. The coil's reactance there puts g_pair 1.2 uS high.
    y_low = (1 / (resistance + 1j * 2 * np.pi * 1e6 * inductance)).real - g_pair
    frequency = np.linspace(1.5e9, 4.5e9, 30001)
    y = admittance(frequency)

    result = loaded_q_and_loop_gain(frequency, y.real, y.imag,
                                    pair_conductance(y_low, resistance))

    f0 = result["f0"]
    assert admittance(f0).imag == pytest.approx(0, abs=1e-7)
    g_loss = admittance(f0).real + g_pair
    step = 1e3
    slope = (admittance(f0 + step).imag - admittance(f0 - step).imag) / (2 * step)
    assert result["loop_gain"] == pytest.approx(g_pair / g_loss, rel=2e-3)
    assert result["q"] == pytest.approx(f0 * slope / (2 * g_loss), rel=1e-3)


def test_resonance_picks_the_crossing_nearest_the_transient():
    frequency = np.linspace(1e9, 6e9, 5001)
    # parallel resonances at 2.5 and 5 GHz, a series one at 3.5 GHz between
    susceptance = (frequency - 2.5e9) * (frequency - 3.5e9) * (frequency - 5e9) / 1e27
    conductance = np.full_like(frequency, 1e-3)
    assert resonance(frequency, conductance, susceptance)[0] == pytest.approx(2.5e9, rel=1e-4)
    assert resonance(frequency, conductance, susceptance, near=2.4e9)[0] == pytest.approx(2.5e9, rel=1e-4)
    assert resonance(frequency, conductance, susceptance, near=3.6e9)[0] == pytest.approx(2.5e9, rel=1e-4)
    assert resonance(frequency, conductance, susceptance, near=4.4e9)[0] == pytest.approx(5e9, rel=1e-4)


def test_series_resonance_is_not_taken():
    # a series resonance has the susceptance falling through zero
    frequency = np.linspace(1e9, 4e9, 301)
    susceptance = 2.5e9 - frequency
    with pytest.raises(MeasureError, match="never rises through zero"):
        resonance(frequency, np.ones_like(frequency), susceptance)


def test_tank_without_loss_fails():
    frequency = np.linspace(1.5e9, 4.5e9, 601)
    yre, yim = tank_admittance(frequency, 1e-3, 0.5e-12, 8e-9, 2e-3)
    with pytest.raises(MeasureError, match="tank loss of -0.001 S is not positive"):
        loaded_q_and_loop_gain(frequency, yre - 1e-3, yim, 1e-3)


def test_small_signal_input_checks():
    frequency = np.linspace(1.5e9, 4.5e9, 11)
    with pytest.raises(MeasureError, match="11 points but the susceptance has 10"):
        resonance(frequency, np.zeros(11), np.zeros(10))
    with pytest.raises(MeasureError, match="g_pair is -0.001, it must be above 0"):
        loaded_q_and_loop_gain(frequency, np.zeros(11), np.linspace(-1, 1, 11), -1e-3)
    with pytest.raises(MeasureError, match="g_pair is 0, it must be above 0"):
        loaded_q_and_loop_gain(frequency, np.zeros(11), np.linspace(-1, 1, 11), 0.0)


# TANK AT THE CARRIER

def detuned_tank(f_small_signal, inductance=8.75e-9, g_loss=2e-3, g_pair=5e-3):
    frequency = np.linspace(1.5e9, 4.5e9, 601)
    capacitance = 1 / ((2 * np.pi * f_small_signal) ** 2 * inductance)
    return frequency, *tank_admittance(frequency, g_loss, capacitance, inductance, g_pair)


@pytest.mark.parametrize("carrier, q", [
    # 1 / (2 pi f0 x 8.75 nH x 2 mS)
    (2.488e9, 3.6554),
    (1.800e9, 5.0525),
])
def test_tank_at_carrier_above_and_below_the_small_signal_resonance(carrier, q):
    frequency, yre, yim = detuned_tank(2.03e9)
    result = tank_at_carrier(frequency, yre, yim, 5e-3, 8.75e-9, carrier)
    assert result["f_small_signal"] == pytest.approx(2.03e9, rel=1e-3)
    assert result["loss"] == pytest.approx(2e-3, rel=1e-6)
    assert result["loop_gain"] == pytest.approx(2.5, rel=1e-6)
    assert result["capacitance"] == pytest.approx(1 / ((2 * np.pi * carrier) ** 2 * 8.75e-9),
                                                  rel=1e-9)
    assert result["q"] == pytest.approx(q, rel=1e-4)


def test_tank_at_carrier_matches_the_small_signal_q_at_its_resonance():
    frequency, yre, yim = detuned_tank(2.5e9)
    small_signal = loaded_q_and_loop_gain(frequency, yre, yim, 5e-3)
    result = tank_at_carrier(frequency, yre, yim, 5e-3, 8.75e-9, 2.5e9)
    assert result["q"] == pytest.approx(small_signal["q"], rel=2e-3)


@pytest.mark.parametrize("inductance, carrier, fault", [
    (0.0, 2.5e9, "tank coil inductance is 0, it must be above 0"),
    (-8.75e-9, 2.5e9, "tank coil inductance is -8.75e-09, it must be above 0"),
    (np.nan, 2.5e9, "tank coil inductance is not finite"),
    ("8.75n", 2.5e9, "tank coil inductance is not a number"),
    (8.75e-9, 0.0, "carrier frequency is 0, it must be above 0"),
    (8.75e-9, None, "carrier frequency is not a number"),
])
def test_tank_at_carrier_rejects(inductance, carrier, fault):
    frequency, yre, yim = detuned_tank(2.03e9)
    with pytest.raises(MeasureError, match=fault):
        tank_at_carrier(frequency, yre, yim, 5e-3, inductance, carrier)


# MILLER VDS AT THE GATE PEAK

PERIODS = np.arange(0, 4e-9, 1e-12)
OMEGA = 2 * np.pi * 2.5e9
GATE = 1.2 + 0.3 * np.sin(OMEGA * PERIODS)
# the common source follows the higher gate, so it moves at twice the frequency
SOURCE = 0.5 - 0.05 * np.cos(2 * OMEGA * PERIODS)


def test_vds_is_taken_at_the_gate_peak():
    # the drain is lowest a quarter period after the gate peak, so the
    # drain minimum alone would give 0.117 V less than the value at the peak
    drain = 1.4 - 0.4 * np.sin(OMEGA * PERIODS - np.pi / 4)
    expected = 1.4 - 0.4 * np.sin(np.pi / 4) - 0.55
    assert miller_vds_at_peak(PERIODS, GATE, drain, SOURCE) == pytest.approx(expected, abs=2e-3)


def test_vds_with_the_drain_swinging_with_the_gate():
    drain = 1.4 + 0.4 * np.sin(OMEGA * PERIODS - np.pi / 4)
    expected = 1.4 + 0.4 * np.sin(np.pi / 4) - 0.55
    assert miller_vds_at_peak(PERIODS, GATE, drain, SOURCE) == pytest.approx(expected, abs=2e-3)


def test_vds_takes_the_smallest_cycle():
    drain = 1.4 - 0.3 * np.sin(OMEGA * PERIODS)
    dip = np.where((PERIODS > 2e-9) & (PERIODS < 2.4e-9), 0.2, 0.0)
    assert miller_vds_at_peak(PERIODS, GATE, drain - dip, SOURCE) == pytest.approx(0.35, abs=2e-3)
    late = np.where(PERIODS > 3.2e-9, 0.2, 0.0)
    assert miller_vds_at_peak(PERIODS, GATE, drain - late, SOURCE) == pytest.approx(0.35, abs=2e-3)


def test_vds_of_a_flat_gate_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="does not swing"):
        miller_vds_at_peak(t, np.full(t.size, 1.2), np.full(t.size, 1.5), np.zeros(t.size))


def test_vds_of_less_than_a_cycle_fails():
    t = np.arange(0, 0.3e-9, 1e-12)
    with pytest.raises(MeasureError, match="fewer than one full gate cycle"):
        miller_vds_at_peak(t, np.sin(OMEGA * t), np.ones(t.size), np.zeros(t.size))


@pytest.mark.parametrize("drain, source, fault", [
    (np.zeros(PERIODS.size - 1), SOURCE, f"time has {PERIODS.size} samples but the drain has {PERIODS.size - 1}"),
    (np.ones(PERIODS.size), SOURCE[:-2], f"but the source has {PERIODS.size - 2}"),
    (np.full(PERIODS.size, np.nan), SOURCE, "drain holds NaN or infinity"),
    (np.ones(PERIODS.size), None, "source must be one-dimensional"),
])
def test_vds_input_checks(drain, source, fault):
    with pytest.raises(MeasureError, match=fault):
        miller_vds_at_peak(PERIODS, GATE, drain, source)


def test_vds_gate_length_is_checked():
    with pytest.raises(MeasureError, match=f"but the gate has {PERIODS.size - 1}"):
        miller_vds_at_peak(PERIODS, GATE[1:], np.ones(PERIODS.size), SOURCE)


# TAIL HEADROOM

def test_tail_headroom():
    t = np.arange(0, 2e-9, 1e-12)
    drain = 0.45 + 0.1 * np.sin(2 * OMEGA * t)
    assert tail_headroom(t, drain, 0.2) == pytest.approx(0.15, abs=1e-6)
    assert tail_headroom(t, drain, 0.4) == pytest.approx(-0.05, abs=1e-6)


@pytest.mark.parametrize("t, samples, vdsat, fault", [
    (np.linspace(0, 1e-9, 101), 101, 0.0, "vdsat is 0, it must be above 0"),
    (np.linspace(0, 1e-9, 101), 101, "x", "vdsat is not a number"),
    (np.linspace(0, 1e-9, 101), 100, 0.2, "time has 101 samples but the drain has 100"),
    (np.zeros(1), 1, 0.2, "1 samples, at least two"),
])
def test_tail_headroom_rejects(t, samples, vdsat, fault):
    with pytest.raises(MeasureError, match=fault):
        tail_headroom(t, np.ones(samples), vdsat)


# DEVICE STRESS

STRESS_TIME = np.linspace(0, 1e-9, 101)


def stress_nodes():
    phase = 2 * np.pi * 2.5e9 * STRESS_TIME
    return {
        "vdd": np.full(STRESS_TIME.size, 1.8),
        "tp": 1.8 + 0.9 * np.sin(phase),
        "tn": 1.8 - 0.9 * np.sin(phase),
        "tail": 0.3 + 0.1 * np.cos(2 * phase),
        "bias": np.full(STRESS_TIME.size, 0.6),
    }


PAIR = {"xcp_p": ("tp", "tn", "tail"), "xcp_n": ("tn", "tp", "tail")}


def test_largest_differences_of_the_pair():
    nodes = stress_nodes()
    # the tail is at 0.2 V when the drains are at their extremes
    result = largest_differences(STRESS_TIME, nodes, {**PAIR, "xtail": ("tail", "bias", "0")})
    assert result["vds"][0] == pytest.approx(2.7 - 0.2, abs=1e-9)
    assert result["vgs"][0] == pytest.approx(2.7 - 0.2, abs=1e-9)
    assert result["vgd"][0] == pytest.approx(1.8, abs=1e-9)
    assert result["vds"][1] in PAIR


@pytest.mark.parametrize("order", [1, -1])
def test_largest_differences_in_either_order(order):
    nodes = stress_nodes()
    devices = {
        "xsmall": ("tail", "bias", "0"),          # vds 0.4, vgs 0.6, vgd 0.4
        "xlarge": ("vdd", "tail", "0"),           # vds 1.8, vgs 0.4, vgd 1.6
        "xgate": ("tail", "vdd", "bias"),         # vds 0.4, vgs 1.2, vgd 1.6
    }
    devices = dict(list(devices.items())[::order])
    result = largest_differences(STRESS_TIME, nodes, devices)
    assert result["vds"] == (pytest.approx(1.8), "xlarge")
    assert result["vgs"] == (pytest.approx(1.2), "xgate")
    assert result["vgd"][0] == pytest.approx(1.6)
    assert result["vgd"][1] in ("xlarge", "xgate")


def test_largest_differences_takes_the_absolute_value():
    nodes = {"d": np.full(STRESS_TIME.size, 0.1), "g": np.full(STRESS_TIME.size, 1.5),
             "s": np.full(STRESS_TIME.size, 1.6)}
    result = largest_differences(STRESS_TIME, nodes, {"xflip": ("d", "g", "s")})
    assert result == {"vds": (pytest.approx(1.5), "xflip"), "vgs": (pytest.approx(0.1), "xflip"),
                      "vgd": (pytest.approx(1.4), "xflip")}
    swapped = largest_differences(STRESS_TIME, nodes, {"xflip": ("s", "g", "d")})
    assert swapped["vgs"][0] == pytest.approx(1.4)
    assert swapped["vgd"][0] == pytest.approx(0.1)


def test_ground_is_zero():
    nodes = {"d": np.full(STRESS_TIME.size, -0.7)}
    result = largest_differences(STRESS_TIME, nodes, {"xdiode": ("d", "0", "0")})
    assert result["vds"] == (pytest.approx(0.7), "xdiode")
    assert result["vgs"] == (0.0, "xdiode")


@pytest.mark.parametrize("nodes, devices, fault", [
    ({"tp": np.zeros(101)}, {"xm1": ("tp", "tn", "0")}, "device xm1 names nets without a waveform: tn"),
    ({"tp": np.zeros(101)}, {"xm1": ("tp", "tn", "tail")},
     "device xm1 names nets without a waveform: tn, tail"),
    ({"tp": np.zeros(101)}, {"xm1": ("tp", "0")}, r"device xm1 must name three nets \(drain, gate, source\)"),
    ({"tp": np.zeros(101)}, {"xm1": "tp"}, "device xm1 must name three nets"),
    ({"tp": np.zeros(101)}, {"xm1": "tp0"}, "device xm1 must name three nets"),
    ({"tp": np.zeros(101)}, {"xm1": None}, "device xm1 must name three nets"),
    ({"tp": np.zeros(101)}, [("tp", "0", "0")], "nodes and devices must each map names"),
    ([np.zeros(101)], {"xm1": ("tp", "0", "0")}, "nodes and devices must each map names"),
    ({"tp": np.zeros(101)}, {}, "no devices"),
    ({"tp": np.zeros(100)}, {"xm1": ("tp", "0", "0")}, "time has 101 samples but the net tp has 100"),
    ({"tp": ["a"] * 101}, {"xm1": ("tp", "0", "0")}, "net tp is not numeric"),
    ({"0": np.zeros(101)}, {"xm1": ("0", "0", "0")}, "net '0' is ground, so it takes no waveform"),
])
def test_largest_differences_rejects(nodes, devices, fault):
    with pytest.raises(MeasureError, match=fault):
        largest_differences(STRESS_TIME, nodes, devices)


def test_largest_differences_checks_time():
    with pytest.raises(MeasureError, match="time is not strictly increasing"):
        largest_differences(STRESS_TIME[::-1], {"d": np.zeros(101)}, {"xm1": ("d", "0", "0")})


def test_names_from_measure_are_public():
    shared = [name for name, value in vars(tank).items() if getattr(measure, name, None) is value]
    assert "check_trace" in shared
    assert not [name for name in shared if name.startswith("_") and not name.startswith("__")]


# DEVICES THAT ONLY VDD LIES ACROSS

RAIL_TIME = np.linspace(0.0, 1e-9, 101)


def rail_nodes(vdd=1.98):
    flat = np.full(RAIL_TIME.size, 0.0)
    return {"vdd": flat + vdd, "off": flat + vdd - 0.01, "low": flat + 0.004,
            "mid": flat + 0.02, "over": np.where(RAIL_TIME > 0.5e-9, vdd + 0.04, vdd),
            "below": np.where(RAIL_TIME > 0.5e-9, -0.03, 0.0)}


def test_an_off_switch_with_vdd_across_is_left_out():
    devices = {"xswitch": ("off", "0", "low"), "xmiller": ("mid", "low", "0")}
    counted = largest_differences(RAIL_TIME, rail_nodes(), devices)
    assert counted["vds"] == (pytest.approx(1.98 - 0.01 - 0.004), "xswitch")
    rails = largest_differences(RAIL_TIME, rail_nodes(), devices, supply="vdd")
    assert rails["vds"] == (pytest.approx(0.02 - 0.0), "xmiller")
    # the switch's gate at vss faces its drain at vdd, so its vgd is left out too
    assert rails["vgd"] == (pytest.approx(0.02 - 0.004), "xmiller")


@pytest.mark.parametrize("device, expected", [
    (("over", "0", "low"), 1.98 + 0.04 - 0.004),
    (("vdd", "0", "below"), 1.98 + 0.03),
])
def test_more_than_vdd_across_the_rails_still_counts(device, expected):
    result = largest_differences(RAIL_TIME, rail_nodes(), {"xstress": device}, supply="vdd")
    assert result["vds"] == (pytest.approx(expected), "xstress")


def test_a_device_off_the_rails_counts_at_any_voltage():
    nodes = rail_nodes()
    nodes["high"] = np.full(RAIL_TIME.size, 1.9)
    result = largest_differences(RAIL_TIME, nodes, {"xpair": ("high", "mid", "mid")}, supply="vdd")
    assert result["vds"] == (pytest.approx(1.88), "xpair")


def test_the_supply_net_must_have_a_waveform():
    with pytest.raises(MeasureError, match="the supply net vdd has no waveform"):
        largest_differences(RAIL_TIME, {"off": np.zeros(RAIL_TIME.size)},
                            {"xswitch": ("off", "0", "0")}, supply="vdd")
