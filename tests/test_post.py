import importlib.util

import numpy as np
import pytest

import make_cases  # on the path through conftest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def dip(t, at, depth, width=0.5e-6):
    """A triangular dip of the given depth starting at time at."""
    shape = np.clip(1 - np.abs(t - at - width / 2) / (width / 2), 0, None)
    return depth * shape


def write_load_step(folder, first, repeat_depths, release_rise=0.2):
    t = np.linspace(0, 51e-6, 51001)
    v = np.full_like(t, 1.8)
    v -= dip(t, 15.02e-6, first)
    for at, depth in zip([20.32e-6, 25.62e-6, 31.12e-6, 38.12e-6, 46.12e-6], repeat_depths):
        v -= dip(t, at, depth)
    v += dip(t, 20.1e-6, release_rise, width=0.18e-6)
    data = make_cases.raw_plot("Transient Analysis", {"time": t, "v(vout)": v}, binary=True)
    (folder / "load_step.raw").write_bytes(data)


@pytest.mark.parametrize("first, repeats, worst", [
    (0.12, [0.05, 0.05, 0.17, 0.05, 0.05], 0.17),
    (0.17, [0.05, 0.05, 0.12, 0.05, 0.05], 0.17),
])
def test_load_step_takes_the_worst_step_in_either_order(tmp_path, first, repeats, worst):
    write_load_step(tmp_path, first, repeats)
    figures = dict(post.load_step(str(tmp_path)))
    assert figures["undershoot_mv"] == pytest.approx(worst * 1e3, abs=1)
    assert figures["undershoot_first_mv"] == pytest.approx(first * 1e3, abs=1)
    assert figures["undershoot_repeat_mv"] == pytest.approx(max(repeats) * 1e3, abs=1)


def test_release_rise_is_not_undershoot(tmp_path):
    write_load_step(tmp_path, 0.03, [0.03] * 5, release_rise=0.3)
    figures = dict(post.load_step(str(tmp_path)))
    assert figures["undershoot_mv"] == pytest.approx(30, abs=1)
    assert figures["release_overshoot_mv"] == pytest.approx(300, abs=2)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(post.RawFileError, match="no such file"):
        post.load_step(str(tmp_path))
