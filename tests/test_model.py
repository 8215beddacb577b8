"""Tests of the behavioural model."""

import json
import math
from dataclasses import asdict, fields, replace

import numpy as np
import pytest

from conftest import run_command_bench
from kudzu import measure, model

# A loop with one dominant pole: the Miller integrator, a fast output stage, no boost
DOMINANT = model.Parameters(
    offset=0.0, gm1=100e-6, tail=1.0, pair_bend=0.0, g1=1e-9, c1=1e-15, cc=1e-12, rz=100.0, gm2=10e-3,
    iq2=10e-3, g2=1e-9, k30=0.0, k21=0.0, k12=0.0, k03=0.0, k05=0.0, gate_span=1.0, output_span=1.0,
    c2=1e-15, cin=1e-15, dead_zone=10.0, boost_gain=1e-9, clamp=1e-12, tail_share=0.0,
    load_share=0.0, o1_share=0.0, supply_share=1.0, clamp_overshoot=1.0, replica_lag=1e-9,
    replica_range=0.2, rise=1e-9, fall=1e-9, release=1e-12, gcm=1e-4, tcm=1e-9,
    idle=400e-6, noise_white=10e-9, noise_corner=1e5,
)
NETWORK = model.Network()


def settling(m, levels):
    """Settling times of a stepped run, ns, by the sign of each input step."""
    t = np.arange(0.0, 1.5e-6, 0.2e-9)
    vid, vod, _ = model.step_response(m, (0.2e-6, 0.8e-6), levels, 1.5e-6, t)
    return {sign: ts * 1e9 for sign, ts in measure.settling_by_sign(t, vid, vod).items()}


# Known answers

@pytest.mark.parametrize("levels", [(-0.01, 0.01, -0.01), (0.01, -0.01, 0.01)])
def test_single_pole_settles_in_tau_ln_200(levels):
    print("settling of a single-pole loop, both signs")
    tau = DOMINANT.cc / (DOMINANT.gm1 * NETWORK.rs / (NETWORK.rs + NETWORK.rf))
    found = settling(model.Model(DOMINANT, NETWORK), levels)
    for sign in (1, -1):
        assert found[sign] == pytest.approx(tau * math.log(200) * 1e9, rel=0.03)


@pytest.mark.parametrize("levels", [(-0.4, 0.4, -0.4), (0.4, -0.4, 0.4)])
def test_slew_ramp_has_the_tail_over_cc_slope(levels):
    print("slew-limited ramp, both signs")
    params = replace(DOMINANT, tail=2e-6)
    t = np.arange(0.0, 1.5e-6, 0.2e-9)
    vid, vod, _ = model.step_response(model.Model(params, NETWORK), (0.2e-6, 0.8e-6), levels, 1.5e-6, t)
    for t0, step in ((0.2e-6, levels[1] - levels[0]), (0.8e-6, levels[2] - levels[1])):
        rate = measure.slew_rate(t, vod, t0, t0 + 0.55e-6, -step)
        assert abs(rate) == pytest.approx(params.tail / params.cc, rel=0.05)
        moved = np.interp(t0 + 0.5e-6, t, vod) - np.interp(t0, t, vod)
        assert moved * step < 0


@pytest.mark.parametrize("order", [1, -1])
def test_clamp_curve_fit_reads_back_knee_and_level(order):
    print("clamp curve fit, points in either order")
    v = np.linspace(0.0, 0.5, 101)[::order]
    push = np.array([model.boost_curve(x, 0.1, 3.5e-3, 250e-6) for x in v])
    dead_zone, gain, clamp = model.fit_boost_curve(v, push)
    assert dead_zone == pytest.approx(0.1, rel=0.01)
    assert gain == pytest.approx(3.5e-3, rel=0.01)
    assert clamp == pytest.approx(250e-6, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_stage2_fit_reads_back_gm_and_current(order):
    dv1 = np.linspace(-0.08, 0.08, 161)[::order]
    change = np.array([model.stage2_current(x, 1e-3, 90e-6) for x in dv1]) - 90e-6
    gm2, iq2 = model.fit_stage2(dv1, change)
    assert gm2 == pytest.approx(1e-3, rel=1e-6)
    assert iq2 == pytest.approx(90e-6, rel=1e-6)


# Odd terms of the output stage and the pair's bend

TERMS = {"k30": -5e-3, "k21": 4.5e-4, "k12": -2.5e-5, "k03": 8e-6, "k05": 8e-5}


def plane(order):
    """Points of a gate and output plane about rest, in the given order."""
    gate, output = np.meshgrid(np.linspace(-0.03, 0.03, 31), np.linspace(-0.2, 0.2, 17))
    return gate.ravel()[::order], output.ravel()[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_output_fit_reads_back_the_odd_terms(order):
    print("odd terms of a plane with linear, square-law and even output terms, points in either order")
    gate, output = plane(order)
    current = 90e-6 + 0.93e-3 * gate + 2.5e-3 * gate**2 + 14e-6 * output + 3e-6 * output**2 + 28e-6 * gate * output
    current += 4e-5 * output**4 + 1e-4 * gate * output**3
    current += sum(value * gate**model.OUTPUT_TERMS[name][0] * output**model.OUTPUT_TERMS[name][1]
                   for name, value in TERMS.items())
    found, rms = model.fit_output_terms(gate, output, current)
    assert rms < 1e-12
    for name, value in TERMS.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_output_fit_of_a_line_fails():
    gate, output = plane(1)
    with pytest.raises(model.ModelError, match="does not move"):
        model.fit_output_terms(gate, np.zeros_like(gate), gate)


@pytest.mark.parametrize("name", list(TERMS))
def test_output_terms_put_each_coefficient_on_its_own_powers(name):
    print(f"{name} alone at a gate of 20 mV and an output of -0.1 V, and held beyond the spans")
    params = replace(DOMINANT, **{name: 1.0}, gate_span=0.03, output_span=0.2)
    gate_order, output_order = model.OUTPUT_TERMS[name]
    assert model.output_terms(0.02, -0.1, params) == pytest.approx(0.02**gate_order * (-0.1) ** output_order)
    assert model.output_terms(0.5, -0.7, params) == pytest.approx(0.03**gate_order * (-0.2) ** output_order)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_bend_gives_the_inverse_law_its_cubic(order):
    print("bent tanh pair: slope and cubic read back, and the bend for a model with another gm1")
    v = np.linspace(-0.1, 0.1, 201)[::order]
    gm1, tail, bend = 300e-6, 30e-6, 0.13
    current = np.array([model.pair_current(x, gm1, tail, bend) for x in v])
    slope, cubic = model.fit_pair_cubic(v, current)
    assert slope == pytest.approx(gm1, rel=1e-4)
    assert cubic == pytest.approx((bend - 1 / 3) * gm1**3 / tail**2, rel=5e-3)
    assert model.pair_bend(slope, cubic, gm1, tail) == pytest.approx(bend, abs=1e-3)

    # a model whose gm1 is 5 % high keeps the input voltage's cubic in the current, -cubic / slope^4
    model_gm1 = 1.05 * gm1
    model_bend = model.pair_bend(slope, cubic, model_gm1, tail)
    model_cubic = (model_bend - 1 / 3) * model_gm1**3 / tail**2
    assert model_cubic / model_gm1**4 == pytest.approx(cubic / slope**4, rel=1e-3)


@pytest.mark.parametrize("k30", [0.01, -0.01])
def test_hd3_of_a_gate_cubic_matches_the_closed_form(k30):
    print(f"closed loop at 1 MHz with k30 = {k30:g} A/V^3 as its only odd term, against third-order Volterra")
    params = replace(DOMINANT, g1=1e-6, gm2=1e-3, iq2=1e-2, g2=20e-6, k30=k30)
    m = model.Model(params, NETWORK)

    # take the gate's fundamental from the linearised loop, then feed the 3 MHz part of k30 gate^3,
    # drawn from outp and returned to outn, back through the same loop
    a, b = m.linear()
    eye = np.eye(len(a))
    omega = 2 * np.pi * 1e6
    first = np.linalg.solve(1j * omega * eye - a, b @ np.array([0.2, -0.2, 0.0]))
    gate = first[model.INDEX["v1p"]]
    drawn = np.zeros(len(a), dtype=complex)
    drawn[model.INDEX["voutp"]] = -k30 * gate**3 / 4 / (params.c2 + NETWORK.cload)
    drawn[model.INDEX["voutn"]] = -drawn[model.INDEX["voutp"]]
    third = np.linalg.solve(3j * omega * eye - a, drawn)
    vod = [x[model.INDEX["voutp"]] - x[model.INDEX["voutn"]] for x in (first, third)]
    expected = 20 * math.log10(abs(vod[1]) / abs(vod[0]))

    found = model.hd3_dbc(m, cycles=8, points=256)
    print(f"  gate {1e3 * abs(gate):.1f} mV, model {found:.2f} dBc, closed form {expected:.2f} dBc")
    assert found == pytest.approx(expected, abs=0.15)


def test_clamp_curve_that_never_rises_fails():
    with pytest.raises(model.ModelError):
        model.fit_boost_curve(np.linspace(0, 0.5, 20), np.zeros(20))


@pytest.mark.parametrize("a", [0.1, -0.3])
def test_hd3_of_a_cubic_matches_its_closed_form(a):
    print("HD3 of x + a x^3")
    amplitude, cycles, points = 0.4, 8, 256
    x = amplitude * np.sin(2 * np.pi * np.arange(cycles * points) / points)
    first, third = model.harmonics(x + a * x**3, cycles)
    assert first == pytest.approx(amplitude + 0.75 * a * amplitude**3, rel=1e-9)
    assert third == pytest.approx(abs(a) * amplitude**3 / 4, rel=1e-9)


def test_hd3_of_the_pair_grows_as_its_tail_shrinks():
    print("HD3 of the loop for two tail currents, each at two record lengths")
    found = {}
    for tail in (20e-6, 10e-6):
        m = model.Model(replace(DOMINANT, tail=tail), NETWORK)
        coarse = model.hd3_dbc(m, cycles=8, points=256)
        found[tail] = model.hd3_dbc(m, cycles=16, points=512)
        assert found[tail] == pytest.approx(coarse, abs=0.5)
    assert -120 < found[20e-6] < found[10e-6] < -20


def test_noise_fit_reads_back_floor_and_corner():
    f = np.logspace(4, 7, 31)
    white, corner = model.fit_noise(f, 15e-9 * np.sqrt(1 + 2e5 / f))
    assert white == pytest.approx(15e-9, rel=1e-3)
    assert corner == pytest.approx(2e5, rel=1e-3)


def test_peak_supply_is_idle_plus_one_clamped_sign():
    params = replace(DOMINANT, idle=400e-6, supply_share=1.4, clamp=250e-6, clamp_overshoot=1.2)
    assert model.Model(params, NETWORK).peak_supply() == pytest.approx(400e-6 + 1.4 * 250e-6 * 1.2)


# Worst over the signs

@pytest.mark.parametrize("swap", [False, True])
def test_settle_error_takes_the_larger_sign(swap):
    model_ns, transistor_ns = {1: 50.0, -1: 60.0}, {1: 55.0, -1: 50.0}
    if swap:
        model_ns, transistor_ns = {1: 60.0, -1: 50.0}, {1: 50.0, -1: 55.0}
    assert model.settle_error_pct(model_ns, transistor_ns) == pytest.approx(20.0)


def test_settle_error_needs_both_signs():
    with pytest.raises(model.ModelError):
        model.settle_error_pct({1: 50.0}, {1: 50.0, -1: 50.0})


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(DOMINANT, path)
    assert model.load_parameters(path) == DOMINANT


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"gm1": 1e-4, "tail": ')
    with pytest.raises(model.ModelError, match="not a JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("change", [
    {"cc": None}, {"cc": float("nan")}, {"cc": -1e-12}, {"gm1": "fast"}, {"spare": 1.0},
    {"k30": None}, {"k05": None}, {"k21": "0.1"}, {"k12": float("inf")}, {"k03": [8e-6]}, {"gate_span": 0.0},
    {"pair_bend": -0.1},
])
def test_incomplete_or_wrong_parameter_file_fails(tmp_path, change):
    data = asdict(DOMINANT)
    for name, value in change.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


# Settling sensitivity at the corners that ring most (DR9 of the design review)

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
NETWORK_R = {"ff_cold": 17.25e3, "ss_cold": 21.07e3}
STATIC = {"offset", "idle", "noise_white", "noise_corner", "supply_share", "clamp_overshoot"}


def step_settling(params, network):
    """Slower sign's 0.5 % settling of the 0.8 V step, ns."""
    t = np.arange(1e-6, 4.5e-6, 0.2e-9)
    vid, vod, _ = model.step_response(model.Model(params, network), (1.5e-6, 3e-6), (-0.4, 0.4, -0.4), 4.5e-6, t)
    return max(measure.settling_by_sign(t, vid, vod).values()) * 1e9


# A listed miss (signoff/pending, test-model-settling-jump-ss_cold): on the circuit with the regulated
# input tail the model's settling at ss_cold drops from 59.1 to 49.9 ns when cc falls by 5 %: the approach
# ripples with a period of about 16 ns, and its ripple at 53 to 56 ns lies 0.63 % short of the step,
# outside the 0.5 % band, and 0.49 % short with cc 5 % lower. Strict, so that it fails CI once it passes.
JUMP_AT_SS_COLD = pytest.mark.xfail(strict=True, reason="cc moves the model's settling at ss_cold by 15.6 %")


@pytest.mark.parametrize("corner", ["ff_cold", pytest.param("ss_cold", marks=JUMP_AT_SS_COLD)])
def test_settling_has_no_jump_for_a_5_percent_move(corner):
    params = model.load_parameters(CASES / f"model_{corner}.json")
    network = model.Network(rs=NETWORK_R[corner], rf=NETWORK_R[corner])
    base = step_settling(params, network)
    print(f"{corner}: settling {base:.1f} ns; change for each parameter moved by -5 % and +5 %")
    changes = []
    for field in fields(model.Parameters):
        if field.name in STATIC:
            continue
        moved = [step_settling(replace(params, **{field.name: getattr(params, field.name) * k}), network) / base - 1
                 for k in (0.95, 1.05)]
        changes.append((max(abs(x) for x in moved), field.name, moved))
        print(f"  {field.name:15s} {100 * moved[0]:+6.1f} % {100 * moved[1]:+6.1f} %")

    # half a ring period near 90 MHz is about 5 ns, 10 % of the settling time
    worst, name, _ = max(changes)
    assert worst < 0.1, f"{name} moves the settling time by {100 * worst:.1f} %"


# The bench's own failures

def test_bench_outside_signoff_fails():
    done = run_command_bench("model")
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


def test_bench_with_a_broken_netlist_fails(tmp_path):
    print("model bench on a netlist that ngspice cannot read")
    netlist = ".subckt ota inp inn outp outn vcm ibias en vdd vss\nxbad inp inn nosuchmodel\n.ends ota\n"
    done = run_command_bench("model", tmp_path, "* no models\n.param vdd=1.2\n", netlist)
    assert done.returncode == 1
    assert "components" in done.stderr or "rest" in done.stderr
    assert " = " not in done.stdout
