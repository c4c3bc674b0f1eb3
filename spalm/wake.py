import os
import sys
from pathlib import Path

import numpy as np

from spalm import measure
from spalm.waveform import WaveformError, read_waveform, window

REFERENCE_AFTER = 120e-9  # the reference window starts this long after en rises
START_SHARE = 0.5       # the oscillation starts when its envelope reaches this share of the reference
QUIET_SHARE = 0.05      # largest |tank| before ready, as a share of the reference amplitude
HYSTERESIS = 0.05       # crossing hysteresis, as a share of the reference amplitude
SETTLED_AFTER = 200e-9  # a start is judged this long after it begins
WINDOW = 50e-9
WINDOW_STEP = 5e-9
GROUND_SHARE = 0.01     # the power-up ramp must start below this share of vdd
# every gate behind a filter resistor of 100 kohm or more: the cross-coupled
# tail, the bias's PMOS turn-around, the Miller gate bias, ifold, the V2I's
# floor and the buffer tail
GATES = ("xg", "ntf", "vbm", "npf", "nflf", "tailgate")
FIRST_POINT = 1e-9      # s, latest first sample of the power-up run


def reference_window(path, half):
    """Frequency and amplitude of the enable-step run from 120 to 170 ns after en rises.

    The fast-settle switches still hold every filtered gate on its diode there, which is
    where the gates settle after any time, since they carry no DC current. A run enabled
    from its operating point is no reference: the start of the oscillation moves the
    tail's drain and the Miller nodes, and with the switches open the filtered gates keep
    that kick for tens of microseconds."""
    data = read_waveform(path, ("tank", "en", "settle"))
    t = data["time"]
    rise = measure.crossing(t, data["en"], half)
    start, stop = rise + REFERENCE_AFTER, rise + REFERENCE_AFTER + WINDOW
    opens = measure.crossing(t, data["settle"], half, rising=False, after=rise)
    if opens < stop:
        raise measure.MeasureError(
            f"{path}: the fast-settle switches open {1e9 * (opens - rise):.4g} ns after en "
            f"rises, before the reference window ends at {1e9 * (stop - rise):.4g} ns")
    data = window(data, start, stop)
    frequency = measure.frequency(data["time"], data["tank"])
    return frequency, measure.peak_amplitude(data["time"], data["tank"])


def settled_start(t, tank, reference, amplitude, ready):
    """Start time and error of an oscillation that must stay quiet until ready."""
    measure.quiet_until(t, tank, ready, QUIET_SHARE * amplitude)
    start = measure.oscillation_start(t, tank, START_SHARE * amplitude, ready)
    error = measure.window_error(t, tank, reference, start + SETTLED_AFTER, WINDOW,
                                 HYSTERESIS * amplitude)
    return start, error


def wake_run(path, reference, amplitude, half):
    """Ready delay after pd falls, and the start's error."""
    data = read_waveform(path, ("tank", "pd", "ready"))
    t = data["time"]
    falls = measure.crossing(t, data["pd"], half, rising=False)
    ready = measure.crossing(t, data["ready"], half, after=falls)
    start, error = settled_start(t, data["tank"], reference, amplitude, ready)
    return {"ready": ready - falls, "start": start - ready, "error": error}


def powerup_run(path, reference, amplitude, half):
    """Ramp start to the oscillation's start. The deck starts the ramp at time zero, and a run
    from uic writes its first point a step later."""
    data = read_waveform(path, ("tank", "ready", "supply_node"))
    t = data["time"]
    if t[0] > FIRST_POINT or abs(data["supply_node"][0]) > GROUND_SHARE * 2 * half:
        raise measure.MeasureError(
            f"{path}: the supply ramp does not start from zero at time zero "
            f"({data['supply_node'][0]:.3g} V at {t[0]:.3g} s)")
    ready = measure.crossing(t, data["ready"], half)
    start, error = settled_start(t, data["tank"], reference, amplitude, ready)
    return {"ready": ready, "start": start, "error": error}


def step_errors(t, tank, reference, amplitude, rise, opens):
    """Largest 50 ns window error from 200 ns after en rises until 200 ns after the switches
    open."""
    first = rise + SETTLED_AFTER
    last = max(first, opens + SETTLED_AFTER - WINDOW)
    return measure.largest_window_error(t, tank, reference, first, last, WINDOW, WINDOW_STEP,
                                        HYSTERESIS * amplitude)


def step_run(path, reference, amplitude, half):
    """Enable from a settled standby: the hold and the largest window error."""
    data = read_waveform(path, ("tank", "en", "settle"))
    t = data["time"]
    rise = measure.crossing(t, data["en"], half)
    opens = measure.crossing(t, data["settle"], half, rising=False, after=rise)
    error, where = step_errors(t, data["tank"], reference, amplitude, rise, opens)
    return {"hold": opens - rise, "error": error, "where": where - rise}


def pulse_run(path, reference, amplitude, half):
    """A short en-low pulse while running and settled: how soon the tank is quiet, and the
    restart."""
    data = read_waveform(path, ("tank", "en", "settle"))
    t, tank = data["time"], data["tank"]
    falls = measure.crossing(t, data["en"], half, rising=False)
    rise = measure.crossing(t, data["en"], half, after=falls)
    t_env, a_env = measure.envelope(t, tank)
    low = np.flatnonzero((t_env > falls) & (t_env < rise) & (a_env < QUIET_SHARE * amplitude))
    if low.size == 0:
        raise measure.MeasureError(
            f"{path}: the tank is not quiet within the {1e9 * (rise - falls):.3g} ns that en is low")
    opens = measure.crossing(t, data["settle"], half, rising=False, after=rise)
    error, _ = step_errors(t, tank, reference, amplitude, rise, opens)
    return {"quiet": t_env[low[0]] - falls, "hold": opens - rise, "error": error}


def gate_distances(wake_path, step_path, half):
    """Each filtered gate's distance from its operating point when ready rises in the wake run.
    The operating point is the first sample of the enable-step run, which starts from it."""
    wake = read_waveform(wake_path, ("pd", "ready") + GATES)
    step = read_waveform(step_path, GATES)
    falls = measure.crossing(wake["time"], wake["pd"], half, rising=False)
    ready = measure.crossing(wake["time"], wake["ready"], half, after=falls)
    return {gate: float(np.interp(ready, wake["time"], wake[gate]) - step[gate][0])
            for gate in GATES}


def summarize(results):
    """Figures in print order from each run's results."""
    wake, powerup, step = results["wake"], results["powerup"], results["step"]
    late, pulse = results["late"], results["pulse"]
    return [
        ("ready_us", 1e6 * wake["ready"]),
        ("wake_error_ppm", 1e6 * wake["error"]),
        ("powerup_us", 1e6 * powerup["start"]),
        ("powerup_error_ppm", 1e6 * powerup["error"]),
        ("f_step_ppm", 1e6 * step["error"]),
        ("hold_ns", 1e9 * step["hold"]),
        ("wake_start_ns", 1e9 * wake["start"]),
        ("powerup_ready_us", 1e6 * powerup["ready"]),
        ("f_step_at_ns", 1e9 * step["where"]),
        ("late_ready_us", 1e6 * late["ready"]),
        ("late_error_ppm", 1e6 * late["error"]),
        ("pulse_quiet_ns", 1e9 * pulse["quiet"]),
        ("pulse_hold_ns", 1e9 * pulse["hold"]),
        ("pulse_error_ppm", 1e6 * pulse["error"]),
    ] + [(f"gate_{gate}_mv", 1e3 * value) for gate, value in results["gates"].items()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    try:
        frequency, amplitude = reference_window(folder / "step.dat", half)
        results = {
            "wake": wake_run(folder / "wake.dat", frequency, amplitude, half),
            "late": wake_run(folder / "late.dat", frequency, amplitude, half),
            "powerup": powerup_run(folder / "powerup.dat", frequency, amplitude, half),
            "step": step_run(folder / "step.dat", frequency, amplitude, half),
            "pulse": pulse_run(folder / "step.dat", frequency, amplitude, half),
            "gates": gate_distances(folder / "wake.dat", folder / "step.dat", half),
        }
    except (WaveformError, measure.MeasureError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"f_reference_ghz = {frequency / 1e9:.6g}")
    for name, value in summarize(results):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
