import numpy as np
import pytest

from kicard import measure


def exponential(vgs, slope_mv=80.0, at=1e-7, vth=0.5):
    return at * 10 ** ((vgs - vth) / (slope_mv * 1e-3))


def test_threshold_matches_hand_calculation_off_grid():
    vgs = np.arange(0.0, 1.0, 0.02)
    # a pure exponential is a straight line in log10, so interpolation returns the exact crossing
    assert measure.threshold_cc(vgs, exponential(vgs, vth=0.5123), 1e-7) == pytest.approx(0.5123, abs=1e-9)


def test_threshold_takes_the_level_it_is_given():
    vgs = np.arange(0.0, 1.0, 0.02)
    current = exponential(vgs, vth=0.5)
    assert measure.threshold_cc(vgs, current, 2e-7) == pytest.approx(0.5 + 0.08 * np.log10(2), abs=1e-9)


def test_threshold_uses_magnitudes():
    vgs = np.arange(0.0, 1.0, 0.02)
    assert measure.threshold_cc(vgs, -exponential(vgs), 1e-7) == pytest.approx(0.5, abs=1e-9)


def test_threshold_level_never_reached_or_already_passed_fails():
    vgs = np.arange(0.0, 1.0, 0.02)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.threshold_cc(vgs, exponential(vgs, vth=2.0), 1e-7)
    with pytest.raises(measure.MeasureError, match="already above"):
        measure.threshold_cc(vgs, exponential(vgs, vth=-0.5), 1e-7)
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.threshold_cc(vgs[::-1], exponential(vgs), 1e-7)


def test_cc_level_is_100_na_per_square():
    assert measure.cc_level(0.65, 0.15) == pytest.approx(100e-9 * 0.65 / 0.15)


def test_output_resistance_matches_hand_calculation():
    vds = np.arange(0.0, 1.81, 0.02)
    current = 1e-4 + vds / 50e3
    assert measure.output_resistance(vds, current, 1.8) == pytest.approx(50e3, rel=1e-9)
    assert measure.output_resistance(vds, -current, 1.8) == pytest.approx(50e3, rel=1e-9)


def test_output_resistance_fails_without_points_or_slope():
    vds = np.arange(0.0, 1.0, 0.02)
    with pytest.raises(measure.MeasureError, match="no points"):
        measure.output_resistance(vds, 1e-4 + vds, 1.8)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.output_resistance(vds, 1e-4 - vds * 1e-5, 0.9)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert measure.worst(np.array([0.01, -0.06, 0.05])) == (-0.06, (1,))
    assert measure.worst(np.array([0.05, 0.06, -0.01])) == (0.06, (1,))
    assert measure.worst(np.array([-0.06, 0.05]))[0] == -0.06
    assert measure.worst(np.array([0.05, -0.06]))[0] == -0.06


def test_worst_refuses_empty_or_not_finite():
    with pytest.raises(measure.MeasureError):
        measure.worst(np.array([]))
    with pytest.raises(measure.MeasureError):
        measure.worst(np.array([0.01, np.nan]))


def test_zero_current_just_below_the_level_fails():
    vgs = np.arange(0.0, 1.0, 0.02)
    current = exponential(vgs)
    below = int(np.argmax(current >= 1e-7)) - 1
    current[below] = 0.0
    with pytest.raises(measure.MeasureError, match="zero at"):
        measure.threshold_cc(vgs, current, 1e-7)


def test_not_finite_current_fails():
    vgs = np.arange(0.0, 1.0, 0.02)
    current = exponential(vgs)
    current[40] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.threshold_cc(vgs, current, 1e-7)


@pytest.mark.parametrize("first, second", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_peak_transconductance_takes_the_steeper_of_two_steps(first, second):
    vgs = np.arange(0.0, 1.0, 0.1)
    steps = np.full(vgs.size - 1, 1e-5)
    steps[2], steps[6] = first, second
    current = np.concatenate([[0.0], np.cumsum(steps)])
    at, gm = measure.peak_transconductance(vgs, current)
    assert at in ((2, 3) if first > second else (6, 7))
    assert gm == pytest.approx((max(first, second) + 1e-5) / 0.2)


def test_peak_transconductance_refuses_a_garbled_sweep():
    with pytest.raises(measure.MeasureError, match="three or more"):
        measure.peak_transconductance([0.0, 0.1], [0.0, 1.0])
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.peak_transconductance([0.0, 0.2, 0.1], [0.0, 1.0, 2.0])
