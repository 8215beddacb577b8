#!/usr/bin/env python3
"""Error budget of the OTA."""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kudzu import model  # noqa: E402
from kudzu.decks import FIXTURE, HELD  # noqa: E402
from kudzu.raw import read_raw  # noqa: E402

# Pelgrom coefficients of the kit's mismatch library: threshold (V um) and current factor (um)
AVT = {"pmos": 2.2e-3, "nmos": 3.9e-3}
ABETA = {"pmos": 0.33e-2, "nmos": 0.5e-2}

GROUPS = {
    "pair": "input pair",
    "fixed": "fixed loads on the replica's diode",
    "common": "common-mode loads on vcmfb",
    "boost": "boost sinks and shares on the first-stage outputs",
}


BRANCHES = {
    ("vbp", "outp"): "output source, outp", ("vbp", "outn"): "output source, outn",
    ("xoutp_bo", "outp"): "push copy, outp", ("xoutn_bo", "outn"): "push copy, outn",
    ("xoutp_bo", "xoutp_bo"): "push diode, outp", ("xoutn_bo", "xoutn_bo"): "push diode, outn",
    ("xoutp_bo", "o1n"): "first-stage share, outp", ("xoutn_bo", "o1p"): "first-stage share, outn",
    ("xinput_tg", "xinput_cs"): "input tail", ("xinput_bt", "xinput_cs"): "tail boost copy",
    ("xinput_tg", "xinput_rcs"): "tail replica", ("xinput_re", "xinput_re"): "tail return diode",
    ("xinput_re", "xinput_tg"): "tail return copy", ("xinput_rs", "vcmfb"): "common-mode loop, standing current",
    ("xinput_rs", "xinput_rs"): "standing current diode",
    ("xinput_bt", "xinput_bt"): "tail boost diode",
    ("adapt_p", "xclamp_xmirror_p_drain"): "mirror copy, p", ("adapt_n", "xclamp_xmirror_n_drain"): "mirror copy, n",
    ("adapt_p", "adapt_p"): "mirror input, p", ("adapt_n", "adapt_n"): "mirror input, n",
    ("vbp", "xreplica_common_p"): "replica tail, p", ("vbp", "xreplica_common_n"): "replica tail, n",
    ("vbp", "xreplica_sub_p"): "replica dead zone, p", ("vbp", "xreplica_sub_n"): "replica dead zone, n",
    ("vbp", "xreplica_cascode"): "replica cascode bias", ("vbp", "vbp"): "vbp diode",
    ("vbp", "vbc"): "cascode bias",
    ("vbp", "iclamp"): "clamp steering load", ("iclamp", "xsteer_rline"): "clamp steering replica, series device",
    ("xsteer_rbo", "xsteer_rbo"): "clamp steering replica, push diode",
    ("xsteer_rbo", "xsteer_compare"): "clamp steering replica, push copy",
    ("vcm", "xsteer_common"): "clamp steering amplifier, vcm side",
    ("xreplica_rel_p", "xreplica_rel_p"): "release diode, p", ("xreplica_rel_n", "xreplica_rel_n"): "release diode, n",
    ("xreplica_rel_p", "xreplica_sub_p"): "release copy, p", ("xreplica_rel_n", "xreplica_sub_n"): "release copy, n",
    ("xcmfb_dr", "vcmfb"): "common-mode amplifier, vcm half copy", ("xcmfb_dr", "xcmfb_dr"): "common-mode amplifier, vcm diode",
    ("xcmfb_ds", "xcmfb_nd"): "common-mode amplifier, sense half copy",
    ("xcmfb_ds", "xcmfb_ds"): "common-mode amplifier, sense diode",
}


class BudgetError(Exception):
    pass


def devices(netlist):
    """Devices of the extracted ota: name, kind, drain, gate, source, W and L in um."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(words[5])
        if kind is None:
            continue
        size = dict(re.findall(r"\b([wl])=([0-9.]+)u", line))
        found.append(dict(name=words[0].lower(), kind=kind, drain=words[1], gate=words[2], source=words[3],
                          w=float(size["w"]), l=float(size["l"])))
    if not found:
        raise BudgetError(f"{netlist}: no MOS device found")
    return found


def first_stage_group(device):
    if device["drain"] not in ("o1p", "o1n"):
        return None
    gate = device["gate"]
    if gate in ("inp", "inn"):
        return "pair"
    if gate == "xinput_rd":
        return "fixed"
    if gate == "vcmfb":
        return "common"
    if gate.startswith(("vboost", "xoutp_bo", "xoutn_bo")):
        return "boost"
    return None


def operating_point(run, source, folder, body, probes):
    """gm and drain current of each probed device at one operating point."""
    lines = [f"print @n.xdut.{name}.nsg13_lv_{kind}[gm] @n.xdut.{name}.nsg13_lv_{kind}[ids]" for name, kind in probes]
    deck = folder / f"{run}.sp"
    deck.write_text(f"ota budget {run}\n.include {source / 'header.spice'}\n.include {source / 'cells.spice'}\n"
                    f"{body}\n.control\nset num_threads=1\nop\n" + "\n".join(lines) + "\n.endc\n.end\n")
    print(f"budget: running {run}", file=sys.stderr, flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    matches = re.findall(r"@n\.xdut\.(\S+?)\.nsg13_lv_\w+\[(\w+)\] = (\S+)", done.stdout)
    values = {(name, quantity): float(number) for name, quantity, number in matches}
    if done.returncode != 0 or len(values) != 2 * len(probes):
        raise BudgetError(f"{run}: ngspice failed or printed {len(values)} of {2 * len(probes)} values")
    return values


def offset_split(found, values):
    """Input-referred offset sigma of each first-stage group, V, with its side's gm over the pair's."""
    sides = defaultdict(lambda: dict(gm=0.0, ids=0.0, area=0.0, kind=None, count=0))
    for device in found:
        group = first_stage_group(device)
        if group is None:
            continue
        side = sides[(group, device["drain"])]
        side["gm"] += values[(device["name"], "gm")]
        side["ids"] += abs(values[(device["name"], "ids")])
        side["area"] += device["w"] * device["l"]
        side["kind"] = device["kind"]
        side["count"] += 1
    gm1 = (sides[("pair", "o1p")]["gm"] + sides[("pair", "o1n")]["gm"]) / 2
    if not gm1 > 0:
        raise BudgetError("no input pair on o1p and o1n")

    rows = []
    for group in GROUPS:
        one = sides[(group, "o1p")]
        if one["count"] == 0:
            raise BudgetError(f"no device of the {GROUPS[group]} group")
        # threshold and current-factor mismatch of one side against the other
        sigma_vt = AVT[one["kind"]] / math.sqrt(one["area"])
        sigma_beta = ABETA[one["kind"]] / math.sqrt(one["area"])
        sigma = math.sqrt(2) * math.hypot(sigma_vt * one["gm"], sigma_beta * one["ids"]) / gm1
        rows.append((group, one["count"], one["area"], one["gm"] / gm1, sigma))
    return rows


def offset_samples(spec):
    """Offsets of the mismatch samples of the offset bench, mV."""
    samples = []
    for log in sorted(Path(spec, "offset").glob("tt_sample_*/run.log")):
        match = re.search(r"^vos_mv = (\S+)", log.read_text(), re.M)
        if match is None:
            raise BudgetError(f"{log}: no vos_mv")
        samples.append(float(match.group(1)))
    if len(samples) < 10:
        raise BudgetError(f"{spec}/offset: only {len(samples)} mismatch samples")
    return samples


def from_vdd(device):
    """The terminal that is not vdd, for a device with one end at vdd, else None."""
    ends = (device["drain"], device["source"])
    if ends.count("vdd") != 1:
        return None
    return ends[1] if ends[0] == "vdd" else ends[0]


def supply_branches(found, at_rest, at_clamp):
    """Current from vdd of each branch, grouped by gate and the other end, A, at rest and at the clamp."""
    branches = defaultdict(lambda: [0.0, 0.0])
    for device in found:
        other = from_vdd(device)
        if other is None:
            continue
        key = (device["gate"], other)
        branches[key][0] += abs(at_rest[(device["name"], "ids")])
        branches[key][1] += abs(at_clamp[(device["name"], "ids")])
    return branches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/ota/spec"), help="run folders of the last sign-off")
    parser.add_argument("--out", default=str(ROOT / "doc/budget.rst"))
    args = parser.parse_args()
    run = Path(args.spec) / "model" / "tt"
    for name in ("header.spice", "cells.spice", "model_parameters.json", "rest.raw", "components.raw"):
        if not (run / name).is_file():
            raise BudgetError(f"{run / name}: missing; run make signoff first")

    # rest point from the model bench's run
    plot = read_raw(run / "rest.raw", all_plots=True)[0]
    rest = {key: float(plot.find(name)[-1]) for key, name in
            (("v1p", "v(xdut.o1p)"), ("v1n", "v(xdut.o1n)"), ("voutp", "v(outp)"), ("voutn", "v(outn)"),
             ("vinp", "v(inp)"), ("vinn", "v(inn)"))}
    parameters = model.load_parameters(run / "model_parameters.json")

    # the kit's ngspice start-up file loads the device models
    folder = ROOT / "build" / "budget"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BudgetError(f"{kit}: missing")
    shutil.copy(kit, folder / ".spiceinit")

    found = devices(run / "cells.spice")
    probes = [(d["name"], d["kind"]) for d in found if first_stage_group(d) or from_vdd(d)]
    at_rest = operating_point("budget_rest", run, folder, FIXTURE.format(vcm_ac="") + HELD.format(vd=0, outp_wave=0, outn_wave=0, **rest), probes)
    at_clamp = operating_point("budget_clamp", run, folder, FIXTURE.format(vcm_ac="") + HELD.format(vd=0.5, outp_wave=0, outn_wave=0, **rest), probes)

    # offset
    split = offset_split(found, at_rest)
    samples = offset_samples(args.spec)
    total = math.sqrt(sum(row[4] ** 2 for row in split))
    lines = [".. Generated by scripts/budget.py from the runs of the last make signoff; do not edit.", ""]
    lines += ["Input offset at tt", "~~~~~~~~~~~~~~~~~~", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - group", "     - devices a side", "     - gate area a side (um2)", "     - gm over the pair's",
              "     - sigma (mV)"]
    for group, count, area, ratio, sigma in split:
        lines += [f"   * - {GROUPS[group]}", f"     - {count}", f"     - {area:.1f}", f"     - {ratio:.3f}",
                  f"     - {sigma * 1e3:.2f}"]
    lines += ["   * - sum of squares", "     -", "     -", "     -", f"     - {total * 1e3:.2f}",
              f"   * - {len(samples)} mismatch samples (``offset``)", "     -", "     -", "     -",
              f"     - {statistics.stdev(samples):.2f} (mean {statistics.mean(samples):.2f})", ""]

    # gain, with the network resistor of the same run
    components = read_raw(run / "components.raw", all_plots=True)[0]
    resistor = 1.0 / abs(float(components.find("i(vr1)")[0]))
    m = model.Model(parameters, model.Network(rs=resistor, rf=resistor))
    a0 = m.open_loop_gain()
    lines += ["Gain at tt", "~~~~~~~~~~", "",
              f"The model's DC gain, loaded by the network ({resistor / 1e3:.2f} kOhm), is {20 * math.log10(a0):.1f} dB, "
              f"so the closed loop's static gain error is {100 * (1 - model.closed_loop_gain(a0)):.2f} %.", ""]

    # supply
    branches = supply_branches(found, at_rest, at_clamp)
    lines += ["Supply branches at tt", "~~~~~~~~~~~~~~~~~~~~~", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - branch", "     - gate, other end", "     - at rest (uA)", "     - one sign at the clamp (uA)"]
    for (gate, drain), (idle, clamp) in sorted(branches.items(), key=lambda item: -item[1][1]):
        if max(idle, clamp) < 0.05e-6:
            continue
        lines += [f"   * - {BRANCHES.get((gate, drain), '')}", f"     - ``{gate}``, ``{drain}``", f"     - {idle * 1e6:.1f}",
                  f"     - {clamp * 1e6:.1f}"]
    idle = sum(value[0] for value in branches.values())
    clamp = sum(value[1] for value in branches.values())
    lines += ["   * - total from vdd (the 10 uA reference current comes in at ``ibias``)", "     -",
              f"     - {idle * 1e6:.1f}", f"     - {clamp * 1e6:.1f}", ""]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"budget: wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, model.ModelError, OSError, ValueError, KeyError) as exc:
        print(f"budget: {exc}", file=sys.stderr)
        sys.exit(1)
