import re
import sys
from collections import OrderedDict

# Magic extracts every gate stripe as a device of its own, which makes a transient
# of the whole receiver run more than twice as long. Fingers that share gate, bulk,
# model and length, and the same pair of diffusion nets, are written back as one
# multi-finger device. Every other line, the wiring capacitance included, is kept.

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
GEOMETRY = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """The extracted netlist can't be read."""


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"not a parameter: {item!r}")
        key, value = item.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {key} is not a number: {value!r}") from error
    return values


def merge(text):
    """The netlist with parallel fingers merged, and the count of fingers read."""
    lines = joined_lines(text)
    groups = OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        missing = [key for key in GEOMETRY + ("l",) if key not in values]
        if missing:
            raise NetlistError(f"{name} has no {', '.join(missing)}")
        if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
            raise NetlistError(f"{name} is not a single finger")
        key = (frozenset((drain, source)), gate, bulk, model.lower(), round(values["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "l": values["l"], "nf": 0,
                           **{item: 0.0 for item in GEOMETRY}}
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["nf"] += 1
        group["w"] += values["w"]
        group["ad"] += values["as"] if swapped else values["ad"]
        group["as"] += values["ad"] if swapped else values["as"]
        group["pd"] += values["ps"] if swapped else values["pd"]
        group["ps"] += values["pd"] if swapped else values["ps"]
        fingers += 1
    text_out = []
    for line in out:
        if isinstance(line, tuple):
            group = groups[line]
            text_out.append(
                f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                f"{group['model']} w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']} "
                f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
        else:
            text_out.append(line)
    return "\n".join(text_out) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: {source} holds no transistor", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {fingers} fingers as {devices} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
