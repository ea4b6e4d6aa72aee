#!/usr/bin/env python3
"""Moves the smallest coupling capacitors of an extracted netlist to ground at both ends.

A capacitor under the threshold between two signal nets becomes one capacitor of the same
value from each net to the ground net, so every net keeps its total capacitance. Thousands
of couplings of a few attofarads (each bitline to every CTRLB line, for example) otherwise
fill the simulator's matrix and cost about 40 % of a whole-macro run.

With --merge-parallel, transistors that the drawing split into parallel halves (the sense
amplifier's cross-quads, for example) become one device with ng fingers, the summed width
and the summed junctions, which the kit's model evaluates once.
"""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum]?)[a-zA-Z]*$")


class ReduceError(Exception):
    pass


def farads(text):
    found = NUMBER.match(text.lower())
    if not found or found.group(2) == "meg":
        raise ReduceError(f"not a capacitance: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def reduce(lines, cell, ground, threshold):
    """The netlist's lines with the couplings under `threshold` moved to `ground`."""
    inside, seen, moved = False, False, 0
    lumped = defaultdict(float)
    out = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if ground not in words[2:]:
                raise ReduceError(f"line {number}: {cell} has no port {ground}")
            inside, seen = True, True
        elif inside and words and words[0].lower() == ".ends":
            out += [f"Clump{n} {net} {ground} {value:.6g}"
                    for n, (net, value) in enumerate(sorted(lumped.items()))]
            inside = False
        elif inside and words and words[0][0] in "Cc":
            if len(words) != 4:
                raise ReduceError(f"line {number}: expected 'Cname a b value': {line.strip()}")
            _, a, b, value = words
            value = farads(value)
            if value < 0:
                raise ReduceError(f"line {number}: negative capacitance")
            if ground not in (a, b) and a != b and value < threshold:
                lumped[a] += value
                lumped[b] += value
                moved += 1
                continue
        out.append(line.rstrip("\n"))
    if not seen:
        raise ReduceError(f"no .subckt {cell}")
    if inside:
        raise ReduceError(f".subckt {cell} has no .ends")
    return out, moved


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def device_fields(words, number):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a transistor line."""
    if len(words) < 6:
        raise ReduceError(f"line {number}: a transistor needs four nets and a model")
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise ReduceError(f"line {number}: cannot read '{word}'")
        params[key.lower()] = value
    for key in SUMMED[:1] + ("l",):
        if key not in params:
            raise ReduceError(f"line {number}: no {key}=")
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), params


def merge_parallel(lines):
    """The lines with parallel transistors of one model, length and gate merged into one.

    Two devices are parallel when they share gate and bulk and join the same two nets, in
    either order. The merged device keeps the first one's name and orientation, and adds
    each other's drain side to whichever side it joins.
    """
    groups, order, out = {}, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() in MOS_MODELS:
            fields = device_fields(words, number)
            name, drain, gate, source, bulk, model, params = fields
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
            key = (model, gate, bulk, frozenset((drain, source)), rest)
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append(fields)
        else:
            out.append(line.rstrip("\n"))
    merged = 0
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        devices = groups[item]
        name, drain, gate, source, bulk, model, params = devices[0]
        if len(devices) == 1:
            words = [name, drain, gate, source, bulk, model]
            result.append(" ".join(words + [f"{k}={v}" for k, v in params.items()]))
            continue
        totals = {key: 0.0 for key in SUMMED}
        fingers = 0
        for _, d, _, _, _, _, p in devices:
            swap = d != drain
            for key in SUMMED:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swap else key
                if side in p:
                    totals[key] += spice_value(p[side])
                elif key != "w":
                    raise ReduceError(f"{name}: parallel devices without {side}=")
            fingers += int(p.get("ng", "1"))
        merged += len(devices) - 1
        kept = {k: v for k, v in params.items() if k not in SUMMED + ("ng",)}
        words = [name, drain, gate, source, bulk, model]
        words += [f"{key}={totals[key]:.6g}" for key in SUMMED] + [f"ng={fingers}"]
        words += [f"{k}={v}" for k, v in kept.items()]
        result.append(" ".join(words))
    return result, merged


def spice_value(text):
    found = NUMBER.match(text.lower())
    if not found or found.group(2) == "meg":
        raise ReduceError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ground", required=True, help="ground port of the cell, as in the netlist")
    parser.add_argument("--below", type=float, required=True, help="threshold in farads")
    parser.add_argument("--merge-parallel", action="store_true",
                        help="merge parallel transistors into one device with fingers")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        out, moved = reduce(lines, args.cell, args.ground, args.below)
        merged = 0
        if args.merge_parallel:
            out, merged = merge_parallel(out)
    except (OSError, ReduceError) as error:
        print(f"reduce_couplings: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by tools/reduce_couplings.py from {args.netlist}: {moved} couplings "
              f"under {args.below:g} F moved to {args.ground}")
    if args.merge_parallel:
        header += f", {merged} parallel transistors merged"
    with open(args.output, "w") as handle:
        handle.write("\n".join([header] + out) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
