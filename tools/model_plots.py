#!/usr/bin/env python3
"""Datasheet plots of the macro's model against the transistor runs behind it."""

import argparse
import io
import json
import math
import os
import re
import statistics
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

import model_fit  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = ("normal", "hs", "dep")
MODE_NAMES = {"normal": "normal", "hs": "high-speed", "dep": "dependable"}
TAPS = {"normal": "clk_sae_late", "hs": "clk_sae_early", "dep": "clk_sae_late"}
STAGES = ("clk_sae_late", "clk_sae_early", "sae_q_normal", "sae_q_hs", "sae_q_dep")
OPERATIONS = ("read", "write")
FIT_PANELS = ("read_normal", "read_dep", "read_hs", "write_normal")

PARAM_NAMES = (["FIT_VDD_LOW", "FIT_VDD_HIGH"]
               + [f"{stage.upper()}_{part}" for stage in STAGES for part in ("K", "VT", "A")]
               + [f"{operation.upper()}_{mode.upper()}_{part}" for operation in OPERATIONS
                  for mode in MODES for part in ("MU", "S")])

# make model fits the access stages on sample 1 and the reads and writes on sample 2
STAGE_SAMPLE = "1"
MISMATCH_SAMPLE = "2"

DEFAULT_PARAMS = "model/params"
DEFAULT_RUNS = "build/model/runs/spec/model_fit"
DEFAULT_BENCH = "build/signoff/dattwin/spec/model"
DEFAULT_LIMITS = "signoff/dattwin.limits.toml"
DEFAULT_OUT = "doc/img"

# Dashed curves start this far above the slower stage's threshold, where the alpha-power
# delay is still finite but no longer means much.
VT_MARGIN = 0.05
ACCESS_RANGE = (0.9, 1.4)
BER_CLIP = 1e-12

COLOURS = {"tt": "#000000", "ss": "#1f5fbf", "ff": "#d62728", "sf": "#2ca02c", "fs": "#9467bd"}
BER_STYLES = {"normal": "-", "hs": "--", "dep": ":"}
SIZE_INCHES = (9.0, 6.0)
DPI = 100
PALETTE = 48

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
LOG_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class PlotError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{where}: '{text}' is not a number")
    return float(text)


def json_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{where}: {value!r} is not a number")
    return float(value)


def json_field(entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise PlotError(f"{where}: no key '{key}'")
    return entry[key]


# model parameters

def parse_params(path):
    try:
        values = model_fit.read_params_file(path)
    except model_fit.FitError as error:
        raise PlotError(str(error)) from None
    for name in PARAM_NAMES:
        if name not in values:
            raise PlotError(f"{path}: no {name}")
    if not values["FIT_VDD_LOW"] < values["FIT_VDD_HIGH"]:
        raise PlotError(f"{path}: FIT_VDD_LOW is not below FIT_VDD_HIGH")
    for operation in OPERATIONS:
        for mode in MODES:
            name = f"{operation.upper()}_{mode.upper()}_S"
            if not values[name] > 0:
                raise PlotError(f"{path}: {name} = {values[name]} is not positive")
    return values


def read_params(folder):
    return {corner: parse_params(os.path.join(folder, f"{corner}.svh")) for corner in CORNERS}


def alpha(params, stage, v):
    stem = stage.upper()
    k, vt, a = (params[f"{stem}_{part}"] for part in ("K", "VT", "A"))
    try:
        return model_fit.alpha(v, k, vt, a)
    except model_fit.FitError as error:
        raise PlotError(f"{stem}: {error}") from None


def access_ns(params, mode, v):
    return alpha(params, TAPS[mode], v) + alpha(params, f"sae_q_{mode}", v)


def lowest_supply(params, mode):
    """Lowest supply at which the access curve is drawn: above both stages' thresholds."""
    thresholds = [params[f"{stage.upper()}_VT"] for stage in (TAPS[mode], f"sae_q_{mode}")]
    return max(thresholds) + VT_MARGIN


def ber(v, mu, s):
    if not s > 0:
        raise PlotError(f"sigma must be positive, not {s}")
    if v > mu:
        return 0.5 * math.erfc((v - mu) / (s * math.sqrt(2)))
    return 0.5


# stage runs of make model

def read_json(path, run):
    if not os.path.isfile(path):
        raise PlotError(f"no {path}: the {run} run of make model did not finish")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def read_stages(path):
    data = read_json(path, "stage")
    points = json_field(data, "points", path)
    result = {}
    for stage in STAGES:
        where = f"{path}: points.{stage}"
        rows = json_field(points, stage, f"{path}: points")
        if not isinstance(rows, list) or not rows:
            raise PlotError(f"{where} is not a list of points")
        pairs = []
        for row in rows:
            if not isinstance(row, list) or len(row) != 2:
                raise PlotError(f"{where}: {row!r} is not a [V, t_ns] pair")
            pairs.append((json_number(row[0], where), json_number(row[1], where)))
        supplies = [v for v, _ in pairs]
        if len(set(supplies)) != len(supplies):
            raise PlotError(f"{where}: a supply appears twice")
        result[stage] = dict(pairs)
    return result


def access_points(stages, mode):
    """(V, t_ns) of the transistor access per mode: the sum of its two stages per supply."""
    tap = stages[TAPS[mode]]
    column = stages[f"sae_q_{mode}"]
    if set(tap) != set(column):
        raise PlotError(f"{TAPS[mode]} and sae_q_{mode} were run at different supplies: "
                        f"{sorted(tap)} and {sorted(column)}")
    return [(v, tap[v] + column[v]) for v in sorted(tap)]


def read_mismatch(path):
    data = read_json(path, "mismatch")
    result = {}
    for key in FIT_PANELS:
        entry = json_field(data, key, path)
        where = f"{path}: {key}"
        supplies = json_field(entry, "supplies", where)
        if not isinstance(supplies, list) or len(supplies) != 2:
            raise PlotError(f"{where}: supplies is not [v_low, v_high]")
        v_low, v_high = (json_number(v, f"{where}.supplies") for v in supplies)
        if not v_low < v_high:
            raise PlotError(f"{where}: supplies {supplies} do not rise")
        samples = {}
        for side in ("low", "high"):
            values = json_field(entry, side, where)
            if not isinstance(values, list) or len(values) < 2:
                raise PlotError(f"{where}.{side} is not a list of at least two samples")
            samples[side] = [json_number(x, f"{where}.{side}") for x in values]
        figure = json_field(entry, "figure", where)
        if not isinstance(figure, str):
            raise PlotError(f"{where}: figure {figure!r} is not a name")
        result[key] = {"mu": json_number(json_field(entry, "mu", where), f"{where}.mu"),
                       "s": json_number(json_field(entry, "s", where), f"{where}.s"),
                       "supplies": (v_low, v_high), "figure": figure, **samples,
                       "floor": held_supply(entry, where)}
        margin_line(result[key], where)
    return result


def held_supply(entry, where):
    """The supply at which make model held mu above the line's zero, or None."""
    if "floor" not in entry:
        return None
    supply = json_number(json_field(entry["floor"], "supply", f"{where}.floor"),
                         f"{where}.floor.supply")
    mu = json_number(json_field(entry, "mu", where), f"{where}.mu")
    if not supply > mu:
        raise PlotError(f"{where}: mu held at {supply:g} V, which is not above the line's "
                        f"zero at {mu:.4g} V")
    return supply


def margin_line(entry, where=""):
    """Means and sigmas at both supplies, and the mean's straight line down to zero."""
    (v_low, v_high) = entry["supplies"]
    mean_low = statistics.fmean(entry["low"])
    mean_high = statistics.fmean(entry["high"])
    if not mean_high > mean_low:
        raise PlotError(f"{where}: the mean margin does not rise with the supply")
    slope = (mean_high - mean_low) / (v_high - v_low)
    zero = v_low - mean_low / slope

    # A stale or hand-edited file shows up here: its mu would sit off its own samples' line.
    if abs(zero - entry["mu"]) > 1e-3:
        raise PlotError(f"{where}: mu = {entry['mu']:.4g} V, but its samples reach zero at "
                        f"{zero:.4g} V")
    return {"mean": (mean_low, mean_high),
            "sigma": (statistics.stdev(entry["low"]), statistics.stdev(entry["high"])),
            "zero": zero}


def read_runs(folder):
    if not os.path.isdir(folder):
        raise PlotError(f"no make model run folder {folder}")
    stages, mismatch = {}, {}
    for corner in CORNERS:
        stages[corner] = read_stages(os.path.join(folder, f"{corner}_sample_{STAGE_SAMPLE}",
                                                  "stages.json"))
        mismatch[corner] = read_mismatch(os.path.join(folder,
                                                      f"{corner}_sample_{MISMATCH_SAMPLE}",
                                                      "mismatch.json"))
    return stages, mismatch


# model bench

def read_supplies(path):
    if not os.path.isfile(path):
        raise PlotError(f"no limits file {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    supplies = {}
    for entry in data.get("corner", []):
        if entry.get("name") in CORNERS:
            supplies[entry["name"]] = json_number(entry.get("vdd"), f"{path}: {entry['name']}")
    for corner in CORNERS:
        if corner not in supplies:
            raise PlotError(f"{path}: no corner {corner} with a supply")
    return supplies


def read_bench_log(path):
    values = {}
    with open(path) as handle:
        for index, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LOG_LINE.fullmatch(line.rstrip("\n"))
            if not match:
                raise PlotError(f"{path}:{index}: cannot read '{line.strip()}'")
            values[match.group(1)] = number(match.group(2), f"{path}:{index}")
    result = {}
    for mode in MODES:
        name = f"reference_t_access_{mode}_ns"
        if name not in values:
            raise PlotError(f"{path}: no {name}")
        result[mode] = values[name]
    return result


def read_bench(folder, supplies):
    """Whole-macro access per corner: the corner's supply and one row per sample."""
    if not os.path.isdir(folder):
        raise PlotError(f"no model bench run folder {folder}")
    result = {}
    for corner in CORNERS:
        samples = sorted(name for name in os.listdir(folder)
                         if re.fullmatch(rf"{corner}_sample_\d+", name))
        if not samples:
            raise PlotError(f"{folder}: no model bench run at {corner}")
        rows = []
        for sample in samples:
            log = os.path.join(folder, sample, "command.log")
            if not os.path.isfile(log):
                raise PlotError(f"no {log}")
            rows.append(read_bench_log(log))
        result[corner] = {"vdd": supplies[corner], "samples": rows}
    return result


# figures

def render(figure):
    """The figure as a palette image; a few dozen colours keep line plots a third the size."""
    buffer = io.BytesIO()
    try:
        figure.savefig(buffer, dpi=DPI, format="png")
    finally:
        plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    return image.quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)


def write_images(images, folder):
    """Writes every image through a temporary name, once all of them have been drawn."""
    if not os.path.isdir(folder):
        raise PlotError(f"no output folder {folder}")
    for name, image in images.items():
        path = os.path.join(folder, name)
        partial = path + ".partial"
        try:
            image.save(partial, format="png", optimize=True)
            os.replace(partial, path)
        finally:
            if os.path.exists(partial):
                os.remove(partial)


def grid(low, high, step=0.005):
    count = int(round((high - low) / step))
    return [low + (high - low) * i / count for i in range(count + 1)]


def access_curve(params, mode):
    """Model curve pieces (supplies, ns, solid) below, inside and above the fit range."""
    low = max(ACCESS_RANGE[0], lowest_supply(params, mode))
    fit_low, fit_high = params["FIT_VDD_LOW"], params["FIT_VDD_HIGH"]
    pieces = []
    for start, stop, solid in ((low, fit_low, False), (fit_low, fit_high, True),
                               (fit_high, ACCESS_RANGE[1], False)):
        if stop > start:
            supplies = grid(start, stop)
            pieces.append((supplies, [access_ns(params, mode, v) for v in supplies], solid))
    return pieces


def draw_access(params, stages, bench, bench_note):
    figure, axes = plt.subplots(1, 3, figsize=SIZE_INCHES, sharey=True)
    fit_low = min(p["FIT_VDD_LOW"] for p in params.values())
    fit_high = max(p["FIT_VDD_HIGH"] for p in params.values())
    shown = []
    for axis, mode in zip(axes, MODES):
        for corner in CORNERS:
            colour = COLOURS[corner]
            for supplies, times, solid in access_curve(params[corner], mode):
                axis.plot(supplies, times, color=colour, lw=1.4 if solid else 1.0,
                          ls="-" if solid else "--")
                if solid:
                    shown += times
            points = access_points(stages[corner], mode)
            axis.plot([v for v, _ in points], [t for _, t in points], "o", ms=4.5,
                      mfc="none", mec=colour, mew=1.2)
            shown += [t for _, t in points]
            if bench:
                row = bench[corner]
                times = [sample[mode] for sample in row["samples"]]
                axis.plot([row["vdd"]] * len(times), times, "x", ms=6, color=colour, mew=1.4)
                shown += times
        axis.axvspan(fit_low, fit_high, color="#f0f0f0", zorder=0)
        axis.set_title(MODE_NAMES[mode], fontsize=11)
        axis.set_xlim(*ACCESS_RANGE)
        axis.set_xticks([1.0, 1.1, 1.2, 1.3])
        axis.set_xlabel("supply (V)")
        axis.grid(True, lw=0.4, color="#cccccc")
    axes[0].set_ylim(math.floor(8 * min(shown)) / 10, math.ceil(11 * max(shown)) / 10)
    axes[0].set_ylabel("read access time, CLK to Q (ns)")

    handles = [Line2D([], [], color=COLOURS[c], lw=1.4, label=c) for c in CORNERS]
    handles += [Line2D([], [], color="grey", lw=1.4, label="model"),
                Line2D([], [], color="grey", lw=1.0, ls="--", label="model, extrapolated"),
                Line2D([], [], ls="none", marker="o", mfc="none", mec="grey", mew=1.2,
                       label="two stages")]
    if bench:
        handles.append(Line2D([], [], ls="none", marker="x", color="grey", mew=1.4,
                              label="whole macro"))
    figure.legend(handles=handles, loc="lower center", bbox_to_anchor=(0.5, 0.09),
                  ncol=len(handles), fontsize=8, frameon=False, handlelength=1.8,
                  columnspacing=1.2)

    figure.suptitle("Read access time per mode, five corners", fontsize=12)
    caption = ("Lines: model equations, parameters from make model, solid in the fitted "
               "supply range (shaded).\nCircles: ngspice, stage runs of make model, CLK to SAE "
               "plus SAE to Q.  ")
    caption += ("Crosses: ngspice, model bench, whole macro at the corner's own supply."
                if bench else f"No whole-macro points ({bench_note}).")
    figure.text(0.01, 0.01, caption, fontsize=8, va="bottom")
    figure.subplots_adjust(left=0.07, right=0.98, top=0.89, bottom=0.23, wspace=0.06)
    return figure


def ber_range(params, operation):
    """Supplies from 0 V to the highest at which any curve is still above the clip."""
    highest = 0.0
    for corner_params in params.values():
        for mode in MODES:
            stem = f"{operation.upper()}_{mode.upper()}"
            mu, s = corner_params[f"{stem}_MU"], corner_params[f"{stem}_S"]
            # 0.5 erfc(x / sqrt 2) falls to 1e-12 at x = 7.03
            highest = max(highest, mu + 7.1 * s)
    return 0.0, math.ceil(highest * 10 + 0.5) / 10


def draw_ber(params):
    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES, sharey=True)
    worst = (0.0, "", "", "")
    fit_low = min(p["FIT_VDD_LOW"] for p in params.values())
    for axis, operation in zip(axes, OPERATIONS):
        low, high = ber_range(params, operation)
        supplies = grid(low, high, 0.002)
        for corner in CORNERS:
            for mode in MODES:
                stem = f"{operation.upper()}_{mode.upper()}"
                mu, s = params[corner][f"{stem}_MU"], params[corner][f"{stem}_S"]
                rates = [max(ber(v, mu, s), BER_CLIP / 100) for v in supplies]
                axis.plot(supplies, rates, color=COLOURS[corner], ls=BER_STYLES[mode], lw=1.2)
                at_low = ber(fit_low, mu, s)
                if at_low > worst[0]:
                    worst = (at_low, corner, operation, mode)
        axis.set_yscale("log")
        axis.set_ylim(BER_CLIP, 1.0)
        axis.set_xlim(low, high)
        axis.set_title(operation, fontsize=11)
        axis.set_xlabel("supply (V)")
        axis.grid(True, lw=0.4, color="#cccccc")
    axes[0].set_ylabel("bit-error rate per cell and access")

    handles = [Line2D([], [], color=COLOURS[c], lw=1.4, label=c) for c in CORNERS]
    handles += [Line2D([], [], color="grey", ls=BER_STYLES[m], lw=1.2, label=MODE_NAMES[m])
                for m in MODES]
    axes[1].legend(handles=handles, loc="upper right", fontsize=8, frameon=False)

    figure.suptitle("Bit-error rate per mode, five corners", fontsize=12)
    if worst[0] < BER_CLIP:
        tail = f"At {fit_low:g} V and above, every curve is below {BER_CLIP:g}."
    else:
        tail = (f"The highest at {fit_low:g} V is {worst[0]:.2g} ({worst[1]}, {worst[2]}, "
                f"{MODE_NAMES[worst[3]]}).")
    caption = ("Model equations, parameters from make model. The curves are the model's "
               r"equation $0.5\,\mathrm{erfc}((V - \mu) / (s\sqrt{2}))$ with $\mu$ and $s$ of "
               "each corner.\nThey are not simulated points. Curves with equal parameters lie "
               f"on top of one another. {tail}")
    figure.text(0.01, 0.01, caption, fontsize=8, va="bottom")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=0.2, wspace=0.08)
    return figure


def draw_fit(mismatch):
    figure, axes = plt.subplots(2, 2, figsize=SIZE_INCHES)
    held = False
    for axis, key in zip(axes.flat, FIT_PANELS):
        operation, mode = key.split("_")
        names = {mismatch[corner][key]["figure"] for corner in CORNERS}
        if len(names) != 1:
            raise PlotError(f"{key} is a different figure at different corners: {sorted(names)}")
        figure_name = names.pop()
        for index, corner in enumerate(CORNERS):
            entry = mismatch[corner][key]
            line = margin_line(entry, f"{corner} {key}")
            colour = COLOURS[corner]

            # small offsets keep the error bars of corners at one supply apart
            shift = (index - 2) * 0.003
            supplies = [v + shift for v in entry["supplies"]]
            axis.errorbar(supplies, line["mean"], yerr=line["sigma"], fmt="o", ms=3.5,
                          color=colour, capsize=2.5, lw=1.0)
            axis.plot([line["zero"], entry["supplies"][1]], [0.0, line["mean"][1]],
                      color=colour, lw=1.0)
            axis.plot([line["zero"]], [0.0], "|", color=colour, ms=8, mew=1.4)
            if entry.get("floor") is not None:
                axis.plot([entry["floor"] + shift], [0.0], "s", color=colour, ms=5, mfc="none",
                          mew=1.2)
                held = True
        label = "SNM" if operation == "read" else "write-trip voltage"
        axis.set_title(f"{operation}, {MODE_NAMES[mode]} ({figure_name})", fontsize=10)
        axis.set_ylabel(f"{label} (mV)", fontsize=9)
        axis.axhline(0.0, color="#888888", lw=0.6)
        axis.tick_params(labelsize=8)
        axis.grid(True, lw=0.4, color="#cccccc")
    for axis in axes[1]:
        axis.set_xlabel("supply (V)", fontsize=9)

    handles = [Line2D([], [], color=COLOURS[c], lw=1.2, marker="o", ms=3.5, label=c)
               for c in CORNERS]
    axes[0][0].legend(handles=handles, loc="upper left", fontsize=7, frameon=False)
    figure.suptitle("Cell margins behind the bit-error rate, five corners", fontsize=12)
    caption = ("Points: ngspice, mismatch runs of make model, mean and 1 sigma of ten samples "
               "at two supplies (corners set slightly apart).\nLines: the fit of make model, "
               "the mean joined straight down to zero at mu (tick).")
    if held:
        caption += " Squares: mu held where the search below the fit stopped."
    figure.text(0.01, 0.01, caption, fontsize=8, va="bottom")
    figure.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.17, hspace=0.42,
                           wspace=0.22)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=DEFAULT_PARAMS, help="folder of CORNER.svh")
    parser.add_argument("--runs", default=DEFAULT_RUNS, help="make model run folder")
    parser.add_argument("--bench", help=f"model bench run folder (default {DEFAULT_BENCH}, "
                                        "skipped if absent)")
    parser.add_argument("--limits", default=DEFAULT_LIMITS,
                        help="limits file with the corners' supplies")
    parser.add_argument("--out", default=DEFAULT_OUT)
    args = parser.parse_args(argv)
    try:
        params = read_params(args.params)
        stages, mismatch = read_runs(args.runs)
        bench, bench_note = None, ""
        folder = args.bench or DEFAULT_BENCH
        if args.bench or os.path.isdir(folder):
            bench = read_bench(folder, read_supplies(args.limits))
        else:
            bench_note = f"no model bench run in {folder}"
            print(f"model_plots: {bench_note}, so the access plot has no whole-macro points",
                  file=sys.stderr)
        images = {"model_access.png": render(draw_access(params, stages, bench, bench_note)),
                  "model_ber.png": render(draw_ber(params)),
                  "model_fit.png": render(draw_fit(mismatch))}
        write_images(images, args.out)
    except (PlotError, OSError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
