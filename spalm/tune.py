import os
import sys
from pathlib import Path

import numpy as np

from spalm import measure
from spalm.tank import (largest_differences, loaded_q_and_loop_gain, miller_vds_at_peak,
                        pair_conductance, tail_headroom)
from spalm.waveform import WaveformError, read_values, read_waveform, window

LABELS = ("02", "03", "04", "05", "06", "07", "08", "09", "10", "11", "12")
BAND_ENDS = ("02", "12")
MID = "07"
BIAS = ("itail", "itune", "ibuf", "ifold", "xcp_tail", "miller_tail", "buffer_tail")
OPERATING = ("vtune", "miller_vdsat", "xcp_vdsat", "coil_r") + BIAS
SETTLE = 10e-9          # the limit cycle is measured from here to the end
MAX_DRIFT = 1e-3        # largest frequency change between the window's halves, as a share
MIN_OUTPUT = 0.01       # V peak differential at the buffer, below which a point is silent
MIN_CYCLES = 20

# Nets of the stress file, by column, and each MOS device of the core and the
# buffer as (drain, gate, source). "0" is ground. A device that only vdd lies
# across, such as xpark's gate at vss under its drain at vdd while running, is
# left out of the largest voltages.
NETS = {"tp_": "tp", "tn_": "tn", "vdd_": "vdd"}
DEVICES = {
    "core xm1": ("tp", "tn", "xs"),
    "core xm2": ("tn", "tp", "xs"),
    "core xsw": ("xs", "run", "xd"),
    "core xpark": ("vdd", "runb", "xd"),
    "core xmt": ("xd", "xg", "mts"),
    "core xdt": ("itail", "itail", "dts"),
    "core xctf": ("0", "xg", "0"),
    "core xsettle": ("itail", "settle", "xg"),
    "core xm3": ("dp", "gp", "ms"),
    "core xm4": ("dn", "gn", "ms"),
    "core xsm": ("ms", "run", "mt"),
    "core xmm": ("mt", "itune", "mms"),
    "core xdm": ("itune", "itune", "dms"),
    "buffer xinp": ("bdp", "tp", "bsp"),
    "buffer xinn": ("bdn", "tn", "bsn"),
    "buffer xen": ("btail", "run", "bleg"),
    "buffer xtail": ("bleg", "btailgate", "0"),
    "buffer xdiode": ("ibuf", "ibuf", "0"),
    "buffer xcfilter": ("0", "btailgate", "0"),
    "buffer xsettlep": ("ibuf", "settleb", "btailgate"),
    "buffer xsettlen": ("ibuf", "settle", "btailgate"),
}


def stress_point(folder, label):
    """Device voltages, Miller drain-source at the gate peak and tail headroom."""
    data = read_waveform(folder / f"stress_{label}.dat", scale="window")
    t = data.pop("window")
    nodes = {NETS.get(name, name): values for name, values in data.items()}
    miller = min(miller_vds_at_peak(t, nodes["gp"], nodes["dp"], nodes["ms"]),
                 miller_vds_at_peak(t, nodes["gn"], nodes["dn"], nodes["ms"]))
    return {"window": t, "nodes": nodes, "miller_vds": miller,
            "stress": largest_differences(t, nodes, DEVICES, supply="vdd")}


def measure_point(folder, label, vdd):
    data = window(read_waveform(folder / f"tune_{label}.dat", ("tank", "out", "idd")), SETTLE)
    values = read_values(folder / f"op_{label}.txt")
    missing = [name for name in OPERATING if name not in values]
    if missing:
        raise WaveformError(f"{folder / ('op_' + label + '.txt')}: missing values: "
                            + ", ".join(missing))
    t = data["time"]
    point = {
        "label": label,
        "vtune": values["vtune"],
        "bias": {name: values[name] for name in BIAS},
        "power": vdd * measure.time_average(t, data["idd"]),
        "silent": measure.is_silent(t, data["out"], MIN_OUTPUT, MIN_CYCLES),
    }
    if label in BAND_ENDS:
        point["y_low"] = values.get("y_low")
        point["coil_r"] = values["coil_r"]
    if point["silent"]:
        point["vout"] = float(np.ptp(data["out"])) / 2
        return point

    tank = data["tank"]
    point["frequency"], point["drift"] = measure.settled_frequency(
        t, tank, MAX_DRIFT, hysteresis=0.05 * np.ptp(tank) / 2)
    point["amplitude"] = measure.peak_amplitude(t, tank)
    point["vout"] = measure.peak_amplitude(t, data["out"])

    stress = stress_point(folder, label)
    nodes = stress["nodes"]
    point["miller_vds"] = stress["miller_vds"]
    point["stress"] = stress["stress"]
    point["miller_headroom"] = tail_headroom(stress["window"], nodes["mt"] - nodes["mms"],
                                             values["miller_vdsat"])
    point["xcp_headroom"] = tail_headroom(stress["window"], nodes["xd"] - nodes["mts"],
                                          values["xcp_vdsat"])
    return point


def measure_small_signal(folder, point):
    if point.get("y_low") is None:
        raise WaveformError(f"{folder / ('op_' + point['label'] + '.txt')}: missing values: y_low")
    data = read_waveform(folder / f"ac_{point['label']}.dat", ("yre", "yim"), scale="frequency")
    g_pair = pair_conductance(point["y_low"], point["coil_r"])
    return loaded_q_and_loop_gain(data["frequency"], data["yre"], data["yim"], g_pair,
                                  near=point.get("frequency"))


def edge_stress(folder):
    """Device voltages over the en and pd edges, leaving out devices that only vdd lies across."""
    data = read_waveform(folder / "stress_edges.dat", scale="window")
    t = data.pop("window")
    nodes = {NETS.get(name, name): values for name, values in data.items()}
    return largest_differences(t, nodes, DEVICES, supply="vdd")


def disabled_current(folder):
    """Supply current with en low, over the second half of its transient."""
    data = read_waveform(folder / "disabled.dat", ("idd", "tank"))
    half = window(data, 0.5 * data["time"][-1])
    swing = float(np.max(np.abs(half["tank"])))
    if swing > MIN_OUTPUT:
        raise measure.MeasureError(
            f"the tank swings {swing:.3g} V with en low, so enable does not stop the oscillator")
    return measure.time_average(half["time"], half["idd"])


def summarize(points, edges=None):
    """The bench's figures, in print order, from the points in vtune order and the device
    voltages over the mode edges."""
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

    sounding = [point for point in points if not point["silent"]]
    for name, key, scale in (("f_ghz", "frequency", 1e-9), ("drift_ppm", "drift", 1e6),
                             ("tank_mv", "amplitude", 1e3), ("miller_vds_mv", "miller_vds", 1e3),
                             ("miller_headroom_mv", "miller_headroom", 1e3)):
        figures += [(f"{name}_{point['label']}", scale * point[key]) for point in sounding]
    if sounding:
        figures.append(("xcp_headroom_mv", 1e3 * min(point["xcp_headroom"] for point in sounding)))
        for kind in ("vds", "vgs", "vgd"):
            value, device = max([point["stress"][kind] for point in sounding]
                                + ([edges[kind]] if edges else []))
            figures.append((f"{kind}_max_mv", 1e3 * value))
    if edges:
        figures += [(f"{kind}_edges_max_mv", 1e3 * edges[kind][0]) for kind in ("vds", "vgs", "vgd")]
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


def stress_devices(points, edges=None):
    """Which device has each largest terminal difference, for the log."""
    sounding = [point for point in points if not point["silent"]]
    lines = []
    for kind in ("vds", "vgs", "vgd"):
        if sounding:
            value, device = max(point["stress"][kind] for point in sounding)
            lines.append(f"tune: largest |{kind}| over the tune points is {1e3 * value:.0f} mV, "
                         f"on {device}")
        if edges:
            value, device = edges[kind]
            lines.append(f"tune: largest |{kind}| over the en and pd edges is "
                         f"{1e3 * value:.0f} mV, on {device}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        points = [measure_point(folder, label, vdd) for label in LABELS]
        idle = disabled_current(folder)
        edges = edge_stress(folder)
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

    for name, value in summarize(points, edges):
        print(f"{name} = {value:.6g}")
    print(f"supply_off_ma = {1e3 * idle:.6g}")
    for line in stress_devices(points, edges):
        print(line)
    for point in points:
        if point["silent"]:
            print(f"tune: no oscillation at the buffer output at vtune = {point['vtune']:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
