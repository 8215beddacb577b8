#!/usr/bin/env python3
"""Settling figures of the unity-gain inverting loop, from $SIGNOFF_DIR/settle.raw.

Reads a transient plot with the vectors

    time   s
    vid    differential input of the source, V (steps of either sign)
    vod    differential output of the closed loop, V

(either may also be written as ``v(vid)``, ``v(vod)``). The input's edges
are its 50 % crossings; each step's window runs from its edge to where the
input leaves its level for the next edge, or to the end of the record; the
window before it, from the previous edge (or the start) to where the input
leaves its level for this edge. For each step:

    input step   dvid = (mean of vid over the last 5 % of the window)
                        - (mean of vid over the last 5 % of the window before)
    ideal step   -dvid                      (unity-gain inverting loop)
    final        mean of vod over the last 5 % of the window
    settling     time from the edge until vod enters and stays within
                 0.5 % of |dvid| of final

and prints, one a line as ``name = number``:

    settle_ns      the larger of the two below, ns
    settle_pos_ns  the slowest settling after a rising input edge, ns
    settle_neg_ns  the slowest settling after a falling input edge, ns

Exits 1, after printing what it could, with a message on stderr if the file
or a vector is missing, the input lacks a step of either sign, the output
does not follow the input (moves the wrong way or less than half the
ideal step), or a step does not settle and stay settled for the last 10 %
of its window.
"""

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

    settle = {1: [], -1: []}
    for k, (step, (before, (t0, t1))) in enumerate(zip(found, windows)):
        label = f"step {k + 1} ({'rising' if step.sign > 0 else 'falling'} input at {t0 * 1e9:.6g} ns)"
        try:
            ts = measure.inverting_settling(time, vid, vod, before, t0, t1, TOLERANCE, FOLLOW)
            settle[step.sign].append(ts)
        except ValueError as exc:
            figures.error(f"{label}: {exc}")

    worst = {}
    for sign, name in ((1, "rising"), (-1, "falling")):
        if not np.any(signs == sign):
            figures.error(f"the input has no {name} step")
        elif len(settle[sign]) == np.count_nonzero(signs == sign):
            worst[sign] = max(settle[sign])

    if 1 in worst and -1 in worst:
        figures.report("settle_ns", max(worst.values()) * 1e9)
    if 1 in worst:
        figures.report("settle_pos_ns", worst[1] * 1e9)
    if -1 in worst:
        figures.report("settle_neg_ns", worst[-1] * 1e9)

    return figures.finish()


if __name__ == "__main__":
    sys.exit(main())
