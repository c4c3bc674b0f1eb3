import os
import sys
from pathlib import Path

import numpy as np

from spalm import measure
from spalm.waveform import WaveformError, read_waveform

INTERVAL = 0.1          # V of vtune over which each fall of itune is taken


def transfer_figures(vtune, itune, ifold):
    """Figures of the DC transfer, itune falling as vtune rises."""
    vtune, itune = measure.check_trace(vtune, itune)
    ifold = measure.check_vector(ifold, "ifold")
    if ifold.size != vtune.size:
        raise measure.MeasureError(f"vtune has {vtune.size} points but ifold has {ifold.size}")
    step = np.diff(vtune)
    if not np.allclose(step, step[0], rtol=1e-6):
        raise measure.MeasureError("the vtune sweep is not evenly stepped")
    span = INTERVAL / step[0]
    points = int(round(span))
    if abs(span - points) > 1e-6 or points < 1 or points >= vtune.size:
        raise measure.MeasureError(
            f"a {INTERVAL} V interval is not a whole number of {step[0]:.4g} V steps in the sweep")

    native = ifold - itune
    return [
        ("itune_low_ua", 1e6 * itune[0]),
        ("itune_high_ua", 1e6 * itune[-1]),
        # every 0.1 V interval, the sweep taken from each of its start offsets
        ("step_min_ua", 1e6 * min(measure.smallest_step(itune[offset::points], -1)
                                  for offset in range(points) if offset + points < itune.size)),
        ("native_max_ua", 1e6 * float(np.max(native))),
        # ifold less the native is what the common-gate device passes on
        ("native_margin_ua", 1e6 * float(np.min(itune))),
    ]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        data = read_waveform(folder / "transfer.dat", ("itune", "ifold"), scale="v-sweep")
        figures = transfer_figures(data["v-sweep"], data["itune"], data["ifold"])
    except (WaveformError, measure.MeasureError) as error:
        print(f"v2i: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
