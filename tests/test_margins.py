import numpy as np
import pytest

from spalm import margins
from spalm.measure import MeasureError

from columns import write_columns


def write_point(path, frequency, tank=0.8, out=0.11, chirp=0.0):
    t = np.arange(0, 30e-9, 2e-12)
    phase = frequency * t * (1 + chirp * t / 30e-9)
    write_columns(path, {"time": t, "tank": tank * np.sin(2 * np.pi * phase),
                         "out": out * np.sin(2 * np.pi * phase + 1.0)})


def test_band_end_of_a_known_tone(tmp_path):
    write_point(tmp_path / "point.dat", 2.587e9, out=0.1032)
    frequency, swing = margins.band_end(tmp_path / "point.dat")
    assert frequency == pytest.approx(2.587e9, rel=1e-5)
    assert swing == pytest.approx(0.1032, rel=1e-3)


def test_band_end_that_has_not_settled_fails(tmp_path):
    write_point(tmp_path / "point.dat", 2.5e9, chirp=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        margins.band_end(tmp_path / "point.dat")


def test_silent_band_end_fails(tmp_path):
    write_point(tmp_path / "point.dat", 2.5e9, out=0.002)
    with pytest.raises(MeasureError, match="no oscillation at the buffer output"):
        margins.band_end(tmp_path / "point.dat")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_either_order(order):
    points = dict(list({"02": (2.31e9, 0.097), "12": (2.62e9, 0.121)}.items())[::order])
    figures = dict(margins.summarize(points))
    assert figures["f_low_ghz"] == pytest.approx(2.31)
    assert figures["f_high_ghz"] == pytest.approx(2.62)
    assert figures["vout_min_mv"] == pytest.approx(97)


def test_summary_when_the_top_point_swings_less():
    figures = dict(margins.summarize({"02": (2.31e9, 0.121), "12": (2.62e9, 0.097)}))
    assert figures["vout_min_mv"] == pytest.approx(97)
    assert figures["vout_mv_02"] == pytest.approx(121)


def test_main(tmp_path, monkeypatch, capsys):
    write_point(tmp_path / "point_02.dat", 2.30e9)
    write_point(tmp_path / "point_12.dat", 2.60e9, out=0.104)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["f_low_ghz"] == pytest.approx(2.3, rel=1e-5)
    assert figures["vout_min_mv"] == pytest.approx(104, rel=1e-3)


def test_main_without_a_point_fails(tmp_path, monkeypatch, capsys):
    write_point(tmp_path / "point_02.dat", 2.30e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() == 1
    assert "point_12.dat: no such file" in capsys.readouterr().err
