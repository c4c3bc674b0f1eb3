import numpy as np

from spalm.measure import MeasureError, check_scalar

BOLTZMANN = 1.380649e-23


def leeson_dbc_hz(noise_current, loss, q, f0, offset, amplitude):
    """Single-sideband phase noise of a tank driven by white noise current.

    noise_current is the differential Norton noise across the tank in A/rtHz,
    loss its parallel conductance, amplitude the peak differential swing.
    Half of the noise near the carrier is phase noise, so
    L = (i / (G V))^2 (f0 / (2 Q fm))^2."""
    noise_current = check_scalar(noise_current, "noise current", minimum=0.0)
    loss = check_scalar(loss, "loss conductance", above=0.0)
    q = check_scalar(q, "loaded Q", above=0.0)
    f0 = check_scalar(f0, "carrier frequency", above=0.0)
    offset = check_scalar(offset, "offset", above=0.0)
    amplitude = check_scalar(amplitude, "amplitude", above=0.0)
    if noise_current == 0:
        raise MeasureError("noise current is zero, so the phase noise has no finite level")
    ratio = (noise_current / (loss * amplitude)) ** 2 * (f0 / (2 * q * offset)) ** 2
    return float(10 * np.log10(ratio))


def noise_factor(noise_current, loss, temperature):
    """Total tank noise over the loss conductance's own thermal noise."""
    noise_current = check_scalar(noise_current, "noise current", minimum=0.0)
    loss = check_scalar(loss, "loss conductance", above=0.0)
    temperature = check_scalar(temperature, "temperature", above=0.0)
    return noise_current ** 2 / (4 * BOLTZMANN * temperature * loss)


def fm_dbc_hz(sensitivity, noise_density, offset):
    """Phase noise from a slow input x that moves the frequency by K per unit of x.

    Narrow-band FM: the frequency noise K x in Hz/rtHz at offset fm gives
    L = (K x)^2 / (2 fm^2)."""
    sensitivity = check_scalar(sensitivity, "sensitivity")
    noise_density = check_scalar(noise_density, "noise density", minimum=0.0)
    offset = check_scalar(offset, "offset", above=0.0)
    frequency_noise = abs(sensitivity) * noise_density
    if frequency_noise == 0:
        raise MeasureError("zero frequency noise, so the phase noise has no finite level")
    return float(10 * np.log10(frequency_noise ** 2 / (2 * offset ** 2)))


def total_dbc_hz(terms):
    """Power sum of uncorrelated terms in dBc/Hz."""
    if not terms:
        raise MeasureError("no phase-noise terms")
    levels = [check_scalar(term, "phase-noise term") for term in terms]
    return float(10 * np.log10(np.sum(10 ** (np.asarray(levels) / 10))))


def common_mode_density(single, difference):
    """Common-mode noise of two nodes from one node's noise and their difference's.

    With a = c + r1 and b = c + r2 (r1, r2 alike and independent), a - b
    carries 2 r^2 and (a + b) / 2 carries c^2 + r^2 / 2 = a^2 - (a - b)^2 / 4."""
    single = check_scalar(single, "single-node noise", minimum=0.0)
    difference = check_scalar(difference, "difference noise", minimum=0.0)
    power = single ** 2 - difference ** 2 / 4
    if power < 0:
        raise MeasureError(
            f"difference noise {difference:.4g} is more than twice the single-node noise "
            f"{single:.4g}, so the two nodes are not alike")
    return float(np.sqrt(power))
