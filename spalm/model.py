import os
import subprocess
import sys
from pathlib import Path


from spalm import measure, phase_noise
from spalm.tank import loaded_q_and_loop_gain, pair_conductance
from spalm.waveform import WaveformError, read_values, read_waveform, window

TOP = Path(__file__).resolve().parent.parent / "spice" / "spalm.sp"
VTUNE = 0.7             # mid-band
OFFSET = 1e6            # Hz, the offset the specification names
SETTLE = 10e-9          # each transient is measured from here to its end
MAX_DRIFT = 1e-3        # largest share the frequency may move between the window's halves
STEP = 0.02             # relative step of each tail current for its sensitivity
VBM_STEP = 0.01         # V step of the Miller gate bias
BENCH = ("rref", "rtune", "rloadp", "rloadn")
DETACHED = ("spalm_bias", "spalm_v2i", "spalm_v2i_wires")
PROBES = {
    "xtank": {"ct": "tank_ct"},
    "xmiller": {"ct": "miller_ct"},
    "xcore": {"itail": "core_itail", "itune": "core_itune"},
    "xbuffer": {"ibuf": "buffer_ibuf"},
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
vdd vdd 0 {{vdd}}
ven ensrc 0 {{vdd}}
ren ensrc en 1k
* 100 ohm differential receiver, centre-tapped to ground
rloadp outp 0 50
rloadn outn 0 50
* small-signal probe and start kick across the tank
iprobe tn tp dc 0 ac 1
ikick tn tp dc 0 pulse(0 1m 0.1n 10p 10p 0.5n 1)
"""

WHOLE = """\
model: whole IP at mid-band
{common}
iref vdd ibias 100u
rref vdd ibias 1meg
vtune tunesrc 0 dc {vtune} ac 1
rtune tunesrc vtune 1k
{instances}
* tail currents read through 0 V sources at the coil centre taps
vsense_tank vdd tank_ct 0
vsense_miller lc miller_ct 0
htank tank_sense 0 vsense_tank 1
hmiller miller_sense 0 vsense_miller 1
vsense_itail itail core_itail 0
vsense_itune itune core_itune 0
vsense_ibuf ibuf buffer_ibuf 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* OPERATING POINT
op
let offset = v(tp) - v(tn)
let itail = i(vsense_itail)
let itune = i(vsense_itune)
let ibuf = i(vsense_ibuf)
let vbm = v(vbm)
let xcp_tail = i(vsense_tank)
let miller_tail = i(vsense_miller)
let coil_r = @r.xtank.ra[resistance] + @r.xtank.rb[resistance]
echo "offset $&offset" > operating.txt
echo "itail $&itail" >> operating.txt
echo "itune $&itune" >> operating.txt
echo "ibuf $&ibuf" >> operating.txt
echo "vbm $&vbm" >> operating.txt
echo "xcp_tail $&xcp_tail" >> operating.txt
echo "miller_tail $&miller_tail" >> operating.txt
echo "coil_r $&coil_r" >> operating.txt
destroy all

* LIMIT CYCLE
save tp tn
tran 2p 30n 0 2p
let tank = v(tp) - v(tn)
wrdata whole.dat tank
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

* LOW-FREQUENCY NOISE AT {offset_text}
save all
noise v(miller_sense) vtune lin 1 {offset} {offset} 1
print all > contributions_miller.txt
let total = onoise_spectrum
let bench = sqrt({bench})
echo "miller_total $&total" > noise.txt
echo "miller_bench $&bench" >> noise.txt
noise v(tank_sense) vtune lin 1 {offset} {offset} 1
print all > contributions_xcp.txt
let total = onoise_spectrum
let bench = sqrt({bench})
echo "xcp_total $&total" >> noise.txt
echo "xcp_bench $&bench" >> noise.txt
noise v(xcore.gp) vtune lin 1 {offset} {offset} 1
print all > contributions_gate.txt
let total = onoise_spectrum
let bench = sqrt({bench})
echo "gate_total $&total" >> noise.txt
echo "gate_bench $&bench" >> noise.txt
noise v(xcore.gp, xcore.gn) vtune lin 1 {offset} {offset} 1
let total = onoise_spectrum
echo "gate_difference $&total" >> noise.txt
.endc
.end
"""

TANK_NOISE = """\
model: tank noise at the carrier
{common}
iref vdd ibias 100u
rref vdd ibias 1meg
vtune tunesrc 0 dc {vtune}
rtune tunesrc vtune 1k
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

ALONE = """\
model: core alone with bench tail currents
{common}
iitail vdd itail dc {itail}
ritail vdd itail 1meg
iitune vdd itune dc {itune}
ritune vdd itune 1meg
iibuf vdd ibuf dc {ibuf}
ribuf vdd ibuf 1meg
vvbm vbmsrc 0 dc {vbm}
rvbm vbmsrc vbm 1meg
cvbm vbm 0 10p
{instances}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save tp tn
{cases}
.endc
.end
"""

CASE = """\
alter iitail dc = {itail}
alter iitune dc = {itune}
alter vvbm dc = {vbm}
tran 2p 30n 0 2p
let tank = v(tp) - v(tn)
wrdata alone_{name}.dat tank
destroy all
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


def settled(path):
    data = window(read_waveform(path, ("tank",)), SETTLE)
    t, tank = data["time"], data["tank"]
    frequency, drift = measure.settled_frequency(t, tank, MAX_DRIFT)
    amplitude = measure.peak_amplitude(t, tank)
    return frequency, amplitude, drift


# ESTIMATE

def sensitivities(frequencies):
    """Frequency per unit relative tail current and per volt of vbm, by central differences."""
    return {
        "tune": (frequencies["itune_up"] - frequencies["itune_down"]) / (2 * STEP),
        "xcp_tail": (frequencies["itail_up"] - frequencies["itail_down"]) / (2 * STEP),
        "gate_bias": (frequencies["vbm_up"] - frequencies["vbm_down"]) / (2 * VBM_STEP),
    }


def estimate(operating, noise, tank, slopes, carrier, amplitude, temperature):
    """Every term at the offset, in dBc/Hz, with the figures it comes from."""
    # the IP's own devices, with the bench's resistors taken out
    own = measure.less_in_power
    tune_noise = own(noise["miller_total"], noise["miller_bench"], "Miller tail noise")
    tail_noise = own(noise["xcp_total"], noise["xcp_bench"], "cross-coupled tail noise")
    gate_single = own(noise["gate_total"], noise["gate_bench"], "Miller gate noise")
    gate_noise = phase_noise.common_mode_density(gate_single, noise["gate_difference"])
    tank_noise = own(noise["tank_total"], noise["tank_bench"], "tank noise")

    relative_tune = tune_noise / operating["miller_tail"]
    relative_tail = tail_noise / operating["xcp_tail"]
    terms = {
        "core": phase_noise.leeson_dbc_hz(tank_noise, tank["loss"], tank["q"], carrier,
                                          OFFSET, amplitude),
        "tune": phase_noise.fm_dbc_hz(slopes["tune"], relative_tune, OFFSET),
        "xcp_tail": phase_noise.fm_dbc_hz(slopes["xcp_tail"], relative_tail, OFFSET),
        "gate_bias": phase_noise.fm_dbc_hz(slopes["gate_bias"], gate_noise, OFFSET),
    }
    figures = [("pn_1mhz_dbc_hz", phase_noise.total_dbc_hz(list(terms.values())))]
    figures += [(f"pn_{name}_dbc_hz", value) for name, value in terms.items()]
    bench_tune = noise["miller_bench"] / operating["miller_tail"]
    figures += [
        ("pn_tune_bench_dbc_hz", phase_noise.fm_dbc_hz(slopes["tune"], bench_tune, OFFSET)),
        ("noise_factor", phase_noise.noise_factor(tank_noise, tank["loss"], temperature)),
        ("loaded_q", tank["q"]),
        ("loop_gain", tank["loop_gain"]),
        ("amplitude_mv", 1e3 * amplitude),
        ("f_mid_ghz", carrier / 1e9),
        ("k_tune_mhz", slopes["tune"] / 1e6),
        ("k_xcp_tail_mhz", slopes["xcp_tail"] / 1e6),
        ("k_gate_bias_mhz_per_v", slopes["gate_bias"] / 1e6),
        ("tune_noise_ppb", 1e9 * relative_tune),
        ("xcp_tail_noise_ppb", 1e9 * relative_tail),
        ("gate_bias_noise_nv", 1e9 * gate_noise),
        ("miller_tail_ua", 1e6 * operating["miller_tail"]),
        ("xcp_tail_ua", 1e6 * operating["xcp_tail"]),
    ]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        top = TOP.read_text()
        ports = subckt_ports(Path(netlist).read_text()) | subckt_ports(top)
        instances = top_instances(top)
        (folder / "top_definitions.sp").write_text(definitions(top))
        common = COMMON.format(header=header, netlist=netlist)

        probed = instance_lines(instances, ports, PROBES)
        run(folder, "whole.sp", WHOLE.format(
            common=common, vtune=VTUNE, instances="\n".join(probed), offset=OFFSET,
            offset_text=f"{OFFSET:g} Hz", bench=bench_sum(BENCH)))

        operating = read_values(folder / "operating.txt")
        if abs(operating["offset"]) > 1e-3:
            raise ModelError(
                f"the operating point is latched ({operating['offset']:.3g} V across the tank)")
        carrier, amplitude, drift = settled(folder / "whole.dat")
        low = read_values(folder / "low.txt", ("y_low",))
        admittance = read_waveform(folder / "admittance.dat", ("yre", "yim"), scale="frequency")
        g_pair = pair_conductance(low["y_low"], operating["coil_r"])
        tank = loaded_q_and_loop_gain(admittance["frequency"], admittance["yre"],
                                      admittance["yim"], g_pair, near=carrier)
        tank["loss"] = g_pair / tank["loop_gain"]

        plain = instance_lines(instances, ports)
        run(folder, "tank_noise.sp", TANK_NOISE.format(
            common=common, vtune=VTUNE, instances="\n".join(plain), carrier=f"{carrier:.6e}",
            bench=bench_sum(BENCH)))
        noise = read_values(folder / "noise.txt") | read_values(folder / "tank_noise.txt")

        nominal = {"itail": operating["itail"], "itune": operating["itune"],
                   "vbm": operating["vbm"]}
        cases = {"nominal": nominal}
        for sign, label in ((1, "up"), (-1, "down")):
            cases[f"itune_{label}"] = nominal | {"itune": nominal["itune"] * (1 + sign * STEP)}
            cases[f"itail_{label}"] = nominal | {"itail": nominal["itail"] * (1 + sign * STEP)}
            cases[f"vbm_{label}"] = nominal | {"vbm": nominal["vbm"] + sign * VBM_STEP}
        alone = instance_lines(instances, ports, drop=DETACHED)
        run(folder, "alone.sp", ALONE.format(
            common=common, instances="\n".join(alone), ibuf=operating["ibuf"],
            cases="".join(CASE.format(name=name, **values) for name, values in cases.items()),
            **nominal))
        frequencies = {name: settled(folder / f"alone_{name}.dat")[0] for name in cases}

        figures = estimate(operating, noise, tank, sensitivities(frequencies), carrier,
                           amplitude, temperature)
    except (ModelError, WaveformError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"f_alone_ghz = {frequencies['nominal'] / 1e9:.6g}")
    print(f"drift_mid_ppm = {1e6 * drift:.6g}")
    print("model: pn_1mhz_dbc_hz is an estimate from .noise at the operating point, not a "
          "periodic noise analysis: Leeson with the loaded Q for the tank, and the tune path, "
          "cross-coupled tail and Miller gate bias each as narrow-band FM through its "
          "measured sensitivity")
    return 0


if __name__ == "__main__":
    sys.exit(main())
