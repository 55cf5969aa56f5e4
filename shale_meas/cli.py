"""Command line for bench post scripts: python -m shale_meas SUBCOMMAND --raw FILE ..."""

import argparse
import re
import sys

import numpy as np

from . import loop, wave
from .raw import RawFileError, find_plot, read_raw

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number with an optional SPICE suffix (10u, 2.5meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*",
                         text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def time_window(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"window must be START:END, got '{text}'")
    return spice_number(parts[0]), spice_number(parts[1])


def _plot(args, kind):
    plots = read_raw(args.raw)
    if args.plot is not None:
        if not 1 <= args.plot <= len(plots):
            raise RawFileError(f"{args.raw} has {len(plots)} plots, no plot {args.plot}")
        return plots[args.plot - 1]
    if kind is None:
        return plots[0]
    return find_plot(plots, kind)


def _real(vector, name):
    if np.iscomplexobj(vector):
        if np.any(np.imag(vector) != 0):
            raise wave.MeasureError(f"vector '{name}' is complex")
        vector = np.real(vector)
    return vector


def _trace(args, kind="Transient"):
    plot = _plot(args, kind)
    return _real(plot.scale, "scale"), _real(plot[args.node], args.node)


def run_tian(args):
    plot = _plot(args, "AC")
    vectors = [plot[name] for name in loop.TIAN_VECTORS]
    frequency = np.real(plot.scale)
    T = loop.tian_loop_gain(*vectors)
    margin, crossing = loop.phase_margin(frequency, T)
    figures = [("phase_margin_deg", margin), ("crossing_mhz", crossing / 1e6)]
    try:
        gain_db, _ = loop.gain_margin(frequency, T)
        figures.append(("gain_margin_db", gain_db))
    except wave.MeasureError as error:
        print(f"shale_meas: note: gain_margin_db not printed: {error}", file=sys.stderr)
    return figures


def run_settle(args):
    t, v = _trace(args)
    settle = wave.settling_time(t, v, args.start, tol_pct=args.tol_pct, tol_abs=args.tol_abs,
                                final=args.final, tail_fraction=args.tail)
    overshoot = wave.overshoot_pct(t, v, args.start, final=args.final, tail_fraction=args.tail)
    return [("settling_us", settle * 1e6), ("overshoot_pct", overshoot)]


def run_undershoot(args):
    t, v = _trace(args)
    drop = wave.undershoot(t, v, args.step, args.before, t_end=args.end)
    return [("undershoot_mv", drop * 1e3)]


def run_windows(args):
    t, v = _trace(args)
    error, index = wave.worst_window_error(t, v, args.window, args.target)
    return [("worst_error_pct", error), ("worst_window", index + 1)]


def run_dropout(args):
    plot = _plot(args, None)
    x = _real(plot.scale if args.x is None else plot[args.x], args.x or "scale")
    y = _real(plot[args.node], args.node)
    regulated = y[0] if args.regulated is None else args.regulated
    threshold = regulated * (1 - args.drop_pct / 100)
    x_cross = wave.crossing_below(x, y, threshold)
    return [("dropout_mv", (x_cross - threshold) * 1e3), ("vin_at_dropout_v", x_cross)]


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python -m shale_meas",
        description="Print figures from an ngspice raw file as 'name = value' lines. Times "
                    "are in seconds and take SPICE suffixes (10u).")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, help_text):
        sub = commands.add_parser(name, help=help_text, description=help_text)
        sub.add_argument("--raw", required=True, help="ngspice raw file, binary or ASCII")
        sub.add_argument("--plot", type=int, help="plot number in the file, from 1")
        sub.add_argument("--prefix", default="", help="text put before every figure name")
        sub.set_defaults(function=function)
        return sub

    sub = command("tian", run_tian,
                  "phase margin, unity-gain crossing and gain margin from a Tian loop bench "
                  "(AC vectors v_vinj, i_vinj, v_iinj, i_iinj)")

    sub = command("settle", run_settle, "settling time and overshoot after a start time")
    sub.add_argument("--node", required=True)
    sub.add_argument("--start", type=spice_number, required=True)
    band = sub.add_mutually_exclusive_group(required=True)
    band.add_argument("--tol-pct", type=float, help="band in percent of the final value")
    band.add_argument("--tol-abs", type=spice_number, help="band in the units of the node")
    sub.add_argument("--final", type=spice_number, help="final value (default: tail mean)")
    sub.add_argument("--tail", type=float, default=0.1,
                     help="fraction of the record averaged for the final value")

    sub = command("undershoot", run_undershoot, "largest drop below the pre-step level")
    sub.add_argument("--node", required=True)
    sub.add_argument("--step", type=spice_number, required=True, help="step time")
    sub.add_argument("--before", type=spice_number, required=True,
                     help="length of the pre-step averaging window")
    sub.add_argument("--end", type=spice_number, help="end of the search (default: record end)")

    sub = command("windows", run_windows, "worst error from a target over time windows")
    sub.add_argument("--node", required=True)
    sub.add_argument("--target", type=spice_number, required=True)
    sub.add_argument("--window", type=time_window, action="append", required=True,
                     help="START:END, repeated for each window")

    sub = command("dropout", run_dropout,
                  "input minus output where the output falls drop-pct below its regulated value")
    sub.add_argument("--node", required=True, help="output vector")
    sub.add_argument("--x", help="swept input vector (default: the plot scale)")
    sub.add_argument("--drop-pct", type=float, default=2.0)
    sub.add_argument("--regulated", type=spice_number,
                     help="regulated output (default: output at the first sweep point)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.function(args)
    except (RawFileError, wave.MeasureError, OSError, ValueError) as error:
        print(f"shale_meas: error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, args.prefix, "shale_meas: error")


def print_figures(figures, prefix="", context="error"):
    """Print 'name = value' lines, or nothing and 1 if any value is not finite."""
    for name, value in figures:
        if not np.isfinite(value):
            print(f"{context}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{prefix}{name} = {value:.6g}")
    return 0
