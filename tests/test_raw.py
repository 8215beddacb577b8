"""Tests of kudzu.raw on raw files that ngspice wrote (tests/cases) and on damaged copies."""

import numpy as np
import pytest

from kudzu.raw import RawFileError, RawPlot, VectorNotFoundError, find_plot, read_raw

R = 1e3
C = 1e-9
NAMES_TRAN = ["time", "v(in)", "v(out)", "i(vin)"]
NAMES_AC = ["frequency", "v(in)", "v(out)", "i(vin)"]


def pwl_input(t):
    """The deck's source: pwl(0 0 1u 0 1.1u 1 3u 1)."""
    return np.interp(t, [0, 1e-6, 1.1e-6, 3e-6], [0, 0, 1, 1])


def rc_lowpass(f):
    return 1 / (1 + 2j * np.pi * f * R * C)


# ------------------------------------------------------------- good files


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_last_plot_is_the_default(cases, name):
    plot = read_raw(cases / name)
    assert isinstance(plot, RawPlot)
    assert plot.plotname == "AC Analysis"
    assert plot.is_complex
    assert plot.names == NAMES_AC
    assert plot.types == ["frequency", "voltage", "voltage", "current"]


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_all_plots_in_file_order(cases, name):
    plots = read_raw(cases / name, all_plots=True)
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert [p.names for p in plots] == [NAMES_TRAN, NAMES_AC]
    assert [p.is_complex for p in plots] == [False, True]
    assert plots[0].npoints == 51 and plots[1].npoints == 17
    for plot in plots:
        assert all(a.shape == (plot.npoints,) for a in plot.arrays)


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_complex_values_match_the_rc_lowpass(cases, name):
    plot = read_raw(cases / name)
    f = plot["frequency"]
    assert f.dtype == np.float64
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e7)
    assert np.all(np.diff(f) > 0)
    vout = plot["v(out)"]
    assert vout.dtype == np.complex128
    np.testing.assert_allclose(vout, rc_lowpass(f), rtol=1e-9)
    # the imaginary part is negative: a swapped or dropped part fails here
    assert np.all(vout.imag < 0)
    np.testing.assert_allclose(plot["v(in)"], np.ones(f.size), rtol=1e-12)
    # the source delivers the current into the RC: ngspice's branch current is negative
    np.testing.assert_allclose(plot["i(vin)"], -(1 - vout) / R, rtol=1e-9)


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_real_values_match_the_source(cases, name):
    plot = read_raw(cases / name, all_plots=True)[0]
    t = plot["time"]
    assert t.dtype == np.float64
    assert t[0] == 0 and t[-1] == pytest.approx(3e-6)
    np.testing.assert_allclose(plot["v(in)"], pwl_input(t), atol=1e-12)
    vout = plot["v(out)"]
    np.testing.assert_allclose(plot["i(vin)"], -(plot["v(in)"] - vout) / R, atol=1e-12)
    # the RC output lags and never overshoots
    assert vout[t <= 1e-6].max() == pytest.approx(0, abs=1e-12)
    assert 0.8 < vout[-1] <= 1.0


def test_binary_and_ascii_agree(cases):
    binary = read_raw(cases / "fmt_bin.raw", all_plots=True)
    ascii_ = read_raw(cases / "fmt_ascii.raw", all_plots=True)
    for b, a in zip(binary, ascii_):
        assert b.names == a.names
        for name in b.names:
            np.testing.assert_allclose(a[name], b[name], rtol=1e-13, atol=1e-25)


def test_batch_mode_file_with_three_plots(cases):
    plots = read_raw(cases / "batch.raw", all_plots=True)
    assert [p.plotname for p in plots] == ["AC Analysis", "Operating Point", "Transient Analysis"]
    assert [p.npoints for p in plots] == [7, 1, 51]  # "No. Points: 7       " is padded
    ac, op, tran = plots
    # batch mode leaves the frequency's imaginary part uninitialised: it is dropped
    assert ac["frequency"].dtype == np.float64
    np.testing.assert_allclose(ac["frequency"], np.logspace(3, 6, 7), rtol=1e-12)
    np.testing.assert_allclose(ac["v(out)"], rc_lowpass(ac["frequency"]), rtol=1e-9)
    assert op.names == ["v(in)", "v(out)", "i(vin)"]
    np.testing.assert_allclose(tran["v(in)"], pwl_input(tran["time"]), atol=1e-12)
    assert read_raw(cases / "batch.raw").plotname == "Transient Analysis"


def test_look_up_is_case_insensitive_and_find_adds_v_or_i(cases):
    plot = read_raw(cases / "fmt_bin.raw")
    assert plot["V(OUT)"] is plot["v(out)"]
    assert plot.find("out") is plot["v(out)"]
    assert plot.find("vin") is plot["i(vin)"]
    assert plot.find("frequency") is plot["frequency"]
    assert "v(out)" in plot and "out" not in plot
    assert plot.scale == "frequency"
    assert list(plot.vectors) == NAMES_AC


def test_let_vectors_keep_their_names(cases):
    plot = read_raw(cases / "slew.raw")
    assert plot.names == [
        "time", "vid", "v(vod_boost)", "vod_tied", "v(vcm_boost)", "v(vline_p)", "v(vline_n)",
        "i(i_tie_p)", "i(i_tie_n)", "i(i_tied)", "i(i_boost)",
    ]
    for name in ["vid", "vod_boost", "vod_tied", "vcm_boost", "vline_p", "vline_n",
                 "i_tie_p", "i_tie_n", "i_tied", "i_boost"]:
        assert plot.find(name).shape == plot["time"].shape


def test_missing_vector_raises(cases):
    plot = read_raw(cases / "fmt_bin.raw")
    with pytest.raises(VectorNotFoundError, match="v\\(nothere\\)"):
        plot["v(nothere)"]
    with pytest.raises(VectorNotFoundError, match="nothere"):
        plot.find("nothere")
    assert issubclass(VectorNotFoundError, RawFileError)
    assert issubclass(RawFileError, ValueError)


def test_find_plot_picks_the_last_plot_holding_the_vectors(cases):
    plots = read_raw(cases / "fmt_bin.raw", all_plots=True)
    assert find_plot(plots, ["time", "out"]).plotname == "Transient Analysis"
    assert find_plot(plots, ["out"]).plotname == "AC Analysis"
    with pytest.raises(VectorNotFoundError, match="tdm"):
        find_plot(plots, ["frequency", "tdm"])


# ------------------------------------------------------------- bad files


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def damaged(tmp_path, data: bytes, name="damaged.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def last_header_start(data: bytes) -> int:
    return data.rfind(b"Title:")


def edit_last_header(data: bytes, old: bytes, new: bytes) -> bytes:
    start = last_header_start(data)
    end = data.index(b"Binary:" if b"Binary:" in data[start:] else b"Values:", start)
    header = data[start:end]
    assert old in header, old
    return data[:start] + header.replace(old, new, 1) + data[end:]


@pytest.mark.parametrize("cut", [1, 8, 9, 64, 64 * 3 + 5])
def test_truncated_binary_raises(cases, tmp_path, cut):
    data = (cases / "fmt_bin.raw").read_bytes()
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, data[:-cut]))


def test_binary_cut_inside_the_first_plot_raises(cases, tmp_path):
    data = (cases / "fmt_bin.raw").read_bytes()
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, data[: last_header_start(data) - 100]), all_plots=True)


def test_binary_cut_right_after_binary_line_raises(cases, tmp_path):
    data = (cases / "loop.raw").read_bytes()
    end = data.index(b"Binary:\n") + len(b"Binary:\n")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, data[:end]))


@pytest.mark.parametrize("cut", [1, 2, 3, 10, 40, 200])
def test_truncated_ascii_raises(cases, tmp_path, cut):
    data = (cases / "fmt_ascii.raw").read_bytes()
    # a complete file ends with a blank line; cutting only that is harmless
    data = data.rstrip(b"\n") + b"\n"
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, data[:-cut]))


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_more_points_announced_than_present_raises(cases, tmp_path, name):
    data = (cases / name).read_bytes()
    bad = edit_last_header(data, b"No. Points: 17", b"No. Points: 18")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, bad))


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_fewer_points_announced_than_present_raises(cases, tmp_path, name):
    data = (cases / name).read_bytes()
    bad = edit_last_header(data, b"No. Points: 17", b"No. Points: 16")
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, bad))


def test_stopped_batch_run_raises(cases, tmp_path):
    """A stopped batch run leaves a padded No. Points above the points written."""
    data = (cases / "batch.raw").read_bytes()
    bad = edit_last_header(data, b"No. Points: 51      ", b"No. Points: 1000    ")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(damaged(tmp_path, bad))


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Variables: 4\n", b"", "No. Variables"),
        (b"No. Points: 17\n", b"", "No. Points"),
        (b"Variables:\n", b"", "garbled"),
        (b"Plotname: AC Analysis\n", b"", "Plotname"),
        (b"Flags: complex\n", b"", "Flags"),
        (b"Flags: complex", b"Flags: fancy", "real or complex"),
        (b"Flags: complex", b"Flags: real complex", "real or complex"),
        (b"No. Variables: 4", b"No. Variables: 5", "5"),
        (b"No. Variables: 4", b"No. Variables: 3", "3"),
        (b"No. Points: 17", b"No. Points: many", "not a count"),
        (b"\t3\ti(vin)\tcurrent\n", b"", "3 variables"),
        (b"\t2\tv(out)", b"\t7\tv(out)", "numbered 7"),
        (b"Plotname:", b"Plotname \x01", "garbled"),
    ],
)
@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_garbled_header_raises(cases, tmp_path, name, old, new, message):
    data = (cases / name).read_bytes()
    bad = edit_last_header(data, old, new)
    with pytest.raises(RawFileError, match=message):
        read_raw(damaged(tmp_path, bad), all_plots=True)


@pytest.mark.parametrize("name", ["fmt_bin.raw", "fmt_ascii.raw"])
def test_missing_data_line_raises(cases, tmp_path, name):
    data = (cases / name).read_bytes()
    start = last_header_start(data)
    marker = b"Binary:\n" if name == "fmt_bin.raw" else b"Values:\n"
    end = data.index(marker, start)
    bad = data[:end]  # the header stops before its data line
    with pytest.raises(RawFileError, match="Binary:' or 'Values:"):
        read_raw(damaged(tmp_path, bad), all_plots=True)


def test_garbage_file_raises(tmp_path):
    rng = np.random.default_rng(7)
    noise = rng.integers(0, 256, 4000, dtype=np.uint8).tobytes()
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, b"\x89\x00" + noise))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(damaged(tmp_path, b"this is not a raw file\nat all\n"))


def test_garbled_ascii_value_raises(cases, tmp_path):
    data = (cases / "fmt_ascii.raw").read_bytes()
    start = data.index(b"Values:", last_header_start(data))
    position = data.index(b"e+0", start)
    bad = data[:position] + b"x+0" + data[position + 3 :]
    with pytest.raises(RawFileError, match="unparsable"):
        read_raw(damaged(tmp_path, bad))


def test_ascii_real_value_in_complex_plot_raises(cases, tmp_path):
    data = (cases / "fmt_ascii.raw").read_bytes()
    start = data.index(b"Values:", last_header_start(data))
    comma = data.index(b",", start)
    end = data.index(b"\n", comma)
    bad = data[:comma] + data[end:]  # "re,im" becomes "re"
    with pytest.raises(RawFileError, match="unparsable"):
        read_raw(damaged(tmp_path, bad))


def test_trailing_bytes_after_binary_data_raise(cases, tmp_path):
    data = (cases / "loop.raw").read_bytes()
    with pytest.raises(RawFileError, match="unexpected bytes"):
        read_raw(damaged(tmp_path, data + b"\x00\x01\x02\x03"))
