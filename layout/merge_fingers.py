#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's core netlist into the schematic's instances.

Usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST

Magic writes every finger of the pass array and of the pull-down as a device of its
own, and the 400 pass fingers alone make a run about four times slower than the
schematic. Each group listed in GROUPS is one instance in the schematic, so its
fingers become one kit instance with mult and m, which scales the kit's mismatch as
the schematic does. Dummies with all four terminals on one net carry no current and
no charge, so they are dropped. Every other device and every capacitor is kept as
Magic wrote it.
"""

import re
import sys
from collections import OrderedDict

# (model, gate net, the two channel nets, bulk net, w, l) of a schematic instance drawn as fingers
GROUPS = [
    ("sky130_fd_pr__nfet_01v8_lvt", "gate", ("vin", "vout"), "vout", 2.0, 0.25),
    ("sky130_fd_pr__pfet_g5v0d10v5", "xdrv_sink_gate", ("vout", "vss"), "vout", 10.0, 0.5),
]

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")


class NetlistError(Exception):
    pass


def parameters(text):
    values = OrderedDict()
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def number(value):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", value)
    if not match:
        raise NetlistError(f"unreadable number {value!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def group_of(model, drain, gate, source, bulk, values):
    for index, (group_model, group_gate, channel, group_bulk, width, length) in enumerate(GROUPS):
        if (model == group_model and gate == group_gate and bulk == group_bulk
                and sorted((drain, source)) == sorted(channel)
                and abs(number(values["w"]) - width) < 1e-9 and abs(number(values["l"]) - length) < 1e-9):
            return index
    return None


def merge(lines):
    kept = []
    fingers = {index: [] for index in range(len(GROUPS))}
    first_place = {}
    for line in lines:
        found = DEVICE.match(line)
        if not found:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        if drain == gate == source == bulk:
            continue
        values = parameters(rest)
        index = group_of(model, drain, gate, source, bulk, values)
        if index is None:
            kept.append(line)
            continue
        # take the drain as the group's first channel net, so the diffusions add up by side
        if drain != GROUPS[index][2][0]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        fingers[index].append(values)
        first_place.setdefault(index, len(kept))
        kept.append(None)

    for index, group in fingers.items():
        if not group:
            raise NetlistError(f"no fingers of group {GROUPS[index][:4]} in the netlist")
        model, gate, (drain, source), bulk, width, length = GROUPS[index]
        count = len(group)
        mean = {key: sum(number(values[key]) for values in group) / count for key in ("ad", "as", "pd", "ps")}
        kept[first_place[index]] = (
            f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} ps={mean['ps']:.6g} "
            f"mult={count} m={count}")
    return [line for line in kept if line is not None]


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt parq_core") for line in lines):
        raise NetlistError(f"{argv[1]} holds no parq_core subcircuit")
    merged = merge(lines)
    merged.insert(1, "* fingers merged by layout/merge_fingers.py from Magic's netlist")
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        sys.exit(1)
