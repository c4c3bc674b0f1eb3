import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def check_vector(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return array


def check_trace(t, v):
    t = check_vector(t, "time")
    v = check_vector(v, "signal")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples but the signal has {v.size}")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, at least two are needed")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def check_sequence(values):
    values = check_vector(values, "values")
    if values.size < 2:
        raise MeasureError(f"{values.size} values, at least two are needed")
    return values


def check_scalar(value, what, minimum=None, above=None, below=None):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    if minimum is not None and value < minimum:
        raise MeasureError(f"{what} is {value:g}, it must be at least {minimum:g}")
    if above is not None and value <= above:
        raise MeasureError(f"{what} is {value:g}, it must be above {above:g}")
    if below is not None and value >= below:
        raise MeasureError(f"{what} is {value:g}, it must be below {below:g}")
    return value


# CROSSINGS

def rising_crossings(t, v, level=0.0, hysteresis=0.0):
    t, v = check_trace(t, v)
    level = check_scalar(level, "level")
    hysteresis = check_scalar(hysteresis, "hysteresis", minimum=0.0)
    return _rising(t, v, level, hysteresis)


def falling_crossings(t, v, level=0.0, hysteresis=0.0):
    t, v = check_trace(t, v)
    level = check_scalar(level, "level")
    hysteresis = check_scalar(hysteresis, "hysteresis", minimum=0.0)
    return _rising(t, -v, -level, hysteresis)


def _rising(t, v, level, hysteresis):
    below = v < level - hysteresis
    above = v >= level + hysteresis
    events = np.flatnonzero(below | above)
    if events.size < 2:
        return np.empty(0)

    # Count the first sample at level + h after one below level - h, but
    # report the last plain crossing of level before that sample.
    armed = below[events]
    counted = events[1:][armed[:-1] & ~armed[1:]]
    pairs = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    left = pairs[np.searchsorted(pairs, counted - 1, side="right") - 1]
    return t[left] + (level - v[left]) * (t[left + 1] - t[left]) / (v[left + 1] - v[left])


def _zero_crossings(t, v):
    return np.sort(np.concatenate([_rising(t, v, 0.0, 0.0), _rising(t, -v, 0.0, 0.0)]))


# FREQUENCY AND AMPLITUDE

def frequency(t, v, level=0.0, hysteresis=0.0):
    crossings = rising_crossings(t, v, level, hysteresis)
    if crossings.size < 3:
        raise MeasureError(
            f"{crossings.size} rising crossings of {level:g} V, at least three are needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def settled_frequency(t, v, max_drift, hysteresis=0.0):
    """Mean frequency from the rising zero crossings, with its drift.

    The drift is the second half's frequency less the first half's, as a
    share of the mean, with the halves split at the middle of the trace."""
    t, v = check_trace(t, v)
    max_drift = check_scalar(max_drift, "max_drift", above=0.0)
    hysteresis = check_scalar(hysteresis, "hysteresis", minimum=0.0)

    crossings = _rising(t, v, 0.0, hysteresis)
    middle = 0.5 * (t[0] + t[-1])
    halves = {"first": crossings[crossings <= middle], "second": crossings[crossings > middle]}
    rates = {}
    for name, half in halves.items():
        if half.size < 3:
            raise MeasureError(
                f"{half.size} rising crossings in the {name} half of the trace, "
                "at least three are needed")
        rates[name] = (half.size - 1) / (half[-1] - half[0])

    mean = (crossings.size - 1) / (crossings[-1] - crossings[0])
    drift = (rates["second"] - rates["first"]) / mean
    if abs(drift) > max_drift:
        raise MeasureError(
            f"not settled: the frequency moved from {rates['first'] / 1e9:.6g} GHz in the first "
            f"half to {rates['second'] / 1e9:.6g} GHz in the second ({drift:+.3%}, "
            f"limit {max_drift:.3%})")
    return float(mean), float(drift)


def cycle_amplitudes(t, v, level=0.0, hysteresis=0.0):
    crossings = rising_crossings(t, v, level, hysteresis)
    if crossings.size < 3:
        raise MeasureError(
            f"{max(crossings.size - 1, 0)} full cycles about {level:g} V, "
            "at least two are needed")
    return _cycle_amplitudes(np.asarray(t, dtype=float), np.asarray(v, dtype=float), crossings)


def _cycle_amplitudes(t, v, crossings):
    bounds = np.searchsorted(t, crossings)
    return np.array([np.ptp(v[start:stop]) / 2 for start, stop in zip(bounds[:-1], bounds[1:])])


def peak_amplitude(t, v, level=0.0, hysteresis=0.0):
    return float(np.mean(cycle_amplitudes(t, v, level, hysteresis)))


# ENVELOPE AND START-UP

def envelope(t, v):
    t, v = check_trace(t, v)
    crossings = _zero_crossings(t, v)
    if crossings.size == 0:
        raise MeasureError("the signal has no zero crossing")
    if crossings.size == 1:
        raise MeasureError("the signal has one zero crossing, so no full half cycle")
    return _half_cycle_peaks(t, v, crossings)


def _half_cycle_peaks(t, v, crossings):
    bounds = np.searchsorted(t, crossings)
    peaks = np.array([start + np.argmax(np.abs(v[start:stop]))
                      for start, stop in zip(bounds[:-1], bounds[1:]) if stop > start], dtype=int)
    return t[peaks], np.abs(v[peaks])


def settled_amplitude(t_env, a_env, window, tolerance=0.05):
    t_env, a_env = check_trace(t_env, a_env)
    window = check_scalar(window, "window", above=0.0)
    tolerance = check_scalar(tolerance, "tolerance", above=0.0, below=1.0)

    end = t_env[-1]
    last = a_env[t_env > end - window]
    before = a_env[(t_env > end - 2 * window) & (t_env <= end - window)]
    for name, points in (("last", last), ("preceding", before)):
        if points.size < 3:
            raise MeasureError(
                f"{points.size} envelope points in the {name} window of {window:.4g} s, "
                "at least three are needed")

    amplitude = float(np.mean(last))
    if amplitude <= 0:
        raise MeasureError("not settled: the envelope is zero in the last window")
    spread = float(np.max(np.abs(last - amplitude))) / amplitude
    if spread > tolerance:
        raise MeasureError(
            f"not settled: the envelope in the last {window:.4g} s strays {spread:.1%} "
            f"from its mean of {amplitude:.4g} V (tolerance {tolerance:.1%})")
    drift = abs(float(np.mean(before)) - amplitude) / amplitude
    if drift > tolerance:
        raise MeasureError(
            f"not settled: the mean envelope moved {drift:.1%} between the last two windows "
            f"of {window:.4g} s (tolerance {tolerance:.1%})")
    return amplitude


def quiet_until(t, v, t_release, limit):
    """Largest |v| up to t_release, which must stay below limit."""
    t, v = check_trace(t, v)
    t_release = check_scalar(t_release, "t_release")
    limit = check_scalar(limit, "limit", above=0.0)
    if not t[0] <= t_release <= t[-1]:
        raise MeasureError(
            f"t_release {t_release:.4g} s lies outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")

    before = np.flatnonzero(t <= t_release)
    if before.size < 2:
        raise MeasureError(
            f"{before.size} samples up to t_release {t_release:.4g} s, at least two are needed")
    k = before[np.argmax(np.abs(v[before]))]
    largest = float(abs(v[k]))
    if largest >= limit:
        raise MeasureError(
            f"not quiet before release: |signal| reaches {largest:.4g} V at {t[k]:.4g} s, "
            f"before t_release {t_release:.4g} s (limit {limit:.4g} V)")
    return largest


def t90(t, v, t_release, window, min_amplitude, tolerance=0.05):
    t, v = check_trace(t, v)
    t_release = check_scalar(t_release, "t_release")
    window = check_scalar(window, "window", above=0.0)
    min_amplitude = check_scalar(min_amplitude, "min_amplitude", minimum=0.0)
    if not t[0] <= t_release <= t[-1]:
        raise MeasureError(
            f"t_release {t_release:.4g} s lies outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    if t[-1] - t_release < 2 * window:
        raise MeasureError(
            f"{t[-1] - t_release:.4g} s of data after t_release, "
            f"at least two windows of {window:.4g} s are needed")

    # Check the end amplitude before settling, because a dead kick leaves a
    # settled numerical residue that would otherwise give a t90 near zero.
    crossings = _zero_crossings(t, v)
    if crossings.size < 2:
        raise MeasureError(
            f"oscillator did not start: no full half cycle, end amplitude 0 V "
            f"is below min_amplitude {min_amplitude:.3g} V")
    t_env, a_env = _half_cycle_peaks(t, v, crossings)
    end = a_env[t_env > t[-1] - window]
    end_amplitude = float(np.mean(end)) if end.size else 0.0
    if end.size == 0 or end_amplitude < min_amplitude:
        raise MeasureError(
            f"oscillator did not start: end amplitude {end_amplitude:.3g} V "
            f"is below min_amplitude {min_amplitude:.3g} V")

    amplitude = settled_amplitude(t_env, a_env, window, tolerance)
    threshold = 0.9 * amplitude
    low = np.flatnonzero((t_env >= t_release) & (a_env < threshold))
    if low.size == 0:
        raise MeasureError(
            "not quiet before release: the envelope stays above 90% of its end amplitude "
            "from t_release on, so the oscillator was already running")
    k = low[-1]
    if k == a_env.size - 1:
        raise MeasureError("not settled: the envelope ends below 90% of its end amplitude")
    rise = t_env[k] + (threshold - a_env[k]) * (t_env[k + 1] - t_env[k]) / (a_env[k + 1] - a_env[k])
    return float(rise - t_release)


# NOISE

def less_in_power(total, excluded, what="noise"):
    """A noise density with a share of it taken out, the two adding in power."""
    total = check_scalar(total, f"{what} total", minimum=0.0)
    excluded = check_scalar(excluded, f"{what} excluded share", minimum=0.0)
    if excluded >= total:
        raise MeasureError(
            f"{what}: the excluded share {excluded:.4g} is not below the total {total:.4g}")
    return float(np.sqrt(total ** 2 - excluded ** 2))


# AVERAGES

def time_average(t, v):
    """Mean of v over time by the trapezoid rule, for uneven time steps."""
    t, v = check_trace(t, v)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


# SWEEP FIGURES

def off_sign_steps(values):
    values = check_sequence(values)
    steps = np.diff(values)
    direction = np.sign(values[-1] - values[0])
    if direction == 0:
        return int(steps.size)
    return int(np.count_nonzero(direction * steps <= 0))


def smallest_step(values, direction):
    values = check_sequence(values)
    if isinstance(direction, bool) or not np.isscalar(direction) or direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, got {direction!r}")
    return float(np.min(direction * np.diff(values)))


def band(frequencies):
    frequencies = check_vector(frequencies, "frequencies")
    if frequencies.size == 0:
        raise MeasureError("no frequencies")
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    low = float(np.min(frequencies))
    high = float(np.max(frequencies))
    return low, high, high / low


# SILENCE

def is_silent(t, v, min_amplitude, min_cycles, decay_tolerance=0.2):
    t, v = check_trace(t, v)
    min_amplitude = check_scalar(min_amplitude, "min_amplitude", above=0.0)
    cycles = check_scalar(min_cycles, "min_cycles", minimum=1.0)
    if cycles != int(cycles):
        raise MeasureError(f"min_cycles must be a whole number, got {min_cycles!r}")
    min_cycles = int(cycles)
    decay_tolerance = check_scalar(decay_tolerance, "decay_tolerance", minimum=0.0, below=1.0)

    crossings = _rising(t, v, 0.0, min_amplitude / 2)
    if crossings.size < max(min_cycles, 3):
        return True
    amplitudes = _cycle_amplitudes(t, v, crossings)
    if np.mean(amplitudes) < min_amplitude:
        return True

    quarter = max(1, amplitudes.size // 4)
    first = np.mean(amplitudes[:quarter])
    last = np.mean(amplitudes[-quarter:])
    return bool(last < (1 - decay_tolerance) * first)


# EVENTS AND WINDOWS

def crossing(t, v, level, rising=True, after=None):
    """First time v crosses level in the given direction, after the given time."""
    t, v = check_trace(t, v)
    level = check_scalar(level, "level")
    after = t[0] if after is None else check_scalar(after, "after")
    signed = v - level if rising else level - v
    hits = np.flatnonzero((signed[:-1] < 0) & (signed[1:] >= 0) & (t[1:] > after))
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V after {after:.4g} s")
    k = hits[0]
    return float(t[k] - signed[k] * (t[k + 1] - t[k]) / (signed[k + 1] - signed[k]))


def oscillation_start(t, v, level, after):
    """Time at which the half-cycle envelope of v first reaches level after the given time,
    interpolated between the peaks on either side."""
    t, v = check_trace(t, v)
    level = check_scalar(level, "level", above=0.0)
    after = check_scalar(after, "after")
    crossings = _zero_crossings(t, v)
    if crossings.size < 2:
        raise MeasureError("the oscillation never starts: fewer than two zero crossings")
    t_env, a_env = _half_cycle_peaks(t, v, crossings)
    later = np.flatnonzero((t_env > after) & (a_env >= level))
    if later.size == 0:
        raise MeasureError(f"the oscillation never reaches {level:.4g} V after {after:.4g} s")
    k = later[0]
    if k == 0 or t_env[k - 1] <= after:
        return float(t_env[k])
    return float(t_env[k - 1] + (level - a_env[k - 1]) * (t_env[k] - t_env[k - 1])
                 / (a_env[k] - a_env[k - 1]))


def window_error(t, v, reference, start, length, hysteresis=0.0):
    """Frequency over [start, start + length] as a share off the reference frequency."""
    t, v = check_trace(t, v)
    reference = check_scalar(reference, "reference frequency", above=0.0)
    start = check_scalar(start, "window start")
    length = check_scalar(length, "window length", above=0.0)
    if start < t[0] or start + length > t[-1]:
        raise MeasureError(
            f"window {start:.6g} to {start + length:.6g} s lies outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    keep = (t >= start) & (t <= start + length)
    return frequency(t[keep], v[keep], 0.0, hysteresis) / reference - 1


def largest_window_error(t, v, reference, first, last, length, step, hysteresis=0.0):
    """The signed error of largest size over windows that start from first to last, each step
    apart, with the start of that window."""
    first = check_scalar(first, "first window start")
    last = check_scalar(last, "last window start")
    step = check_scalar(step, "window step", above=0.0)
    if last < first:
        raise MeasureError(f"last window start {last:.6g} s is before the first {first:.6g} s")
    starts = first + step * np.arange(int(np.floor((last - first) / step + 1e-9)) + 1)
    errors = [window_error(t, v, reference, start, length, hysteresis) for start in starts]
    k = int(np.argmax(np.abs(errors)))
    return float(errors[k]), float(starts[k])
