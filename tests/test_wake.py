import numpy as np
import pytest

from spalm import measure, wake
from spalm.measure import MeasureError
from spalm.waveform import WaveformError

from columns import write_columns

F_REF = 2.45e9
AMPLITUDE = 0.85
HALF = 0.9
STEP = 5e-12


def tone(t, frequency, start=None, growth=0.3e-9, offset_ppm=None):
    """A tank waveform of the given frequency (a function of time or a number), silent before
    start and growing from 1 uV to AMPLITUDE after it."""
    rate = frequency(t) if callable(frequency) else np.full(t.size, float(frequency))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))])
    if start is None:
        envelope = np.full(t.size, AMPLITUDE)
    else:
        later = np.clip(t - start, 0, None)
        envelope = AMPLITUDE / (1 + (AMPLITUDE / 1e-6 - 1) * np.exp(-later / growth))
        envelope = np.where(t < start, 1e-6, envelope)
    return envelope * np.sin(2 * np.pi * phase + 0.2)


def edge(t, at, rising=True, level=2 * HALF, width=100e-12):
    share = np.clip((t - at) / width, 0, 1)
    return level * (share if rising else 1 - share)


def grid(stop, start=0.0):
    return np.arange(start, stop, STEP)


# operating points of the filtered gates, and where the wake leaves them
GATE_OPERATING = {"xg": 0.95, "ntf": 0.82, "vbm": 1.21, "npf": 0.76, "nflf": 1.18,
                  "tailgate": 0.85}
GATE_WAKE = {"xg": 0.0003, "ntf": -0.0001, "vbm": 0.0005, "npf": -0.002, "nflf": 0.0,
             "tailgate": 0.0012}


def gates(t, offsets=None, drift=0.0):
    """Gate columns at their operating points plus offsets, drifting by drift volts a
    microsecond."""
    offsets = offsets or {}
    return {gate: np.full(t.size, level + offsets.get(gate, 0.0)) + drift * t / 1e-6
            for gate, level in GATE_OPERATING.items()}


# EVENTS

@pytest.mark.parametrize("rising, expected", [(True, 1.25e-9), (False, 3.75e-9)])
def test_crossing_finds_the_edge_asked_for(rising, expected):
    t = np.linspace(0, 5e-9, 501)
    v = np.interp(t, [0, 1e-9, 1.5e-9, 3.5e-9, 4e-9, 5e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert measure.crossing(t, v, 0.9, rising=rising) == pytest.approx(expected, abs=1e-15)


def test_crossing_after_a_time():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t % 4e-9) < 2e-9, 0.0, 1.8)
    assert measure.crossing(t, v, 0.9, after=3e-9) == pytest.approx(6e-9, abs=2e-11)


def test_crossing_that_never_happens():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no falling crossing of 0.9 V"):
        measure.crossing(t, np.full(t.size, 1.8), 0.9, rising=False)


def test_oscillation_start_of_a_growing_tone():
    t = grid(30e-9)
    v = tone(t, F_REF, start=10e-9)
    # the logistic envelope reaches half its end value after ln(AMPLITUDE / 1 uV) growth times
    expected = 10e-9 + 0.3e-9 * np.log(AMPLITUDE / 1e-6 - 1)
    assert measure.oscillation_start(t, v, 0.5 * AMPLITUDE, 5e-9) == pytest.approx(expected,
                                                                                   abs=0.1e-9)


def test_oscillation_start_ignores_a_burst_before_the_time_given():
    t = grid(40e-9)
    v = np.where(t < 5e-9, tone(t, F_REF), tone(t, F_REF, start=20e-9))
    start = measure.oscillation_start(t, v, 0.5 * AMPLITUDE, 10e-9)
    assert 20e-9 < start < 25e-9


def test_oscillation_that_never_reaches_the_level():
    t = grid(20e-9)
    with pytest.raises(MeasureError, match="never reaches 0.5 V"):
        measure.oscillation_start(t, 0.1 * np.sin(2 * np.pi * F_REF * t), 0.5, 0.0)


# WINDOWS

@pytest.mark.parametrize("ppm", [-2300, -480, 0, 350])
def test_window_error_of_a_known_offset(ppm):
    t = grid(300e-9)
    v = tone(t, F_REF * (1 + ppm * 1e-6))
    assert 1e6 * measure.window_error(t, v, F_REF, 200e-9, 50e-9) == pytest.approx(ppm, abs=2)


def test_window_outside_the_data():
    t = grid(240e-9)
    with pytest.raises(MeasureError, match="lies outside the data"):
        measure.window_error(t, tone(t, F_REF), F_REF, 200e-9, 50e-9)


def stepped(first_ppm, second_ppm, change):
    def rate(t):
        return F_REF * (1 + 1e-6 * np.where(t < change, first_ppm, second_ppm))
    return rate


@pytest.mark.parametrize("first, second", [(-600, 300), (300, -600), (600, -300), (-300, 600)])
def test_largest_window_error_in_either_order(first, second):
    t = grid(600e-9)
    v = tone(t, stepped(first, second, 300e-9))
    error, where = measure.largest_window_error(t, v, F_REF, 100e-9, 500e-9, 50e-9, 5e-9)
    worst = first if abs(first) > abs(second) else second
    assert 1e6 * error == pytest.approx(worst, abs=2)
    assert (where + 50e-9 <= 300e-9) == (worst == first)


def test_last_window_before_the_first():
    t = grid(100e-9)
    with pytest.raises(MeasureError, match="is before the first"):
        measure.largest_window_error(t, tone(t, F_REF), F_REF, 50e-9, 40e-9, 10e-9, 5e-9)


# RUNS

def write_wake(folder, name="wake.dat", ready=6.5e-6, start=6.505e-6, ppm=200, end=None):
    quiet = np.union1d(np.linspace(0, ready - 1e-9, 400), np.arange(0.499e-6, 0.501e-6, 10e-12))
    busy = grid(end or ready + 300e-9, ready - 1e-9 + STEP)
    t = np.concatenate([quiet, busy])
    tank = tone(t, F_REF * (1 + ppm * 1e-6), start=start)
    write_columns(folder / name, {"time": t, "tank": tank, "pd": edge(t, 0.5e-6, rising=False),
                                  "en": np.full(t.size, 2 * HALF), "ready": edge(t, ready),
                                  "settle": edge(t, ready + 240e-9, rising=False),
                                  **gates(t, GATE_WAKE)})


def test_wake_on_a_known_start(tmp_path):
    write_wake(tmp_path)
    result = wake.wake_run(tmp_path / "wake.dat", F_REF, AMPLITUDE, HALF)
    # both edges cross half their swing 50 ps after they begin
    assert result["ready"] == pytest.approx(6.0e-6, abs=1e-12)
    assert 1e6 * result["error"] == pytest.approx(200, abs=2)
    assert 0 < result["start"] < 10e-9


def test_wake_that_swings_before_ready_fails(tmp_path):
    write_wake(tmp_path, start=6.3e-6)
    with pytest.raises(MeasureError, match="not quiet before release"):
        wake.wake_run(tmp_path / "wake.dat", F_REF, AMPLITUDE, HALF)


def test_wake_that_ends_too_soon_fails(tmp_path):
    write_wake(tmp_path, end=6.5e-6 + 200e-9)
    with pytest.raises(MeasureError, match="lies outside the data"):
        wake.wake_run(tmp_path / "wake.dat", F_REF, AMPLITUDE, HALF)


def write_powerup(folder, first_supply=0.0, ready=12.2e-6):
    quiet = np.linspace(0, ready - 1e-9, 600)
    busy = grid(ready + 300e-9, ready - 1e-9 + STEP)
    t = np.concatenate([quiet, busy])
    supply = np.clip(t / 10e-6, 0, 1) * 2 * HALF
    supply[0] = first_supply
    write_columns(folder / "powerup.dat", {
        "time": t, "tank": tone(t, F_REF * (1 - 150e-6), start=ready + 2e-9), "pd": 0 * t,
        "en": supply, "ready": edge(t, ready), "settle": edge(t, ready + 240e-9, rising=False),
        "supply_node": supply})


def test_powerup_from_the_ramp_start(tmp_path):
    write_powerup(tmp_path)
    result = wake.powerup_run(tmp_path / "powerup.dat", F_REF, AMPLITUDE, HALF)
    assert result["ready"] == pytest.approx(12.2e-6 + 50e-12, abs=1e-12)
    assert 12.2e-6 < result["start"] < 12.2e-6 + 10e-9
    assert 1e6 * result["error"] == pytest.approx(-150, abs=2)


def test_powerup_must_start_from_zero(tmp_path):
    write_powerup(tmp_path, first_supply=0.3)
    with pytest.raises(MeasureError, match="does not start from zero"):
        wake.powerup_run(tmp_path / "powerup.dat", F_REF, AMPLITUDE, HALF)


def write_step(folder, opens=300e-9, settle=True, pulse_ppm=None):
    """The enable-step run: -900 ppm until 80 ns after en rises, the reference frequency
    until 180 ns after, -300 ppm until 30 ns after the switches open, then +100 ppm. With
    pulse_ppm, en then goes low from 640 to 660 ns and the restart runs at pulse_ppm."""
    t = grid((opens + 250e-9 if settle else 700e-9) if pulse_ppm is None else 1200e-9)
    ppm = np.select([t < 100e-9, t < 200e-9, t < opens + 30e-9], [-900, 0, -300], 100)
    en = edge(t, 20e-9)
    level = np.full(t.size, 2 * HALF) if not settle else 2 * HALF - edge(t, opens)
    envelope = np.ones(t.size)
    if pulse_ppm is not None:
        ppm = np.where(t > 660e-9, pulse_ppm, ppm)
        en = en - edge(t, 640e-9) + edge(t, 660e-9)
        level = np.where((t > 640e-9) & (t < 900e-9), 2 * HALF, level)
        envelope = np.where((t > 640.05e-9) & (t < 660.05e-9),
                            np.exp(-np.clip(t - 640.05e-9, 0, None) / 0.5e-9), 1.0)
    tank = envelope * tone(t, lambda _: F_REF * (1 + 1e-6 * ppm))
    write_columns(folder / "step.dat", {"time": t, "tank": tank, "en": en, "settle": level,
                                        **gates(t, drift=0.01)})


def test_reference_from_the_step_run_while_the_switches_hold(tmp_path):
    write_step(tmp_path)
    frequency, amplitude = wake.reference_window(tmp_path / "step.dat", HALF)
    assert frequency == pytest.approx(F_REF, rel=2e-6)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_reference_fails_when_the_switches_open_inside_its_window(tmp_path):
    write_step(tmp_path, opens=150e-9)
    with pytest.raises(MeasureError, match="open 130 ns after en rises, before the reference "
                                           "window ends at 170 ns"):
        wake.reference_window(tmp_path / "step.dat", HALF)


def test_step_takes_the_windows_from_200_ns_after_en(tmp_path):
    write_step(tmp_path)
    result = wake.step_run(tmp_path / "step.dat", F_REF, AMPLITUDE, HALF)
    assert result["hold"] == pytest.approx(280e-9, abs=1e-12)
    # the -900 ppm stretch ends before the first window, so -300 ppm is the worst
    assert 1e6 * result["error"] == pytest.approx(-300, abs=3)


def test_step_whose_switches_never_open_fails(tmp_path):
    write_step(tmp_path, settle=False)
    with pytest.raises(MeasureError, match="no falling crossing"):
        wake.step_run(tmp_path / "step.dat", F_REF, AMPLITUDE, HALF)


def test_step_with_a_short_hold_still_judges_one_window(tmp_path):
    write_step(tmp_path, opens=40e-9)
    result = wake.step_run(tmp_path / "step.dat", F_REF, AMPLITUDE, HALF)
    assert result["where"] == pytest.approx(200e-9)
    assert 1e6 * result["error"] == pytest.approx(100, abs=3)


def write_pulse(folder, ppm=50):
    t = grid(700e-9)
    en = 2 * HALF - edge(t, 40e-9) + edge(t, 60e-9)
    running = (t < 40.05e-9) | (t > 60.05e-9)
    ring = np.where(t < 40.05e-9, 1.0, np.exp(-(t - 40.05e-9) / 0.5e-9))
    tank = np.where(running, 1.0, ring) * tone(t, F_REF * (1 + ppm * 1e-6))
    settle = np.where((t > 40e-9) & (t < 300e-9), 2 * HALF, 0.0)
    write_columns(folder / "pulse.dat", {"time": t, "tank": tank, "en": en, "settle": settle})


def test_pulse_quiet_time_and_restart(tmp_path):
    write_pulse(tmp_path)
    result = wake.pulse_run(tmp_path / "pulse.dat", F_REF, AMPLITUDE, HALF)
    # the ring falls to 5% of the 0.85 V reference after 0.5 ns * ln(1 / 0.0588)
    assert result["quiet"] == pytest.approx(0.5e-9 * np.log(1 / 0.0588), abs=0.25e-9)
    assert 1e6 * result["error"] == pytest.approx(50, abs=3)


def test_gate_distances_at_ready(tmp_path):
    write_wake(tmp_path)
    write_step(tmp_path)
    distances = wake.gate_distances(tmp_path / "wake.dat", tmp_path / "step.dat", HALF)
    # against the first sample of the step run, not its drifting later ones
    assert distances == pytest.approx(GATE_WAKE, abs=1e-9)


def test_gate_distances_need_every_gate(tmp_path):
    write_step(tmp_path)
    t = np.linspace(0, 7e-6, 701)
    write_columns(tmp_path / "wake.dat", {"time": t, "pd": edge(t, 0.5e-6, rising=False),
                                          "ready": edge(t, 6.5e-6), "xg": 0 * t + 0.95})
    with pytest.raises(WaveformError, match="missing columns: ntf, vbm, npf, nflf, tailgate"):
        wake.gate_distances(tmp_path / "wake.dat", tmp_path / "step.dat", HALF)


# BENCH

def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_wake(tmp_path)
    write_wake(tmp_path, name="late.dat", ppm=-40)
    write_powerup(tmp_path)
    write_step(tmp_path, pulse_ppm=-20)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ready_us"] == pytest.approx(6.0, abs=1e-6)
    assert figures["wake_error_ppm"] == pytest.approx(200, abs=2)
    assert figures["late_error_ppm"] == pytest.approx(-40, abs=2)
    assert figures["powerup_error_ppm"] == pytest.approx(-150, abs=2)
    assert figures["f_step_ppm"] == pytest.approx(-300, abs=3)
    assert figures["hold_ns"] == pytest.approx(280, abs=1e-3)
    assert figures["pulse_error_ppm"] == pytest.approx(-20, abs=3)
    assert figures["f_reference_ghz"] == pytest.approx(2.45, rel=1e-6)
    assert figures["gate_npf_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_main_without_a_run_fails(tmp_path, monkeypatch, capsys):
    write_step(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake.main() == 1
    assert "wake.dat: no such file" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path):
    (tmp_path / "wake.dat").write_text("time tank pd ready\n0 0 1.8 0\n1e-9 x 1.8 0\n")
    with pytest.raises(WaveformError, match="'x' in column 'tank' is not a number"):
        wake.wake_run(tmp_path / "wake.dat", F_REF, AMPLITUDE, HALF)
