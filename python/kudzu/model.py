"""Behavioural model of the OTA."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.integrate import solve_ivp


class ModelError(ValueError):
    """A parameter file or a model run that cannot be used."""


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, in SI units; every current and conductance is per side."""

    # first stage
    offset: float        # input-referred offset, V
    gm1: float           # pair transconductance at balance, S
    tail: float          # tail current at rest, A
    pair_bend: float     # cubic term added to the argument of the pair's tanh law
    g1: float            # first-stage output conductance, S
    c1: float            # first-stage node capacitance, F
    # compensation
    cc: float            # Miller capacitor, F
    rz: float            # nulling resistor, Ohm
    # output stage
    gm2: float           # common-source transconductance at rest, S
    iq2: float           # common-source current at rest, A
    g2: float            # output conductance, S
    k30: float           # odd terms of the current drawn from the output, k_ij gate^i output^j about rest, A/V^(i+j)
    k21: float
    k12: float
    k03: float
    k05: float
    gate_span: float     # gate range either side of rest that the odd terms were fitted over, V
    output_span: float   # output range either side of rest that the odd terms were fitted over, V
    c2: float            # output node capacitance without the load, F
    cin: float           # input node capacitance, F
    # boost and clamp, in units of the push current at an output
    dead_zone: float     # input voltage the replica ignores, V
    boost_gain: float    # push current per volt beyond the dead zone, A/V
    clamp: float         # push current at the clamp, A
    tail_share: float    # tail boost per unit of push
    load_share: float    # first-stage load sink per unit of push
    o1_share: float      # first-stage share per unit of push
    supply_share: float  # supply current per unit of push
    clamp_overshoot: float  # highest push over the clamp when the boost steps on
    replica_lag: float   # replica node time constant for small errors, s
    replica_range: float # replica node swing either side of rest, V
    release: float       # replica input per unit slope of the opposite output, s
    rise: float          # line time constant while the boost grows, s
    fall: float          # line time constant while it releases, s
    # common-mode loop
    gcm: float           # first-stage load current per volt of output common mode, S
    tcm: float           # common-mode loop time constant, s
    # supply and noise
    idle: float          # supply current at rest, A
    noise_white: float   # input noise density above the corner, V/rtHz
    noise_corner: float  # flicker corner, Hz


@dataclass(frozen=True)
class Network:
    """The application network around the OTA, per side."""

    rs: float = 20e3      # source resistor, Ohm
    rf: float = 20e3      # feedback resistor, Ohm
    cload: float = 2e-12  # load capacitor, F
    vcm: float = 0.6      # output common-mode reference, V
    vin_cm: float = 0.1   # source common mode, V


POSITIVE = {
    "gm1", "tail", "g1", "c1", "cc", "rz", "gm2", "iq2", "g2", "gate_span", "output_span", "c2", "cin", "boost_gain",
    "clamp", "replica_lag", "replica_range", "clamp_overshoot", "rise", "fall", "tcm", "idle", "noise_white",
    "noise_corner",
}
SIGNED = {"offset", "k30", "k21", "k12", "k03", "k05"}

# Odd terms of the output stage, as (gate order, output order)
OUTPUT_TERMS = {"k30": (3, 0), "k21": (2, 1), "k12": (1, 2), "k03": (0, 3), "k05": (0, 5)}


def load_parameters(path) -> Parameters:
    """Parameters from a JSON file; a missing, garbled or incomplete file raises ModelError."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as exc:
        raise ModelError(f"{path}: cannot read the parameter file ({exc.strerror})") from exc
    except json.JSONDecodeError as exc:
        raise ModelError(f"{path}: not a JSON parameter file ({exc.msg}, line {exc.lineno})") from exc
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the parameter file holds no table")
    return check_parameters(data, str(path))


def check_parameters(data: dict, where: str = "parameters") -> Parameters:
    """Parameters from a dict, with every name present, finite, and positive where it must be."""
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    extra = [name for name in data if name not in names]
    if missing or extra:
        raise ModelError(f"{where}: missing {missing}, unknown {extra}")
    values = {}
    for name in names:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {name} = {value!r} is not a finite number")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"{where}: {name} = {value!r} must be positive")
        if name not in POSITIVE and name not in SIGNED and value < 0:
            raise ModelError(f"{where}: {name} = {value!r} must not be negative")
        values[name] = float(value)
    return Parameters(**values)


def save_parameters(parameters: Parameters, path) -> None:
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(asdict(parameters), handle, indent=1)
        handle.write("\n")


# Static transfers

def boost_curve(v, dead_zone, gain, clamp):
    """Push current of one sign's mirror: nothing in the dead zone, then linear, then the clamp."""
    return min(max(gain * (v - dead_zone), 0.0), clamp)



def pair_current(v, gm1, tail, bend=0.0):
    """Current the pair moves from one side to the other, tanh law with gm1 at balance.

    The bend adds bend u^3 to the argument u = gm1 v / tail, so the cubic term
    of the law is (bend - 1/3) gm1^3 / tail^2 while the current still saturates at the tail.
    """
    u = gm1 * v / tail
    return tail * math.tanh(u + bend * u**3)


def stage2_current(dv1, gm2, iq2):
    """Common-source current for a first-stage output dv1 from rest, square law cut off at zero."""
    overdrive = max(1.0 + gm2 * dv1 / (2.0 * iq2), 0.0)
    return iq2 * overdrive * overdrive


def output_terms(dv1, dvout, p):
    """Odd terms of the current the output stage draws, for a gate dv1 and an output dvout from rest.

    Beyond the fitted range the arguments are held at its edge, because the
    polynomial runs away outside it (the gate swings far while the loop slews).
    """
    gate = min(max(dv1, -p.gate_span), p.gate_span)
    out = min(max(dvout, -p.output_span), p.output_span)
    return (p.k30 * gate**3 + p.k21 * gate**2 * out + p.k12 * gate * out**2
            + p.k03 * out**3 + p.k05 * out**5)


def output_current(dv1, dvout, p):
    """Current the output stage draws from its output: square law in the gate, output conductance, odd terms."""
    return stage2_current(dv1, p.gm2, p.iq2) + p.g2 * dvout + output_terms(dv1, dvout, p)


def replica_rate(vid, u, p, slope=0.0):
    """Rate of a replica node following its input within its range, first order.

    The other output's slope reaches the node through the release capacitor,
    beyond the replica pair, so the range does not limit it. Only a falling
    output cuts the boost: a rising one turns the release diode off.
    """
    target = min(max(vid, -p.replica_range), p.replica_range) + p.release * min(slope, 0.0)
    return (target - u) / p.replica_lag


def input_noise(f, parameters: Parameters):
    """Input-referred noise density, V/rtHz: white with a flicker corner."""
    f = np.asarray(f, dtype=float)
    return parameters.noise_white * np.sqrt(1.0 + parameters.noise_corner / f)


def closed_loop_gain(a0, rs=20e3, rf=20e3):
    """DC gain of the inverting loop for an open-loop gain a0 (magnitude)."""
    ideal = rf / rs
    beta = rs / (rs + rf)
    return ideal / (1.0 + 1.0 / (a0 * beta))


# State of the macromodel
STATES = ["vinp", "vinn", "v1p", "v1n", "vcp", "vcn", "voutp", "voutn", "up", "un", "bp", "bn", "icm"]
INDEX = {name: k for k, name in enumerate(STATES)}


class Model:
    """Two-stage Miller OTA with the steered boost, in its application network.

    Each side has an input node, a first-stage node (v1), a Miller capacitor
    (vc, the voltage across Cc) behind Rz, and an output node. Each sign of
    the boost has a replica node (u, in volts of input) and a line (b, in units
    of the push current), and the common-mode loop is one lagging current (icm).
    """

    def __init__(self, parameters: Parameters, network: Network = Network()):
        self.p, self.n = parameters, network
        p, n = parameters, network

        # rest point: outputs at vcm, inputs at the divider, first-stage nodes at zero
        self.vout0 = n.vcm
        self.vin0 = (n.vin_cm * n.rf + n.vcm * n.rs) / (n.rs + n.rf)
        # the output source carries the common source and the feedback current at rest
        self.isrc = p.iq2 + (self.vout0 - self.vin0) / n.rf

    def derivative(self, t, x, source):
        p, n = self.p, self.n
        vsp, vsn, vcm = source(t)
        vinp, vinn, v1p, v1n, vcp, vcn, voutp, voutn, up, un, bp, bn, icm = x

        # input nodes, inp fed from sn and outn, inn from sp and outp
        dvinp = ((vsn - vinp) / n.rs + (voutn - vinp) / n.rf) / p.cin
        dvinn = ((vsp - vinn) / n.rs + (voutp - vinn) / n.rf) / p.cin

        # boost lines, rising and falling at their own rates towards the clamped curve of the replica node
        vid = vinp - vinn
        line_p = boost_curve(up, p.dead_zone, p.boost_gain, p.clamp)
        line_n = boost_curve(un, p.dead_zone, p.boost_gain, p.clamp)
        dbp = (line_p - bp) / (p.rise if line_p > bp else p.fall)
        dbn = (line_n - bn) / (p.rise if line_n > bn else p.fall)
        push_p, push_n = max(bp, 0.0), max(bn, 0.0)

        # first stage: the pair moves current from o1p to o1n as vid grows
        tail = p.tail + p.tail_share * (push_p + push_n)
        moved = pair_current(vid + p.offset, p.gm1, tail, p.pair_bend)
        load = p.tail / 2 + p.load_share * (push_p + push_n) - icm
        izp = (v1p - (voutp + vcp)) / p.rz
        izn = (v1n - (voutn + vcn)) / p.rz
        dv1p = (tail / 2 - moved / 2 - load - p.g1 * v1p - izp + p.o1_share * (push_n - push_p)) / p.c1
        dv1n = (tail / 2 + moved / 2 - load - p.g1 * v1n - izn + p.o1_share * (push_p - push_n)) / p.c1
        dvcp = izp / p.cc
        dvcn = izn / p.cc

        # output stage: source, common source, push on the rising side, sink on the other
        cout = p.c2 + n.cload
        drawn_p = output_current(v1p, voutp - self.vout0, p)
        drawn_n = output_current(v1n, voutn - self.vout0, p)
        doutp = (self.isrc - drawn_p + push_p - push_n + izp - (voutp - vinn) / n.rf) / cout
        doutn = (self.isrc - drawn_n + push_n - push_p + izn - (voutn - vinp) / n.rf) / cout

        # replica nodes, each pulled back by the other output's fall through its release capacitor
        dup = replica_rate(vid, up, p, doutn)
        dun = replica_rate(-vid, un, p, doutp)

        # common-mode loop: a high output common mode lowers the load current
        dicm = (p.gcm * ((voutp + voutn) / 2 - vcm) - icm) / p.tcm

        return np.array([dvinp, dvinn, dv1p, dv1n, dvcp, dvcn, doutp, doutn, dup, dun, dbp, dbn, dicm])

    def rest(self):
        """State at rest with both sources at their common mode."""
        x = np.zeros(len(STATES))
        x[INDEX["vinp"]] = x[INDEX["vinn"]] = self.vin0
        x[INDEX["voutp"]] = x[INDEX["voutn"]] = self.vout0
        x[INDEX["vcp"]] = x[INDEX["vcn"]] = -self.vout0
        return x

    def linear(self, step=1e-7):
        """State-space matrices about rest: dx/dt = A x + B u, u = (vsp, vsn, vcm)."""
        x0 = self.rest()
        u0 = np.array([self.n.vin_cm, self.n.vin_cm, self.n.vcm])
        a = np.zeros((len(x0), len(x0)))
        b = np.zeros((len(x0), 3))

        # differentiate by central steps
        for k in range(len(x0)):
            dx = np.zeros(len(x0))
            dx[k] = step
            a[:, k] = (self.derivative(0.0, x0 + dx, lambda t: u0) - self.derivative(0.0, x0 - dx, lambda t: u0)) / (2 * step)
        for k in range(3):
            du = np.zeros(3)
            du[k] = step
            b[:, k] = (self.derivative(0.0, x0, lambda t: u0 + du) - self.derivative(0.0, x0, lambda t: u0 - du)) / (2 * step)
        return a, b

    def response(self, freq, drive="dm"):
        """Closed-loop response at freq: vod/vid for drive "dm", output common mode/vcm for "cm"."""
        a, b = self.linear()
        if drive == "dm":
            u = np.array([0.5, -0.5, 0.0])
            c = np.zeros(len(STATES))
            c[INDEX["voutp"]], c[INDEX["voutn"]] = 1.0, -1.0
        elif drive == "cm":
            u = np.array([0.0, 0.0, 1.0])
            c = np.zeros(len(STATES))
            c[INDEX["voutp"]] = c[INDEX["voutn"]] = 0.5
        else:
            raise ModelError(f"unknown drive {drive!r}")
        bu = b @ u
        eye = np.eye(len(STATES))
        return np.array([c @ np.linalg.solve(2j * np.pi * f * eye - a, bu) for f in np.atleast_1d(freq)])

    def open_loop_gain(self):
        """DC differential gain of the OTA with its network load: A0 = gm1/g1 x gm2/(g2 + 1/rf)."""
        p, n = self.p, self.n
        return p.gm1 / p.g1 * p.gm2 / (p.g2 + 1.0 / n.rf)

    def run(self, source, t_end, t_points, x0=None, rtol=1e-6, max_step=None):
        """Integrate from x0 (rest if None) over t_points; returns the states, one row a state."""
        x0 = self.rest() if x0 is None else x0
        result = solve_ivp(
            self.derivative, (t_points[0], max(t_end, t_points[-1])), x0, t_eval=t_points, args=(source,),
            method="LSODA", rtol=rtol, atol=1e-12, max_step=max_step or np.inf,
        )
        if not result.success:
            raise ModelError(f"the model run failed: {result.message}")
        return result.y

    def peak_supply(self):
        """Highest supply current: idle, plus one sign's push at the clamp with its overshoot, A."""
        p = self.p
        return p.idle + p.supply_share * p.clamp * p.clamp_overshoot


def pwl(times, values):
    """A piecewise-linear waveform as a function of time."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    return lambda t: np.interp(t, times, values)


def differential_source(vid, network: Network = Network()):
    """Sources (vsp, vsn, vcm) for a differential input waveform vid(t) about the source common mode."""
    return lambda t: (network.vin_cm + vid(t) / 2, network.vin_cm - vid(t) / 2, network.vcm)


def step_response(model: Model, times, levels, t_end, t_points, rise=1e-9, max_step=1e-9):
    """Differential output of the model for a stepped input: levels[k] from times[k], with linear edges."""
    corners_t, corners_v = [t_points[0]], [levels[0]]
    for t, before, after in zip(times, levels[:-1], levels[1:]):
        corners_t += [t, t + rise]
        corners_v += [before, after]
    corners_t.append(t_end)
    corners_v.append(levels[-1])
    vid = pwl(corners_t, corners_v)

    # settle at the first level, then run the record
    source = differential_source(vid, model.n)
    start = model.run(lambda t: source(t_points[0]), 2e-6, np.array([0.0, 2e-6]))[:, -1]
    states = model.run(source, t_end, t_points, x0=start, max_step=max_step)
    vod = states[INDEX["voutp"]] - states[INDEX["voutn"]]
    return vid(t_points), vod, states


def harmonics(signal, cycles, harmonic_list=(1, 3)):
    """Amplitudes of the given harmonics of a record that holds exactly `cycles` periods."""
    spectrum = np.abs(np.fft.rfft(signal)) * 2 / len(signal)
    return [spectrum[h * cycles] for h in harmonic_list]


def hd3_dbc(model: Model, amplitude=0.4, frequency=1e6, cycles=8, points=256, settle_cycles=4):
    """HD3 of the closed loop for a differential sine of the given peak amplitude, dBc.

    The record holds `cycles` periods after `settle_cycles` periods of start-up,
    sampled `points` times a period.
    """
    period = 1.0 / frequency
    source = differential_source(lambda t: amplitude * np.sin(2 * np.pi * frequency * t), model.n)
    t_start = settle_cycles * period
    t_points = t_start + np.arange(cycles * points) * period / points
    t_all = np.concatenate([[0.0], t_points])
    states = model.run(source, t_points[-1], t_all, rtol=1e-9, max_step=period / points)[:, 1:]
    vod = states[INDEX["voutp"]] - states[INDEX["voutn"]]
    first, third = harmonics(vod - vod.mean(), cycles)
    if first <= 0:
        raise ModelError("the model's output holds no fundamental")
    return 20 * math.log10(max(third, 1e-300) / first)


# Fits

def fit_boost_curve(v, push):
    """Dead zone, gain and clamp of one sign's push current against its input voltage.

    The clamp is the mean of the top of the curve, the slope and dead zone
    come from a straight line through the points between 10 % and 90 % of it.
    """
    v, push = np.asarray(v, dtype=float), np.asarray(push, dtype=float)
    if v.shape != push.shape or v.size < 8:
        raise ModelError("the boost curve needs matching voltage and current arrays of 8 points or more")
    order = np.argsort(v)
    v, push = v[order], push[order]
    level = float(np.median(push[push >= 0.97 * push.max()]))
    if not level > 0:
        raise ModelError("the boost curve never rises")

    # straight part between 10 % and 90 % of the clamp
    ramp = (push > 0.1 * level) & (push < 0.9 * level)
    if ramp.sum() < 3:
        raise ModelError("the boost curve has fewer than 3 points on its ramp")
    gain, offset = np.polyfit(v[ramp], push[ramp], 1)
    if gain <= 0:
        raise ModelError("the boost curve falls on its ramp")
    return -offset / gain, gain, level


def fit_stage2(dv1, current, span=0.04):
    """Common-source transconductance and current at rest from its current change about rest.

    With the square law, the change is gm2 dv1 + gm2^2 dv1^2 / (4 iq2); a
    quadratic through the points within span of rest gives both.
    """
    dv1, current = np.asarray(dv1, dtype=float), np.asarray(current, dtype=float)
    near = np.abs(dv1) <= span
    if near.sum() < 5:
        raise ModelError("the output stage's curve has fewer than 5 points near rest")
    curve, slope, _ = np.polyfit(dv1[near], current[near], 2)
    if not slope > 0 or not curve > 0:
        raise ModelError("the output stage's current does not rise as a square law with its gate")
    return slope, slope**2 / (4 * curve)


def fit_pair_cubic(v, current, span=0.04):
    """Slope and cubic term of the pair's differential current at balance.

    A quintic through the points within span of balance gives both, with the
    even terms of a slightly unequal pair kept apart.
    """
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    if v.shape != current.shape:
        raise ModelError("the pair's curve needs matching voltage and current arrays")
    near = np.abs(v) <= span
    if near.sum() < 9:
        raise ModelError("the pair's curve has fewer than 9 points near balance")
    coefficients = np.polyfit(v[near], current[near], 5)
    slope, cubic = coefficients[-2], coefficients[-4]
    if not slope > 0:
        raise ModelError("the pair's current does not rise with its input")
    return slope, cubic


def pair_bend(slope, cubic, gm1, tail):
    """Bend of the model's tanh law that gives its pair the measured third-order distortion.

    The loop sets the pair's current, so the distortion reaches the output
    through the input voltage, whose cubic in the current is -cubic / slope^4.
    The model's gm1 comes from the whole sweep and differs from the slope at
    balance by a few percent, so the bend matches that ratio and not the
    cubic alone.
    """
    return 1.0 / 3.0 + cubic * tail**2 * gm1 / slope**4


def fit_output_terms(gate, output, current, even_order=6):
    """Odd terms of the current an output stage draws, from points of its gate and output about rest.

    The fit holds the linear terms, the terms of OUTPUT_TERMS and every even
    term up to even_order, so that neither the square law nor the output's
    even terms leak into the odd ones. Returns the odd terms and the rms
    residual of the fit.
    """
    gate, output, current = (np.asarray(a, dtype=float) for a in (gate, output, current))
    if not gate.shape == output.shape == current.shape:
        raise ModelError("the output stage's plane needs matching gate, output and current arrays")
    odd = [(1, 0), (0, 1)] + list(OUTPUT_TERMS.values())
    even = [(i, order - i) for order in range(0, even_order + 1, 2) for i in range(order + 1)]
    terms = odd + even
    if gate.size < 2 * len(terms):
        raise ModelError(f"the output stage's plane has {gate.size} points for {len(terms)} terms")

    # scale both axes to one, so the columns are of one size
    gate_scale, output_scale = np.max(np.abs(gate)), np.max(np.abs(output))
    if not gate_scale > 0 or not output_scale > 0:
        raise ModelError("the output stage's plane does not move the gate and the output")
    matrix = np.column_stack([(gate / gate_scale) ** i * (output / output_scale) ** j for i, j in terms])
    found, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(terms):
        raise ModelError("the output stage's plane does not span the gate and the output")
    rms = float(np.sqrt(np.mean((matrix @ found - current) ** 2)))
    by_term = {(i, j): value / (gate_scale**i * output_scale**j) for (i, j), value in zip(terms, found)}
    return {name: float(by_term[term]) for name, term in OUTPUT_TERMS.items()}, rms


def fit_noise(freq, density):
    """White level and flicker corner of an input noise density, least squares on its square."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 4 or np.any(density <= 0):
        raise ModelError("the noise spectrum needs 4 positive points or more")
    # density^2 = white^2 + white^2 corner / f: linear in 1/f
    slope, white2 = np.polyfit(1.0 / freq, density**2, 1, w=1.0 / density**2)
    if white2 <= 0:
        raise ModelError("the noise spectrum has no white floor")
    return math.sqrt(white2), max(slope / white2, 1e-3)


def lagged_boost(t, vid, p, slope=None, step=0.1e-9):
    """One sign's push current for an input vid(t) and the other output's slope, by the model's equations."""
    t, vid = np.asarray(t, dtype=float), np.asarray(vid, dtype=float)
    inputs = np.clip(vid, -p.replica_range, p.replica_range)
    if slope is not None:
        inputs = inputs + p.release * np.minimum(np.asarray(slope, dtype=float), 0.0)
    u, line = 0.0, 0.0
    out = [0.0]
    times, inputs = t.tolist(), inputs.tolist()
    for k in range(1, len(times)):
        n = max(1, int(math.ceil((times[k] - times[k - 1]) / step)))
        dt = (times[k] - times[k - 1]) / n
        follow = 1 - math.exp(-dt / p.replica_lag)
        grow, shrink = 1 - math.exp(-dt / p.rise), 1 - math.exp(-dt / p.fall)
        for _ in range(n):
            u += (inputs[k] - u) * follow
            goal = boost_curve(u, p.dead_zone, p.boost_gain, p.clamp)
            line += (goal - line) * (grow if goal > line else shrink)
        out.append(line)
    return np.array(out)


def settle_error_pct(model_ns, transistor_ns):
    """Larger relative difference of the model's settling times from the transistors', over both signs, %.

    Both arguments map a sign (+1, -1) to a settling time.
    """
    errors = []
    for sign in (1, -1):
        if sign not in model_ns or sign not in transistor_ns:
            raise ModelError(f"no settling time for the {'rising' if sign > 0 else 'falling'} step")
        if not transistor_ns[sign] > 0:
            raise ModelError("a transistor settling time is not positive")
        errors.append(abs(model_ns[sign] - transistor_ns[sign]) / transistor_ns[sign] * 100)
    return max(errors)
