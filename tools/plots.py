"""Plots for the README from the raw files of a sign-off run (tt corner).

Usage: python tools/plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is the spec folder of
a run, for example build/signoff/shale_rail/spec.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shale_meas import loop  # noqa: E402
from shale_meas.bench import loop_gain, transient  # noqa: E402


def figure():
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def startup(run, out):
    t, vout, ref = transient(run / "startup" / "tt", "startup.raw", "vout", "ref")
    fig, axis = figure()
    axis.plot(t * 1e6, vout, label="VOUT")
    axis.plot(t * 1e6, ref, label="REF")
    axis.set_xlabel("time (us), EN rises at 2 us")
    axis.set_ylabel("V")
    axis.set_title("Start-up at 1 mA, tt, extracted core")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "startup_tt.png")


def load_step(run, out):
    t, vout = transient(run / "load_step" / "tt", "load_step.raw", "vout")
    fig, axis = figure()
    axis.plot(t * 1e6, vout * 1e3)
    axis.set_xlim(13, 51)
    axis.set_ylim(1600, 2050)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title("0 to 10 mA steps, 100 ns edges, repeated after releases, tt, extracted core")
    fig.tight_layout()
    fig.savefig(out / "load_step_tt.png")


def loop_plot(run, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for load in ("100u", "1m", "10m"):
        folder = run / "loop" / f"tt_iload_{load}"
        for cut, style in (("vg", "-"), ("fb", "--")):
            frequency, gain = loop_gain(folder, cut)
            label = f"{load}A, {cut.upper()} cut"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=label)
            phase.semilogx(frequency, loop.phase_deg(gain), style)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="k", lw=0.5)
    magnitude.legend(fontsize=7, ncol=2)
    phase.set_ylim(-400, 45)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, alpha=0.3)
    magnitude.set_title("Loop gain by Tian's method, tt, extracted core")
    fig.tight_layout()
    fig.savefig(out / "loop_tt.png")


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    startup(run, out)
    load_step(run, out)
    loop_plot(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
