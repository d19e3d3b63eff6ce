import os
import sys

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from merge_fingers import NetlistError, joined_lines, merge

# Magic's RC netlist of the core holds some 20,000 wire resistors and costs minutes
# a transient. The reduced netlist keeps Magic's capacitance-only extraction, merges
# the fingers, and puts one resistor in front of each device terminal that carries
# RF: the effective resistance of its feed or return in the RC netlist, taken with
# the feed node grounded and the current shared equally by the terminals.

MIM = "sky130_fd_pr__cap_mim_m3_1"
SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "circuits", "lna_core.spice")


def net_of(node):
    return node.split("__")[0]


def side(device, name):
    return [word for word in device if word.startswith(name + "=")][0].split("=")[1]


def devices(lines):
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "X":
            found.append(words)
    return found


def model(words):
    return next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))


def schematic_widths(path):
    """MIM widths of the core's schematic by instance name."""
    widths = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if words and words[0].lower().startswith("xc") and MIM in words:
                widths[words[0].lower()] = float(side(words, "w"))
    return widths


WIDTHS = {}


def is_mim(width, name):
    return name in WIDTHS and abs(width - WIDTHS[name]) < 0.01


def roles(words):
    """The roles of one extracted device: (path name, terminal index) pairs."""
    kind = model(words)
    nets = [net_of(node) for node in words[1:words.index(kind)]]
    if kind == MIM:
        width = float(side(words, "w"))
        top, bottom = nets
        if is_mim(width, "xcin") and top == "gate":
            return [("gate_feed", 1)]
        if is_mim(width, "xc2") and bottom == "vss":
            return [("c2_out", 1), ("c2_return", 2)]
        if is_mim(width, "xc1") and top == "tank":
            return [("c1_tank", 1), ("c1_out", 2)]
        if is_mim(width, "xcfix") and bottom == "vss":
            return [("cfix_tank", 1), ("cfix_return", 2)]
        if top == "tank" and bottom.startswith("xbank_n"):
            return [("bank_tank", 1), (bottom + "_units", 2)]
        if is_mim(width, "xcb") and top == "vcas":
            return [("vcas_feed", 1), ("cb_return", 2)]
        if is_mim(width, "xcf") and top == "ibias":
            return [("ibias_feed", 1), ("cf_return", 2)]
        return []
    if kind.startswith("sky130_fd_pr__nfet"):
        drain, gate, source, bulk = nets
        length = float(side(words, "l"))
        if kind.endswith("_lvt") and gate == "gate" and abs(length - 0.5) < 1e-6:
            return [("m1_gate", 2), ("m1_source", 1 if drain == "src" else 3)]
        if kind.endswith("_lvt") and gate == "vcas":
            return [("m2_gate", 2)]
        if kind.endswith("_lvt") and gate == "ibias":
            return [("m3_gate", 2)]
        if not kind.endswith("_lvt") and "vss" in (drain, source) and gate.startswith("xbank_g"):
            bit = source if drain == "vss" else drain
            return [("switch_return", 1 if drain == "vss" else 3), (bit + "_switch", 3 if drain == "vss" else 1)]
    return []


# Each lumped resistor: its name, the net, the feed (a role, or the port), the
# terminals it feeds, and the node that those terminals move to.
PATHS = [
    ("m1_gate", "gate", "gate_feed", "m1_gate", "gate_m1"),
    ("m2_gate", "vcas", "vcas_feed", "m2_gate", "vcas_m2"),
    ("m3_gate", "ibias", "ibias_feed", "m3_gate", "ibias_m3"),
    ("m1_source", "src", "port", "m1_source", "src_m1"),
    ("c2_return", "vss", "port", "c2_return", "vss_c2"),
    ("cfix_return", "vss", "port", "cfix_return", "vss_cfix"),
    ("cb_return", "vss", "port", "cb_return", "vss_cb"),
    ("cf_return", "vss", "port", "cf_return", "vss_cf"),
    ("switch_return", "vss", "port", "switch_return", "vss_switch"),
    ("bank_tank", "tank", "port", "bank_tank", "tank_bank"),
    ("c1_tank", "tank", "port", "c1_tank", "tank_c1"),
    ("cfix_tank", "tank", "port", "cfix_tank", "tank_cfix"),
    ("c1_out", "rf_out", "port", "c1_out", "rf_out_c1"),
    ("c2_out", "rf_out", "port", "c2_out", "rf_out_c2"),
] + [(f"bit{bit}", f"xbank_n{bit}", f"xbank_n{bit}_switch", f"xbank_n{bit}_units", f"xbank_n{bit}_units")
     for bit in range(4)]


def effective_resistance(resistors, net, feeds, targets):
    index = {}
    rows, cols, values = [], [], []
    for a, b, value in resistors:
        if net_of(a) != net or net_of(b) != net:
            continue
        i = index.setdefault(a, len(index))
        j = index.setdefault(b, len(index))
        g = 1.0 / value
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    grounded = {index[node] for node in feeds if node in index}
    if not grounded:
        raise NetlistError(f"no resistor of net {net} reaches its feed")
    missing = [node for node in targets if node not in index]
    if missing:
        raise NetlistError(f"net {net}: {len(missing)} terminals have no resistor, {missing[0]} first")
    size = len(index)
    matrix = scipy.sparse.csr_matrix((values, (rows, cols)), shape=(size, size))
    keep = [i for i in range(size) if i not in grounded]
    position = {node: k for k, node in enumerate(keep)}
    current = np.zeros(len(keep))
    for node in targets:
        if index[node] in grounded:
            continue
        current[position[index[node]]] += 1.0 / len(targets)
    voltage = scipy.sparse.linalg.spsolve(matrix[keep][:, keep].tocsc(), current)
    return float(current @ voltage)


def resistances(rc_text):
    lines = joined_lines(rc_text)
    resistors = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "R":
            if len(words) < 4:
                raise NetlistError(f"cannot read resistor: {line}")
            try:
                resistors.append((words[1], words[2], float(words[3])))
            except ValueError as error:
                raise NetlistError(f"cannot read resistor: {line}") from error
    if not resistors:
        raise NetlistError("the RC netlist holds no resistor")
    nodes = {}
    for words in devices(lines):
        for role, terminal in roles(words):
            nodes.setdefault(role, []).append(words[terminal])
    values = {}
    for name, net, feed, target, _ in PATHS:
        feeds = [net] if feed == "port" else nodes.get(feed, [])
        if not nodes.get(target) or not feeds:
            raise NetlistError(f"the RC netlist has no {target if not nodes.get(target) else feed} for {name}")
        values[name] = (effective_resistance(resistors, net, feeds, nodes[target]), len(nodes[target]))
    return values


def reduce(c_text, values):
    lines = joined_lines(c_text)
    moved = {target: node for _, _, _, target, node in PATHS}
    out = []
    counts = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".ends":
            for name, net, _, target, node in PATHS:
                if counts.get(target):
                    out.append(f"Rlump_{name} {net} {node} {values[name][0]:.4g}")
            out.append(line)
            continue
        if not words or words[0][:1].upper() != "X":
            out.append(line)
            continue
        for role, terminal in roles(words):
            if role in moved:
                words[terminal] = moved[role]
                counts[role] = counts.get(role, 0) + 1
        out.append(" ".join(words))
    for name, _, _, target, _ in PATHS:
        if not counts.get(target):
            raise NetlistError(f"the capacitance netlist has no terminal for {name}")
    merged, fingers, groups = merge("\n".join(out))
    return merged, counts


# Magic's sky130A tech adds the metal 4 to metal 3 overlap under every capm on
# top of the MIM model, which holds the whole plate capacitance already.
MIM_OVERLAP = 84.03e-18  # F/um2, defaultoverlap allm4 over allm3


def without_mim_overlap(text):
    """The netlist less each MIM's overlap, taken from the wiring between its plates."""
    lines = text.splitlines()
    home = {node: net for _, net, _, _, node in PATHS}
    overlap = {}
    for words in devices(lines):
        if model(words) == MIM:
            top, bottom = home.get(words[1], words[1]), home.get(words[2], words[2])
            if top != bottom:
                key = frozenset((top, bottom))
                overlap[key] = overlap.get(key, 0.0) + MIM_OVERLAP * float(side(words, "w")) * float(side(words, "l"))
    wiring = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Cw") and frozenset(words[1:3]) in overlap:
            wiring[frozenset(words[1:3])] = wiring.get(frozenset(words[1:3]), 0.0) + float(words[3])
    out = []
    for line in lines:
        words = line.split()
        key = frozenset(words[1:3]) if words and words[0].startswith("Cw") else None
        if key in overlap:
            scale = max(0.0, 1.0 - overlap[key] / wiring[key])
            words[3] = f"{float(words[3]) * scale:.6g}"
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corrected = "--without-mim-overlap" in argv
    argv = [word for word in argv if word != "--without-mim-overlap"]
    if len(argv) != 3:
        print("usage: reduce.py [--without-mim-overlap] C_NETLIST RC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    c_path, rc_path, target = argv
    try:
        WIDTHS.update(schematic_widths(SCHEMATIC))
        with open(rc_path) as handle:
            values = resistances(handle.read())
        with open(c_path) as handle:
            reduced, counts = reduce(handle.read(), values)
    except (OSError, NetlistError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    if corrected:
        reduced = without_mim_overlap(reduced)
    header = [f"* Written by layout/reduce.py from {c_path} and {rc_path}"
              + (", less Magic's metal 4 to metal 3 overlap under each MIM." if corrected else "."),
              "* Lumped resistances from the RC netlist, ohm:"]
    header += [f"*   {name:14s} {values[name][0]:8.3f}  ({values[name][1]} terminals)" for name, *_ in PATHS]
    with open(target, "w") as handle:
        handle.write("\n".join(header) + "\n" + reduced)
    for line in header[1:]:
        print(line[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
