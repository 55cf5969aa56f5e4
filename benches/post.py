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


def startup(folder):
    t, vout, ref = transient(folder, "startup.raw", "vout", "ref")
    enable_at = 2e-6
    settle = wave.settling_time(t, vout, enable_at, tol_pct=2.0, tail_fraction=0.1)
    overshoot = wave.overshoot_pct(t, vout, enable_at, tail_fraction=0.1)
    final = wave.final_value(t, vout, tail_fraction=0.1)
    ref_before = wave.window_mean(t, ref, 1e-6, enable_at)
    after = t >= enable_at
    sag = ref_before - ref[after].min()
    return [("settle_us", settle * 1e6), ("overshoot_pct", overshoot),
            ("vout_final_v", final), ("ref_sag_mv", sag * 1e3)]


# settled windows of the duty cycle: 1 mA, 10 mA, 1 mA, 2.1 V, back to vdd, re-enabled
DUTY_WINDOWS = [(8e-6, 11e-6), (18e-6, 21e-6), (28e-6, 31e-6), (38e-6, 41e-6),
                (48e-6, 51e-6), (66e-6, 69e-6)]


def duty_cycle(folder):
    t, vout = transient(folder, "duty_cycle.raw", "vout")
    worst, index = wave.worst_window_error(t, vout, DUTY_WINDOWS, VOUT_TARGET)
    settle = wave.settling_time(t, vout, 59e-6, tol_pct=2.0, final=None, tail_fraction=0.1)
    return [("vout_error_pct", worst), ("worst_window", index + 1),
            ("reenable_settle_us", settle * 1e6)]


def load_step(folder):
    t, vout = transient(folder, "load_step.raw", "vout")
    settled = wave.window_mean(t, vout, 13e-6, 15e-6)
    first = settled - vout[(t >= 15e-6) & (t < 20e-6)].min()

    # each repeated step measured against the settled no-load level, not the
    # level left over from the release just before it
    steps = [20.3e-6, 25.6e-6, 31.1e-6, 38.1e-6, 46.1e-6]
    ends = [25e-6, 30e-6, 36e-6, 43e-6, 51e-6]
    repeated = [settled - vout[(t >= start) & (t < end)].min()
                for start, end in zip(steps, ends)]
    release = vout[(t >= 20e-6) & (t < 20.3e-6)].max() - settled
    worst = max([first] + repeated)
    return [("undershoot_mv", worst * 1e3), ("undershoot_first_mv", first * 1e3),
            ("undershoot_repeat_mv", max(repeated) * 1e3),
            ("release_overshoot_mv", release * 1e3)]


def dropout(folder):
    t, vout, vin = transient(folder, "dropout.raw", "vout", "vin")
    regulated = wave.window_mean(t, vout, 12e-6, 15e-6)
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


BENCHES = {"startup": startup, "duty_cycle": duty_cycle, "load_step": load_step,
           "dropout": dropout, "loop": loop_margins}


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
