"""Loop gain by Tian's method, and phase and gain margins."""

import numpy as np

from .wave import MeasureError

# vector names a loop bench writes into its raw file
TIAN_VECTORS = ("v_vinj", "i_vinj", "v_iinj", "i_iinj")


def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    """Loop gain T(f) from the two AC runs of a Tian probe.

    The loop is cut at one node into a driving side x and a loaded side y, and the probe is

        vi x y dc 0 ac <1 in run 1, 0 in run 2>
        ii 0 y dc 0 ac <0 in run 1, 1 in run 2>

    so vi has its positive terminal on the driving side and ii pushes current into y. The
    inputs are what ngspice reports, complex, at the same frequencies:

        v_vinj  v(y) in run 1 (voltage injection)
        i_vinj  i(vi) in run 1
        v_iinj  v(y) in run 2 (current injection)
        i_iinj  i(vi) in run 2

    ngspice counts i(vi) from x through vi into y, so we flip it to get the current that y
    sends back into the probe. With A = v_vinj, B = -i_vinj, C = v_iinj, D = -i_iinj,

        T = (2 (A D - B C) - A + D) / (2 (B C - A D) + A - D + 1)

    T is the return ratio, so a negative-feedback loop has T near +|T| at low frequency and
    the loop transmission is -T. Loading on both sides of the cut is accounted for.
    """
    arrays = [np.asarray(vector, dtype=complex) for vector in (v_vinj, i_vinj, v_iinj, i_iinj)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasureError("the four Tian vectors must be 1-D and of the same length")
    a, b, c, d = arrays[0], -arrays[1], arrays[2], -arrays[3]
    denominator = 2 * (b * c - a * d) + a - d + 1
    if np.any(denominator == 0):
        raise MeasureError("Tian denominator is zero (T = -1 exactly)")
    return (2 * (a * d - b * c) - a + d) / denominator


def _check_response(f, T):
    f = np.real(np.asarray(f)).astype(float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or f.size < 2:
        raise MeasureError("frequency and T must be 1-D arrays of the same length, two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise MeasureError("frequency response holds non-finite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(T == 0):
        raise MeasureError("T is zero at some frequency")
    return f, T


# A return ratio that is positive and real at DC lags by 0 to 90 degrees at the first
# frequency of a sweep that starts above its dominant pole (the loop bench starts at 1 kHz
# and reads -6 to -90 degrees there). A regenerative loop sits 180 degrees away, at 90
# to 180 degrees or near -180. Half the gap between the two is allowed on either side.
LOW_FREQUENCY_LAG_DEG = 90
LOW_FREQUENCY_TOLERANCE_DEG = 45


def check_negative_feedback(f, T):
    """Fails unless T is positive and real at low frequency, judged at the first frequency."""
    f, T = _check_response(f, T)
    phase = np.degrees(np.angle(T[0]))
    if not -LOW_FREQUENCY_LAG_DEG - LOW_FREQUENCY_TOLERANCE_DEG < phase < LOW_FREQUENCY_TOLERANCE_DEG:
        raise MeasureError(f"T has a phase of {phase:.1f} degrees at {f[0]:g} Hz, so the loop "
                           f"is not negative feedback (T is not positive and real at low "
                           f"frequency)")


def phase_deg(T):
    """Phase of T in degrees, unwrapped from the lowest frequency, starting in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(T)))


def unity_crossings(f, T):
    """Every crossing of |T| = 1 as (frequency, phase margin in degrees), in frequency order.

    Both the crossing and the phase there are interpolated linearly in log f. The margin is
    180 degrees plus the unwrapped phase, so a loop whose phase is -120 degrees at the crossing
    has 60 degrees.
    """
    f, T = _check_response(f, T)
    check_negative_feedback(f, T)
    log_f = np.log10(f)
    log_mag = np.log10(np.abs(T))
    phase = phase_deg(T)
    above = log_mag >= 0
    crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = log_mag[k] / (log_mag[k] - log_mag[k + 1])
        frequency = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((frequency, 180 + phase_at))
    return crossings


def phase_margin(f, T):
    """Smallest phase margin over every unity-gain crossing, as (degrees, frequency)."""
    crossings = unity_crossings(f, T)
    if not crossings:
        raise MeasureError("|T| never crosses 1 in the swept range")
    frequency, margin = min(crossings, key=lambda crossing: crossing[1])
    return margin, frequency


def gain_margin(f, T):
    """Smallest gain margin in dB over every crossing of the phase through -180 (mod 360).

    Returns (dB, frequency). Raises if the phase never reaches -180 degrees in the sweep,
    since the margin is then not known from this record.
    """
    f, T = _check_response(f, T)
    check_negative_feedback(f, T)
    log_f = np.log10(f)
    log_mag = np.log10(np.abs(T))
    phase = phase_deg(T)
    turns = np.floor((phase + 180) / 360)
    crossings = []
    for k in np.nonzero(turns[:-1] != turns[1:])[0]:
        level = 360 * max(turns[k], turns[k + 1]) - 180
        fraction = (level - phase[k]) / (phase[k + 1] - phase[k])
        frequency = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        magnitude_db = 20 * (log_mag[k] + fraction * (log_mag[k + 1] - log_mag[k]))
        crossings.append((-magnitude_db, frequency))
    if not crossings:
        raise MeasureError("phase never reaches -180 degrees in the swept range")
    return min(crossings)
