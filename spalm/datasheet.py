import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path
from string import Template

import numpy as np

from spalm import measure
from spalm.startup import RELEASE
from spalm.waveform import WaveformError, read_text, read_waveform, window

TEMPLATE = Path(__file__).with_name("datasheet_template.md")
LOGS = {"tune": "post.log", "startup": "post.log", "v2i": "post.log", "core": "post.log",
        "buffer": "run.log", "model": "command.log", "modes": "post.log", "wake": "post.log",
        "margins": "post.log", "flatness": "run.log"}
TYPICAL = "tt"
VTUNE = tuple(round(0.1 * step, 1) for step in range(2, 13))
OFFSETS = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
TERMS = {"core": "core, Leeson with the loaded Q at the carrier", "tune": "tune path",
         "xcp_tail": "cross-coupled tail", "buffer_tail": "buffer tail",
         "gate_bias": "Miller gate bias"}
REFERENCES = ("80u", "90u", "110u", "120u")     # the margins bench's ibias points
FLATNESS = ("02", "07", "11", "12")             # the flatness bench's vtune points
GATES = {"xg": "cross-coupled tail gate xg", "ntf": "PMOS turn-around gate ntf",
         "vbm": "Miller gate bias vbm", "npf": "ifold gate npf", "nflf": "V2I floor nflf",
         "tailgate": "buffer tail gate"}            # the filtered gates the wake bench reads
DEVICE_RANGE_MV = 1950  # Vds and Vgs range of the 1.8 V models
STARTUP_SPAN = 15e-9
OUTPUT_SPAN = 2e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

# SOURCES
TUNE = "extracted core, tune bench"
STARTUP = "extracted core, startup bench"
CORE = "drawn core alone, extracted, core bench"
V2I = "schematic, v2i bench"
MODES = "extracted core, modes bench"
WAKE = "extracted core, wake bench"
MARGINS = "extracted core, margins bench"
FLAT = "extracted core, flatness bench"
WHOLE = "extracted core, model bench"
MODEL = "Verilog-A model, model bench"
AGREEMENT = "Verilog-A model against the extracted core, model bench"
ESTIMATE = "extracted core (estimate), model bench"

# SPECIFICATION ROWS
SPEC_ROWS = (
    ("band_low", "Lowest frequency, vtune 0.2 to 1.2 V", TUNE, 3),
    ("band_high", "Highest frequency, vtune 0.2 to 1.2 V", TUNE, 3),
    ("tune_ratio", "fmax/fmin", TUNE, 3),
    ("tune_sign", "0.1 V tune steps with a zero or falling frequency change", TUNE, 0),
    ("buffer_swing", "Smallest peak differential output into 100 ohm over the tune points",
     TUNE, 1),
    ("function_corners", "Tune points without oscillation at the output", TUNE, 0),
    ("power", "Largest supply power over the tune points", TUNE, 2),
    ("startup", "Start-up, enable to 90% of the final tank amplitude, "
     "slowest of vtune 0.2, 0.7 and 1.2 V", STARTUP, 2),
    ("startup_mismatch", "Start-up in the mismatch samples", STARTUP, 2),
    ("core_startup", "Start-up of the drawn core alone", CORE, 2),
    ("phase_noise", "Phase noise at 1 MHz offset, vtune 0.7 V", ESTIMATE, 1),
    ("model_agreement", "Model's frequency against the extracted core, vtune 0.7 V",
     AGREEMENT, 2),
)


class DatasheetError(ValueError):
    pass


# BENCH LOGS

def read_figures(path):
    """Every 'name = text' line of a bench log, by name, with its line number."""
    try:
        text = read_text(path)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            name, field = match.groups()
            figures.setdefault(name, []).append((number, field))
    return figures


def figure_value(figures, path, name):
    entries = figures.get(name)
    if not entries:
        raise DatasheetError(f"{path}: figure '{name}' is missing")
    if len(entries) > 1:
        lines = ", ".join(str(number) for number, _ in entries)
        raise DatasheetError(f"{path}: figure '{name}' is given {len(entries)} times "
                             f"(lines {lines})")
    number, field = entries[0]
    try:
        value = float(field)
    except ValueError:
        raise DatasheetError(
            f"{path}: line {number}: figure '{name}' is '{field}', not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {number}: figure '{name}' is not finite")
    return value


class Run:
    """The folders that one sign-off run leaves under build/signoff."""

    def __init__(self, root):
        self.root = Path(root)
        self.logs = {}

    def folder(self, config, bench, corner):
        folder = self.root / config / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(
                f"{folder}: no such folder, so the run has no {bench} bench of {config} "
                f"at {corner}")
        return folder

    def figure(self, config, bench, corner, name):
        if bench not in LOGS:
            raise DatasheetError(f"no log is known for the bench '{bench}'")
        path = self.folder(config, bench, corner) / LOGS[bench]
        if path not in self.logs:
            self.logs[path] = read_figures(path)
        return figure_value(self.logs[path], path, name)

    def figures(self, config, bench, corners, name):
        return {corner: self.figure(config, bench, corner, name) for corner in corners}

    def verdict(self, config):
        path = self.root / config / "report.json"
        try:
            report = json.loads(path.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"{path}: no such file") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise DatasheetError(f"{path}: cannot be read as JSON ({error})") from None
        verdict = report.get("verdict") if isinstance(report, dict) else None
        if not isinstance(verdict, str) or not verdict.strip():
            raise DatasheetError(f"{path}: no verdict")
        return verdict.strip()


# SPECIFICATION

def read_limits(path):
    """Configuration name, corners and rows of one limits file."""
    path = Path(path)
    if not path.name.endswith(".limits.toml"):
        raise DatasheetError(f"{path}: a limits file is named CONFIG.limits.toml")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read as TOML ({error})") from None

    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    if not corners or None in corners:
        raise DatasheetError(f"{path}: no named corners")
    for name, corner in corners.items():
        for key in ("vdd", "temp", "process"):
            if key not in corner:
                raise DatasheetError(f"{path}: corner {name} has no {key}")
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corner {TYPICAL}")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    return path.name.removesuffix(".limits.toml"), corners, rows


class Specification:
    def __init__(self, paths):
        self.rows = {}
        self.corners = None
        self.configs = []
        for path in paths:
            config, corners, rows = read_limits(path)
            if self.corners is None:
                self.corners = corners
            elif corners != self.corners:
                raise DatasheetError(f"{path}: its corners differ from those of the "
                                     f"{self.configs[0]} limits")
            self.configs.append(config)
            for name, row in rows.items():
                self.rows[name] = (config, row)
        if self.corners is None:
            raise DatasheetError("no limits file is given")

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the limits files have no row '{name}'")
        return self.rows[name]

    def vdd(self, corner):
        return float(self.corners[corner]["vdd"])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise DatasheetError(f"row '{row.get('name')}' has no limit")


def row_values(run, specification, name):
    """The row's figure in each folder that the row judges."""
    config, row = specification.row(name)
    bench, _, figure = str(row.get("figure", "")).partition(".")
    if not bench or not figure:
        raise DatasheetError(f"row '{name}' has no figure of the form bench.name")
    corners = row.get("corners", list(specification.corners))
    samples = int(row.get("samples", 0))
    folders = ([f"{corner}_sample_{number}" for corner in corners
                for number in range(1, samples + 1)] if samples else corners)
    return row, run.figures(config, bench, folders, figure)


# ARITHMETIC

def tuning_gain(vtune, frequencies_ghz, low, high):
    """Frequency change from vtune low to high, in MHz/V."""
    vtune = measure.check_vector(vtune, "vtune")
    frequencies = measure.check_vector(frequencies_ghz, "frequencies")
    if vtune.size != frequencies.size:
        raise measure.MeasureError(
            f"{vtune.size} vtune points but {frequencies.size} frequencies")
    if not low < high:
        raise measure.MeasureError(f"tuning gain from {low:g} V to {high:g} V: the start "
                                   "must be below the stop")
    ends = []
    for level in (low, high):
        found = np.flatnonzero(np.isclose(vtune, level, rtol=0, atol=1e-6))
        if found.size != 1:
            raise measure.MeasureError(f"vtune {level:g} V is not one of the tune points")
        ends.append(found[0])
    return 1e3 * float(frequencies[ends[1]] - frequencies[ends[0]]) / (high - low)


def step_gains(vtune, frequencies_ghz):
    """Tuning gain of each step in MHz/V, at the middle of the step."""
    vtune, frequencies = measure.check_trace(vtune, frequencies_ghz)
    middles = 0.5 * (vtune[1:] + vtune[:-1])
    return middles, 1e3 * np.diff(frequencies) / np.diff(vtune)


def supply_current(power_mw, vdd):
    power_mw = measure.check_scalar(power_mw, "supply power", minimum=0.0)
    vdd = measure.check_scalar(vdd, "vdd", above=0.0)
    return power_mw / vdd


def figure_of_merit(phase_noise_dbc_hz, frequency_ghz, power_mw, offset_hz=1e6):
    """-L + 20 log10(f / offset) - 10 log10(P / 1 mW), in dB."""
    phase_noise = measure.check_scalar(phase_noise_dbc_hz, "phase noise")
    frequency = measure.check_scalar(frequency_ghz, "frequency", above=0.0)
    power = measure.check_scalar(power_mw, "power", above=0.0)
    offset = measure.check_scalar(offset_hz, "offset", above=0.0)
    return -phase_noise + 20 * math.log10(1e9 * frequency / offset) - 10 * math.log10(power)


def corner_range(values, typical=TYPICAL):
    """Smallest, typical and largest of a figure given by corner."""
    if not values:
        raise measure.MeasureError("no corners")
    if typical not in values:
        raise measure.MeasureError(f"no value at {typical}")
    array = measure.check_vector(list(values.values()), "corner values")
    return float(np.min(array)), float(values[typical]), float(np.max(array))


def spread(values):
    """Smallest, largest and sample standard deviation."""
    array = measure.check_vector(values, "samples")
    if array.size < 2:
        raise measure.MeasureError(f"{array.size} samples, at least two are needed")
    return float(np.min(array)), float(np.max(array)), float(np.std(array, ddof=1))


def largest(values):
    """Name and value of the largest entry."""
    if not values:
        raise measure.MeasureError("no values")
    measure.check_vector(list(values.values()), "values")
    name = max(values, key=values.get)
    return name, float(values[name])


# FORMATTING

def number(value, decimals):
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def range_cells(values, decimals):
    return [number(value, decimals) for value in corner_range(values)]


# TABLES

def electrical_table(run, specification):
    rows = []
    for name, label, source, decimals in SPEC_ROWS:
        row, values = row_values(run, specification, name)
        samples = int(row.get("samples", 0))
        if samples:
            low, high, _ = spread(list(values.values()))
            cells = [number(low, decimals), "", number(high, decimals)]
            corners = row.get("corners", list(specification.corners))
            label = f"{label} ({samples} at {', '.join(corners)})"
        elif list(values) == [TYPICAL]:
            cells = ["", number(values[TYPICAL], decimals), ""]
            label = f"{label}, at {TYPICAL} only"
        else:
            cells = range_cells(values, decimals)
        rows.append([name, label] + cells + [limit_text(row), row.get("unit", ""), source])
    return table(("Row", "Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Source"), rows)


class Figures:
    """The designer's figures, from one run."""

    def __init__(self, run, specification):
        self.run = run
        self.specification = specification
        self.corners = list(specification.corners)
        self.config = specification.row("power")[0]    # the whole IP's configuration

    def at_corners(self, bench, name):
        return self.run.figures(self.config, bench, self.corners, name)

    def at_reference(self, name, reference):
        """A margins figure at each corner, with ibias at one of its points."""
        return {corner: self.run.figure(self.config, "margins", f"{corner}_ibias_{reference}",
                                        name) for corner in self.corners}

    def frequencies(self, corner):
        return [self.run.figure(self.config, "tune", corner, f"f_ghz_{round(10 * v):02d}")
                for v in VTUNE]

    def gains(self, low, high):
        return {corner: tuning_gain(VTUNE, self.frequencies(corner), low, high)
                for corner in self.corners}

    def supply_currents(self):
        power = self.at_corners("tune", "power_max_mw")
        return {corner: supply_current(power[corner], self.specification.vdd(corner))
                for corner in self.corners}

    def figures_of_merit(self):
        noise = self.at_corners("model", "pn_1mhz_dbc_hz")
        frequency = self.at_corners("model", "f_mid_ghz")
        power = self.at_corners("model", "power_mid_mw")
        return {corner: figure_of_merit(noise[corner], frequency[corner], power[corner])
                for corner in self.corners}

    def samples(self):
        config, row = self.specification.row("startup_mismatch")
        count = int(row.get("samples", 0))
        if count < 2:
            raise DatasheetError("the startup_mismatch row has fewer than two samples")
        folders = [f"{TYPICAL}_sample_{number}" for number in range(1, count + 1)]
        return self.run.figures(config, "startup", folders, "f_reference_ghz_07")

    def phase_noise(self, corner=TYPICAL):
        """The estimate's terms and total at each offset, in dBc/Hz."""
        curves = {term: [self.run.figure(self.config, "model", corner,
                                         f"pn_{term}_{label}_dbc_hz") for label in OFFSETS]
                  for term in TERMS}
        curves["total"] = [self.run.figure(self.config, "model", corner, f"pn_{label}_dbc_hz")
                           for label in OFFSETS]
        return curves


def designer_rows(figures):
    def row(label, values, unit, decimals, source):
        return [label] + range_cells(values, decimals) + [unit, source]

    tuning = [
        row("Tuning gain at vtune 0.2 V (0.2 to 0.3 V)", figures.gains(0.2, 0.3),
            "MHz/V", 0, TUNE),
        row("Tuning gain at mid-band (0.6 to 0.8 V)", figures.gains(0.6, 0.8),
            "MHz/V", 0, TUNE),
        row("Tuning gain at vtune 1.2 V (1.1 to 1.2 V)", figures.gains(1.1, 1.2),
            "MHz/V", 0, TUNE),
        row("Model's tuning gain at vtune 0.7 V", figures.at_corners("model", "k_vco_mhz_per_v"),
            "MHz/V", 0, MODEL),
        row("Frequency at vtune 0.7 V, whole IP", figures.at_corners("model", "f_mid_ghz"),
            "GHz", 4, WHOLE),
        row("Model's frequency at vtune 0.7 V", figures.at_corners("model", "f_model_ghz"),
            "GHz", 4, MODEL),
        row("Pushing against vdd at vtune 0.7 V",
            figures.at_corners("model", "pushing_mhz_per_v"), "MHz/V", 1, WHOLE),
        row("Frequency 20 to 30 ns after en rises, less the settled frequency, vtune 0.7 V",
            enable_steps(figures.at_corners("startup", "f_start_ghz_07"),
                         figures.at_corners("startup", "f_reference_ghz_07")),
            "MHz", 1, STARTUP),
    ]
    tank = [
        row("Loaded Q at the small-signal resonance, vtune 0.2 V",
            figures.at_corners("tune", "loaded_q_02"), "", 2, TUNE),
        row("Loaded Q at the small-signal resonance, vtune 1.2 V",
            figures.at_corners("tune", "loaded_q_12"), "", 2, TUNE),
        row("Tank swing at vtune 0.7 V, peak differential",
            figures.at_corners("tune", "tank_mv_07"), "mV", 0, TUNE),
        row("Output swing at vtune 0.7 V, peak differential into 100 ohm",
            figures.at_corners("model", "vout_mid_mv"), "mV", 1, WHOLE),
    ]
    supply = [
        row("Supply current with en high, largest over the tune points",
            figures.supply_currents(), "mA", 2, TUNE),
        row("Supply current with en low, the 100 uA reference included",
            figures.at_corners("tune", "supply_off_ma"), "mA", 2, TUNE),
        row("Supply power at vtune 0.7 V, whole IP", figures.at_corners("model", "power_mid_mw"),
            "mW", 2, WHOLE),
    ]
    voltages = {name: figures.at_corners("tune", f"{name.lower()}_max_mv")
                for name in ("Vds", "Vgs", "Vgd")}
    stress = [row(f"Largest {name} of any core or buffer device", values, "mV", 0, TUNE)
              for name, values in voltages.items()]
    noise = [
        row("Phase noise at 1 MHz offset, vtune 0.7 V",
            figures.at_corners("model", "pn_1mhz_dbc_hz"), "dBc/Hz", 1, ESTIMATE),
        row("FoM at 1 MHz offset, vtune 0.7 V", figures.figures_of_merit(), "dB", 1, ESTIMATE),
    ]
    tune_path = [
        row("itune at vtune 0.2 V", figures.at_corners("v2i", "itune_low_ua"), "uA", 0, V2I),
        row("itune at vtune 1.2 V", figures.at_corners("v2i", "itune_high_ua"), "uA", 0, V2I),
        row("ifold at vtune 0.7 V, operating point", figures.at_corners("tune", "ifold_ua"),
            "uA", 0, TUNE),
        row("Smallest saturation margin of the fold devices",
            figures.at_corners("v2i", "margin_min_mv"), "mV", 0, V2I),
    ]
    model = [
        row("Start-up time, t_start", figures.at_corners("model", "model_t_start_ns"),
            "ns", 2, MODEL),
        row("Output resistance a side, r_out", figures.at_corners("model", "model_r_out_ohm"),
            "ohm", 1, MODEL),
        row("Output capacitance a side, c_out", figures.at_corners("model", "model_c_out_pf"),
            "pF", 2, MODEL),
        row("Supply current with en high, idd_on", figures.at_corners("model", "model_idd_on_ma"),
            "mA", 2, MODEL),
        row("Supply current with en low, idd_off",
            figures.at_corners("model", "model_idd_off_ma"), "mA", 2, MODEL),
        row("Tune input capacitance, c_tune", figures.at_corners("model", "model_c_tune_pf"),
            "pF", 2, MODEL),
        row("Model's output swing at vtune 0.7 V, peak differential into 100 ohm",
            figures.at_corners("model", "vout_model_mv"), "mV", 1, MODEL),
        row("Model's start-up, enable to 90% of its swing",
            figures.at_corners("model", "model_t90_ns"), "ns", 2, MODEL),
    ]
    modes = [
        row("Power-down (pd high), supply current", figures.at_corners("modes", "pd_current_ua"),
            "uA", 3, MODES),
        row("Standby (pd low, en low), supply current", figures.at_corners("modes", "standby_ma"),
            "mA", 2, MODES),
        row("Run (pd low, en high), supply current, largest over the tune points",
            figures.supply_currents(), "mA", 2, TUNE),
        row("Leaving power-down: pd falling to ready", figures.at_corners("wake", "ready_us"),
            "us", 2, WAKE),
        row("Leaving standby: en rising to 90% of the tank amplitude",
            figures.at_corners("startup", "t90_ns"), "ns", 2, STARTUP),
        row("Leaving run: en falling to the tank below 5% of its amplitude",
            figures.at_corners("wake", "pulse_quiet_ns"), "ns", 2, WAKE),
    ]
    wake = [
        row("pd falling to ready, en already high", figures.at_corners("wake", "ready_us"),
            "us", 2, WAKE),
        row("ready rising to the oscillation's start", figures.at_corners("wake", "wake_start_ns"),
            "ns", 2, WAKE),
        row("Wake: frequency 200 to 250 ns after the start, against the en-high reference",
            figures.at_corners("wake", "wake_error_ppm"), "ppm", 0, WAKE),
        row("en rising 1 us after pd falls: frequency 200 to 250 ns after the start",
            figures.at_corners("wake", "late_error_ppm"), "ppm", 0, WAKE),
        row("Power-up: ramp start to ready", figures.at_corners("wake", "powerup_ready_us"),
            "us", 2, WAKE),
        row("Power-up: ramp start to the oscillation's start",
            figures.at_corners("wake", "powerup_us"), "us", 2, WAKE),
        row("Power-up: frequency 200 to 250 ns after the start",
            figures.at_corners("wake", "powerup_error_ppm"), "ppm", 0, WAKE),
        row("Enable from standby: largest 50 ns window error until 200 ns after the "
            "fast-settle switches open", figures.at_corners("wake", "f_step_ppm"), "ppm", 0, WAKE),
        row("Enable from standby: en rising to the fast-settle switches opening",
            figures.at_corners("wake", "hold_ns"), "ns", 0, WAKE),
        row("20 ns en-low pulse while running: largest 50 ns window error after it",
            figures.at_corners("wake", "pulse_error_ppm"), "ppm", 0, WAKE),
    ] + [row(f"Wake: {label} off its operating point when ready rises",
             figures.at_corners("wake", f"gate_{gate}_mv"), "mV", 2, WAKE)
         for gate, label in GATES.items()]
    real_use = []
    for reference in REFERENCES:
        current = reference.removesuffix("u")
        real_use += [
            row(f"Lowest frequency, reference {current} uA",
                figures.at_reference("f_low_ghz", reference), "GHz", 3, MARGINS),
            row(f"Highest frequency, reference {current} uA",
                figures.at_reference("f_high_ghz", reference), "GHz", 3, MARGINS),
            row(f"Smallest output, reference {current} uA",
                figures.at_reference("vout_min_mv", reference), "mV", 1, MARGINS),
        ]
    flatness = []
    for label in FLATNESS:
        vtune = f"{int(label) / 10:.1f}"
        flatness += [
            row(f"Gain error from 100 Hz to 2 MHz, vtune {vtune} V",
                figures.at_corners("flatness", f"tune_flatness_pct_{label}"), "%", 2, FLAT),
            row(f"-3 dB frequency, vtune {vtune} V",
                figures.at_corners("flatness", f"f3db_mhz_{label}"), "MHz", 0, FLAT),
        ]
    model += [
        row("Power-down current, idd_pd", figures.at_corners("model", "pd_current_ua"),
            "uA", 3, MODEL),
        row("pd falling to ready, t_ready", figures.at_corners("model", "ready_us"),
            "us", 2, MODEL),
        row("Model's pd falling to its oscillation's start, en high",
            figures.at_corners("model", "model_ready_us"), "us", 2, MODEL),
    ]
    return {"tuning": tuning, "tank": tank, "supply": supply + stress, "noise": noise,
            "tune_path": tune_path, "model": model, "modes": modes, "wake": wake,
            "real_use": real_use, "flatness": flatness}, voltages


def enable_steps(started, settled):
    """Frequency just after enable less the settled one, in MHz, at each corner."""
    if set(started) != set(settled):
        raise DatasheetError(
            f"start and reference runs are at different corners: {sorted(started)} and "
            f"{sorted(settled)}")
    return {corner: 1e3 * (started[corner] - settled[corner]) for corner in started}


def stress_sentence(voltages):
    worst = {(name, corner): value for name, values in voltages.items()
             for corner, value in values.items()}
    (name, corner), value = largest(worst)
    side = "inside" if value <= DEVICE_RANGE_MV else "beyond"
    return (f"The largest device voltage is {name} at {corner}, {number(value, 0)} mV, "
            f"{number(abs(DEVICE_RANGE_MV - value), 0)} mV {side} the "
            f"{DEVICE_RANGE_MV / 1e3:g} V range of the 1.8 V models.")


def mismatch_table(samples):
    low, high, deviation = spread(list(samples.values()))
    return table(("Figure", "Min", "Max", "Standard deviation", "Source"), [
        ["Frequency at vtune 0.7 V", f"{number(low, 4)} GHz", f"{number(high, 4)} GHz",
         f"{number(1e3 * deviation, 1)} MHz", STARTUP],
    ])


def phase_noise_table(curves):
    header = ["Term"] + [f"{offset / 1e3:g} kHz" if offset < 1e6 else f"{offset / 1e6:g} MHz"
                         for offset in OFFSETS.values()]
    return table(header, [[TERMS.get(term, term)] + [number(value, 1) for value in values]
                          for term, values in curves.items()])


def corners_sentence(specification):
    parts = []
    for name, corner in specification.corners.items():
        extras = [f"res {corner['res']}" if "res" in corner else "",
                  f"cap {corner['cap']}" if "cap" in corner else ""]
        details = ", ".join([corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
                            + [extra for extra in extras if extra])
        parts.append(f"{name} ({details})")
    listed = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]
    return f"The CI corners are {listed}."


def conditions_table(specification):
    corners = specification.corners.values()
    supply = [float(corner["vdd"]) for corner in corners]
    temperature = [float(corner["temp"]) for corner in corners]
    typical = specification.corners[TYPICAL]
    return table(("Parameter", "Min", "Typ", "Max", "Unit"), [
        ["Supply, vdd", f"{min(supply):g}", f"{typical['vdd']:g}", f"{max(supply):g}", "V"],
        ["Temperature", f"{min(temperature):g}", f"{typical['temp']:g}",
         f"{max(temperature):g}", "C"],
        ["Reference current into ibias, sunk", "", "100", "", "uA"],
        ["Tune voltage, vtune", f"{VTUNE[0]:g}", "", f"{VTUNE[-1]:g}", "V"],
        ["Load between outp and outn", "", "100", "", "ohm"],
    ])


def verdict_sentence(run, specification):
    parts = [f"{run.verdict(config)} for signoff/{config}.toml"
             for config in specification.configs]
    listed = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]
    return f"The reports of this run give the verdict {listed}."


# PLOT DATA

def tuning_data(figures):
    curves = {}
    for corner in figures.corners:
        frequencies = figures.frequencies(corner)
        middles, gains = step_gains(VTUNE, frequencies)
        curves[corner] = (np.array(VTUNE), np.array(frequencies), middles, gains)
    return curves


def startup_data(figures):
    path = figures.run.folder(figures.config, "startup", TYPICAL) / "startup_07.dat"
    data = window(read_waveform(path, ("tank",)), 0.0, STARTUP_SPAN)
    return data["time"], data["tank"]


def output_data(figures):
    path = figures.run.folder(figures.config, "tune", TYPICAL) / "tune_07.dat"
    data = read_waveform(path, ("out",))
    end = data["time"][-1]
    data = window(data, end - OUTPUT_SPAN, end)
    return data["time"], data["out"]


# DATASHEET

def generate(build, limits, run_name, output, layout):
    """Write the datasheet and its plots.

    Every figure is read before any file is written, so a damaged run leaves
    no partial datasheet."""
    from spalm import plots

    output = Path(output)
    layout = Path(layout)
    if not layout.is_file():
        raise DatasheetError(f"{layout}: no such picture of the layout")
    if not run_name.strip():
        raise DatasheetError("the run's name is empty")
    run = Run(build)
    specification = Specification(limits)
    figures = Figures(run, specification)

    electrical = electrical_table(run, specification)
    groups, voltages = designer_rows(figures)
    header = ("Figure", "Min", "Typ", "Max", "Unit", "Source")
    samples = figures.samples()
    curves = figures.phase_noise()
    tuning = tuning_data(figures)
    startup = startup_data(figures)
    buffer = output_data(figures)
    verdicts = verdict_sentence(run, specification)
    try:
        template = Template(TEMPLATE.read_text())
    except OSError as error:
        raise DatasheetError(f"{TEMPLATE}: cannot be read ({error.strerror})") from None

    pictures = {name: output.with_name(f"{output.stem}_{name}.png")
                for name in ("tuning", "startup", "phase_noise", "output")}
    links = {f"{name}_png": os.path.relpath(path, output.parent)
             for name, path in pictures.items()}
    text = template.substitute(
        run=run_name,
        verdicts=verdicts,
        corners=corners_sentence(specification),
        conditions=conditions_table(specification),
        electrical=electrical,
        tuning=table(header, groups["tuning"]),
        tank=table(header, groups["tank"]),
        supply=table(header, groups["supply"]),
        stress=stress_sentence(voltages),
        noise=table(header, groups["noise"]),
        phase_noise=phase_noise_table(curves),
        noise_factor=number(run.figure(figures.config, "model", TYPICAL, "noise_factor"), 1),
        loaded_q=number(run.figure(figures.config, "model", TYPICAL, "loaded_q"), 2),
        amplitude=number(run.figure(figures.config, "model", TYPICAL, "amplitude_mv"), 0),
        mismatch=mismatch_table(samples),
        samples=len(samples),
        tune_path=table(header, groups["tune_path"]),
        model=table(header, groups["model"]),
        modes=table(header, groups["modes"]),
        wake=table(header, groups["wake"]),
        real_use=table(header, groups["real_use"]),
        flatness=table(header, groups["flatness"]),
        tune_capacitance=number(run.figure(figures.config, "model", TYPICAL,
                                           "model_c_tune_pf"), 1),
        layout_png=os.path.relpath(layout, output.parent),
        **links)

    output.parent.mkdir(parents=True, exist_ok=True)
    plots.tuning(pictures["tuning"], tuning, run_name)
    plots.startup(pictures["startup"], *startup, RELEASE, run_name)
    plots.phase_noise(pictures["phase_noise"], list(OFFSETS.values()),
                      {TERMS.get(term, term): values for term, values in curves.items()},
                      run_name)
    plots.output(pictures["output"], *buffer, run_name)
    output.write_text(text)
    return [output] + list(pictures.values())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m spalm.datasheet",
        description="Write the datasheet and its plots from the outputs of one sign-off run.")
    parser.add_argument("--run", required=True,
                        help='the run the outputs are from, e.g. "CI run of commit abc1234"')
    parser.add_argument("--build", default="build/signoff",
                        help="the run's sign-off folder (default build/signoff)")
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/spalm.limits.toml", "signoff/spalm_core.limits.toml"],
                        help="the limits files of the configurations that were run")
    parser.add_argument("--output", default="doc/datasheet.md",
                        help="the datasheet; the plots are written beside it")
    parser.add_argument("--layout", default="doc/spalm_core_layout.png",
                        help="the picture of the drawn core that the datasheet shows")
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.build, arguments.limits, arguments.run, arguments.output,
                           arguments.layout)
    except (DatasheetError, WaveformError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
