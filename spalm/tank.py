import numpy as np

from spalm.measure import MeasureError, _rising, _scalar, _trace, _vector


# SMALL-SIGNAL TANK

def resonance(frequency, conductance, susceptance, near=None):
    """Parallel resonance of a differential admittance G + jB.

    Returns the frequency where B rises through zero (the one closest to
    `near` when there are several), with G there and dB/df."""
    frequency, conductance = _trace(frequency, conductance)
    susceptance = _vector(susceptance, "susceptance")
    if susceptance.size != frequency.size:
        raise MeasureError(
            f"frequency has {frequency.size} points but the susceptance has {susceptance.size}")

    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size == 0:
        raise MeasureError("the susceptance never rises through zero, so no parallel resonance")
    if near is None:
        k = rising[0]
    else:
        near = _scalar(near, "near", above=0.0)
        centres = 0.5 * (frequency[rising] + frequency[rising + 1])
        k = rising[np.argmin(np.abs(centres - near))]

    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
    g0 = conductance[k] + share * (conductance[k + 1] - conductance[k])
    slope = (susceptance[k + 1] - susceptance[k]) / (frequency[k + 1] - frequency[k])
    return float(f0), float(g0), float(slope)


def loaded_q_and_loop_gain(frequency, conductance, susceptance, gm, near=None):
    """Loaded Q and small-signal loop gain of a cross-coupled LC tank.

    The admittance is taken across the tank with the pair in it, so its real
    part is the loss less gm/2. The pair's own gm (one device) puts it back."""
    gm = _scalar(gm, "gm", above=0.0)
    f0, g_net, slope = resonance(frequency, conductance, susceptance, near)
    g_loss = g_net + gm / 2
    if g_loss <= 0:
        raise MeasureError(f"tank loss of {g_loss:.4g} S is not positive")

    # dB/domega is 2C at a parallel resonance, so Q = omega0 C / G = f0 (dB/df) / 2G
    return {
        "f0": f0,
        "q": f0 * slope / (2 * g_loss),
        "loop_gain": gm / 2 / g_loss,
    }


# MILLER HEADROOM

def miller_margin(t, gate, drain, vth):
    """Smallest drain - gate + vth over the gate peaks, one per cycle.

    Positive means the Miller device is still saturated at its gate peak."""
    t, gate = _trace(t, gate)
    drain = _vector(drain, "drain")
    if drain.size != t.size:
        raise MeasureError(f"time has {t.size} samples but the drain has {drain.size}")
    vth = _scalar(vth, "vth")

    swing = gate - np.mean(gate)
    amplitude = np.ptp(swing) / 2
    if amplitude <= 0:
        raise MeasureError("the gate does not swing")
    crossings = _rising(t, swing, 0.0, amplitude / 4)
    if crossings.size < 2:
        raise MeasureError("fewer than one full gate cycle")
    bounds = np.searchsorted(t, crossings)
    peaks = [start + np.argmax(gate[start:stop]) for start, stop in zip(bounds[:-1], bounds[1:])]
    peaks = np.asarray(peaks, dtype=int)
    return float(np.min(drain[peaks] - gate[peaks] + vth))
