import os
import sys
from pathlib import Path

import numpy as np

from spalm import measure
from spalm.tank import loaded_q_and_loop_gain, miller_margin
from spalm.waveform import WaveformError, read_values, read_waveform, window

LABELS = ("02", "03", "04", "05", "06", "07", "08", "09", "10", "11", "12")
BAND_ENDS = ("02", "12")
COLUMNS = ("tank", "out", "idd", "gp", "gn", "dp", "dn", "ms")
BIAS = ("itail", "itune", "ibuf", "ifold", "xcp_tail", "miller_tail", "buffer_tail")
MID = "07"
SETTLE = 10e-9          # the limit cycle is measured from here to the end
MIN_OUTPUT = 0.01       # V peak differential at the buffer, below which a point is silent
MIN_CYCLES = 20


def measure_point(folder, label, vdd):
    data = window(read_waveform(folder / f"tune_{label}.dat", COLUMNS), SETTLE)
    values = read_values(folder / f"op_{label}.txt", ("vtune", "xcp_gm", "miller_vth") + BIAS)
    t = data["time"]
    point = {
        "label": label,
        "vtune": values["vtune"],
        "xcp_gm": values["xcp_gm"],
        "bias": {name: values[name] for name in BIAS},
        "power": vdd * measure.time_average(t, data["idd"]),
        "silent": measure.is_silent(t, data["out"], MIN_OUTPUT, MIN_CYCLES),
    }
    if point["silent"]:
        point["vout"] = float(np.ptp(data["out"])) / 2
        return point

    tank = data["tank"]
    point["frequency"] = measure.frequency(t, tank, hysteresis=0.05 * np.ptp(tank) / 2)
    point["vout"] = measure.peak_amplitude(t, data["out"])
    vth = values["miller_vth"]
    point["margin"] = min(miller_margin(t, data["gp"], data["dp"], vth),
                          miller_margin(t, data["gn"], data["dn"], vth))
    return point


def measure_small_signal(folder, point):
    data = read_waveform(folder / f"ac_{point['label']}.dat", ("yre", "yim"), scale="frequency")
    return loaded_q_and_loop_gain(data["frequency"], data["yre"], data["yim"],
                                  point["xcp_gm"], near=point.get("frequency"))


def summarize(points):
    """The bench's figures, in print order, from the points in vtune order."""
    figures = []
    silent = [point for point in points if point["silent"]]
    figures.append(("points_silent", len(silent)))
    figures.append(("power_max_mw", 1e3 * max(point["power"] for point in points)))
    figures.append(("vout_min_mv", 1e3 * min(point["vout"] for point in points)))

    # A silent point leaves the band undefined, so these stay unprinted.
    if not silent:
        frequencies = [point["frequency"] for point in points]
        low, high, ratio = measure.band(frequencies)
        figures += [("f_low_ghz", low / 1e9), ("f_high_ghz", high / 1e9), ("f_ratio", ratio),
                    ("off_sign_steps", measure.off_sign_steps(frequencies))]

    for point in points:
        if not point["silent"]:
            figures.append((f"f_ghz_{point['label']}", point["frequency"] / 1e9))
    for point in points:
        if not point["silent"]:
            figures.append((f"miller_margin_mv_{point['label']}", 1e3 * point["margin"]))
    for point in points:
        if point["label"] == MID:
            figures += [(f"{name}_ua", 1e6 * value) for name, value in point["bias"].items()]
        elif point["label"] in BAND_ENDS:
            figures += [(f"{name}_ua_{point['label']}", 1e6 * point["bias"][name])
                        for name in ("itune", "miller_tail")]
    for point in points:
        if "small_signal" in point:
            figures.append((f"loaded_q_{point['label']}", point["small_signal"]["q"]))
            figures.append((f"loop_gain_{point['label']}", point["small_signal"]["loop_gain"]))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        points = [measure_point(folder, label, vdd) for label in LABELS]
    except (WaveformError, measure.MeasureError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1

    # Loaded Q and loop gain are read beside the figures, and judged by no row.
    for point in points:
        if point["label"] in BAND_ENDS:
            try:
                point["small_signal"] = measure_small_signal(folder, point)
            except (WaveformError, measure.MeasureError) as error:
                print(f"tune: no loaded Q at vtune = {point['vtune']:.2f} V: {error}")

    for name, value in summarize(points):
        print(f"{name} = {value:.6g}")
    for point in points:
        if point["silent"]:
            print(f"tune: no oscillation at the buffer output at vtune = {point['vtune']:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
