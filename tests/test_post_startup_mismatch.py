import importlib.util

import numpy as np
import pytest

import make_cases  # on the path through conftest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def ramp(t, start, rise, level, peak=0.0):
    """0 V until start, a linear rise to level over rise seconds, then a decaying bump."""
    v = np.clip((t - start) / rise, 0, 1) * level
    after = t >= start + rise
    v[after] += peak * level * np.exp(-(t[after] - start - rise) / 0.2e-6)
    return v


def write_case(folder, startup, again):
    t = np.linspace(0, 13e-6, 13001)
    v = ramp(t, 0.5e-6, *startup)
    later = t >= 8.3e-6
    v[later] = ramp(t[later], 8.3e-6, *again)
    data = make_cases.raw_plot("Transient Analysis", {"time": t, "v(vout)": v}, binary=True)
    (folder / "startup_mismatch.raw").write_bytes(data)


GOOD = ((2.0e-6, 1.8, 0.03), (2.5e-6, 1.8, 0.01))


def test_worst_case_over_both_edges(tmp_path):
    write_case(tmp_path, *GOOD)
    figures = dict(post.startup_mismatch(str(tmp_path)))
    assert figures["peak_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["peak_startup_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["peak_reenable_pct"] == pytest.approx(1.0, abs=0.05)
    # the re-enable rises in 2.5 us and is within 2% at 98% of it
    assert figures["settle_us"] == pytest.approx(2.45, abs=0.01)
    assert figures["settle_reenable_us"] == pytest.approx(2.45, abs=0.01)


def test_an_output_that_never_rises_fails(tmp_path):
    write_case(tmp_path, (1.5e-6, 0.01, 0.0), (1.0e-6, 0.01, 0.0))
    with pytest.raises(post.wave.MeasureError, match=r"from 1.8 \(at most 2%\)"):
        post.startup_mismatch(str(tmp_path))


def test_a_level_outside_two_percent_fails(tmp_path):
    write_case(tmp_path, (1.5e-6, 1.75, 0.0), (1.0e-6, 1.75, 0.0))
    with pytest.raises(post.wave.MeasureError, match=r"from 1.8 \(at most 2%\)"):
        post.startup_mismatch(str(tmp_path))


def test_a_re_enable_that_stays_low_fails(tmp_path):
    write_case(tmp_path, GOOD[0], (1.0e-6, 1.2, 0.0))
    with pytest.raises(post.wave.MeasureError, match="from 1.2e-05 to 1.3e-05 s"):
        post.startup_mismatch(str(tmp_path))


def test_the_command_prints_nothing_on_failure(tmp_path, capsys):
    write_case(tmp_path, GOOD[0], (1.5e-6, 0.0, 0.0))
    import sys
    argv = sys.argv
    sys.argv = ["post.py", "startup_mismatch", "--dir", str(tmp_path)]
    try:
        code = post.main()
    finally:
        sys.argv = argv
    assert code != 0
    assert capsys.readouterr().out == ""


def test_an_output_still_falling_at_the_end_fails(tmp_path):
    t = np.linspace(0, 13e-6, 13001)
    v = ramp(t, 0.5e-6, *GOOD[0])
    later = t >= 8.3e-6
    v[later] = ramp(t[later], 8.3e-6, *GOOD[1])
    v -= np.clip(t - 12e-6, 0, None) * 30e3  # 30 mV/us through the last window
    data = make_cases.raw_plot("Transient Analysis", {"time": t, "v(vout)": v}, binary=True)
    (tmp_path / "startup_mismatch.raw").write_bytes(data)
    with pytest.raises(post.wave.MeasureError, match="still moving"):
        post.startup_mismatch(str(tmp_path))


def test_a_start_up_ringing_before_the_release_is_measured(tmp_path):
    t = np.linspace(0, 13e-6, 13001)
    v = ramp(t, 0.5e-6, *GOOD[0])
    # a 50 mV ring, back inside the 36 mV band for good 3.74 us after EN
    ring = (t > 2.5e-6) & (t < 4.5e-6)
    v[ring] += 0.05 * np.sin((t[ring] - 2.5e-6) / 2e-6 * 2 * np.pi)
    later = t >= 8.3e-6
    v[later] = ramp(t[later], 8.3e-6, *GOOD[1])
    data = make_cases.raw_plot("Transient Analysis", {"time": t, "v(vout)": v}, binary=True)
    (tmp_path / "startup_mismatch.raw").write_bytes(data)
    figures = dict(post.startup_mismatch(str(tmp_path)))
    assert figures["settle_startup_us"] == pytest.approx(3.74, abs=0.01)


def test_a_start_up_outside_the_band_at_the_release_fails(tmp_path):
    write_case(tmp_path, (5.5e-6, 1.8, 0.0), GOOD[1])
    with pytest.raises(post.wave.MeasureError, match="still outside the band at 5.4e-06 s"):
        post.startup_mismatch(str(tmp_path))
