#!/usr/bin/env python3
"""Harmonics of the unity-gain loop."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from kudzu import measure  # noqa: E402
from kudzu.post import Figures, run_file  # noqa: E402
from kudzu.raw import find_plot, read_raw  # noqa: E402

RAW_NAME = "hd3.raw"
HALF_NAME = "hd3_half.raw"
FREQUENCY = 1e6
PERIODS = 8
SETTLE = 4e-6
#: Harmonics reported, HD3 first.
ORDERS = (3, 2, 5, 7)
#: Largest move of HD3 when the time step is halved.
MAX_SHIFT_DB = 1.0
#: Largest departure of the loop's gain from unity before its harmonics mean nothing.
MAX_GAIN_DB = 1.0


def record(name):
    """Time, differential output and differential source of one raw file."""
    path = run_file(name)
    plot = find_plot(read_raw(path, all_plots=True), ["time", "outp", "outn", "sp", "sn"])
    if plot.is_complex:
        raise ValueError(f"{path}: plot '{plot.plotname}' is complex, not a transient")
    return plot["time"], plot.find("outp") - plot.find("outn"), plot.find("sp") - plot.find("sn")


def main() -> int:
    figures = Figures("post_hd3")

    # Take the harmonics of the record
    try:
        time, vod, vid = record(RAW_NAME)
        output, levels = measure.harmonics_dbc(time, vod, FREQUENCY, PERIODS, SETTLE, ORDERS)
        source = measure.harmonics(time, vid, FREQUENCY, PERIODS, SETTLE, (1,))[1]
        if not source > 0:
            raise measure.MeasureError("the source holds no fundamental")
    except ValueError as exc:
        return figures.abort(exc)
    for order, value in levels.items():
        figures.report(f"hd{order}_dbc", value)
    hd3 = levels[3]
    gain = 20 * math.log10(output / source)
    figures.report("gain_db", gain)
    if abs(gain) > MAX_GAIN_DB:
        figures.error(f"the loop's gain is {gain:.3g} dB, not unity: its harmonics are not the amplifier's")

    # Compare the run at half the step
    try:
        half_time, half_vod, _ = record(HALF_NAME)
        half_hd3 = measure.harmonic_dbc(half_time, half_vod, FREQUENCY, PERIODS, SETTLE, 3)
    except ValueError as exc:
        return figures.abort(exc)
    figures.report("hd3_half_dbc", half_hd3)
    shift = half_hd3 - hd3
    if figures.report("hd3_shift_db", shift) and abs(shift) > MAX_SHIFT_DB:
        figures.error(f"HD3 moves by {shift:.3g} dB when the step is halved, above the numerical floor")

    return figures.finish()


if __name__ == "__main__":
    sys.exit(main())
