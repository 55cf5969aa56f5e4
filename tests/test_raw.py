import numpy as np
import pytest

from shale_meas.raw import RawFileError, find_plot, read_raw


def test_binary_and_ascii_agree(cases):
    binary = read_raw(cases / "load_step.raw")
    text = read_raw(cases / "load_step_ascii.raw")
    assert len(binary) == len(text) == 1
    assert binary[0].name == "Transient Analysis"
    assert binary[0].names() == ["time", "v(out)", "v(mirror)"]
    for name in binary[0].names():
        assert np.allclose(binary[0][name], text[0][name], rtol=1e-14, atol=0)
    assert binary[0].scale.size == 801
    assert binary[0]["out"][510] == pytest.approx(1.795)


@pytest.mark.parametrize("name", ["two_plots.raw", "two_plots_ascii.raw"])
def test_two_plots(cases, name):
    plots = read_raw(cases / name)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    tran, ac = plots
    assert not tran.is_complex and ac.is_complex
    assert tran.scale.size == 101 and tran.scale[-1] == pytest.approx(40e-6)
    assert ac.scale.dtype == complex and ac.scale.size == 201
    assert np.real(ac.scale[0]) == 1.0 and np.imag(ac["v_vinj"]).any()
    assert find_plot(plots, "AC") is ac


def test_missing_vector_names_the_plot(cases):
    plot = read_raw(cases / "load_step.raw")[0]
    with pytest.raises(RawFileError, match="no vector 'vout'.*v\\(out\\)"):
        plot["vout"]


def test_missing_plot(cases):
    with pytest.raises(RawFileError, match="no 'AC' plot"):
        find_plot(read_raw(cases / "load_step.raw"), "AC")


@pytest.mark.parametrize("name, message", [
    ("truncated.raw", "binary data truncated \\(95 of 101 points\\)"),
    ("truncated_ascii.raw", "ASCII data truncated \\(90 of 101 points\\)"),
    ("garbled_header.raw", "garbled header line 'No Points 101'"),
    ("unknown_flag.raw", "unknown flags 'real interleaved'"),
    ("garbled_value.raw", "value '1.8O0e\\+00' is not a number"),
    ("garbled_variable.raw", "garbled variable line"),
])
def test_broken_files_fail(cases, name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(cases / name)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("\n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)
