import os
import sys
from pathlib import Path

from spalm import measure
from spalm.waveform import WaveformError, read_waveform, window

LABELS = ("02", "12")
SETTLE = 10e-9          # each point is measured from here to its end
MAX_DRIFT = 1e-3
MIN_OUTPUT = 0.01       # V peak differential, below which a point is silent
MIN_CYCLES = 20


def band_end(path):
    """Frequency and output swing of one tune point, which must oscillate and have settled."""
    data = window(read_waveform(path, ("tank", "out")), SETTLE)
    t = data["time"]
    if measure.is_silent(t, data["out"], MIN_OUTPUT, MIN_CYCLES):
        raise measure.MeasureError(f"{path}: no oscillation at the buffer output")
    tank = data["tank"]
    frequency, _ = measure.settled_frequency(t, tank, MAX_DRIFT,
                                             hysteresis=0.05 * measure.peak_amplitude(t, tank))
    return frequency, measure.peak_amplitude(t, data["out"])


def summarize(points):
    """points maps each label to (frequency, output swing)."""
    frequencies = [frequency for frequency, _ in points.values()]
    low, high, _ = measure.band(frequencies)
    figures = [("f_low_ghz", low / 1e9), ("f_high_ghz", high / 1e9),
               ("vout_min_mv", 1e3 * min(swing for _, swing in points.values()))]
    for label in sorted(points):
        figures += [(f"f_ghz_{label}", points[label][0] / 1e9),
                    (f"vout_mv_{label}", 1e3 * points[label][1])]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        points = {label: band_end(folder / f"point_{label}.dat") for label in LABELS}
    except (WaveformError, measure.MeasureError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name, value in summarize(points):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
