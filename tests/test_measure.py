import re

import numpy as np
import pytest

from spalm import measure
from spalm.measure import MeasureError

F_VCO = 2.5e9
PERIOD = 1 / F_VCO


def uniform_time(stop, step=1e-12):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def jittered_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(1e-12, 2e-12, int(stop / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def sine(t, amplitude, frequency=F_VCO, phase=0.3, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def pulse_train(t, period, high, edge, cycles):
    corners_t, corners_v = [], []
    for k in range(cycles):
        start = k * period
        corners_t += [start, start + edge, start + high, start + high + edge]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    return np.interp(t, corners_t, corners_v)


# FREQUENCY

def test_frequency_with_offset():
    t = uniform_time(20e-9)
    v = sine(t, 0.3, offset=0.6)
    assert measure.frequency(t, v, level=0.6) == pytest.approx(F_VCO, rel=1e-4)
    assert measure.frequency(t, v, level=0.6, hysteresis=0.05) == pytest.approx(F_VCO, rel=1e-4)


def test_frequency_non_uniform_grid():
    t = jittered_time(20e-9)
    v = sine(t, 0.2, frequency=2.437e9, phase=1.1)
    assert measure.frequency(t, v) == pytest.approx(2.437e9, rel=1e-4)


def test_frequency_level_outside_swing():
    t = uniform_time(5e-9)
    with pytest.raises(MeasureError, match="0 rising crossings of 0 V, at least three"):
        measure.frequency(t, sine(t, 0.3, offset=0.6))


def test_edges_not_swapped():
    t = uniform_time(4e-9)
    v = pulse_train(t, PERIOD, high=0.3 * PERIOD, edge=20e-12, cycles=10)
    starts = np.arange(10) * PERIOD

    np.testing.assert_allclose(measure.rising_crossings(t, v, 0.5), starts + 10e-12, atol=1e-15)
    np.testing.assert_allclose(measure.falling_crossings(t, v, 0.5), starts + 130e-12, atol=1e-15)
    assert measure.frequency(t, v, 0.5) == pytest.approx(F_VCO, rel=1e-9)


def test_hysteresis_rejects_ripple():
    t = uniform_time(10e-9)
    v = sine(t, 1.0, phase=-np.pi / 2) + 0.05 * np.sin(2 * np.pi * 40 * F_VCO * t)
    cycles = 25

    assert measure.rising_crossings(t, v).size > cycles
    assert measure.rising_crossings(t, v, hysteresis=0.2).size == cycles
    assert measure.falling_crossings(t, v, hysteresis=0.2).size == cycles
    assert measure.frequency(t, v, hysteresis=0.2) == pytest.approx(F_VCO, rel=1e-6)


def test_hysteresis_reports_last_crossing():
    t = uniform_time(350e-12)
    v = np.interp(t, [0, 100e-12, 150e-12, 250e-12, 350e-12], [-1.0, 0.05, -0.5, 1.0, -1.0])
    second = 150e-12 + 100e-12 * 0.5 / 1.5

    np.testing.assert_allclose(measure.rising_crossings(t, v), [100e-12 / 1.05, second],
                               atol=1e-16)
    np.testing.assert_allclose(measure.rising_crossings(t, v, hysteresis=0.1), [second],
                               atol=1e-16)


# SETTLED FREQUENCY

def chirp(t, f_start, f_stop, amplitude=0.3):
    rate = (f_stop - f_start) / (t[-1] - t[0])
    return amplitude * np.sin(2 * np.pi * (f_start * t + rate * t ** 2 / 2) + 0.3)


@pytest.mark.parametrize("time", [uniform_time(20e-9), jittered_time(20e-9)], ids=["uniform", "jittered"])
def test_settled_frequency_of_a_steady_tone(time):
    frequency, drift = measure.settled_frequency(time, sine(time, 0.3), max_drift=1e-3)
    assert frequency == pytest.approx(F_VCO, rel=1e-6)
    assert abs(drift) < 1e-6


def test_fast_chirp_is_not_settled():
    t = uniform_time(20e-9)
    v = chirp(t, 2.525e9, 2.453e9)
    # halves centred near 5 and 15 ns, at 2.507 and 2.471 GHz
    with pytest.raises(MeasureError,
                       match=r"^not settled: .* 2\.50\d+ GHz .* 2\.47\d+ GHz .*limit 0\.100%"):
        measure.settled_frequency(t, v, max_drift=1e-3)

    frequency, drift = measure.settled_frequency(t, v, max_drift=0.1)
    assert frequency == pytest.approx(2.489e9, rel=1e-3)
    assert drift == pytest.approx(-0.036e9 / 2.489e9, rel=0.03)


@pytest.mark.parametrize("f_start, f_stop, sign", [(2.500e9, 2.502e9, 1), (2.502e9, 2.500e9, -1)])
def test_slow_chirp_passes_with_its_sign(f_start, f_stop, sign):
    t = uniform_time(20e-9)
    frequency, drift = measure.settled_frequency(t, chirp(t, f_start, f_stop), max_drift=1e-3)
    assert frequency == pytest.approx(2.501e9, rel=1e-5)
    assert drift == pytest.approx(sign * 1e6 / 2.501e9, rel=0.05)


def test_settled_frequency_hysteresis_rejects_ripple():
    t = uniform_time(20e-9)
    v = sine(t, 1.0) + 0.05 * np.sin(2 * np.pi * 40 * F_VCO * t)
    frequency, drift = measure.settled_frequency(t, v, max_drift=1e-3, hysteresis=0.2)
    assert frequency == pytest.approx(F_VCO, rel=1e-6)
    assert abs(drift) < 1e-5


@pytest.mark.parametrize("max_drift", [0.0, -1e-3])
def test_settled_frequency_needs_a_positive_limit(max_drift):
    t = uniform_time(20e-9)
    with pytest.raises(MeasureError, match=f"max_drift is {max_drift:g}, it must be above 0"):
        measure.settled_frequency(t, sine(t, 0.3), max_drift)


@pytest.mark.parametrize("first, second, fault", [
    (1.0, 0.01, "0 rising crossings in the second half"),
    (0.01, 1.0, "0 rising crossings in the first half"),
])
def test_settled_frequency_with_a_silent_half(first, second, fault):
    t = uniform_time(20e-9)
    v = np.where(t < 10e-9, first, second) * sine(t, 1.0)
    with pytest.raises(MeasureError, match=fault + " of the trace, at least three"):
        measure.settled_frequency(t, v, max_drift=1e-3, hysteresis=0.1)


def test_settled_frequency_of_a_short_trace():
    t = uniform_time(1.5e-9)
    with pytest.raises(MeasureError, match="2 rising crossings in the first half"):
        measure.settled_frequency(t, sine(t, 0.3, phase=-0.3), max_drift=1e-3)


# AMPLITUDE

def test_peak_amplitude():
    t = jittered_time(20e-9)
    assert measure.peak_amplitude(t, sine(t, 0.35)) == pytest.approx(0.35, rel=0.01)


def test_peak_amplitude_with_offset():
    t = uniform_time(20e-9)
    v = sine(t, 0.35, offset=0.9)
    assert measure.peak_amplitude(t, v, level=0.9) == pytest.approx(0.35, rel=0.01)


def test_cycle_amplitudes_per_cycle():
    t = uniform_time(20e-9)
    v = np.where(t < 10e-9, 0.2, 0.4) * sine(t, 1.0)
    amplitudes = measure.cycle_amplitudes(t, v)

    assert amplitudes.size == 49
    np.testing.assert_allclose(amplitudes[:20], 0.2, rtol=1e-4)
    np.testing.assert_allclose(amplitudes[-20:], 0.4, rtol=1e-4)


def test_too_few_cycles():
    t = uniform_time(1.0e-9)
    with pytest.raises(MeasureError, match="1 full cycles .* at least two"):
        measure.peak_amplitude(t, sine(t, 0.35))


# ENVELOPE

def test_envelope_of_sine():
    t = jittered_time(10e-9)
    phase = 0.3
    t_peak, a_peak = measure.envelope(t, sine(t, 0.35, phase=phase))
    expected = (np.pi / 2 - phase + np.pi * np.arange(1, t_peak.size + 1)) / (2 * np.pi * F_VCO)

    assert t_peak.size == 49
    np.testing.assert_allclose(a_peak, 0.35, rtol=1e-3)
    np.testing.assert_allclose(t_peak, expected, atol=2e-12)


@pytest.mark.parametrize("offset, fault", [(0.5, "no zero crossing"), (0.0, "one zero crossing")])
def test_envelope_without_half_cycle(offset, fault):
    t = uniform_time(0.2e-9)
    with pytest.raises(MeasureError, match=fault):
        measure.envelope(t, sine(t, 0.1, phase=-1.0, offset=offset))


# SETTLED AMPLITUDE

def step_envelope(t_step, before, after):
    t_env = np.arange(100) * 0.2e-9
    return t_env, np.where(t_env < t_step, before, after)


def test_settled_amplitude():
    t_env, a_env = step_envelope(10e-9, 0.9, 1.0)
    assert measure.settled_amplitude(t_env, a_env, window=4e-9) == pytest.approx(1.0)


def test_drift_between_windows():
    t_env, a_env = step_envelope(10e-9, 0.9, 1.0)
    with pytest.raises(MeasureError, match="not settled: the mean envelope moved"):
        measure.settled_amplitude(t_env, a_env, window=8e-9)


def test_spread_in_last_window():
    t_env, a_env = step_envelope(10e-9, 1.0, 1.0)
    a_env[-10] = 1.1
    with pytest.raises(MeasureError, match="not settled: the envelope in the last"):
        measure.settled_amplitude(t_env, a_env, window=4e-9)


def test_window_with_few_points():
    t_env, a_env = step_envelope(10e-9, 1.0, 1.0)
    with pytest.raises(MeasureError, match="2 envelope points in the last window"):
        measure.settled_amplitude(t_env, a_env, window=0.3e-9)


# T90

def logistic_start(t, amplitude, t_mid, tau):
    return amplitude / (1 + np.exp(-(t - t_mid) / tau)) * sine(t, 1.0, phase=0.2)


def exponential_start(t, amplitude, t_start, tau):
    grown = np.where(t > t_start, 1 - np.exp(-np.clip(t - t_start, 0, None) / tau), 0.0)
    return amplitude * grown * sine(t, 1.0, phase=0.2) + 1e-6 * sine(t, 1.0, phase=0.2)


def test_t90_logistic():
    t = uniform_time(40e-9)
    v = logistic_start(t, 0.3, t_mid=10e-9, tau=1.5e-9)
    expected = 10e-9 + 1.5e-9 * np.log(9) - 3e-9

    result = measure.t90(t, v, t_release=3e-9, window=5e-9, min_amplitude=0.05)

    assert result == pytest.approx(expected, rel=0.01)
    assert measure.t90(t, v, 5e-9, 5e-9, 0.05) == pytest.approx(result - 2e-9, abs=1e-15)


def test_t90_exponential():
    t = jittered_time(50e-9)
    v = exponential_start(t, 0.25, t_start=2.5e-9, tau=3e-9)
    expected = 0.5e-9 + 3e-9 * np.log(10)

    result = measure.t90(t, v, t_release=2e-9, window=5e-9, min_amplitude=0.05)

    assert result == pytest.approx(expected, rel=0.01)


def test_t90_of_a_tone_running_through_the_release():
    t = uniform_time(20e-9)
    with pytest.raises(MeasureError, match="not quiet before release: the envelope stays above"):
        measure.t90(t, sine(t, 0.3), 1e-9, 5e-9, 0.05)


def test_t90_dead_kick():
    t = uniform_time(30e-9)
    t_release = 2e-9
    after = np.clip(t - t_release, 0, None)
    ring = np.where(t > t_release, 2e-3 * np.exp(-after / 0.3e-9), 0.0) * np.sin(2 * np.pi * F_VCO * after)
    v = ring + 1e-9 * sine(t, 1.0, phase=1.1)

    with pytest.raises(MeasureError, match="oscillator did not start") as failure:
        measure.t90(t, v, t_release, window=5e-9, min_amplitude=0.01)
    assert re.search(r"end amplitude 1(\.\d+)?e-09 V is below min_amplitude 0\.01 V",
                     str(failure.value))


def test_t90_flat_line():
    t = uniform_time(10e-9)
    with pytest.raises(MeasureError, match="oscillator did not start"):
        measure.t90(t, np.zeros_like(t), 1e-9, 2e-9, 0.01)


def test_t90_never_settles():
    t = uniform_time(30e-9)
    v = 1e-3 * np.exp(t / 5e-9) * sine(t, 1.0)
    with pytest.raises(MeasureError, match="not settled"):
        measure.t90(t, v, 1e-9, window=5e-9, min_amplitude=1e-4)


def test_t90_of_a_run_shorter_than_two_windows():
    t = uniform_time(20e-9)
    v = logistic_start(t, 0.3, t_mid=1.5e-9, tau=0.2e-9)
    assert measure.t90(t, v, 0.5e-9, 9e-9, 0.05) > 0
    with pytest.raises(MeasureError, match="1.95e-08 s of data after t_release, at least two "
                                           "windows of 1e-08 s"):
        measure.t90(t, v, 0.5e-9, 10e-9, 0.05)


@pytest.mark.parametrize("t_release", [-1e-9, 21e-9])
def test_t90_release_outside(t_release):
    t = uniform_time(20e-9)
    with pytest.raises(MeasureError, match="t_release .* lies outside the data"):
        measure.t90(t, sine(t, 0.3), t_release, 5e-9, 0.05)


# QUIET BEFORE RELEASE

def released_tone(t, t_release, before, after):
    return np.where(t <= t_release, before, after) * sine(t, 1.0)


def test_quiet_until_returns_the_largest_level_before_release():
    t = uniform_time(10e-9)
    v = released_tone(t, 2e-9, 1e-3, 0.3)
    v[500] = -4e-3
    assert measure.quiet_until(t, v, 2e-9, limit=0.01) == pytest.approx(4e-3)
    assert measure.quiet_until(t, -v, 2e-9, limit=0.01) == pytest.approx(4e-3)


def test_quiet_until_fails_on_a_running_tone():
    t = uniform_time(10e-9)
    with pytest.raises(MeasureError,
                       match=r"not quiet before release: \|signal\| reaches 0\.3 V .*limit 0\.015 V"):
        measure.quiet_until(t, sine(t, 0.3), 2e-9, limit=0.015)


def test_quiet_until_looks_only_before_release():
    t = uniform_time(10e-9)
    v = released_tone(t, 2e-9, 1e-3, 0.3)
    assert measure.quiet_until(t, v, 1.9e-9, limit=0.01) < 1.1e-3
    with pytest.raises(MeasureError, match="not quiet before release"):
        measure.quiet_until(t, v, 2.5e-9, limit=0.01)


@pytest.mark.parametrize("t_release, limit, fault", [
    (-1e-9, 0.01, "t_release -1e-09 s lies outside the data"),
    (11e-9, 0.01, "t_release 1.1e-08 s lies outside the data"),
    (0.0, 0.01, "1 samples up to t_release 0 s, at least two"),
    (2e-9, 0.0, "limit is 0, it must be above 0"),
    (2e-9, np.nan, "limit is not finite"),
])
def test_quiet_until_bad_parameter(t_release, limit, fault):
    t = uniform_time(10e-9)
    with pytest.raises(MeasureError, match=fault):
        measure.quiet_until(t, released_tone(t, 2e-9, 1e-3, 0.3), t_release, limit)


# SWEEP FIGURES

RISING = [1.0, 2.0, 2.0, 1.5, 3.0, 4.0]
FALLING = RISING[::-1]


def test_off_sign_steps():
    assert measure.off_sign_steps(RISING) == 2
    assert measure.off_sign_steps(FALLING) == 2
    assert measure.off_sign_steps([1.0, 1.2, 1.5, 2.3]) == 0
    assert measure.off_sign_steps([2.3, 1.5, 1.2, 1.0]) == 0
    assert measure.off_sign_steps([1.0, 2.0, 1.5, 1.0]) == 3


def test_smallest_step():
    assert measure.smallest_step(RISING, +1) == pytest.approx(-0.5)
    assert measure.smallest_step(RISING, -1) == pytest.approx(-1.5)
    assert measure.smallest_step(FALLING, -1) == pytest.approx(-0.5)
    assert measure.smallest_step(FALLING, +1) == pytest.approx(-1.5)
    assert measure.smallest_step([1.0, 1.2, 1.5, 2.3], 1) == pytest.approx(0.2)


@pytest.mark.parametrize("direction", [0, 2, 0.5, -1.5, "1", None])
def test_smallest_step_direction(direction):
    with pytest.raises(MeasureError, match="direction must be"):
        measure.smallest_step(RISING, direction)


@pytest.mark.parametrize("frequencies", [
    [2.30e9, 2.50e9, 2.45e9, 2.72e9],
    [2.72e9, 2.45e9, 2.50e9, 2.30e9],
])
def test_band(frequencies):
    low, high, ratio = measure.band(frequencies)
    assert (low, high) == (2.30e9, 2.72e9)
    assert ratio == pytest.approx(2.72 / 2.30)


@pytest.mark.parametrize("frequencies, fault", [
    ([], "no frequencies"),
    ([2.5e9, np.nan], "NaN or infinity"),
    ([2.5e9, np.inf], "NaN or infinity"),
    ([2.5e9, 0.0], "must be positive"),
    ([-2.5e9, 2.5e9], "must be positive"),
])
def test_band_fault(frequencies, fault):
    with pytest.raises(MeasureError, match=fault):
        measure.band(frequencies)


@pytest.mark.parametrize("function", [
    measure.off_sign_steps,
    lambda values: measure.smallest_step(values, 1),
])
@pytest.mark.parametrize("values, fault", [
    ([1.0], "1 values, at least two"),
    ([], "0 values, at least two"),
    ([1.0, np.nan, 2.0], "NaN or infinity"),
])
def test_sequence_fault(function, values, fault):
    with pytest.raises(MeasureError, match=fault):
        function(values)


# SILENCE

def test_steady_sine_is_not_silent():
    t = uniform_time(20e-9)
    assert not measure.is_silent(t, sine(t, 0.35), min_amplitude=0.05, min_cycles=20)


def test_growing_sine_is_not_silent():
    t = uniform_time(20e-9)
    v = logistic_start(t, 0.3, t_mid=5e-9, tau=1e-9)
    assert not measure.is_silent(t, v, min_amplitude=0.05, min_cycles=20)


def test_flat_line_is_silent():
    t = uniform_time(20e-9)
    assert measure.is_silent(t, np.zeros_like(t), min_amplitude=0.05, min_cycles=20)
    assert measure.is_silent(t, np.full_like(t, 1.8), min_amplitude=0.05, min_cycles=20)


def test_small_sine_is_silent():
    t = uniform_time(20e-9)
    assert measure.is_silent(t, sine(t, 0.02), min_amplitude=0.05, min_cycles=20)
    assert measure.is_silent(t, sine(t, 0.04), min_amplitude=0.05, min_cycles=20)


@pytest.mark.parametrize("tau, silent", [(8e-9, True), (200e-9, False)])
def test_decaying_ring(tau, silent):
    t = uniform_time(30e-9)
    v = 0.5 * np.exp(-t / tau) * sine(t, 1.0)
    assert measure.is_silent(t, v, min_amplitude=0.02, min_cycles=20) is silent


def test_too_few_cycles_is_silent():
    t = uniform_time(4e-9)
    assert measure.is_silent(t, sine(t, 0.35), min_amplitude=0.05, min_cycles=20)


# MALFORMED TRACES

TRACE_FUNCTIONS = {
    "rising_crossings": measure.rising_crossings,
    "falling_crossings": measure.falling_crossings,
    "frequency": measure.frequency,
    "cycle_amplitudes": measure.cycle_amplitudes,
    "peak_amplitude": measure.peak_amplitude,
    "envelope": measure.envelope,
    "settled_amplitude": lambda t, v: measure.settled_amplitude(t, v, window=1e-9),
    "t90": lambda t, v: measure.t90(t, v, t_release=0.0, window=1e-9, min_amplitude=0.01),
    "settled_frequency": lambda t, v: measure.settled_frequency(t, v, max_drift=1e-3),
    "quiet_until": lambda t, v: measure.quiet_until(t, v, t_release=1e-9, limit=0.01),
    "check_trace": measure.check_trace,
    "is_silent": lambda t, v: measure.is_silent(t, v, min_amplitude=0.01, min_cycles=5),
}


def malformed_traces():
    t = uniform_time(2e-9)
    v = sine(t, 0.3)
    backwards = t.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with_nan = v.copy()
    with_nan[5] = np.nan
    return {
        "mismatched lengths": (t, v[:-1], "2001 samples but the signal has 2000"),
        "one sample": (t[:1], v[:1], "1 samples, at least two"),
        "no samples": (t[:0], v[:0], "0 samples, at least two"),
        "time backwards": (backwards, v, "time is not strictly increasing"),
        "NaN in signal": (t, with_nan, "signal holds NaN or infinity"),
        "two-dimensional": (t, np.stack([v, v]), "one-dimensional"),
        "text": (t, ["a"] * t.size, "signal is not numeric"),
    }


@pytest.mark.parametrize("function", TRACE_FUNCTIONS.values(), ids=TRACE_FUNCTIONS.keys())
@pytest.mark.parametrize("case", malformed_traces().keys())
def test_malformed_trace(function, case):
    t, v, fault = malformed_traces()[case]
    with pytest.raises(MeasureError, match=fault):
        function(t, v)


@pytest.mark.parametrize("call, fault", [
    (lambda t, v: measure.rising_crossings(t, v, hysteresis=-0.1), "hysteresis is -0.1"),
    (lambda t, v: measure.frequency(t, v, level=np.nan), "level is not finite"),
    (lambda t, v: measure.t90(t, v, 0.0, window=0.0, min_amplitude=0.01), "window is 0"),
    (lambda t, v: measure.is_silent(t, v, min_amplitude=0.0, min_cycles=5), "min_amplitude is 0"),
    (lambda t, v: measure.is_silent(t, v, 0.01, min_cycles=2.5), "whole number"),
    (lambda t, v: measure.is_silent(t, v, 0.01, 5, decay_tolerance=1.0), "decay_tolerance is 1"),
])
def test_bad_parameter(call, fault):
    t = uniform_time(2e-9)
    with pytest.raises(MeasureError, match=fault):
        call(t, sine(t, 0.3))


# INPUT CHECKS

def test_check_vector():
    values = measure.check_vector([1, 2.5, -3], "values")
    assert values.dtype == float
    np.testing.assert_array_equal(values, [1.0, 2.5, -3.0])


@pytest.mark.parametrize("values, fault", [
    ("abc", "gain is not numeric"),
    ([[1.0, 2.0], [3.0, 4.0]], r"gain must be one-dimensional, got shape \(2, 2\)"),
    ([1.0, np.inf], "gain holds NaN or infinity"),
    (None, r"gain must be one-dimensional, got shape \(\)"),
])
def test_check_vector_rejects(values, fault):
    with pytest.raises(MeasureError, match=fault):
        measure.check_vector(values, "gain")


def test_check_trace_returns_both_arrays():
    t, v = measure.check_trace([0, 1e-12, 3e-12], [0.5, -0.5, 1])
    np.testing.assert_array_equal(t, [0.0, 1e-12, 3e-12])
    np.testing.assert_array_equal(v, [0.5, -0.5, 1.0])


def test_check_sequence():
    np.testing.assert_array_equal(measure.check_sequence([3, 1]), [3.0, 1.0])
    with pytest.raises(MeasureError, match="1 values, at least two"):
        measure.check_sequence([3])


@pytest.mark.parametrize("value, bounds, expected", [
    ("0.5", {}, 0.5),
    (0, {"minimum": 0}, 0.0),
    (1e-3, {"above": 0, "below": 1}, 1e-3),
    (-2, {"below": -1}, -2.0),
])
def test_check_scalar(value, bounds, expected):
    assert measure.check_scalar(value, "limit", **bounds) == expected


@pytest.mark.parametrize("value, bounds, fault", [
    ("abc", {}, "limit is not a number: 'abc'"),
    (None, {}, "limit is not a number: None"),
    (np.inf, {}, "limit is not finite"),
    (-1e-3, {"minimum": 0}, "limit is -0.001, it must be at least 0"),
    (0, {"above": 0}, "limit is 0, it must be above 0"),
    (1, {"below": 1}, "limit is 1, it must be below 1"),
])
def test_check_scalar_rejects(value, bounds, fault):
    with pytest.raises(MeasureError, match=re.escape(fault)):
        measure.check_scalar(value, "limit", **bounds)


def test_no_private_input_checks():
    for name in ("_vector", "_trace", "_sequence", "_scalar"):
        assert not hasattr(measure, name)


# NOISE IN POWER

def test_less_in_power_takes_a_share_out():
    assert measure.less_in_power(5e-9, 3e-9) == pytest.approx(4e-9)
    assert measure.less_in_power(5e-9, 0.0) == pytest.approx(5e-9)


@pytest.mark.parametrize("total, excluded", [(3e-9, 5e-9), (3e-9, 3e-9)])
def test_less_in_power_refuses_a_share_as_large_as_the_total(total, excluded):
    with pytest.raises(measure.MeasureError, match="tank: the excluded share .* is not below the total"):
        measure.less_in_power(total, excluded, "tank")


@pytest.mark.parametrize("total, excluded, message", [
    (float("nan"), 1e-9, "total is not finite"), (5e-9, -1e-9, "excluded share is -1e-09"),
    ("abc", 1e-9, "total is not a number")])
def test_less_in_power_rejects_garbage(total, excluded, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.less_in_power(total, excluded)
