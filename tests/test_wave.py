import math

import pytest

from shale_meas.raw import read_raw
from shale_meas.wave import (MeasureError, crossing_below, overshoot_pct, settling_time,
                             undershoot, worst_window_error)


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
