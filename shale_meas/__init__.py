"""Figures from ngspice raw files for the shale-rail benches."""

from .loop import TIAN_VECTORS, gain_margin, phase_margin, tian_loop_gain, unity_crossings
from .raw import Plot, RawFileError, find_plot, read_raw
from .wave import (MeasureError, crossing_below, final_value, overshoot_pct, settling_time,
                   undershoot, window_mean, worst_window_error)
