#!/usr/bin/env python3
"""Datasheet curves of one cell pair: the read butterfly and the write trip."""

import argparse
import datetime
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from PIL import PngImagePlugin  # noqa: E402

import measure  # noqa: E402
from model_plots import render  # noqa: E402

BUTTERFLY_COLUMNS = ("v(in)", "v(q1)", "v(x1)")
WRITE_COLUMNS = ("time", "v(bl)", "v(xr0.q)", "v(x0)", "v(xr1.q)", "v(x1)")
TIES = ("on", "off")

# storage nodes of each row: (BL side, BLB side); row 2k+1 has its bitlines swapped
ROWS = {"row 2k": ("v(xr0.q)", "v(x0)"), "row 2k+1": ("v(x1)", "v(xr1.q)")}

# what the run of a picture depends on, for its record
INPUTS = ("bench/butterfly.sp", "bench/write_trip.sp", "bench/snm.sp", "bench/wtp.sp",
          "spice/bitcell7t.sp", "signoff/dattwin.toml", "signoff/dattwin.limits.toml",
          "tools/cell_plots.py", "tools/measure.py")

IMAGES = {"butterfly": "cell_butterfly.png", "write_trip": "cell_write_trip.png"}
SIZE_INCHES = (9.0, 4.8)
DPI = 100

# The lobe search steps along lines of slope 1, 1 mV apart in x - y.
STEP = 1e-3
# A lobe ends at its first neck: where the gap falls below half the largest so far.
NECK = 0.5
# Gaps under this are the curves' own jitter at a crossing, not a lobe.
NOISE = 0.01

RUN_LINE = re.compile(r"\*\s*run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C\s*")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class CellPlotError(Exception):
    pass


# run folders

def run_folder(folder, bench):
    """The one run folder of a bench in a signoff sim output folder."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise CellPlotError(f"no {bench} runs in {folder} (expected {spec})")
    runs = sorted(name for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name)))
    if len(runs) != 1:
        raise CellPlotError(f"{spec}: expected one run, found {len(runs)}")
    return os.path.join(spec, runs[0])


def run_condition(run):
    """(corner, vdd, temp) from the first line of the deck that signoff wrote."""
    deck = os.path.join(run, "run.sp")
    if not os.path.isfile(deck):
        raise CellPlotError(f"no deck {deck}")
    with open(deck) as handle:
        first = handle.readline().rstrip("\n")
    match = RUN_LINE.fullmatch(first)
    if not match:
        raise CellPlotError(f"{deck}: cannot read the run's corner from '{first}'")
    return match.group(1), float(match.group(2)), float(match.group(3))


def bench_figures(run, names):
    """Figures that a bench's script printed into post.log, by name."""
    path = os.path.join(run, "post.log")
    if not os.path.isfile(path):
        raise CellPlotError(f"no {path}")
    values = {}
    with open(path) as handle:
        for index, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = FIGURE_LINE.fullmatch(line.rstrip("\n"))
            if not match:
                raise CellPlotError(f"{path}:{index}: cannot read '{line.strip()}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise CellPlotError(f"{path}:{index}: '{match.group(2)}' is not a number") from None
            values[match.group(1)] = value
    for name in names:
        if name not in values:
            raise CellPlotError(f"{path}: no {name}")
    return {name: values[name] for name in names}


def read_table(path, names):
    """Columns of a wrdata table (one scale column, vector names in the header)."""
    try:
        columns = measure.read_table(path, scale=None, least_rows=10)
    except measure.MeasureError as error:
        raise CellPlotError(str(error)) from None
    for name in names:
        if name not in columns:
            raise CellPlotError(f"{path}: no column {name}")
    return columns


# butterfly

def butterfly_curves(table, vdd):
    """Two transfer curves as (x, y) points in the plane of V(Q1) and V(X1)."""
    sweep = table["v(in)"]
    if abs(sweep[0]) > 1e-3 or abs(sweep[-1] - vdd) > 1e-3:
        raise CellPlotError(f"the sweep runs from {sweep[0]:.4g} to {sweep[-1]:.4g} V, "
                            f"not 0 to {vdd:g} V")
    x_side = list(zip(sweep, table["v(x1)"]))
    q_side = list(zip(table["v(q1)"], sweep))
    return x_side, q_side


def _along_diagonals(points):
    """Points sorted by x - y, with x; a monotonic transfer curve meets each line once."""
    pairs = sorted((x - y, x) for x, y in points)
    return [c for c, _ in pairs], [x for _, x in pairs]


def _interpolate(cs, xs, c):
    """x on a curve at x - y = c, or None off its ends."""
    if not cs[0] <= c <= cs[-1]:
        return None
    return measure.value_at(cs, xs, c)


def diagonal_gaps(x_side, q_side, step=STEP):
    """(c, x on the X curve, x on the Q curve) along the lines x - y = c that meet both."""
    x_cs, x_xs = _along_diagonals(x_side)
    q_cs, q_xs = _along_diagonals(q_side)
    low, high = max(x_cs[0], q_cs[0]), min(x_cs[-1], q_cs[-1])
    if not high > low:
        raise CellPlotError("the two curves share no diagonal")
    count = int((high - low) / step)
    result = []
    for index in range(count + 1):
        c = low + index * step
        on_x = _interpolate(x_cs, x_xs, c)
        on_q = _interpolate(q_cs, q_xs, c)
        if on_x is not None and on_q is not None:
            result.append((c, on_x, on_q))
    return result


def _lobe(gaps):
    """Largest square of one lobe, walking inward from its stable point to its first neck."""
    best = None
    for c, on_x, on_q in gaps:
        side = abs(on_x - on_q)
        if best is not None and best[0] > NOISE and side < NECK * best[0]:
            break
        if best is None or side > best[0]:
            best = (side, c, on_x, on_q)
    if best is None or best[0] <= NOISE:
        return None
    side, c, on_x, on_q = best
    left = min(on_x, on_q)
    return {"side": side, "x": left, "y": left - c}


def lobes(x_side, q_side, step=STEP):
    """Largest squares of the upper-left lobe (bit 1, Q1 low) and the lower-right lobe.

    In the upper-left lobe the Q curve lies left of the X curve on each diagonal, in the
    lower-right lobe right of it. A lobe that the curves do not close is None.
    """
    gaps = diagonal_gaps(x_side, q_side, step)
    upper = [gap for gap in gaps if gap[2] < gap[1]]
    lower = [gap for gap in gaps if gap[2] > gap[1]]
    upper_left = _lobe(_first_run(gaps, upper)) if upper else None
    lower_right = _lobe(list(reversed(_last_run(gaps, lower)))) if lower else None
    return upper_left, lower_right


def _first_run(gaps, chosen):
    """The first unbroken stretch of gaps that are in chosen."""
    members = {id(gap) for gap in chosen}
    run = []
    for gap in gaps:
        if id(gap) in members:
            run.append(gap)
        elif run:
            break
    return run


def _last_run(gaps, chosen):
    return list(reversed(_first_run(list(reversed(gaps)), chosen)))


# write trip

def trip_voltage(bl, high, low, vdd):
    """BL voltage where a row's BL-side node falls through its BLB-side node."""
    split = [h - l for h, l in zip(high, low)]
    if split[0] < 0.5 * vdd:
        raise CellPlotError("the row did not hold its first write when BL started to fall")
    if split[-1] > -0.5 * vdd:
        raise CellPlotError("the row never flipped")
    for index in range(1, len(split)):
        if split[index - 1] > 0 >= split[index]:
            share = split[index - 1] / (split[index - 1] - split[index])
            return bl[index - 1] + share * (bl[index] - bl[index - 1])
    raise CellPlotError("the row never flipped")


def write_trips(table, vdd):
    if abs(table["v(bl)"][0] - vdd) > 1e-3 or abs(table["v(bl)"][-1]) > 1e-3:
        raise CellPlotError("BL does not fall from the supply to 0 V within the run")
    return {row: trip_voltage(table["v(bl)"], table[high], table[low], vdd)
            for row, (high, low) in ROWS.items()}


# where a picture comes from

def git(folder, *args):
    result = subprocess.run(["git", "-C", folder, *args], capture_output=True, text=True)
    if result.returncode != 0:
        return None
    return result.stdout


def run_record(run):
    """'make cell-plots on COMMIT, DATE', from the checkout that holds the run folder."""
    stamp = os.path.getmtime(os.path.join(run, "run.sp"))
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    top = (git(run, "rev-parse", "--show-toplevel") or "").strip()
    commit = (git(run, "rev-parse", "--short=7", "HEAD") or "").strip() if top else None
    if not commit:
        return f"make cell-plots outside a git checkout (commit not known), {date}"
    changed = git(top, "status", "--porcelain", "--", *INPUTS)
    if changed is None:
        return f"make cell-plots on a checkout of {commit} whose state is not known, {date}"
    if changed:
        names = sorted(line[3:] for line in changed.splitlines() if line.strip())
        return (f"make cell-plots on a checkout of {commit} with uncommitted changes to "
                f"{', '.join(names)}, {date}")
    return f"make cell-plots on {commit}, {date}"


# figures

def condition_text(condition):
    corner, vdd, temp = condition
    return f"{corner}, {vdd:g} V, {temp:g} C"


def draw_butterfly(curves, squares, condition, figures):
    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES)
    vdd = condition[1]
    titles = {"off": "ties off (one 7T cell, normal-mode read)",
              "on": "ties on (dependable read), idle row holding 1"}
    for axis, ties in zip(axes, ("off", "on")):
        if ties == "on":
            for points in curves["off"]:
                axis.plot(*zip(*points), color="#bbbbbb", lw=1.0)
        x_side, q_side = curves[ties]
        axis.plot(*zip(*x_side), color="#1f5fbf", lw=1.5, label="X1 against Q1")
        axis.plot(*zip(*q_side), color="#d62728", lw=1.5, label="Q1 against X1")
        for lobe in squares[ties]:
            if lobe is None:
                continue
            axis.add_patch(Rectangle((lobe["x"], lobe["y"]), lobe["side"], lobe["side"],
                                     fill=False, ec="black", lw=1.0))
            axis.text(lobe["x"] + lobe["side"] / 2, lobe["y"] + lobe["side"] + 0.01,
                      f"{1000 * lobe['side']:.1f} mV", ha="center", va="bottom", fontsize=8)
        axis.set_xlim(0, vdd)
        axis.set_ylim(0, vdd)
        axis.set_aspect("equal")
        axis.set_title(titles[ties], fontsize=10)
        axis.set_xlabel("V(Q1), accessed row (V)", fontsize=9)
        axis.grid(True, lw=0.4, color="#cccccc")
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("V(X1), accessed row (V)", fontsize=9)
    axes[0].legend(loc="upper right", fontsize=8, frameon=False)

    figure.suptitle(f"Read butterfly of one pair, {condition_text(condition)}", fontsize=12)
    caption = ("ngspice DC sweeps of the schematic cell (bench/butterfly.sp), BL and BLB at VDD, "
               "WLB on. Squares: the largest in each lobe.\nWith the ties on, the idle row's "
               "inputs are held at the stored 1, so only the upper-left lobe is a margin (the "
               "bit-0 lobe is its mirror image),\nand its square is an upper bound: the snm "
               "bench's noise sources push the idle row too. snm bench at the same condition, "
               f"nominal: {figures['snm_mv']:.1f} mV\nties on, {figures['snm_ties_off_mv']:.1f} "
               "mV ties off (grey: the ties-off curves).")
    figure.text(0.01, 0.01, caption, fontsize=8, va="bottom")
    figure.subplots_adjust(left=0.07, right=0.98, top=0.86, bottom=0.24, wspace=0.12)
    return figure


def draw_write_trip(tables, trips, condition, figures):
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    vdd = condition[1]
    colours = {"row 2k": "#1f5fbf", "row 2k+1": "#d62728"}
    for ties in ("off", "on"):
        table = tables[ties]
        for row, (high, low) in ROWS.items():
            style = {"color": colours[row] if ties == "on" else "#999999",
                     "lw": 1.5 if ties == "on" else 1.0,
                     "ls": "-" if row == "row 2k" else "--"}
            axis.plot(table["v(bl)"], table[high], **style)
            axis.plot(table["v(bl)"], table[low], **style)
    for row in ROWS:
        axis.axvline(trips["on"][row], color=colours[row], lw=0.8, ls=":")
    lines = [f"{row}, ties {ties}: {1000 * trips[ties][row]:.1f} mV"
             for ties in TIES for row in ROWS]
    axis.text(0.98, 0.5, "trip, from these curves\n" + "\n".join(lines),
              transform=axis.transAxes, ha="right", va="center", fontsize=8,
              bbox={"fc": "white", "ec": "#cccccc"})
    axis.set_xlim(vdd, 0)
    axis.set_ylim(-0.02 * vdd, 1.05 * vdd)
    axis.set_xlabel("V(BL), falling from VDD (V)", fontsize=9)
    axis.set_ylabel("storage nodes (V)", fontsize=9)
    axis.grid(True, lw=0.4, color="#cccccc")
    axis.tick_params(labelsize=8)
    axis.plot([], [], color=colours["row 2k"], label="row 2k, ties on")
    axis.plot([], [], color=colours["row 2k+1"], ls="--", label="row 2k+1, ties on")
    axis.plot([], [], color="#999999", label="ties off")
    axis.legend(loc="upper left", fontsize=8, frameon=False)

    figure.suptitle(f"High-speed write trip of one pair, {condition_text(condition)}",
                    fontsize=12)
    caption = ("ngspice transient of the schematic pair (bench/write_trip.sp), both wordlines "
               "on, written with a 1, then BL falls at 0.27 mV/ns.\nEach row's BL-side node falls "
               "and its BLB-side node rises; the trip is the BL voltage where they cross.\n"
               f"wtp bench at the same condition, nominal: {figures['wtp_tied_mv']:.1f} mV ties "
               f"on, {figures['wtp_untied_mv']:.1f} mV ties off.")
    figure.text(0.01, 0.01, caption, fontsize=8, va="bottom")
    figure.subplots_adjust(left=0.07, right=0.98, top=0.9, bottom=0.22)
    return figure


def save(image, path, record):
    """Writes the image through a temporary name, with its run in a text chunk."""
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/cell_plots.py (make cell-plots)")
    info.add_text("Run", record)
    partial = path + ".partial"
    try:
        image.save(partial, format="png", optimize=True, pnginfo=info)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


# whole runs

def butterfly_figure(folder):
    run = run_folder(folder, "butterfly")
    condition = run_condition(run)
    snm_run = run_folder(folder, "snm")
    if run_condition(snm_run) != condition:
        raise CellPlotError(f"the snm run in {folder} is not at {condition_text(condition)}")
    figures = bench_figures(snm_run, ("snm_mv", "snm_ties_off_mv"))
    curves, squares = {}, {}
    for ties in TIES:
        path = os.path.join(run, f"butterfly_ties_{ties}.txt")
        try:
            curves[ties] = butterfly_curves(read_table(path, BUTTERFLY_COLUMNS), condition[1])
            squares[ties] = lobes(*curves[ties])
        except CellPlotError as error:
            raise CellPlotError(f"{path}: {error}") from None
    if None in squares["off"]:
        raise CellPlotError("the ties-off butterfly does not close both lobes")
    if squares["on"][0] is None:
        raise CellPlotError("the ties-on butterfly does not close the bit-1 lobe")
    squares["on"] = (squares["on"][0], None)
    return draw_butterfly(curves, squares, condition, figures), run


def write_trip_figure(folder):
    run = run_folder(folder, "write_trip")
    condition = run_condition(run)
    wtp_run = run_folder(folder, "wtp")
    if run_condition(wtp_run) != condition:
        raise CellPlotError(f"the wtp run in {folder} is not at {condition_text(condition)}")
    figures = bench_figures(wtp_run, ("wtp_tied_mv", "wtp_untied_mv"))
    tables, trips = {}, {}
    for ties in TIES:
        path = os.path.join(run, f"write_trip_ties_{ties}.txt")
        try:
            tables[ties] = read_table(path, WRITE_COLUMNS)
            trips[ties] = write_trips(tables[ties], condition[1])
        except CellPlotError as error:
            raise CellPlotError(f"{path}: {error}") from None
    return draw_write_trip(tables, trips, condition, figures), run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", default="build/cell_plots/read",
                        help="signoff sim output with the butterfly and snm runs")
    parser.add_argument("--write", default="build/cell_plots/write",
                        help="signoff sim output with the write_trip and wtp runs")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.out):
            raise CellPlotError(f"no output folder {args.out}")
        made = []
        for name, build, folder in (("butterfly", butterfly_figure, args.read),
                                    ("write_trip", write_trip_figure, args.write)):
            figure, run = build(folder)
            made.append((render(figure), os.path.join(args.out, IMAGES[name]), run_record(run)))
        for image, path, record in made:
            save(image, path, record)
            print(f"cell_plots: {path}, {os.path.getsize(path) // 1024} KB, {record}")
    except (CellPlotError, OSError) as error:
        print(f"cell_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
