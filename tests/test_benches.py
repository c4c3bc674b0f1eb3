import numpy as np
import pytest

from spalm import tune
from spalm.measure import time_average
from spalm.waveform import WaveformError, read_values

from columns import write_columns


# AVERAGES AND VALUES

def test_time_average_weights_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    v = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    # a triangle of height 4 and base 0.2 on a level of 1, over 4 s
    assert time_average(t, v) == pytest.approx(1 + 0.4 / 4)
    assert time_average(t, v) != pytest.approx(np.mean(v))


def test_read_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vtune 0.7\nxcp_gm 0.0161\n")
    assert read_values(path, ("vtune", "xcp_gm")) == {"vtune": 0.7, "xcp_gm": 0.0161}


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("vtune\n", "not 'name value'"),
    ("vtune 0.7 1\n", "not 'name value'"),
    ("vtune abc\n", "not a number"),
    ("vtune nan\n", "NaN or infinity"),
    ("vtune 0.7\nvtune 0.8\n", "given twice"),
    ("vtune 0.7\n", "missing values: xcp_gm"),
])
def test_read_values_rejects(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_values(path, ("vtune", "xcp_gm"))


def test_read_values_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_values(tmp_path / "op.txt")


# TUNE SUMMARY

BIAS = {"itail": 1e-4, "itune": 7e-4, "ibuf": 1e-4, "ifold": 1.6e-3, "xcp_tail": 2.5e-3,
        "miller_tail": 1.75e-3, "buffer_tail": 3e-3}


def stress(vds=1.5, vgs=1.2, vgd=1.1, device="core xm3"):
    return {"vds": (vds, device), "vgs": (vgs, device), "vgd": (vgd, device)}


def point(label, frequency, vout, power, silent=False, headroom=0.2, vds=1.5):
    return {"label": label, "vtune": int(label) / 10, "frequency": frequency, "vout": vout,
            "power": power, "silent": silent, "drift": 1e-5, "amplitude": 0.6,
            "miller_vds": 0.5, "miller_headroom": headroom, "xcp_headroom": headroom + 0.1,
            "stress": stress(vds=vds), "bias": BIAS}


def figures_of(points):
    return dict(tune.summarize(points))


@pytest.mark.parametrize("order", [1, -1])
def test_tune_summary_picks_worst_in_either_order(order):
    points = [point("02", 2.30e9, 0.120, 0.026, headroom=0.08, vds=1.7),
              point("07", 2.50e9, 0.140, 0.022, headroom=0.2, vds=1.5),
              point("12", 2.70e9, 0.150, 0.019, headroom=0.3, vds=1.6)][::order]
    figures = figures_of(points)
    assert figures["f_low_ghz"] == pytest.approx(2.30)
    assert figures["f_high_ghz"] == pytest.approx(2.70)
    assert figures["f_ratio"] == pytest.approx(2.70 / 2.30)
    assert figures["vout_min_mv"] == pytest.approx(120)
    assert figures["power_max_mw"] == pytest.approx(26)
    assert figures["points_silent"] == 0
    assert figures["off_sign_steps"] == 0
    assert figures["vds_max_mv"] == pytest.approx(1700)
    assert figures["xcp_headroom_mv"] == pytest.approx(180)
    assert figures["miller_headroom_mv_02"] == pytest.approx(80)


def test_tune_summary_counts_a_reversed_step():
    points = [point("02", 2.30e9, 0.1, 0.02), point("03", 2.40e9, 0.1, 0.02),
              point("04", 2.35e9, 0.1, 0.02), point("05", 2.60e9, 0.1, 0.02)]
    assert figures_of(points)["off_sign_steps"] == 1


def test_silent_point_leaves_the_band_unprinted():
    points = [point("02", 2.30e9, 0.120, 0.026), point("07", None, 1e-6, 0.020, silent=True),
              point("12", 2.70e9, 0.150, 0.019)]
    figures = figures_of(points)
    assert figures["points_silent"] == 1
    assert figures["vout_min_mv"] == pytest.approx(1e-3)
    for name in ("f_low_ghz", "f_high_ghz", "f_ratio", "off_sign_steps"):
        assert name not in figures


# TUNE BENCH ON KNOWN WAVEFORMS

COIL_R = 13.8
G_PAIR = 8e-3           # the pair's net negative conductance
G_NET = -4e-3           # across the tank at the resonance, so the loss is 4 mS


def tune_folder(tmp_path, frequencies, amplitude=0.07, chirp_label=None):
    t = np.arange(0, 30e-9, 2e-12)
    window = t[-2501:]
    for label, frequency in zip(tune.LABELS, frequencies):
        phase = 2 * np.pi * frequency * t
        if label == chirp_label:
            # 0.3% down over the run, as a point still charging its coupling capacitors
            phase = 2 * np.pi * frequency * (t - 0.003 * t ** 2 / (2 * t[-1]))
        write_columns(tmp_path / f"tune_{label}.dat", {
            "time": t, "tank": 0.6 * np.sin(phase), "out": 2 * amplitude * np.sin(phase + 0.3),
            "idd": np.full(t.size, 0.012)})

        wphase = 2 * np.pi * frequency * window
        gate = 1.2 + 0.25 * np.sin(wphase)
        nets = {name: np.full(window.size, level) for name, level in (
            ("vdd_", 1.8), ("run", 1.8), ("runb", 0.0), ("settle", 0.0), ("settleb", 1.8),
            ("xs", 0.9), ("xd", 0.85), ("xg", 1.1), ("mts", 0.25), ("dts", 0.25),
            ("mt", 0.35), ("mms", 0.15), ("dms", 0.1), ("itail", 1.1), ("itune", 0.8),
            ("bsp", 1.0), ("bsn", 1.0), ("btail", 0.9), ("bleg", 0.4), ("btailgate", 0.8),
            ("ibuf", 0.8))}
        nets.update({
            "tp_": 1.8 + 0.3 * np.sin(wphase), "tn_": 1.8 - 0.3 * np.sin(wphase),
            "gp": gate, "gn": 2.4 - gate,
            # drains swing against their gates: 1.45 - 0.3 at the gate peak
            "dp": 1.45 - 0.3 * np.sin(wphase), "dn": 1.45 + 0.3 * np.sin(wphase),
            "ms": np.full(window.size, 0.4),
            "bdp": 1.5 - 0.2 * np.sin(wphase), "bdn": 1.5 + 0.2 * np.sin(wphase)})
        write_columns(tmp_path / f"stress_{label}.dat", {"window": window, **nets})
        if label == "02":
            edge_nets(tmp_path, window, nets)

        bias = "".join(f"{name} {value}\n" for name, value in BIAS.items())
        lines = (f"vtune {int(label) / 10}\nmiller_vdsat 0.15\nxcp_vdsat 0.2\n"
                 f"coil_r {COIL_R}\n" + bias)
        if label in tune.BAND_ENDS:
            lines += f"y_low {1 / COIL_R - G_PAIR}\n"
        (tmp_path / f"op_{label}.txt").write_text(lines)

    frequency = np.linspace(1.5e9, 4.5e9, 401)
    omega = 2 * np.pi * frequency
    for label in tune.BAND_ENDS:
        write_columns(tmp_path / f"ac_{label}.dat", {
            "frequency": frequency, "yre": np.full(frequency.size, G_NET),
            "yim": omega * 0.35e-12 - 1 / (omega * 8e-9)})
    idle = np.arange(0, 20e-9, 10e-12)
    write_columns(tmp_path / "disabled.dat", {
        "time": idle, "idd": np.full(idle.size, 2.4e-3), "tank": np.full(idle.size, 1e-6)})


def edge_nets(tmp_path, window, nets):
    """The edge run: the point's nets, with en low for a stretch while the Miller switch's
    source ms rests at 0.3 V, and a stretch in power-down where vdd lies across the pair
    drains with the Miller source at vss."""
    edges = dict(nets)
    low = (window > window[0] + 1e-9) & (window < window[0] + 2e-9)
    down = window > window[0] + 3e-9
    edges["run"] = np.where(low | down, 0.0, nets["run"])
    edges["ms"] = np.select([low, down], [0.3, 0.0], nets["ms"])
    for net in ("dp", "dn"):
        edges[net] = np.where(down, 1.8, nets[net])
    write_columns(tmp_path / "stress_edges.dat", {"window": window, **edges})


def run_tune(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = tune.main()
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, lines, captured


def test_tune_main_on_known_waveforms(tmp_path, monkeypatch, capsys):
    tune_folder(tmp_path, np.linspace(2.3e9, 2.7e9, 11))
    status, lines, captured = run_tune(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(lines["f_low_ghz"]) == pytest.approx(2.3, rel=1e-4)
    assert float(lines["f_high_ghz"]) == pytest.approx(2.7, rel=1e-4)
    assert abs(float(lines["drift_ppm_07"])) < 10
    assert float(lines["vout_min_mv"]) == pytest.approx(140, rel=1e-2)
    assert float(lines["tank_mv_07"]) == pytest.approx(600, rel=1e-2)
    assert float(lines["power_max_mw"]) == pytest.approx(21.6, rel=1e-6)
    assert float(lines["points_silent"]) == 0
    # at the gate peak the drain is at 1.15 V and the source at 0.4 V
    assert float(lines["miller_vds_mv_07"]) == pytest.approx(750, abs=3)
    # mt - mms less vdsat: 0.35 - 0.15 - 0.15; the tail's drain xd, below the series
    # switch, less mts and vdsat: 0.85 - 0.25 - 0.2
    assert float(lines["miller_headroom_mv_07"]) == pytest.approx(50, abs=1e-6)
    assert float(lines["xcp_headroom_mv"]) == pytest.approx(400, abs=1e-6)
    # over the tune points the largest |vds| is the Miller pair's drain peak of 1.75 V
    # over 0.4 V, ahead of the cross-coupled pair's 2.1 - 0.9 V; largest |vgs| the
    # Miller switch's 1.8 - 0.35 V, ahead of the buffer switch's 1.8 - 0.4 V
    assert float(lines["vgs_max_mv"]) == pytest.approx(1450, abs=2)
    assert "largest |vgs| over the tune points is 1450 mV, on core xsm" in captured.out
    # xpark's gate at vss under its drain at vdd is left out, so the Miller switch's
    # 1.8 - 0.4 V is the largest |vgd|
    assert float(lines["vgd_max_mv"]) == pytest.approx(1400, abs=2)
    assert "largest |vds| over the tune points is 1350 mV, on core xm" in captured.out
    # Over the edges the Miller drain peaks at 1.75 V over ms at 0.3 V while en is low.
    # In power-down the drains sit at vdd over ms at vss, 1.8 V, which only vdd lies
    # across, so it is left out.
    assert float(lines["vds_edges_max_mv"]) == pytest.approx(1450, abs=2)
    assert float(lines["vds_max_mv"]) == pytest.approx(1450, abs=2)
    assert "largest |vds| over the en and pd edges is 1450 mV, on core xm" in captured.out
    # loss 4 mS against the pair's 8 mS
    assert float(lines["loop_gain_02"]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines["ifold_ua"]) == pytest.approx(1600)
    assert float(lines["miller_tail_ua_12"]) == pytest.approx(1750)
    assert float(lines["supply_off_ma"]) == pytest.approx(2.4)


def test_tune_main_fails_on_a_chirping_point(tmp_path, monkeypatch, capsys):
    tune_folder(tmp_path, np.linspace(2.3e9, 2.7e9, 11), chirp_label="07")
    status, lines, captured = run_tune(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not settled" in captured.err
    assert "f_low_ghz" not in lines


def test_tune_main_fails_on_a_missing_point(tmp_path, monkeypatch, capsys):
    tune_folder(tmp_path, np.linspace(2.3e9, 2.7e9, 11))
    (tmp_path / "tune_05.dat").unlink()
    status, _, captured = run_tune(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "tune_05.dat: no such file" in captured.err


def test_tune_main_fails_when_en_low_leaves_it_running(tmp_path, monkeypatch, capsys):
    tune_folder(tmp_path, np.linspace(2.3e9, 2.7e9, 11))
    idle = np.arange(0, 20e-9, 10e-12)
    write_columns(tmp_path / "disabled.dat", {
        "time": idle, "idd": np.full(idle.size, 2.4e-3),
        "tank": 0.5 * np.sin(2 * np.pi * 2.5e9 * idle)})
    status, _, captured = run_tune(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "with en low" in captured.err
