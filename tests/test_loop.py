import math

import numpy as np
import pytest

from shale_meas.loop import (TIAN_VECTORS, gain_margin, phase_margin, tian_loop_gain,
                             unity_crossings)
from shale_meas.raw import read_raw
from shale_meas.wave import MeasureError


def loop_gain(cases, file):
    plot = read_raw(cases / file)[0]
    return np.real(plot.scale), tian_loop_gain(*(plot[name] for name in TIAN_VECTORS))


def test_single_pole(cases):
    f, T = loop_gain(cases, "loop_single_pole.raw")
    assert T[0] == pytest.approx(1000, rel=1e-3)
    margin, crossing = phase_margin(f, T)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.1)
    assert crossing == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=0.01)


def two_pole_answer():
    # |T| = 1 where (1 + u / p1^2)(1 + u / p2^2) = A0^2, with u = f^2
    a, b = 1 / 1e3 ** 2, 1 / 1e6 ** 2
    u = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (1000 ** 2 - 1))) / (2 * a * b)
    f = math.sqrt(u)
    return 180 - math.degrees(math.atan(f / 1e3) + math.atan(f / 1e6)), f


@pytest.mark.parametrize("file", ["loop_two_pole.raw", "loop_two_pole_ascii.raw"])
def test_two_pole(cases, file):
    f, T = loop_gain(cases, file)
    expected_margin, expected_crossing = two_pole_answer()
    margin, crossing = phase_margin(f, T)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    with pytest.raises(MeasureError, match="never reaches -180"):
        gain_margin(f, T)


def test_three_pole_margins(cases):
    f, T = loop_gain(cases, "loop_three_pole.raw")
    x = math.sqrt(4 ** (2 / 3) - 1)
    margin, crossing = phase_margin(f, T)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert crossing == pytest.approx(x * 1e6, rel=0.01)
    margin_db, frequency = gain_margin(f, T)
    assert margin_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert frequency == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)


@pytest.mark.parametrize("file, crossing", [("loop_worst_first.raw", 1e6),
                                            ("loop_worst_second.raw", 1e7)])
def test_smallest_margin_over_crossings(cases, file, crossing):
    f, T = loop_gain(cases, file)
    crossings = unity_crossings(f, T)
    assert [c[0] for c in crossings] == [pytest.approx(1e6, rel=1e-6),
                                         pytest.approx(3e6, rel=0.02),
                                         pytest.approx(1e7, rel=1e-6)]
    margin, frequency = phase_margin(f, T)
    assert margin == pytest.approx(40, abs=1e-6)
    assert frequency == pytest.approx(crossing, rel=1e-6)


def test_no_crossing_raises():
    f = np.logspace(0, 9, 91)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(f, np.full(f.size, 0.5 + 0j))
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(f, 10 / (1 + 1j * f / 1e12))


def test_probe_on_a_loaded_circuit():
    # two transconductance stages, cut between the second stage's output x and the input y,
    # with loading on both sides; solved by nodal analysis at each frequency
    gm1, gm2, r1, c1, r2, c2, ry = 1e-3, 2e-3, 1e5, 1e-12, 5e4, 2e-12, 3e4
    f = np.logspace(2, 9, 15)
    s = 2j * np.pi * f
    rp = 1 / (1 / r2 + 1 / ry)
    expected = gm1 * r1 * gm2 * rp / ((1 + s * r1 * c1) * (1 + s * rp * c2))

    def solve(sk, vi, ii):
        x, y, n, branch = range(4)
        matrix = np.zeros((4, 4), complex)
        matrix[x, x] = 1 / r2 + sk * c2
        matrix[x, n] = -gm2
        matrix[y, y] = 1 / ry
        matrix[n, n] = 1 / r1 + sk * c1
        matrix[n, y] = gm1
        matrix[x, branch], matrix[y, branch] = 1, -1
        matrix[branch, x], matrix[branch, y] = 1, -1
        rhs = np.array([0, ii, 0, vi], complex)
        solution = np.linalg.solve(matrix, rhs)
        return solution[y], solution[branch]

    run1 = np.array([solve(sk, 1, 0) for sk in s])
    run2 = np.array([solve(sk, 0, 1) for sk in s])
    T = tian_loop_gain(run1[:, 0], run1[:, 1], run2[:, 0], run2[:, 1])
    assert np.allclose(T, expected, rtol=1e-9)


def above_pole_answer():
    # |T| = 1 where 1e10 = (1 + u / 10^2)(1 + u / 1e7^2), with u = f^2
    a, b = 1 / 10 ** 2, 1 / 1e7 ** 2
    u = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (1e10 - 1))) / (2 * a * b)
    f = math.sqrt(u)
    return 180 - math.degrees(math.atan(f / 10) + math.atan(f / 1e7)), f


def test_sweep_starting_above_the_dominant_pole(cases):
    f, T = loop_gain(cases, "loop_above_pole.raw")
    expected_margin, expected_crossing = above_pole_answer()
    margin, crossing = phase_margin(f, T)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


@pytest.mark.parametrize("file", ["loop_two_pole_flipped.raw", "loop_above_pole_flipped.raw"])
def test_regenerative_loop_fails(cases, file):
    f, T = loop_gain(cases, file)
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(f, T)
    with pytest.raises(MeasureError, match="not negative feedback"):
        gain_margin(f, T)


@pytest.mark.parametrize("phase, fails", [(-134, False), (-136, True), (44, False), (46, True)])
def test_low_frequency_phase_limits(phase, fails):
    f = np.logspace(3, 9, 61)
    T = 100 * np.exp(1j * np.radians(phase)) / (1 + 1j * f / 1e6)
    if fails:
        with pytest.raises(MeasureError, match="not negative feedback"):
            phase_margin(f, T)
    else:
        phase_margin(f, T)
