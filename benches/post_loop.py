#!/usr/bin/env python3
"""Loop-gain figures of the closed loop."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np  # noqa: E402

from kudzu import measure  # noqa: E402
from kudzu.post import Figures, run_file  # noqa: E402
from kudzu.raw import find_plot, read_raw  # noqa: E402

RAW_NAME = "loop.raw"
VECTORS = ["frequency", "tdm", "hcm", "ycm_vcm", "ycm_both"]


def check_frequency(freq: np.ndarray, path: str) -> None:
    """Raises ValueError unless the frequencies are real, finite, positive and increasing."""
    if np.iscomplexobj(freq):
        raise ValueError(f"{path}: the frequencies are not real")
    if freq.size < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    if not np.all(np.isfinite(freq)):
        raise ValueError(f"{path}: the frequencies hold NaN or infinite values")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise ValueError(f"{path}: the frequencies are not positive and increasing")


def main() -> int:
    figures = Figures("post_loop")

    # Read the AC plot
    try:
        path = run_file(RAW_NAME)
        plot = find_plot(read_raw(path, all_plots=True), VECTORS)
        if not plot.is_complex:
            raise ValueError(f"{path}: plot '{plot.plotname}' is not complex (not an AC plot)")
        freq = plot["frequency"]
        check_frequency(freq, path)
        tdm = plot.find("tdm")
        hcm = plot.find("hcm")
        ycm_vcm = plot.find("ycm_vcm")
        ycm_both = plot.find("ycm_both")
    except ValueError as exc:
        return figures.abort(exc)

    # Measure the differential loop
    try:
        ugb, pm = measure.phase_margin(freq, tdm)
        figures.report("dm_ugb_mhz", ugb / 1e6)
        figures.report("dm_pm_deg", pm)
    except ValueError as exc:
        figures.error(f"differential loop: {exc}")

    # Measure the common-mode loop
    try:
        k = measure.cm_gain_ratio(ycm_vcm, ycm_both)
        t_cm = measure.cm_loop_gain(hcm, k)
        dc_gain = float(t_cm[0].real)
        figures.report("cm_dc_gain", dc_gain)
        # Read the principal phase when the rest of the loop is unstable at DC
        ugb, pm = measure.phase_margin(freq, t_cm, rest_unstable=dc_gain < 0.0)
        figures.report("cm_ugb_mhz", ugb / 1e6)
        figures.report("cm_pm_deg", pm)
    except ValueError as exc:
        figures.error(f"common-mode loop: {exc}")

    return figures.finish()


if __name__ == "__main__":
    sys.exit(main())
