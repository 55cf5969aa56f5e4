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


def write_load_step(folder, first, repeat_depths, release_rise=0.2, later_rises=()):
    t = np.linspace(0, 51e-6, 51001)
    v = np.full_like(t, 1.8)
    v -= dip(t, 15.02e-6, first)
    for at, depth in zip([20.32e-6, 25.62e-6, 31.12e-6, 38.12e-6, 46.12e-6], repeat_depths):
        v -= dip(t, at, depth)
    v += dip(t, 20.1e-6, release_rise, width=0.18e-6)
    for at, rise in zip([25.05e-6, 30.05e-6, 36.05e-6, 43.05e-6], later_rises):
        v += dip(t, at, rise, width=0.4e-6)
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


@pytest.mark.parametrize("first, later, worst", [
    (0.12, [0.05, 0.21, 0.05, 0.05], 0.21),
    (0.21, [0.05, 0.12, 0.05, 0.05], 0.21),
    (0.02, [0.05, 0.05, 0.05, 0.17], 0.17),
])
def test_release_takes_the_worst_release_in_either_order(tmp_path, first, later, worst):
    write_load_step(tmp_path, 0.03, [0.03] * 5, release_rise=first, later_rises=later)
    figures = dict(post.load_step(str(tmp_path)))
    assert figures["release_overshoot_mv"] == pytest.approx(worst * 1e3, abs=1)
    assert figures["release_first_mv"] == pytest.approx(first * 1e3, abs=1)
    assert figures["undershoot_mv"] == pytest.approx(30, abs=1)


def test_load_step_fails_with_an_output_stuck_low(tmp_path):
    t = np.linspace(0, 51e-6, 51001)
    data = make_cases.raw_plot("Transient Analysis", {"time": t, "v(vout)": np.full_like(t, 1e-4)},
                               binary=True)
    (tmp_path / "load_step.raw").write_bytes(data)
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.load_step(str(tmp_path))


def test_load_step_fails_on_a_drifting_settled_level(tmp_path):
    t = np.linspace(0, 51e-6, 51001)
    v = 1.8 + np.interp(t, [0, 13e-6, 15e-6, 51e-6], [0, 0, 0.02, 0.02])
    data = make_cases.raw_plot("Transient Analysis", {"time": t, "v(vout)": v}, binary=True)
    (tmp_path / "load_step.raw").write_bytes(data)
    with pytest.raises(post.wave.MeasureError, match="still moving"):
        post.load_step(str(tmp_path))


def write_transient(folder, name, t, nodes):
    vectors = {"time": t}
    vectors.update({f"v({node})": value for node, value in nodes.items()})
    (folder / name).write_bytes(make_cases.raw_plot("Transient Analysis", vectors, binary=True))


def bump(t, at, height, rise=0.5e-6, fall=1e-6):
    """A triangle of the given height from at, peaking after rise and gone after fall."""
    return np.interp(t, [at, at + rise, at + rise + fall], [0, height, 0], left=0, right=0)


def bump_settle_us(height, band=0.036, rise=0.5, fall=1.0):
    """Time from the start of a bump on 1.8 V until it last leaves the 2% band."""
    return rise + fall * (1 - band / height) if height > band else 0.0


# re-enable: peaks after EN low for 0.3, 1.5, 3, 6 and 20 us, by load
REENABLE_PEAKS = {"vout0": (0.9, 0.144, 0.02, 0.03, 0.04),
                  "vout1": (0.018, 0.054, 0.3, 0.01, 0.02),
                  "vout10": (0.072, 0.0504, 0.01, 0.2, 0.005)}
REENABLE_LOW = [0.3e-6, 1.5e-6, 3e-6, 6e-6, 20e-6]


def reenable_edge_level(load_index, low):
    """The output at a re-enable edge, falling 0.15 V/us while EN is low, 0.34 V at least."""
    return max(1.8 - 0.15e6 * low, 0.34) + 0.01 * load_index


def write_reenable(folder, peaks, drop=(), level=1.8):
    t = np.linspace(0, 89e-6, 17801)
    nodes = {}
    for load_index, (node, heights) in enumerate(peaks.items()):
        if node in drop:
            continue
        v = np.full_like(t, level)
        for (_, edge, _, _), low, height in zip(post.REENABLE_CASES, REENABLE_LOW, heights):
            at_edge = reenable_edge_level(load_index, low) - 1.8 + level
            v += np.interp(t, [edge - low, edge, edge + 1e-9], [0, at_edge - level, 0],
                           left=0, right=0)
            v += bump(t, edge, height)
        nodes[node] = v
    write_transient(folder, "reenable.raw", t, nodes)


@pytest.mark.parametrize("swap", [False, True])
def test_reenable_takes_the_worst_case_in_either_order(tmp_path, swap):
    peaks = dict(REENABLE_PEAKS)
    if swap:
        peaks["vout0"], peaks["vout10"] = peaks["vout10"], peaks["vout0"]
    write_reenable(tmp_path, peaks)
    figures = dict(post.reenable(str(tmp_path)))
    assert figures["peak_pct"] == pytest.approx(50, abs=0.01)
    assert figures["settle_us"] == pytest.approx(bump_settle_us(0.9), abs=0.01)
    for load_index, (load, node) in enumerate(post.REENABLE_LOADS):
        for index, (case, *_) in enumerate(post.REENABLE_CASES):
            height = peaks[node][index]
            label = f"{case}_{load}"
            assert figures[f"peak_{label}_pct"] == pytest.approx(height / 1.8 * 100, abs=0.01)
            assert figures[f"settle_{label}_us"] == pytest.approx(bump_settle_us(height), abs=0.01)
            assert figures[f"vout_at_{label}_v"] == pytest.approx(
                reenable_edge_level(load_index, REENABLE_LOW[index]), abs=1e-3)


def test_reenable_worst_case_in_a_middle_case(tmp_path):
    peaks = {"vout0": (0.02,) * 5, "vout1": (0.02, 0.02, 0.02, 0.27, 0.02),
             "vout10": (0.02, 0.18, 0.02, 0.02, 0.02)}
    write_reenable(tmp_path, peaks)
    figures = dict(post.reenable(str(tmp_path)))
    assert figures["peak_pct"] == pytest.approx(15, abs=0.01)
    assert figures["settle_us"] == pytest.approx(bump_settle_us(0.27), abs=0.01)


def test_reenable_fails_without_a_case(tmp_path):
    write_reenable(tmp_path, REENABLE_PEAKS, drop=["vout10"])
    with pytest.raises(post.RawFileError, match="vout10"):
        post.reenable(str(tmp_path))


def test_reenable_fails_when_never_back(tmp_path):
    t = np.linspace(0, 89e-6, 17801)
    stuck = 1.8 + np.interp(t, [81.8e-6, 82.8e-6], [0, 0.3], left=0)
    nodes = {"vout0": stuck, "vout1": np.full_like(t, 1.8), "vout10": np.full_like(t, 1.8)}
    write_transient(tmp_path, "reenable.raw", t, nodes)
    with pytest.raises(post.wave.MeasureError, match="still outside the band"):
        post.reenable(str(tmp_path))


def test_reenable_fails_with_an_output_stuck_low(tmp_path):
    write_reenable(tmp_path, REENABLE_PEAKS, level=0.00011)
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.reenable(str(tmp_path))


def test_reenable_fails_on_a_truncated_file(tmp_path):
    write_reenable(tmp_path, REENABLE_PEAKS)
    data = (tmp_path / "reenable.raw").read_bytes()
    (tmp_path / "reenable.raw").write_bytes(data[:-1000])
    with pytest.raises(post.RawFileError):
        post.reenable(str(tmp_path))


# supply ramp: each case rises with VIN to 1.8 V at the end of its ramp, then peaks
RAMP_PEAKS = {"vout_slow0": 0.126, "vout_slow1": 0.054, "vout_slow10": 0.018,
              "vout_fast0": 0.9, "vout_fast1": 0.45, "vout_fast10": 0.027}


def write_supply_ramp(folder, peaks):
    t = np.linspace(0, 25.5e-6, 5101)
    nodes = {}
    for label, node, ramp_end in post.RAMP_CASES:
        rise = np.interp(t, [1e-6, ramp_end], [0, 1.8])
        nodes[node] = rise + bump(t, ramp_end, peaks[node])
    write_transient(folder, "supply_ramp.raw", t, nodes)


@pytest.mark.parametrize("swap", [False, True])
def test_supply_ramp_takes_the_worst_case_in_either_order(tmp_path, swap):
    peaks = dict(RAMP_PEAKS)
    if swap:
        peaks["vout_slow0"], peaks["vout_fast0"] = peaks["vout_fast0"], peaks["vout_slow0"]
    write_supply_ramp(tmp_path, peaks)
    figures = dict(post.supply_ramp(str(tmp_path)))
    assert figures["peak_pct"] == pytest.approx(50, abs=0.01)
    assert figures["settle_us"] == pytest.approx(bump_settle_us(0.9), abs=0.01)
    for label, node, _ in post.RAMP_CASES:
        assert figures[f"peak_{label}_pct"] == pytest.approx(peaks[node] / 1.8 * 100, abs=0.01)
        assert figures[f"settle_{label}_us"] == pytest.approx(
            bump_settle_us(peaks[node]), abs=0.01)


def test_supply_ramp_fails_with_an_output_stuck_low(tmp_path):
    t = np.linspace(0, 25.5e-6, 5101)
    nodes = {node: np.interp(t, [1e-6, ramp_end], [0, 1.8]) for _, node, ramp_end in post.RAMP_CASES}
    nodes["vout_slow10"] = np.full_like(t, 0.00011)
    write_transient(tmp_path, "supply_ramp.raw", t, nodes)
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.supply_ramp(str(tmp_path))


def test_supply_ramp_fails_when_still_discharging(tmp_path):
    t = np.linspace(0, 25.5e-6, 5101)
    nodes = {node: np.interp(t, [1e-6, ramp_end], [0, 1.8]) for _, node, ramp_end in post.RAMP_CASES}
    nodes["vout_fast1"] = np.interp(t, [1e-6, 2e-6, 25.5e-6], [0, 2.3, 1.85])
    write_transient(tmp_path, "supply_ramp.raw", t, nodes)
    with pytest.raises(post.wave.MeasureError, match="still moving"):
        post.supply_ramp(str(tmp_path))


# duty cycle: enable at 1 us, 10 to 1 mA release at 21 us, re-enable from 0.9 V at 59 us
def write_duty_cycle(folder, first, again, release, half=0.9, scale=1.0):
    t = np.linspace(0, 69e-6, 13801)
    v = np.interp(t, [0, 1e-6, 1.5e-6, 51e-6, 51.5e-6, 59e-6, 59.5e-6, 61e-6, 61.5e-6],
                  [0, 0, 1.8, 1.8, half, half, 1.8 - half / 2, 1.8 - half / 2, 1.8])
    v += bump(t, 1.5e-6, first) + bump(t, 21.1e-6, release, rise=0.2e-6) + bump(t, 61.5e-6, again)
    write_transient(folder, "duty_cycle.raw", t, {"vout": v * scale})


@pytest.mark.parametrize("first, again", [(0.09, 0.036), (0.036, 0.09)])
def test_duty_cycle_peaks_in_either_order(tmp_path, first, again):
    write_duty_cycle(tmp_path, first, again, release=0.13)
    figures = dict(post.duty_cycle(str(tmp_path)))
    assert figures["enable_peak_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["first_enable_peak_pct"] == pytest.approx(first / 1.8 * 100, abs=0.01)
    assert figures["reenable_peak_pct"] == pytest.approx(again / 1.8 * 100, abs=0.01)
    assert figures["release_peak_mv"] == pytest.approx(130, abs=0.5)
    assert figures["vout_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["vout_at_reenable_v"] == pytest.approx(0.9, abs=1e-6)
    # the output passes 1.764 V at 61.46 us on its way up, then the bump may leave the band
    settle = 2.5 + bump_settle_us(again) if again > 0.036 else 2.46
    assert figures["reenable_settle_us"] == pytest.approx(settle, abs=0.01)


@pytest.mark.parametrize("half", [0.05, 1.75])
def test_duty_cycle_fails_unless_the_reenable_meets_a_part_charge(tmp_path, half):
    write_duty_cycle(tmp_path, 0.036, 0.036, release=0.13, half=half)
    with pytest.raises(post.wave.MeasureError, match="re-enable edge"):
        post.duty_cycle(str(tmp_path))


def test_duty_cycle_fails_with_an_output_stuck_low(tmp_path):
    write_duty_cycle(tmp_path, 0.036, 0.036, release=0.13, scale=0.00011 / 1.8)
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.duty_cycle(str(tmp_path))


def test_duty_cycle_release_dip_is_no_peak(tmp_path):
    write_duty_cycle(tmp_path, 0.0, 0.0, release=-0.13)
    figures = dict(post.duty_cycle(str(tmp_path)))
    assert figures["release_peak_mv"] == 0.0
    assert figures["enable_peak_pct"] == 0.0


# VG clamp bench: VG steps up with zeta 0.2 and back with zeta 0.4 (tests/cases/make_cases.py)
def clamp_settle_ns(edge, zeta, band=0.1e-3):
    """Last exit of a 1 mV second-order step from the band around its final level."""
    t = np.linspace(edge, edge + 5e-6, 500001)
    response, _ = make_cases.second_order(t, edge, zeta)
    outside = np.nonzero(np.abs(1 - response) * 1e-3 > band)[0]
    return (t[outside[-1]] - edge) * 1e9


def test_clamp_stability_figures(cases):
    figures = dict(post.clamp_stability(str(cases)))
    up, down = make_cases.peak_ratio(0.2) * 100, make_cases.peak_ratio(0.4) * 100
    assert figures["ring_up_pct"] == pytest.approx(up, rel=1e-3)
    assert figures["ring_down_pct"] == pytest.approx(down, rel=1e-3)
    assert figures["ring_pct"] == figures["ring_up_pct"]
    assert figures["settle_up_ns"] == pytest.approx(clamp_settle_ns(50e-6, 0.2), abs=0.5)
    assert figures["settle_down_ns"] == pytest.approx(clamp_settle_ns(55e-6, 0.4), abs=0.5)
    assert figures["settle_ns"] == figures["settle_up_ns"]
    assert figures["clamp_ua"] == pytest.approx(1.0)
    assert figures["clamp_share_pct"] == pytest.approx(95, abs=0.01)
    assert figures["clamp_gm_us"] == pytest.approx(190, abs=0.1)
    assert figures["vout_v"] == pytest.approx(1.82)


def write_clamp(folder, **options):
    vectors = make_cases.clamp_stability(**options)
    data = make_cases.raw_plot("Transient Analysis", vectors, binary=True)
    (folder / "clamp_stability.raw").write_bytes(data)


def test_clamp_stability_takes_the_worse_edge(tmp_path):
    write_clamp(tmp_path, zeta_up=0.4, zeta_down=0.2)
    figures = dict(post.clamp_stability(str(tmp_path)))
    assert figures["ring_pct"] == pytest.approx(make_cases.peak_ratio(0.2) * 100, rel=1e-3)
    assert figures["ring_pct"] == figures["ring_down_pct"]
    assert figures["settle_ns"] == figures["settle_down_ns"]


def test_clamp_stability_fails_with_the_clamp_idle(tmp_path):
    write_clamp(tmp_path, clamp=1e-9, share=0.0)
    with pytest.raises(post.wave.MeasureError, match="not holding VG"):
        post.clamp_stability(str(tmp_path))


def test_clamp_stability_fails_when_another_loop_takes_the_step(tmp_path):
    write_clamp(tmp_path, share=0.3)
    with pytest.raises(post.wave.MeasureError, match="not the clamp loop"):
        post.clamp_stability(str(tmp_path))


@pytest.mark.parametrize("vout", [0.00011, 1.8 * 1.021, 3.0])
def test_clamp_stability_fails_with_the_output_out_of_regulation(tmp_path, vout):
    write_clamp(tmp_path, vout=vout)
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.clamp_stability(str(tmp_path))


def test_clamp_stability_fails_when_still_ringing(tmp_path):
    write_clamp(tmp_path, zeta_down=0.01)
    with pytest.raises(post.wave.MeasureError, match="still outside the band"):
        post.clamp_stability(str(tmp_path))


# start-up: EN at 2 us, VOUT rises from 2.1 us with tau 0.3 us and may have a bump at 6 us,
# REF sags 10 mV after EN
def write_startup(folder, overshoot=0.0, scale=1.0):
    t = np.linspace(0, 12e-6, 6001)
    vout = np.where(t > 2.1e-6, 1.8 * (1 - np.exp(-(t - 2.1e-6) / 0.3e-6)), 0.0)
    vout += bump(t, 6e-6, overshoot)
    ref = 0.9 - np.interp(t, [2e-6, 2.2e-6, 2.6e-6], [0, 0.01, 0], left=0, right=0)
    write_transient(folder, "startup.raw", t, {"vout": vout * scale, "ref": ref})


@pytest.mark.parametrize("overshoot, settle_us", [
    (0.0, 0.1 + 0.3 * np.log(50)),
    (0.054, 4.0 + bump_settle_us(0.054)),
])
def test_startup_figures(tmp_path, overshoot, settle_us):
    write_startup(tmp_path, overshoot)
    figures = dict(post.startup(str(tmp_path)))
    assert figures["settle_us"] == pytest.approx(settle_us, abs=0.005)
    assert figures["overshoot_pct"] == pytest.approx(overshoot / 1.8 * 100, abs=0.01)
    assert figures["vout_final_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["ref_sag_mv"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("scale", [0.00011 / 1.8, 0.97, 1.03])
def test_startup_fails_away_from_1v8(tmp_path, scale):
    write_startup(tmp_path, scale=scale)
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.startup(str(tmp_path))


def test_startup_stuck_low_prints_nothing(tmp_path, capsys, monkeypatch):
    write_startup(tmp_path, scale=0.00011 / 1.8)
    monkeypatch.setattr("sys.argv", ["post.py", "startup", "--dir", str(tmp_path)])
    assert post.main() != 0
    assert capsys.readouterr().out == ""


# dropout: VIN from 2.6 V down 10 mV/us from 15 us, VOUT 1.8 V until VIN - 0.15 V
def test_dropout_figures_and_a_dead_output(tmp_path):
    t = np.linspace(0, 115e-6, 11501)
    vin = np.interp(t, [0, 15e-6, 115e-6], [2.6, 2.6, 1.6])
    write_transient(tmp_path, "dropout.raw", t, {"vout": np.minimum(1.8, vin - 0.15), "vin": vin})
    figures = dict(post.dropout(str(tmp_path)))
    assert figures["vin_at_dropout_v"] == pytest.approx(1.764 + 0.15, abs=1e-4)
    assert figures["dropout_mv"] == pytest.approx(150, abs=0.1)

    write_transient(tmp_path, "dropout.raw", t, {"vout": np.full_like(t, 1e-4), "vin": vin})
    with pytest.raises(post.wave.MeasureError, match="from 1.8"):
        post.dropout(str(tmp_path))
