"""Tests of kudzu.measure and kudzu.corners against answers known in closed form."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kudzu import measure
from kudzu.corners import (
    CORNERS,
    CornerError,
    Row,
    ValuesFileError,
    corner_key,
    read_values,
    values_of,
    worst,
)
from kudzu.measure import MeasureError


def freqs(per_decade=50, start=0, stop=10):
    return np.logspace(start, stop, (stop - start) * per_decade + 1)


def poles(f, a0, *pole_hz):
    """T = a0 / prod(1 + j f / p)."""
    t = np.full(f.shape, a0, dtype=complex)
    for p in pole_hz:
        t = t / (1 + 1j * f / p)
    return t


def exact_crossover(t_of_f, lo, hi):
    return brentq(lambda f: abs(t_of_f(f)) - 1, lo, hi, xtol=1e-12, rtol=1e-14)


# ------------------------------------------------------------ loop gain


def test_single_pole_crossover_and_margin():
    a0, fp = 1000.0, 10e3  # p = 2 pi 10 kHz
    f = freqs()
    fc, pm = measure.phase_margin(f, poles(f, a0, fp))
    exact_fc = fp * math.sqrt(a0**2 - 1)
    exact_pm = 90 + math.degrees(math.atan(1 / math.sqrt(a0**2 - 1)))
    assert fc == pytest.approx(exact_fc, rel=1e-6)
    assert pm == pytest.approx(exact_pm, abs=1e-4)
    assert measure.crossover(f, poles(f, a0, fp)) == pytest.approx(exact_fc, rel=1e-6)


def test_crossover_is_interpolated_in_log_log():
    """Five points a decade: straight lines in log-log land on the exact crossover."""
    a0, fp = 1000.0, 3e3  # crossover near 3 MHz, between 2.5 and 4 MHz
    f = freqs(per_decade=5)
    exact_fc = fp * math.sqrt(a0**2 - 1)
    assert measure.crossover(f, poles(f, a0, fp)) == pytest.approx(exact_fc, rel=1e-5)


def test_two_pole_margin():
    a0, p1, p2 = 1e4, 1e3, 10e6
    f = freqs()
    fc_exact = exact_crossover(lambda x: poles(np.array([x]), a0, p1, p2)[0], 1e6, 1e9)
    pm_exact = 180 - math.degrees(math.atan(fc_exact / p1) + math.atan(fc_exact / p2))
    fc, pm = measure.phase_margin(f, poles(f, a0, p1, p2))
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert 50 < pm_exact < 60  # a real margin, far from 90 and from 0


def test_three_pole_margin_past_minus_180_is_unwrapped():
    a0, p = 100.0, 1e6
    f = freqs()
    fc_exact = p * math.sqrt(a0 ** (2 / 3) - 1)
    pm_exact = 180 - 3 * math.degrees(math.atan(fc_exact / p))
    fc, pm = measure.phase_margin(f, poles(f, a0, p, p, p))
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert pm < 0


def test_wrong_sign_loop_gain_raises():
    f = freqs()
    with pytest.raises(MeasureError, match="positive real"):
        measure.phase_margin(f, -poles(f, 1000, 10e3))


def test_no_crossing_raises():
    f = freqs(stop=6)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.crossover(f, poles(f, 0.5, 10e3))
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(f, poles(f, 1e9, 10e3))  # still above 1 at 1 MHz


def test_first_fall_is_taken():
    """A loop that dips, recovers, and falls again: the first fall counts."""
    f = freqs()
    t = np.where(f < 1e5, 2.0, np.where(f < 1e6, 0.5, 3.0)) * poles(f, 1, 1e12)
    t = np.where(f > 1e8, 0.1, t)
    assert 1e4 < measure.crossover(f, t) < 1.2e5


# ------------------------------------------------------------ transient


def slewed_step(t, t_edge, size, sr, k=0.1):
    """An ideal slew-limited ramp over (1 - k) of the step, then a first-order tail.

    The tail's time constant k |size| / sr makes the slope continuous.
    Returns the waveform, the ramp time and the tail's time constant.
    """
    ramp = (1 - k) * abs(size) / sr
    tau = k * abs(size) / sr
    x = t - t_edge
    magnitude = np.where(
        x < 0, 0.0, np.where(x < ramp, sr * x, abs(size) - k * abs(size) * np.exp(-(x - ramp) / np.maximum(tau, 1e-30)))
    )
    return np.sign(size) * magnitude, ramp, tau


@pytest.mark.parametrize("size", [0.8, -0.8])
def test_slew_rate_of_a_ramp(size):
    t = np.linspace(0, 2e-6, 2001)
    sr = 5e6
    v, _, _ = slewed_step(t, 0.1e-6, size, sr)
    v = v + 0.3
    assert measure.slew_rate(t, v, 0.1e-6, 2e-6, size) == pytest.approx(sr, rel=1e-6)


def test_slew_rate_on_uneven_time_points():
    rng = np.random.default_rng(11)
    t = np.sort(np.concatenate(([0.0, 2e-6], rng.uniform(0, 2e-6, 3000))))
    v, _, _ = slewed_step(t, 0.2e-6, -0.8, 12e6)
    assert measure.slew_rate(t, v, 0.2e-6, 2e-6, -0.8) == pytest.approx(12e6, rel=1e-6)


def test_slew_rate_takes_the_steepest_five_percent():
    """Two ramps: 2 V/us over the first half of the step, 8 V/us over the rest."""
    t = np.linspace(0, 1e-6, 10001)
    v = np.interp(t, [0, 0.1e-6, 0.3e-6, 0.35e-6, 1e-6], [0, 0, 0.4, 0.8, 0.8])
    assert measure.slew_rate(t, v, 0.1e-6, 1e-6, 0.8) == pytest.approx(8e6, rel=1e-6)


def test_slew_rate_ignores_a_kick_the_wrong_way():
    t = np.linspace(0, 1e-6, 10001)
    v = np.interp(t, [0, 0.1e-6, 0.12e-6, 0.14e-6, 0.54e-6, 1e-6], [0, 0, -0.05, 0, 0.8, 0.8])
    assert measure.slew_rate(t, v, 0.1e-6, 1e-6, 0.8) == pytest.approx(2e6, rel=1e-6)


def test_slew_rate_is_exact_after_a_dip():
    """Slow to 50 %, a dip, 1 V/us from 50 % to 53 %, then 0.2 V/us.

    Levels just above 50 % are first reached after the dip, so the steepest
    5 % runs from 50 % (at 7 us) to 55 % (at 7.13 us): 0.05 V / 0.13 us.
    """
    t = np.array([0, 5, 6, 7, 7.03, 9.38, 12]) * 1e-6
    v = np.array([0, 0.5, 0.4, 0.5, 0.53, 1.0, 1.0])
    assert measure.slew_rate(t, v, 0, 12e-6, 1.0) == pytest.approx(0.05 / 0.13e-6, rel=1e-9)


def test_slew_rate_raises_when_the_step_is_not_reached():
    t = np.linspace(0, 2e-6, 2001)
    v, _, _ = slewed_step(t, 0.1e-6, 0.8, 1e6)  # needs 0.72 us to ramp
    with pytest.raises(MeasureError, match="reaches only"):
        measure.slew_rate(t, v, 0.1e-6, 0.6e-6, 0.8)
    with pytest.raises(MeasureError, match="reaches only"):
        measure.slew_rate(t, v, 0.1e-6, 2e-6, -0.8)  # the wrong sign


@pytest.mark.parametrize("size", [0.8, -0.8])
def test_averaged_slope_of_a_linear_ramp(size):
    """0.3 V, then a ramp of the whole step over 160 ns: 5 V/us on uneven time points."""
    rng = np.random.default_rng(5)
    t = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0, 1e-6, 2000))))
    v = np.interp(t, [0, 0.2e-6, 0.36e-6, 1e-6], [0.3, 0.3, 0.3 + size, 0.3 + size])
    assert measure.averaged_slope(t, v, 0.1e-6, 1e-6, 0.3, 0.3 + size) == pytest.approx(5e6, rel=1e-9)
    assert measure.rise_time_1090(t, v, 0.1e-6, 1e-6, 0.3, 0.3 + size) == pytest.approx(128e-9, rel=1e-9)


def single_pole_step(t, t_edge, initial, size, tau):
    return initial + size * (1 - np.exp(-np.clip(t - t_edge, 0, None) / tau))


@pytest.mark.parametrize("size", [0.8, -0.8])
def test_rise_time_of_a_single_pole_step(size):
    """10 % at tau ln(10/9), 90 % at tau ln 10: tau ln 9 apart."""
    tau = 20e-9
    t = np.linspace(0, 1e-6, 100001)
    v = single_pole_step(t, 0.1e-6, 0.3, size, tau)
    rise = measure.rise_time_1090(t, v, 0.1e-6, 1e-6, 0.3, 0.3 + size)
    assert rise == pytest.approx(tau * math.log(9), rel=1e-4)
    slope = measure.averaged_slope(t, v, 0.1e-6, 1e-6, 0.3, 0.3 + size)
    assert slope == pytest.approx(0.8 * abs(size) / (tau * math.log(9)), rel=1e-4)
    assert measure.overshoot(t, v, 0.1e-6, 1e-6, 0.3, 0.3 + size) == pytest.approx(0, abs=1e-12)


def second_order_step(t, t_edge, initial, size, zeta, wn):
    """Underdamped step response: its peak overshoots by exp(-pi zeta / sqrt(1 - zeta^2))."""
    x = np.clip(t - t_edge, 0, None)
    wd = wn * math.sqrt(1 - zeta**2)
    ring = np.exp(-zeta * wn * x) / math.sqrt(1 - zeta**2) * np.sin(wd * x + math.acos(zeta))
    return initial + size * (1 - ring)


@pytest.mark.parametrize("size", [0.8, -0.8])
@pytest.mark.parametrize("zeta", [0.5, 0.3])
def test_overshoot_of_a_second_order_step(size, zeta):
    t = np.linspace(0, 2e-6, 200001)
    v = second_order_step(t, 0.2e-6, 0.3, size, zeta, 2 * math.pi * 10e6)
    exact = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.overshoot(t, v, 0.2e-6, 2e-6, 0.3, 0.3 + size) == pytest.approx(exact, rel=1e-5)
    assert 0.16 < exact < 0.38


def test_overshoot_is_zero_without_a_pass():
    """A critically damped step and a ramp that stops short never pass the final level."""
    t = np.linspace(0, 1e-6, 10001)
    wn = 2 * math.pi * 10e6
    x = np.clip(t - 0.1e-6, 0, None)
    v = -0.8 * (1 - (1 + wn * x) * np.exp(-wn * x))
    assert measure.overshoot(t, v, 0.1e-6, 1e-6, 0.0, -0.8) == pytest.approx(0, abs=1e-12)
    short = np.interp(t, [0, 0.1e-6, 0.5e-6, 1e-6], [0, 0, 0.75, 0.75])
    assert measure.overshoot(t, short, 0.1e-6, 1e-6, 0.0, 0.8) == 0.0


def test_overshoot_takes_the_largest_pass_in_either_direction_of_step():
    """A step of -0.8 V that passes its final level by 40 mV, then by 16 mV, and a kick the wrong way."""
    t = np.linspace(0, 1e-6, 10001)
    corners = [0, 0.1e-6, 0.12e-6, 0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6, 1e-6]
    v = np.interp(t, corners, [0.4, 0.4, 0.45, -0.44, -0.4, -0.416, -0.4, -0.4])
    assert measure.overshoot(t, v, 0.1e-6, 1e-6, 0.4, -0.4) == pytest.approx(0.05, rel=1e-9)


def test_first_overshoot_takes_the_first_pass_only():
    """A step of -0.8 V that passes its final level by 16 mV, then by 40 mV."""
    t = np.linspace(0, 1e-6, 10001)
    corners = [0, 0.1e-6, 0.3e-6, 0.35e-6, 0.4e-6, 0.5e-6, 0.6e-6, 1e-6]
    v = np.interp(t, corners, [0.4, 0.4, -0.416, -0.39, -0.44, -0.4, -0.4, -0.4])
    assert measure.first_overshoot(t, v, 0.1e-6, 1e-6, 0.4, -0.4) == pytest.approx(0.02, rel=1e-9)
    assert measure.overshoot(t, v, 0.1e-6, 1e-6, 0.4, -0.4) == pytest.approx(0.05, rel=1e-9)


def test_first_overshoot_of_a_second_order_step():
    t = np.linspace(0, 2e-6, 200001)
    v = second_order_step(t, 0.2e-6, 0.3, 0.5, 0.4, 2 * math.pi * 10e6)
    exact = math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.4**2))
    assert measure.first_overshoot(t, v, 0.2e-6, 2e-6, 0.3, 0.8) == pytest.approx(exact, rel=1e-5)


def test_first_overshoot_is_zero_short_of_the_final_level():
    t = np.linspace(0, 1e-6, 1001)
    short = np.interp(t, [0, 0.1e-6, 0.5e-6, 1e-6], [0, 0, 0.75, 0.75])
    assert measure.first_overshoot(t, short, 0.1e-6, 1e-6, 0.0, 0.8) == 0.0


def test_rise_time_raises_on_a_missing_crossing():
    t = np.linspace(0, 1e-6, 1001)
    half = np.interp(t, [0, 0.1e-6, 0.3e-6, 1e-6], [0, 0, 0.4, 0.4])
    with pytest.raises(MeasureError, match="never 90 %"):
        measure.rise_time_1090(t, half, 0.1e-6, 1e-6, 0.0, 0.8)
    # the step given with the wrong sign
    with pytest.raises(MeasureError, match="never 10 %"):
        measure.averaged_slope(t, half, 0.1e-6, 1e-6, 0.0, -0.4)
    # the 10 % crossing before the window: a late edge
    with pytest.raises(MeasureError, match="before the window"):
        measure.rise_time_1090(t, half, 0.2e-6, 1e-6, 0.0, 0.4)


@pytest.mark.parametrize("call", [measure.rise_time_1090, measure.averaged_slope, measure.overshoot])
def test_step_figures_raise_on_an_empty_window_or_no_step(call):
    t = np.linspace(0, 1e-6, 1001)
    v = np.interp(t, [0, 0.1e-6, 0.3e-6, 1e-6], [0, 0, 0.8, 0.8])
    with pytest.raises(ValueError, match="not inside"):
        call(t, v, 0.5e-6, 0.5e-6, 0.0, 0.8)
    with pytest.raises(ValueError, match="not inside"):
        call(t, v, 0.5e-6, 0.4e-6, 0.0, 0.8)
    with pytest.raises(ValueError, match="not inside"):
        call(t, v, 0.1e-6, 1.1e-6, 0.0, 0.8)
    with pytest.raises(ValueError, match="no step"):
        call(t, v, 0.1e-6, 1e-6, 0.8, 0.8)
    for bad in (np.nan, np.inf, None, "high"):
        with pytest.raises(ValueError):
            call(t, v, 0.1e-6, 1e-6, 0.0, bad)
        with pytest.raises(ValueError):
            call(t, v, 0.1e-6, 1e-6, bad, 0.8)


@pytest.mark.parametrize("size, sr", [(-0.8, 5e6), (0.8, 2.5e6)])
def test_settling_time_of_ramp_and_tail(size, sr):
    t = np.linspace(0, 2e-6, 1001)
    v, ramp, tau = slewed_step(t, 0.1e-6, size, sr)
    exact = ramp + tau * math.log(0.1 / 0.005)
    ts = measure.settling_time(t, v, 0.1e-6, size, size)
    assert ts == pytest.approx(exact, abs=0.1e-9)
    exact_1pct = ramp + tau * math.log(0.1 / 0.01)
    ts = measure.settling_time(t, v, 0.1e-6, size, size, tolerance=0.01)
    assert ts == pytest.approx(exact_1pct, abs=0.1e-9)


def test_settling_time_in_a_window():
    t = np.linspace(0, 2e-6, 2001)
    up, ramp, tau = slewed_step(t, 0.1e-6, 0.8, 5e6)
    down, _, _ = slewed_step(t, 1.1e-6, -0.8, 5e6)
    exact = ramp + tau * math.log(20)
    assert measure.settling_time(t, up + down, 0.1e-6, 0.8, 0.8, t_end=1.1e-6) == pytest.approx(
        exact, abs=0.1e-9
    )
    assert measure.settling_time(t, up + down, 1.1e-6, 0.0, -0.8) == pytest.approx(exact, abs=0.1e-9)


def test_settling_time_raises_when_undecided():
    t = np.linspace(0, 2e-6, 2001)
    v, ramp, tau = slewed_step(t, 0.1e-6, 0.8, 1e6)
    settles_at = 0.1e-6 + ramp + tau * math.log(20)  # about 0.94 us
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(t, v, 0.1e-6, 0.8, 0.8, t_end=0.8e-6)
    # settled, but for less than the last 10 % of the window
    with pytest.raises(MeasureError, match="10 %"):
        measure.settling_time(t, v, 0.1e-6, 0.8, 0.8, t_end=settles_at + 0.05e-6)
    # a ringing output that leaves the band at the very end
    ring = 0.8 + np.where(t > 1.9e-6, 0.01, 0.0)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(t, ring, 0.1e-6, 0.8, 0.8)


def test_settling_time_is_zero_inside_the_band():
    t = np.linspace(0, 1e-6, 101)
    assert measure.settling_time(t, np.full(t.size, 0.801), 0.1e-6, 0.8, 0.8) == 0.0


def test_find_steps_two_levels():
    t = np.linspace(0, 2.2e-6, 2201)
    vin = np.interp(t, [0, 0.2e-6, 0.201e-6, 1.2e-6, 1.201e-6, 2.2e-6], [-0.4, -0.4, 0.4, 0.4, -0.4, -0.4])
    times, signs = measure.find_steps(t, vin)
    np.testing.assert_allclose(times, [0.2005e-6, 1.2005e-6], atol=1e-15)
    assert list(signs) == [1, -1]
    first = measure.steps(t, vin)[0]
    assert (first.before, first.after) == pytest.approx((-0.4, 0.4))
    assert first.leave == pytest.approx(0.2e-6) and first.arrive == pytest.approx(0.201e-6)


def test_find_steps_falling_first_and_three_levels():
    t = np.linspace(0, 5e-6, 5001)
    corners = [0, 1e-6, 1.01e-6, 2e-6, 2.01e-6, 3e-6, 3.01e-6, 4e-6, 4.01e-6, 5e-6]
    levels = [0, 0, -0.8, -0.8, 0, 0, 0.8, 0.8, 0, 0]
    times, signs = measure.find_steps(t, np.interp(t, corners, levels))
    np.testing.assert_allclose(times, [1.005e-6, 2.005e-6, 3.005e-6, 4.005e-6], atol=1e-15)
    assert list(signs) == [-1, 1, 1, -1]


def test_find_steps_raises_without_a_step():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="constant"):
        measure.find_steps(t, np.full(t.size, 0.6))
    with pytest.raises(MeasureError):
        measure.find_steps(t, np.sin(2 * np.pi * 3e6 * t))


def test_step_windows_end_where_the_input_leaves_its_level():
    t = np.linspace(0, 2.2e-6, 2201)
    vin = np.interp(t, [0, 0.2e-6, 0.201e-6, 1.2e-6, 1.201e-6, 2.2e-6], [-0.4, -0.4, 0.4, 0.4, -0.4, -0.4])
    windows = measure.step_windows(t, measure.steps(t, vin))
    (b0, b1), (a0, a1) = windows[0]
    assert (b0, b1, a0, a1) == pytest.approx((0, 0.2e-6, 0.2005e-6, 1.2e-6))
    (b0, b1), (a0, a1) = windows[1]
    assert (b0, b1, a0, a1) == pytest.approx((0.2005e-6, 1.2e-6, 1.2005e-6, 2.2e-6))
    assert measure.tail_mean(t, vin, *windows[0][0]) == pytest.approx(-0.4)
    assert measure.tail_mean(t, vin, *windows[0][1]) == pytest.approx(0.4)


def test_window_mean_is_a_time_average():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 2.0])
    assert measure.window_mean(t, v, 0, 3) == pytest.approx((1 + 4) / 3)
    assert measure.window_mean(t, v, 0.5, 1.5) == pytest.approx((0.5 * 1.5 + 0.5 * 2) / 1)
    assert measure.tail_mean(t, v, 0, 3, fraction=0.5) == pytest.approx(2.0)


def supply_bump(t, rise_start, rise_end, fall_end, idle=100e-6, peak=400e-6):
    """A supply current that ramps from idle to peak and back."""
    return np.interp(t, [0, rise_start, rise_end, fall_end, t[-1]], [idle, idle, peak, idle, idle])


@pytest.mark.parametrize("t", [np.linspace(0, 1e-6, 501), np.linspace(0, 1e-6, 10001)])
def test_onset_time_of_a_ramp(t):
    """100 uA to 400 uA from 210 ns to 240 ns: 90 % of the rise at 237 ns."""
    i = supply_bump(t, 210e-9, 240e-9, 320e-9)
    assert measure.onset_time(t, i, 200.5e-9, 100e-6) == pytest.approx(36.5e-9, abs=1e-15)
    assert measure.onset_time(t, i, 200.5e-9, 100e-6, fraction=0.5) == pytest.approx(24.5e-9, abs=1e-15)
    # the baseline counts: from zero, 90 % of 400 uA is reached at 236 ns
    assert measure.onset_time(t, i, 200.5e-9, 0.0) == pytest.approx(35.5e-9, abs=1e-15)


def test_onset_time_in_a_window():
    t = np.linspace(0, 2e-6, 2001)
    i = supply_bump(t, 210e-9, 220e-9, 300e-9) + supply_bump(t, 1210e-9, 1240e-9, 1320e-9, 0.0, 600e-6)
    assert measure.onset_time(t, i, 200.5e-9, 100e-6, t_end=1.2e-6) == pytest.approx(18.5e-9, abs=1e-15)
    # 600 uA above the baseline: 90 % at 1237 ns
    assert measure.onset_time(t, i, 1200.5e-9, 100e-6) == pytest.approx(36.5e-9, abs=1e-15)


def test_onset_time_is_zero_above_the_level():
    t = np.linspace(0, 1e-6, 101)
    i = supply_bump(t, 0.1e-6, 0.2e-6, 0.8e-6)
    assert measure.onset_time(t, i, 0.3e-6, 100e-6) == 0.0


def test_onset_time_raises_without_a_rise():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.onset_time(t, np.full(t.size, 100e-6), 0.2e-6, 100e-6)
    falling = supply_bump(t, 0.3e-6, 0.4e-6, 0.6e-6, 100e-6, 50e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.onset_time(t, falling, 0.2e-6, 100e-6)
    with pytest.raises(ValueError, match="fraction"):
        measure.onset_time(t, supply_bump(t, 0.3e-6, 0.4e-6, 0.6e-6), 0.2e-6, 100e-6, fraction=0)


def test_window_max_is_interpolated_at_the_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 4.0, 2.0, 0.0])
    assert measure.window_max(t, v, 0, 3) == pytest.approx(4.0)
    assert measure.window_max(t, v, 1.5, 2.5) == pytest.approx(3.0)
    assert measure.window_max(t, v, 0.25, 0.5) == pytest.approx(2.0)


# ------------------------------------------------------ bad inputs raise

GOOD_T = np.linspace(0, 1e-6, 11)
GOOD_V = np.linspace(0, 1, 11)
GOOD_F = np.logspace(3, 8, 11)
GOOD_L = poles(GOOD_F, 1000, 1e4)

CALLS = {
    "crossover": lambda t, v: measure.crossover(t, v),
    "phase_margin": lambda t, v: measure.phase_margin(t, v),
    "slew_rate": lambda t, v: measure.slew_rate(t, v, 0, 1e-6, 1.0),
    "settling_time": lambda t, v: measure.settling_time(t, v, 0, 1.0, 1.0),
    "find_steps": lambda t, v: measure.find_steps(t, v),
    "window_mean": lambda t, v: measure.window_mean(t, v, 0, 1e-6),
    "window_max": lambda t, v: measure.window_max(t, v, 0, 1e-6),
    "onset_time": lambda t, v: measure.onset_time(t, v, 0, -1.0),
    "rise_time_1090": lambda t, v: measure.rise_time_1090(t, v, 0, 1e-6, -0.5, 1.0),
    "averaged_slope": lambda t, v: measure.averaged_slope(t, v, 0, 1e-6, -0.5, 1.0),
    "overshoot": lambda t, v: measure.overshoot(t, v, 0, 1e-6, -0.5, 1.0),
}


def bad_inputs(name):
    loop = name in ("crossover", "phase_margin")
    x = GOOD_F if loop else GOOD_T
    y = GOOD_L if loop else GOOD_V
    nan_y = y.copy()
    nan_y[4] = np.nan
    nan_x = x.copy()
    nan_x[3] = np.nan
    return {
        "nan in values": (x, nan_y),
        "nan in abscissa": (nan_x, y),
        "inf in values": (x, np.where(np.arange(x.size) == 5, np.inf, y)),
        "empty": (x[:0], y[:0]),
        "mismatched": (x, y[:-1]),
        "two-dimensional": (x, np.vstack([y, y])),
    }


@pytest.mark.parametrize("name", list(CALLS))
@pytest.mark.parametrize(
    "case", ["nan in values", "nan in abscissa", "inf in values", "empty", "mismatched", "two-dimensional"]
)
def test_bad_input_raises(name, case):
    x, y = bad_inputs(name)[case]
    with pytest.raises(ValueError):
        CALLS[name](x, y)


def test_time_going_backwards_raises():
    with pytest.raises(ValueError, match="decrease"):
        measure.slew_rate(GOOD_T[::-1], GOOD_V, 0, 1e-6, 1.0)


# -------------------------------------------------------------- corners


def test_corner_order_is_fixed():
    assert CORNERS == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


@pytest.mark.parametrize(
    "sense, bounds, expected",
    [
        ("min", {}, ("ss_hot", 52.0)),
        ("max", {}, ("ff_cold", 71.0)),
        ("both", {"lo": 55.0, "hi": 70.0}, ("ss_hot", 52.0)),  # 3 below lo, 1 above hi
        ("both", {"lo": 50.0, "hi": 72.0}, ("ff_cold", 71.0)),  # all inside, 1 from hi
    ],
)
def test_worst_is_the_same_in_either_order(sense, bounds, expected):
    values = {"tt": 60.0, "ss_cold": 54.0, "ss_hot": 52.0, "ff_cold": 71.0, "ff_hot": 66.0}
    forward = worst(values, sense, **bounds)
    backward = worst(dict(reversed(list(values.items()))), sense, **bounds)
    assert forward == backward == expected


@pytest.mark.parametrize("sense", ["min", "max"])
def test_ties_follow_the_corner_list(sense):
    values = {"ff_hot": 5.0, "ss_hot": 5.0, "tt": 7.0 if sense == "min" else 3.0, "ss_cold": 5.0}
    assert worst(values, sense) == ("ss_cold", 5.0)
    assert worst(dict(reversed(list(values.items()))), sense) == ("ss_cold", 5.0)


def test_both_ties_on_margin_follow_the_corner_list():
    values = {"ff_hot": 69.0, "tt": 56.0}  # each 1 from a bound
    assert worst(values, "both", lo=55.0, hi=70.0) == ("tt", 56.0)
    assert worst({"tt": 56.0, "ff_hot": 69.0}, "both", lo=55.0, hi=70.0) == ("tt", 56.0)


def test_suffixed_corners_keep_their_names_and_order():
    values = {"tt/s12": 1.0, "tt/s2": 1.0, "ss_cold": 1.0, "tt": 1.0}
    assert worst(values, "max") == ("tt", 1.0)
    del values["tt"]
    assert worst(values, "max") == ("tt/s2", 1.0)
    assert worst({"tt/s12": 2.0, "tt/s2": 1.0}, "max") == ("tt/s12", 2.0)
    assert corner_key("tt/s2") < corner_key("tt/s12") < corner_key("ss_cold")


def test_sample_labels_rank_as_suffixed_corners():
    values = {"tt sample 12": 0.43, "tt sample 2": 0.41, "tt sample 3": 0.43}
    assert worst(values, "max") == ("tt sample 3", 0.43)
    assert worst(dict(reversed(list(values.items()))), "max") == ("tt sample 3", 0.43)
    assert worst(values, "min") == ("tt sample 2", 0.41)
    assert corner_key("tt sample 2") < corner_key("tt sample 12") < corner_key("ss_cold")
    with pytest.raises(CornerError, match="unknown corner"):
        worst({"nokit sample 1": 1.0}, "max")


def test_worst_raises_on_bad_input():
    with pytest.raises(CornerError):
        worst({}, "min")
    with pytest.raises(CornerError, match="unknown corner"):
        worst({"tt": 1.0, "xx_warm": 2.0}, "min")
    with pytest.raises(CornerError):
        worst({"tt": float("nan")}, "min")
    with pytest.raises(CornerError):
        worst({"tt": 1.0}, "lower")
    with pytest.raises(CornerError):
        worst({"tt": 1.0}, "both", lo=1.0)
    with pytest.raises(CornerError):
        worst({"tt": 1.0}, "both", lo=2.0, hi=1.0)


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "pm_dm,tt,61.5,deg,schematic\n"
        "pm_dm,ss_cold,57.25,deg,schematic\n"
        "offset,tt/s12,-1.5e-3,mV,schematic\n"
    )
    rows = read_values(path)
    assert rows == [
        Row("pm_dm", "tt", 61.5, "deg", "schematic"),
        Row("pm_dm", "ss_cold", 57.25, "deg", "schematic"),
        Row("offset", "tt/s12", -1.5e-3, "mV", "schematic"),
    ]
    assert worst(values_of(rows, "pm_dm"), "min") == ("ss_cold", 57.25)
    assert values_of(rows, "offset") == {"tt/s12": -1.5e-3}
    with pytest.raises(ValuesFileError):
        values_of(rows, "ugb")


@pytest.mark.parametrize(
    "text, message",
    [
        ("row,where,value,unit\npm_dm,tt,61.5,deg\n", "netlist"),
        ("row,value,unit,netlist\npm_dm,61.5,deg,schematic\n", "where"),
        ("row,where,value,unit,netlist\npm_dm,tt,sixty,deg,schematic\n", "not a number"),
        ("row,where,value,unit,netlist\npm_dm,tt,,deg,schematic\n", "not a number"),
        ("row,where,value,unit,netlist\npm_dm,tt,nan,deg,schematic\n", "finite"),
        ("row,where,value,unit,netlist\npm_dm,tt,61.5\n", "too few"),
        ("", "empty"),
    ],
)
def test_read_values_raises(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValuesFileError, match=message):
        read_values(path)


def test_read_values_missing_file_raises(tmp_path):
    with pytest.raises(ValuesFileError, match="no such"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_inverting_settling_of_a_single_pole_step(sign):
    from kudzu.measure import inverting_settling

    tau = 10e-9
    time = np.linspace(0.0, 2e-6, 200001)
    vin = np.where(time < 1e-6, 0.0, 0.4 * sign)
    vout = np.where(time < 1e-6, 0.0, -0.4 * sign * (1.0 - np.exp(-(time - 1e-6) / tau)))
    ts = inverting_settling(time, vin, vout, (0.0, 0.99e-6), 1e-6, 2e-6)
    assert ts == pytest.approx(tau * np.log(200.0), rel=1e-3)


@pytest.mark.parametrize("first", [1, -1])
def test_settling_by_sign_keeps_each_sign_apart(first):
    from kudzu.measure import settling_by_sign

    # steps of both signs, the one after the first edge twice as slow
    taus = {first: 20e-9, -first: 10e-9}
    time = np.linspace(0.0, 3e-6, 300001)
    level = 0.4 * first
    vin = np.where(time < 1e-6, -level, np.where(time < 2e-6, level, -level))
    after_first = -level + 2 * level * (1.0 - np.exp(-np.clip(time - 1e-6, 0, None) / taus[first]))
    after_second = level - 2 * level * (1.0 - np.exp(-np.clip(time - 2e-6, 0, None) / taus[-first]))
    vout = -np.where(time < 2e-6, after_first, after_second)
    found = settling_by_sign(time, vin, vout)
    assert found[first] == pytest.approx(taus[first] * np.log(200.0), rel=1e-3)
    assert found[-first] == pytest.approx(taus[-first] * np.log(200.0), rel=1e-3)


def test_first_overshoot_of_steps_takes_the_larger_step():
    from kudzu.measure import first_overshoot_of_steps

    # an inverting loop that passes its final level by 2 % after the first edge and by 5 % after the second
    time = np.linspace(0.0, 3e-6, 30001)
    vin = np.where(time < 1e-6, -0.4, np.where(time < 2e-6, 0.4, -0.4))
    vout = np.interp(time, [0, 1e-6, 1.05e-6, 1.1e-6, 2e-6, 2.05e-6, 2.1e-6, 3e-6],
                     [0.4, 0.4, -0.416, -0.4, -0.4, 0.44, 0.4, 0.4])
    assert first_overshoot_of_steps(time, vin, vout) == pytest.approx(0.05, rel=1e-6)


def test_inverting_settling_refuses_an_output_that_moves_the_wrong_way():
    from kudzu.measure import inverting_settling

    time = np.linspace(0.0, 2e-6, 2001)
    vin = np.where(time < 1e-6, 0.0, 0.4)
    with pytest.raises(ValueError, match="does not follow the input"):
        inverting_settling(time, vin, vin.copy(), (0.0, 0.99e-6), 1e-6, 2e-6)


# ------------------------------------------------------------ harmonics

F0 = 1e6


def tone(time, hd3_dbc, amplitude=0.4, hd2_dbc=-90.0, hd5_dbc=-80.0):
    """A 1 MHz tone with its second, third and fifth harmonics at known levels, after a start-up kick."""
    w = 2 * np.pi * F0 * time
    wave = amplitude * np.sin(w)
    wave += amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * w + 0.3)
    wave += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * w + 1.1)
    wave += amplitude * 10 ** (hd5_dbc / 20) * np.sin(5 * w - 0.7)
    return 0.6 + wave + 0.2 * np.exp(-time / 0.1e-6) * np.sin(2 * np.pi * 37e6 * time)


def uneven_time(end, seed=5):
    """Time points 0.1 to 1.5 ns apart, as a simulator's, ending exactly at end."""
    steps = np.random.default_rng(seed).uniform(0.1e-9, 1.5e-9, int(end / 0.4e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < end]
    return np.append(time, end)


@pytest.mark.parametrize("level", [-60.0, -100.0])
@pytest.mark.parametrize("grid", ["even", "uneven"])
def test_harmonic_dbc_reads_back_a_known_third(level, grid):
    print(f"HD3 of a tone at {level} dBc on an {grid} grid")
    time = np.linspace(0, 12e-6, 12001) if grid == "even" else uneven_time(12e-6)
    found = measure.harmonic_dbc(time, tone(time, level), F0, 8, settle=4e-6)
    assert found == pytest.approx(level, abs=0.1)


def test_harmonics_keep_each_order_apart():
    print("amplitudes of orders 1, 2, 3 and 5 on an uneven grid")
    time = uneven_time(12e-6)
    found = measure.harmonics(time, tone(time, -60.0), F0, 8, 4e-6, (1, 2, 3, 5, 7))
    assert found[1] == pytest.approx(0.4, rel=1e-5)
    assert found[2] == pytest.approx(0.4 * 10 ** (-90 / 20), rel=1e-3)
    assert found[3] == pytest.approx(0.4e-3, rel=1e-4)
    assert found[5] == pytest.approx(0.4e-4, rel=1e-3)
    assert found[7] < 0.4e-9


def test_harmonics_dbc_reads_every_order_from_one_record():
    print("the fundamental and HD2, HD3 and HD5 in dBc from one call, on an uneven grid")
    time = uneven_time(12e-6)
    fundamental, levels = measure.harmonics_dbc(time, tone(time, -60.0), F0, 8, 4e-6, (3, 2, 5))
    assert fundamental == pytest.approx(0.4, rel=1e-5)
    assert list(levels) == [3, 2, 5]
    assert levels[3] == pytest.approx(-60.0, abs=0.01)
    assert levels[2] == pytest.approx(-90.0, abs=0.1)
    assert levels[5] == pytest.approx(-80.0, abs=0.1)


def test_harmonics_take_the_last_whole_periods():
    print("a third harmonic that stops before the last 8 periods is not seen")
    time = np.linspace(0, 12e-6, 12001)
    wave = 0.4 * np.sin(2 * np.pi * F0 * time) + np.where(time < 3.9e-6, 0.01, 0.0) * np.sin(6 * np.pi * F0 * time)
    assert measure.harmonic_dbc(time, wave, F0, 8, settle=4e-6) < -200

    # nine periods hold 0.9 of a period of it: 0.01 x 0.9 / 9 against 0.4
    assert measure.harmonic_dbc(time, wave, F0, 9) == pytest.approx(20 * math.log10(1e-3 / 0.4), abs=0.2)


def test_harmonics_fail_on_too_few_periods():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasureError, match="too short"):
        measure.harmonic_dbc(time, tone(time, -60.0), F0, 8, settle=4e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.harmonic_dbc(time, tone(time, -60.0), F0, 11)


def test_harmonics_fail_on_a_coarse_record():
    time = np.linspace(0, 12e-6, 601)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.harmonic_dbc(time, tone(time, -60.0), F0, 8, settle=4e-6)


def test_harmonic_dbc_fails_without_a_fundamental():
    time = np.linspace(0, 12e-6, 12001)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.harmonic_dbc(time, np.full(time.size, 0.6), F0, 8)


def garbled(kind):
    time = np.linspace(0, 12e-6, 12001)
    wave = tone(time, -60.0)
    if kind == "nan":
        wave[6000] = np.nan
    elif kind == "mismatched":
        wave = wave[:-1]
    elif kind == "backwards":
        time = time[::-1]
    elif kind == "empty":
        time, wave = time[:0], wave[:0]
    return time, wave


@pytest.mark.parametrize("kind", ["nan", "mismatched", "backwards", "empty"])
def test_harmonics_fail_on_a_garbled_record(kind):
    time, wave = garbled(kind)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(time, wave, F0, 8)


@pytest.mark.parametrize("f0, periods", [(0.0, 8), (-1e6, 8), (F0, 0), (F0, 2.5), (F0, True)])
def test_harmonics_fail_on_bad_arguments(f0, periods):
    time = np.linspace(0, 12e-6, 12001)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(time, tone(time, -60.0), f0, periods)
