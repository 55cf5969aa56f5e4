"""Readers for the raw files that the project's benches write.

benches/post.py measures from them and tools/plots.py draws them; both read the files
through these functions so that the file and node names live in one place.
"""

import os

import numpy as np

from . import loop
from .raw import find_plot, read_raw
from .wave import MeasureError

# loop bench: for each cut, the node on the loaded side and the series probe source
LOOP_CUTS = {"vg": ("vg", "vvg"), "fb": ("fb_core", "vfb")}


def transient(folder, name, *nodes):
    """Time and the named nodes (real) from the transient plot of folder/name."""
    plot = find_plot(read_raw(os.path.join(folder, name)), "Transient")
    return (np.real(plot.scale),) + tuple(np.real(plot[node]) for node in nodes)


def ac_plot(folder, name):
    return find_plot(read_raw(os.path.join(folder, name)), "AC")


def loop_gain(folder, cut, tag=""):
    """Frequency and Tian loop gain at one cut of the loop bench ('vg' or 'fb').

    tag selects the run: "" at the bench's load, "_0ma" at no load.
    """
    node, source = LOOP_CUTS[cut]
    voltage = ac_plot(folder, f"loop_{cut}{tag}_v.raw")
    current = ac_plot(folder, f"loop_{cut}{tag}_i.raw")
    frequency = np.real(voltage.scale)
    if not np.allclose(frequency, np.real(current.scale)):
        raise MeasureError(f"the two runs of the {cut} cut differ in frequency")
    gain = loop.tian_loop_gain(voltage[node], voltage[f"i({source})"],
                               current[node], current[f"i({source})"])
    return frequency, gain
