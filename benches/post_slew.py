#!/usr/bin/env python3
"""Slew-rate figures of the adaptive bias, from $SIGNOFF_DIR/slew.raw.

Reads a transient plot with the vectors

    time       s
    vid        differential input of the source, V (steps of either sign)
    vod_boost  differential output of the closed loop, adaptive bias working, V
    vod_tied   differential output of the same loop built again with the
               adaptive mirror's input tied off, V
    i_tie      current in the 0 V source that ties it off, A
    i_tied     supply current of the tied loop, A, positive when drawn from
               the supply
    i_boost    supply current of the working loop, A, the same sign

(each may also be written as ``v(name)`` or ``i(name)``). The input's edges
are its 50 % crossings; each step's window runs from its edge to where the
input leaves its level for the next edge, or to the end of the record; the
window before it, from the previous edge (or the start) to where the input
leaves its level for this edge. For each output and step:

    output step  (mean of the output over the last 5 % of the window)
                 - (mean of the output over the last 5 % of the window before)
    slew rate    largest slope over any 5 % of that step in the window

and prints, one a line as ``name = number``:

    sr_vus         slew rate of vod_boost, the smaller of the two signs, V/us
    sr_static_vus  slew rate of vod_tied, the smaller of the two signs, V/us
    ratio          sr_vus / sr_static_vus
    tie_ua         largest |i_tie| during the steps, uA
    tied_rise_pct  largest rise of i_tied during the steps over its mean in
                   the 100 ns before the first step, %
    tied_idle_pct  mean of i_tied over mean of i_boost in those 100 ns, less 1, %

where "during the steps" runs from where the input leaves its level for the
first edge to the end of the record, and the 100 ns end there too.

Exits 1, after printing what it could, with a message on stderr if the file
or a vector is missing, the input lacks a step of either sign, an output
does not follow the input (moves less than half the input step) or does not
reach 95 % of its step, or if tie_ua < 0.1 (the tie carries no current, so
it did not reach a real node), tied_rise_pct > 20 (the tied loop leaves
its quiescent state) or tied_idle_pct > 10 (the tied loop idles above the
working one, as it does when the tie turns the mirror fully on).
"""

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
#: Time before the first edge over which the quiescent supply current is taken.
QUIESCENT_S = 100e-9
TIE_MIN_UA = 0.1
TIED_RISE_MAX_PCT = 20.0
TIED_IDLE_MAX_PCT = 10.0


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

    def slew(vector: str):
        """Smallest over the two signs of the slew rate of one output, V/s."""
        wave = plot.find(vector)
        rates = {1: [], -1: []}
        failed = False
        for k, ((before, (t0, t1)), sign) in enumerate(zip(windows, signs)):
            try:
                dvid = measure.tail_mean(time, vid, t0, t1) - measure.tail_mean(time, vid, *before)
                step = measure.tail_mean(time, wave, t0, t1) - measure.tail_mean(time, wave, *before)
                if abs(step) < FOLLOW * abs(dvid):
                    raise ValueError(
                        f"the output moves {step:.6g} V for an input step of "
                        f"{dvid:.6g} V: it does not follow the input"
                    )
                rates[int(sign)].append(measure.slew_rate(time, wave, t0, t1, step))
            except ValueError as exc:
                failed = True
                figures.error(f"{vector}, step {k + 1} at {t0 * 1e9:.6g} ns: {exc}")
        if failed or not rates[1] or not rates[-1]:
            return None
        return min(min(rates[1]), min(rates[-1]))

    sr = {}
    for vector, name in (("vod_boost", "sr_vus"), ("vod_tied", "sr_static_vus")):
        try:
            value = slew(vector)
        except ValueError as exc:
            figures.error(f"{vector}: {exc}")
            value = None
        if value is not None and figures.report(name, value / 1e6):
            sr[name] = value
    if len(sr) == 2:
        figures.report("ratio", sr["sr_vus"] / sr["sr_static_vus"])

    during = time >= first
    try:
        tie_ua = float(np.max(np.abs(plot.find("i_tie")[during]))) * 1e6
        if figures.report("tie_ua", tie_ua) and tie_ua < TIE_MIN_UA:
            figures.error(
                f"tie_ua = {tie_ua:.6g} is below {TIE_MIN_UA}: the tie carries no "
                "current, so it does not reach a real node"
            )
    except ValueError as exc:
        figures.error(f"i_tie: {exc}")

    try:
        i_tied = plot.find("i_tied")
        start = first - QUIESCENT_S
        if start < time[0]:
            raise ValueError(
                f"the record holds only {(first - time[0]) * 1e9:.6g} ns before "
                f"the first edge, {QUIESCENT_S * 1e9:.6g} ns are needed"
            )

        def idle_mean(wave, whose: str) -> float:
            """Mean supply current before the first step, which must be drawn."""
            mean = measure.window_mean(time, wave, start, first)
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

    return figures.finish()


if __name__ == "__main__":
    sys.exit(main())
