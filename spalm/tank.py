from collections.abc import Mapping

import numpy as np

from spalm.measure import (MeasureError, check_scalar, check_trace, check_vector,
                           rising_crossings)

GROUND = "0"
RAIL_TOLERANCE = 0.05    # V, a net this close to vdd or ground sits on that rail
OVER_SUPPLY = 0.005      # V, more than vdd across a device than this always counts


# SMALL-SIGNAL TANK

def resonance(frequency, conductance, susceptance, near=None):
    """Parallel resonance of a differential admittance G + jB.

    Returns the frequency where B rises through zero (the one closest to
    `near` when there are several), with G there and dB/df."""
    frequency, conductance = check_trace(frequency, conductance)
    susceptance = check_vector(susceptance, "susceptance")
    if susceptance.size != frequency.size:
        raise MeasureError(
            f"frequency has {frequency.size} points but the susceptance has {susceptance.size}")

    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size == 0:
        raise MeasureError("the susceptance never rises through zero, so no parallel resonance")
    if near is None:
        k = rising[0]
    else:
        near = check_scalar(near, "near", above=0.0)
        centres = 0.5 * (frequency[rising] + frequency[rising + 1])
        k = rising[np.argmin(np.abs(centres - near))]

    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
    g0 = conductance[k] + share * (conductance[k + 1] - conductance[k])
    slope = (susceptance[k + 1] - susceptance[k]) / (frequency[k + 1] - frequency[k])
    return float(f0), float(g0), float(slope)


def pair_conductance(y_low, coil_r):
    """Net negative conductance of the cross-coupled pair, gm/2 - gds/2.

    y_low is the real part of the tank admittance at a frequency where the
    Miller cell and the buffer are cut off by their capacitors, so only the
    coil's DC resistance and the pair remain across the tank."""
    y_low = check_scalar(y_low, "y_low")
    coil_r = check_scalar(coil_r, "coil_r", above=0.0)
    g_pair = 1 / coil_r - y_low
    if g_pair <= 0:
        raise MeasureError(
            f"the pair adds no negative conductance: y_low {y_low:.4g} S is not below "
            f"1/coil_r {1 / coil_r:.4g} S")
    return g_pair


def loaded_q_and_loop_gain(frequency, conductance, susceptance, g_pair, near=None):
    """Loaded Q and small-signal loop gain of a cross-coupled LC tank.

    The admittance is taken across the tank with the pair in it, so its real
    part at the resonance is the loss less g_pair."""
    g_pair = check_scalar(g_pair, "g_pair", above=0.0)
    f0, g_net, slope = resonance(frequency, conductance, susceptance, near)
    g_loss = g_net + g_pair
    if g_loss <= 0:
        raise MeasureError(f"tank loss of {g_loss:.4g} S is not positive")

    # dB/domega is 2C at a parallel resonance, so Q = omega0 C / G = f0 (dB/df) / 2G
    return {
        "f0": f0,
        "q": f0 * slope / (2 * g_loss),
        "loop_gain": g_pair / g_loss,
    }


def tank_at_carrier(frequency, conductance, susceptance, g_pair, inductance, carrier):
    """Loss, loop gain and loaded Q of the tank at the oscillation frequency.

    Loss and loop gain are read at the small-signal resonance nearest the
    carrier. The limiting Miller pair runs the oscillator well above that
    resonance, so the capacitance is the one that resonates the tank coil at
    the carrier, and Q = omega0 C / G = 1 / (omega0 L G)."""
    inductance = check_scalar(inductance, "tank coil inductance", above=0.0)
    carrier = check_scalar(carrier, "carrier frequency", above=0.0)
    small_signal = loaded_q_and_loop_gain(frequency, conductance, susceptance, g_pair,
                                          near=carrier)
    loss = g_pair / small_signal["loop_gain"]
    omega = 2 * np.pi * carrier
    capacitance = 1 / (omega ** 2 * inductance)
    return {
        "f_small_signal": small_signal["f0"],
        "loss": loss,
        "loop_gain": small_signal["loop_gain"],
        "capacitance": capacitance,
        "q": omega * capacitance / loss,
    }


# MILLER DEVICE

def miller_vds_at_peak(t, gate, drain, source):
    """Smallest drain - source voltage over the gate peaks, one per cycle."""
    t = _time(t)
    gate = _same_length(t, gate, "gate")
    drain = _same_length(t, drain, "drain")
    source = _same_length(t, source, "source")

    swing = gate - np.mean(gate)
    amplitude = np.ptp(swing) / 2
    if amplitude <= 0:
        raise MeasureError("the gate does not swing")
    crossings = rising_crossings(t, swing, 0.0, amplitude / 4)
    if crossings.size < 2:
        raise MeasureError("fewer than one full gate cycle")
    bounds = np.searchsorted(t, crossings)
    peaks = np.array([start + np.argmax(gate[start:stop])
                      for start, stop in zip(bounds[:-1], bounds[1:])], dtype=int)
    return float(np.min(drain[peaks] - source[peaks]))


def tail_headroom(t, drain, vdsat):
    """Smallest drain voltage of a grounded-source tail device less its vdsat."""
    drain = _same_length(_time(t), drain, "drain")
    vdsat = check_scalar(vdsat, "vdsat", above=0.0)
    return float(np.min(drain) - vdsat)


# DEVICE STRESS

def largest_differences(t, nodes, devices, supply=None):
    """Largest |vds|, |vgs| and |vgd| over time and devices.

    nodes maps a net to its waveform and devices maps a device to its
    (drain, gate, source) nets. Returns {"vds": (volts, device), ...}.
    With supply, the name of the vdd net, a sample is left out where the two
    terminals sit on the two rails with no more than vdd between them, so
    that a device that only vdd itself lies across (an off switch, a gate at
    a rail) does not count."""
    t = _time(t)
    if not isinstance(nodes, Mapping) or not isinstance(devices, Mapping):
        raise MeasureError("nodes and devices must each map names, to waveforms and to nets")
    waveforms = {GROUND: np.zeros(t.size)}
    for net, values in nodes.items():
        if net == GROUND:
            raise MeasureError(f"net '{GROUND}' is ground, so it takes no waveform")
        waveforms[net] = _same_length(t, values, f"net {net}")
    if not devices:
        raise MeasureError("no devices")
    if supply is not None and supply not in waveforms:
        raise MeasureError(f"the supply net {supply} has no waveform")

    largest = {"vds": (-1.0, None), "vgs": (-1.0, None), "vgd": (-1.0, None)}
    for device, terminals in devices.items():
        if not isinstance(terminals, (tuple, list)) or len(terminals) != 3:
            raise MeasureError(
                f"device {device} must name three nets (drain, gate, source), got {terminals!r}")
        missing = [net for net in terminals if net not in waveforms]
        if missing:
            raise MeasureError(
                f"device {device} names nets without a waveform: {', '.join(map(str, missing))}")
        drain, gate, source = (waveforms[net] for net in terminals)
        for name, high, low in (("vds", drain, source), ("vgs", gate, source),
                                ("vgd", gate, drain)):
            difference = np.abs(high - low)
            if supply is not None:
                difference = np.where(_across_rails(high, low, waveforms[supply]), 0.0,
                                      difference)
            value = float(np.max(difference))
            if value > largest[name][0]:
                largest[name] = (value, device)
    return largest


def _across_rails(one, other, vdd):
    """Samples at which one net is at vdd and the other at ground, or the other way round,
    with no more than vdd between them."""
    on_rails = ((np.abs(one - vdd) <= RAIL_TOLERANCE) & (np.abs(other) <= RAIL_TOLERANCE)) | \
               ((np.abs(other - vdd) <= RAIL_TOLERANCE) & (np.abs(one) <= RAIL_TOLERANCE))
    return on_rails & (np.abs(one - other) <= vdd + OVER_SUPPLY)


# HELPERS

def _time(t):
    return check_trace(t, np.zeros(np.size(t)))[0]


def _same_length(t, values, what):
    values = check_vector(values, what)
    if values.size != t.size:
        raise MeasureError(f"time has {t.size} samples but the {what} has {values.size}")
    return values

