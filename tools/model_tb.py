#!/usr/bin/env python3
"""Runs a bench of the Dattwin model or its self-test in Icarus and prints its figures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "dattwin.sv")
SEQUENCER = os.path.join(ROOT, "rtl", "march_bist.sv")
DEFAULT_PARAMS = os.path.join(ROOT, "model", "params", "tt.svh")

# bench: (top module, figures it must print, sources besides its own file), one per top
BENCHES = {
    "alone": [("model_alone_tb", ["failures"], [MODEL])],
    "access": [("model_access_tb", ["model_t_access_normal_ns", "model_t_access_hs_ns",
                                    "model_t_access_dep_ns", "failures"], [MODEL])],
    "bist": [("march_bist_tb", ["cases", "failures"], [MODEL, SEQUENCER]),
             ("march_bist_reset_tb", ["unknown_outputs"], [SEQUENCER])],
}

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(Exception):
    pass


def parse_figures(text, required=()):
    """Figure lines of a bench's output as (line, name, value), in order."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.fullmatch(value):
            raise BenchError(f"garbled figure line: {line!r}")
        figures.append((line, name, float(value)))
    if not figures:
        raise BenchError("the bench printed no figure line")

    names = [name for _, name, _ in figures]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"figure printed more than once: {', '.join(repeated)}")
    missing = [name for name in required if name not in names]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def run(command, work):
    try:
        return subprocess.run(command, cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None


def run_top(top, sources, params, work, vdd):
    """Compiles and runs one top module in work and returns what it printed."""
    binary = os.path.join(work, f"{top}.vvp")
    compile_command = ["iverilog", "-g2012", f'-DDATTWIN_PARAMS="{params}"', "-s", top,
                       "-o", binary, *sources, os.path.join(ROOT, "tb", f"{top}.sv")]
    result = run(compile_command, work)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top} with exit code {result.returncode}")

    simulate_command = ["vvp", "-n", binary]
    if vdd is not None:
        simulate_command.append(f"+vdd={vdd!r}")
    result = run(simulate_command, work)
    for line in result.stdout.splitlines():
        if not FIGURE.fullmatch(line):
            print(line, file=sys.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top} with exit code {result.returncode}")
    return result.stdout


def run_bench(bench, params, work, vdd=None):
    """Compiles and runs each top of one bench in work and returns their figures."""
    if not os.path.isfile(params):
        raise BenchError(f"no parameter file {params}")
    if '"' in params:
        raise BenchError(f"parameter path {params!r} holds a double quote")

    output = ""
    required = []
    for top, figures, sources in BENCHES[bench]:
        text = run_top(top, sources, params, work, vdd)
        parse_figures(text, figures)
        output += text
        required += figures
    return parse_figures(output, required)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--vdd", type=float, help="supply in volts (access bench)")
    parser.add_argument("--params", help="parameter include (default model/params/tt.svh)")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    if args.bench == "access" and args.vdd is None:
        parser.error("access needs --vdd")
    if args.bench == "alone" and args.vdd is not None:
        parser.error("alone runs at its own supply and takes no --vdd")
    params = os.path.abspath(args.params) if args.params else DEFAULT_PARAMS
    if not args.params and not os.path.isfile(params):
        print(f"model_tb: no {params}; run make model or pass --params", file=sys.stderr)
        return 1

    work = args.work or os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            os.makedirs(work, exist_ok=True)
            figures = run_bench(args.bench, params, os.path.abspath(work), args.vdd)
        else:
            with tempfile.TemporaryDirectory(prefix="model_tb_") as folder:
                figures = run_bench(args.bench, params, folder, args.vdd)
    except BenchError as error:
        print(f"model_tb: {error}", file=sys.stderr)
        return 1

    for line, _, _ in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
