import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from spalm import fit, measure, phase_noise
from spalm.tank import pair_conductance, tank_at_carrier
from spalm.waveform import WaveformError, read_values, read_waveform, window

TOP = Path(__file__).resolve().parent.parent / "spice" / "spalm.sp"
VTUNE = 0.7             # V, mid-band, where the model is compared
TUNE_RANGE = (0.2, 1.2)
SWEEP = (0.15, 1.25, 0.1)  # V2I sweep, which steps past VTUNE
CORE_POINTS = (0.2, 0.45, 0.95, 1.2)  # V, tune voltages whose itune the core is fed
OFFSET = 1e6            # Hz, the offset the specification names
OFFSETS = (1e4, 1e5, 1e6, 1e7)
RELEASE = 2e-9          # enable edge and kick of the core runs
QUIET_FROM = 0.5e-9     # start of the en-low current window
SETTLE = 12e-9          # each transient is measured from here to its end
STOP = 30e-9
WINDOW = 8e-9           # settling window of the start-up time
END_SHARE = 0.5         # least end amplitude, as a share of the settled one
QUIET_SHARE = 0.05      # largest swing before release, as a share of the settled one
MAX_DRIFT = 1e-3        # largest share the frequency may move between the window's halves
STEP = 0.02             # relative step of the cross-coupled tail current
VBM_STEP = 0.01         # V step of the Miller gate bias
PUSH_STEP = 0.05        # V step of vdd for the pushing
OPEN_SHARE = 0.1        # settle below this share of vdd leaves the fast-settle switches open
PD_FALL = 0.5e-6        # pd edge of the wake runs
DOWN_STOP = 20e-6       # power-down run, averaged over its last quarter
WAKE_STOP = 12e-6
QUIET_SWING = 0.01      # V, largest tank swing in power-down
MODEL_WAKE_TAIL = 50e-9  # the model's wake run goes on this long past the fitted ready
IBIAS = 100e-6
LOAD = 50               # ohm, each side of the receiver
BENCH = ("rref", "rtune", "rloadp", "rloadn")
OPERATING_VALUES = ("offset", "buffer_tail", "settle", "itail", "itune", "ibuf", "vbm",
                    "xcp_tail", "miller_tail", "coil_r", "coil_l")
DETACHED = ("spalm_bias", "spalm_v2i", "spalm_v2i_wires")
BUFFER = ("spalm_buffer", "spalm_buffer_wires")
PROBES = {
    "xtank": {"ct": "tank_ct"},
    "xmiller": {"ct": "miller_ct"},
    "xcore": {"itail": "core_itail", "itune": "core_itune"},
    "xbuffer": {"ibuf": "buffer_ibuf", "vdd": "buffer_supply"},
}
TRANSFER_PROBES = {
    "xcore": {"itail": "core_itail", "itune": "core_itune"},
    "xbuffer": {"ibuf": "buffer_ibuf"},
    "xbias": {"vdd": "tune_supply"},
    "xv2i": {"vdd": "tune_supply"},
}


class ModelError(RuntimeError):
    pass


# NETLIST TEXT

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text):
    ports = {}
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            ports[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    return ports


def top_instances(text, name="spalm"):
    """Instances of one subcircuit as (name, nodes, model, parameters)."""
    inside = False
    instances = []
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1] == name:
            inside = True
        elif keyword == ".ends" and inside:
            return instances
        elif inside:
            if keyword[0] != "x":
                raise ModelError(f"{name} holds a line that is no subcircuit instance: {line!r}")
            parameters = [token for token in tokens[1:] if "=" in token]
            plain = [token for token in tokens[1:] if "=" not in token]
            instances.append((tokens[0], plain[:-1], plain[-1], parameters))
    raise ModelError(f"no complete subcircuit {name}")


def instance_lines(instances, ports, renames=None, drop=()):
    """Instance lines at the deck's top level, vss on ground, with ports renamed.

    renames maps an instance name to {port: net}."""
    renames = dict(renames or {})
    lines = []
    for name, nodes, model, parameters in instances:
        if model in drop:
            continue
        if model not in ports:
            raise ModelError(f"no subcircuit {model} for instance {name}")
        if len(ports[model]) != len(nodes):
            raise ModelError(
                f"{name} has {len(nodes)} nodes but {model} has {len(ports[model])} ports")
        nets = ["0" if node == "vss" else node for node in nodes]
        for port, net in renames.pop(name, {}).items():
            if port not in ports[model]:
                raise ModelError(f"{model} has no port {port}")
            nets[ports[model].index(port)] = net
        lines.append(" ".join([name, *nets, model, *parameters]))
    if renames:
        raise ModelError(f"no instance {', '.join(sorted(renames))} to rename ports of")
    return lines


def definitions(text):
    """The top-level file without its .include lines, for the wire-load subcircuits."""
    return "\n".join(line for line in text.splitlines()
                     if not line.lstrip().lower().startswith(".include")) + "\n"


# DECKS

COMMON = """\
.include {header}
.include {netlist}
.include top_definitions.sp
* the ideal coils of the specification
.param cturn=0 cground=0
vdd vdd 0 {{vdd}}
* pd held low unless a run alters it
vpd pdsrc 0 pulse(0 0 0 100p 100p 1 2)
rpd pdsrc pd 1k
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50
"""

# en held high and the 100 uA reference, for the decks of the whole IP
PINS = """\
ven ensrc 0 {vdd}
ren ensrc en 1k
iref vdd ibias 100u
rref vdd ibias 1meg"""

# the bias currents into the core and buffer, read through 0 V sources
SENSES = """\
vsense_itail itail core_itail 0
vsense_itune itune core_itune 0
vsense_ibuf ibuf buffer_ibuf 0"""

BIAS_READS = """\
let itail = i(vsense_itail)
let itune = i(vsense_itune)
let ibuf = i(vsense_ibuf)
let vbm = v(vbm)"""

SAVE_SETTINGS = """\
set wr_singlescale
set wr_vecnames
option numdgt=10
"""

TRANSFER = """\
model: V2I transfer into the IP at DC
{common}
{pins}
vtune vtune 0 dc {vtune} ac 1
{instances}
{senses}
* the tune path's own supply
vsense_tune vdd tune_supply 0

.control
{save_settings}
dc vtune {start} {stop} {step}
{bias_reads}
let vibias = v(ibias)
let idd_tune = i(vsense_tune)
wrdata transfer.dat itune itail ibuf vbm vibias idd_tune
destroy all

* TUNE INPUT CAPACITANCE
{capacitance}
.endc
.end
"""

CAPACITANCE = """\
alter vtune dc = {vtune}
ac lin 1 {frequency} {frequency}
let c = -imag(i(vtune)) / (2 * pi * {frequency})
echo "c_tune_{label} $&c" {redirect} capacitance.txt
destroy all
"""

ALONE = """\
model: core and buffer at bench tail currents
{common}
{enable}
* the bench's currents come from their own supply, so i(vdd) is the IP's
vbench vbench 0 {{vdd}}
iitail vbench itail dc 100u
ritail vbench itail 1meg
iitune vbench itune dc 1m
ritune vbench itune 1meg
iibuf vbench ibuf dc 100u
ribuf vbench ibuf 1meg
vvbm vbmsrc 0 dc 1
rvbm vbmsrc vbm 1meg
cvbm vbm 0 10p
{instances}

.control
{save_settings}
save tp tn outp outn vdd#branch
{cases}
.endc
.end
"""

# held from the start, with a 1 mA kick, for steady frequency and swing
STEADY = """\
ven ensrc 0 {{vdd}}
ren ensrc en 1k
ikick tn tp dc 0 pulse(0 1m 0.1n 10p 10p 0.5n 1)
"""

# The start-up runs release en with a 10 uA kick. Their frequency is not used,
# because the tail's filtered gate takes far longer than the run to recover
# from the enable edge.
RELEASED = """\
ven ensrc 0 pulse(0 {{vdd}} {release} 50p 50p 1 2)
ren ensrc en 1k
ikick tn tp dc 0 pulse(0 10u {release} 10p 10p 0.5n 1)
"""

CASE = """\
alter iitail dc = {itail}
alter iitune dc = {itune}
alter iibuf dc = {ibuf}
alter vvbm dc = {vbm}
tran 2p {stop} 0 2p
let tank = v(tp) - v(tn)
let out = v(outp) - v(outn)
let idd = -i(vdd)
wrdata alone_{name}.dat tank out idd
destroy all
"""

OUTPUT = """\
model: buffer output impedance
.include {header}
.include {netlist}
.include top_definitions.sp
vdd vdd 0 {{vdd}}
* the buffer running, its fast-settle switch open
vrun run 0 {{vdd}}
vsettle settle 0 0
vsettleb settleb 0 {{vdd}}
iibuf vdd ibuf dc {ibuf}
ribuf vdd ibuf 1meg
* tank nodes at the coil's centre-tap level, the other side loaded
vtp tp 0 {{vdd}}
vtn tn 0 {{vdd}}
rloadn outn 0 50
iprobe 0 outp dc 0 ac 1
{instances}

.control
{save_settings}
ac lin 91 1.8g 3.6g
let zre = real(v(outp))
let zim = imag(v(outp))
wrdata output.dat zre zim
.endc
.end
"""

# the model at a tune voltage into the 100 ohm receiver, for the model's decks
MODEL_INSTANCE = """\
vtune tunesrc 0 dc {vtune}
rtune tunesrc vtune 1k
nspalm vdd 0 ibias en pd vtune outp outn spalm_model
rloadp outp 0 50
rloadn outn 0 50
.model spalm_model spalm
{parameters}"""

MODEL = """\
model: Verilog-A model at mid-band
.include {header}
vdd vdd 0 {{vdd}}
iref vdd ibias 100u
rref vdd ibias 1meg
ven ensrc 0 pulse(0 {{vdd}} {release} 50p 50p 1 2)
ren ensrc en 1k
vpd pdsrc 0 0
rpd pdsrc pd 1k
{instance}

.control
{save_settings}
tran 2p {stop} 0 2p
let out = v(outp) - v(outn)
let idd = -i(vdd)
wrdata model.dat out idd
.endc
.end
"""

WHOLE = """\
model: whole IP at mid-band
{common}
{pins}
vtune tunesrc 0 dc {vtune} ac 1
rtune tunesrc vtune 1k
* small-signal probe and a 1 mA start kick across the tank
iprobe tn tp dc 0 ac 1
ikick tn tp dc 0 pulse(0 1m 0.1n 10p 10p 0.5n 1)
{instances}
* tail currents read through 0 V sources at the coil centre taps
vsense_tank vdd tank_ct 0
vsense_miller lc miller_ct 0
vsense_buffer vdd buffer_supply 0
htank tank_sense 0 vsense_tank 1
hmiller miller_sense 0 vsense_miller 1
hbuffer buffer_sense 0 vsense_buffer 1
{senses}

.control
{save_settings}

* OPERATING POINT
op
let offset = v(tp) - v(tn)
{bias_reads}
let xcp_tail = i(vsense_tank)
let miller_tail = i(vsense_miller)
let coil_r = @r.xtank.ra[resistance] + @r.xtank.rb[resistance]
let coil_l = @l.xtank.la[inductance] + @l.xtank.lb[inductance]
let buffer_tail = i(vsense_buffer)
let settle = v(settle)
echo "offset $&offset" > operating.txt
echo "buffer_tail $&buffer_tail" >> operating.txt
echo "settle $&settle" >> operating.txt
echo "itail $&itail" >> operating.txt
echo "itune $&itune" >> operating.txt
echo "ibuf $&ibuf" >> operating.txt
echo "vbm $&vbm" >> operating.txt
echo "xcp_tail $&xcp_tail" >> operating.txt
echo "miller_tail $&miller_tail" >> operating.txt
echo "coil_r $&coil_r" >> operating.txt
echo "coil_l $&coil_l" >> operating.txt
destroy all

* LIMIT CYCLE
save tp tn outp outn vdd#branch
tran 2p {stop} 0 2p
let tank = v(tp) - v(tn)
let out = v(outp) - v(outn)
let idd = -i(vdd)
wrdata whole.dat tank out idd
destroy all

* TANK ADMITTANCE
ac lin 1 1e6 1e6
let y_low = real(1 / (v(tp) - v(tn)))
echo "y_low $&y_low" > low.txt
destroy all
ac lin 601 1.5g 4.5g
let zdiff = v(tp) - v(tn)
let yre = real(1 / zdiff)
let yim = imag(1 / zdiff)
wrdata admittance.dat yre yim
destroy all

* LOW-FREQUENCY NOISE
* A sweep leaves its integrated noise as the current plot, so each run steps
* back to its spectra.
save all
{noise_runs}noise v(xcore.gp, xcore.gn) vtune dec 1 {first_offset} {last_offset} 1
setplot previous
let difference = onoise_spectrum
wrdata noise_gate_difference.dat difference
destroy all

* PUSHING
save tp tn outp outn vdd#branch
{pushing}
.endc
.end
"""

PUSH = """\
alter vdd dc = {vdd}
alter ven dc = {vdd}
tran 2p {stop} 0 2p
let tank = v(tp) - v(tn)
let out = v(outp) - v(outn)
let idd = -i(vdd)
wrdata whole_{name}.dat tank out idd
destroy all
"""

# The reference hangs on its own source, so i(vdd) is the IP's current alone.
MODES = """\
model: power-down current and wake of the IP
{common}
ven ensrc 0 0
ren ensrc en 1k
vbench vbench 0 {{vdd}}
iref vbench ibias 100u
rref vbench ibias 1meg
vtune tunesrc 0 dc {vtune}
rtune tunesrc vtune 1k
{instances}

.control
{save_settings}
save vdd#branch pd xready.ready xready.r tp tn
let supply = @vdd[dc]
alter @vpd[pulse] = [ $&supply $&supply 0 100p 100p 1 2 ]
tran 10n {down_stop} 0 1u
let idd = -i(vdd)
let tank = v(tp) - v(tn)
wrdata down.dat idd tank
destroy all
alter @vpd[pulse] = [ $&supply 0 {pd_fall} 100p 100p 1 2 ]
tran 10n {wake_stop} 0 20n
let ready = v(xready.ready)
let timer = v(xready.r)
wrdata wake.dat pd ready timer
.endc
.end
"""

# the model, woken by pd with en high, and its power-down current
MODEL_WAKE = """\
model: Verilog-A model woken by pd
.include {header}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
iref vbench ibias 100u
rref vbench ibias 1meg
ven ensrc 0 {{vdd}}
ren ensrc en 1k
vpd pdsrc 0 pulse({{vdd}} 0 {pd_fall} 100p 100p 1 2)
rpd pdsrc pd 1k
{instance}

.control
{save_settings}
tran 10p {stop} 0 1n
let out = v(outp) - v(outn)
let idd = -i(vdd)
wrdata model_wake.dat out idd pd
.endc
.end
"""

NOISE_RUN = """\
noise v({node}) vtune dec 1 {first_offset} {last_offset} 1
setplot previous
print all > contributions_{name}.txt
let total = onoise_spectrum
let bench = sqrt({bench})
wrdata noise_{name}.dat total bench
"""

# the Miller tail, the cross-coupled tail, the buffer tail and one Miller gate
NOISE_NODES = {"miller": "miller_sense", "xcp": "tank_sense", "buffer": "buffer_sense",
               "gate": "xcore.gp"}

TANK_NOISE = """\
model: tank noise at the carrier
{common}
{pins}
vtune tunesrc 0 dc {vtune}
rtune tunesrc vtune 1k
iprobe tn tp dc 0 ac 1
{instances}

.control
option numdgt=10
* inoise is the differential Norton current, since the input is the probe
noise v(tp, tn) iprobe lin 1 {carrier} {carrier} 1
print all > contributions_tank.txt
let gain = onoise_spectrum / inoise_spectrum
let total = inoise_spectrum
let bench = sqrt({bench}) / gain
echo "tank_total $&total" > tank_noise.txt
echo "tank_bench $&bench" >> tank_noise.txt
.endc
.end
"""


def bench_sum(names):
    return " + ".join(f"onoise_{name}^2" for name in names)


def run(folder, deck_name, text):
    path = folder / deck_name
    path.write_text(text)
    log = folder / (path.stem + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text().splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise ModelError(f"{deck_name}: ngspice failed ({detail}); see {log}")


def steady(path):
    """Settled frequency, swings and supply current of a run held enabled."""
    data = window(read_waveform(path, ("tank", "out", "idd")), SETTLE)
    t = data["time"]
    frequency, drift = measure.settled_frequency(t, data["tank"], MAX_DRIFT)
    return {
        "frequency": frequency,
        "drift": drift,
        "amplitude": measure.peak_amplitude(t, data["tank"]),
        "out": measure.peak_amplitude(t, data["out"]),
        "idd_on": measure.time_average(t, data["idd"]),
    }


def start_up(path):
    """t90 after the enable edge at RELEASE and the supply current before it."""
    data = read_waveform(path, ("tank", "idd"))
    t, tank = data["time"], data["tank"]
    end = window(data, SETTLE)
    amplitude = measure.peak_amplitude(end["time"], end["tank"])
    measure.quiet_until(t, tank, RELEASE, QUIET_SHARE * amplitude)
    before = window(data, QUIET_FROM, RELEASE)
    return {
        "t90": measure.t90(t, tank, RELEASE, WINDOW, END_SHARE * amplitude),
        "idd_off": measure.time_average(before["time"], before["idd"]),
    }


# MODEL PARAMETERS

def transfer_curve(path):
    data = read_waveform(path, ("itune", "itail", "ibuf", "vbm", "vibias", "idd_tune"),
                         scale="v-sweep")
    if np.any(np.isclose(data["v-sweep"], VTUNE)):
        raise ModelError(f"the V2I sweep holds vtune = {VTUNE} V, the point the model is "
                         "compared at")
    return data


def point_bias(transfer, vtune, itune_fit):
    """Bench currents for the core at one tune voltage, from the V2I run."""
    sweep = transfer["v-sweep"]
    return {
        "itune": fit.cubic(itune_fit, vtune - VTUNE),
        "itail": fit.interpolate(vtune, sweep, transfer["itail"], "itail"),
        "ibuf": fit.interpolate(vtune, sweep, transfer["ibuf"], "ibuf"),
        "vbm": fit.interpolate(vtune, sweep, transfer["vbm"], "vbm"),
        "idd_tune": fit.interpolate(vtune, sweep, transfer["idd_tune"], "tune path supply"),
    }


def output_impedance(path, frequency):
    data = read_waveform(path, ("zre", "zim"), scale="frequency")
    sweep = data["frequency"]
    impedance = complex(fit.interpolate(frequency, sweep, data["zre"], "output resistance"),
                        fit.interpolate(frequency, sweep, data["zim"], "output reactance"))
    return fit.series_rc(impedance, frequency)


def modes_run(folder, half):
    """Power-down current and ready delay of the IP from the modes deck's runs."""
    down = read_waveform(folder / "down.dat", ("idd", "tank"))
    t = down["time"]
    swing = float(np.max(np.abs(down["tank"])))
    if swing > QUIET_SWING:
        raise ModelError(f"the tank swings {swing:.3g} V in power-down")
    end = window(down, t[-1] - 0.25 * (t[-1] - t[0]))
    wake = read_waveform(folder / "wake.dat", ("pd", "ready", "timer"))
    falls = measure.crossing(wake["time"], wake["pd"], half, rising=False)
    ready = measure.crossing(wake["time"], wake["ready"], half, after=falls)
    share = np.interp(ready, wake["time"], wake["timer"]) / (2 * half)
    return {"idd_pd": measure.time_average(end["time"], end["idd"]), "t_ready": ready - falls,
            "ready_share": float(share)}


def model_parameters(transfer, points, itune_fit, r_out, c_out, capacitance, modes):
    """The Verilog-A parameters from the V2I run, the core points, the buffer run and the
    modes run."""
    itune_mid = itune_fit[0]
    itunes = [point["bias"]["itune"] for point in points]
    roots = np.sqrt(itunes)
    period_fit = fit.cubic_about(roots, [point["frequency"] ** -2 for point in points],
                                 np.sqrt(itune_mid))
    swings = [fit.open_circuit_swing(point["out"], r_out, c_out, LOAD, point["frequency"])
              for point in points]
    swing_fit = fit.cubic_about(itunes, swings, itune_mid)
    parameters = {"vtune_min": TUNE_RANGE[0], "vtune_max": TUNE_RANGE[1], "vtune_mid": VTUNE}
    parameters |= {f"itune_{k}": value for k, value in enumerate(itune_fit)}
    parameters["itune_mid"] = itune_mid
    parameters |= {f"period_{k}": value for k, value in enumerate(period_fit)}
    parameters |= {f"swing_{k}": value for k, value in enumerate(swing_fit)}
    parameters |= {
        "t_start": max(point["t90"] for point in points),
        "r_out": r_out,
        "c_out": c_out,
        "idd_on": np.mean([point["idd_on"] + point["bias"]["idd_tune"] for point in points]),
        "idd_off": np.mean([point["idd_off"] + point["bias"]["idd_tune"] for point in points]),
        "r_ibias": float(np.mean(transfer["vibias"])) / IBIAS,
        "c_tune": np.mean(list(capacitance.values())),
        "idd_pd": modes["idd_pd"],
        "t_ready": modes["t_ready"],
        "ready_share": modes["ready_share"],
    }
    for name in ("r_out", "c_out", "t_start", "r_ibias", "c_tune", "period_0", "swing_0",
                 "t_ready"):
        measure.check_scalar(parameters[name], f"model parameter {name}", above=0.0)
    measure.check_scalar(parameters["idd_pd"], "model parameter idd_pd", minimum=0.0)
    measure.check_scalar(parameters["ready_share"], "model parameter ready_share", above=0.0,
                         below=1.0)
    return {name: float(value) for name, value in parameters.items()}


def model_card(parameters):
    return "\n".join(f"+ {name}={value:.10e}" for name, value in parameters.items())


def model_frequency(parameters, itune):
    if not itune > 0:
        raise ModelError(f"the model's itune is {itune:.4g} A, so it has no frequency")
    period = fit.cubic([parameters[f"period_{k}"] for k in range(4)],
                       np.sqrt(itune) - np.sqrt(parameters["itune_mid"]))
    if not period > 0:
        raise ModelError(f"the model's 1/f^2 is {period:.4g} s^2 at itune = {itune:.4g} A")
    return period ** -0.5


def tuning_gain(parameters, vtune):
    """The model's own df/dvtune and df/d(relative itune) at vtune, inside its range."""
    itune_fit = [parameters[f"itune_{k}"] for k in range(4)]
    period_fit = [parameters[f"period_{k}"] for k in range(4)]
    u = vtune - parameters["vtune_mid"]
    itune = fit.cubic(itune_fit, u)
    frequency = model_frequency(parameters, itune)
    root = np.sqrt(itune)

    # f = P^-1/2 with P cubic in sqrt(itune)
    slope = fit.cubic_slope(period_fit, root - np.sqrt(parameters["itune_mid"]))
    per_itune = -0.5 * frequency ** 3 * slope / (2 * root)
    return {"per_volt": per_itune * fit.cubic_slope(itune_fit, u), "per_share": per_itune * itune}


# ESTIMATE

def sensitivities(frequencies):
    """Frequency per unit relative tail current and per volt of vbm, by central differences."""
    return {
        "xcp_tail": (frequencies["itail_up"] - frequencies["itail_down"]) / (2 * STEP),
        "buffer_tail": (frequencies["ibuf_up"] - frequencies["ibuf_down"]) / (2 * STEP),
        "gate_bias": (frequencies["vbm_up"] - frequencies["vbm_down"]) / (2 * VBM_STEP),
    }


def noise_at(spectra, offset):
    """Every low-frequency noise density at one offset of the noise runs."""
    values = {}
    for name, data in spectra.items():
        hits = np.flatnonzero(np.isclose(data["frequency"], offset, rtol=1e-6))
        if hits.size != 1:
            raise ModelError(f"the {name} noise run has no single point at {offset:g} Hz")
        for column, series in data.items():
            if column != "frequency":
                values[f"{name}_{column}"] = float(series[hits[0]])
    return values


def estimate(operating, noise, tank_noise, tank, slopes, carrier, amplitude, offset):
    """Every term at one offset, in dBc/Hz."""
    # the IP's own devices, with the bench's resistors taken out
    own = measure.less_in_power
    tune_noise = own(noise["miller_total"], noise["miller_bench"], "Miller tail noise")
    tail_noise = own(noise["xcp_total"], noise["xcp_bench"], "cross-coupled tail noise")
    buffer_noise = own(noise["buffer_total"], noise["buffer_bench"], "buffer tail noise")
    gate_single = own(noise["gate_total"], noise["gate_bench"], "Miller gate noise")
    gate_noise = phase_noise.common_mode_density(gate_single, noise["gates_difference"])

    relative_tune = tune_noise / operating["miller_tail"]
    relative_tail = tail_noise / operating["xcp_tail"]
    relative_buffer = buffer_noise / operating["buffer_tail"]
    return {
        "core": phase_noise.leeson_dbc_hz(tank_noise, tank["loss"], tank["q"], carrier,
                                          offset, amplitude),
        "tune": phase_noise.fm_dbc_hz(slopes["tune"], relative_tune, offset),
        "xcp_tail": phase_noise.fm_dbc_hz(slopes["xcp_tail"], relative_tail, offset),
        "buffer_tail": phase_noise.fm_dbc_hz(slopes["buffer_tail"], relative_buffer, offset),
        "gate_bias": phase_noise.fm_dbc_hz(slopes["gate_bias"], gate_noise, offset),
    }


def offset_label(offset):
    for scale, unit in ((1e6, "mhz"), (1e3, "khz")):
        if offset >= scale:
            return f"{offset / scale:g}{unit}"
    return f"{offset:g}hz"


# BENCH

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        top = TOP.read_text()
        ports = subckt_ports(Path(netlist).read_text()) | subckt_ports(top)
        instances = top_instances(top)
        (folder / "top_definitions.sp").write_text(definitions(top))
        common = COMMON.format(header=header, netlist=netlist)

        # V2I TRANSFER
        capacitance_cases = "".join(
            CAPACITANCE.format(vtune=vtune, frequency=OFFSET, label=label, redirect=redirect)
            for label, vtune, redirect in zip(("low", "high"), TUNE_RANGE, (">", ">>")))
        run(folder, "transfer.sp", TRANSFER.format(
            common=common, pins=PINS, senses=SENSES, bias_reads=BIAS_READS,
            save_settings=SAVE_SETTINGS, vtune=SWEEP[0],
            instances="\n".join(instance_lines(instances, ports, TRANSFER_PROBES)),
            start=SWEEP[0], stop=SWEEP[1], step=SWEEP[2], capacitance=capacitance_cases))
        transfer = transfer_curve(folder / "transfer.dat")
        capacitance = read_values(folder / "capacitance.txt", ("c_tune_low", "c_tune_high"))
        itune_fit = fit.cubic_about(transfer["v-sweep"], transfer["itune"], VTUNE)

        # CORE AT BENCH CURRENTS
        # The tune points are the core's characterisation, and the sensitivity
        # cases about the whole IP's operating point come later.
        biases = {f"point_{k}": point_bias(transfer, vtune, itune_fit)
                  for k, vtune in enumerate(CORE_POINTS)}
        alone = "\n".join(instance_lines(instances, ports, drop=DETACHED))
        run(folder, "points.sp", ALONE.format(
            common=common, save_settings=SAVE_SETTINGS, enable=STEADY.format(),
            instances=alone, cases="".join(CASE.format(name=name, stop=STOP, **bias)
                                           for name, bias in biases.items())))
        run(folder, "start.sp", ALONE.format(
            common=common, save_settings=SAVE_SETTINGS, enable=RELEASED.format(release=RELEASE),
            instances=alone, cases="".join(CASE.format(name=f"start_{name}", stop=STOP, **bias)
                                           for name, bias in biases.items())))
        points = []
        for name, bias in biases.items():
            point = steady(folder / f"alone_{name}.dat")
            point |= start_up(folder / f"alone_start_{name}.dat")
            point["bias"] = bias
            points.append(point)

        # BUFFER OUTPUT
        buffer = [instance for instance in instances if instance[2] in BUFFER]
        mean_frequency = float(np.mean([point["frequency"] for point in points]))
        run(folder, "output.sp", OUTPUT.format(
            header=header, netlist=netlist, save_settings=SAVE_SETTINGS,
            ibuf=float(np.mean(transfer["ibuf"])),
            instances="\n".join(instance_lines(buffer, ports))))
        r_out, c_out = output_impedance(folder / "output.dat", mean_frequency)

        # MODEL RUN
        # POWER-DOWN AND WAKE
        run(folder, "modes.sp", MODES.format(
            common=common, save_settings=SAVE_SETTINGS, vtune=VTUNE, down_stop=DOWN_STOP,
            pd_fall=PD_FALL, wake_stop=WAKE_STOP,
            instances="\n".join(instance_lines(instances, ports))))
        modes = modes_run(folder, vdd / 2)

        parameters = model_parameters(transfer, points, itune_fit, r_out, c_out, capacitance,
                                      modes)
        instance = MODEL_INSTANCE.format(vtune=VTUNE, parameters=model_card(parameters))
        run(folder, "model.sp", MODEL.format(
            header=header, save_settings=SAVE_SETTINGS, release=RELEASE, stop=STOP,
            instance=instance))
        model_data = read_waveform(folder / "model.dat", ("out", "idd"))
        model_end = window(model_data, SETTLE)
        f_model, _ = measure.settled_frequency(model_end["time"], model_end["out"], MAX_DRIFT)
        v_model = measure.peak_amplitude(model_end["time"], model_end["out"])
        t_model = measure.t90(model_data["time"], model_data["out"], RELEASE, WINDOW,
                              END_SHARE * v_model)
        gain = tuning_gain(parameters, VTUNE)
        run(folder, "model_wake.sp", MODEL_WAKE.format(
            header=header, save_settings=SAVE_SETTINGS, pd_fall=PD_FALL,
            stop=PD_FALL + parameters["t_ready"] + MODEL_WAKE_TAIL, instance=instance))
        model_wake = read_waveform(folder / "model_wake.dat", ("out", "idd", "pd"))
        before = window(model_wake, 0.5 * PD_FALL, PD_FALL)
        model_idd_pd = measure.time_average(before["time"], before["idd"])
        model_ready = measure.oscillation_start(
            model_wake["time"], model_wake["out"], END_SHARE * v_model, PD_FALL) - PD_FALL

        # WHOLE IP
        probed = instance_lines(instances, ports, PROBES)
        pushing = "".join(PUSH.format(vdd=vdd + sign * PUSH_STEP, name=name, stop=STOP)
                          for name, sign in (("up", 1), ("down", -1)))
        noise_runs = "".join(
            NOISE_RUN.format(node=node, name=name, first_offset=OFFSETS[0],
                             last_offset=OFFSETS[-1], bench=bench_sum(BENCH))
            for name, node in NOISE_NODES.items())
        run(folder, "whole.sp", WHOLE.format(
            common=common, pins=PINS, senses=SENSES, bias_reads=BIAS_READS,
            save_settings=SAVE_SETTINGS, vtune=VTUNE, stop=STOP,
            instances="\n".join(probed), first_offset=OFFSETS[0], last_offset=OFFSETS[-1],
            noise_runs=noise_runs, pushing=pushing))

        operating = read_values(folder / "operating.txt", OPERATING_VALUES)
        if abs(operating["offset"]) > 1e-3:
            raise ModelError(
                f"the operating point is latched ({operating['offset']:.3g} V across the tank)")
        if operating["settle"] > OPEN_SHARE * vdd:
            raise ModelError(
                f"settle is at {operating['settle']:.3g} V at the operating point, so the noise "
                "runs would see the fast-settle switches closed")
        whole = steady(folder / "whole.dat")
        carrier, amplitude = whole["frequency"], whole["amplitude"]
        f_up = steady(folder / "whole_up.dat")["frequency"]
        f_down = steady(folder / "whole_down.dat")["frequency"]
        low = read_values(folder / "low.txt", ("y_low",))
        admittance = read_waveform(folder / "admittance.dat", ("yre", "yim"), scale="frequency")
        g_pair = pair_conductance(low["y_low"], operating["coil_r"])
        tank = tank_at_carrier(admittance["frequency"], admittance["yre"], admittance["yim"],
                               g_pair, operating["coil_l"], carrier)

        plain = instance_lines(instances, ports)
        run(folder, "tank_noise.sp", TANK_NOISE.format(
            common=common, pins=PINS, vtune=VTUNE, instances="\n".join(plain),
            carrier=f"{carrier:.6e}",
            bench=bench_sum(BENCH)))
        tank_values = read_values(folder / "tank_noise.txt", ("tank_total", "tank_bench"))
        tank_noise = measure.less_in_power(tank_values["tank_total"], tank_values["tank_bench"],
                                           "tank noise")
        spectra = {
            "miller": read_waveform(folder / "noise_miller.dat", ("total", "bench"),
                                    scale="frequency"),
            "xcp": read_waveform(folder / "noise_xcp.dat", ("total", "bench"), scale="frequency"),
            "buffer": read_waveform(folder / "noise_buffer.dat", ("total", "bench"),
                                    scale="frequency"),
            "gate": read_waveform(folder / "noise_gate.dat", ("total", "bench"),
                                  scale="frequency"),
            "gates": read_waveform(folder / "noise_gate_difference.dat", ("difference",),
                                   scale="frequency"),
        }

        # SENSITIVITIES ABOUT THE OPERATING POINT
        nominal = {"itail": operating["itail"], "itune": operating["itune"],
                   "ibuf": operating["ibuf"], "vbm": operating["vbm"]}
        cases = {}
        for sign, label in ((1, "up"), (-1, "down")):
            cases[f"itail_{label}"] = nominal | {"itail": nominal["itail"] * (1 + sign * STEP)}
            cases[f"ibuf_{label}"] = nominal | {"ibuf": nominal["ibuf"] * (1 + sign * STEP)}
            cases[f"vbm_{label}"] = nominal | {"vbm": nominal["vbm"] + sign * VBM_STEP}
        run(folder, "alone.sp", ALONE.format(
            common=common, save_settings=SAVE_SETTINGS, enable=STEADY.format(),
            instances=alone, cases="".join(CASE.format(name=name, stop=STOP, **values)
                                           for name, values in cases.items())))
        frequencies = {name: steady(folder / f"alone_{name}.dat")["frequency"]
                       for name in cases}
        slopes = sensitivities(frequencies) | {"tune": gain["per_share"]}

        terms = {}
        for offset in OFFSETS:
            noise = noise_at(spectra, offset)
            terms[offset] = estimate(operating, noise, tank_noise, tank, slopes, carrier,
                                     amplitude, offset)
        bench_tune = noise_at(spectra, OFFSET)["miller_bench"] / operating["miller_tail"]
    except (ModelError, WaveformError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = [
        ("f_mid_error_pct", fit.error_pct(f_model, carrier)),
        ("f_model_ghz", f_model / 1e9),
        ("f_mid_ghz", carrier / 1e9),
        ("k_vco_mhz_per_v", gain["per_volt"] / 1e6),
        ("vout_model_mv", 1e3 * v_model),
        ("vout_mid_mv", 1e3 * whole["out"]),
        ("model_t90_ns", 1e9 * t_model),
        ("pushing_mhz_per_v", (f_up - f_down) / (2 * PUSH_STEP) / 1e6),
        ("power_mid_mw", 1e3 * vdd * whole["idd_on"]),
    ]
    for offset, values in terms.items():
        label = offset_label(offset)
        figures.append((f"pn_{label}_dbc_hz", phase_noise.total_dbc_hz(list(values.values()))))
        figures += [(f"pn_{name}_{label}_dbc_hz", value) for name, value in values.items()]
    figures += [
        ("pn_tune_bench_1mhz_dbc_hz", phase_noise.fm_dbc_hz(slopes["tune"], bench_tune, OFFSET)),
        ("noise_factor", phase_noise.noise_factor(tank_noise, tank["loss"], temperature)),
        ("loaded_q", tank["q"]),
        ("loop_gain", tank["loop_gain"]),
        ("amplitude_mv", 1e3 * amplitude),
        ("k_tune_mhz", slopes["tune"] / 1e6),
        ("k_xcp_tail_mhz", slopes["xcp_tail"] / 1e6),
        ("k_buffer_tail_mhz", slopes["buffer_tail"] / 1e6),
        ("k_gate_bias_mhz_per_v", slopes["gate_bias"] / 1e6),
        ("miller_tail_ua", 1e6 * operating["miller_tail"]),
        ("xcp_tail_ua", 1e6 * operating["xcp_tail"]),
        ("buffer_tail_ua", 1e6 * operating["buffer_tail"]),
        ("drift_mid_ppm", 1e6 * whole["drift"]),
    ]
    residual, where = fit.largest_residual(itune_fit, transfer["v-sweep"], transfer["itune"],
                                           VTUNE)
    figures += [
        ("itune_fit_residual_ua", 1e6 * residual),
        ("model_t_start_ns", 1e9 * parameters["t_start"]),
        ("model_r_out_ohm", parameters["r_out"]),
        ("model_c_out_pf", 1e12 * parameters["c_out"]),
        ("model_idd_on_ma", 1e3 * parameters["idd_on"]),
        ("model_idd_off_ma", 1e3 * parameters["idd_off"]),
        ("model_c_tune_pf", 1e12 * parameters["c_tune"]),
        ("ready_us", 1e6 * parameters["t_ready"]),
        ("model_ready_us", 1e6 * model_ready),
        ("pd_current_ua", 1e6 * parameters["idd_pd"]),
        ("model_pd_current_ua", 1e6 * model_idd_pd),
    ]
    for k, point in enumerate(points):
        figures += [(f"core_f_ghz_{k}", point["frequency"] / 1e9),
                    (f"core_itune_ua_{k}", 1e6 * point["bias"]["itune"])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"model: the itune cubic is furthest from the V2I run at vtune = {where:.2f} V")
    print("model: the parameters are in model.sp, from the V2I run, the core at "
          f"{len(points)} tune currents and the buffer run at this corner")
    print("model: pn_*_dbc_hz are estimates from .noise at the operating point, not a "
          "periodic noise analysis: Leeson with the loaded Q at the carrier, from the "
          "capacitance that resonates the tank coil there and the loss at the small-signal "
          "resonance, and the tune path, "
          "cross-coupled tail, buffer tail and Miller gate bias each as narrow-band FM, the "
          "tune path through the model's own tuning gain; the noise runs see the fast-settle "
          "switches open")
    return 0


if __name__ == "__main__":
    sys.exit(main())
