"""The post scripts of benches/, run as the sign-off flow runs them, on cases with known answers."""

import math

import numpy as np
import pytest

from kudzu.raw import read_raw

SCRIPTS = {"slew": "slew.raw", "settle": "settle.raw", "hd3": "hd3.raw"}
# Files a script reads beside its own, left in place while the main one is spoiled
COMPANIONS = {"hd3": {"hd3_half.raw": "hd3_half.raw"}}


def inputs(script, main):
    """The run folder's files for a script: its raw file as given, with its companions intact."""
    return {**COMPANIONS.get(script, {}), SCRIPTS[script]: main}


def binary_without(cases, name, vector):
    """The bytes of a one-plot binary case with one vector taken out of header and data."""
    data = (cases / name).read_bytes()
    plot = read_raw(cases / name)
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    head, listing = data[:start].decode().split("\nVariables:\n")
    lines = listing[: -len("Binary:\n")].splitlines()
    assert len(lines) == len(plot.names)
    drop = plot.names.index(vector)
    kept = []
    for line in lines[:drop] + lines[drop + 1 :]:
        fields = line.split("\t")
        fields[1] = str(len(kept))
        kept.append("\t".join(fields))
    count = f"No. Variables: {len(plot.names)}\n"
    assert count in head + "\n"
    head = (head + "\n").replace(count, f"No. Variables: {len(plot.names) - 1}\n")
    width = 2 if plot.is_complex else 1
    table = np.frombuffer(data, "<f8", plot.npoints * len(plot.names) * width, start)
    table = table.reshape(plot.npoints, len(plot.names), width)
    table = np.delete(table, drop, axis=1)
    text = head + "Variables:\n" + "\n".join(kept) + "\nBinary:\n"
    return text.encode() + table.astype("<f8").tobytes()


def column(names, vector):
    """Index of a vector in a plot's names, written bare, as v(name) or as i(name)."""
    for form in (vector, f"v({vector})", f"i({vector})"):
        if form in names:
            return names.index(form)
    raise KeyError(vector)


SLEW_FIGURES = [
    "sr_vus", "sr_static_vus", "ratio", "slope_boost_vus", "slope_tied_vus", "ratio_1090",
    "overshoot_boost_pct", "overshoot_tied_pct", "tie_p_ua", "tie_n_ua", "tie_ua",
    "tied_rise_pct", "tied_idle_pct", "onset_ns", "step_cm_mv", "opposite_mv",
    "line_rise_mv", "settle_boost_ns", "settle_tied_ns", "settle_ratio",
]


def settle_exact(sr):
    """Settling to 0.5 % of a 0.8 V step: ramp over 0.72 V, then tau = 0.08 V / SR."""
    return (0.72 / sr + 0.08 / sr * math.log(0.1 / 0.005)) * 1e9


def binary_with(cases, name, edit):
    """The bytes of a one-plot binary case with edit(table, names) applied to its data.

    table holds one row a point and one column a variable (two, real and
    imaginary parts, in a complex plot).
    """
    data = (cases / name).read_bytes()
    plot = read_raw(cases / name)
    width = len(plot.names) * (2 if plot.is_complex else 1)
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    table = np.frombuffer(data, "<f8", plot.npoints * width, start).copy()
    assert start + table.nbytes == len(data)
    table = table.reshape(plot.npoints, width)
    edit(table, plot.names)
    return data[:start] + table.astype("<f8").tobytes()


def as_ascii(cases, name):
    """A one-plot binary case rewritten in ngspice's ASCII form ("Values:")."""
    data = (cases / name).read_bytes()
    plot = read_raw(cases / name)
    header = data[: data.index(b"Binary:\n")].decode()
    lines = [header + "Values:\n"]
    for i in range(plot.npoints):
        cells = []
        for array in plot.arrays:
            value = array[i]
            if plot.is_complex:
                cells.append(f"{value.real:.15e},{complex(value).imag:.15e}")
            else:
                cells.append(f"{value:.15e}")
        lines.append(f" {i}\t" + "\n\t".join(cells) + "\n\n")
    return "".join(lines).encode()


# ------------------------------------------------------------ good cases


def test_post_slew_prints_the_known_rates(run_post):
    run = run_post("slew", {"slew.raw": "slew.raw"})
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == SLEW_FIGURES
    # boosted: 12 V/us after the rising edge, 10 after the falling one
    assert run.figures["sr_vus"] == pytest.approx(10, rel=1e-3)
    # tied: 2.5 V/us after the rising edge, 3 after the falling one
    assert run.figures["sr_static_vus"] == pytest.approx(2.5, rel=1e-3)
    assert run.figures["ratio"] == pytest.approx(4, rel=2e-3)
    assert run.figures["tie_p_ua"] == pytest.approx(2, rel=1e-3)
    assert run.figures["tie_n_ua"] == pytest.approx(3, rel=1e-3)
    assert run.figures["tie_ua"] == pytest.approx(2, rel=1e-3)
    # quiescent 100 uA, largest bump 110 uA
    assert run.figures["tied_rise_pct"] == pytest.approx(10, abs=0.01)
    # both loops idle at 100 uA
    assert run.figures["tied_idle_pct"] == pytest.approx(0, abs=0.01)


def test_post_slew_prints_the_known_slopes(run_post):
    """The 10 % and 90 % crossings lie on the ramps, so each slope is the ramp's.

    The smaller slope comes after the second edge in the working loop
    (12 then 10 V/us) and after the first in the tied one (2.5 then 3 V/us).
    """
    run = run_post("slew", {"slew.raw": "slew.raw"})
    assert run.returncode == 0, run.stderr
    assert run.figures["slope_boost_vus"] == pytest.approx(10, rel=1e-3)
    assert run.figures["slope_tied_vus"] == pytest.approx(2.5, rel=1e-3)
    assert run.figures["ratio_1090"] == pytest.approx(4, rel=2e-3)
    # exponential tails never pass the final level
    assert run.figures["overshoot_boost_pct"] == pytest.approx(0, abs=1e-6)
    assert run.figures["overshoot_tied_pct"] == pytest.approx(0, abs=1e-6)


def test_post_slew_prints_the_known_overshoots(run_post):
    """Late bursts of 5 % then 2 % (working loop) and 1 % then 3 % (tied loop).

    The larger overshoot comes after the first edge in one loop and after the
    second in the other, and the bursts leave the slopes as they were.
    """
    run = run_post("slew", {"slew.raw": "slew_burst.raw"})
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == SLEW_FIGURES
    assert run.figures["overshoot_boost_pct"] == pytest.approx(5, abs=1e-3)
    assert run.figures["overshoot_tied_pct"] == pytest.approx(3, abs=1e-3)
    assert run.figures["slope_boost_vus"] == pytest.approx(10, rel=1e-3)
    assert run.figures["slope_tied_vus"] == pytest.approx(2.5, rel=1e-3)
    assert run.figures["sr_vus"] == pytest.approx(10, rel=1e-3)
    assert run.figures["sr_static_vus"] == pytest.approx(2.5, rel=1e-3)


def test_post_slew_prints_the_known_onset(run_post):
    """130 uA to 400 uA over 1210-1240 ns: 90 % at 1237 ns, 36.5 ns after the edge.

    After the first edge the ramp runs from 100 uA over 210-220 ns, 18.5 ns.
    The quiescent 100 uA as the baseline would give 36.17 ns, zero 35.06 ns.
    """
    run = run_post("slew", {"slew.raw": "slew.raw"})
    assert run.figures["onset_ns"] == pytest.approx(36.5, abs=0.05)


def test_post_slew_takes_the_slowest_onset(run_post, cases):
    """The first ramp stretched to 210-250 ns: 90 % at 246 ns, 45.5 ns after the edge."""
    def stretch(table, names):
        t = table[:, 0]
        ramp = np.interp(t, [0, 210e-9, 250e-9, 300e-9, 1e-3], [100e-6, 100e-6, 400e-6, 130e-6, 130e-6])
        first = t < 1.0e-6
        table[first, column(names, "i_boost")] = ramp[first]

    run = run_post("slew", {"slew.raw": binary_with(cases, "slew.raw", stretch)})
    assert run.returncode == 0, run.stderr
    assert run.figures["onset_ns"] == pytest.approx(45.5, abs=0.05)


def test_post_slew_fails_when_the_supply_current_does_not_rise(run_post, cases):
    def flatten(table, names):
        later = table[:, 0] > 1.0e-6
        table[later, column(names, "i_boost")] = 130e-6

    run = run_post("slew", {"slew.raw": binary_with(cases, "slew.raw", flatten)})
    assert run.returncode == 1
    assert "onset_ns" not in run.figures
    assert run.figures["sr_vus"] == pytest.approx(10, rel=1e-3)
    assert "onset_ns: i_boost, step 2" in run.stderr and "does not rise" in run.stderr
    assert "step 1" not in run.stderr


@pytest.mark.parametrize(
    "case, excursion",
    [
        ("slew.raw", 25),  # dips 25 mV, rises 10 mV
        ("slew_idle.raw", 15),  # dips 5 mV, rises 15 mV
    ],
)
def test_post_slew_prints_the_common_mode_excursion(run_post, case, excursion):
    """vcm_boost starts at 0.65 V and idles at 0.6 V from 50 ns, before the 100 ns the mean takes."""
    run = run_post("slew", {"slew.raw": case})
    assert run.figures["step_cm_mv"] == pytest.approx(excursion, abs=0.01)


@pytest.mark.parametrize(
    "case, opposite, working",
    [
        ("slew.raw", 20, 150),  # vline_p rises 20 mV after the rising edge only
        ("slew_idle.raw", 30, 120),  # vline_n rises 30 mV after the falling edge only
    ],
)
def test_post_slew_prints_the_line_rises(run_post, case, opposite, working):
    run = run_post("slew", {"slew.raw": case})
    assert run.figures["opposite_mv"] == pytest.approx(opposite, abs=0.01)
    assert run.figures["line_rise_mv"] == pytest.approx(working, abs=0.01)
    assert "mislabelled" not in run.stderr


def test_post_slew_prints_the_known_settling(run_post):
    run = run_post("slew", {"slew.raw": "slew.raw"})
    # boosted: 79.97 ns after the rising edge, 95.97 ns after the falling one
    boost = settle_exact(10e6)
    # tied: 383.86 ns after the rising edge, 319.89 ns after the falling one
    tied = settle_exact(2.5e6)
    assert run.figures["settle_boost_ns"] == pytest.approx(boost, abs=0.3)
    assert run.figures["settle_tied_ns"] == pytest.approx(tied, abs=0.3)
    assert run.figures["settle_ratio"] == pytest.approx(boost / tied, rel=2e-3)


def test_post_settle_prints_the_known_times(run_post):
    run = run_post("settle", {"settle.raw": "settle.raw"})
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == ["settle_ns", "settle_pos_ns", "settle_neg_ns"]
    pos, neg = settle_exact(5e6), settle_exact(2.5e6)  # 191.93 ns and 383.86 ns
    assert run.figures["settle_pos_ns"] == pytest.approx(pos, abs=0.3)
    assert run.figures["settle_neg_ns"] == pytest.approx(neg, abs=0.3)
    assert run.figures["settle_ns"] == pytest.approx(neg, abs=0.3)


def test_post_hd3_prints_the_known_harmonics(run_post):
    run = run_post("hd3", inputs("hd3", "hd3.raw"))
    assert run.returncode == 0, run.stderr
    expected = {"hd3_dbc": -60.0, "hd2_dbc": -90.0, "hd5_dbc": -80.0, "hd7_dbc": -100.0,
                "gain_db": -0.1, "hd3_half_dbc": -60.3, "hd3_shift_db": -0.3}
    assert run.figures == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_ascii_files_give_the_same_figures(run_post, cases, script):
    binary = run_post(script, inputs(script, SCRIPTS[script]))
    ascii_ = run_post(script, inputs(script, as_ascii(cases, SCRIPTS[script])))
    assert ascii_.returncode == binary.returncode == 0, ascii_.stderr
    assert ascii_.figures == binary.figures


# ------------------------------------------------------- failing figures


def test_post_slew_fails_on_an_idle_tie_after_printing(run_post):
    run = run_post("slew", {"slew.raw": "slew_notie.raw"})
    assert run.returncode == 1
    assert list(run.figures) == SLEW_FIGURES
    assert run.figures["sr_vus"] == pytest.approx(10, rel=1e-3)
    assert run.figures["ratio"] == pytest.approx(4, rel=2e-3)
    assert run.figures["tie_p_ua"] == pytest.approx(2, rel=1e-3)
    assert run.figures["tie_n_ua"] == 0
    assert run.figures["tie_ua"] == 0
    assert run.figures["tied_rise_pct"] == pytest.approx(50, abs=0.01)
    assert "tie_ua" in run.stderr and "tied_rise_pct" in run.stderr
    assert "i_tie_n" in run.stderr and "i_tie_p" not in run.stderr


def test_post_slew_fails_on_an_idle_positive_tie(run_post, cases):
    def idle(table, names):
        table[:, column(names, "i_tie_p")] = 0.0

    run = run_post("slew", {"slew.raw": binary_with(cases, "slew.raw", idle)})
    assert run.returncode == 1
    assert run.figures["tie_p_ua"] == 0
    assert run.figures["tie_n_ua"] == pytest.approx(3, rel=1e-3)
    assert run.figures["tie_ua"] == 0
    assert "i_tie_p" in run.stderr and "i_tie_n" not in run.stderr
    assert run.stderr.count("post_slew:") == 1


def test_post_slew_fails_when_the_tied_loop_idles_high(run_post):
    run = run_post("slew", {"slew.raw": "slew_idle.raw"})
    assert run.returncode == 1
    # the rates still come out, and the ties carry current
    assert run.figures["ratio"] == pytest.approx(4, rel=2e-3)
    assert run.figures["tie_ua"] == pytest.approx(2, rel=1e-3)
    # 150 uA against 100 uA
    assert run.figures["tied_idle_pct"] == pytest.approx(50, abs=0.01)
    assert "tied_idle_pct" in run.stderr and "tie_ua" not in run.stderr


@pytest.mark.parametrize("fault", ["swapped", "flat"])
def test_post_slew_fails_on_mislabelled_lines(run_post, cases, fault):
    """Swapped: at step 2 the working line (the old vline_n) is flat and vline_p rises 150 mV.

    Flat: vline_n stays at 0.3 V, so at step 1 it rises less than vline_p (20 mV).
    """
    def spoil(table, names):
        p, n = column(names, "vline_p"), column(names, "vline_n")
        if fault == "swapped":
            table[:, [p, n]] = table[:, [n, p]]
        else:
            table[:, n] = 0.3

    run = run_post("slew", {"slew.raw": binary_with(cases, "slew.raw", spoil)})
    assert run.returncode == 1
    assert "mislabelled" in run.stderr
    if fault == "swapped":
        assert run.figures["opposite_mv"] == pytest.approx(200, abs=0.01)
        assert run.figures["line_rise_mv"] == pytest.approx(0, abs=0.01)
        assert "step 1" in run.stderr and "step 2" in run.stderr
    else:
        assert run.figures["opposite_mv"] == pytest.approx(20, abs=0.01)
        assert run.figures["line_rise_mv"] == pytest.approx(0, abs=0.01)
        assert "step 1" in run.stderr and "step 2" not in run.stderr
    assert run.stderr.count("post_slew:") == (2 if fault == "swapped" else 1)


@pytest.mark.parametrize(
    "vector, figures",
    [
        ("vcm_boost", ["step_cm_mv"]),
        ("vline_p", ["opposite_mv", "line_rise_mv"]),
        ("vline_n", ["opposite_mv", "line_rise_mv"]),
        ("i_tie_p", ["tie_p_ua", "tie_ua"]),
        ("i_tie_n", ["tie_n_ua", "tie_ua"]),
        ("i_boost", ["tied_idle_pct", "onset_ns"]),
    ],
)
def test_post_slew_fails_without_a_vector(run_post, cases, vector, figures):
    plot = read_raw(cases / "slew.raw")
    data = binary_without(cases, "slew.raw", plot.names[column(plot.names, vector)])
    run = run_post("slew", {"slew.raw": data})
    assert run.returncode == 1
    assert vector in run.stderr
    assert list(run.figures) == [name for name in SLEW_FIGURES if name not in figures]


def test_post_slew_fails_when_an_output_does_not_invert(run_post, cases):
    def flip(table, names):
        tied = column(names, "vod_tied")
        table[:, tied] *= -1

    run = run_post("slew", {"slew.raw": binary_with(cases, "slew.raw", flip)})
    assert run.returncode == 1
    for name in ("slope_tied_vus", "ratio_1090", "overshoot_tied_pct", "settle_tied_ns"):
        assert name not in run.figures
    assert run.figures["slope_boost_vus"] == pytest.approx(10, rel=1e-3)
    assert run.figures["overshoot_boost_pct"] == pytest.approx(0, abs=1e-6)
    assert "does not follow the input inverted" in run.stderr
    assert "10 to 90 %" in run.stderr and "overshoot" in run.stderr


def test_post_settle_fails_when_the_output_does_not_invert(run_post, cases):
    def flip(table, names):
        table[:, names.index("vod")] *= -1

    run = run_post("settle", {"settle.raw": binary_with(cases, "settle.raw", flip)})
    assert run.returncode == 1
    assert run.figures == {}
    assert "does not follow the input" in run.stderr


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_nan_in_the_data_fails(run_post, cases, script):
    def spoil(table, names):
        table[table.shape[0] // 2, 2] = np.nan

    run = run_post(script, inputs(script, binary_with(cases, SCRIPTS[script], spoil)))
    assert run.returncode == 1
    assert "NaN" in run.stderr or "finite" in run.stderr
    for value in run.figures.values():
        assert math.isfinite(value)


def third_added(level_dbc):
    """An edit that adds a third harmonic at level_dbc of 0.4 V to vod, in phase with that of hd3.sp."""

    def edit(table, names):
        time = table[:, names.index("time")]
        extra = -0.4 * 10 ** (level_dbc / 20) * np.sin(6 * np.pi * 1e6 * time + 1.1)
        table[:, column(names, "outp")] += extra / 2
        table[:, column(names, "outn")] -= extra / 2

    return edit


def test_post_hd3_fails_when_halving_the_step_moves_hd3(run_post, cases):
    a1 = 0.4 * 10 ** (-0.1 / 20)
    third = a1 * 10 ** (-60.3 / 20) + 0.4 * 10 ** (-66 / 20)
    half = binary_with(cases, "hd3_half.raw", third_added(-66.0))
    run = run_post("hd3", {"hd3.raw": "hd3.raw", "hd3_half.raw": half})
    assert run.returncode == 1
    assert run.figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert run.figures["hd3_half_dbc"] == pytest.approx(20 * math.log10(third / a1), abs=0.01)
    assert run.figures["hd3_shift_db"] > 1.0
    assert "halved" in run.stderr


def test_post_hd3_fails_when_the_loop_has_gain(run_post, cases):
    def double(table, names):
        for name in ("outp", "outn"):
            table[:, column(names, name)] = 0.6 + 2 * (table[:, column(names, name)] - 0.6)

    run = run_post("hd3", inputs("hd3", binary_with(cases, "hd3.raw", double)))
    assert run.returncode == 1
    assert run.figures["gain_db"] == pytest.approx(-0.1 + 20 * math.log10(2), abs=0.01)
    assert run.figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert "not unity" in run.stderr


def test_post_hd3_fails_without_the_halved_run(run_post):
    run = run_post("hd3", {"hd3.raw": "hd3.raw"})
    assert run.returncode == 1
    assert set(run.figures) == {"hd3_dbc", "hd2_dbc", "hd5_dbc", "hd7_dbc", "gain_db"}
    assert "hd3_half.raw" in run.stderr and "no such raw file" in run.stderr


def test_post_hd3_fails_on_a_record_too_short_for_eight_periods(run_post, cases):
    data = (cases / "hd3.raw").read_bytes()
    plot = read_raw(cases / "hd3.raw")
    keep = int(np.searchsorted(plot["time"], 11.5e-6))
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:start].replace(f"No. Points: {plot.npoints}".encode(), f"No. Points: {keep}".encode(), 1)
    short = head + data[start : start + keep * len(plot.names) * 8]
    run = run_post("hd3", inputs("hd3", short))
    assert run.returncode == 1
    assert run.figures == {}
    assert "too short" in run.stderr


# ------------------------------------------------------------ bad files


@pytest.mark.parametrize("script", list(SCRIPTS))
@pytest.mark.parametrize("cut", [8, 1000])
def test_truncated_file_fails(run_post, cases, script, cut):
    data = (cases / SCRIPTS[script]).read_bytes()
    run = run_post(script, inputs(script, data[:-cut]))
    assert run.returncode != 0
    assert run.figures == {}
    assert "truncated" in run.stderr


@pytest.mark.parametrize("script", list(SCRIPTS))
@pytest.mark.parametrize("cut", [2, 30, 1000])
def test_truncated_ascii_file_fails(run_post, cases, script, cut):
    data = as_ascii(cases, SCRIPTS[script]).rstrip(b"\n") + b"\n"
    run = run_post(script, inputs(script, data[:-cut]))
    assert run.returncode != 0
    assert run.figures == {}
    assert "truncated" in run.stderr


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_more_points_announced_than_present_fails(run_post, cases, script):
    data = (cases / SCRIPTS[script]).read_bytes()
    npoints = read_raw(cases / SCRIPTS[script]).npoints
    old = f"No. Points: {npoints}\n".encode()
    bad = data.replace(old, f"No. Points: {npoints + 1}\n".encode(), 1)
    assert bad != data
    run = run_post(script, inputs(script, bad))
    assert run.returncode != 0
    assert run.figures == {}
    assert "truncated" in run.stderr


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_garbled_header_fails(run_post, cases, script):
    data = (cases / SCRIPTS[script]).read_bytes()
    start = data.index(b"No. Variables:")
    end = data.index(b"\n", start) + 1
    run = run_post(script, inputs(script, data[:start] + data[end:]))
    assert run.returncode != 0
    assert run.figures == {}
    assert "No. Variables" in run.stderr


@pytest.mark.parametrize(
    "script, source, missing",
    [
        ("settle", "slew.raw", "vod"),
        ("slew", "settle.raw", "vod_boost"),
        ("hd3", "settle.raw", "outp"),
    ],
)
def test_missing_vector_fails(run_post, script, source, missing):
    run = run_post(script, inputs(script, source))
    assert run.returncode != 0
    assert run.figures == {}
    assert missing in run.stderr


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_missing_file_fails(run_post, script):
    run = run_post(script, {})
    assert run.returncode != 0
    assert run.figures == {}
    assert "no such raw file" in run.stderr


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_unset_signoff_dir_fails(run_post, script):
    run = run_post(script, inputs(script, SCRIPTS[script]), signoff_dir=False)
    assert run.returncode != 0
    assert run.figures == {}
    assert "SIGNOFF_DIR" in run.stderr
