"""Figures that ngspice's own measures cannot give, read from a bench's raw files.

Run from the project root after a bench: python benches/post.py BENCH. The raw files are
read from $SIGNOFF_DIR (or the folder given with --dir). Each figure is printed as
'name = value'; on any error nothing is printed and the exit code is non-zero.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from shale_meas import loop, wave  # noqa: E402
from shale_meas.bench import loop_gain, transient  # noqa: E402
from shale_meas.cli import print_figures  # noqa: E402
from shale_meas.raw import RawFileError  # noqa: E402

VOUT_TARGET = 1.8
REGULATED_PCT = 2.0


def startup(folder):
    t, vout, ref = transient(folder, "startup.raw", "vout", "ref")
    enable_at = 2e-6
    final = wave.regulated_level(t, vout, t[-1] - 1.2e-6, t[-1], VOUT_TARGET, REGULATED_PCT)
    settle = wave.settling_time(t, vout, enable_at, tol_pct=2.0, final=final)
    overshoot = wave.overshoot_pct(t, vout, enable_at, final=final)
    ref_before = wave.window_mean(t, ref, 1e-6, enable_at)
    after = t >= enable_at
    sag = ref_before - ref[after].min()
    return [("settle_us", settle * 1e6), ("overshoot_pct", overshoot),
            ("vout_final_v", final), ("ref_sag_mv", sag * 1e3)]


# settled windows of the duty cycle: 1 mA, 10 mA, 1 mA, 2.1 V, back to vdd, re-enabled
DUTY_WINDOWS = [(8e-6, 11e-6), (18e-6, 21e-6), (28e-6, 31e-6), (38e-6, 41e-6),
                (48e-6, 51e-6), (66e-6, 69e-6)]
DUTY_REENABLE = 59e-6
DUTY_PART_CHARGE = (0.1, 0.9)


def duty_cycle(folder):
    t, vout = transient(folder, "duty_cycle.raw", "vout")
    worst, index = wave.worst_window_error(t, vout, DUTY_WINDOWS, VOUT_TARGET)

    # enable from 0 V and re-enable from half charge, each against the level it settles to
    first_level = wave.regulated_level(t, vout, 8e-6, 11e-6, VOUT_TARGET, REGULATED_PCT)
    again_level = wave.regulated_level(t, vout, 66e-6, 69e-6, VOUT_TARGET, REGULATED_PCT)
    first = enable_peak_pct(t, vout, 1e-6, 11e-6, first_level)
    again = enable_peak_pct(t, vout, DUTY_REENABLE, 69e-6, again_level)
    settle = wave.settling_time(t, vout, DUTY_REENABLE, tol_pct=2.0, final=again_level)

    # the re-enable must meet a partly charged output, not an empty or a full one
    at_edge = float(np.interp(DUTY_REENABLE, t, vout))
    low, high = (share * VOUT_TARGET for share in DUTY_PART_CHARGE)
    if not low <= at_edge <= high:
        raise wave.MeasureError(f"the output is at {at_edge:.4g} V at the re-enable edge, "
                                f"outside {low:.3g} to {high:.3g} V")

    # 10 to 1 mA release, against the 1 mA level that follows it
    level = wave.regulated_level(t, vout, 28e-6, 31e-6, VOUT_TARGET, REGULATED_PCT)
    release = wave.peak_above(t, vout, 21e-6, 31e-6, level)
    return [("vout_error_pct", worst), ("worst_window", index + 1),
            ("reenable_settle_us", settle * 1e6), ("vout_at_reenable_v", at_edge),
            ("enable_peak_pct", max(first, again)), ("first_enable_peak_pct", first),
            ("reenable_peak_pct", again), ("release_peak_mv", release * 1e3)]


def enable_peak_pct(t, v, start, end, level):
    """Peak of v above its settled level from start to end, in percent of that level."""
    return wave.peak_above(t, v, start, end, level) / level * 100


def edge_figures(t, v, label, edge, end, level):
    """Peak (%) and settling time (us) of one enable edge against its level, as labelled pairs."""
    peak = enable_peak_pct(t, v, edge, end, level)
    settle = wave.settling_time(t, v, edge, tol_pct=2.0, final=level, end=end)
    return (label, peak), (label, settle * 1e6)


# load step releases, each up to the step that follows it
RELEASES = [(20e-6, 20.3e-6), (25e-6, 25.6e-6), (30e-6, 31.1e-6), (36e-6, 38.1e-6),
            (43e-6, 46.1e-6)]


def load_step(folder):
    t, vout = transient(folder, "load_step.raw", "vout")
    settled = wave.regulated_level(t, vout, 13e-6, 15e-6, VOUT_TARGET, REGULATED_PCT)
    first = settled - vout[(t >= 15e-6) & (t < 20e-6)].min()

    # each repeated step measured against the settled no-load level, not the
    # level left over from the release just before it
    steps = [20.3e-6, 25.6e-6, 31.1e-6, 38.1e-6, 46.1e-6]
    ends = [25e-6, 30e-6, 36e-6, 43e-6, 51e-6]
    repeated = [settled - vout[(t >= start) & (t < end)].min()
                for start, end in zip(steps, ends)]
    releases = [wave.peak_above(t, vout, start, end, settled) for start, end in RELEASES]
    worst = max([first] + repeated)
    return [("undershoot_mv", worst * 1e3), ("undershoot_first_mv", first * 1e3),
            ("undershoot_repeat_mv", max(repeated) * 1e3),
            ("release_overshoot_mv", max(releases) * 1e3),
            ("release_first_mv", releases[0] * 1e3)]


# re-enable: each load runs in its own copy of the regulator, and EN falls for 0.3, 1.5, 3,
# 6 and 20 us; each case has its re-enable edge, the end of its window (the next release)
# and the window in which the output settled at that load before the load was released
REENABLE_LOADS = [("0ma", "vout0"), ("1ma", "vout1"), ("10ma", "vout10")]
REENABLE_CASES = [("0u3", 11.3e-6, 18.3e-6, (6e-6, 8e-6)),
                  ("1u5", 22.8e-6, 29.8e-6, (16.3e-6, 18.3e-6)),
                  ("3u", 35.8e-6, 42.8e-6, (27.8e-6, 29.8e-6)),
                  ("6u", 51.8e-6, 58.8e-6, (40.8e-6, 42.8e-6)),
                  ("20u", 81.8e-6, 88.8e-6, (56.8e-6, 58.8e-6))]


def reenable(folder):
    nodes = [node for _, node in REENABLE_LOADS]
    t, *outputs = transient(folder, "reenable.raw", *nodes)
    peaks, settles, edges = [], [], []
    for (load, _), vout in zip(REENABLE_LOADS, outputs):
        for case, edge, end, settled in REENABLE_CASES:
            level = wave.regulated_level(t, vout, *settled, VOUT_TARGET, REGULATED_PCT)
            label = f"{case}_{load}"
            peak, settle = edge_figures(t, vout, label, edge, end, level)
            peaks.append(peak)
            settles.append(settle)
            edges.append((f"vout_at_{label}_v", float(np.interp(edge, t, vout))))
    return worst_and_cases(peaks, settles) + edges


def worst_and_cases(peaks, settles):
    """The worst peak and settling time, then every case's figures."""
    figures = [("peak_pct", wave.worst_case(peaks)[0]),
               ("settle_us", wave.worst_case(settles)[0])]
    figures += [(f"peak_{label}_pct", value) for label, value in peaks]
    figures += [(f"settle_{label}_us", value) for label, value in settles]
    return figures


# supply ramps with EN tied to VIN: each case has its node and the end of its ramp; the
# output settles at the end of the record
RAMP_CASES = [("10us_0ma", "vout_slow0", 11e-6), ("10us_1ma", "vout_slow1", 11e-6),
              ("10us_10ma", "vout_slow10", 11e-6), ("1us_0ma", "vout_fast0", 2e-6),
              ("1us_1ma", "vout_fast1", 2e-6), ("1us_10ma", "vout_fast10", 2e-6)]
RAMP_START = 1e-6
RAMP_SETTLED = (23e-6, 25e-6)


def supply_ramp(folder):
    nodes = [node for _, node, _ in RAMP_CASES]
    t, *outputs = transient(folder, "supply_ramp.raw", *nodes)
    peaks, settles = [], []
    end = RAMP_SETTLED[1]
    for (label, _, ramp_end), vout in zip(RAMP_CASES, outputs):
        level = wave.regulated_level(t, vout, *RAMP_SETTLED, VOUT_TARGET, REGULATED_PCT)
        peaks.append((label, enable_peak_pct(t, vout, RAMP_START, end, level)))
        settle = wave.settling_time(t, vout, ramp_end, tol_pct=2.0, final=level, end=end)
        settles.append((label, settle * 1e6))
    return worst_and_cases(peaks, settles)


# start-up mismatch: one regulator at the bench's load starts from an empty output at
# 0.5 us, has its load released at 5.4 us and EN low from 8 to 8.3 us, and is re-enabled
# with the load stepping on. Both edges are judged against the level at the end of the
# record, where the same load is on. A cold start with no load can still ring back through
# the 2% band 4 us after its edge, so the window before the release cannot serve as the
# final level. The last window starts under 4 us after the re-enable, where a slow cold tail
# can still move the output by a few mV, so it allows a drift of 0.5% between its halves
# rather than 0.2%.
MISMATCH_EDGES = [("startup", 0.5e-6, 5.4e-6), ("reenable", 8.3e-6, 13e-6)]
MISMATCH_FINAL = (12e-6, 13e-6)
MISMATCH_DRIFT_PCT = 0.5


def startup_mismatch(folder):
    t, vout = transient(folder, "startup_mismatch.raw", "vout")
    final = wave.regulated_level(t, vout, *MISMATCH_FINAL, VOUT_TARGET, REGULATED_PCT,
                                 drift_pct=MISMATCH_DRIFT_PCT)
    peaks, settles = [], []
    for case, edge, end in MISMATCH_EDGES:
        peak, settle = edge_figures(t, vout, case, edge, end, final)
        peaks.append(peak)
        settles.append(settle)
    return worst_and_cases(peaks, settles)


def dropout(folder):
    t, vout, vin = transient(folder, "dropout.raw", "vout", "vin")
    regulated = wave.regulated_level(t, vout, 12e-6, 15e-6, VOUT_TARGET, REGULATED_PCT)
    sweep = t >= 15e-6
    threshold = regulated * 0.98
    vin_at = _dropout_vin(t[sweep], vin[sweep], vout[sweep], threshold)
    return [("dropout_mv", (vin_at - threshold) * 1e3), ("vin_at_dropout_v", vin_at),
            ("vout_regulated_v", regulated)]


def _dropout_vin(t, vin, vout, threshold):
    crossing_time = wave.crossing_below(t, vout, threshold)
    return float(np.interp(crossing_time, t, vin))


def loop_margins(folder):
    figures = []
    for tag, label in (("", ""), ("_0ma", "_0ma")):
        margins = {}
        for cut in ("vg", "fb"):
            frequency, gain = loop_gain(folder, cut, tag)
            margin, crossing = loop.phase_margin(frequency, gain)
            margins[cut] = margin
            figures.append((f"{cut}_phase_margin{label}_deg", margin))
            figures.append((f"{cut}_crossing{label}_mhz", crossing / 1e6))
        figures.append((f"phase_margin{label}_deg", min(margins.values())))
    return figures


# VG clamp: 25 uA forced into the output from 14 us, 0.2 uA into VG at 50 us and out at 55 us;
# each edge's final level is read over the last microsecond of its window
CLAMP_HELD = (46e-6, 50e-6)
CLAMP_EDGES = [("up", 50e-6, 55e-6), ("down", 55e-6, 60e-6)]
CLAMP_FINAL = 1e-6
CLAMP_BAND = 0.1
CLAMP_LEAST = 0.1e-6
CLAMP_LEAST_SHARE = 0.5


def clamp_stability(folder):
    t, vg, vout, clamp, step = transient(folder, "clamp_stability.raw",
                                         "xdut.vg", "vout", "iclamp", "istep")
    vout_held = wave.regulated_level(t, vout, *CLAMP_HELD, VOUT_TARGET, REGULATED_PCT)
    held = wave.window_mean(t, clamp, *CLAMP_HELD)
    if held < CLAMP_LEAST:
        raise wave.MeasureError(f"the clamp sinks {held:.3g} A before the steps, so it is "
                                f"not holding VG")

    ratios, settles, finals = [], [], {}
    for label, edge, end in CLAMP_EDGES:
        final = wave.settled_level(t, vg, end - CLAMP_FINAL, end)
        _, _, ratio = wave.ringing(t, vg, edge, end, final)
        largest = max(wave.peak_above(t, vg, edge, end, final),
                      wave.peak_above(t, -vg, edge, end, -final))
        settle = wave.settling_time(t, vg, edge, tol_abs=CLAMP_BAND * largest, final=final,
                                    end=end)
        ratios.append((label, ratio * 100))
        settles.append((label, settle * 1e9))
        finals[label] = [final] + [wave.window_mean(t, current, end - CLAMP_FINAL, end)
                                   for current in (clamp, step)]

    # share of the step that the clamp takes, and its transconductance from VG
    vg_up, clamp_up, step_up = finals["up"]
    vg_rise = vg_up - wave.settled_level(t, vg, *CLAMP_HELD)
    step_rise = step_up - wave.window_mean(t, step, *CLAMP_HELD)
    if step_rise <= 0 or vg_rise <= 0:
        raise wave.MeasureError("the step into VG did not raise it")
    share = (clamp_up - held) / step_rise
    if share < CLAMP_LEAST_SHARE:
        raise wave.MeasureError(f"the clamp takes {share * 100:.3g}% of the step into VG, so "
                                f"the response is not the clamp loop's")

    figures = [("ring_pct", wave.worst_case(ratios)[0]),
               ("settle_ns", wave.worst_case(settles)[0]),
               ("clamp_ua", held * 1e6), ("clamp_share_pct", share * 100),
               ("clamp_gm_us", (clamp_up - held) / vg_rise * 1e6),
               ("vout_v", vout_held)]
    figures += [(f"ring_{label}_pct", value) for label, value in ratios]
    figures += [(f"settle_{label}_ns", value) for label, value in settles]
    return figures


BENCHES = {"startup": startup, "duty_cycle": duty_cycle, "load_step": load_step,
           "dropout": dropout, "loop": loop_margins, "reenable": reenable,
           "supply_ramp": supply_ramp, "clamp_stability": clamp_stability,
           "startup_mismatch": startup_mismatch}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        print("post: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](args.dir)
    except (RawFileError, wave.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"post: {args.bench}: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, context=f"post: {args.bench}")


if __name__ == "__main__":
    sys.exit(main())
