"""Tests of kudzu.post, the frame the post scripts in benches/ share."""

import math

import numpy as np
import pytest

from kudzu.post import Figures, run_file, run_folder


def test_run_folder_set(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == str(tmp_path)
    assert run_file("loop.raw") == str(tmp_path / "loop.raw")


@pytest.mark.parametrize("value", [None, ""])
def test_run_folder_unset_or_empty_raises(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    with pytest.raises(ValueError, match="^SIGNOFF_DIR is not set$"):
        run_folder()
    with pytest.raises(ValueError, match="^SIGNOFF_DIR is not set$"):
        run_file("loop.raw")


def test_report_prints_finite_values(capsys):
    figures = Figures("post_x")
    assert figures.report("a_mhz", 12.3456789)
    assert figures.report("b", np.float64(-1.5e-9))
    assert figures.report("c", 0)
    assert figures.finish() == 0
    out, err = capsys.readouterr()
    assert out == "a_mhz = 12.3457\nb = -1.5e-09\nc = 0\n"
    assert err == ""


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.float64("nan")])
def test_report_refuses_non_finite(capsys, value):
    figures = Figures("post_x")
    assert not figures.report("pm_deg", value)
    assert figures.finish() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"post_x: pm_deg is not a finite number ({value})\n"


def test_errors_printed_in_order_with_prefix(capsys):
    figures = Figures("post_y")
    figures.error("first")
    assert figures.report("ok", 1.0)
    assert not figures.report("bad", math.nan)
    figures.error("last")
    assert figures.finish() == 1
    out, err = capsys.readouterr()
    assert out == "ok = 1\n"
    assert err == "post_y: first\npost_y: bad is not a finite number (nan)\npost_y: last\n"


def test_abort_takes_an_exception_and_fails(capsys):
    figures = Figures("post_z")
    assert figures.abort(ValueError("x.raw: no such raw file")) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == "post_z: x.raw: no such raw file\n"


def test_finish_without_errors_is_zero_and_silent(capsys):
    assert Figures("post_z").finish() == 0
    assert capsys.readouterr() == ("", "")
