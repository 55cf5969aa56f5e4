"""Time-domain figures: settling, overshoot, peaks, ringing, undershoot, window error, dropout."""

import numpy as np


class MeasureError(Exception):
    pass


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal must be 1-D arrays of the same length")
    if t.size < 2:
        raise MeasureError("record has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _check_inside(t, start, end, what):
    if not start < end:
        raise MeasureError(f"{what} is empty ({start:g} to {end:g} s)")
    if start < t[0] or end > t[-1]:
        raise MeasureError(
            f"{what} ({start:g} to {end:g} s) is outside the record ({t[0]:g} to {t[-1]:g} s)")


def _window(t, v, start, end):
    """Samples inside [start, end], with interpolated end points."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return times, values


def window_mean(t, v, start, end):
    """Time-weighted mean of v over [start, end]."""
    t, v = _check_record(t, v)
    _check_inside(t, start, end, "averaging window")
    times, values = _window(t, v, start, end)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return area / (end - start)


def settled_level(t, v, start, end, tol_pct=0.2):
    """Mean of v over [start, end], after checking that v has stopped moving there.

    The means of the two halves of the window must agree within tol_pct percent of the
    level; a slow drift (an output still discharging) fails rather than giving a level
    that later figures would be measured against.
    """
    t, v = _check_record(t, v)
    _check_inside(t, start, end, "settled window")
    middle = (start + end) / 2
    level = window_mean(t, v, start, end)
    drift = window_mean(t, v, middle, end) - window_mean(t, v, start, middle)
    if level == 0:
        raise MeasureError("settled level is zero")
    if abs(drift) > abs(level) * tol_pct / 100:
        raise MeasureError(f"signal is still moving from {start:g} to {end:g} s "
                           f"({drift * 1e3:.3g} mV between the halves)")
    return level


def regulated_level(t, v, start, end, target, tol_pct, drift_pct=0.2):
    """The settled level of v over [start, end], which must lie within tol_pct percent of target.

    Figures measured against the level that an output ends at say nothing when the output
    never came up, so an output stuck low (or high) fails here. drift_pct is the settled
    test of settled_level.
    """
    if target == 0:
        raise MeasureError("target must be non-zero")
    level = settled_level(t, v, start, end, tol_pct=drift_pct)
    error = abs(level - target) / abs(target) * 100
    if error > tol_pct:
        raise MeasureError(f"settled at {level:.4g} from {start:g} to {end:g} s, {error:.3g}% "
                           f"from {target:g} (at most {tol_pct:g}%)")
    return level


def peak_above(t, v, start, end, level):
    """Largest rise of v above level from start to end, in the units of v; zero if none."""
    t, v = _check_record(t, v)
    _check_inside(t, start, end, "peak window")
    _, values = _window(t, v, start, end)
    return max(0.0, values.max() - level)


def worst_case(figures):
    """The largest figure of (label, value) pairs, as (value, label); the first wins a tie."""
    if not figures:
        raise MeasureError("no cases given")
    worst = None
    for label, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"case {label} is not finite")
        if worst is None or value > worst[0]:
            worst = (value, label)
    return worst


def final_value(t, v, tail_fraction=0.1):
    """Mean over the last tail_fraction of the record."""
    t, v = _check_record(t, v)
    if not 0 < tail_fraction <= 1:
        raise MeasureError("tail fraction must be in (0, 1]")
    start = t[-1] - tail_fraction * (t[-1] - t[0])
    return window_mean(t, v, start, t[-1])


def settling_time(t, v, start, tol_pct=None, tol_abs=None, final=None, tail_fraction=0.1,
                  end=None):
    """Time from start until v last leaves the band around the final value.

    The band is tol_pct percent of the final value or an absolute tol_abs. The exit from the
    band is interpolated between samples. A signal already inside the band from start on
    settles in zero time, and one outside the band at end (default: the end of the record)
    never settles.
    """
    t, v = _check_record(t, v)
    if (tol_pct is None) == (tol_abs is None):
        raise MeasureError("give exactly one of tol_pct and tol_abs")
    if final is None:
        final = final_value(t, v, tail_fraction)
    band = abs(final) * tol_pct / 100 if tol_pct is not None else tol_abs
    if not band > 0:
        raise MeasureError("tolerance band must be positive")
    stop = t[-1] if end is None else end
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    _check_inside(t, start, stop, "settling window")

    times, values = _window(t, v, start, stop)
    error = np.abs(values - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise MeasureError(f"signal is still outside the band at {stop:g} s")

    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def overshoot_pct(t, v, start, final=None, tail_fraction=0.1, end=None):
    """Peak of v above the final value from start to end (default: the end of the record),
    in percent of the final value."""
    t, v = _check_record(t, v)
    if final is None:
        final = final_value(t, v, tail_fraction)
    if final == 0:
        raise MeasureError("overshoot is undefined for a zero final value")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    stop = t[-1] if end is None else end
    _check_inside(t, start, stop, "overshoot window")
    _, values = _window(t, v, start, stop)
    return max(0.0, (values.max() - final) / abs(final) * 100)


def ringing(t, v, start, end, final, floor_fraction=0.05):
    """The first two peaks of v about final after a disturbance at start, and their ratio.

    The deviation from final is cut into lobes of alternating sign, and each lobe's peak is
    its largest deviation. A new lobe begins only once the deviation passes floor_fraction of
    the largest deviation on the other side, so a slow drift or solver noise near final makes
    no peak. A first lobe that only shrinks from its value at start is the offset left by a
    step, not a peak. Returns (first, second, ratio) with the peaks as signed deviations;
    second and ratio are zero when the first peak has no successor, and all three are zero
    when the deviation only decays.
    """
    t, v = _check_record(t, v)
    _check_inside(t, start, end, "ringing window")
    if not 0 < floor_fraction < 1:
        raise MeasureError("floor fraction must be in (0, 1)")
    _, values = _window(t, v, start, end)
    deviation = values - final
    largest = np.abs(deviation).max()
    if largest == 0:
        raise MeasureError(f"no deviation from {final:g} between {start:g} and {end:g} s")
    floor = floor_fraction * largest

    lobes = []
    sign = 0.0
    for index, value in enumerate(deviation):
        side = np.sign(value)
        if abs(value) >= floor and side != sign:
            sign = side
            lobes.append([index, value])
        elif sign != 0 and side == sign and abs(value) > abs(lobes[-1][1]):
            lobes[-1] = [index, value]

    peaks = [value for _, value in lobes]
    if lobes and lobes[0][0] == 0:
        peaks = peaks[1:]
    if not peaks:
        return 0.0, 0.0, 0.0
    if len(peaks) == 1:
        return peaks[0], 0.0, 0.0
    return peaks[0], peaks[1], abs(peaks[1] / peaks[0])


def undershoot(t, v, t_step, before_window, t_end=None):
    """Largest drop of v below its pre-step level after t_step, in the units of v.

    The pre-step level is the time-weighted mean over [t_step - before_window, t_step]. A
    signal that only rises after the step (a load release) gives zero. The search runs to
    t_end, or to the end of the record.
    """
    t, v = _check_record(t, v)
    level = window_mean(t, v, t_step - before_window, t_step)
    end = t[-1] if t_end is None else t_end
    _check_inside(t, t_step, end, "window after the step")
    _, values = _window(t, v, t_step, end)
    return max(0.0, level - values.min())


def worst_window_error(t, v, windows, target):
    """Largest |v - target| over the windows, in percent of target, and the index of its window."""
    t, v = _check_record(t, v)
    if target == 0:
        raise MeasureError("target must be non-zero")
    if not windows:
        raise MeasureError("no windows given")
    worst = None
    for index, (start, end) in enumerate(windows):
        _check_inside(t, start, end, f"window {index + 1}")
        _, values = _window(t, v, start, end)
        error = np.max(np.abs(values - target)) / abs(target) * 100
        if worst is None or error > worst[0]:
            worst = (error, index)
    return worst


def crossing_below(x, y, threshold):
    """The x at which y first falls below threshold, in record order, interpolated linearly."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("sweep and signal must be 1-D arrays of the same length, two or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep holds non-finite values")
    if y[0] < threshold:
        raise MeasureError(f"signal starts below the threshold ({y[0]:g} < {threshold:g})")
    below = np.nonzero(y < threshold)[0]
    if below.size == 0:
        raise MeasureError(f"signal never falls below {threshold:g}")
    k = below[0]
    fraction = (y[k - 1] - threshold) / (y[k - 1] - y[k])
    return x[k - 1] + fraction * (x[k] - x[k - 1])
