#!/usr/bin/env python3
"""Counts the MOS transistors of a subcircuit through its hierarchy.

A kit device (sg13_lv_nmos, sg13_lv_pmos and the other sg13_* MOS) counts once per
instance; any other instance is expanded from the subcircuits read from the given files.
"""

import argparse
import os
import sys

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def read_subcircuits(paths):
    """Instance lines of every subcircuit, with continuation lines joined."""
    bodies = {}
    current = None
    for path in paths:
        if not os.path.isfile(path):
            raise ValueError(f"no netlist {path}")
        with open(path) as handle:
            lines = []
            for raw in handle:
                line = raw.split("$")[0].split(";")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                if current in bodies:
                    raise ValueError(f"subcircuit {current} defined twice")
                bodies[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                bodies[current].append(model)
    return bodies


def count(bodies, name, memo=None):
    memo = {} if memo is None else memo
    name = name.lower()
    if name in KIT_MOS:
        return 1
    if name in memo:
        return memo[name]
    if name not in bodies:
        raise ValueError(f"no subcircuit {name}")
    memo[name] = sum(count(bodies, child, memo) for child in bodies[name])
    return memo[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="subcircuit to count, e.g. dattwin")
    parser.add_argument("netlists", nargs="+", help="SPICE files with the subcircuits")
    parser.add_argument("--no-stdcells", action="store_true",
                        help="do not read the kit's standard-cell netlist")
    args = parser.parse_args(argv)
    paths = list(args.netlists) + ([] if args.no_stdcells else [STDCELL])
    try:
        bodies = read_subcircuits(paths)
        top = args.top.lower()
        total = count(bodies, top)
        for child in sorted(set(bodies[top])):
            instances = bodies[top].count(child)
            print(f"{child} {instances} x {count(bodies, child)}")
        print(f"total {total}")
    except ValueError as error:
        print(f"count_devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
