import os
import sys
from pathlib import Path

from spalm import measure
from spalm.waveform import WaveformError, read_waveform, window

LABELS = ("02", "07", "12")
RELEASE = 2e-9          # enable edge and kick in the deck
WINDOW = 10e-9          # settling windows at the end of each run
END_SHARE = 0.8         # least end amplitude, as a share of the kicked reference
QUIET_SHARE = 0.05      # largest |tank| before release, as a share of the reference
MAIN_MODE = (2.0e9, 3.4e9)  # Hz, every band and clear of the 5.65 GHz second mode
MAX_DRIFT = 1e-3        # frequency change between the halves of the last window
HYSTERESIS = 0.05       # crossing hysteresis, as a share of the reference


def end_frequency(data, reference):
    end = window(data, data["time"][-1] - WINDOW)
    frequency, _ = measure.settled_frequency(end["time"], end["tank"], MAX_DRIFT,
                                             HYSTERESIS * reference)
    return frequency


def check_mode(frequency, run):
    low, high = MAIN_MODE
    if not low <= frequency <= high:
        raise measure.MeasureError(
            f"the {run} settles at {frequency / 1e9:.4g} GHz, outside the main mode's "
            f"{low / 1e9:g} to {high / 1e9:g} GHz")


def reference_run(path):
    """End amplitude and frequency of the run enabled from the start."""
    data = read_waveform(path, ("tank",))
    t_env, a_env = measure.envelope(data["time"], data["tank"])
    amplitude = measure.settled_amplitude(t_env, a_env, WINDOW)
    return amplitude, end_frequency(data, amplitude)


def start_run(path, reference):
    """t90 and end frequency of the run released at RELEASE."""
    data = read_waveform(path, ("tank",))
    t, tank = data["time"], data["tank"]
    measure.quiet_until(t, tank, RELEASE, QUIET_SHARE * reference)
    rise = measure.t90(t, tank, RELEASE, WINDOW, END_SHARE * reference)
    return rise, end_frequency(data, reference)


def summarize(times):
    """times maps each vtune label to its t90 in seconds; the slowest is the figure."""
    figures = [("t90_ns", 1e9 * max(times.values()))]
    figures += [(f"t90_ns_{label}", 1e9 * times[label]) for label in sorted(times)]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times = {}
    failed = False
    for label in LABELS:
        try:
            reference, f_reference = reference_run(folder / f"reference_{label}.dat")
            print(f"end_mv_{label} = {1e3 * reference:.6g}")
            print(f"f_reference_ghz_{label} = {f_reference / 1e9:.6g}")
            check_mode(f_reference, "reference run")

            rise, f_start = start_run(folder / f"startup_{label}.dat", reference)
            print(f"f_start_ghz_{label} = {f_start / 1e9:.6g}")
            check_mode(f_start, "start")
            times[label] = rise
        except (WaveformError, measure.MeasureError) as error:
            print(f"startup: vtune = {int(label) / 10:.1f} V: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    for name, value in summarize(times):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
