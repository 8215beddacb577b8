#!/usr/bin/env python3
"""Settling figures of the inverting loop."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np  # noqa: E402

from kudzu import measure  # noqa: E402
from kudzu.post import Figures, run_file  # noqa: E402
from kudzu.raw import find_plot, read_raw  # noqa: E402

RAW_NAME = "settle.raw"
TOLERANCE = 0.005
#: The output must move at least this part of the ideal step to count.
FOLLOW = 0.5


def main() -> int:
    figures = Figures("post_settle")

    # Read the steps
    try:
        path = run_file(RAW_NAME)
        plot = find_plot(read_raw(path, all_plots=True), ["time", "vid", "vod"])
        time = plot["time"]
        vid = plot.find("vid")
        vod = plot.find("vod")
        if plot.is_complex:
            raise ValueError(f"{path}: plot '{plot.plotname}' is complex, not a transient")
        found = measure.steps(time, vid)
        windows = measure.step_windows(time, found)
    except ValueError as exc:
        return figures.abort(exc)
    signs = np.array([step.sign for step in found])

    # Time each step's settling
    settle = {1: [], -1: []}
    for k, (step, (before, (t0, t1))) in enumerate(zip(found, windows)):
        edge = "rising" if step.sign > 0 else "falling"
        label = f"step {k + 1} ({edge} input at {t0 * 1e9:.6g} ns)"
        try:
            ts = measure.inverting_settling(time, vid, vod, before, t0, t1, TOLERANCE, FOLLOW)
            settle[step.sign].append(ts)
        except ValueError as exc:
            figures.error(f"{label}: {exc}")

    # Take the slowest of each sign
    worst = {}
    for sign, name in ((1, "rising"), (-1, "falling")):
        if not np.any(signs == sign):
            figures.error(f"the input has no {name} step")
        elif len(settle[sign]) == np.count_nonzero(signs == sign):
            worst[sign] = max(settle[sign])

    # Print the figures
    if 1 in worst and -1 in worst:
        figures.report("settle_ns", max(worst.values()) * 1e9)
    if 1 in worst:
        figures.report("settle_pos_ns", worst[1] * 1e9)
    if -1 in worst:
        figures.report("settle_neg_ns", worst[-1] * 1e9)

    return figures.finish()


if __name__ == "__main__":
    sys.exit(main())
