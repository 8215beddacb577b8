"""Loop probes in a SPICE netlist."""

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def _logical_lines(text: str) -> list[str]:
    """Lines with continuations joined, comments and inline $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _instance(tokens: list[str]) -> tuple[list[str], str, list[str]]:
    """Nodes, subcircuit or model name and parameters of an X line."""
    words = [word for word in tokens[1:] if "=" not in word]
    params = [word for word in tokens[1:] if "=" in word]
    if len(words) < 2:
        raise NetlistError(f"instance {tokens[0]} has no nodes or no subcircuit name")
    return words[:-1], words[-1], params


def parse(text: str) -> tuple[dict[str, dict], list]:
    """Subcircuits of a netlist by lower-case name, and the order of everything in it."""
    subckts, order, current = {}, [], None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt opens inside {current}")
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            current = tokens[1].lower()
            ports = [word for word in tokens[2:] if "=" not in word]
            subckts[current] = {"ports": ports, "params": [w for w in tokens[2:] if "=" in w], "lines": []}
            order.append(current)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without a .subckt")
            current = None
        elif current is not None:
            subckts[current]["lines"].append(tokens)
        else:
            order.append(tokens)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts, order


def _instances_of(subckts: dict, name: str) -> list[tuple[str, int]]:
    """Every instance of a subcircuit: the subcircuit holding it and the line's index."""
    found = []
    for holder, body in subckts.items():
        for index, tokens in enumerate(body["lines"]):
            if tokens[0][0].lower() == "x" and _instance(tokens)[1].lower() == name:
                found.append((holder, index))
    return found


def _matches(subckts: dict, name: str, nets, net: str, drains: set[str], found: list) -> None:
    """Walk the hierarchy below one subcircuit with its nets named as at the top (None at the top)."""

    def named(node):
        if nets is None:
            return node
        return nets.get(node, f"{name}.{node}")

    for index, tokens in enumerate(subckts[name]["lines"]):
        if tokens[0][0].lower() != "x":
            continue
        nodes, model, _ = _instance(tokens)
        model = model.lower()
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{name}: {tokens[0]} has {len(nodes)} nodes, not 4")
            drain, gate = (named(node) for node in nodes[:2])
            if gate == net and (drains is None or drain in drains):
                found.append((name, index, drain))
        elif model in subckts:
            ports = subckts[model]["ports"]
            if len(ports) != len(nodes):
                raise NetlistError(f"{name}: {tokens[0]} gives {len(nodes)} nodes to {model}, which has {len(ports)}")
            inner = {port: named(node) for port, node in zip(ports, nodes)}
            _matches(subckts, model, inner, net, drains, found)


def split_gates(text: str, top: str, net: str, drains: list[str] | None, new_net: str, extra: str = "") -> str:
    """Move the gates on `net` of the MOS devices draining into `drains` onto `new_net`.

    The devices may lie anywhere below the subcircuit `top`, with every net
    named as at its ports. `new_net` is taken up through the ports of each
    subcircuit between them and `top`, where it stays an inner net, and
    `extra` (elements that join `net` and `new_net`) is placed inside `top`.
    Every drain must be found at least once. With `drains` None every MOS gate
    on `net` moves, and at least one must be found. A subcircuit that holds
    such a device must be used exactly once, since its other uses would be
    split too.
    """
    subckts, order = parse(text)
    top = top.lower()
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    found = []
    _matches(subckts, top, None, net, None if drains is None else set(drains), found)
    if drains is None and not found:
        raise NetlistError(f"no MOS gate on {net}")
    missing = [drain for drain in drains or [] if drain not in {drain for *_, drain in found}]
    if missing:
        raise NetlistError(f"no MOS gate on {net} drains into {', '.join(missing)}")

    # Take the new net up to the top through every subcircuit between
    edits = {}
    for name, index, _ in found:
        edits.setdefault(name, {})[index] = "gate"
    threaded = set()
    pending = [name for name in edits if name != top]
    while pending:
        name = pending.pop()
        if name in threaded:
            continue
        uses = _instances_of(subckts, name)
        if len(uses) != 1:
            raise NetlistError(f"{name} is used {len(uses)} times, so its gates cannot be split for one use")
        threaded.add(name)
        holder, index = uses[0]
        edits.setdefault(holder, {})[index] = "port"
        if holder != top:
            pending.append(holder)

    # Write the netlist back with the edits
    out = []
    for item in order:
        if not isinstance(item, str):
            out.append(" ".join(item))
            continue
        name, body = item, subckts[item]
        ports = body["ports"] + ([new_net] if name in threaded else [])
        out.append(" ".join([".subckt", name] + ports + body["params"]))
        for index, tokens in enumerate(body["lines"]):
            tokens = list(tokens)
            edit = edits.get(name, {}).get(index)
            if edit == "gate":
                nodes, model, params = _instance(tokens)
                tokens = [tokens[0], nodes[0], new_net] + nodes[2:] + [model] + params
            elif edit == "port":
                nodes, model, params = _instance(tokens)
                tokens = [tokens[0]] + nodes + [new_net, model] + params
            out.append(" ".join(tokens))
        if name == top and extra:
            out.extend(line.strip() for line in extra.strip().splitlines())
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def tian(vx, ix, vy, iy) -> np.ndarray:
    """Return ratio from Tian's double injection at a probe from node x to node y.

    Run 1 injects a unit voltage in series (vx, ix: the x node's voltage and
    the probe's current); run 2 injects a unit current into x (vy, iy: the
    same two quantities). The return ratio of a negative feedback loop is
    positive at DC:

        T = -1 / (1 - 1 / (2 (ix vy - vx iy) + vx + iy))
    """
    arrays = [np.asarray(value, dtype=complex) for value in (vx, ix, vy, iy)]
    if len({array.shape for array in arrays}) != 1:
        raise ValueError("the four probe quantities differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a probe quantity holds NaN or infinite values")
    vx, ix, vy, iy = arrays
    inner = 2.0 * (ix * vy - vx * iy) + vx + iy
    if np.any(inner == 0.0):
        raise ValueError("the probe quantities make the return ratio undefined")
    outer = 1.0 - 1.0 / inner
    if np.any(outer == 0.0):
        raise ValueError("the probe quantities make the return ratio infinite")
    return -1.0 / outer
