import shutil
from pathlib import Path

import numpy as np
import pytest

from spalm import v2i
from spalm.measure import MeasureError
from spalm.v2i import measure_run, noise_figure, saturation_margins, transfer_figures
from spalm.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def sweep():
    return np.round(np.arange(0.2, 1.2001, 0.01), 10)


def figures_of(itune, ifold=None):
    vtune = sweep()
    if ifold is None:
        ifold = np.full(vtune.size, 3.2e-3)
    return dict(transfer_figures(vtune, itune, ifold))


def linear_itune():
    return 2.8e-3 - 2.5e-3 * (sweep() - 0.2)


# TRANSFER

def test_linear_transfer():
    figures = figures_of(linear_itune())
    assert figures["itune_low_ua"] == pytest.approx(2800)
    assert figures["itune_high_ua"] == pytest.approx(300)
    # 0.1 V of a 2.5 mS slope, not a single 10 mV step and not doubled
    assert figures["step_min_ua"] == pytest.approx(250)
    assert figures["native_max_ua"] == pytest.approx(2900)
    assert figures["native_margin_ua"] == pytest.approx(300)


@pytest.mark.parametrize("flat_at_top", [True, False])
def test_clipped_end_is_found_at_either_end(flat_at_top):
    itune = linear_itune()
    if flat_at_top:
        itune = np.maximum(itune, 1.0e-3)
    else:
        itune = np.minimum(itune, 2.0e-3)
    assert figures_of(itune)["step_min_ua"] == pytest.approx(0, abs=1e-9)


def test_rising_step_is_negative():
    itune = linear_itune()
    itune[60:] += 0.4e-3
    assert figures_of(itune)["step_min_ua"] == pytest.approx(-150)


def test_margin_follows_the_native_peak():
    figures = figures_of(linear_itune(), np.full(sweep().size, 3.0e-3))
    assert figures["native_max_ua"] == pytest.approx(2700)
    assert figures["native_margin_ua"] == pytest.approx(300)


def test_uneven_sweep_fails():
    vtune = np.concatenate([np.arange(0.2, 0.7, 0.01), np.arange(0.7, 1.2001, 0.02)])
    with pytest.raises(MeasureError, match="not evenly stepped"):
        transfer_figures(vtune, np.linspace(1e-3, 0, vtune.size), np.ones(vtune.size))


def test_step_not_dividing_the_interval_fails():
    vtune = np.arange(0.2, 1.2001, 0.03)
    with pytest.raises(MeasureError, match="whole number"):
        transfer_figures(vtune, np.linspace(1e-3, 0, vtune.size), np.ones(vtune.size))


def test_mismatched_lengths_fail():
    vtune = sweep()
    with pytest.raises(MeasureError):
        transfer_figures(vtune, np.ones(vtune.size), np.ones(vtune.size - 1))


# SATURATION MARGINS

def device(vds_ends, vdsat_ends):
    """vds and vdsat over the sweep, deep in triode between the ends."""
    size = sweep().size
    vds, vdsat = np.zeros(size), np.full(size, 0.5)
    vds[[0, -1]] = vds_ends
    vdsat[[0, -1]] = vdsat_ends
    return vds, vdsat


def devices(cascode_12=(0.60, 0.10)):
    return {"native": device((0.9, 0.4), (0.1, 0.3)),
            "fold": device((0.45, 0.40), (0.35, 0.35)),
            "cascode": device((0.30, cascode_12[0]), (0.18, cascode_12[1]))}


def test_margins_at_both_ends_in_mv():
    figures = saturation_margins(sweep(), devices())
    assert [name for name, _ in figures] == [
        "native_margin_mv_02", "native_margin_mv_12", "fold_margin_mv_02", "fold_margin_mv_12",
        "cascode_margin_mv_02", "cascode_margin_mv_12", "margin_min_mv"]
    values = dict(figures)
    assert values["native_margin_mv_02"] == pytest.approx(800)
    assert values["native_margin_mv_12"] == pytest.approx(100)
    assert values["fold_margin_mv_02"] == pytest.approx(100)
    assert values["fold_margin_mv_12"] == pytest.approx(50)
    assert values["cascode_margin_mv_02"] == pytest.approx(120)
    assert values["cascode_margin_mv_12"] == pytest.approx(500)
    assert values["margin_min_mv"] == pytest.approx(50)


@pytest.mark.parametrize("cascode_12, smallest", [((0.60, 0.10), 50), ((0.30, 0.33), -30)])
def test_smallest_margin_is_found_in_either_place(cascode_12, smallest):
    values = dict(saturation_margins(sweep(), devices(cascode_12)))
    assert values["margin_min_mv"] == pytest.approx(smallest)


def test_triode_end_gives_a_negative_margin():
    values = dict(saturation_margins(sweep(), {"fold": device((0.20, 0.40), (0.25, 0.30))}))
    assert values["fold_margin_mv_02"] == pytest.approx(-50)
    assert values["fold_margin_mv_12"] == pytest.approx(100)
    assert values["margin_min_mv"] == pytest.approx(-50)


@pytest.mark.parametrize("vtune, message", [
    (np.round(np.arange(0.2, 1.1001, 0.01), 10), "ends at 1.1 V where 1.2 V"),
    (np.round(np.arange(0.3, 1.2001, 0.01), 10), "ends at 0.3 V where 0.2 V"),
    (np.round(np.arange(1.2, 0.1999, -0.01), 10), "ends at 1.2 V where 0.2 V"),
])
def test_sweep_not_ending_at_the_tune_ends_fails(vtune, message):
    vds = np.ones(vtune.size)
    with pytest.raises(MeasureError, match=message):
        saturation_margins(vtune, {"native": (vds, vds)})


def test_margin_length_mismatch_fails():
    vds, vdsat = device((0.9, 0.4), (0.1, 0.3))
    with pytest.raises(MeasureError, match="native has 100 vds"):
        saturation_margins(sweep(), {"native": (vds[:-1], vdsat)})


def test_margin_nan_fails():
    vds, vdsat = device((0.9, 0.4), (0.1, 0.3))
    vdsat[40] = np.nan
    with pytest.raises(MeasureError, match="native vdsat holds NaN"):
        saturation_margins(sweep(), {"native": (vds, vdsat)})


def test_no_devices_fails():
    with pytest.raises(MeasureError, match="no devices"):
        saturation_margins(sweep(), {})


# OUTPUT NOISE

def test_noise_takes_out_the_excluded_share_in_power():
    assert noise_figure(5e-12, 3e-12) == ("itune_noise_pa", pytest.approx(4.0))
    assert noise_figure(5e-12, 0.0) == ("itune_noise_pa", pytest.approx(5.0))


@pytest.mark.parametrize("total, excluded, message", [
    (3e-12, 5e-12, "is not below the total"),
    (3e-12, 3e-12, "is not below the total"),
    (0.0, 0.0, "total noise is 0, it must be above 0"),
    (5e-12, -1e-12, "excluded noise is -1e-12, it must be at least 0"),
    (float("nan"), 1e-12, "total noise is not finite"),
    ("abc", 1e-12, "total noise is not a number"),
])
def test_bad_noise_fails(total, excluded, message):
    with pytest.raises(MeasureError, match=message):
        noise_figure(total, excluded)


# WHOLE RUN

def run_folder(tmp_path, transfer="v2i/transfer.dat", noise="v2i/noise.txt"):
    if transfer:
        shutil.copy(CASES / transfer, tmp_path / "transfer.dat")
    if noise:
        shutil.copy(CASES / noise, tmp_path / "noise.txt")
    return tmp_path


def test_run_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert v2i.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"itune_low_ua": 2800, "itune_high_ua": 300, "step_min_ua": 250,
                "native_max_ua": 2900, "native_margin_ua": 300,
                "native_margin_mv_02": 800, "native_margin_mv_12": 100,
                "fold_margin_mv_02": 100, "fold_margin_mv_12": 50,
                "cascode_margin_mv_02": 120, "cascode_margin_mv_12": 500,
                "margin_min_mv": 50, "itune_noise_pa": 40}
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("transfer, noise, message", [
    ("v2i/transfer.dat", None, "noise.txt: no such file"),
    ("v2i/transfer.dat", "v2i_noise_garbled.txt", "'3,00000E-11' for 'excluded_noise' is not a number"),
    ("v2i_transfer_old.dat", "v2i/noise.txt", "missing columns: native_vds"),
    (None, "v2i/noise.txt", "transfer.dat: no such file"),
])
def test_bad_run_fails(tmp_path, transfer, noise, message):
    folder = run_folder(tmp_path, transfer, noise)
    with pytest.raises(WaveformError, match=message):
        measure_run(folder)


def test_bad_run_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, noise=None)))
    assert v2i.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err
