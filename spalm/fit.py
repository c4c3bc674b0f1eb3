import numpy as np

from spalm.measure import MeasureError, check_scalar, check_vector

ORDER = 3


def cubic_about(x, y, centre):
    """Coefficients c0..c3 of y = c0 + c1 u + c2 u^2 + c3 u^3 with u = x - centre.

    A least-squares fit, exact through four points."""
    x = check_vector(x, "fit abscissa")
    y = check_vector(y, "fit ordinate")
    centre = check_scalar(centre, "fit centre")
    if x.size != y.size:
        raise MeasureError(f"{x.size} abscissae but {y.size} ordinates")
    if np.unique(x).size <= ORDER:
        raise MeasureError(
            f"{np.unique(x).size} distinct points, a cubic needs at least {ORDER + 1}")
    highest_first = np.polyfit(x - centre, y, ORDER)
    return [float(c) for c in highest_first[::-1]]


def cubic(coefficients, u):
    c0, c1, c2, c3 = coefficients
    return c0 + u * (c1 + u * (c2 + u * c3))


def cubic_slope(coefficients, u):
    _, c1, c2, c3 = coefficients
    return c1 + u * (2 * c2 + 3 * u * c3)


def largest_residual(coefficients, x, y, centre):
    """Largest |fit - y| over the fitted points, with the x where it lies."""
    x = check_vector(x, "fit abscissa")
    y = check_vector(y, "fit ordinate")
    if x.size != y.size or x.size == 0:
        raise MeasureError(f"{x.size} abscissae but {y.size} ordinates")
    residuals = np.abs(cubic(coefficients, x - centre) - y)
    k = int(np.argmax(residuals))
    return float(residuals[k]), float(x[k])


def series_rc(impedance, frequency):
    """Series resistance and capacitance with the impedance's value at one frequency."""
    frequency = check_scalar(frequency, "frequency", above=0.0)
    resistance = check_scalar(np.real(impedance), "output resistance", above=0.0)
    reactance = check_scalar(np.imag(impedance), "output reactance")
    if reactance >= 0:
        raise MeasureError(
            f"the output reactance is {reactance:.4g} ohm at {frequency / 1e9:.4g} GHz, "
            "not capacitive, so it has no series capacitance")
    return resistance, -1 / (2 * np.pi * frequency * reactance)


def open_circuit_swing(loaded, resistance, capacitance, load, frequency):
    """Source swing behind a series R and C that gives the loaded swing across load.

    Each output side is a source behind the series R and C into its share of
    the load, so the ratio is |R + 1/(j w C) + R_load| / R_load."""
    loaded = check_scalar(loaded, "loaded swing", above=0.0)
    resistance = check_scalar(resistance, "output resistance", above=0.0)
    capacitance = check_scalar(capacitance, "output capacitance", above=0.0)
    load = check_scalar(load, "load resistance", above=0.0)
    frequency = check_scalar(frequency, "frequency", above=0.0)
    series = resistance + load + 1 / (2j * np.pi * frequency * capacitance)
    return loaded * abs(series) / load


def error_pct(model, reference):
    """Unsigned error of the model against the reference, in percent."""
    model = check_scalar(model, "model figure")
    reference = check_scalar(reference, "reference figure")
    if reference == 0:
        raise MeasureError("the reference figure is zero, so no relative error exists")
    return 100 * abs(model - reference) / abs(reference)


def interpolate(x, xs, ys, what):
    """Linear interpolation inside the sampled range only."""
    xs = check_vector(xs, f"{what} abscissae")
    ys = check_vector(ys, f"{what} values")
    x = check_scalar(x, f"{what} point")
    if xs.size != ys.size or xs.size < 2:
        raise MeasureError(f"{what}: {xs.size} abscissae and {ys.size} values")
    if np.any(np.diff(xs) <= 0):
        raise MeasureError(f"{what}: abscissae are not strictly increasing")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{what}: {x:g} lies outside the sampled {xs[0]:g} to {xs[-1]:g}")
    return float(np.interp(x, xs, ys))
