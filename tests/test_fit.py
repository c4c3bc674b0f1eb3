import numpy as np
import pytest

from spalm import fit
from spalm.measure import MeasureError

# itune = 1.6 mA - 2.5 mA/V u + 0.4 mA/V^2 u^2 + 0.1 mA/V^3 u^3 with u = vtune - 0.7 V
COEFFICIENTS = [1.6e-3, -2.5e-3, 0.4e-3, 0.1e-3]
CENTRE = 0.7
VTUNES = [0.2, 0.45, 0.95, 1.2]
ITUNES = [2.9375e-3, 2.2484375e-3, 1.0015625e-3, 0.4625e-3]


# CUBIC ABOUT A CENTRE

def test_cubic_about_is_exact_through_four_points():
    assert fit.cubic_about(VTUNES, ITUNES, CENTRE) == pytest.approx(COEFFICIENTS, rel=1e-9,
                                                                    abs=1e-15)


def test_cubic_about_is_exact_through_more_points():
    # the centre itself as a fifth point, where the cubic is c0
    coefficients = fit.cubic_about(VTUNES + [0.7], ITUNES + [1.6e-3], CENTRE)
    assert coefficients == pytest.approx(COEFFICIENTS, rel=1e-9, abs=1e-15)


def test_cubic_about_moves_with_its_centre():
    # About 0.2 V, c0 is the value there and c1 the slope there:
    # -2.5 + 2 (0.4) (-0.5) + 3 (0.1) (0.25) = -2.825 mA/V, and c2 = 0.4 + 3 (0.1) (-0.5).
    coefficients = fit.cubic_about(VTUNES, ITUNES, 0.2)
    assert coefficients == pytest.approx([2.9375e-3, -2.825e-3, 0.25e-3, 0.1e-3], rel=1e-9,
                                         abs=1e-15)


def test_cubic_about_returns_plain_floats():
    assert all(type(value) is float for value in fit.cubic_about(VTUNES, ITUNES, CENTRE))


@pytest.mark.parametrize("x, y, centre, message", [
    ([0.2, 0.45, 0.45, 1.2], ITUNES, CENTRE, "3 distinct points, a cubic needs at least 4"),
    (VTUNES[:3], ITUNES[:3], CENTRE, "3 distinct points"),
    (VTUNES, ITUNES[:3], CENTRE, "4 abscissae but 3 ordinates"),
    (VTUNES, [2.9e-3, float("nan"), 1e-3, 0.5e-3], CENTRE, "fit ordinate holds NaN"),
    ([0.2, float("nan"), 0.95, 1.2], ITUNES, CENTRE, "fit abscissa holds NaN"),
    (VTUNES, ITUNES, float("nan"), "fit centre is not finite"),
    (VTUNES, ["a", "b", "c", "d"], CENTRE, "fit ordinate is not numeric"),
])
def test_cubic_about_rejects(x, y, centre, message):
    with pytest.raises(MeasureError, match=message):
        fit.cubic_about(x, y, centre)


# CUBIC AND SLOPE

def test_cubic_at_known_points():
    assert fit.cubic(COEFFICIENTS, -0.5) == pytest.approx(2.9375e-3, rel=1e-12)
    assert fit.cubic(COEFFICIENTS, 0.5) == pytest.approx(0.4625e-3, rel=1e-12)
    np.testing.assert_allclose(fit.cubic(COEFFICIENTS, np.array(VTUNES) - CENTRE), ITUNES,
                               rtol=1e-12)


def test_cubic_slope_at_known_points():
    # c1 + 2 c2 u + 3 c3 u^2, which differs at +-0.5 V only by the c2 term's sign
    assert fit.cubic_slope(COEFFICIENTS, 0.0) == pytest.approx(-2.5e-3, rel=1e-12)
    assert fit.cubic_slope(COEFFICIENTS, -0.5) == pytest.approx(-2.825e-3, rel=1e-12)
    assert fit.cubic_slope(COEFFICIENTS, 0.5) == pytest.approx(-2.025e-3, rel=1e-12)


def test_cubic_slope_matches_a_difference_of_the_cubic():
    step = 1e-6
    for u in (-0.4, 0.1, 0.3):
        difference = (fit.cubic(COEFFICIENTS, u + step) - fit.cubic(COEFFICIENTS, u - step)) / (
            2 * step)
        assert fit.cubic_slope(COEFFICIENTS, u) == pytest.approx(difference, rel=1e-8)


# LARGEST RESIDUAL

@pytest.mark.parametrize("errors, where", [
    ([0.0, 3e-6, 0.0, -5e-6], 1.2),
    ([0.0, -5e-6, 0.0, 3e-6], 0.45),
])
def test_largest_residual_picks_the_largest_magnitude(errors, where):
    measured = np.array(ITUNES) - np.array(errors)
    residual, at = fit.largest_residual(COEFFICIENTS, VTUNES, measured, CENTRE)
    assert residual == pytest.approx(5e-6, rel=1e-6)
    assert at == where


def test_largest_residual_of_an_exact_fit_is_zero():
    residual, _ = fit.largest_residual(COEFFICIENTS, VTUNES, ITUNES, CENTRE)
    assert residual == pytest.approx(0.0, abs=1e-18)


def test_largest_residual_uses_its_centre():
    # The same cubic taken about 0 V instead of 0.7 V is far from every point.
    residual, _ = fit.largest_residual(COEFFICIENTS, VTUNES, ITUNES, 0.0)
    assert residual > 1e-4


def test_largest_residual_rejects_nan():
    with pytest.raises(MeasureError, match="fit ordinate holds NaN"):
        fit.largest_residual(COEFFICIENTS, VTUNES, [1e-3, float("nan"), 1e-3, 1e-3], CENTRE)


@pytest.mark.parametrize("ordinates", [[1e-3], [1e-3, 2e-3, 3e-3]])
def test_largest_residual_rejects_mismatched_lengths(ordinates):
    with pytest.raises(MeasureError, match="abscissae"):
        fit.largest_residual(COEFFICIENTS, VTUNES, ordinates, CENTRE)


# SERIES R AND C

def test_series_rc_of_a_known_impedance():
    # 2 pF at 2.5 GHz is -31.83099 ohm
    resistance, capacitance = fit.series_rc(complex(40.0, -31.83098862), 2.5e9)
    assert resistance == pytest.approx(40.0, rel=1e-12)
    assert capacitance == pytest.approx(2e-12, rel=1e-8)


def test_series_rc_scales_with_frequency():
    # the same reactance at twice the frequency is half the capacitance
    _, capacitance = fit.series_rc(complex(40.0, -31.83098862), 5e9)
    assert capacitance == pytest.approx(1e-12, rel=1e-8)


@pytest.mark.parametrize("impedance, frequency, message", [
    (complex(40.0, 31.8), 2.5e9, "reactance is 31.8 ohm at 2.5 GHz, not capacitive"),
    (complex(40.0, 0.0), 2.5e9, "not capacitive"),
    (complex(0.0, -31.8), 2.5e9, "output resistance is 0, it must be above 0"),
    (complex(-5.0, -31.8), 2.5e9, "output resistance is -5"),
    (complex(40.0, -31.8), 0.0, "frequency is 0, it must be above 0"),
    (complex(float("nan"), -31.8), 2.5e9, "output resistance is not finite"),
])
def test_series_rc_rejects(impedance, frequency, message):
    with pytest.raises(MeasureError, match=message):
        fit.series_rc(impedance, frequency)


# OPEN-CIRCUIT SWING

def test_open_circuit_swing_with_a_short_capacitor():
    # a divider of 40 ohm into 50 ohm: 0.2 V across the load is 0.36 V open
    assert fit.open_circuit_swing(0.2, 40.0, 1.0, 50.0, 2.5e9) == pytest.approx(0.36, rel=1e-12)


def test_open_circuit_swing_with_a_known_capacitor():
    # |90 - j31.83099| = 95.46314 ohm, so 0.2 V loaded is 0.3818526 V open
    swing = fit.open_circuit_swing(0.2, 40.0, 2e-12, 50.0, 2.5e9)
    assert swing == pytest.approx(0.3818526, rel=1e-6)


def test_open_circuit_swing_falls_towards_the_divider_with_frequency():
    low = fit.open_circuit_swing(0.2, 40.0, 2e-12, 50.0, 1.25e9)
    high = fit.open_circuit_swing(0.2, 40.0, 2e-12, 50.0, 5e9)
    # |90 - j63.66198| and |90 - j15.91549| ohm
    assert low == pytest.approx(0.2 * 110.23995 / 50, rel=1e-6)
    assert high == pytest.approx(0.2 * 91.39641 / 50, rel=1e-6)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 40.0, 2e-12, 50.0, 2.5e9), "loaded swing"),
    ((0.2, -40.0, 2e-12, 50.0, 2.5e9), "output resistance"),
    ((0.2, 40.0, 0.0, 50.0, 2.5e9), "output capacitance"),
    ((0.2, 40.0, 2e-12, 0.0, 2.5e9), "load resistance"),
    ((0.2, 40.0, 2e-12, 50.0, -1.0), "frequency"),
    ((0.2, 40.0, 2e-12, 50.0, None), "frequency is not a number"),
])
def test_open_circuit_swing_rejects(arguments, message):
    with pytest.raises(MeasureError, match=message):
        fit.open_circuit_swing(*arguments)


# RELATIVE ERROR

@pytest.mark.parametrize("model, reference, expected", [
    (2.55e9, 2.5e9, 2.0),
    (2.45e9, 2.5e9, 2.0),
    (0.5, 0.4, 25.0),
    (0.4, 0.5, 20.0),
    (-2.1, -2.0, 5.0),
])
def test_error_pct_is_unsigned(model, reference, expected):
    assert fit.error_pct(model, reference) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, reference, message", [
    (1.0, 0.0, "reference figure is zero"),
    (float("nan"), 1.0, "model figure is not finite"),
    (1.0, None, "reference figure is not a number"),
])
def test_error_pct_rejects(model, reference, message):
    with pytest.raises(MeasureError, match=message):
        fit.error_pct(model, reference)


# INTERPOLATION

SWEEP = [0.15, 0.25, 0.35]
VALUES = [1.0, 3.0, 2.0]


@pytest.mark.parametrize("x, expected", [
    (0.2, 2.0),
    (0.3, 2.5),
    (0.275, 2.75),
    (0.15, 1.0),
    (0.35, 2.0),
])
def test_interpolate(x, expected):
    assert fit.interpolate(x, SWEEP, VALUES, "itail") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, xs, ys, message", [
    (0.1, SWEEP, VALUES, "itail: 0.1 lies outside the sampled 0.15 to 0.35"),
    (0.4, SWEEP, VALUES, "itail: 0.4 lies outside"),
    (0.2, [0.25, 0.15, 0.35], VALUES, "itail: abscissae are not strictly increasing"),
    (0.2, [0.15, 0.15, 0.35], VALUES, "not strictly increasing"),
    (0.2, SWEEP, VALUES[:2], "itail: 3 abscissae and 2 values"),
    (0.15, [0.15], [1.0], "itail: 1 abscissae and 1 values"),
    (float("nan"), SWEEP, VALUES, "itail point is not finite"),
    (0.2, SWEEP, [1.0, float("inf"), 2.0], "itail values holds NaN or infinity"),
])
def test_interpolate_rejects(x, xs, ys, message):
    with pytest.raises(MeasureError, match=message):
        fit.interpolate(x, xs, ys, "itail")
