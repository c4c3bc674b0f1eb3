import os
import sys
from pathlib import Path

from spalm import measure
from spalm.waveform import WaveformError, read_waveform

LABELS = ("02", "07", "12")
RELEASE = 2e-9          # enable edge and kick in the deck
WINDOW = 10e-9          # settling windows at the end of each run
END_SHARE = 0.8         # least end amplitude, as a share of the kicked reference


def reference_amplitude(path):
    data = read_waveform(path, ("tank",))
    t_env, a_env = measure.envelope(data["time"], data["tank"])
    return measure.settled_amplitude(t_env, a_env, WINDOW)


def start_time(path, reference):
    data = read_waveform(path, ("tank",))
    return measure.t90(data["time"], data["tank"], RELEASE, WINDOW, END_SHARE * reference)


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
            reference = reference_amplitude(folder / f"reference_{label}.dat")
            print(f"end_mv_{label} = {1e3 * reference:.6g}")
            times[label] = start_time(folder / f"startup_{label}.dat", reference)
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
