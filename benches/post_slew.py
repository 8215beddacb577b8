#!/usr/bin/env python3
"""Slew figures of the adaptive bias."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import numpy as np  # noqa: E402

from kudzu import measure  # noqa: E402
from kudzu.post import Figures, run_file  # noqa: E402
from kudzu.raw import find_plot, read_raw  # noqa: E402

RAW_NAME = "slew.raw"
#: The output must move at least this part of the input step to count.
FOLLOW = 0.5
#: Time before the first edge over which the quiescent values are taken.
QUIESCENT_S = 100e-9
TIE_MIN_UA = 0.1
TIED_RISE_MAX_PCT = 20.0
TIED_IDLE_MAX_PCT = 10.0
ONSET_FRACTION = 0.9
SETTLE_TOLERANCE = 0.005
#: The boost line that works after an input edge of each sign (the loop inverts).
WORKING_LINE = {1: "vline_n", -1: "vline_p"}


def main() -> int:
    figures = Figures("post_slew")
    try:
        path = run_file(RAW_NAME)
        plot = find_plot(read_raw(path, all_plots=True), ["time", "vid"])
        if plot.is_complex:
            raise ValueError(f"{path}: plot '{plot.plotname}' is complex, not a transient")
        time = plot["time"]
        vid = plot.find("vid")
        found = measure.steps(time, vid)
        windows = measure.step_windows(time, found)
    except ValueError as exc:
        return figures.abort(exc)
    first = found[0].leave  # where the input leaves its level for the first edge
    signs = np.array([step.sign for step in found])
    for sign, name in ((1, "rising"), (-1, "falling")):
        if not np.any(signs == sign):
            figures.error(f"the input has no {name} step")

    def label(k: int) -> str:
        return f"step {k + 1} at {windows[k][1][0] * 1e9:.6g} ns"

    def step_of(wave, before, after) -> float:
        """Change of a vector's level over one step, from the tails of its windows."""
        return measure.tail_mean(time, wave, *after) - measure.tail_mean(time, wave, *before)

    def per_sign(vector: str, what: str, one_step):
        """One figure of a vector at every step, gathered by the sign of the step.

        Returns None, after gathering an error for each failed step, unless
        every step gave a figure and both signs are present.
        """
        try:
            wave = plot.find(vector)
        except ValueError as exc:
            figures.error(f"{vector}: {exc}")
            return None
        found = {1: [], -1: []}
        failed = False
        for k, ((before, (t0, t1)), sign) in enumerate(zip(windows, signs)):
            try:
                found[int(sign)].append(one_step(wave, before, t0, t1))
            except ValueError as exc:
                failed = True
                figures.error(f"{vector}, {label(k)}{what}: {exc}")
        if failed or not found[1] or not found[-1]:
            return None
        return found

    def slew_of_step(wave, before, t0, t1) -> float:
        dvid = step_of(vid, before, (t0, t1))
        step = step_of(wave, before, (t0, t1))
        if abs(step) < FOLLOW * abs(dvid):
            raise ValueError(
                f"the output moves {step:.6g} V for an input step of "
                f"{dvid:.6g} V: it does not follow the input"
            )
        return measure.slew_rate(time, wave, t0, t1, step)

    def settling_of_step(wave, before, t0, t1) -> float:
        return measure.inverting_settling(time, vid, wave, before, t0, t1, SETTLE_TOLERANCE, FOLLOW)

    def output_levels(wave, before, t0, t1):
        """Levels of an output before and after one step, which must follow the input inverted."""
        _, initial, final = measure.inverting_levels(time, vid, wave, before, t0, t1, FOLLOW)
        return initial, final

    def slope_of_step(wave, before, t0, t1) -> float:
        return measure.averaged_slope(time, wave, t0, t1, *output_levels(wave, before, t0, t1))

    def overshoot_of_step(wave, before, t0, t1) -> float:
        return measure.overshoot(time, wave, t0, t1, *output_levels(wave, before, t0, t1))

    def slew(vector: str):
        """Smallest over the two signs of the slew rate of one output, V/s."""
        rates = per_sign(vector, "", slew_of_step)
        return None if rates is None else min(min(rates[1]), min(rates[-1]))

    def settle(vector: str):
        """Slowest settling of one output over the steps of both signs, s."""
        times = per_sign(vector, ", settling", settling_of_step)
        return None if times is None else max(times[1] + times[-1])

    def quiescent_mean(wave) -> float:
        """Mean of a vector over the time before the first step."""
        start = first - QUIESCENT_S
        if start < time[0]:
            raise ValueError(
                f"the record holds only {(first - time[0]) * 1e9:.6g} ns before "
                f"the first edge, {QUIESCENT_S * 1e9:.6g} ns are needed"
            )
        return measure.window_mean(time, wave, start, first)

    # Measure the slew rates of both loops
    sr = {}
    for vector, name in (("vod_boost", "sr_vus"), ("vod_tied", "sr_static_vus")):
        value = slew(vector)
        if value is not None and figures.report(name, value / 1e6):
            sr[name] = value
    if len(sr) == 2:
        figures.report("ratio", sr["sr_vus"] / sr["sr_static_vus"])

    # Measure the 10 to 90 % slopes of both loops
    slopes = {}
    for vector, name in (("vod_boost", "slope_boost_vus"), ("vod_tied", "slope_tied_vus")):
        found_slopes = per_sign(vector, ", 10 to 90 %", slope_of_step)
        if found_slopes is None:
            continue
        value = min(found_slopes[1] + found_slopes[-1])
        if figures.report(name, value / 1e6):
            slopes[name] = value
    if len(slopes) == 2:
        figures.report("ratio_1090", slopes["slope_boost_vus"] / slopes["slope_tied_vus"])

    # Measure the overshoots of both loops
    for vector, name in (("vod_boost", "overshoot_boost_pct"), ("vod_tied", "overshoot_tied_pct")):
        found_overshoots = per_sign(vector, ", overshoot", overshoot_of_step)
        if found_overshoots is not None:
            figures.report(name, 100.0 * max(found_overshoots[1] + found_overshoots[-1]))

    # Check the currents in the two ties
    during = time >= first
    ties = {}
    for vector, name in (("i_tie_p", "tie_p_ua"), ("i_tie_n", "tie_n_ua")):
        try:
            value = float(np.max(np.abs(plot.find(vector)[during]))) * 1e6
            if figures.report(name, value):
                ties[vector] = value
                if value < TIE_MIN_UA:
                    figures.error(
                        f"tie_ua: {name} = {value:.6g} is below {TIE_MIN_UA}: the tie "
                        f"{vector} carries no current, so it does not reach a real node"
                    )
        except ValueError as exc:
            figures.error(f"{vector}: {exc}")
    if len(ties) == 2:
        figures.report("tie_ua", min(ties.values()))

    # Check the tied loop's supply current against its idle
    try:
        i_tied = plot.find("i_tied")

        def idle_mean(wave, whose: str) -> float:
            """Mean supply current before the first step, which must be drawn."""
            mean = quiescent_mean(wave)
            if mean <= 0:
                raise ValueError(
                    f"{whose} quiescent supply current is {mean:.6g} A: not drawn "
                    "from the supply (sign?)"
                )
            return mean

        quiescent = idle_mean(i_tied, "the")
        rise_pct = 100.0 * (float(np.max(i_tied[during])) - quiescent) / quiescent
        if figures.report("tied_rise_pct", rise_pct) and rise_pct > TIED_RISE_MAX_PCT:
            figures.error(
                f"tied_rise_pct = {rise_pct:.6g} is above {TIED_RISE_MAX_PCT:g}: "
                "the tied loop leaves its quiescent state"
            )
        working = idle_mean(plot.find("i_boost"), "the working loop's")
        idle_pct = 100.0 * (quiescent - working) / working
        if figures.report("tied_idle_pct", idle_pct) and idle_pct > TIED_IDLE_MAX_PCT:
            figures.error(
                f"tied_idle_pct = {idle_pct:.6g} is above {TIED_IDLE_MAX_PCT:g}: "
                "the tied loop idles above the working one, so the tie turns the mirror on"
            )
    except ValueError as exc:
        figures.error(f"i_tied: {exc}")

    # Time the onset of the working loop's supply current
    try:
        i_boost = plot.find("i_boost")
        onsets = []
        for k, (before, (t0, t1)) in enumerate(windows):
            try:
                base = measure.tail_mean(time, i_boost, *before)
                onsets.append(measure.onset_time(time, i_boost, t0, base, ONSET_FRACTION, t_end=t1))
            except ValueError as exc:
                figures.error(f"onset_ns: i_boost, {label(k)}: {exc}")
        if len(onsets) == len(windows):
            figures.report("onset_ns", max(onsets) * 1e9)
    except ValueError as exc:
        figures.error(f"i_boost: {exc}")

    # Measure the output common mode during the steps
    try:
        vcm = plot.find("vcm_boost")
        idle = quiescent_mean(vcm)
        figures.report("step_cm_mv", float(np.max(np.abs(vcm[during] - idle))) * 1e3)
    except ValueError as exc:
        figures.error(f"vcm_boost: {exc}")

    # Compare the rises of the working and opposite lines
    try:
        lines = {name: plot.find(name) for name in ("vline_p", "vline_n")}
        working, opposite = [], []
        for k, (step, (before, (t0, t1))) in enumerate(zip(found, windows)):
            rise = {
                name: measure.window_max(time, wave, t0, t1) - measure.tail_mean(time, wave, *before)
                for name, wave in lines.items()
            }
            works = WORKING_LINE[step.sign]
            other = WORKING_LINE[-step.sign]
            if rise[works] < rise[other]:
                figures.error(
                    f"{label(k)}: the working line {works} rises {rise[works] * 1e3:.6g} mV, "
                    f"less than the opposite line {other} ({rise[other] * 1e3:.6g} mV): "
                    "the lines or signs are mislabelled"
                )
            working.append(rise[works])
            opposite.append(rise[other])
        figures.report("opposite_mv", max(opposite) * 1e3)
        figures.report("line_rise_mv", min(working) * 1e3)
    except ValueError as exc:
        figures.error(f"boost lines: {exc}")

    # Time the settling of both loops
    settled = {}
    for vector, name in (("vod_boost", "settle_boost_ns"), ("vod_tied", "settle_tied_ns")):
        value = settle(vector)
        if value is not None and figures.report(name, value * 1e9):
            settled[name] = value
    if len(settled) == 2:
        if settled["settle_tied_ns"] > 0:
            figures.report("settle_ratio", settled["settle_boost_ns"] / settled["settle_tied_ns"])
        else:
            figures.error("settle_ratio: the tied loop settles in no time, so the ratio is undefined")

    return figures.finish()


if __name__ == "__main__":
    sys.exit(main())
