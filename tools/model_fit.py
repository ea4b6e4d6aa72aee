#!/usr/bin/env python3
"""Parameters of the macro's SystemVerilog model, fitted on the transistors at one corner.

Access time per mode is the sum of two stages, each t = k V / (V - vt)^a through three
supplies. The bit-error rate per mode and operation follows the paper's equation 1, with
the mean and sigma of each cell's minimum operating voltage taken from ten mismatch samples
of the snm and wtp benches at two low supplies near the failure. A read or write mu that the
straight line puts below every supply run is held at the supply where a search further down
stops.
"""

import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys

import measure

FIT_SUPPLIES = (1.08, 1.2, 1.32)
MODES = ("normal", "hs", "dep")

# One fixed seed per mismatch sample of the fit. ngspice keeps the first `.option seed`
# of a deck, so each deck puts its own seed ahead of signoff's header.
FIT_SEEDS = tuple(range(1001, 1011))

# Low-supply search on a 50 mV grid: the probe is the first seed, and the low supply of the
# fit is the highest grid point at which its lowest figure is under `near_mv`. Ten samples
# then run there and 0.1 V above it.
SEARCH = {"snm": {"start": 0.3, "near_mv": 20.0}, "wtp": {"start": 0.5, "near_mv": 40.0}}
SEARCH_STEP = 0.05
SEARCH_LIMITS = (0.1, 1.0)
STAGE_GAP_V = 0.1

# Below a fit's low supply the search stops once the mean figure is within this many sigma
# of zero, or where a sample fails.
FLOOR_SIGMAS = 3.0

# what bench/wtp.sp echoes instead of its figures
WTP_LOST = "did not hold the first write"
WTP_UNWRITTEN = "never flipped"

# bench/snm.sp echoes one of these for a sweep whose ends are not half the supply apart, and
# then prints no figure of any case
SNM_LOST = ("sweep did not start in its state", "never flipped")

OPERATIONS = {"snm": "read", "wtp": "write"}
FAILED = {"snm": "flip when read", "wtp": "are not written"}

READ_FIGURES = {"normal": "snm_ties_off_mv", "hs": "snm_hs_mv", "dep": "snm_mv"}
WRITE_FIGURES = {"normal": "wtp_untied_mv", "hs": "wtp_mv", "dep": "wtp_mv"}

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")


class FitError(Exception):
    pass


class DataLost(FitError):
    """A cell bench's pair did not hold its data."""


class WriteFailed(FitError):
    """The write-trip bench's pair held its data but a row never flipped."""


# alpha-power stage delay

def alpha(v, k, vt, a):
    if v <= vt:
        raise FitError(f"supply {v} V is not above vt = {vt} V")
    return k * v / (v - vt) ** a


def alpha_fit(points):
    """k, vt and a of t = k V / (V - vt)^a through exactly three (V, t) points."""
    if len(points) != 3:
        raise FitError("the alpha-power fit takes exactly three points")
    (v1, t1), (v2, t2), (v3, t3) = sorted(points)
    if not (v1 < v2 < v3) or min(t1, t2, t3) <= 0:
        raise FitError(f"points must have distinct supplies and positive delays: {points}")
    if not (t1 > t2 > t3):
        raise FitError(f"the delay does not fall as the supply rises: {points}")
    g1, g2, g3 = (math.log(t / v) for v, t in ((v1, t1), (v2, t2), (v3, t3)))
    target = (g1 - g2) / (g2 - g3)

    def ratio(vt):
        return ((math.log(v2 - vt) - math.log(v1 - vt))
                / (math.log(v3 - vt) - math.log(v2 - vt)))

    # ratio falls from +inf at vt -> v1 towards (v2 - v1) / (v3 - v2) far below
    high = v1 - 1e-9
    low = v1 - 100.0
    if not ratio(low) < target < ratio(high):
        raise FitError(f"no threshold fits the three points {points}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ratio(middle) > target:
            high = middle
        else:
            low = middle
    vt = 0.5 * (low + high)
    a = (g1 - g2) / (math.log(v2 - vt) - math.log(v1 - vt))
    k = math.exp(g1 + a * math.log(v1 - vt))
    if not a > 0:
        raise FitError(f"the fit through {points} has a non-positive exponent")
    return k, vt, a


# normal tail of the minimum operating voltage

def normal_fit(v_low, samples_low, v_high, samples_high):
    """mu and s of the minimum supply, from a figure's samples at two supplies.

    mu is where the mean, joined linearly, reaches zero, and s is the sigma at the lower
    supply over that slope.
    """
    if not v_low < v_high:
        raise FitError(f"supplies must rise: {v_low}, {v_high}")
    for samples in (samples_low, samples_high):
        if len(samples) < 2 or not all(math.isfinite(x) for x in samples):
            raise FitError("each supply needs at least two finite samples")
    mean_low = statistics.fmean(samples_low)
    mean_high = statistics.fmean(samples_high)
    if not mean_high > mean_low:
        raise FitError(f"the mean does not fall with the supply: {mean_low:.4g} at {v_low} V, "
                       f"{mean_high:.4g} at {v_high} V")
    slope = (mean_high - mean_low) / (v_high - v_low)
    sigma = statistics.stdev(samples_low)
    if not sigma > 0:
        raise FitError(f"the samples at {v_low} V do not spread, so sigma is undefined")
    return v_low - mean_low / slope, sigma / slope


def ber(v, mu, s):
    """The paper's equation 1: 0.5 erfc((V - mu) / (s sqrt 2)) above mu, 0.5 below."""
    if not s > 0:
        raise FitError(f"sigma must be positive, not {s}")
    if v <= mu:
        return 0.5
    return 0.5 * math.erfc((v - mu) / (s * math.sqrt(2)))


# netlists and decks

def subckts(text):
    """Subcircuit bodies of a netlist by lower-case name, .subckt line to .ends."""
    blocks = {}
    name = None
    for line in text.splitlines(keepends=True):
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            name = match.group(1).lower()
            blocks[name] = []
        if name is not None:
            blocks[name].append(line)
            if re.match(r"\s*\.ends", line, re.I):
                name = None
    return {key: "".join(value) for key, value in blocks.items()}


def instances(body):
    """Subcircuit names that a body instantiates (X lines, last node-like field)."""
    names = set()
    joined = re.sub(r"\n\+", " ", body)
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            plain = [f for f in fields[1:] if "=" not in f]
            if plain:
                names.add(plain[-1].lower())
    return names


def cells_for(netlist_text, tops, kit_text=None):
    """The netlist's subcircuits that `tops` need, plus kit cells that the netlist lacks."""
    blocks = subckts(netlist_text)
    kit = subckts(kit_text) if kit_text else {}
    chosen, queue = [], list(tops)
    while queue:
        name = queue.pop().lower()
        if name in chosen:
            continue
        if name.startswith("sg13_"):
            continue    # the kit's devices, from the libraries in signoff's header
        if name in blocks:
            body = blocks[name]
        elif name in kit:
            body = kit[name]
        else:
            raise FitError(f"no subcircuit {name} in the netlist or the kit's cells")
        chosen.append(name)
        queue += sorted(instances(body) - set(chosen))
    return "".join((blocks.get(name) or kit[name]) for name in reversed(chosen))


def wire_cap(netlist_text, cell, net):
    """Sum of the capacitors on one port net inside a cell of the extracted netlist (F)."""
    body = subckts(netlist_text).get(cell.lower())
    if body is None:
        raise FitError(f"the netlist has no cell {cell}")
    total, count = 0.0, 0
    for line in re.sub(r"\n\+", " ", body).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "cC":
            continue
        if net.lower() in (fields[1].lower(), fields[2].lower()):
            total += spice_number(fields[3])
            count += 1
    if count == 0:
        raise FitError(f"{cell} has no capacitor on {net}: is its netlist extracted?")
    return total


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumka])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise FitError(f"cannot read the number '{text}'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FitError(f"cannot read the number '{text}'") from None
    unit = match.group(2)
    return value * (1e6 if unit == "meg" else SCALE.get(unit, 1.0))


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    """Runs one ngspice deck in folder; its log is NAME.log. A failed run is an error."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, f"{name}.log")) as log:
        log_text = log.read()
    if status != 0 or re.search(r"^\s*Error|timestep too small|doAnalyses", log_text,
                                re.M | re.I):
        raise FitError(f"ngspice failed on {deck} (exit {status}); see {name}.log")
    return log_text


def deck_text(title, header, cells, body_lines, seed=None, vdd=None):
    lines = [title]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {header}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(".option reltol=1e-3 method=gear")
    lines.append(f".include {cells}")
    lines += body_lines
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Run:
    """One run folder with signoff's header and netlist, and the cells its decks need."""

    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.root = root
        with open(netlist) as handle:
            self.netlist_text = handle.read()
        with open(KIT_CELLS) as handle:
            self.kit_text = handle.read()
        write_spiceinit(folder)
        self._cells = {}
        self.figures = {}

    def cells(self, name, tops):
        if name not in self._cells:
            path = os.path.join(self.folder, f"{name}.cells.spice")
            with open(path, "w") as handle:
                handle.write(cells_for(self.netlist_text, tops, self.kit_text))
            self._cells[name] = path
        return self._cells[name]

    def bench(self, relative):
        return os.path.join(self.root, relative)


# access stages

# the control lines that the column stage replays, and the rowdec node of each; EN is the
# wordline drivers' enable of pair 0, two gates behind WLEN
CTRL_SIGNALS = {"pchb": "v(pchb)", "isob": "v(isob)", "sae": "v(sae)", "en": "v(xrowdec.en0)"}
# (supply, tap, CLK edge) of the reads in bench/model/stage_ctrl.sp
CTRL_READS = ((1.08, "late", 10e-9), (1.08, "early", 30e-9), (1.2, "early", 50e-9),
              (1.2, "late", 70e-9), (1.32, "late", 90e-9), (1.32, "early", 110e-9))
# fractions of the supply at which an edge's shape is kept for the replay
SHAPE_FRACTIONS = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98)


def edges(time, values, level, start, stop):
    """Every crossing of level between start and stop, as (time, 'rise' or 'fall')."""
    found, after = [], start
    while True:
        rise = measure.crossing(time, values, level, "rise", after=after, before=stop)
        fall = measure.crossing(time, values, level, "fall", after=after, before=stop)
        hits = [(t, edge) for t, edge in ((rise, "rise"), (fall, "fall")) if t is not None]
        if not hits:
            return found
        t, edge = min(hits)
        found.append((t, edge))
        after = t + 1e-15


def edge_shape(time, values, middle, vdd, rising, window=1e-9):
    """(time, fraction of vdd) of one edge at SHAPE_FRACTIONS, walking out from its 50 % time.

    Each point is the nearest crossing of its level on its own side of the middle, within
    window, so a glitch before or after the edge does not move it.
    """
    if not time[0] <= middle <= time[-1]:
        raise FitError(f"the edge at {middle * 1e9:.3f} ns lies outside the table")
    first = max(i for i in range(len(time) - 1) if time[i] <= middle)
    points = []
    for fraction in SHAPE_FRACTIONS:
        level = fraction * vdd
        step = -1 if (fraction < 0.5) == rising else 1
        index = first
        while 0 <= index < len(time) - 1 and (index == first or abs(time[index] - middle) <= window
                                               and abs(time[index + 1] - middle) <= window):
            low, high = values[index], values[index + 1]
            if min(low, high) <= level <= max(low, high):
                span = time[index + 1] - time[index]
                t = time[index] if high == low else time[index] + (level - low) * span / (high - low)
                points.append((t, fraction))
                break
            index += step
        else:
            raise FitError(f"the edge at {middle * 1e9:.3f} ns never reaches "
                           f"{fraction * 100:.0f} % of {vdd} V within {window * 1e9:g} ns")
    points.sort()
    if rising != (points[0][1] < points[-1][1]):
        raise FitError(f"the edge at {middle * 1e9:.3f} ns runs the wrong way")
    return points


def ctrl_timing(table, reads=CTRL_READS):
    """Per supply and tap: CLK to SAE, and each control pulse's edges (s after CLK).

    "edges" holds every line's 50 % rise and fall, and "shapes" the (time, fraction) points
    of both edges, for the column stage to replay with the macro's slopes.
    """
    time = measure.column(table, "time")
    supply = measure.column(table, "v(vdd)")
    result = {}
    for vdd, tap, nominal in reads:
        if abs(measure.value_at(time, supply, nominal) - vdd) > 1e-3:
            raise FitError(f"the supply at {nominal * 1e9:.0f} ns is not {vdd} V")
        clk = measure.crossing(time, measure.column(table, "v(clk)"), vdd / 2, "rise",
                               after=nominal - 1e-9, before=nominal + 1e-9)
        if clk is None:
            raise FitError(f"no CLK edge near {nominal * 1e9:.0f} ns")
        signals, shapes = {}, {}
        for name, vector in CTRL_SIGNALS.items():
            values = measure.column(table, vector)
            found = edges(time, values, vdd / 2, clk, clk + 8e-9)
            if [edge for _, edge in found] != ["rise", "fall"]:
                raise FitError(f"{vector} after the {tap}-tap edge at {vdd} V: expected one "
                               f"pulse, found {found}")
            signals[name] = [t - clk for t, _ in found]
            shape = (edge_shape(time, values, found[0][0], vdd, True)
                     + edge_shape(time, values, found[1][0], vdd, False))
            shapes[name] = [(t - clk, fraction) for t, fraction in shape]
        result.setdefault(vdd, {})[tap] = {"clk_sae": signals["sae"][0], "edges": signals,
                                           "shapes": shapes}
    return result


def ctrl_stage(run):
    cells = run.cells("ctrl_stage", ["ctrl", "precharge", "senseamp", "rowdec",
                                     "sg13g2_buf_2"])
    body = [f".include {run.bench('bench/model/stage_ctrl.sp')}"]
    run_deck(run.folder, "stage_ctrl", deck_text("* model fit: control stage", run.header,
                                                 cells, body))
    return ctrl_timing(measure.read_table(os.path.join(run.folder, "stage_ctrl.txt")))


# column reads: (mode, tap, wordline selects, ties on, value read)
COLUMN_READS = (("normal", "late", ("wla0",), False, 0), ("normal", "late", ("wla1",), False, 1),
                ("dep", "late", ("wlb0",), True, 0), ("dep", "late", ("wlb1",), True, 1),
                ("hs", "early", ("wla0", "wlb0"), True, 0), ("hs", "early", ("wla1", "wlb1"),
                                                             True, 1))
COLUMN_SLOT = 5e-9
COLUMN_FIRST = 2e-9
EDGE = 0.1e-9


def pwl(name, levels):
    """A PWL source from (time of the 50 % point, level 0 or 1) steps, starting low."""
    points = ["0 0"]
    state = 0
    for t, level in sorted(levels):
        if level == state:
            continue
        before, after = ("0", "{vdd}") if level else ("{vdd}", "0")
        points.append(f"{(t - EDGE / 2) * 1e9:.4f}n {before} {(t + EDGE / 2) * 1e9:.4f}n {after}")
        state = level
    return [f"Vs_{name} {name}_src 0 pwl({points[0]}"] + [f"+ {p}" for p in points[1:]] + ["+ )"]


def shaped_pwl(name, pulses, vdd):
    """An ideal source on node name that replays recorded edges, starting low.

    pulses are lists of (time, fraction of vdd); points closer than 0.1 ps to the one
    before are dropped, since a PWL's times must rise.
    """
    points = [(0.0, 0.0)]
    for pulse in pulses:
        for t, fraction in pulse:
            if t > points[-1][0] + 1e-13:
                points.append((t, fraction))
    lines = [f"Vs_{name} {name} 0 pwl(0 0"]
    lines += [f"+ {t * 1e9:.5f}n {fraction * vdd:.5g}" for t, fraction in points[1:]]
    return lines + ["+ )"]


def column_sources(timing, vdd):
    """Sources for each read of COLUMN_READS: the control stage's PCHB, ISOB, SAE and EN
    with their recorded shapes, and buffered steps for the selects and CTRLB."""
    pulses = {name: [] for name in CTRL_SIGNALS}
    levels = {name: [] for name in ("sel_wla0", "sel_wla1", "sel_wlb0", "sel_wlb1", "ctrlb")}
    ties_on_from = None
    for index, (mode, tap, selects, ties, _) in enumerate(COLUMN_READS):
        start = COLUMN_FIRST + index * COLUMN_SLOT
        for name, shape in timing[tap]["shapes"].items():
            pulses[name].append([(start + t, fraction) for t, fraction in shape])
        for select in selects:
            levels[f"sel_{select}"] += [(start - 1e-9, 1), (start + 3e-9, 0)]
        if ties and ties_on_from is None:
            ties_on_from = start - 1.5e-9
    # CTRLB is active low: high (ties off) until the first tied read
    levels["ctrlb"] = [(0.2e-9, 1), (ties_on_from, 0)]
    lines = []
    for name, shapes in pulses.items():
        lines += shaped_pwl(name, shapes, vdd)
    for name, steps in levels.items():
        lines += pwl(name, steps)
    return lines


def column_stage(run, vdd, timing, c_bl, c_wl):
    cells = run.cells("column_stage", ["bitcell7t", "precharge", "senseamp", "wdriver",
                                       "rowdec_wl", "sg13g2_buf_2", "sg13g2_inv_1"])
    stop = COLUMN_FIRST + len(COLUMN_READS) * COLUMN_SLOT
    name = f"stage_column_{vdd:g}"
    body = [f".param c_bl={c_bl:.6g} c_wl={c_wl:.6g}"]
    body += column_sources(timing, vdd)
    body += [f".include {run.bench('bench/model/stage_column.sp')}",
             f".include {run.bench('bench/stim/column_checkerboard.ic')}",
             ".ic v(q)={vdd} v(xsa.rst)=0 v(xsa.set)={vdd}",
             f".tran 10p {stop * 1e9:.3f}n 0 200p",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"wrdata {name}.txt v(sae) v(q)", "quit", ".endc"]
    run_deck(run.folder, name, deck_text("* model fit: column stage", run.header, cells, body,
                                         vdd=vdd))
    table = measure.read_table(os.path.join(run.folder, f"{name}.txt"))
    return column_delays(table, vdd)


def column_delays(table, vdd):
    """SAE to Q per mode, one value per read, each read changing Q to its stored bit."""
    time = measure.column(table, "time")
    sae = measure.column(table, "v(sae)")
    q = measure.column(table, "v(q)")
    delays = {mode: [] for mode in MODES}
    for index, (mode, _, _, _, value) in enumerate(COLUMN_READS):
        start = COLUMN_FIRST + index * COLUMN_SLOT
        stop = start + COLUMN_SLOT
        fire = measure.crossing(time, sae, vdd / 2, "rise", after=start, before=stop)
        if fire is None:
            raise FitError(f"SAE never rose in read {index}")
        out = measure.crossing(time, q, vdd / 2, "rise" if value else "fall", after=fire,
                               before=stop)
        if out is None:
            raise FitError(f"Q never read {value} in read {index} ({mode})")
        delays[mode].append(out - fire)
    return delays


def stage_points(run, c_bl, c_wl):
    """Stage delays at every fit supply (ns): CLK to SAE per tap, SAE to Q per mode (worst)."""
    timing = ctrl_stage(run)
    points = {"clk_sae_late": [], "clk_sae_early": []}
    points.update({f"sae_q_{mode}": [] for mode in MODES})
    for vdd in FIT_SUPPLIES:
        points["clk_sae_late"].append((vdd, timing[vdd]["late"]["clk_sae"] * 1e9))
        points["clk_sae_early"].append((vdd, timing[vdd]["early"]["clk_sae"] * 1e9))
        delays = column_stage(run, vdd, timing[vdd], c_bl, c_wl)
        for mode in MODES:
            points[f"sae_q_{mode}"].append((vdd, max(delays[mode]) * 1e9))
    return points


def stage_fits(points):
    return {name: alpha_fit(values) for name, values in points.items()}


def access_ns(fits, mode, v):
    tap = "clk_sae_early" if mode == "hs" else "clk_sae_late"
    return alpha(v, *fits[tap]) + alpha(v, *fits[f"sae_q_{mode}"])


def array_loads(run):
    c_bl = max(wire_cap(run.netlist_text, "array7t", net) for net in ("BL0", "BLB0"))
    c_wl = max(wire_cap(run.netlist_text, "array7t", net) for net in ("WLA0", "WLB0"))
    return c_bl, c_wl


# mismatch fit

def cell_figures(run, bench, seed, vdd):
    """The snm or wtp bench's figures for one sample at one supply.

    The supply search, the ten samples and the write floor meet the same seed and supply
    more than once, so each deck runs once per run folder. A deck without figures raises its
    error again at every later call.
    """
    key = (bench, seed, vdd)
    if key not in run.figures:
        try:
            run.figures[key] = run_cell_deck(run, bench, seed, vdd)
        except FitError as error:
            run.figures[key] = error
    if isinstance(run.figures[key], FitError):
        raise run.figures[key]
    return run.figures[key]


def run_cell_deck(run, bench, seed, vdd):
    cells = run.cells("cell", ["bitcell7t"])
    with open(run.bench(f"bench/{bench}.sp")) as handle:
        body = handle.read().splitlines()[1:]
    name = f"{bench}_{vdd:.3f}_{seed}"
    run_deck(run.folder, name, deck_text(f"* model fit: {bench}", run.header, cells,
                                         [line for line in body if line.strip() != ".end"],
                                         seed=seed, vdd=vdd))
    names, figures_of = measure.LOGGED[bench]
    log = os.path.join(run.folder, f"{name}.log")
    try:
        values = measure.logged_values(log, names)
    except measure.MeasureError as error:
        raise deck_failure(bench, log, f"{bench} at {vdd} V, seed {seed}: {error}") from None
    return dict(figures_of(values))


def deck_failure(bench, log, message):
    """The error of a cell deck without figures, with the cell benches' verdicts apart."""
    if bench not in OPERATIONS or not os.path.isfile(log):
        return FitError(message)
    with open(log) as handle:
        text = handle.read()
    if bench == "wtp":
        verdicts = re.findall(r"^wtp: ties off \d, row 2k(?:\+1)? (.+?)\s*$", text, re.M)
        if WTP_LOST in verdicts:
            return DataLost(f"{message} ({WTP_LOST})")
        if WTP_UNWRITTEN in verdicts:
            return WriteFailed(f"{message} ({WTP_UNWRITTEN})")
    else:
        verdicts = re.findall(r"^snm: case \d, bit [01] (.+?)\s*$", text, re.M)
        for verdict in SNM_LOST:
            if verdict in verdicts:
                return DataLost(f"{message} ({verdict})")
    return FitError(message)


def low_supply(run, bench):
    """The highest grid supply at which the first seed's lowest figure is near failure."""
    rule = SEARCH[bench]

    def near(vdd):
        try:
            return min(cell_figures(run, bench, FIT_SEEDS[0], vdd).values()) < rule["near_mv"]
        except FitError:
            return True

    # Grid points are rounded before they meet the limits: unrounded, 0.15 - 0.05 falls
    # short of 0.1 and the lowest grid point was never tried.
    vdd = rule["start"]
    if near(vdd):
        above = round(vdd + SEARCH_STEP, 3)
        while above <= SEARCH_LIMITS[1] and near(above):
            vdd, above = above, round(above + SEARCH_STEP, 3)
        return vdd
    while round(vdd - SEARCH_STEP, 3) >= SEARCH_LIMITS[0]:
        vdd = round(vdd - SEARCH_STEP, 3)
        if near(vdd):
            return vdd
    raise FitError(f"{bench}: the figure stays above {rule['near_mv']} mV down to {vdd} V")


def mismatch_samples(run, bench, v_low):
    """Ten samples at the low supply and one gap above; a failed sample moves both up."""
    for attempt in range(4):
        low = round(v_low + attempt * SEARCH_STEP, 3)
        high = round(low + STAGE_GAP_V, 3)
        try:
            samples = {low: [cell_figures(run, bench, seed, low) for seed in FIT_SEEDS],
                       high: [cell_figures(run, bench, seed, high) for seed in FIT_SEEDS]}
        except FitError as error:
            print(f"model_fit: {error}; trying one step higher", file=sys.stderr)
            continue
        return low, high, samples
    raise FitError(f"{bench}: no pair of supplies gave ten complete samples")


def lowest_run(run, bench):
    supplies = [vdd for name, _, vdd in run.figures if name == bench]
    if not supplies:
        raise FitError(f"{bench}: no deck has run")
    return min(supplies)


def floor_outcomes(run, bench, figure, vdd):
    """One figure of every sample at one supply, the seeds that lost their data, and the seeds
    whose operation failed (a write that never flipped, or a figure at or below zero)."""
    figures, lost, failed = {}, [], []
    for seed in FIT_SEEDS:
        try:
            figures[seed] = cell_figures(run, bench, seed, vdd)[figure]
        except DataLost:
            lost.append(seed)
            continue
        except WriteFailed:
            failed.append(seed)
            continue
        if figures[seed] <= 0:
            failed.append(seed)
    return figures, lost, failed


def floor_search(run, bench, entry, lowest):
    """A fit whose mu lies below every supply its bench ran, searched further down the grid.

    The search stops at the first supply where a sample fails or the mean figure is within
    FLOOR_SIGMAS sigma of zero, or above the first one where a sample loses its data. The fit
    moves to the lowest supply at which every sample passed, mu is held at the stop, and
    `lowest` becomes the lowest supply that this fit ran.
    """
    if entry["mu"] >= lowest:
        return dict(entry, lowest=lowest)
    figure = entry["figure"]
    low = entry["supplies"][0]
    supply, values = low, entry["low"]
    count = len(FIT_SEEDS)
    failures = sum(1 for value in values if value <= 0)
    while True:
        if failures:
            stop, cause = supply, f"where {failures} of {count} samples {FAILED[bench]}"
            break
        if statistics.fmean(values) <= FLOOR_SIGMAS * statistics.stdev(values):
            stop, cause = supply, f"where the mean is within {FLOOR_SIGMAS:g} sigma of zero"
            break
        below = round(supply - SEARCH_STEP, 3)
        if below < SEARCH_LIMITS[0]:
            stop = supply
            cause = (f"the end of the search grid, where every sample still "
                     f"{OPERATIONS[bench]}s and holds its data")
            break
        lowest = min(lowest, below)
        figures, lost, failed = floor_outcomes(run, bench, figure, below)
        if lost:
            stop = supply
            cause = (f"the lowest supply at which every sample holds its data ({len(lost)} of "
                     f"{count} lose it at {below:g} V)")
            break
        if failed:
            stop, cause = below, f"where {len(failed)} of {count} samples {FAILED[bench]}"
            break
        supply, values = below, [figures[seed] for seed in FIT_SEEDS]

    if supply != low:
        above = round(supply + STAGE_GAP_V, 3)
        values_above = [cell_figures(run, bench, seed, above)[figure] for seed in FIT_SEEDS]
        mu, s = normal_fit(supply, values, above, values_above)
        entry = dict(entry, mu=mu, s=s, supplies=[supply, above], low=values,
                     high=values_above)
    entry = dict(entry, lowest=lowest)
    if entry["mu"] < stop:
        entry["floor"] = {"supply": stop, "cause": cause}
    return entry


def model_mu(entry):
    """mu of the model: the straight line's zero, or the supply where the search stopped."""
    return entry["floor"]["supply"] if entry.get("floor") else entry["mu"]


def check_floor(mismatch, where="the mismatch fit"):
    """Every fit's model mu at or above the lowest supply that it ran, or an error."""
    below = []
    for operation in OPERATIONS.values():
        for mode in MODES:
            name = f"{operation}_{mode}"
            entry = mismatch.get(name) if isinstance(mismatch, dict) else None
            if not isinstance(entry, dict):
                raise FitError(f"{where}: no {name} fit")
            floor = entry.get("floor")
            if floor is not None and not isinstance(floor, dict):
                raise FitError(f"{where}: {name}.floor is not a table")
            numbers = [("mu", entry.get("mu")), ("s", entry.get("s")),
                       ("lowest", entry.get("lowest"))]
            if floor is not None:
                numbers.append(("floor.supply", floor.get("supply")))
            for key, value in numbers:
                if (isinstance(value, bool) or not isinstance(value, (int, float))
                        or not math.isfinite(value)):
                    raise FitError(f"{where}: {name}.{key} = {value!r} is not a number")
            if model_mu(entry) < entry["lowest"] - 1e-9:
                below.append(f"{name} mu {model_mu(entry):.4g} V under {entry['lowest']:g} V")
    if below:
        raise FitError(f"{where}: mu below the lowest supply run: {', '.join(below)}")


def mismatch_fit(run, benches=("snm", "wtp")):
    result = {}
    for bench, figures in (("snm", READ_FIGURES), ("wtp", WRITE_FIGURES)):
        if bench not in benches:
            continue
        low, high, samples = mismatch_samples(run, bench, low_supply(run, bench))
        lowest = lowest_run(run, bench)
        for mode, figure in figures.items():
            values_low = [sample[figure] for sample in samples[low]]
            values_high = [sample[figure] for sample in samples[high]]
            mu, s = normal_fit(low, values_low, high, values_high)
            entry = {"mu": mu, "s": s, "supplies": [low, high], "figure": figure,
                     "low": values_low, "high": values_high}
            result[f"{OPERATIONS[bench]}_{mode}"] = floor_search(run, bench, entry, lowest)
    return result


# parameter file

def sig4(value):
    return f"{value:.4g}"


PARAM_LINE = re.compile(r"localparam\s+real\s+([A-Za-z_]\w*)\s*=\s*(\S+?)\s*;\s*(//.*)?")


def read_params_file(path):
    """Every localparam of a parameter file, by name; comments and blank lines skipped."""
    if not os.path.isfile(path):
        raise FitError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for index, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("//"):
                continue
            match = PARAM_LINE.fullmatch(text)
            if not match:
                raise FitError(f"{path}:{index}: cannot read '{text}'")
            name = match.group(1)
            if name in values:
                raise FitError(f"{path}:{index}: {name} is set twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}:{index}: '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise FitError(f"{path}:{index}: '{match.group(2)}' is not finite")
            values[name] = value
    return values


def params_text(corner, fits, mismatch, access_only=False):
    lines = [f"// Generated by make model (tools/model_fit.py) for corner {corner}; "
             f"do not edit, copy with make model-update.",
             "// Access stages, t_ns = k * V / (V - vt)^a, fitted at 1.08, 1.2 and 1.32 V",
             f"localparam real FIT_VDD_LOW = {FIT_SUPPLIES[0]};",
             f"localparam real FIT_VDD_HIGH = {FIT_SUPPLIES[-1]};"]
    for name in ("clk_sae_late", "clk_sae_early", "sae_q_normal", "sae_q_hs", "sae_q_dep"):
        k, vt, a = fits[name]
        stem = name.upper()
        lines += [f"localparam real {stem}_K = {sig4(k)};",
                  f"localparam real {stem}_VT = {sig4(vt)};",
                  f"localparam real {stem}_A = {sig4(a)};"]
    if access_only:
        return "\n".join(lines) + "\n"
    lines.append("// Minimum operating voltage of a cell, normal with mean mu and sigma s, V")
    for operation in ("read", "write"):
        for mode in MODES:
            entry = mismatch[f"{operation}_{mode}"]
            stem = f"{operation}_{mode}".upper()
            if entry.get("floor"):
                low, high = entry["supplies"]
                lines.append(f"// {operation} {mode}: mu held at {entry['floor']['supply']:g} V, "
                             f"{entry['floor']['cause']}; the line through {low:g} and "
                             f"{high:g} V reaches zero at {sig4(entry['mu'])} V")
            lines += [f"localparam real {stem}_MU = {sig4(model_mu(entry))};",
                      f"localparam real {stem}_S = {sig4(entry['s'])};"]
    return "\n".join(lines) + "\n"


# command-line entries

def signoff_run():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise FitError(f"{name} is not set: run through signoff sim")
    return Run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
               os.environ["SIGNOFF_NETLIST"], os.getcwd())


# signoff sim runs no nominal deck beside mismatch samples, so make model asks for two
# samples: sample 1 fits the access stages (on that sample's mismatch) and sample 2 the
# reads and writes, whose decks each set their own seed.
STAGE_SAMPLE = "1"
MISMATCH_SAMPLE = "2"


def command_fit():
    """signoff's model_fit command, at one corner: the stage fit or the mismatch fit."""
    run = signoff_run()
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed == MISMATCH_SAMPLE:
        result = mismatch_fit(run)
        with open(os.path.join(run.folder, "mismatch.json"), "w") as handle:
            json.dump(result, handle, indent=1)
        for name, entry in result.items():
            print(f"{name}_mu_v = {model_mu(entry):.6g}")
            print(f"{name}_s_v = {entry['s']:.6g}")
    elif seed == STAGE_SAMPLE:
        vdd = float(os.environ["SIGNOFF_VDD"])
        points = stage_points(run, *array_loads(run))
        fits = stage_fits(points)
        with open(os.path.join(run.folder, "stages.json"), "w") as handle:
            json.dump({"points": points, "fits": fits}, handle, indent=1)
        for mode in MODES:
            print(f"fit_t_access_{mode}_ns = {access_ns(fits, mode, vdd):.6g}")
    else:
        raise FitError(f"make model runs samples {STAGE_SAMPLE} and {MISMATCH_SAMPLE}, "
                       f"not '{seed}' (signoff sim --samples 2)")


def collect(runs, out, corners):
    """CORNER.svh from each corner's stage fit and mismatch fit."""
    os.makedirs(out, exist_ok=True)
    for corner in corners:
        folder = os.path.join(runs, "spec", "model_fit")
        stages = os.path.join(folder, f"{corner}_sample_{STAGE_SAMPLE}", "stages.json")
        mismatch = os.path.join(folder, f"{corner}_sample_{MISMATCH_SAMPLE}", "mismatch.json")
        for path in (stages, mismatch):
            if not os.path.isfile(path):
                raise FitError(f"no {path}: the fit at {corner} did not finish")
        with open(stages) as handle:
            fits = {name: tuple(value) for name, value in json.load(handle)["fits"].items()}
        try:
            with open(mismatch) as handle:
                mismatch_result = json.load(handle)
        except json.JSONDecodeError as error:
            raise FitError(f"{mismatch}: {error}") from None
        check_floor(mismatch_result, mismatch)
        with open(os.path.join(out, f"{corner}.svh"), "w") as handle:
            handle.write(params_text(corner, fits, mismatch_result))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    sub.add_parser("command", help="signoff's model_fit bench (one corner and run)")
    gather = sub.add_parser("params", help="write CORNER.svh from a make model run folder")
    gather.add_argument("--runs", required=True)
    gather.add_argument("--out", required=True)
    gather.add_argument("--corners", default="tt,ss,ff,sf,fs")
    args = parser.parse_args(argv)
    try:
        if args.action == "command":
            command_fit()
        else:
            collect(args.runs, args.out, args.corners.split(","))
    except (FitError, measure.MeasureError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
