"""Tests of the loop probes: netlist splitting and Tian's return ratio."""

import numpy as np
import pytest

from conftest import run_command_bench
from kudzu import measure, probe
from kudzu.probe import NetlistError

FLAT = """* extracted
.subckt ota inp inn outp outn vcm vdd vss
X1 o1p vcmfb vss vss sg13_lv_nmos w=2u l=2u
X2 o1n vcmfb vss vss sg13_lv_nmos w=2u l=2u
X3 vcmfb vcmfb vss vss sg13_lv_nmos w=2u l=2u
X4 o1p vcmfb vss vss sg13_lv_nmos
+ w=2u l=2u
C1 vcmfb vss 1f
.ends
"""

HIERARCHY = """.subckt stage o1p o1n gate vss
xload_p o1p gate vss vss sg13_lv_nmos w=4u l=2u $ load
xload_n o1n gate vss vss sg13_lv_nmos w=4u l=2u
.ends stage
.subckt amp o1p o1n gate vss
xstage o1p o1n gate vss stage
.ends amp
.subckt ota outp outn vss
xamp o1p o1n vcmfb vss amp
xdiode vcmfb vcmfb vss vss sg13_lv_nmos w=2u l=2u
.ends ota
"""

PROBE = "vprobe vcmfb vcmfb_probe 0"


def lines_of(text, name):
    return [line.split() for line in text.splitlines() if line.split() and line.split()[0] == name]


def test_flat_netlist_moves_only_the_load_gates():
    print("splitting the gates of a flat netlist")
    out = probe.split_gates(FLAT, "ota", "vcmfb", ["o1p", "o1n"], "vcmfb_probe", PROBE)
    assert lines_of(out, "X1")[0][2] == "vcmfb_probe"
    assert lines_of(out, "X2")[0][2] == "vcmfb_probe"
    assert lines_of(out, "X4")[0][2] == "vcmfb_probe"
    assert lines_of(out, "X4")[0][-2:] == ["w=2u", "l=2u"]
    assert lines_of(out, "X3")[0][1:3] == ["vcmfb", "vcmfb"]
    assert lines_of(out, "C1")[0][1] == "vcmfb"
    assert lines_of(out, ".subckt")[0] == [".subckt", "ota", "inp", "inn", "outp", "outn", "vcm", "vdd", "vss"]
    body = out.splitlines()
    assert body.index(PROBE) == body.index(".ends ota") - 1


def test_hierarchy_takes_the_new_net_up_through_the_ports():
    print("splitting the gates two levels down")
    out = probe.split_gates(HIERARCHY, "ota", "vcmfb", ["o1p", "o1n"], "vcmfb_probe", PROBE)
    subckts, _ = probe.parse(out)
    assert subckts["stage"]["ports"][-1] == "vcmfb_probe"
    assert subckts["amp"]["ports"][-1] == "vcmfb_probe"
    assert subckts["ota"]["ports"] == ["outp", "outn", "vss"]
    assert lines_of(out, "xload_p")[0][2] == "vcmfb_probe"
    assert lines_of(out, "xstage")[0][-2:] == ["vcmfb_probe", "stage"]
    assert lines_of(out, "xamp")[0][-2:] == ["vcmfb_probe", "amp"]
    assert lines_of(out, "xdiode")[0][2] == "vcmfb"


TAIL = """* extracted, tail fingers written both ways round
.subckt ota inp inn vdd vss en
X1 vdd xinput_tg xinput_cs vdd sg13_lv_pmos w=2u l=2u
X2 xinput_cs xinput_tg vdd vdd sg13_lv_pmos w=2u l=2u
X3 xinput_rcs xinput_tg vdd vdd sg13_lv_pmos w=2u l=2u
X4 xinput_tg xinput_re vdd vdd sg13_lv_pmos w=1u l=2u
X5 xinput_tg en vdd vdd sg13_lv_pmos w=1u l=0.13u
X6 xinput_tg vbc xinput_rsink vss sg13_lv_nmos w=4.8u l=1u
C1 xinput_tg vdd 10f
.ends
"""


def test_every_gate_on_a_net_moves_whatever_its_drain():
    print("splitting every gate on the tail's gate net")
    out = probe.split_gates(TAIL, "ota", "xinput_tg", None, "tg_probe", "vprobe_tg xinput_tg tg_probe 0")
    for name in ("X1", "X2", "X3"):
        assert lines_of(out, name)[0][2] == "tg_probe"
    for name in ("X4", "X5", "X6"):
        assert lines_of(out, name)[0][1] == "xinput_tg"
        assert "tg_probe" not in lines_of(out, name)[0]
    assert lines_of(out, "C1")[0][1] == "xinput_tg"


def test_a_net_with_no_gate_fails():
    with pytest.raises(NetlistError, match="no MOS gate on xinput_rd"):
        probe.split_gates(TAIL, "ota", "xinput_rd", None, "rd_probe")


def test_a_missing_drain_fails():
    one_sided = FLAT.replace("X2 o1n", "X2 o1x")
    with pytest.raises(NetlistError, match="o1n"):
        probe.split_gates(one_sided, "ota", "vcmfb", ["o1p", "o1n"], "vcmfb_probe")


def test_a_subcircuit_used_twice_fails():
    twice = HIERARCHY.replace("xamp o1p o1n vcmfb vss amp", "xamp o1p o1n vcmfb vss amp\nxamp2 o1p o1n vcmfb vss amp")
    with pytest.raises(NetlistError, match="used 2 times"):
        probe.split_gates(twice, "ota", "vcmfb", ["o1p", "o1n"], "vcmfb_probe")


@pytest.mark.parametrize(
    "text, message",
    [
        (FLAT.replace(".ends\n", ""), "no .ends"),
        ("+ w=1u\n" + FLAT, "continuation"),
        (FLAT.replace(".subckt ota", ".subckt other"), "no subcircuit ota"),
        (FLAT.replace("X1 o1p vcmfb vss vss", "X1 o1p vcmfb vss"), "3 nodes"),
    ],
)
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        probe.split_gates(text, "ota", "vcmfb", ["o1p", "o1n"], "vcmfb_probe")


def injections(gain, source, load):
    """Probe quantities of a loop whose driver is -gain v(y) behind `source`, loaded by `load`."""
    y1 = -1.0 / (1.0 + gain + source / load)
    y2 = 1.0 / ((1.0 + gain) / source + 1.0 / load)
    return y1 + 1.0, y1 / load, y2, y2 / load


@pytest.mark.parametrize(
    "gain, source, load",
    [(100.0, 1e3, 1e6), (100.0, 1e5, 2e4), (-0.5, 3e3, 1e4), (50 * np.exp(-1j), 2e3 + 500j, 1e4 - 3e3j)],
)
def test_tian_gives_the_return_ratio_of_a_known_loop(gain, source, load):
    print(f"Tian's probe on a loop of gain {gain}")
    quantities = [np.array([value]) for value in injections(gain, source, load)]
    expected = gain * load / (source + load)
    assert probe.tian(*quantities)[0] == pytest.approx(expected, rel=1e-9)


def test_tian_keeps_the_sign_of_a_positive_loop():
    negative = probe.tian(*[np.array([v]) for v in injections(20.0, 1e3, 1e5)])[0]
    positive = probe.tian(*[np.array([v]) for v in injections(-20.0, 1e3, 1e5)])[0]
    assert negative.real > 0 > positive.real


@pytest.mark.parametrize(
    "quantities, message",
    [
        ((np.ones(3), np.ones(3), np.ones(2), np.ones(3)), "length"),
        ((np.array([np.nan]), np.ones(1), np.ones(1), np.ones(1)), "NaN"),
    ],
)
def test_tian_refuses_garbled_quantities(quantities, message):
    with pytest.raises(ValueError, match=message):
        probe.tian(*quantities)


def test_positive_gain_finds_the_peak_above_dc():
    print("positive loop with a peak between its poles")
    f = np.logspace(3, 9, 601)
    s = 2j * np.pi * f
    # a loop that is weak at DC and peaks where its regulation gives out
    loop = -0.2 * (1 + s / (2 * np.pi * 1e4)) / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 1e6)))
    peak = measure.positive_gain(loop)
    assert peak > 0.2 * 1.5
    assert peak == pytest.approx(np.max(-loop.real))


def test_positive_gain_is_zero_for_a_negative_loop_and_orders_do_not_matter():
    f = np.logspace(3, 9, 601)
    loop = 100.0 / (1 + 1j * f / 1e4)
    assert measure.positive_gain(loop) == 0.0
    mixed = np.concatenate([-np.array([0.3, 0.9]), -np.array([0.5])])
    assert measure.positive_gain(mixed) == pytest.approx(0.9)
    assert measure.positive_gain(mixed[::-1]) == pytest.approx(0.9)


@pytest.mark.parametrize("values", [np.array([]), np.array([np.nan, 1.0])])
def test_positive_gain_refuses_garbled_input(values):
    with pytest.raises(ValueError):
        measure.positive_gain(values)


@pytest.mark.parametrize(
    "freq", [np.array([1.0]), np.array([1.0, 1.0]), np.array([-1.0, 2.0]), np.array([1.0, np.inf]), np.array([1j, 2j])]
)
def test_check_frequency_refuses_bad_sweeps(freq):
    with pytest.raises(ValueError):
        measure.check_frequency(freq)


def test_loop_bench_outside_signoff_fails():
    print("loop bench without sign-off's environment")
    run = run_command_bench("loop", timeout=120)
    assert run.returncode == 1
    assert "run this bench through signoff" in run.stderr
    assert " = " not in run.stdout


def test_loop_bench_on_a_netlist_without_load_gates_fails(tmp_path):
    print("loop bench on a netlist with nothing to split")
    run = run_command_bench("loop", tmp_path, "* empty header\n", FLAT.replace("vcmfb", "other"), timeout=120)
    assert run.returncode == 1
    assert "no MOS gate on vcmfb" in run.stderr
    assert " = " not in run.stdout


def test_loop_bench_on_a_netlist_without_a_tail_gate_fails(tmp_path):
    print("loop bench on a netlist whose tail regulation cannot be opened")
    run = run_command_bench("loop", tmp_path, "* empty header\n", FLAT, timeout=120)
    assert run.returncode == 1
    assert "no MOS gate on xinput_tg" in run.stderr
    assert " = " not in run.stdout
