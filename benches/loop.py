#!/usr/bin/env python3
"""Loop bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from kudzu import measure, probe  # noqa: E402
from kudzu.ngspice import SimulationError, Simulator  # noqa: E402

# Output common modes: the rest point, then 100 mV either side
VCM = {"": 0.6, "_low": 0.5, "_high": 0.7}

# The common-mode loads' gates leave vcmfb through a probe of their own. A hold capacitor
# grounds the loads' side at AC and opens the common-mode loop for the positive loop's runs.
PROBE = """vprobe_cm vcmfb vcmfb_probe dc 0 ac {cm_v}
iprobe_cm 0 vcmfb dc 0 ac {cm_i}
chold_cm vcmfb_probe 0 {cm_hold}
"""

# The tail and its replica take their gates from tg through a probe of their own, so the
# tail regulation opens between its drivers (return mirror, sink, off switch) and the gates.
TAIL_PROBE = """vprobe_tg {tg} tg_probe dc 0 ac {{tg_v}}
iprobe_tg 0 {tg} dc 0 ac {{tg_i}}
"""

APPLICATION = """xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
ib vdd ibias 10u
vcm vcm 0 {vcm}
vsp sp 0 0.1
vsn sn 0 0.1
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp loadp inn vss rppd w=1u l=75u
xrfn loadn inp vss rppd w=1u l=75u
cloadp loadp 0 2p
cloadn loadn 0 2p
vdmp outp midp dc 0 ac {{dm_v}}
vdmn outn midn dc 0 ac {{dm_v}} 180
vposp midp loadp dc 0 ac {{pos_v}}
vposn midn loadn dc 0 ac {{pos_v}}
idmp 0 outp dc 0 ac {{dm_i}}
idmn 0 outn dc 0 ac {{dm_i}} 180
iposp 0 outp dc 0 ac {{pos_i}}
iposn 0 outn dc 0 ac {{pos_i}}
.param dm_v=0 dm_i=0 pos_v=0 pos_i=0 cm_v=0 cm_i=0 cm_hold=1e-24 tg_v=0 tg_i=0
"""

# Each probe: its runs' parameters, and the x-side voltage and probe current it reads
PROBES = {
    "dm": ("dm_v", "dm_i", "", "(v(outp) - v(outn))/2", "(i(vdmp) - i(vdmn))/2"),
    "cm": ("cm_v", "cm_i", "", "v(xdut.vcmfb)", "i(v.xdut.vprobe_cm)"),
    "pos": ("pos_v", "pos_i", "cm_hold=1", "(v(outp) + v(outn))/2", "(i(vposp) + i(vposn))/2"),
}


def split_tail(text):
    """Open the tail regulation at tg; returns the netlist and the tail probe's entry in PROBES.

    The extracted netlist is flat, with the net named xinput_tg; the schematic keeps tg
    inside ota_input. Some extracted fingers have drain and source swapped, so every gate
    on tg moves, and only those.
    """
    subckts, _ = probe.parse(text)
    if "ota_input" in subckts:
        top, net, path = "ota_input", "tg", "xdut.xinput."
    else:
        top, net, path = "ota", "xinput_tg", "xdut."
    text = probe.split_gates(text, top, net, None, "tg_probe", TAIL_PROBE.format(tg=net))
    return text, ("tg_v", "tg_i", "", f"v({path}{net})", f"i(v.{path}vprobe_tg)")


def control(names, raw):
    """Two AC runs a probe, a voltage then a current injection, gathered in the last plot."""
    lines, plot, gathered = [], 0, []
    for name in names:
        voltage, current, hold, vx, ix = PROBES[name]
        settings = [f"alterparam {hold}"] if hold else []
        for injection, suffix in ((voltage, "x"), (current, "y")):
            lines += settings + [f"alterparam {injection}=1", "reset", "ac dec 20 1k 1g"]
            lines += [f"let {name}_v{suffix} = {vx}", f"let {name}_i{suffix} = {ix}", f"alterparam {injection}=0"]
            plot += 1
            gathered += [(f"{name}_v{suffix}", plot), (f"{name}_i{suffix}", plot)]
        if hold:
            lines.append("alterparam cm_hold=1e-24")
    lines += [f"let {vector} = ac{plot}.{vector}" for vector, plot in gathered]
    lines.append(f"write {raw} " + " ".join(vector for vector, _ in gathered))
    return "\n".join(lines)


def return_ratios(plot, names):
    freq = np.asarray(plot["frequency"]).real
    measure.check_frequency(freq)
    ratios = {}
    for name in names:
        quantities = [np.asarray(plot.find(f"{name}_{q}")) for q in ("vx", "ix", "vy", "iy")]
        ratios[name] = probe.tian(*quantities)
    return freq, ratios


def margin(sim, freq, loop_gain, prefix, what):
    """Print a loop's crossover and margin; returns False when they cannot be read."""
    try:
        ugb, pm = measure.phase_margin(freq, loop_gain)
    except ValueError as exc:
        sim.log(f"{what}: {exc}")
        return False
    print(f"{prefix[0]} = {ugb / 1e6:.6g}")
    print(f"{prefix[1]} = {pm:.6g}")
    return True


def main():
    sim = Simulator("loop")
    netlist = sim.folder / "loop_netlist.spice"
    text = probe.split_gates(sim.netlist.read_text(), "ota", "vcmfb", ["o1p", "o1n"], "vcmfb_probe", PROBE)
    text, PROBES["tail"] = split_tail(text)
    netlist.write_text(text)
    read = []

    for suffix, vcm in VCM.items():
        names = ["dm", "cm", "pos", "tail"] if not suffix else ["cm", "pos", "tail"]
        name = f"loop{suffix or '_rest'}"
        plots = sim.run(name, APPLICATION.format(vcm=vcm), control(names, f"{name}.raw"), netlist=netlist)
        freq, ratio = return_ratios(plots[-1], names)

        # Report the differential loop at the rest point
        if "dm" in ratio:
            read.append(margin(sim, freq, ratio["dm"], ("dm_ugb_mhz", "dm_pm_deg"), "differential loop"))

        # Report the common-mode loop and the positive loop inside it
        print(f"cm_dc_gain{suffix} = {ratio['cm'][0].real:.6g}")
        print(f"cm_pos_gain{suffix} = {measure.positive_gain(ratio['pos']):.6g}")
        figures = (f"cm_ugb_mhz{suffix}", f"cm_pm_deg{suffix}")
        read.append(margin(sim, freq, ratio["cm"], figures, f"common-mode loop at vcm = {vcm} V"))

        # Report the tail regulation
        print(f"tail_return{suffix} = {ratio['tail'][0].real:.6g}")
        figures = (f"tail_ugb_mhz{suffix}", f"tail_pm_deg{suffix}")
        read.append(margin(sim, freq, ratio["tail"], figures, f"tail regulation at vcm = {vcm} V"))
    return 0 if all(read) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, probe.NetlistError, ValueError, OSError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
