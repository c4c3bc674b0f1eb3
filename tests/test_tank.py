import numpy as np
import pytest

from spalm.measure import MeasureError
from spalm.tank import loaded_q_and_loop_gain, miller_margin, resonance


# PARALLEL RLC WITH A NEGATIVE CONDUCTANCE

def tank_admittance(frequency, g_loss, capacitance, inductance, gm):
    omega = 2 * np.pi * frequency
    y = g_loss - gm / 2 + 1j * (omega * capacitance - 1 / (omega * inductance))
    return y.real, y.imag


def test_resonance_and_q_of_a_known_tank():
    inductance, capacitance, g_loss, gm = 8e-9, 0.5e-12, 2e-3, 8e-3
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    frequency = np.linspace(1.5e9, 4.5e9, 3001)
    yre, yim = tank_admittance(frequency, g_loss, capacitance, inductance, gm)

    result = loaded_q_and_loop_gain(frequency, yre, yim, gm)

    assert result["f0"] == pytest.approx(f0, rel=1e-4)
    assert result["q"] == pytest.approx(2 * np.pi * f0 * capacitance / g_loss, rel=1e-2)
    assert result["loop_gain"] == pytest.approx(2.0, rel=1e-6)


def test_loop_gain_counts_half_of_one_device_gm():
    frequency = np.linspace(1.5e9, 4.5e9, 601)
    yre, yim = tank_admittance(frequency, 3e-3, 0.5e-12, 8e-9, 3e-3)
    result = loaded_q_and_loop_gain(frequency, yre, yim, 3e-3)
    assert result["loop_gain"] == pytest.approx(0.5, rel=1e-6)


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
    yre, yim = tank_admittance(frequency, 1e-3, 0.5e-12, 8e-9, 4e-3)
    with pytest.raises(MeasureError, match="not positive"):
        loaded_q_and_loop_gain(frequency, yre - 1e-3, yim, 1e-3)


def test_small_signal_input_checks():
    frequency = np.linspace(1.5e9, 4.5e9, 11)
    with pytest.raises(MeasureError):
        resonance(frequency, np.zeros(11), np.zeros(10))
    with pytest.raises(MeasureError):
        loaded_q_and_loop_gain(frequency, np.zeros(11), np.linspace(-1, 1, 11), -1e-3)


# MILLER MARGIN

def test_margin_is_taken_at_the_gate_peak():
    t = np.arange(0, 4e-9, 1e-12)
    omega = 2 * np.pi * 2.5e9
    gate = 1.2 + 0.3 * np.sin(omega * t)
    # the drain is lowest a quarter period after the gate peak, so the
    # drain minimum alone would give 0.1 V less than the margin at the peak
    drain = 1.4 - 0.4 * np.sin(omega * t - np.pi / 4)
    expected = 1.4 - 0.4 * np.sin(np.pi / 4) - 1.5 + 0.7
    assert miller_margin(t, gate, drain, 0.7) == pytest.approx(expected, abs=2e-3)


def test_margin_sign_follows_drain_below_gate():
    t = np.arange(0, 4e-9, 1e-12)
    gate = 1.2 + 0.3 * np.sin(2 * np.pi * 2.5e9 * t)
    drain = 1.4 - 0.3 * np.sin(2 * np.pi * 2.5e9 * t)
    assert miller_margin(t, gate, drain, 0.2) == pytest.approx(1.1 - 1.5 + 0.2, abs=2e-3)
    assert miller_margin(t, drain, gate, 0.2) == pytest.approx(0.9 - 1.7 + 0.2, abs=2e-3)


def test_margin_of_a_flat_gate_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="does not swing"):
        miller_margin(t, np.full(t.size, 1.2), np.full(t.size, 1.5), 0.7)


def test_margin_input_checks():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        miller_margin(t, np.sin(t * 1e10), np.zeros(t.size - 1), 0.7)
