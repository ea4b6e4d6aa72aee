#!/usr/bin/env python3
"""Tables of the figures in a `signoff sim` run folder (make corners, make mc, crossings).

Each run folder under OUT/spec/BENCH/ is one corner, sweep point and sample. Its figures are
the `name = number` lines that the bench prints (run.log) or that its post script prints
(post.log). Samples of one bench, corner and sweep point are pooled into mean, sigma and
mean - 3 sigma. A run that printed none of its bench's figures, or whose log shows an
ngspice error (a bench's control script can go on and print after a failed analysis), is
counted as failed and listed, never left out.
"""

import argparse
import math
import os
import re
import sys

FIGURES = {
    "pattern": ["errors"],
    "cycle": ["errors"],
    "access": ["t_access_ns"],
    "bitline": ["speedup_pct", "t_normal_ps", "t_hs_ps", "wl_edge_hs_ps"],
    "snm": ["snm_mv", "snm_ties_off_mv"],
    "wtp": ["wtp_mv", "wtp_tied_mv", "wtp_untied_mv"],
    "offset": ["offset_mv"],
    "column": ["read_flips", "node_margin_mv"],
    "leakage": ["leak_per_bit_na"],
    "energy": ["energy_pj"],
}
LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"simulation\(s\) aborted|timestep too small|^\s*error\b", re.IGNORECASE)
SAMPLE = re.compile(r"^(.*?)(?:_sample_(\d+))?$")


class ReportError(Exception):
    pass


def read_figures(folder, names):
    """The listed figures that a run printed, from run.log and post.log; none after an error."""
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                if FAILED.search(line):
                    return {}
                match = LINE.match(line)
                if not match or match.group(1) not in names:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise ReportError(f"{path}: cannot read '{line.strip()}'") from None
                if not math.isfinite(value):
                    raise ReportError(f"{path}: {match.group(1)} is not finite")
                found[match.group(1)] = value
    return found


def statistics(values):
    """Mean, sample sigma (n - 1) and mean - 3 sigma; sigma is None for one value."""
    if not values:
        raise ReportError("no values")
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, None, None
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma


def collect(out):
    """{(bench, condition): {"runs": n, "failed": [run], figure: [values]}} of a run folder."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ReportError(f"no spec folder in {out}")
    groups = {}
    for bench in sorted(os.listdir(spec)):
        if bench not in FIGURES or not os.path.isdir(os.path.join(spec, bench)):
            continue
        names = FIGURES[bench]
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            condition = SAMPLE.match(run).group(1)
            group = groups.setdefault((bench, condition), {"runs": 0, "failed": []})
            group["runs"] += 1
            figures = read_figures(os.path.join(spec, bench, run), names)
            if not figures:
                group["failed"].append(run)
            for name, value in figures.items():
                group.setdefault(name, []).append(value)
    if not groups:
        raise ReportError(f"no runs of a known bench in {spec}")
    return groups


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(groups):
    lines = ["| Bench | Where | Figure | Runs | Failed | Mean | Sigma | Mean - 3 sigma | Least "
             "| Greatest |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (bench, condition), group in sorted(groups.items()):
        for name in FIGURES[bench]:
            values = group.get(name, [])
            failed = group["runs"] - len(values)
            if values:
                mean, sigma, low = statistics(values)
                cells = [number(mean), number(sigma), number(low), number(min(values)),
                         number(max(values))]
            else:
                cells = ["no figure"] + [""] * 4
            where = condition.replace("_", " ")
            lines.append(f"| {bench} | {where} | {name} | {group['runs']} | {failed} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of a signoff sim call")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(collect(args.out)))
    except ReportError as error:
        print(f"corners_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
