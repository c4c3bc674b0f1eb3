import os
import sys
from pathlib import Path

import numpy as np

from spalm import measure
from spalm.waveform import WaveformError, read_waveform, window

DOWN_CASES = ("en0_02", "en0_12", "en1_02", "en1_12")
TAIL_SHARE = 0.25       # the current is averaged over this last share of each run
MAX_SWING = 0.01        # V, the tank must stay quiet in power-down and standby


def quiet_current(path):
    """Mean supply current over the end of a run whose tank must stay quiet."""
    data = read_waveform(path, ("idd", "tank"))
    t = data["time"]
    swing = float(np.max(np.abs(data["tank"])))
    if swing > MAX_SWING:
        raise measure.MeasureError(
            f"{path}: the tank swings {swing:.3g} V, so the oscillation did not stop")
    end = window(data, t[-1] - TAIL_SHARE * (t[-1] - t[0]))
    return measure.time_average(end["time"], end["idd"])


def summarize(down, standby):
    """down maps each power-down case to its current in A; the largest is the figure."""
    if not down:
        raise measure.MeasureError("no power-down case")
    worst = max(down, key=lambda case: down[case])
    figures = [("pd_current_ua", 1e6 * down[worst])]
    figures += [(f"pd_current_ua_{case}", 1e6 * down[case]) for case in sorted(down)]
    figures.append(("standby_ma", 1e3 * standby))
    return figures, worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        down = {case: quiet_current(folder / f"down_{case}.dat") for case in DOWN_CASES}
        standby = quiet_current(folder / "standby.dat")
        figures, worst = summarize(down, standby)
    except (WaveformError, measure.MeasureError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"modes: the largest power-down current is with en{worst[2]} and vtune "
          f"{int(worst[4:]) / 10:.1f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
