import numpy as np
import pytest

from spalm import modes
from spalm.measure import MeasureError
from spalm.waveform import WaveformError

from columns import write_columns


def write_run(path, settled, start=None, swing=0.0, stop=20e-6):
    """Supply current that falls from start to settled over the first 10% of the run."""
    t = np.linspace(0, stop, 2001)
    start = settled if start is None else start
    idd = settled + (start - settled) * np.clip(1 - t / (0.1 * stop), 0, None)
    tank = swing * np.sin(2 * np.pi * 1e5 * t + 0.5)
    write_columns(path, {"time": t, "idd": idd, "tank": tank})


def test_quiet_current_takes_the_end_of_the_run(tmp_path):
    write_run(tmp_path / "down.dat", 0.35e-6, start=2e-3)
    assert modes.quiet_current(tmp_path / "down.dat") == pytest.approx(0.35e-6, rel=1e-9)


def test_a_swinging_tank_fails(tmp_path):
    write_run(tmp_path / "down.dat", 0.35e-6, swing=0.2)
    with pytest.raises(MeasureError, match="the tank swings 0.2 V"):
        modes.quiet_current(tmp_path / "down.dat")


def test_garbled_and_missing_runs_fail(tmp_path):
    (tmp_path / "down.dat").write_text("time idd tank\n0 1e-6 0\n1e-6 nan 0\n")
    with pytest.raises(WaveformError, match="NaN or infinity in column 'idd'"):
        modes.quiet_current(tmp_path / "down.dat")
    with pytest.raises(WaveformError, match="no such file"):
        modes.quiet_current(tmp_path / "standby.dat")
    (tmp_path / "standby.dat").write_text("time idd\n0 1e-3\n1e-6 1e-3\n")
    with pytest.raises(WaveformError, match="missing columns: tank"):
        modes.quiet_current(tmp_path / "standby.dat")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_largest_case_in_either_order(order):
    currents = dict(zip(modes.DOWN_CASES[::order], (0.2e-6, 3.1e-6, 0.9e-6, 1.4e-6)))
    figures, worst = modes.summarize(currents, 7.4e-3)
    figures = dict(figures)
    assert figures["pd_current_ua"] == pytest.approx(3.1)
    assert figures[f"pd_current_ua_{worst}"] == pytest.approx(3.1)
    assert figures["standby_ma"] == pytest.approx(7.4)


def test_summary_of_nothing_fails():
    with pytest.raises(MeasureError, match="no power-down case"):
        modes.summarize({}, 7.4e-3)


def test_main(tmp_path, monkeypatch, capsys):
    for case, current in zip(modes.DOWN_CASES, (0.2e-6, 0.3e-6, 0.5e-6, 0.4e-6)):
        write_run(tmp_path / f"down_{case}.dat", current, start=5e-3)
    write_run(tmp_path / "standby.dat", 7.39e-3, stop=1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modes.main() == 0
    output = capsys.readouterr().out
    assert "pd_current_ua = 0.5\n" in output
    assert "standby_ma = 7.39\n" in output
    assert "with en1 and vtune 0.2 V" in output


def test_main_with_a_missing_case_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "standby.dat", 7.39e-3, stop=1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modes.main() == 1
    assert "down_en0_02.dat: no such file" in capsys.readouterr().err
