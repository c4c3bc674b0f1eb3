import os
import sys
from pathlib import Path

import numpy as np

from spalm import measure
from spalm.waveform import WaveformError, read_values, read_waveform

INTERVAL = 0.1          # V of vtune over which each fall of itune is taken
TUNE_ENDS = (("02", 0, 0.2), ("12", -1, 1.2))   # label, sweep index, vtune
END_TOLERANCE = 1e-6    # V
DEVICES = ("native", "fold", "cascode")
COLUMNS = ("itune", "ifold") + tuple(f"{device}_{part}" for device in DEVICES
                                     for part in ("vds", "vdsat"))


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


def saturation_margins(vtune, devices):
    """Vds less Vdsat of each device at both ends of the tune range.

    devices maps a device name to its (vds, vdsat) over the sweep, both
    positive in saturation. The figures are in mV, the smallest last."""
    vtune = measure.check_vector(vtune, "vtune")
    if vtune.size < 2:
        raise measure.MeasureError(f"{vtune.size} vtune points, at least two are needed")
    for label, index, expected in TUNE_ENDS:
        if abs(vtune[index] - expected) > END_TOLERANCE:
            raise measure.MeasureError(
                f"the sweep ends at {vtune[index]:.6g} V where {expected:g} V is expected")
    if not devices:
        raise measure.MeasureError("no devices")

    figures = []
    for device, (vds, vdsat) in devices.items():
        vds = measure.check_vector(vds, f"{device} vds")
        vdsat = measure.check_vector(vdsat, f"{device} vdsat")
        if vds.size != vtune.size or vdsat.size != vtune.size:
            raise measure.MeasureError(
                f"vtune has {vtune.size} points but {device} has {vds.size} vds "
                f"and {vdsat.size} vdsat values")
        for label, index, _ in TUNE_ENDS:
            figures.append((f"{device}_margin_mv_{label}", 1e3 * float(vds[index] - vdsat[index])))
    figures.append(("margin_min_mv", min(value for _, value in figures)))
    return figures


def noise_figure(total, excluded):
    """Output noise at itune in pA/rtHz once the excluded share is taken out.

    Both inputs are noise densities at the same point in A/rtHz, adding in power."""
    total = measure.check_scalar(total, "total noise", above=0.0)
    excluded = measure.check_scalar(excluded, "excluded noise", minimum=0.0)
    return ("itune_noise_pa", 1e12 * measure.less_in_power(total, excluded, "itune noise"))


def measure_run(folder):
    folder = Path(folder)
    data = read_waveform(folder / "transfer.dat", COLUMNS, scale="v-sweep")
    vtune = data["v-sweep"]
    noise = read_values(folder / "noise.txt", ("itune_noise", "excluded_noise"))
    devices = {device: (data[f"{device}_vds"], data[f"{device}_vdsat"]) for device in DEVICES}
    return (transfer_figures(vtune, data["itune"], data["ifold"])
            + saturation_margins(vtune, devices)
            + [noise_figure(noise["itune_noise"], noise["excluded_noise"])])


def main():
    try:
        figures = measure_run(os.environ["SIGNOFF_DIR"])
    except (WaveformError, measure.MeasureError) as error:
        print(f"v2i: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
