import math

import numpy as np
import pytest

from shale_meas.raw import read_raw
from shale_meas.wave import (MeasureError, crossing_below, overshoot_pct, peak_above,
                             regulated_level, ringing, settled_level, settling_time, undershoot,
                             worst_case, worst_window_error)

import make_cases  # on the path through conftest


def trace(cases, file, node):
    plot = read_raw(cases / file)[0]
    return plot.scale, plot[node]


@pytest.mark.parametrize("file", ["load_step.raw", "load_step_ascii.raw"])
def test_undershoot_of_load_step(cases, file):
    t, v = trace(cases, file, "out")
    assert undershoot(t, v, 10e-6, 5e-6, t_end=30e-6) == pytest.approx(0.120, abs=1e-9)
    assert undershoot(t, v, 10e-6, 5e-6) == pytest.approx(0.120, abs=1e-9)


def test_release_is_not_undershoot(cases):
    t, v = trace(cases, "load_step.raw", "out")
    assert undershoot(t, v, 30e-6, 5e-6) == 0.0


def test_swapped_polarity(cases):
    t, v = trace(cases, "load_step.raw", "mirror")
    assert undershoot(t, v, 10e-6, 5e-6, t_end=30e-6) == 0.0
    assert undershoot(t, v, 30e-6, 5e-6) == pytest.approx(0.135, abs=1e-9)


def test_empty_pre_step_window_raises(cases):
    t, v = trace(cases, "load_step.raw", "out")
    with pytest.raises(MeasureError, match="empty"):
        undershoot(t, v, 10e-6, 0.0)
    with pytest.raises(MeasureError, match="outside the record"):
        undershoot(t, v, 1e-6, 5e-6)


def test_settling_of_first_order_rise(cases):
    t, v = trace(cases, "startup.raw", "rise")
    expected = 200e-9 * math.log(50)
    assert settling_time(t, v, 0.5e-6, tol_pct=2) == pytest.approx(expected, rel=1e-3)
    assert settling_time(t, v, 0.5e-6, tol_pct=2, final=1.8) == pytest.approx(expected, rel=1e-3)
    assert settling_time(t, v, 0.5e-6, tol_abs=0.036) == pytest.approx(expected, rel=1e-3)
    assert settling_time(t, v, 0.5e-6, tol_pct=4) == pytest.approx(200e-9 * math.log(25), rel=1e-3)


def test_settling_counts_a_late_excursion(cases):
    t, v = trace(cases, "startup.raw", "out")
    assert settling_time(t, v, 0.5e-6, tol_pct=2) == pytest.approx(3.582e-6, rel=1e-4)


def test_settling_fails_when_never_settled(cases):
    t, v = trace(cases, "startup.raw", "rise")
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(t, v, 0.5e-6, tol_pct=2, final=2.0)


def test_overshoot(cases):
    t, v = trace(cases, "startup.raw", "ring")
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert overshoot_pct(t, v, 0.5e-6) == pytest.approx(expected, rel=1e-3)
    t, v = trace(cases, "startup.raw", "rise")
    assert overshoot_pct(t, v, 0.5e-6) == pytest.approx(0.0, abs=1e-9)


def test_worst_window_both_orders(cases):
    windows = [(2e-6, 4e-6), (6e-6, 8e-6)]
    t, v = trace(cases, "windows_ascii.raw", "out")
    error, index = worst_window_error(t, v, windows, 1.8)
    assert (error, index) == (pytest.approx(1.5), 1)
    t, v = trace(cases, "windows_ascii.raw", "swap")
    error, index = worst_window_error(t, v, windows, 1.8)
    assert (error, index) == (pytest.approx(1.5), 0)
    error, index = worst_window_error(t, v, windows[::-1], 1.8)
    assert (error, index) == (pytest.approx(1.5), 1)


def test_window_outside_record_raises(cases):
    t, v = trace(cases, "windows_ascii.raw", "out")
    with pytest.raises(MeasureError, match="outside the record"):
        worst_window_error(t, v, [(2e-6, 4e-6), (9e-6, 11e-6)], 1.8)


def test_dropout_crossing(cases):
    plot = read_raw(cases / "dropout.raw")[0]
    x = plot.scale
    assert crossing_below(x, plot["out"], 1.8 * 0.98) == pytest.approx(2.014, abs=1e-9)
    with pytest.raises(MeasureError, match="never falls"):
        crossing_below(x, plot["flat"], 1.764)
    with pytest.raises(MeasureError, match="starts below"):
        crossing_below(x[::-1], plot["out"][::-1], 1.764)


def ramp_trace():
    """1.8 V, a 90 mV triangular peak from 2 to 3 us, then a slow drift from 6 us on."""
    t = np.linspace(0, 10e-6, 10001)
    v = np.interp(t, [0, 2e-6, 2.5e-6, 3e-6, 6e-6, 10e-6], [1.8, 1.8, 1.89, 1.8, 1.8, 1.9])
    return t, v


def test_settled_level_and_drift():
    t, v = ramp_trace()
    assert settled_level(t, v, 4e-6, 6e-6) == pytest.approx(1.8, abs=1e-12)
    with pytest.raises(MeasureError, match="still moving"):
        settled_level(t, v, 7e-6, 9e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        settled_level(t, v, 9e-6, 11e-6)


def test_peak_above_and_its_sign():
    t, v = ramp_trace()
    assert peak_above(t, v, 1e-6, 5e-6, 1.8) == pytest.approx(0.09, abs=1e-9)
    assert peak_above(t, v, 1e-6, 2.25e-6, 1.8) == pytest.approx(0.045, abs=1e-9)
    assert peak_above(t, 3.6 - v, 1e-6, 5e-6, 1.8) == 0.0
    with pytest.raises(MeasureError, match="empty"):
        peak_above(t, v, 5e-6, 1e-6, 1.8)


def test_settling_inside_a_window():
    t, v = ramp_trace()
    # the peak falls back through 1.8 V + 2% at 2.5 us + 0.5 us * (1 - 36/90)
    assert settling_time(t, v, 2e-6, tol_pct=2, final=1.8, end=5e-6) == pytest.approx(
        0.8e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="still outside the band"):
        settling_time(t, v, 2e-6, tol_pct=2, final=1.8)
    assert overshoot_pct(t, v, 1e-6, final=1.8, end=5e-6) == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("figures, expected", [
    ([("a", 1.0), ("b", 3.0), ("c", 2.0)], (3.0, "b")),
    ([("c", 2.0), ("b", 3.0), ("a", 1.0)], (3.0, "b")),
    ([("a", 3.0), ("b", 1.0)], (3.0, "a")),
])
def test_worst_case_in_any_order(figures, expected):
    assert worst_case(figures) == expected


def test_worst_case_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="no cases"):
        worst_case([])
    with pytest.raises(MeasureError, match="not finite"):
        worst_case([("a", 1.0), ("b", float("nan"))])


@pytest.mark.parametrize("node", ["step", "kick"])
def test_ringing_ratio_of_a_second_order_loop(cases, node):
    t, v = trace(cases, "ringing.raw", node)
    first, second, ratio = ringing(t, v, 1e-6, 5e-6, 1.8)
    assert ratio == pytest.approx(make_cases.peak_ratio(0.2), rel=1e-4)
    assert first > 0 > second


def test_ringing_skips_the_offset_of_a_step(cases):
    t, v = trace(cases, "ringing.raw", "step")
    first, _, _ = ringing(t, v, 1e-6, 5e-6, 1.8)
    assert first == pytest.approx(0.01 * make_cases.peak_ratio(0.2), rel=1e-4)


def test_no_ringing_when_critically_damped(cases):
    t, v = trace(cases, "ringing.raw", "slow")
    assert ringing(t, v, 1e-6, 5e-6, 1.8) == (0.0, 0.0, 0.0)


def test_ringing_ignores_a_ripple_below_the_floor(cases):
    t, v = trace(cases, "ringing.raw", "wiggle")
    assert ringing(t, v, 1e-6, 5e-6, 1.8) == (0.0, 0.0, 0.0)
    _, _, ratio = ringing(t, v, 1e-6, 5e-6, 1.8, floor_fraction=0.01)
    assert ratio > 0.5


def test_ringing_fails_without_a_deviation(cases):
    t, v = trace(cases, "ringing.raw", "kick")
    with pytest.raises(MeasureError, match="no deviation"):
        ringing(t, v, 0.1e-6, 0.9e-6, 1.8)
    with pytest.raises(MeasureError, match="outside the record"):
        ringing(t, v, 1e-6, 6e-6, 1.8)


@pytest.mark.parametrize("level, passes", [(1.8 * 1.019, True), (1.8 * 0.981, True),
                                           (1.8 * 1.021, False), (1.8 * 0.979, False),
                                           (0.00011, False), (0.9, False)])
def test_regulated_level_within_its_band(level, passes):
    t = np.linspace(0, 10e-6, 101)
    v = np.full_like(t, level)
    if passes:
        assert regulated_level(t, v, 8e-6, 10e-6, 1.8, 2.0) == pytest.approx(level)
    else:
        with pytest.raises(MeasureError, match="from 1.8"):
            regulated_level(t, v, 8e-6, 10e-6, 1.8, 2.0)


def test_regulated_level_still_checks_the_drift():
    t = np.linspace(0, 10e-6, 101)
    v = np.interp(t, [0, 8e-6, 10e-6], [1.8, 1.8, 1.82])
    with pytest.raises(MeasureError, match="still moving"):
        regulated_level(t, v, 8e-6, 10e-6, 1.8, 2.0)
