import numpy as np
import pytest

from spalm import startup
from spalm.measure import MeasureError

from columns import write_columns

F_MAIN = 2.5e9
TAU = 1.5e-9
KICKED = 2e-3           # V of tank just after the 10 uA kick
END = 0.6               # V of tank at the end of every run


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# START-UP SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_the_slowest_in_either_order(order):
    times = dict(zip(("02", "07", "12")[::order], (12e-9, 31e-9, 18e-9)))
    figures = dict(startup.summarize(times))
    assert figures["t90_ns"] == pytest.approx(31)
    assert figures["t90_ns_07"] == pytest.approx(31)


def test_startup_slowest_first_and_last():
    assert dict(startup.summarize({"02": 40e-9, "07": 10e-9, "12": 20e-9}))["t90_ns"] == pytest.approx(40)
    assert dict(startup.summarize({"02": 10e-9, "07": 20e-9, "12": 40e-9}))["t90_ns"] == pytest.approx(40)


# MAIN MODE

@pytest.mark.parametrize("frequency", [2.0e9, 2.18e9, 3.01e9, 3.4e9])
def test_mode_inside_the_window(frequency):
    startup.check_mode(frequency, "start")


@pytest.mark.parametrize("frequency, shown", [(1.95e9, "1.95"), (3.45e9, "3.45"), (5.65e9, "5.65")])
def test_mode_outside_the_window(frequency, shown):
    with pytest.raises(MeasureError, match=f"the start settles at {shown} GHz, outside the main "
                                           "mode's 2 to 3.4 GHz"):
        startup.check_mode(frequency, "start")


# WHOLE BENCH ON KNOWN WAVEFORMS

def logistic(after):
    return END / (1 + (END / KICKED - 1) * np.exp(-after / TAU))


def startup_folder(folder, start=None, reference=None):
    """Writes both runs for every label. start and reference map a label to
    a function of (t, after release) giving the tank voltage, in place of a
    good logistic start at F_MAIN and a steady reference."""
    start = start or {}
    reference = reference or {}
    t = np.arange(0, 80e-9, 2e-12)
    reference_t = np.arange(0, 40e-9, 2e-12)
    after = np.clip(t - startup.RELEASE, 0, None)
    for label in startup.LABELS:
        steady = reference.get(label, lambda time: END * np.sin(2 * np.pi * F_MAIN * time))
        write_columns(folder / f"reference_{label}.dat",
                      {"time": reference_t, "tank": steady(reference_t)})
        good = lambda time, later: logistic(later) * np.sin(2 * np.pi * F_MAIN * time)
        write_columns(folder / f"startup_{label}.dat",
                      {"time": t, "tank": start.get(label, good)(t, after)})


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = startup.main()
    captured = capsys.readouterr()
    return status, printed(captured.out), captured.err


def test_startup_main_on_a_logistic_start(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path)
    status, lines, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    # logistic: 90% of the end at tau ln(9 (A/a0 - 1))
    expected = TAU * np.log(9 * (END / KICKED - 1)) * 1e9
    assert lines["t90_ns"] == pytest.approx(expected, abs=0.2)
    assert lines["end_mv_07"] == pytest.approx(600, rel=1e-2)
    for label in startup.LABELS:
        assert lines[f"f_start_ghz_{label}"] == pytest.approx(2.5, rel=1e-5)
        assert lines[f"f_reference_ghz_{label}"] == pytest.approx(2.5, rel=1e-5)


def test_startup_main_reports_each_frequency(tmp_path, monkeypatch, capsys):
    frequencies = {"02": 2.3e9, "07": 2.5e9, "12": 2.8e9}
    start = {label: (lambda f: lambda t, after: logistic(after) * np.sin(2 * np.pi * f * t))(f)
             for label, f in frequencies.items()}
    reference = {label: (lambda f: lambda t: END * np.sin(2 * np.pi * (f + 10e6) * t))(f)
                 for label, f in frequencies.items()}
    startup_folder(tmp_path, start, reference)
    status, lines, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    for label, frequency in frequencies.items():
        assert lines[f"f_start_ghz_{label}"] == pytest.approx(frequency / 1e9, rel=1e-5)
        assert lines[f"f_reference_ghz_{label}"] == pytest.approx((frequency + 10e6) / 1e9, rel=1e-5)


def test_startup_main_fails_when_the_kick_dies(tmp_path, monkeypatch, capsys):
    def dead(t, after):
        ring = 2e-3 * np.exp(-after / 0.3e-9) * (t >= startup.RELEASE) + 1e-9
        return ring * np.sin(2 * np.pi * F_MAIN * t)

    startup_folder(tmp_path, start={"12": dead})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "vtune = 1.2 V: oscillator did not start" in error
    assert "t90_ns" not in lines


def test_startup_main_fails_on_a_tone_through_the_release(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, start={"07": lambda t, after: END * np.sin(2 * np.pi * F_MAIN * t)})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "vtune = 0.7 V: not quiet before release" in error
    assert "t90_ns" not in lines


@pytest.mark.parametrize("level, quiet", [(0.02, True), (0.04, False)])
def test_startup_quiet_limit_is_five_percent_of_the_reference(tmp_path, monkeypatch, capsys,
                                                             level, quiet):
    def noisy(t, after):
        leak = np.where(t <= startup.RELEASE, level, 0.0)
        return (logistic(after) + leak) * np.sin(2 * np.pi * F_MAIN * t + 0.4)

    startup_folder(tmp_path, start={"02": noisy})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == (0 if quiet else 1)
    assert ("not quiet before release" in error) is not quiet
    assert ("t90_ns" in lines) is quiet


def test_startup_main_fails_in_the_second_mode(tmp_path, monkeypatch, capsys):
    def second(t, after):
        return logistic(after) * np.sin(2 * np.pi * 5.6e9 * t)

    startup_folder(tmp_path, start={"12": second})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert lines["f_start_ghz_12"] == pytest.approx(5.6, rel=1e-5)
    assert "vtune = 1.2 V: the start settles at 5.6 GHz, outside the main mode's 2 to 3.4 GHz" in error
    assert "t90_ns" not in lines


def test_startup_main_fails_on_a_reference_in_the_second_mode(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, reference={"02": lambda t: END * np.sin(2 * np.pi * 5.65e9 * t)})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert lines["f_reference_ghz_02"] == pytest.approx(5.65, rel=1e-5)
    assert "vtune = 0.2 V: the reference run settles at 5.65 GHz" in error


def test_startup_main_fails_on_a_drifting_end(tmp_path, monkeypatch, capsys):
    def drifting(t, after):
        # 2.5 GHz falling by 2 MHz a ns, so 0.4% across the halves of the last 10 ns
        return logistic(after) * np.sin(2 * np.pi * (F_MAIN * t - 1e15 * t ** 2))

    startup_folder(tmp_path, start={"07": drifting})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "vtune = 0.7 V: not settled: the frequency moved" in error


def test_startup_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path)
    (tmp_path / "startup_07.dat").unlink()
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "startup_07.dat: no such file" in error
    assert "t90_ns" not in lines


def test_startup_main_fails_on_a_missing_column(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path)
    t = np.arange(0, 40e-9, 2e-12)
    write_columns(tmp_path / "reference_12.dat", {"time": t, "tp": np.sin(2 * np.pi * F_MAIN * t)})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "reference_12.dat: missing columns: tank" in error


def test_startup_main_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path)
    t = np.arange(0, 8e-9, 2e-12)
    after = np.clip(t - startup.RELEASE, 0, None)
    write_columns(tmp_path / "startup_02.dat",
                  {"time": t, "tank": logistic(after) * np.sin(2 * np.pi * F_MAIN * t)})
    status, lines, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "vtune = 0.2 V: 6e-09 s of data after t_release, at least two windows" in error
    assert "t90_ns" not in lines
