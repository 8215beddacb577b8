#!/usr/bin/env python3
"""Datasheet curves from the last sign-off run."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

from kudzu import measure, model  # noqa: E402
from kudzu.raw import find_plot, read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 80
#: Settling band either side of the final value, 0.5 % of the 0.8 V step.
BAND_MV = 4.0


class PlotError(Exception):
    pass


def vectors(path: Path, *names: str) -> list[np.ndarray]:
    """The named vectors of the last plot of a raw file that holds them all."""
    try:
        plot = find_plot(read_raw(path, all_plots=True), names)
        found = [plot.find(name) for name in names]
    except ValueError as exc:
        raise PlotError(str(exc)) from None
    if plot.npoints < 1:
        raise PlotError(f"{path}: plot '{plot.plotname}' holds no points")
    return found


def window(time: np.ndarray, path: Path, start: float, end: float) -> np.ndarray:
    """Mask of the samples in [start, end]; the record must cover the whole span."""
    if time[0] > start or time[-1] < end:
        raise PlotError(f"{path}: the record ({time[0] * 1e9:.0f} to {time[-1] * 1e9:.0f} ns) "
                        f"does not cover {start * 1e9:.0f} to {end * 1e9:.0f} ns")
    return (time >= start) & (time <= end)


def closed_loop(runs: Path):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(9, 7), sharex=True)

    # Draw the transistor responses
    for corner in CORNERS:
        path = runs / "model" / corner / "ac_dm.raw"
        freq, outp, outn = vectors(path, "frequency", "v(outp)", "v(outn)")
        keep = (freq >= 1e4) & (freq <= 1.001e9)
        response = (outp - outn)[keep]

        # Start the phase between 0 and 360 degrees, so the inverting loop reads 180 at low frequency
        phase = np.degrees(np.unwrap(np.angle(response)))
        phase -= 360 * np.floor(phase[0] / 360)
        gain_axes.semilogx(freq[keep], 20 * np.log10(np.abs(response)), color=COLOURS[corner], label=corner)
        phase_axes.semilogx(freq[keep], phase, color=COLOURS[corner], label=corner)

    # Draw the model at tt
    folder = runs / "model" / "tt"
    (current,) = vectors(folder / "components.raw", "i(vr1)")
    resistance = 1.0 / abs(current[0])
    try:
        parameters = model.load_parameters(folder / "model_parameters.json")
    except ValueError as exc:
        raise PlotError(str(exc)) from None
    freq = np.logspace(4, 9, 201)
    response = model.Model(parameters, model.Network(rs=resistance, rf=resistance)).response(freq, "dm")
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * np.floor(phase[0] / 360)
    gain_axes.semilogx(freq, 20 * np.log10(np.abs(response)), "--", color="tab:orange", label="model, tt")
    phase_axes.semilogx(freq, phase, "--", color="tab:orange", label="model, tt")

    # Label the axes
    gain_axes.set_ylabel("Magnitude (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.set_xlim(1e4, 1e9)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.4)
    gain_axes.legend(loc="lower left", fontsize="small")
    return figure, "closed_loop.png"


def step(runs: Path):
    figure, panels = plt.subplots(1, 2, figsize=(9.5, 4.5), sharey=True)
    for axes, corner in zip(panels, ("ss_cold", "ff_hot")):
        path = runs / "slew" / corner / "slew.raw"
        time, vid, boost, tied = vectors(path, "time", "vid", "vod_boost", "vod_tied")

        # Find the first input edge
        try:
            edge = measure.steps(time, vid)[0].time
        except ValueError as exc:
            raise PlotError(f"{path}: {exc}") from None
        keep = window(time, path, edge - 20e-9, edge + 150e-9)
        shown = (time[keep] - edge) * 1e9

        # Draw the input and both outputs
        axes.plot(shown, vid[keep], ":", color="grey", label="input")
        axes.plot(shown, boost[keep], color="tab:red", label="boosted")
        axes.plot(shown, tied[keep], color="tab:blue", label="boost tied off")
        axes.set_title(corner, fontsize="medium")
        axes.set_xlabel("Time from the input edge (ns)")
        axes.grid(True, alpha=0.4)
    panels[0].set_ylabel("Differential voltage (V)")
    panels[0].legend(loc="best", fontsize="small")
    return figure, "step.png"


def model_step(runs: Path):
    figure, panels = plt.subplots(2, 2, figsize=(9.5, 7.5))

    # The zoomed panels start where the slowest trace last leaves 20 mV of its final value.
    approach = {0: [], 1: []}
    for corner in ("tt", "ff_hot"):
        folder = runs / "model" / corner

        # Read both runs
        path = folder / "step.raw"
        traces = {"transistors": (path, *vectors(path, "time", "vid", "vod"))}
        path = folder / "model_step.txt"
        try:
            table = np.loadtxt(path, comments="#", ndmin=2)
        except (OSError, ValueError) as exc:
            raise PlotError(f"{path}: cannot read the model step ({exc})") from None
        if table.shape[1] != 3 or table.shape[0] < 2:
            raise PlotError(f"{path}: expected three columns (time, vid, vod), found {table.shape[1]}")
        traces["model"] = (path, *table.T)

        for source, (path, time, vid, vod) in traces.items():
            try:
                found = measure.steps(time, vid)
                windows = measure.step_windows(time, found)
            except ValueError as exc:
                raise PlotError(f"{path}: {exc}") from None
            if len(found) != 2:
                raise PlotError(f"{path}: expected two input edges, found {len(found)}")
            style = "-" if source == "transistors" else "--"
            label = f"{source}, {corner}"

            # Draw each edge and its approach to the final value
            for row, (edge, (_, after)) in enumerate(zip(found, windows)):
                keep = window(time, path, edge.time - 10e-9, edge.time + 150e-9)
                shown = (time[keep] - edge.time) * 1e9
                error = (vod[keep] - measure.tail_mean(time, vod, *after)) * 1e3
                approach[row].append(shown[np.flatnonzero(np.abs(error) > 20)[-1]])
                panels[row, 0].plot(shown, vod[keep], style, color=COLOURS[corner], label=label)
                panels[row, 1].plot(shown, error, style, color=COLOURS[corner], label=label)

    # Label the panels
    for row, edge in enumerate(("rising", "falling")):
        panels[row, 0].set_ylabel(f"Output, {edge} input (V)")
        panels[row, 1].set_ylabel("Output from its final value (mV)")
        panels[row, 0].set_xlim(-10, 150)
        panels[row, 1].set_xlim(10 * np.floor(max(approach[row]) / 10), 150)
        panels[row, 1].set_ylim(-20, 20)
        panels[row, 1].axhspan(-BAND_MV, BAND_MV, color="tab:green", alpha=0.15, label="0.5 % band")
        for axes in panels[row]:
            axes.grid(True, alpha=0.4)
    for axes in panels[1]:
        axes.set_xlabel("Time from the input edge (ns)")
    panels[0, 1].legend(loc="upper right", fontsize="small")
    return figure, "model_step.png"


def clamp_curve(runs: Path):
    figure, axes = plt.subplots(figsize=(9, 5.5))
    for corner in CORNERS:
        path = runs / "model" / corner / "held_input.raw"
        vd, current = vectors(path, "v(d)", "i(vhop)")
        if not vd[0] <= 0.0 < 0.6 <= vd[-1]:
            raise PlotError(f"{path}: v(d) does not sweep 0 to 0.6 V in rising order")

        # Draw the push from its value at rest
        rest = np.interp(0.0, vd, current)
        keep = vd >= 0
        axes.plot(vd[keep] * 1e3, (current[keep] - rest) * 1e6, color=COLOURS[corner], label=corner)

    # Label the axes
    axes.set_xlim(0, 600)
    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Push current at outp (uA)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper left", fontsize="small")
    return figure, "clamp_curve.png"


def noise(runs: Path):
    figure, axes = plt.subplots(figsize=(9, 5.5))
    for corner in CORNERS:
        path = runs / "model" / corner / "noise.raw"
        freq, density = vectors(path, "frequency", "inoise_spectrum")
        freq, density = np.real(freq), np.abs(density)
        keep = (freq >= 1e4) & (freq <= 1.001e8)
        axes.loglog(freq[keep], density[keep] * 1e9, color=COLOURS[corner], label=corner)

    # Label the axes in plain numbers
    axes.set_xlim(1e4, 1e8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise density (nV/rtHz)")
    axes.yaxis.set_major_locator(LogLocator(subs=(1.0, 1.5, 2.0, 3.0, 5.0, 7.0)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(loc="upper right", fontsize="small")
    return figure, "noise.png"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/ota/spec",
                        help="run folders of the last sign-off, laid out as BENCH/CORNER")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    args = parser.parse_args()

    # Draw every figure, stopping at the first missing file or vector
    try:
        drawn = [draw(args.runs) for draw in (closed_loop, step, model_step, clamp_curve, noise)]
    except PlotError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1

    # Write the files only once every figure is drawn
    for figure, name in drawn:
        path = args.out / name
        figure.tight_layout()
        figure.savefig(path, dpi=DPI)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
