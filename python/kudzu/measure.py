"""Measurements on simulated waveforms."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = [
    "MeasureError",
    "crossover",
    "phase_margin",
    "check_frequency",
    "positive_gain",
    "slew_rate",
    "rise_time_1090",
    "averaged_slope",
    "overshoot",
    "settling_time",
    "inverting_settling",
    "Step",
    "steps",
    "find_steps",
    "step_windows",
    "window_mean",
    "tail_mean",
    "window_max",
    "onset_time",
    "harmonics",
    "harmonics_dbc",
    "harmonic_dbc",
]

#: Part of the step over which slew_rate takes each slope.
SLEW_FRACTION = 0.05
#: Part of the step that the output must reach for slew_rate to be decided.
SLEW_REACH = 0.95
#: Parts of the output's own step between which rise_time_1090 runs.
RISE_LOW = 0.1
RISE_HIGH = 0.9
#: Part of the window that the output must stay settled at its end.
SETTLED_TAIL = 0.10
#: Samples a period on the uniform grid that harmonics() projects.
GRID_POINTS = 512
#: Fewest samples of the record a period of the highest harmonic asked for.
RECORD_POINTS = 20
#: Smallest fundamental, over the largest magnitude of the wave, that counts as a tone.
LEAST_TONE = 1e-9


class MeasureError(ValueError):
    """A waveform does not hold what the measurement needs."""


# ---------------------------------------------------------------- checks


def _real(values, name: str) -> np.ndarray:
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _complex(values, name: str) -> np.ndarray:
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    try:
        array = array.astype(complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    return number


def _same_length(a: np.ndarray, b: np.ndarray, names: str) -> None:
    if a.size != b.size:
        raise ValueError(f"{names} have different lengths ({a.size} and {b.size})")


def _frequency(freq) -> np.ndarray:
    f = _real(freq, "freq")
    if f.size < 2:
        raise ValueError("freq needs at least two points")
    if np.any(f <= 0):
        raise ValueError("freq must be positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("freq must increase strictly")
    return f


def _frequency_and_gain(freq, loop_gain):
    f = _frequency(freq)
    t = _complex(loop_gain, "loop_gain")
    _same_length(f, t, "freq and loop_gain")
    return f, t


def _time_and_wave(time, v, name: str = "v"):
    t = _real(time, "time")
    w = _real(v, name)
    _same_length(t, w, f"time and {name}")
    if t.size < 2:
        raise ValueError("time needs at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("time spans no interval")
    return t, w


def _window(t: np.ndarray, w: np.ndarray, start: float, end: float):
    """Samples of w on [start, end], with values interpolated at both ends."""
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(
            f"the window [{start:.6g}, {end:.6g}] s is not inside the record "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    inner = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inner], [end]))
    ww = np.concatenate(([np.interp(start, t, w)], w[inner], [np.interp(end, t, w)]))
    return tw, ww


# ------------------------------------------------------------ loop gain


def _first_fall_through_one(f: np.ndarray, t: np.ndarray) -> int:
    magnitude = np.abs(t)
    above = magnitude >= 1.0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        if np.all(above):
            detail = f"|T| stays at or above 1 up to {f[-1]:.6g} Hz"
        elif not np.any(above):
            detail = "|T| is below 1 at every frequency"
        else:
            detail = "|T| only rises through 1"
        raise MeasureError(f"|T| never falls through 1: {detail}")
    i = int(falls[0])
    if magnitude[i + 1] == 0.0:
        raise MeasureError(f"|T| is exactly zero at {f[i + 1]:.6g} Hz")
    return i


def _log_fraction(f: np.ndarray, t: np.ndarray, i: int) -> float:
    """Where, between points i and i+1, log|T| reaches 0 (0 at i, 1 at i+1)."""
    y0 = np.log(np.abs(t[i]))
    y1 = np.log(np.abs(t[i + 1]))
    return float(y0 / (y0 - y1))


def check_frequency(freq) -> None:
    """Raises ValueError unless the frequencies are real, finite, positive and increasing."""
    _frequency(freq)


def crossover(freq, loop_gain) -> float:
    """Crossover frequency f_c of a loop gain T(f), in hertz.

    f_c is the first frequency at which |T| falls through 1:
    the first pair of points with |T(f_i)| >= 1 > |T(f_i+1)|, between which

        log f_c = log f_i + (log f_i+1 - log f_i) * log|T_i| / (log|T_i| - log|T_i+1|)

    (straight-line interpolation of log|T| against log f).
    Raises MeasureError if |T| never falls through 1.
    """
    f, t = _frequency_and_gain(freq, loop_gain)
    i = _first_fall_through_one(f, t)
    x = _log_fraction(f, t, i)
    return float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))


def phase_margin(freq, loop_gain) -> tuple[float, float]:
    """Crossover frequency and phase margin of a return ratio T(f).

        PM = 180 deg + arg T(f_c)

    where f_c = crossover(freq, loop_gain), arg T is unwrapped from the lowest
    frequency up and interpolated linearly in log f at f_c. T must be the
    return ratio of a negative feedback loop, positive real at DC: a
    lowest-frequency point with Re T <= 0 means the loop gain has the wrong
    sign or the sweep starts too high, and raises MeasureError.

    Returns (f_c in Hz, PM in degrees).
    """
    f, t = _frequency_and_gain(freq, loop_gain)
    if t[0].real <= 0.0:
        raise MeasureError(
            f"T is not positive real at the lowest frequency ({f[0]:.6g} Hz, "
            f"phase {np.degrees(np.angle(t[0])):.1f} deg): not the return ratio "
            "of a negative feedback loop, or the sweep starts too high"
        )
    i = _first_fall_through_one(f, t)
    x = _log_fraction(f, t, i)
    fc = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase_c = phase[i] + x * (phase[i + 1] - phase[i])
    return fc, float(180.0 + phase_c)


def positive_gain(loop_gain) -> float:
    """Largest positive-feedback part of a return ratio over the sweep, max(-Re T), or 0.

    A loop whose return ratio crosses the negative real axis beyond -1 puts
    open-loop poles in the right half-plane, at whatever frequency it does so.
    """
    t = _complex(loop_gain, "loop_gain")
    if t.size == 0:
        raise ValueError("the return ratio is empty")
    return float(max(0.0, np.max(-t.real)))


# ------------------------------------------------------------- transient


def _first_reach(t, u, reach, levels, side):
    """Time at which progress u first reaches each level.

    reach is the running maximum of u. side "left" gives the first time
    u >= level; side "right" gives the first time u > level, which at a
    level equal to an earlier peak is the later crossing (the limit from
    above of the first-reach time).
    """
    k = np.searchsorted(reach, levels, side=side)
    k = np.clip(k, 1, u.size - 1)
    u0, u1 = u[k - 1], u[k]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.clip((levels - u0) / (u1 - u0), 0.0, 1.0)
    fraction = np.nan_to_num(fraction)
    times = t[k - 1] + fraction * (t[k] - t[k - 1])
    at_start = levels <= reach[0] if side == "left" else levels < reach[0]
    return np.where(at_start, t[0], times)


def slew_rate(time, v, t0, t1, step) -> float:
    """Slew rate of v for a step of size ``step`` between t0 and t1, in units/s.

    With the progress u(t) = (v(t) - v(t0)) / step (0 at t0, 1 at a full
    step) and t(L) the first time u reaches the level L,

        SR = max over 0 <= L <= 0.95 of  0.05 |step| / (t(L + 0.05) - t(L))

    i.e. the largest slope over any 5 % of the step. Levels beyond the
    highest one reached are left out. The maximum is taken exactly: with
    v linear between samples, t(L + 0.05) - t(L) is smallest at a sample
    level or at a sample level minus 5 %, and every one of those is tried.

    Returns the magnitude (positive for either sign of step).
    Raises MeasureError if v never reaches 95 % of the step in [t0, t1].
    """
    t, w = _time_and_wave(time, v)
    start = _scalar(t0, "t0")
    end = _scalar(t1, "t1")
    size = _scalar(step, "step")
    if size == 0.0:
        raise ValueError("step must not be zero")
    tw, ww = _window(t, w, start, end)
    u = (ww - ww[0]) / size
    reach = np.maximum.accumulate(u)
    if reach[-1] < SLEW_REACH:
        raise MeasureError(
            f"the output reaches only {100 * reach[-1]:.1f} % of the "
            f"{size:.6g} step between {start:.6g} s and {end:.6g} s "
            f"({100 * SLEW_REACH:.0f} % needed)"
        )
    top = min(1.0 - SLEW_FRACTION, reach[-1] - SLEW_FRACTION)
    levels = np.concatenate((reach, reach - SLEW_FRACTION, [0.0, top]))
    levels = np.unique(np.clip(levels, 0.0, top))
    upper = np.minimum(levels + SLEW_FRACTION, reach[-1])
    t_low = _first_reach(tw, u, reach, levels, "right")
    t_high = _first_reach(tw, u, reach, upper, "left")
    travel = t_high - t_low
    if np.min(travel) <= 0.0:
        raise MeasureError(
            "the output jumps 5 % of the step in no time: the time points "
            "are too coarse or repeated"
        )
    return float(np.max((upper - levels) * abs(size) / travel))


def _progress(time, v, t0, t1, initial, final):
    """Samples of v on [t0, t1] as parts of the step from initial to final."""
    t, w = _time_and_wave(time, v)
    start = _scalar(t0, "t0")
    end = _scalar(t1, "t1")
    low = _scalar(initial, "initial")
    size = _scalar(final, "final") - low
    if size == 0.0:
        raise ValueError("initial and final are equal: there is no step")
    tw, ww = _window(t, w, start, end)
    return tw, (ww - low) / size, size


def rise_time_1090(time, v, t0, t1, initial, final) -> float:
    """Time from the first crossing of 10 % to the first crossing of 90 % of a step, s.

    With the progress u(t) = (v(t) - initial) / (final - initial) over
    [t0, t1], each crossing is the first time u reaches its level,
    interpolated between samples. It works for either sign of step.
    Raises MeasureError if u never reaches 10 % or 90 % in the window, or
    is already at 10 % at t0, so that the crossing lies before the window.
    """
    tw, u, size = _progress(time, v, t0, t1, initial, final)
    crossings = []
    for level in (RISE_LOW, RISE_HIGH):
        reached = np.flatnonzero(u >= level)
        if reached.size == 0:
            raise MeasureError(
                f"the output reaches only {100 * np.max(u):.1f} % of its {size:.6g} step "
                f"between {tw[0]:.6g} s and {tw[-1]:.6g} s, never {100 * level:.0f} %"
            )
        k = int(reached[0])
        if k == 0:
            raise MeasureError(
                f"the output is already at {100 * u[0]:.1f} % of its {size:.6g} step at "
                f"{tw[0]:.6g} s, so its {100 * level:.0f} % crossing lies before the window"
            )
        share = (level - u[k - 1]) / (u[k] - u[k - 1])
        crossings.append(tw[k - 1] + share * (tw[k] - tw[k - 1]))
    return float(crossings[1] - crossings[0])


def averaged_slope(time, v, t0, t1, initial, final) -> float:
    """Averaged slope of a step from 10 % to 90 %, in units/s.

        slope = 0.8 |final - initial| / rise_time_1090

    Returns the magnitude for either sign of step. Raises as rise_time_1090,
    and MeasureError if both crossings fall at one time.
    """
    rise = rise_time_1090(time, v, t0, t1, initial, final)
    if rise <= 0.0:
        raise MeasureError(
            "the output crosses 10 % and 90 % of its step at one time: the time "
            "points are too coarse or repeated"
        )
    size = abs(float(final) - float(initial))
    return float((RISE_HIGH - RISE_LOW) * size / rise)


def overshoot(time, v, t0, t1, initial, final) -> float:
    """Largest excursion of v beyond final over [t0, t1], as a part of the step.

        overshoot = max(0, max over the window of (v - final) / (final - initial))

    It is 0 when v never passes final, and works for either sign of step.
    """
    _, u, _ = _progress(time, v, t0, t1, initial, final)
    return float(max(0.0, np.max(u) - 1.0))


def first_overshoot(time, v, t0, t1, initial, final) -> float:
    """Excursion of v beyond final on its first pass over [t0, t1], as a part of the step.

    The pass runs from the first sample at or beyond final to the next sample
    back on the near side. It is 0 when v never reaches final.
    """
    _, u, _ = _progress(time, v, t0, t1, initial, final)
    reached = np.flatnonzero(u >= 1.0)
    if reached.size == 0:
        return 0.0
    first = reached[0]
    back = np.flatnonzero(u[first:] < 1.0)
    end = first + back[0] if back.size else u.size
    return float(np.max(u[first:end]) - 1.0)


def settling_time(time, v, t_step, final, step, tolerance=0.005, t_end=None) -> float:
    """Settling time of v after a step at t_step, in seconds.

    With the band  |v - final| <= tolerance * |step|,  the settling time is

        t_s = t_in - t_step

    where t_in is the last time v enters the band (interpolated between
    the last sample outside and the first inside) within [t_step, t_end];
    t_end defaults to the end of the record. It is 0 if v is inside the
    band over the whole window.

    Rule for an undecided record: v must be inside the band at t_end and
    stay there for at least the last 10 % of the window,
    t_end - t_in >= 0.10 (t_end - t_step); otherwise MeasureError.
    """
    t, w = _time_and_wave(time, v)
    start = _scalar(t_step, "t_step")
    target = _scalar(final, "final")
    size = _scalar(step, "step")
    tol = _scalar(tolerance, "tolerance")
    end = t[-1] if t_end is None else _scalar(t_end, "t_end")
    if size == 0.0:
        raise ValueError("step must not be zero")
    if tol <= 0.0:
        raise ValueError("tolerance must be positive")
    band = tol * abs(size)
    tw, ww = _window(t, w, start, end)
    error = ww - target
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasureError(
            f"v is outside the +-{band:.6g} band around {target:.6g} at the end "
            f"of the window ({end:.6g} s): it never settles in the record"
        )
    if not np.any(outside):
        return 0.0
    k = int(np.flatnonzero(outside)[-1])
    boundary = target + np.copysign(band, error[k])
    fraction = (boundary - ww[k]) / (ww[k + 1] - ww[k])
    t_in = tw[k] + fraction * (tw[k + 1] - tw[k])
    if end - t_in < SETTLED_TAIL * (end - start):
        raise MeasureError(
            f"v enters the band only {end - t_in:.6g} s before the end of the "
            f"window, less than {100 * SETTLED_TAIL:.0f} % of it: undecided"
        )
    return float(t_in - start)


# ---------------------------------------------------------------- steps


#: Histogram bins over the input's range used to find its levels.
_LEVEL_BINS = 50
#: Part of the record that the input must dwell in a bin for it to be a level.
_LEVEL_DWELL = 0.005
#: Distance from a level, as part of the input's range, still counted on it.
_LEVEL_NEAR = 0.05



def inverting_levels(time, vin, vout, before, t0, t1, follow=0.5) -> tuple[float, float, float]:
    """Ideal step, initial and final level of an inverting unity-gain loop's output over one step, V.

    The input step is the change of vin's tail mean from the window before
    (``before``, a pair of times) to the step's window [t0, t1], and the ideal
    output step is its negative. The levels are vout's tail means in the two
    windows. Raises ValueError if the output moves the wrong way or less than
    ``follow`` of the ideal step.
    """
    ideal = -(tail_mean(time, vin, t0, t1) - tail_mean(time, vin, *before))
    initial = tail_mean(time, vout, *before)
    final = tail_mean(time, vout, t0, t1)
    moved = final - initial
    if moved * ideal <= 0 or abs(moved) < follow * abs(ideal):
        raise ValueError(
            f"the output moves {moved:.6g} V for an ideal step of {ideal:.6g} V: "
            "it does not follow the input inverted"
        )
    return ideal, initial, final


def inverting_settling(time, vin, vout, before, t0, t1, tolerance=0.005, follow=0.5) -> float:
    """Settling time of an inverting unity-gain loop's output over one step, s.

    The final value and the ideal step are those of inverting_levels, and the
    settling time is settling_time with that band.
    """
    ideal, _, final = inverting_levels(time, vin, vout, before, t0, t1, follow)
    return settling_time(time, vout, t0, final, ideal, tolerance, t_end=t1)

def settling_by_sign(time, vin, vout, tolerance=0.005) -> dict[int, float]:
    """Slowest settling time of an inverting loop's output after the input steps of each sign, s.

    The keys are the signs of the input steps (+1, -1) found in vin.
    """
    found = steps(time, vin)
    result = {}
    for step, (before, (t0, t1)) in zip(found, step_windows(time, found)):
        settled = inverting_settling(time, vin, vout, before, t0, t1, tolerance)
        result[step.sign] = max(result.get(step.sign, 0.0), settled)
    return result


def first_overshoot_of_steps(time, vin, vout) -> float:
    """Largest first overshoot of an inverting loop's output over the input's steps, as a part of the step.

    Each step's levels are those of inverting_levels, and its overshoot that of first_overshoot.
    """
    found = steps(time, vin)
    passes = []
    for before, (t0, t1) in step_windows(time, found):
        _, initial, final = inverting_levels(time, vin, vout, before, t0, t1)
        passes.append(first_overshoot(time, vout, t0, t1, initial, final))
    return max(passes)


def _dwell_weights(t: np.ndarray) -> np.ndarray:
    dt = np.diff(t)
    weights = np.zeros(t.size)
    weights[:-1] += dt / 2
    weights[1:] += dt / 2
    return weights


def _levels(t: np.ndarray, w: np.ndarray, low: float, span: float) -> np.ndarray:
    """The values a stepped waveform dwells on, lowest first."""
    weights = _dwell_weights(t)
    bins = np.minimum(((w - low) / span * _LEVEL_BINS).astype(int), _LEVEL_BINS - 1)
    dwell = np.bincount(bins, weights=weights, minlength=_LEVEL_BINS)
    held = dwell >= _LEVEL_DWELL * (t[-1] - t[0])
    levels = []
    b = 0
    while b < _LEVEL_BINS:
        if not held[b]:
            b += 1
            continue
        first = b
        while b < _LEVEL_BINS and held[b]:
            b += 1
        members = (bins >= first) & (bins < b)
        values, mass = w[members], weights[members]
        order = np.argsort(values)
        cumulative = np.cumsum(mass[order])
        median = values[order][np.searchsorted(cumulative, cumulative[-1] / 2)]
        levels.append(float(median))
    return np.array(levels)


@dataclass(frozen=True)
class Step:
    """One edge of a stepped input.

    time: the 50 % crossing; sign: +1 rising, -1 falling; before, after: the
    levels it leaves and reaches; leave: the last sample time on the level
    before (where the transition starts); arrive: the first sample time on
    the new level.
    """

    time: float
    sign: int
    before: float
    after: float
    leave: float
    arrive: float


def steps(time, vin) -> list[Step]:
    """The edges of a stepped input, in time order, as :class:`Step` records.

    The levels of the input are the values it dwells on (at least 0.5 %
    of the record within 2 % of its range). Each sample within 5 % of the
    range from a level is on that level; an edge is a move from one level
    L_a to another L_b, and its time is the first crossing of the 50 %
    point (L_a + L_b) / 2 after leaving L_a, interpolated between samples.
    Its sign is +1 for L_b > L_a and -1 otherwise.

    Raises MeasureError if the input does not step.
    """
    t, w = _time_and_wave(time, vin, "vin")
    low, high = float(np.min(w)), float(np.max(w))
    span = high - low
    if span <= 1e-12 * max(1.0, abs(high), abs(low)):
        raise MeasureError("the input is constant: no step found")
    levels = _levels(t, w, low, span)
    if levels.size < 2:
        raise MeasureError("the input does not dwell on two levels: no step found")
    if np.min(np.diff(levels)) <= 2 * _LEVEL_NEAR * span:
        raise MeasureError(
            f"the input's levels {', '.join(f'{x:.6g}' for x in levels)} are too "
            "close to tell apart"
        )
    distance = np.abs(w[:, None] - levels[None, :])
    nearest = np.argmin(distance, axis=1)
    on_level = distance[np.arange(w.size), nearest] <= _LEVEL_NEAR * span
    labelled = np.flatnonzero(on_level)
    labels = nearest[labelled]
    changes = np.flatnonzero(labels[1:] != labels[:-1])
    found = []
    for c in changes:
        a, b = int(labelled[c]), int(labelled[c + 1])
        level_a, level_b = levels[labels[c]], levels[labels[c + 1]]
        sign = 1 if level_b > level_a else -1
        middle = (level_a + level_b) / 2
        progress = sign * (w[a : b + 1] - middle)
        k = max(int(np.flatnonzero(progress >= 0)[0]), 1)
        p0, p1 = progress[k - 1], progress[k]
        t0, t1 = t[a + k - 1], t[a + k]
        crossing = t0 + (0.0 - p0) / (p1 - p0) * (t1 - t0)
        found.append(
            Step(
                time=float(crossing),
                sign=sign,
                before=float(level_a),
                after=float(level_b),
                leave=float(t[a]),
                arrive=float(t[b]),
            )
        )
    if not found:
        raise MeasureError("the input stays on one level: no step found")
    return found


def find_steps(time, vin) -> tuple[np.ndarray, np.ndarray]:
    """Edges of a stepped input: their times (50 % crossings) and signs.

    See :func:`steps` for how levels and edges are found.
    Returns (times in s, signs as +1/-1), in time order.
    Raises MeasureError if the input does not step.
    """
    found = steps(time, vin)
    return (
        np.array([s.time for s in found]),
        np.array([s.sign for s in found], dtype=int),
    )


def step_windows(time, found: list[Step]):
    """The windows around each step, for levels before and after it.

    For step k, returns ((b0, b1), (a0, a1)):

    - after  = from its edge to the moment the input leaves its level for the
      next edge, or to the end of the record for the last step;
    - before = from the previous step's edge (the start of the record for
      the first step) to the moment the input leaves its level for this edge.

    Ending a window where the input leaves its level keeps the next
    transition out of a mean over the window's end.
    """
    t = _real(time, "time")
    if not found:
        raise ValueError("no steps")
    windows = []
    for k, step in enumerate(found):
        b0 = float(t[0]) if k == 0 else found[k - 1].time
        a1 = found[k + 1].leave if k + 1 < len(found) else float(t[-1])
        if not (t[0] <= b0 < step.leave <= step.time < a1 <= t[-1]):
            raise MeasureError(
                f"the step at {step.time:.6g} s has no room before or after it "
                "in the record"
            )
        windows.append(((b0, step.leave), (step.time, a1)))
    return windows


def window_mean(time, v, t0, t1) -> float:
    """Time average of v over [t0, t1]: (1 / (t1 - t0)) * integral of v dt.

    v is taken linear between samples (trapezoidal rule).
    """
    t, w = _time_and_wave(time, v)
    tw, ww = _window(t, w, _scalar(t0, "t0"), _scalar(t1, "t1"))
    return float(np.sum((ww[1:] + ww[:-1]) / 2 * np.diff(tw)) / (tw[-1] - tw[0]))


def tail_mean(time, v, t0, t1, fraction=0.05) -> float:
    """Time average of v over the last ``fraction`` of the window [t0, t1]."""
    start = _scalar(t0, "t0")
    end = _scalar(t1, "t1")
    part = _scalar(fraction, "fraction")
    if not 0.0 < part <= 1.0:
        raise ValueError("fraction must be in (0, 1]")
    return window_mean(time, v, end - part * (end - start), end)


def window_max(time, v, t0, t1) -> float:
    """Largest value of v over [t0, t1], v linear between samples."""
    t, w = _time_and_wave(time, v)
    _, ww = _window(t, w, _scalar(t0, "t0"), _scalar(t1, "t1"))
    return float(np.max(ww))


def onset_time(time, v, t_step, baseline, fraction=0.9, t_end=None) -> float:
    """Time from t_step until v first reaches a part of its rise, in seconds.

    With the rise R = max(v) - baseline over [t_step, t_end], the level is
    baseline + fraction * R, and the time at which v first reaches it is
    interpolated between samples. t_end defaults to the end of the record.
    Raises MeasureError if v does not rise above the baseline.
    """
    t, w = _time_and_wave(time, v)
    start = _scalar(t_step, "t_step")
    base = _scalar(baseline, "baseline")
    part = _scalar(fraction, "fraction")
    end = t[-1] if t_end is None else _scalar(t_end, "t_end")
    if not 0.0 < part <= 1.0:
        raise ValueError("fraction must be in (0, 1]")
    tw, ww = _window(t, w, start, end)
    rise = float(np.max(ww)) - base
    if rise <= 0.0:
        raise MeasureError(
            f"v does not rise above its baseline {base:.6g} between {start:.6g} s "
            f"and {end:.6g} s"
        )
    level = base + part * rise
    k = int(np.flatnonzero(ww >= level)[0])
    if k == 0:
        return 0.0
    share = (level - ww[k - 1]) / (ww[k] - ww[k - 1])
    return float(tw[k - 1] + share * (tw[k] - tw[k - 1]) - start)


# ------------------------------------------------------------ harmonics


def harmonics(time, v, f0, periods, settle=0.0, orders=(1, 3)) -> dict[int, float]:
    """Amplitudes of harmonics of f0 in v over the last ``periods`` whole periods of the record.

    The window is resampled onto a uniform grid of GRID_POINTS samples a
    period by a cubic spline through the samples, and each harmonic is the
    projection of the window on the sine and cosine of its order. The window
    must start at least ``settle`` seconds after the record does, and the
    record must hold RECORD_POINTS samples a period of the highest order.
    Returns a dict from each order to its amplitude.
    """
    t, w = _time_and_wave(time, v)
    frequency = _scalar(f0, "f0")
    wait = _scalar(settle, "settle")
    if frequency <= 0:
        raise ValueError("f0 must be positive")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, not {periods!r}")
    if wait < 0:
        raise ValueError("settle must not be negative")
    orders = [int(order) for order in orders]
    if not orders or min(orders) < 1 or max(orders) >= GRID_POINTS // 2:
        raise ValueError(f"the orders must lie between 1 and {GRID_POINTS // 2 - 1}")

    # take the last whole periods
    period = 1.0 / frequency
    end = float(t[-1])
    start = end - periods * period
    if start < t[0] + wait:
        raise MeasureError(
            f"the record [{t[0]:.6g}, {end:.6g}] s is too short for {wait:.6g} s of "
            f"settling and {periods} periods of {period:.6g} s"
        )

    # drop the first of two samples at one time, as at a breakpoint
    keep = np.append(np.diff(t) > 0, True)
    t, w = t[keep], w[keep]
    first = max(int(np.searchsorted(t, start, side="right")) - 2, 0)
    tw, ww = t[first:], w[first:]
    coarsest = float(np.max(np.diff(tw)))
    if coarsest > period / (RECORD_POINTS * max(orders)):
        raise MeasureError(
            f"the record has a step of {coarsest:.3g} s, too coarse for harmonic "
            f"{max(orders)} of {frequency:.6g} Hz"
        )

    # resample onto a uniform grid and project
    grid = start + np.arange(periods * GRID_POINTS) * period / GRID_POINTS
    uniform = CubicSpline(tw, ww)(grid)
    phase = 2 * np.pi * frequency * (grid - start)
    found = {}
    for order in orders:
        cosine = 2 * np.mean(uniform * np.cos(order * phase))
        sine = 2 * np.mean(uniform * np.sin(order * phase))
        found[order] = float(np.hypot(cosine, sine))
    return found


def harmonics_dbc(time, v, f0, periods, settle=0.0, orders=(3,)) -> tuple[float, dict[int, float]]:
    """Fundamental of v and the level of each harmonic of orders under it, dBc, by the rules of harmonics().

    One projection of the record serves every order. Returns the fundamental's
    amplitude and a dict from each order to its level. Raises MeasureError if
    v holds no fundamental or a harmonic is exactly zero.
    """
    orders = [int(order) for order in orders]
    found = harmonics(time, v, f0, periods, settle, [1] + orders)
    if not found[1] > LEAST_TONE * float(np.max(np.abs(np.asarray(v, dtype=float)))):
        raise MeasureError("the wave holds no fundamental")
    levels = {}
    for order in orders:
        if not found[order] > 0:
            raise MeasureError(f"harmonic {order} is exactly zero, below any level in dBc")
        levels[order] = 20 * float(np.log10(found[order] / found[1]))
    return found[1], levels


def harmonic_dbc(time, v, f0, periods, settle=0.0, order=3) -> float:
    """Level of one harmonic of v under its fundamental, dBc, by the rules of harmonics_dbc()."""
    return harmonics_dbc(time, v, f0, periods, settle, (order,))[1][order]
