import numpy as np
import pytest

from spalm.measure import MeasureError
from spalm.phase_noise import (BOLTZMANN, common_mode_density, fm_dbc_hz, leeson_dbc_hz,
                               noise_factor, total_dbc_hz)


# LEESON

def test_leeson_of_a_noiseless_tank_matches_the_textbook_form():
    # Only the loss conductance's own noise, so F = 1 and the textbook form
    # 2 F k T / Psig (f0 / 2 Q fm)^2 with Psig = V^2 G / 2 must agree.
    temperature, loss, amplitude, q, f0, offset = 300.0, 2e-3, 0.6, 3.0, 2.5e9, 1e6
    noise = np.sqrt(4 * BOLTZMANN * temperature * loss)
    power = amplitude ** 2 * loss / 2
    expected = 10 * np.log10(2 * BOLTZMANN * temperature / power * (f0 / (2 * q * offset)) ** 2)
    assert leeson_dbc_hz(noise, loss, q, f0, offset, amplitude) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-114.0, abs=0.05)


def test_leeson_scales_as_expected():
    base = leeson_dbc_hz(1e-11, 2e-3, 3.0, 2.5e9, 1e6, 0.6)
    # twice the amplitude, or twice the offset: 6 dB less
    assert leeson_dbc_hz(1e-11, 2e-3, 3.0, 2.5e9, 1e6, 1.2) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson_dbc_hz(1e-11, 2e-3, 3.0, 2.5e9, 2e6, 0.6) == pytest.approx(base - 6.0206, abs=1e-3)
    # twice the noise current: 6 dB more
    assert leeson_dbc_hz(2e-11, 2e-3, 3.0, 2.5e9, 1e6, 0.6) == pytest.approx(base + 6.0206, abs=1e-3)
    # twice the Q: 6 dB less
    assert leeson_dbc_hz(1e-11, 2e-3, 6.0, 2.5e9, 1e6, 0.6) == pytest.approx(base - 6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 2e-3, 3, 2.5e9, 1e6, 0.6), "noise current is zero"),
    ((-1e-11, 2e-3, 3, 2.5e9, 1e6, 0.6), "noise current"),
    ((1e-11, 0.0, 3, 2.5e9, 1e6, 0.6), "loss conductance"),
    ((1e-11, 2e-3, 3, 2.5e9, 0.0, 0.6), "offset"),
    ((1e-11, 2e-3, 3, 2.5e9, 1e6, float("nan")), "amplitude"),
    ((1e-11, 2e-3, "three", 2.5e9, 1e6, 0.6), "loaded Q"),
])
def test_leeson_rejects(arguments, message):
    with pytest.raises(MeasureError, match=message):
        leeson_dbc_hz(*arguments)


def test_noise_factor():
    loss, temperature = 2e-3, 300.0
    thermal = 4 * BOLTZMANN * temperature * loss
    assert noise_factor(np.sqrt(thermal), loss, temperature) == pytest.approx(1.0)
    assert noise_factor(np.sqrt(3 * thermal), loss, temperature) == pytest.approx(3.0)


# NARROW-BAND FM

def test_fm_term_of_a_known_modulation():
    # 235 MHz per unit of relative tail current and 2.1e-7 /rtHz of relative
    # noise: 49.35 Hz/rtHz of frequency noise, so 2435 / (2 (1e6)^2).
    assert fm_dbc_hz(235e6, 2.1e-7, 1e6) == pytest.approx(10 * np.log10(49.35 ** 2 / 2e12), abs=1e-6)
    assert fm_dbc_hz(235e6, 2.1e-7, 1e6) == pytest.approx(-89.14, abs=0.01)


def test_fm_term_ignores_the_sign_of_the_sensitivity():
    assert fm_dbc_hz(-250e6, 2e-8, 1e6) == pytest.approx(fm_dbc_hz(250e6, 2e-8, 1e6))
    # twice the sensitivity is 6 dB more, twice the offset 6 dB less
    assert fm_dbc_hz(500e6, 2e-8, 1e6) - fm_dbc_hz(250e6, 2e-8, 1e6) == pytest.approx(6.0206, abs=1e-3)
    assert fm_dbc_hz(250e6, 2e-8, 2e6) - fm_dbc_hz(250e6, 2e-8, 1e6) == pytest.approx(-6.0206, abs=1e-3)


def test_fm_term_rejects_zero_and_garbage():
    with pytest.raises(MeasureError, match="zero frequency noise"):
        fm_dbc_hz(0.0, 2e-8, 1e6)
    with pytest.raises(MeasureError, match="noise density"):
        fm_dbc_hz(250e6, -2e-8, 1e6)
    with pytest.raises(MeasureError, match="offset"):
        fm_dbc_hz(250e6, 2e-8, 0.0)


# SUMS

@pytest.mark.parametrize("terms", [[-110.0, -100.0, -120.0], [-120.0, -100.0, -110.0]])
def test_total_of_unequal_terms_in_either_order(terms):
    expected = 10 * np.log10(1e-11 + 1e-10 + 1e-12)
    assert total_dbc_hz(terms) == pytest.approx(expected, abs=1e-9)
    assert total_dbc_hz(terms) == pytest.approx(-99.547, abs=1e-3)


def test_total_of_two_equal_terms_is_3_db_up():
    assert total_dbc_hz([-110.0, -110.0]) == pytest.approx(-106.9897, abs=1e-4)


def test_total_rejects_nothing_and_garbage():
    with pytest.raises(MeasureError, match="no phase-noise terms"):
        total_dbc_hz([])
    with pytest.raises(MeasureError, match="not finite"):
        total_dbc_hz([-110.0, float("inf")])


def test_common_mode_of_two_gates():
    # common 3 nV, each gate's own 4 nV: one gate carries 5 nV, the
    # difference 4 sqrt(2) nV, the common mode sqrt(9 + 8) nV
    single, difference = 5e-9, 4e-9 * np.sqrt(2)
    assert common_mode_density(single, difference) == pytest.approx(np.sqrt(9 + 8) * 1e-9)
    assert common_mode_density(3e-9, 0.0) == pytest.approx(3e-9)


def test_common_mode_rejects_a_difference_larger_than_two_gates_allow():
    with pytest.raises(MeasureError, match="not alike"):
        common_mode_density(1e-9, 3e-9)
