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
from kudzu.raw import read_raw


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


def test_cm_loop_gain_inverts_the_closed_loop():
    a0, p1, p2 = 100.0, 100e3, 5e6
    f = freqs()
    t = poles(f, a0, p1, p2)
    h = t / (1 + t)  # sense = A (vcm - sense)
    np.testing.assert_allclose(measure.cm_loop_gain(h), t, rtol=1e-9)
    fc_exact = exact_crossover(lambda x: poles(np.array([x]), a0, p1, p2)[0], 1e6, 1e8)
    pm_exact = 180 - math.degrees(math.atan(fc_exact / p1) + math.atan(fc_exact / p2))
    fc, pm = measure.phase_margin(f, measure.cm_loop_gain(h))
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    with pytest.raises(ValueError):
        measure.cm_loop_gain(np.array([0.5, 1.0]))


def rhp_loop(f, a0, p1, *pole_hz):
    """T = a0 / ((j f/p1 - 1) prod(1 + j f / p)): one right-half-plane pole, T(0) = -a0."""
    return poles(f, a0, *pole_hz) / (1j * f / p1 - 1)


def test_cm_loop_gain_with_k_zero_is_the_old_formula():
    f = freqs()
    h = poles(f, 0.9, 1e3, 1e6) * np.exp(0.3j)
    old = h / (1 - h)
    np.testing.assert_array_equal(measure.cm_loop_gain(h), old)
    np.testing.assert_array_equal(measure.cm_loop_gain(h, 0.0), old)
    np.testing.assert_array_equal(measure.cm_loop_gain(h, np.zeros(f.size)), old)
    np.testing.assert_array_equal(measure.cm_loop_gain(h, 0j), old)


def common_mode_pair(f, gd, gc, z, z_out):
    """H, ycm_vcm and ycm_both of a pair y = gd (vcm - s) + gc (vcm + s)/2.

    z is the forward gain from y to the sense node s, z_out the one from y
    to the output common mode; ycm_vcm and ycm_both hold s at AC ground and
    at vcm, and the return ratio of the sense loop is z (gd - gc/2).
    """
    h = z * (gd + gc / 2) / (1 + z * (gd - gc / 2))
    ycm_vcm = z_out * (gd + gc / 2)
    ycm_both = z_out * gc
    return h, ycm_vcm, ycm_both, z * (gd - gc / 2)


def test_cm_loop_gain_recovers_the_loop_of_a_pair_with_common_mode_gain():
    f = freqs()
    gd = 2e-3
    gc = 0.02 * gd
    z = poles(f, 5e4, 100e3, 5e6)  # ohms: T(0) = 5e4 (gd - gc/2) = 99
    z_out = 0.8 * z * (1 + 1j * f / 50e6)  # another forward gain to the output
    h, ycm_vcm, ycm_both, t = common_mode_pair(f, gd, gc, z, z_out)
    k = measure.cm_gain_ratio(ycm_vcm, ycm_both)
    np.testing.assert_allclose(k, gc / (gd + gc / 2), rtol=1e-13)
    np.testing.assert_allclose(measure.cm_loop_gain(h, k), t, rtol=1e-12)
    # a scalar k gives the same, and so does a complex one of zero imaginary part
    np.testing.assert_allclose(measure.cm_loop_gain(h, gc / (gd + gc / 2)), t, rtol=1e-12)
    np.testing.assert_allclose(measure.cm_loop_gain(h, complex(gc / (gd + gc / 2))), t, rtol=1e-12)
    # the old formula, blind to gc, sees H(0) > 1 and gets the wrong sign at DC
    assert measure.cm_loop_gain(h)[0].real < 0 < t[0].real
    fc_exact = exact_crossover(lambda x: 99 / ((1 + 1j * x / 100e3) * (1 + 1j * x / 5e6)), 1e6, 1e8)
    pm_exact = 180 - math.degrees(math.atan(fc_exact / 100e3) + math.atan(fc_exact / 5e6))
    fc, pm = measure.phase_margin(f, measure.cm_loop_gain(h, k))
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)


def test_cm_loop_gain_takes_a_complex_k_array():
    f = freqs()
    t = rhp_loop(f, 500, 10e3, 5e6)
    k = 0.02 * (1 + 1j * f / 1e6) / (1 + 1j * f / 3e6)
    h = t / (1 - k) / (1 + t)  # H (1 - k) = T / (1 + T)
    np.testing.assert_allclose(measure.cm_loop_gain(h, k), t, rtol=1e-10)


def test_rest_unstable_loop_margin_from_the_principal_angle():
    """T = 500 / ((s/p1 - 1)(1 + s/p2)): T(0) = -500, one right-half-plane pole.

    arg T = -180 + atan(f/p1) - atan(f/p2) deg, in (-180, 0), so the margin
    is PM = atan(f_c/p1) - atan(f_c/p2).
    """
    a0, p1, p2 = 500.0, 1e3, 300e3
    f = freqs()
    t = rhp_loop(f, a0, p1, p2)
    fc_exact = exact_crossover(lambda x: rhp_loop(np.array([x]), a0, p1, p2)[0], 1e5, 1e7)
    pm_exact = math.degrees(math.atan(fc_exact / p1) - math.atan(fc_exact / p2))
    fc, pm = measure.phase_margin(f, t, rest_unstable=True)
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert 35 < pm_exact < 50
    with pytest.raises(MeasureError, match="positive real"):
        measure.phase_margin(f, t)


def test_rest_unstable_loop_with_phase_past_minus_180_has_a_negative_margin():
    """Three more poles take arg T below -180 deg at f_c: PM = atan(f_c/p1) - 3 atan(f_c/p2) < 0."""
    a0, p1, p2 = 500.0, 1e3, 200e3
    f = freqs()
    t = rhp_loop(f, a0, p1, p2, p2, p2)
    fc_exact = exact_crossover(lambda x: rhp_loop(np.array([x]), a0, p1, p2, p2, p2)[0], 1e5, 1e7)
    pm_exact = math.degrees(math.atan(fc_exact / p1) - 3 * math.atan(fc_exact / p2))
    fc, pm = measure.phase_margin(f, t, rest_unstable=True)
    assert -90 < pm_exact < -10
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)


def test_rest_unstable_phase_is_interpolated_across_plus_minus_180():
    """arg T goes from 179 to -179 deg between the two points around f_c.

    |T| = 2 and 0.25 put f_c one third of the way (in log f), where the
    phase is 179 + 2/3 deg: PM = 359 + 2/3, that is -1/3 deg.
    """
    f = np.array([1.0, 10.0, 100.0])
    t = np.array([-500.0, 2 * np.exp(1j * np.radians(179)), 0.25 * np.exp(-1j * np.radians(179))])
    fc, pm = measure.phase_margin(f, t, rest_unstable=True)
    assert fc == pytest.approx(10 * 10 ** (1 / 3), rel=1e-12)
    assert pm == pytest.approx(-1 / 3, abs=1e-9)


def test_rest_unstable_margin_is_in_the_principal_range():
    """|T| = 2 and 0.5 put f_c half way between 10 and 100 Hz, at the mean of the two phases."""
    f = np.array([1.0, 10.0, 100.0])

    def loop(phase1, phase2):
        return np.array([-500.0, 2 * np.exp(1j * np.radians(phase1)), 0.5 * np.exp(1j * np.radians(phase2))])

    for phase1, phase2, expected in (
        (1, -1, 180.0),  # arg T(f_c) = 0: PM = 180 stays 180
        (179, -179, 0.0),  # arg T(f_c) = 180: PM = 360, that is 0
        (-170, -176, 7.0),  # arg T(f_c) = -173
        (170, 176, -7.0),  # arg T(f_c) = 173: PM = 353, that is -7
    ):
        fc, pm = measure.phase_margin(f, loop(phase1, phase2), rest_unstable=True)
        assert fc == pytest.approx(10 * math.sqrt(10), rel=1e-12)
        assert pm == pytest.approx(expected, abs=1e-9)
        assert -180 < pm <= 180


def test_rest_unstable_on_a_positive_dc_loop_raises():
    f = freqs()
    with pytest.raises(MeasureError, match="not negative real"):
        measure.phase_margin(f, poles(f, 1000, 10e3), rest_unstable=True)
    with pytest.raises(MeasureError, match="not negative real"):
        measure.phase_margin(f, poles(f, 1e4, 1e3, 10e6), rest_unstable=True)


def test_sign_flipped_stable_loop_fails_under_rest_unstable():
    """-T of a stable two-pole loop: PM = arg T(f_c) of the true loop, negative."""
    a0, p1, p2 = 1e4, 1e3, 10e6
    f = freqs()
    fc_exact = exact_crossover(lambda x: poles(np.array([x]), a0, p1, p2)[0], 1e6, 1e9)
    true_arg = -math.degrees(math.atan(fc_exact / p1) + math.atan(fc_exact / p2))
    fc, pm = measure.phase_margin(f, -poles(f, a0, p1, p2), rest_unstable=True)
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(true_arg, abs=0.05)
    assert pm < 0
    _, pm_true = measure.phase_margin(f, poles(f, a0, p1, p2))
    assert pm == pytest.approx(pm_true - 180, abs=1e-9)


def test_rest_unstable_must_be_a_flag():
    f = freqs()
    with pytest.raises(TypeError):
        measure.phase_margin(f, -poles(f, 1000, 10e3), rest_unstable="yes")


def test_common_mode_case_simulated_by_ngspice(cases):
    """loop.raw: a single-pole tdm, and a common-mode loop whose rest is unstable.

    The pair has gc/gd = 0.02 with gd - gc/2 = 1, so k = 0.02/1.01 and the
    return ratio is the forward path Z = 500 / ((s/10 kHz - 1)(1 + s/5 MHz)).
    """
    plot = read_raw(cases / "loop.raw")
    f = plot["frequency"]
    np.testing.assert_allclose(plot["tdm"], poles(f, 1000, 10e3), rtol=1e-6)
    k = measure.cm_gain_ratio(plot["ycm_vcm"], plot["ycm_both"])
    np.testing.assert_allclose(k, 0.02 / 1.01, rtol=1e-9)
    t_cm = rhp_loop(f, 500, 10e3, 5e6)
    np.testing.assert_allclose(measure.cm_loop_gain(plot["hcm"], k), t_cm, rtol=1e-6)
    fc_exact = exact_crossover(lambda x: rhp_loop(np.array([x]), 500, 10e3, 5e6)[0], 1e6, 1e8)
    pm_exact = math.degrees(math.atan(fc_exact / 10e3) - math.atan(fc_exact / 5e6))
    fc, pm = measure.phase_margin(f, measure.cm_loop_gain(plot["hcm"], k), rest_unstable=True)
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)


def test_common_mode_case_with_a_stable_rest_simulated_by_ngspice(cases):
    """loop_nocross.raw: the same pair around Z = 100 / ((1 + s/100 kHz)(1 + s/5 MHz))."""
    plot = read_raw(cases / "loop_nocross.raw")
    f = plot["frequency"]
    k = measure.cm_gain_ratio(plot["ycm_vcm"], plot["ycm_both"])
    np.testing.assert_allclose(k, 0.02 / 1.01, rtol=1e-9)
    t_cm = poles(f, 100, 100e3, 5e6)
    np.testing.assert_allclose(measure.cm_loop_gain(plot["hcm"], k), t_cm, rtol=1e-6)
    fc_exact = exact_crossover(lambda x: poles(np.array([x]), 100, 100e3, 5e6)[0], 1e6, 1e8)
    fc, pm = measure.phase_margin(f, measure.cm_loop_gain(plot["hcm"], k))
    assert fc == pytest.approx(fc_exact, rel=1e-3)
    assert pm == pytest.approx(
        180 - math.degrees(math.atan(fc_exact / 100e3) + math.atan(fc_exact / 5e6)), abs=0.05
    )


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
    "phase_margin_rest_unstable": lambda t, v: measure.phase_margin(t, -v, rest_unstable=True),
    "slew_rate": lambda t, v: measure.slew_rate(t, v, 0, 1e-6, 1.0),
    "settling_time": lambda t, v: measure.settling_time(t, v, 0, 1.0, 1.0),
    "find_steps": lambda t, v: measure.find_steps(t, v),
    "window_mean": lambda t, v: measure.window_mean(t, v, 0, 1e-6),
    "window_max": lambda t, v: measure.window_max(t, v, 0, 1e-6),
    "onset_time": lambda t, v: measure.onset_time(t, v, 0, -1.0),
}


def bad_inputs(name):
    loop = name in ("crossover", "phase_margin", "phase_margin_rest_unstable")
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


def test_cm_loop_gain_bad_input_raises():
    for bad in (np.array([]), np.array([0.5, np.nan]), np.array([[0.5]])):
        with pytest.raises(ValueError):
            measure.cm_loop_gain(bad)
    h = np.array([0.5, 0.6, 2.0])
    for bad_k in (np.nan, np.inf, complex(0, np.inf), "k", None, np.array([0.1, 0.2]),
                  np.array([0.1, np.nan, 0.2]), np.zeros((3, 1)), np.array([])):
        with pytest.raises(ValueError):
            measure.cm_loop_gain(h, bad_k)
    # H (1 - k) = 1 exactly: 2 (1 - 0.5)
    with pytest.raises(ValueError, match="infinite"):
        measure.cm_loop_gain(h, 0.5)
    with pytest.raises(ValueError, match="infinite"):
        measure.cm_loop_gain(h, np.array([0.0, 0.0, 0.5]))


def test_cm_gain_ratio_bad_input_raises():
    good = np.array([1.0, 2.0 + 1j])
    for alone, both in (
        (good, good[:1]),
        (np.array([1.0, np.nan]), good),
        (good, np.array([0.1, np.inf])),
        (np.array([]), np.array([])),
        (np.array([[1.0, 2.0]]), np.array([[0.1, 0.2]])),
    ):
        with pytest.raises(ValueError):
            measure.cm_gain_ratio(alone, both)
    with pytest.raises(ValueError, match="ycm_vcm = 0"):
        measure.cm_gain_ratio(np.array([1.0, 0.0]), np.array([0.1, 0.1]))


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


def test_inverting_settling_refuses_an_output_that_moves_the_wrong_way():
    from kudzu.measure import inverting_settling

    time = np.linspace(0.0, 2e-6, 2001)
    vin = np.where(time < 1e-6, 0.0, 0.4)
    with pytest.raises(ValueError, match="does not follow the input"):
        inverting_settling(time, vin, vin.copy(), (0.0, 0.99e-6), 1e-6, 2e-6)
