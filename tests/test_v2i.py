import numpy as np
import pytest

from spalm.measure import MeasureError
from spalm.v2i import transfer_figures


def sweep():
    return np.round(np.arange(0.2, 1.2001, 0.01), 10)


def figures_of(itune, ifold=None):
    vtune = sweep()
    if ifold is None:
        ifold = np.full(vtune.size, 1.6e-3)
    return dict(transfer_figures(vtune, itune, ifold))


def test_linear_transfer():
    vtune = sweep()
    itune = 1.4e-3 - 1.2e-3 * (vtune - 0.2)
    figures = figures_of(itune)
    assert figures["itune_low_ua"] == pytest.approx(1400)
    assert figures["itune_high_ua"] == pytest.approx(200)
    # 0.1 V of a 1.2 mS slope, not a single 10 mV step and not doubled
    assert figures["step_min_ua"] == pytest.approx(120)
    assert figures["native_max_ua"] == pytest.approx(1400)
    assert figures["native_margin_ua"] == pytest.approx(200)


@pytest.mark.parametrize("flat_at_top", [True, False])
def test_clipped_end_is_found_at_either_end(flat_at_top):
    vtune = sweep()
    itune = 1.4e-3 - 1.2e-3 * (vtune - 0.2)
    if flat_at_top:
        itune = np.maximum(itune, 0.6e-3)
    else:
        itune = np.minimum(itune, 1.0e-3)
    assert figures_of(itune)["step_min_ua"] == pytest.approx(0, abs=1e-9)


def test_rising_step_is_negative():
    vtune = sweep()
    itune = 1.4e-3 - 1.2e-3 * (vtune - 0.2)
    itune[60:] += 0.2e-3
    assert figures_of(itune)["step_min_ua"] == pytest.approx(-80)


def test_margin_follows_the_native_peak():
    vtune = sweep()
    itune = 1.4e-3 - 1.2e-3 * (vtune - 0.2)
    ifold = np.full(vtune.size, 1.5e-3)
    figures = figures_of(itune, ifold)
    assert figures["native_max_ua"] == pytest.approx(1300)
    assert figures["native_margin_ua"] == pytest.approx(200)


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
