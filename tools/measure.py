#!/usr/bin/env python3
"""Figures of the whole-macro benches, computed from the tables that the decks write.

A deck writes its waveforms with wrdata (single time scale, vector names in the header)
into its run folder; this script reads them after the run and prints `name = value`.
Every malformed or missing input is an error (exit 1), never a zero.
"""

import argparse
import math
import os
import sys

import array_state


class MeasureError(Exception):
    pass


def read_table(path, scale="time", least_rows=2):
    """Columns of a wrdata table, keyed by vector name, in file order.

    With a scale name, the first column must be it and must never fall.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path}: fewer than {least_rows} rows of data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector is named twice")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}: header must start with {scale}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    if scale is not None:
        steps = columns[scale]
        if any(later < earlier for earlier, later in zip(steps, steps[1:])):
            raise MeasureError(f"{path}: {scale} goes backwards")
    return columns


def flat_name(name):
    """A probe's name in an extracted block, whose inner paths are flat (x1.n becomes x1_n)."""
    kind, _, rest = name.partition("(")
    parts = rest.rstrip(")").split(".")
    if len(parts) < 3:
        return name
    return f"{kind}({parts[0]}.{'_'.join(parts[1:])})"


def column(table, name):
    for key in (name.lower(), flat_name(name.lower())):
        if key in table:
            return table[key]
    raise MeasureError(f"the table has no vector {name}")


def value_at(time, values, t):
    """Linear interpolation; a time outside the table is an error."""
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"time {t:.4e} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    share = (t - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, edge, after=None, before=None):
    """First time after `after` at which values cross level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if after is not None and t1 < after:
            continue
        if before is not None and t0 > before:
            break
        v0, v1 = values[index - 1], values[index]
        hit = v0 < level <= v1 if edge == "rise" else v0 > level >= v1
        if hit:
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if (after is None or t >= after) and (before is None or t <= before):
                return t
    return None


# timed reads of normal, high-speed and dependable mode
ACCESS_KINDS = ("access", "access_hs", "access_dep")


def read_expectations(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no expectation file {path}")
    entries = {kind: [] for kind in ("check",) + ACCESS_KINDS + ("energy", "end")}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            kind = fields[0]
            try:
                if kind in ("check",) + ACCESS_KINDS and len(fields) == 4:
                    entries[kind].append((float(fields[1]) * 1e-9, fields[2], int(fields[3], 16)))
                elif kind == "energy" and len(fields) == 3:
                    entries[kind].append((float(fields[1]) * 1e-9, float(fields[2]) * 1e-9))
                elif kind == "end" and len(fields) == 2:
                    entries[kind].append(float(fields[1]) * 1e-9)
                else:
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not entries["check"] or len(entries["end"]) != 1:
        raise MeasureError(f"{path}: no checks, or no single end line")
    return entries


SIGNALS = {"q": ("v(q{bit})", 16), "ctrlb": ("v(xdut.ctrlb{bit})", 8)}


def logic_level(value, vdd):
    """1 above 70 % of the supply, 0 below 30 %, None between."""
    if value >= 0.7 * vdd:
        return 1
    if value <= 0.3 * vdd:
        return 0
    return None


def readback_errors(table, expectations):
    """Bits that differ from the expected word, or that sit between the logic levels."""
    time = column(table, "time")
    if time[-1] < expectations["end"][0] - 1e-12:
        raise MeasureError(f"the run stopped at {time[-1]:.4e} s, before the sequence ended")
    supply = column(table, "v(vdd)")
    errors = []
    for t, signal, word in expectations["check"]:
        if signal not in SIGNALS:
            raise MeasureError(f"unknown signal {signal}")
        template, width = SIGNALS[signal]
        vdd = value_at(time, supply, t)
        for bit in range(width):
            name = template.format(bit=bit)
            level = logic_level(value_at(time, column(table, name), t), vdd)
            if level != (word >> bit) & 1:
                errors.append((t, name, (word >> bit) & 1, level))
    return errors


def access_time(table, expectations, clock="v(clk)", kind="access"):
    """Worst CLK rise at VDD/2 to Q bit at VDD/2 over the timed reads; every bit must toggle."""
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    clk = column(table, clock)
    reads = expectations[kind]
    if not reads:
        raise MeasureError("no timed reads in the expectations")
    worst = None
    for t_edge, signal, word in reads:
        template, width = SIGNALS[signal]
        half = value_at(time, supply, t_edge) / 2
        start = crossing(time, clk, half, "rise", after=t_edge - 1e-9, before=t_edge + 1e-9)
        if start is None:
            raise MeasureError(f"no clock edge near {t_edge:.4e} s")
        for bit in range(width):
            edge = "rise" if (word >> bit) & 1 else "fall"
            values = column(table, template.format(bit=bit))
            end = crossing(time, values, half, edge, after=start, before=t_edge + 9e-9)
            if end is None:
                raise MeasureError(f"{template.format(bit=bit)} never made its {edge} "
                                   f"after the edge at {t_edge:.4e} s")
            delay = end - start
            worst = delay if worst is None else max(worst, delay)
    return worst


def integral(time, values, start, end):
    """Trapezoidal integral of values over [start, end], with interpolated ends."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {end:.4e} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def read_energy(table, expectations, current="i(vdut)"):
    """Mean energy drawn from the macro's supply over each read window, in J."""
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    # ngspice gives a source's current flowing into its positive node, so the drawn current is -i
    drawn = [-i for i in column(table, current)]
    power = [v * i for v, i in zip(supply, drawn)]
    windows = expectations["energy"]
    if not windows:
        raise MeasureError("no energy windows in the expectations")
    energies = [integral(time, power, start, end) for start, end in windows]
    return sum(energies) / len(energies)


def wordline_edge(time, values, vdd, after=None):
    """The time one wordline crosses VDD/2, and its VDD/2 to 90 % rise time."""
    half = crossing(time, values, 0.5 * vdd, "rise", after=after)
    high = crossing(time, values, 0.9 * vdd, "rise", after=half) if half is not None else None
    if half is None or high is None:
        raise MeasureError("the wordline never rose through VDD/2 and 90 %")
    return half, high - half


def bitline_delay(table, wordlines, bitline, bitline_bar, vdd, after, before=None, split=0.1):
    """Later risen wordline at VDD/2 to a bitline split of `split` volts, and that line's edge.

    A wordline that does not rise inside the window is left out, so a decoder that raises
    one line where it should raise two is timed from the one that rose.
    """
    time = column(table, "time")
    risen = []
    for name in wordlines:
        values = column(table, name)
        half = crossing(time, values, 0.5 * vdd, "rise", after=after, before=before)
        if half is not None:
            risen.append(wordline_edge(time, values, vdd, after=after))
    if not risen:
        raise MeasureError("no wordline rose in the window")
    start, edge = max(risen)
    difference = [abs(a - b) for a, b in zip(column(table, bitline), column(table, bitline_bar))]
    end = crossing(time, difference, split, "rise", after=start, before=before)
    if end is None:
        raise MeasureError(f"the bitlines never split by {split * 1e3:.0f} mV")
    return end - start, edge


def rise_times(table, name, vdd):
    """Every time that a vector rises through VDD/2, in order."""
    time = column(table, "time")
    values = column(table, name)
    found = []
    t = time[0]
    while True:
        t = crossing(time, values, 0.5 * vdd, "rise", after=t)
        if t is None:
            return found
        found.append(t)
        t += 1e-12


def bitline_figures(table, wordlines=("v(wla0)", "v(wlb0)"), bitline="v(bl0)",
                    bitline_bar="v(blb0)"):
    """Normal read, write, high-speed read: three WLEN pulses, timed in the first and third."""
    vdd = column(table, "v(vdd)")[0]
    rises = rise_times(table, "v(wlen)", vdd)
    if len(rises) != 3:
        raise MeasureError(f"expected three WLEN pulses, found {len(rises)}")
    normal, normal_edge = bitline_delay(table, wordlines, bitline, bitline_bar, vdd,
                                        after=rises[0], before=rises[1])
    fast, fast_edge = bitline_delay(table, wordlines, bitline, bitline_bar, vdd, after=rises[2])
    return [("t_normal_ps", normal * 1e12), ("t_hs_ps", fast * 1e12),
            ("wl_edge_normal_ps", normal_edge * 1e12), ("wl_edge_hs_ps", fast_edge * 1e12),
            ("speedup_pct", speedup_pct(normal, fast))]


ARRAY_COLUMNS = (0, 15)
ARRAY_READS = (("normal", ("v(wla0)",), 1), ("hs", ("v(wla0)", "v(wlb0)"), 0))
EQUALISED = 0.005   # bitlines apart as the wordline starts, in V (the equaliser's aim)


def array_bitline_figures(table, columns=ARRAY_COLUMNS):
    """Normal read of row 0, then a high-speed read of pair 0, each begun by precharge off.

    Each listed column is timed in both reads, and speedup_pct is the smaller column's.
    A read fails if its bitlines differ by more than EQUALISED as its wordline leaves 10 %
    of VDD, if the wrong wordlines rise or the ties are in the wrong state, or if it moves
    the bitline that the checkerboard keeps high.
    """
    time = column(table, "time")
    vdd = column(table, "v(vdd)")[0]
    ctrlb = column(table, "v(ctrlb0)")
    starts = rise_times(table, "v(pchb)", vdd)
    if len(starts) != 2:
        raise MeasureError(f"expected two reads after precharge, found {len(starts)}")
    windows = {"normal": (starts[0], starts[1]), "hs": (starts[1], None)}
    word = array_state.words_for("checkerboard")[0]
    delays = {}
    for read, rising, ties_off in ARRAY_READS:
        after, before = windows[read]
        start = None
        for line in ("v(wla0)", "v(wlb0)"):
            rose = crossing(time, column(table, line), 0.5 * vdd, "rise", after=after,
                            before=before)
            if (rose is not None) != (line in rising):
                raise MeasureError(f"{line} {'rose' if rose else 'did not rise'} "
                                   f"in the {read} read")
            if rose is not None:
                start = rose if start is None else max(start, rose)
        if logic_level(value_at(time, ctrlb, start), vdd) != ties_off:
            raise MeasureError(f"CTRLB0 is not {'high' if ties_off else 'low'} "
                               f"when the {read} read starts")
        quiet = crossing(time, column(table, rising[0]), 0.1 * vdd, "rise", after=after,
                         before=start)
        if quiet is None:
            raise MeasureError(f"{rising[0]} did not start low in the {read} read")
        for col in columns:
            bitline, bitline_bar = f"v(bl{col})", f"v(blb{col})"
            offset = (value_at(time, column(table, bitline), quiet)
                      - value_at(time, column(table, bitline_bar), quiet))
            if abs(offset) > EQUALISED:
                raise MeasureError(f"column {col} starts the {read} read "
                                   f"{offset * 1e3:.0f} mV apart")
            delay, edge = bitline_delay(table, rising, bitline, bitline_bar, vdd,
                                        after=after, before=before)
            falling, staying = ((bitline_bar, bitline) if (word >> col) & 1
                                else (bitline, bitline_bar))
            t_split = start + delay
            if (value_at(time, column(table, falling), t_split)
                    >= value_at(time, column(table, staying), t_split)):
                raise MeasureError(f"column {col} read the wrong bit in the {read} read")
            delays[read, col] = delay, edge
    speedups = {col: speedup_pct(delays["normal", col][0], delays["hs", col][0])
                for col in columns}
    figures = [("speedup_pct", min(speedups.values()))]
    for col in columns:
        figures += [(f"speedup_col{col}_pct", speedups[col]),
                    (f"t_normal_col{col}_ps", delays["normal", col][0] * 1e12),
                    (f"t_hs_col{col}_ps", delays["hs", col][0] * 1e12),
                    (f"wl_edge_normal_col{col}_ps", delays["normal", col][1] * 1e12),
                    (f"wl_edge_hs_col{col}_ps", delays["hs", col][1] * 1e12)]
    return figures


def ic_misses(path):
    """Fail if the ngspice log is missing or says that an .ic named no node of the circuit."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log {path}")
    with open(path, errors="replace") as handle:
        misses = [line.strip() for line in handle if "IC on non-existent node" in line]
    if misses:
        raise MeasureError(f"{path}: {len(misses)} initial states set no node, first "
                           f"'{misses[0]}'")


def speedup_pct(normal_delay, fast_delay):
    """How much shorter the fast delay is, in percent of the normal one."""
    if normal_delay <= 0 or fast_delay <= 0:
        raise MeasureError("delays must be positive")
    return 100.0 * (1.0 - fast_delay / normal_delay)


def leakage_per_bit(table, currents, bits, start, end):
    """Mean supply current of the listed sources over [start, end], per stored bit, in A."""
    time = column(table, "time")
    total = 0.0
    parts = {}
    for name in currents:
        mean = -integral(time, column(table, name), start, end) / (end - start)
        parts[name] = mean
        total += mean
    if bits <= 0:
        raise MeasureError("the number of stored bits must be positive")
    return total / bits, parts


def pair_agreement(table, levels):
    """Nodes whose final voltage is not the logic level that the initial state set."""
    time = column(table, "time")
    vdd = column(table, "v(vdd)")[-1]
    wrong = []
    for name, expected in levels:
        level = logic_level(value_at(time, column(table, f"v({name})"), time[-1]), vdd)
        if level != expected:
            wrong.append(name)
    return wrong


STORED_BITS = 128   # 16 columns x 8 pairs in the 14T modes
LEAKAGE_PROBES = {"array": ["i(varray)"],
                  "columns": ["i(vprecharge)", "i(vsenseamp)", "i(vwdriver)"],
                  "periphery": ["i(vrowdec)", "i(vctrl)"]}
# the leakage bench sets column N's output latch to Q = N mod 2
LEAKAGE_Q_LEVELS = [(f"q{bit}", bit % 2) for bit in range(16)]
ENERGY_PROBES = {"ctrl": "i(v.xdut.vp_ctrl)", "rowdec": "i(v.xdut.vp_rowdec)",
                 "array": "i(v.xdut.vp_array)", "column": "i(v.xdut.vp_column)"}


def leakage_figures(table):
    """Standby current per stored bit of the array and columns, after checking every pair."""
    wrong = pair_agreement(table, array_state.node_levels("xarr",
                                                           array_state.words_for("checkerboard")))
    if wrong:
        raise MeasureError(f"{len(wrong)} array nodes left their initial state, first {wrong[0]}")
    wrong = pair_agreement(table, LEAKAGE_Q_LEVELS)
    if wrong:
        raise MeasureError(f"{len(wrong)} output latches left their initial state, first "
                           f"{wrong[0]}")
    time = column(table, "time")
    start, end = time[-1] / 2, time[-1]
    figures = []
    stored = 0.0
    for group, probes in LEAKAGE_PROBES.items():
        _, parts = leakage_per_bit(table, probes, STORED_BITS, start, end)
        current = sum(parts.values())
        figures.append((f"leak_{group}_na", current * 1e9))
        if group != "periphery":
            stored += current
    figures.insert(0, ("leak_per_bit_na", stored / STORED_BITS * 1e9))
    return figures


def column_figures(table, words=None, cells=None):
    """Cells of the read column that end in the wrong state, and the smallest node split.

    The split is the expected-high node minus the expected-low node of a cell, so it goes
    negative in a cell that flips.
    """
    words = words or array_state.words_for("checkerboard")
    cells = cells or {(row, 0) for row in range(array_state.ROWS)}
    time = column(table, "time")
    vdd = column(table, "v(vdd)")[-1]
    flips = 0
    smallest = None
    for row, col in sorted(cells):
        q_name, x_name = array_state.node_names("", row, col)
        q_level, _ = array_state.cell_nodes(row, (words[row] >> col) & 1)
        q_values, x_values = column(table, f"v({q_name})"), column(table, f"v({x_name})")
        high, low = (q_values, x_values) if q_level else (x_values, q_values)
        split = min(h - l for h, l in zip(high, low))
        smallest = split if smallest is None else min(smallest, split)
        if logic_level(high[-1], vdd) != 1 or logic_level(low[-1], vdd) != 0:
            flips += 1
    if len(time) < 2 or smallest is None:
        raise MeasureError("no cells in the column table")
    return [("read_flips", flips), ("node_margin_mv", smallest * 1e3)]


def logged_values(path, names):
    """Values printed once each as `name = number` in an ngspice log."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) != 2 or fields[0].strip() not in names:
                continue
            name = fields[0].strip()
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}: cannot read '{line.strip()}'") from None
            if name in found or not math.isfinite(value):
                raise MeasureError(f"{path}: {name} printed twice or not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def snm_figures(values):
    """SNM of a pair: the smaller lobe, ties on (dependable), ties off, both wordlines on."""
    return [("snm_mv", min(values["snm_bit1_ties_on_mv"], values["snm_bit0_ties_on_mv"])),
            ("snm_ties_off_mv", min(values["snm_bit1_ties_off_mv"],
                                    values["snm_bit0_ties_off_mv"])),
            ("snm_hs_mv", min(values["snm_bit1_hs_mv"], values["snm_bit0_hs_mv"]))]


def wtp_figures(values):
    """Write trip of a pair: both rows must flip, so the lower BL voltage, tied and untied.

    A pair's first 14T write meets untied cells, so the figure is the lower of the two.
    """
    tied = min(values["wtp_row0_tied_mv"], values["wtp_row1_tied_mv"])
    untied = min(values["wtp_row0_untied_mv"], values["wtp_row1_untied_mv"])
    return [("wtp_tied_mv", tied), ("wtp_untied_mv", untied), ("wtp_mv", min(tied, untied))]


LOGGED = {"snm": (["snm_bit1_ties_on_mv", "snm_bit0_ties_on_mv", "snm_bit1_ties_off_mv",
                   "snm_bit0_ties_off_mv", "snm_bit1_hs_mv", "snm_bit0_hs_mv"], snm_figures),
          "wtp": (["wtp_row0_tied_mv", "wtp_row1_tied_mv", "wtp_row0_untied_mv",
                   "wtp_row1_untied_mv"], wtp_figures)}


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def stim_path(bench):
    mode = os.environ.get("SIGNOFF_MODE", "0" if bench == "access" else None)
    if mode is None:
        raise MeasureError("SIGNOFF_MODE is not set")
    return os.path.join("bench", "stim", f"{bench}_mode{int(float(mode))}.exp")


def macro_figures(bench, table, expectations):
    errors = readback_errors(table, expectations)
    for t, name, expected, level in errors[:20]:
        print(f"# miss at {t * 1e9:.2f} ns: {name} expected {expected}, read "
              f"{'between levels' if level is None else level}", file=sys.stderr)
    figures = [("errors", len(errors))]
    if bench in ("access", "energy") and errors:
        raise MeasureError(f"{len(errors)} bits read wrong, so no {bench} figure")
    if bench == "access":
        figures.append(("t_access_ns", access_time(table, expectations) * 1e9))
    if bench == "energy":
        figures.append(("energy_pj", read_energy(table, expectations) * 1e12))
        for block, probe in ENERGY_PROBES.items():
            figures.append((f"energy_{block}_pj",
                            read_energy(table, expectations, current=probe) * 1e12))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["pattern", "cycle", "access", "energy", "bitline",
                                          "array_bitline", "leakage", "column", "snm", "wtp"])
    parser.add_argument("--table", help="wrdata table (default: BENCH.txt in $SIGNOFF_DIR, "
                                        "macro.txt for the whole-macro benches, run.log "
                                        "for snm and wtp)")
    parser.add_argument("--expect", help="expectation file (default: from bench/stim)")
    parser.add_argument("--log", help="ngspice log that array_bitline checks for initial "
                                      "states that set no node (default: run.log beside "
                                      "the table)")
    args = parser.parse_args(argv)
    macro = args.bench in ("pattern", "cycle", "access", "energy")
    try:
        if args.bench in LOGGED:
            names, figures_of = LOGGED[args.bench]
            log = args.table or os.path.join(run_dir(), "run.log")
            print_figures(figures_of(logged_values(log, names)))
            return 0
        table_path = args.table or os.path.join(
            run_dir(), "macro.txt" if macro else f"{args.bench}.txt")
        if macro:
            expectations = read_expectations(args.expect or stim_path(args.bench))
            figures = macro_figures(args.bench, read_table(table_path), expectations)
        elif args.bench == "bitline":
            figures = bitline_figures(read_table(table_path))
        elif args.bench == "array_bitline":
            ic_misses(args.log or os.path.join(os.path.dirname(table_path), "run.log"))
            figures = array_bitline_figures(read_table(table_path))
        elif args.bench == "column":
            figures = column_figures(read_table(table_path))
        else:
            figures = leakage_figures(read_table(table_path))
        print_figures(figures)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
