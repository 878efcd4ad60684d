#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted cell into one instance each, for simulation.

Magic writes each finger of a drawn transistor as its own instance: the first
OTA's extraction holds 456 of them where its schematic has 52, and a transient
costs about as many times more. Fingers of one kit model with the same width,
length and gate, drain, source and body nets are parallel copies of one device,
so they become one instance with m = N (the copies) and mult = N (which the kit's
mismatch terms divide by, as sqrt(l w mult)). Each copy takes the group's mean
drain and source areas and perimeters, so the junctions keep their total area
and perimeter. A finger's drain and source are ordered by net name first, since
Magic names either end the drain. Capacitors and every other line pass unchanged.

usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""
import os
import re
import sys
from collections import OrderedDict

from params import logical_lines

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")
# the parameters that a merged instance carries again; any other would be lost
KNOWN = ("w", "l", "nf") + GEOMETRY


class MergeError(Exception):
    pass


def progress(text):
    print(f"merge_fingers: {text}", file=sys.stderr, flush=True)


def parse_device(line):
    """(name, nets, model, parameters) of a kit transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx":
        return None
    nets, model = words[1:5], words[5]
    if not MOS_MODEL.match(model):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unparsed parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"parameter {key} is not a number in: {line}")
    unknown = [key for key in parameters if key not in KNOWN]
    if unknown:
        raise MergeError(f"parameter {', '.join(unknown)} would be lost in merging: {line}")
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    if "m" in parameters or "mult" in parameters or parameters.get("nf", 1.0) != 1.0:
        raise MergeError(f"an extracted finger with m, mult or nf is not expected: {line}")
    return words[0], nets, model, parameters


def oriented(nets, parameters):
    """Drain and source ordered by net name, with their areas and perimeters."""
    drain, gate, source, body = nets
    if drain <= source:
        return (drain, gate, source, body), parameters
    swapped = OrderedDict(parameters)
    for a, b in (("ad", "as"), ("pd", "ps")):
        swapped[a], swapped[b] = parameters.get(b, 0.0), parameters.get(a, 0.0)
    return (source, gate, drain, body), swapped


def merge(text):
    """The netlist with parallel fingers merged, and the instance counts before and after."""
    out, groups, order = [], OrderedDict(), []
    for line in logical_lines(text):
        device = parse_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.append(None)  # place of the merged devices
            out.append(line)
            continue
        name, nets, model, parameters = device
        nets, parameters = oriented(nets, parameters)
        key = (model, nets, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, parameters))
    if None not in out:
        raise MergeError("no .ends line")
    if not groups:
        raise MergeError("no kit transistor in the netlist")

    merged = []
    for index, key in enumerate(order):
        model, nets, width, length = key
        members = groups[key]
        count = len(members)
        words = [f"XM{index}", *nets, model]
        for term in GEOMETRY:
            mean = sum(parameters.get(term, 0.0) for _, parameters in members) / count
            words.append(f"{term}={mean:.6g}")
        words += [f"w={width:.6g}", f"l={length:.6g}"]
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        merged.append(" ".join(words))
    place = out.index(None)
    lines = out[:place] + merged + out[place + 1:]
    fingers = sum(len(members) for members in groups.values())
    return "\n".join(lines) + "\n", fingers, len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv
    try:
        if not os.path.isfile(source):
            raise MergeError(f"no extracted netlist {source}")
        with open(source) as handle:
            text, fingers, devices = merge(handle.read())
    except MergeError as error:
        progress(f"FAILED {error}")
        return 1
    header = (f"* Generated by tools/merge_fingers.py from {os.path.basename(source)}: "
              f"{fingers} transistor fingers merged into {devices} instances\n")
    with open(target, "w") as handle:
        handle.write(header + text)
    progress(f"{source}: {fingers} fingers into {devices} instances, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
