#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last sign-off runs, the corners record and the model."""

import argparse
import csv
import datetime
import hashlib
import itertools
import json
import math
import os
import re
import struct
import subprocess
import sys
import tomllib

import model_fit

CONFIGS = ("dattwin", "array7t", "column")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = ("normal", "hs", "dep")
MODE_NUMBERS = {"0": "normal", "1": "high-speed", "2": "dependable"}
TAPS = {"normal": "CLK_SAE_LATE", "hs": "CLK_SAE_EARLY", "dep": "CLK_SAE_LATE"}
TAGS = ("model", "schematic", "extracted")

# Command benches have no deck to read: the model's fit, its bench against the whole macro,
# its bench alone, the self-test around it (all model), and the sequencer's routed layout.
COMMAND_TAGS = {"model_fit": "model", "model": "model", "model_alone": "model",
                "bist": "model", "flow": "extracted"}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Where the figures of benches with no corner come from
NO_CORNER_PLACES = {"model_alone": "Icarus, tt parameters", "bist": "Icarus, tt parameters",
                    "flow": "worst of the slow and fast Liberty corners"}

# Pictures of the sheet: file, what it shows, tag, the target that draws it.
FIGURES = [
    ("model_access.png", "Read access time against supply per mode: model lines, with the "
     "transistor stage runs of make model and the whole macro of the model bench as points",
     "model", "make model-plots"),
    ("model_ber.png", "Bit-error rate against supply per mode, from the model's equation",
     "model", "make model-plots"),
    ("model_fit.png", "The cell's mismatch samples behind the bit-error rate",
     "schematic", "make model-plots"),
    ("cell_butterfly.png", "Read butterfly of one pair, ties on and off, at the dependable "
     "SNM condition", "schematic", "make cell-plots"),
    ("cell_write_trip.png", "Storage nodes of one pair against the falling bitline, at the "
     "high-speed write condition", "schematic", "make cell-plots"),
    ("array7t_pair.png", "One pair of rows, two cells, as drawn", "drawn layout",
     "make layout-png"),
    ("array7t.png", "The whole array as drawn", "drawn layout", "make layout-png"),
    ("column.png", "Four columns' write driver, precharge and sense amplifier as drawn, "
     "top to bottom", "drawn layout", "make layout-png"),
]
CURVES = FIGURES[:5]
LAYOUT = FIGURES[5:]

# corners record: sections, the benches behind them, and the first column of their table
RECORD_SECTIONS = {
    "checkerboard": ("Checkerboard at every corner", ("pattern",), "Corner"),
    "mismatch": ("Mismatch, 300 samples", ("snm", "wtp", "offset"), "Row"),
    "crossings": ("Crossings", ("cycle", "snm", "wtp", "offset", "bitline"), "Crossing"),
}

# 0.5 erfc(x / sqrt 2) = 1e-12
BER_FLOOR = 1e-12

TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "datasheet_template.md")
MARKER = re.compile(r"^@@(\w+)@@$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
COMMIT = re.compile(r"\bcommits? ([0-9a-f]{7,40})\b")


class DatasheetError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise DatasheetError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def decimals(text):
    text = text.strip().lower()
    if "e" in text:
        mantissa, exponent = text.split("e")
        places = len(mantissa.partition(".")[2]) - int(exponent)
        return max(places, 0)
    return len(text.partition(".")[2])


def formatted(value, places):
    if value == 0:
        return "0"
    return f"{value:,.{places}f}"


# files, from the checkout or from a commit

def git(folder, *args):
    result = subprocess.run(["git", "-C", folder, *args], capture_output=True)
    if result.returncode != 0:
        return None
    return result.stdout


class Tree:
    """The project's files, as checked out or as they were at one commit."""

    def __init__(self, root, commit=None):
        self.root = root
        self.commit = commit

    def read(self, path):
        if self.commit is None:
            full = os.path.join(self.root, path)
            if not os.path.isfile(full):
                raise DatasheetError(f"no file {full}")
            with open(full, "rb") as handle:
                data = handle.read()
        else:
            data = git(self.root, "show", f"{self.commit}:{path}")
            if data is None:
                raise DatasheetError(f"no file {path} at commit {self.commit}")
        return data.decode()


# configurations and benches

def load_config(tree, path):
    """A configuration with its included files: corners, cells, benches and rows."""
    try:
        data = tomllib.loads(tree.read(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"corner": [], "cell": [], "bench": [], "spec": [], "library": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(tree, include)
        for key in ("corner", "cell", "bench", "spec"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for key in ("corner", "cell", "bench", "spec"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    return merged


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped.split(";")[0])
    return lines


def read_netlist(tree, path, subckts, top, seen):
    """Adds a netlist's subcircuits and top-level instances, following its includes."""
    if path in seen:
        return
    seen.add(path)
    current = None
    for line in spice_lines(tree.read(path)):
        fields = line.split()
        word = fields[0].lower()
        if word in (".include", ".inc") and len(fields) > 1:
            target = fields[1].strip("'\"")
            if not os.path.isabs(target):
                read_netlist(tree, target, subckts, top, seen)
        elif word == ".subckt" and len(fields) > 1:
            current = subckts.setdefault(fields[1].lower(), set())
        elif word == ".ends":
            current = None
        elif word == ".control":
            current = "control"
        elif word == ".endc":
            current = None
        elif word[0] == "x" and current != "control":
            plain = [field for field in fields[1:] if "=" not in field]
            if plain:
                (top if current is None else current).add(plain[-1].lower())


def deck_cells(tree, config, deck):
    """Every subcircuit that a deck instantiates, down through the library's schematics."""
    subckts, top, seen = {}, set(), set()
    read_netlist(tree, deck, subckts, top, seen)
    pattern = config["library"].get("schematic", "")
    for cell in config["library"].get("cells", []):
        path = pattern.replace("{cell}", cell)
        if path:
            read_netlist(tree, path, subckts, set(), seen)
    reached, queue = set(), sorted(top)
    while queue:
        name = queue.pop()
        if name in reached:
            continue
        reached.add(name)
        queue += sorted(subckts.get(name, set()) - reached)
    return reached


def drawn_cells(config):
    """Cells with a layout or an extracted netlist, their own or the library's default."""
    library = config.get("library", {})
    own = {cell["name"].lower(): cell for cell in config.get("cell", [])}
    drawn = set()
    for name in set(own) | {name.lower() for name in library.get("cells", [])}:
        cell = own.get(name, {})
        layout = cell["layout"] if "layout" in cell else library.get("layout", "")
        if layout or cell.get("extracted"):
            drawn.add(name)
    return drawn


def bench_tag(tree, config, bench):
    """model, extracted (the deck holds a drawn block) or schematic."""
    if "command" in bench:
        if bench["name"] not in COMMAND_TAGS:
            raise DatasheetError(f"command bench {bench['name']} has no tag in "
                                 f"tools/datasheet.py")
        return COMMAND_TAGS[bench["name"]]
    if "deck" not in bench:
        raise DatasheetError(f"bench {bench['name']} has neither a deck nor a command")
    cells = deck_cells(tree, config, bench["deck"])
    return "extracted" if cells & drawn_cells(config) else "schematic"


def bench_tags(tree, config):
    return {bench["name"]: bench_tag(tree, config, bench) for bench in config["bench"]}


# sign-off runs

def read_table(path):
    """Rows of spec/table.md, each a dict by column."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no table {path}: has the sign-off run finished?")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no header")
    rows = []
    for index, line in enumerate(lines, 1):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{index}: not a table line")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if index == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}: header {cells}, expected {TABLE_HEADER}")
        elif index == 2:
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                raise DatasheetError(f"{path}:2: not a header rule")
        else:
            if len(cells) != len(TABLE_HEADER):
                raise DatasheetError(f"{path}:{index}: {len(cells)} cells, expected "
                                     f"{len(TABLE_HEADER)}")
            rows.append(dict(zip(TABLE_HEADER, cells), line=index))
    return rows


def read_values(path):
    """Lines of spec/values.csv: (row, where, value, unit)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no values {path}: has the sign-off run finished?")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {lines[0] if lines else None}, expected "
                             f"{VALUES_HEADER}")
    values = []
    for index, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, expected "
                                 f"{len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        if not row or not where:
            raise DatasheetError(f"{path}:{index}: no row or no place")
        values.append({"row": row, "where": where, "unit": unit,
                       "value": number(text, f"{path}:{index}")})
    return values


def read_pending(path):
    entries = {}
    if not os.path.isfile(path):
        raise DatasheetError(f"no pending list {path}")
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                entries[key] = reason.strip()
    return entries


def margin(value, spec):
    """Distance to the nearer bound, positive inside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise DatasheetError(f"row {spec['name']} has no bound")
    return min(distances)


def worst(values, spec):
    """The value with the least margin to the row's limit."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no value")
    return min(values, key=lambda entry: margin(entry["value"], spec))


def place_tokens(where):
    """Corner and key=value settings of a place, 'ff temp=0 vdd=1.08, 3sigma of 30 samples'."""
    head, _, tail = where.partition(",")
    fields = head.split()
    if not fields:
        raise DatasheetError(f"empty place '{where}'")
    settings = {}
    rest = fields[1:]
    while rest:
        field = rest.pop(0)
        if field == "sample" and rest and rest[0].isdigit():
            settings["sample"] = rest.pop(0)
            continue
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"cannot read the place '{where}'")
        settings[key] = value
    return fields[0], settings, tail.strip()


def same_setting(text, wanted):
    try:
        return math.isclose(float(text), float(wanted), abs_tol=1e-9)
    except ValueError:
        return str(text) == str(wanted)


def required_places(spec, config):
    """(corner, settings) that a row must have a value at."""
    corners = spec.get("corners")
    if not corners and spec.get("samples"):
        # a mismatch row with no corners of its own runs at the typical corner
        corners = [corner["name"] for corner in config["corner"]
                   if corner.get("process", corner["name"]) == "tt"]
    elif not corners:
        corners = [corner["name"] for corner in config["corner"]]
    steps = []
    for key, value in sorted(spec.get("at", {}).items()):
        steps.append([(key, item) for item in (value if isinstance(value, list) else [value])])
    return [(corner, dict(combination)) for corner in corners
            for combination in itertools.product(*steps)]


def check_places(spec, config, values):
    for corner, settings in required_places(spec, config):
        for entry in values:
            found, found_settings, _ = place_tokens(entry["where"])
            if found == corner and all(key in found_settings
                                       and same_setting(found_settings[key], value)
                                       for key, value in settings.items()):
                break
        else:
            wanted = " ".join([corner] + [f"{key}={value}" for key, value in settings.items()])
            raise DatasheetError(f"row {spec['name']} has no value at {wanted}")


def check_worst(row, spec, chosen, path):
    """The table's worst must be the worst of the values, as printed."""
    printed = number(row["Worst"], f"{path}:{row['line']}")
    tolerance = 0.51 * 10 ** -decimals(row["Worst"]) + 1e-12
    if abs(printed - chosen["value"]) > tolerance:
        raise DatasheetError(f"{path}:{row['line']}: worst {row['Worst']} of {spec['name']}, "
                             f"but its values give {chosen['value']:g}")


def read_results(folder, name, config, tags, pending):
    """Every row of one configuration's run, with its worst value, place, tag and status."""
    spec_folder = os.path.join(folder, "spec")
    table_path = os.path.join(spec_folder, "table.md")
    values_path = os.path.join(spec_folder, "values.csv")
    table = read_table(table_path)
    values = read_values(values_path)
    specs = {spec["name"]: spec for spec in config["spec"]}
    by_about = {}
    for spec in config["spec"]:
        by_about.setdefault(spec.get("about", spec["name"]), []).append(spec)
    for entry in values:
        if entry["row"] not in specs:
            raise DatasheetError(f"{values_path}: row {entry['row']} is not in the "
                                 f"configuration")
    results, seen = [], set()
    for row in table:
        candidates = by_about.get(row["Row"], [])
        if len(candidates) != 1:
            raise DatasheetError(f"{table_path}:{row['line']}: '{row['Row']}' names "
                                 f"{len(candidates)} rows of the configuration")
        spec = candidates[0]
        seen.add(spec["name"])
        row_values = [entry for entry in values if entry["row"] == spec["name"]]
        key = f"{name}:spec:{spec['name']}"
        result = {"name": spec["name"], "spec": spec, "config": name, "limit": row["Limit"],
                  "unit": row["Unit"], "status": row["Status"], "tag": None,
                  "pending": pending.get(key)}
        if not row_values:
            if result["pending"] is None:
                raise DatasheetError(f"row {spec['name']} has no value in {values_path}, and "
                                     f"signoff/pending does not list {key}")
            results.append(result)
            continue
        figure_bench = spec["figure"].split(".")[0]
        if figure_bench not in tags:
            raise DatasheetError(f"row {spec['name']}: no bench {figure_bench}")
        result["tag"] = tags[figure_bench]
        for entry in row_values:
            if entry["unit"] != row["Unit"]:
                raise DatasheetError(f"{values_path}: {spec['name']} in {entry['unit']!r}, "
                                     f"the table in {row['Unit']!r}")
        check_places(spec, config, row_values)
        chosen = worst(row_values, spec)
        check_worst(row, spec, chosen, table_path)
        benches = {bench["name"]: bench for bench in config["bench"]}
        if "no_corners" in benches.get(figure_bench, {}):
            result["no_corner"] = NO_CORNER_PLACES.get(figure_bench, "no corner")
        result.update(worst=chosen["value"], where=chosen["where"], count=len(row_values),
                      printed=row["Worst"],
                      same=all(entry["value"] == chosen["value"] for entry in row_values))
        results.append(result)
    for spec in config["spec"]:
        key = f"{name}:spec:{spec['name']}"
        if spec["name"] not in seen and key not in pending:
            raise DatasheetError(f"row {spec['name']} is not in {table_path}")
        if spec["name"] not in seen:
            results.append({"name": spec["name"], "spec": spec, "config": name,
                            "pending": pending[key], "tag": None, "status": "not run"})
    return results


def run_origin(folder, label):
    """What names a run: its commit, date and verdict, from the run folder."""
    report_path = os.path.join(folder, "report.json")
    if not os.path.isfile(report_path):
        raise DatasheetError(f"no {report_path}: has the sign-off run finished?")
    try:
        with open(report_path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    for key in ("verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{report_path}: no {key}")
    stamp = os.path.getmtime(report_path)
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    origin = {"label": label, "date": date, "verdict": report["verdict"], "commit": None,
              "changed": [], "report": report, "folder": folder}
    top = git(folder, "rev-parse", "--show-toplevel")
    commit = git(folder, "rev-parse", "--short=7", "HEAD") if top else None
    if commit:
        origin["commit"] = commit.decode().strip()
        root = top.decode().strip()

        # a checkout that moved on after the run no longer names it
        committed = git(root, "show", "-s", "--format=%ct", "HEAD")
        if committed and int(committed.decode().strip()) > stamp:
            origin["moved"] = True
        for path, digest in sorted(report["inputs"].items()):
            committed = git(root, "show", f"HEAD:{path}")
            if committed is None:
                continue
            if hashlib.sha256(committed).hexdigest() != digest:
                origin["changed"].append(path)
    return origin


def origin_text(origin):
    if origin["commit"] is None:
        return (f"{origin['label']} sign-off run of {origin['date']}, whose commit is not known "
                f"(its folder is in no git checkout)")
    if origin.get("moved"):
        return (f"{origin['label']} sign-off run of {origin['date']}, whose commit is not known "
                f"(its checkout is now at {origin['commit']}, committed after the run)")
    if origin["changed"]:
        return (f"{origin['label']} sign-off run of {origin['date']} on a checkout of "
                f"{origin['commit']} whose inputs differ from that commit "
                f"({', '.join(origin['changed'])}), so its commit is not known")
    return f"{origin['label']} sign-off run of {origin['commit']}, {origin['date']}"


def origin_short(origin):
    if origin["commit"] is None or origin["changed"] or origin.get("moved"):
        return f"{origin['label']}, commit not known"
    return f"{origin['label']}, {origin['commit']}"


# wording of places and limits

def place_text(where):
    corner, settings, tail = place_tokens(where)
    parts = [corner]
    if "vdd" in settings:
        parts.append(f"{settings['vdd']} V")
    if "temp" in settings:
        parts.append(f"{settings['temp']} C")
    if "mode" in settings:
        parts.append(f"{MODE_NUMBERS.get(settings['mode'], 'mode ' + settings['mode'])} mode")
    if "sample" in settings:
        parts.append(f"sample {settings['sample']}")
    for key, value in settings.items():
        if key not in ("vdd", "temp", "mode", "sample"):
            parts.append(f"{key} {value}")
    text = ", ".join(parts)
    match = re.fullmatch(r"(\w+) of (\d+) samples", tail)
    if match:
        statistic = {"3sigma": "mean - 3 sigma", "sigma": "sigma", "mean": "mean",
                     "sigma/mean": "sigma / mean"}.get(match.group(1), match.group(1))
        text += f" ({statistic} of {match.group(2)} samples)"
    elif tail:
        text += f" ({tail})"
    return text


def limit_text(result):
    spec = result["spec"]
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if spec.get("max") == 0 and "min" not in spec and not unit:
        return "0"
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g}{unit} or more")
    if "max" in spec:
        parts.append(f"{spec['max']:g}{unit} or less")
    return ", ".join(parts)


def status_text(result):
    if result.get("worst") is None:
        return f"pending: {result['pending']}"
    status = result["status"]
    if result["spec"].get("stretch") and "stretch" not in status:
        status += " (stretch)"
    if result["pending"]:
        status += f"; pending: {result['pending']}"
    return status


def results_table(results, origins, notes=None):
    """notes: text added to a row's name, by row name (what the row counts)."""
    notes = notes or {}
    lines = ["| Row | Limit | Worst | Where | Netlist | Status | Run |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        spec = result["spec"]
        about = spec.get("about", "")
        name = f"`{result['name']}`: {about[0].lower() + about[1:]}" if about else \
            f"`{result['name']}`"
        if result["config"] == CONFIGS[0]:
            name += notes.get(result["name"], "")
        else:
            name += f" (signoff/{result['config']}.toml)"
        if result.get("worst") is None:
            lines.append(f"| {name} | {limit_text(result)} | none | | | "
                         f"{status_text(result)} | |")
            continue
        unit = f" {result['unit']}" if result["unit"] else ""
        worst_text = formatted(result["worst"], decimals(result["printed"]))
        where = result.get("no_corner") or place_text(result["where"])
        if result["same"] and result["count"] > 1:
            where = f"the same in all {result['count']} runs"
        lines.append(f"| {name} | {limit_text(result)} | {worst_text}{unit} | {where} | "
                     f"{result['tag']} | {status_text(result)} | "
                     f"{origin_short(origins[result['config']])} |")
    return "\n".join(lines)


# corners record

def markdown_tables(lines):
    """The first table of a section: header cells and rows of cells."""
    table = []
    for line in lines:
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table:
            break
    if len(table) < 3:
        return None, []
    return table[0], table[2:]


def read_record(path):
    """Sections of the corners record: their commits, and their first table."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no corners record {path}")
    with open(path) as handle:
        text = handle.read()
    sections = {}
    for part in re.split(r"^## ", text, flags=re.M)[1:]:
        title, _, body = part.partition("\n")
        lines = body.splitlines()
        prose = "\n".join(itertools.takewhile(lambda line: not line.startswith("|"), lines))
        header, rows = markdown_tables(lines)
        sections[title.strip()] = {"commits": list(dict.fromkeys(COMMIT.findall(prose))),
                                   "header": header, "rows": rows}
    record = {}
    for key, (title, _, first) in RECORD_SECTIONS.items():
        section = sections.get(title)
        if section is None or section["header"] is None:
            raise DatasheetError(f"{path}: no section '{title}' with a table")
        if section["header"][0] != first:
            raise DatasheetError(f"{path}: the table of '{title}' does not start with {first}")
        for index, row in enumerate(section["rows"]):
            if len(row) != len(section["header"]):
                raise DatasheetError(f"{path}: '{title}', table line {index + 1} has "
                                     f"{len(row)} cells, expected {len(section['header'])}")
        record[key] = section
    return record


def record_checkerboard(section, path):
    header = section["header"]
    wanted = ["Corner", "Normal", "High-speed", "Dependable"]
    if header[:4] != wanted:
        raise DatasheetError(f"{path}: checkerboard header {header[:4]}, expected {wanted}")
    errors = {}
    for row in section["rows"]:
        corner = row[0]
        if corner in errors:
            raise DatasheetError(f"{path}: checkerboard corner {corner} twice")
        counts = []
        for cell in row[1:4]:
            match = re.fullmatch(r"(\d+) errors?", cell)
            if not match:
                raise DatasheetError(f"{path}: checkerboard at {corner}: cannot read '{cell}'")
            counts.append(int(match.group(1)))
        errors[corner] = counts
    missing = [corner for corner in CORNERS if corner not in errors]
    if missing:
        raise DatasheetError(f"{path}: checkerboard has no corner {', '.join(missing)}")
    return errors


def record_mismatch(section, path):
    """Per row of the 300-sample table: condition, limit and the worst corner."""
    header = section["header"]
    for column in ("Row", "Corner", "300 samples", "Limit"):
        if column not in header:
            raise DatasheetError(f"{path}: the mismatch table has no column '{column}'")
    at = {column: header.index(column) for column in ("Row", "Corner", "300 samples", "Limit")}
    groups = []
    for row in section["rows"]:
        if row[at["Row"]]:
            name, _, condition = row[at["Row"]].partition(",")
            match = re.fullmatch(r"([-+0-9.]+) (\S+) or (more|less)", row[at["Limit"]])
            if not match:
                raise DatasheetError(f"{path}: cannot read the limit '{row[at['Limit']]}'")
            groups.append({"name": name.strip(), "condition": condition.strip(),
                           "limit": float(match.group(1)), "unit": match.group(2),
                           "direction": match.group(3), "values": {}, "texts": {}})
        elif not groups:
            raise DatasheetError(f"{path}: the mismatch table starts without a row name")
        group = groups[-1]
        corner = row[at["Corner"]]
        cell = row[at["300 samples"]]
        text = cell[:-len(group["unit"])].strip() if cell.endswith(group["unit"]) else cell
        if corner in group["values"]:
            raise DatasheetError(f"{path}: {group['name']} at {corner} twice")
        group["values"][corner] = number(text, f"{path}: {group['name']} at {corner}")
        group["texts"][corner] = text
    for group in groups:
        missing = [corner for corner in CORNERS if corner not in group["values"]]
        if missing:
            raise DatasheetError(f"{path}: {group['name']} has no corner {', '.join(missing)}")
        pick = min if group["direction"] == "more" else max
        group["worst_corner"] = pick(group["values"], key=lambda corner: group["values"][corner])
        group["worst"] = group["values"][group["worst_corner"]]
    if not groups:
        raise DatasheetError(f"{path}: the mismatch table has no rows")
    return groups


def record_tag(root, commit, benches):
    """The tag of the record's runs, from the configuration at the commit that made them."""
    if not commit:
        return None
    tree = Tree(root, commit)
    try:
        config = load_config(tree, "signoff/dattwin.toml")
        tags = bench_tags(tree, config)
    except DatasheetError:
        return None
    found = {tags.get(bench) for bench in benches}
    if None in found:
        return None
    return "extracted" if "extracted" in found else found.pop()


def commit_date(root, commit):
    data = git(root, "show", "-s", "--format=%cs", commit)
    return data.decode().strip() if data else None


def record_run_text(root, section, target):
    commits = section["commits"]
    if not commits:
        return f"`{target}`, run not named in the record"
    named = []
    for commit in commits:
        date = commit_date(root, commit)
        named.append(f"{commit} ({date})" if date else f"{commit} (not in this repository)")
    word = "commits" if len(named) > 1 else "commit"
    return f"`{target}` on {word} {' and '.join(named)}, and the record gives no run date"


def corners_section(root, record_path):
    record = read_record(record_path)
    parts = []
    tags = {}
    for key, (title, benches, _) in RECORD_SECTIONS.items():
        commits = record[key]["commits"]
        tags[key] = record_tag(root, commits[0] if commits else None, benches) or \
            "not known (the configuration of the run's commit could not be read)"

    errors = record_checkerboard(record["checkerboard"], record_path)
    parts.append(f"The whole checkerboard and its inverse, written and read in every mode at "
                 f"every locked corner (netlist: {tags['checkerboard']}; "
                 f"{record_run_text(root, record['checkerboard'], 'make corners')}):")
    parts.append("")
    parts.append("| Corner | Normal | High-speed | Dependable |")
    parts.append("|---|---|---|---|")
    for corner in CORNERS:
        parts.append(f"| {corner} | " + " | ".join(f"{count} errors" for count in
                                                 errors[corner]) + " |")
    parts.append("")

    groups = record_mismatch(record["mismatch"], record_path)
    parts.append(f"The cell and sense-amplifier margins at 300 mismatch samples per corner, "
                 f"worst corner (netlist: {tags['mismatch']}; "
                 f"{record_run_text(root, record['mismatch'], 'make mc')}):")
    parts.append("")
    parts.append("| Row | Condition | Worst of 300 samples | Corner | Limit |")
    parts.append("|---|---|---|---|---|")
    for group in groups:
        statistic = "sigma" if group["name"].endswith("sigma") else "mean - 3 sigma"
        parts.append(f"| `{group['name']}` | {group['condition'] or 'at the corner'} | "
                     f"{group['texts'][group['worst_corner']]} {group['unit']} ({statistic}) | "
                     f"{group['worst_corner']} | {group['limit']:g} {group['unit']} or "
                     f"{group['direction']} |")
    parts.append("")

    crossings = record["crossings"]
    names = [row[0] for row in crossings["rows"]]
    if not names:
        raise DatasheetError(f"{record_path}: the crossings table has no rows")
    parts.append(f"The shortest bench of each block also passed, nominal, at the supply and "
                 f"temperature ends that the locked corners leave out ({'; '.join(names)}; "
                 f"netlist: {tags['crossings']}; "
                 f"{record_run_text(root, crossings, 'make crossings')}). "
                 f"\"Dattwin corners, mismatch and crossings\" has every figure.")
    return "\n".join(parts)


# model

def read_params(folder):
    params = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"{corner}.svh")
        try:
            values = model_fit.read_params_file(path)
        except model_fit.FitError as error:
            raise DatasheetError(str(error)) from None
        needed = [f"{stage}_{part}" for stage in ("CLK_SAE_LATE", "CLK_SAE_EARLY", "SAE_Q_NORMAL",
                                                  "SAE_Q_HS", "SAE_Q_DEP")
                  for part in ("K", "VT", "A")]
        needed += [f"{operation}_{mode.upper()}_{part}" for operation in ("READ", "WRITE")
                   for mode in MODES for part in ("MU", "S")]
        for name in needed:
            if name not in values:
                raise DatasheetError(f"{path}: no {name}")
        params[corner] = values
    return params


def stage_ns(params, stage, vdd):
    k, vt, a = (params[f"{stage}_{part}"] for part in ("K", "VT", "A"))
    try:
        return model_fit.alpha(vdd, k, vt, a)
    except model_fit.FitError as error:
        raise DatasheetError(f"{stage}: {error}") from None


def access_ns(params, mode, vdd):
    return stage_ns(params, TAPS[mode], vdd) + stage_ns(params, f"SAE_Q_{mode.upper()}", vdd)


def ber_sigmas(rate=BER_FLOOR):
    """x at which 0.5 erfc(x / sqrt 2) falls to rate."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ber_supply(params, operation, mode):
    """Lowest supply at which the model's bit-error rate is at most BER_FLOOR."""
    stem = f"{operation.upper()}_{mode.upper()}"
    sigma = params[f"{stem}_S"]
    if not sigma > 0:
        raise DatasheetError(f"{stem}_S = {sigma} is not positive")
    return params[f"{stem}_MU"] + ber_sigmas() * sigma


def corner_supplies(config):
    supplies = {corner["name"]: corner.get("vdd") for corner in config["corner"]}
    for corner in CORNERS:
        if not isinstance(supplies.get(corner), (int, float)):
            raise DatasheetError(f"the configuration has no corner {corner} with a supply")
    return supplies


def params_origin(root, folder, origin):
    """Where the parameter files come from, and whether the sign-off run held them."""
    relative = os.path.relpath(folder, root)
    tracked = git(root, "log", "-1", "--format=%h %cs", "--", relative)
    dirty = git(root, "status", "--porcelain", "--", relative)
    if not tracked:
        text = f"{relative}, not committed"
    elif dirty:
        text = f"{relative}, changed since its last commit"
    else:
        commit, date = tracked.decode().split()
        text = f"{relative} as last committed in {commit} ({date})"
    inputs = origin["report"]["inputs"]
    same = True
    for corner in CORNERS:
        key = f"model/params/{corner}.svh"
        with open(os.path.join(folder, f"{corner}.svh"), "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()
        if inputs.get(key) != digest:
            same = False
    rebuilt = origin["report"]["checks"].get("rebuilt", {}).get("status")
    if same and rebuilt == "pass":
        text += (f". The rebuilt check of the {origin_text(origin)} held these files equal "
                 f"to make model's output")
    elif same:
        text += f". The rebuilt check of the {origin_text(origin)} gave '{rebuilt}'"
    else:
        text += ". These are not the files that the sign-off run read"
    return text


def log_figures(log, pattern, names, what):
    """The figures of a run's log whose lines match pattern (name, value), all of names."""
    if not os.path.isfile(log):
        raise DatasheetError(f"no {log}")
    values = {}
    with open(log) as handle:
        for line in handle:
            found = pattern.match(line.strip())
            if found:
                try:
                    values[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise DatasheetError(f"{log}: cannot read '{line.strip()}'") from None
    if set(values) != set(names):
        raise DatasheetError(f"{log}: {what} is not there")
    return values


SIGNED_ERROR = re.compile(r"^signed_error_(normal|hs|dep)_pct = (\S+)$")
MODEL_RUN = re.compile(r"^(tt|ss|ff|sf|fs)_sample_(\d+)$")


def model_errors(folder):
    """The model bench's signed error per mode, by (corner, sample), from its run folders."""
    spec = os.path.join(folder, "spec", "model")
    if not os.path.isdir(spec):
        raise DatasheetError(f"no model bench runs in {spec}")
    errors = {}
    for name in sorted(os.listdir(spec)):
        match = MODEL_RUN.match(name)
        if not match:
            continue
        values = log_figures(os.path.join(spec, name, "command.log"), SIGNED_ERROR, MODES,
                             "the signed error of every mode")
        errors[(match.group(1), int(match.group(2)))] = values
    if not errors:
        raise DatasheetError(f"no model bench runs in {spec}")
    return errors


def model_errors_table(errors):
    lines = ["| Corner | Sample | Normal | High-speed | Dependable |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        for (name, sample), values in sorted(errors.items()):
            if name == corner:
                cells = [f"{values[mode]:+.2f} %" for mode in MODES]
                lines.append(f"| {corner} | {sample} | " + " | ".join(cells) + " |")
    return lines


def model_section(params, supplies, source, errors=None, errors_source=""):
    lines = [f"The parameters are {source}.", "",
             "Read access time of the model, CLK to the last Q, at each corner's own supply "
             "(tag: model):", "",
             "| Corner | Supply | Normal | High-speed | Dependable |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        vdd = supplies[corner]
        times = [f"{access_ns(params[corner], mode, vdd):.2f} ns" for mode in MODES]
        lines.append(f"| {corner} | {vdd:g} V | " + " | ".join(times) + " |")
    lines += ["", f"Lowest supply at which the model's bit-error rate per cell and access is "
              f"{BER_FLOOR:g} or less, worst corner (tag: model):", "",
              "| Operation | Normal | High-speed | Dependable |", "|---|---|---|---|"]
    for operation in ("read", "write"):
        cells = []
        for mode in MODES:
            corner = max(CORNERS, key=lambda name: ber_supply(params[name], operation, mode))
            cells.append(f"{ber_supply(params[corner], operation, mode):.3f} V ({corner})")
        lines.append(f"| {operation} | " + " | ".join(cells) + " |")
    if errors:
        lines += ["", f"The model bench's signed error of the model's access time against the "
                  f"whole macro's, per corner and mismatch sample ({errors_source}); negative "
                  f"means the model is fast (tag: model):", ""]
        lines += model_errors_table(errors)
    return "\n".join(lines)


# read energy per mode

ENERGY_RUN = re.compile(r"^tt_mode_([012])(\.0)?(_vdd_[0-9.]+)?$")
ENERGY_FIGURE = re.compile(r"^(energy(?:_ctrl|_rowdec|_column)?_pj) = (\S+)$")
ENERGY_FIGURES = ("energy_pj", "energy_ctrl_pj", "energy_rowdec_pj", "energy_column_pj")


def read_energies(folder):
    """The energy bench's figures per mode, from the post.log of each of its run folders."""
    spec = os.path.join(folder, "spec", "energy")
    if not os.path.isdir(spec):
        raise DatasheetError(f"no energy bench runs in {spec}")
    energies = {}
    for name in sorted(os.listdir(spec)):
        match = ENERGY_RUN.match(name)
        if not match:
            continue
        energies[MODE_NUMBERS[match.group(1)]] = log_figures(
            os.path.join(spec, name, "post.log"), ENERGY_FIGURE, ENERGY_FIGURES,
            "the energy of every block group")
    if set(energies) != set(MODE_NUMBERS.values()):
        raise DatasheetError(f"{spec}: the energy bench did not run in every mode")
    return energies


def energy_table(energies):
    lines = ["| Mode | Energy per read | Control | Row decoder | Columns |", "|---|---|---|---|---|"]
    for number in sorted(MODE_NUMBERS):
        values = energies[MODE_NUMBERS[number]]
        cells = [f"{values[figure]:.2f} pJ" for figure in ENERGY_FIGURES]
        lines.append(f"| {MODE_NUMBERS[number]} | " + " | ".join(cells) + " |")
    return lines


def energy_section(energies, tag, source):
    lines = [f"Energy per 16-bit read at tt, 1.2 V, 27 C in each mode, the mean of four reads "
             f"of a word and its inverse in which every Q bit and every address bit toggles, "
             f"each Q loaded by one sg13g2_inv_1 input and 10 fF, with the share of each block "
             f"group's supply ({source}; tag: {tag}):", ""]
    return "\n".join(lines + energy_table(energies))


# standby current beside the stored bits

LEAKAGE_RUN = re.compile(r"^ff_temp_70(\.0)?$")
LEAKAGE_FIGURE = re.compile(r"^(leak_(?:per_bit|array|columns|periphery)_na) = (\S+)$")
LEAKAGE_FIGURES = ("leak_per_bit_na", "leak_array_na", "leak_columns_na", "leak_periphery_na")
STORED_BITS = 128


def read_leakage(folder):
    """The leakage bench's figures at ff, 70 C, from its run folder's post.log."""
    spec = os.path.join(folder, "spec", "leakage")
    runs = sorted(os.listdir(spec)) if os.path.isdir(spec) else []
    runs = [name for name in runs if LEAKAGE_RUN.match(name)]
    if len(runs) != 1:
        raise DatasheetError(f"{spec}: expected one leakage run at ff, 70 C, found {len(runs)}")
    return log_figures(os.path.join(spec, runs[0], "post.log"), LEAKAGE_FIGURE, LEAKAGE_FIGURES,
                       "the leakage of every block group")


def leakage_parts(values):
    """Array and columns (what the row counts), and the whole macro, in nA."""
    stored = values["leak_array_na"] + values["leak_columns_na"]
    if abs(stored / STORED_BITS - values["leak_per_bit_na"]) > 0.01:
        raise DatasheetError("the leakage per stored bit does not match its block groups")
    return stored, stored + values["leak_periphery_na"]


def leakage_note(values):
    """The standby_leakage row's scope, with the rest of the macro from the same run."""
    _, whole = leakage_parts(values)
    return (f", counting the array and the 16 columns; the row decoder and the control draw "
            f"{values['leak_periphery_na']:,.0f} nA more, so the whole macro draws "
            f"{whole / 1000:.2f} uA ({whole / STORED_BITS:.1f} nA per stored bit)")


def leakage_section(values, tag, source):
    stored, whole = leakage_parts(values)
    lines = [f"Standby current at ff, 1.32 V, 70 C, dependable mode with every pair tied "
             f"({source}; tag: {tag}). The standby_leakage row counts the array and the 16 "
             f"columns, as the plan defines it. The row decoder and the control draw their own "
             f"current beside them, so the whole macro draws {whole / stored:.1f} times what the "
             f"row gives per stored bit.", "",
             "| Part | Current | Per stored bit |", "|---|---|---|"]
    parts = (("array", values["leak_array_na"]), ("16 columns", values["leak_columns_na"]),
             ("array and columns (the row)", stored),
             ("row decoder and control", values["leak_periphery_na"]),
             ("whole macro", whole))
    for name, current in parts:
        lines.append(f"| {name} | {current:,.0f} nA | {current / STORED_BITS:.2f} nA |")
    return "\n".join(lines)


# pictures

def png_text(path):
    """The tEXt chunks of a PNG file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG file")
    chunks, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if len(body) != length:
            raise DatasheetError(f"{path}: truncated chunk")
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            chunks[key.decode("latin-1")] = value.decode("latin-1")
        if kind == b"IEND":
            return chunks
        offset += 12 + length
    raise DatasheetError(f"{path}: no end chunk")


def picture_run(root, folder, name, target):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise DatasheetError(f"no picture {path} (drawn by {target})")
    run = png_text(path).get("Run")
    if run:
        return run
    relative = os.path.relpath(path, root)
    committed = git(root, "log", "-1", "--format=%h %cs", "--", relative)
    dirty = git(root, "status", "--porcelain", "--", relative)
    if committed and not dirty:
        commit, date = committed.decode().split()
        return f"{target}; its run is not recorded in the picture, which was last committed " \
               f"in {commit} ({date})"
    return f"{target}; its run is not recorded in the picture, which is not committed as it is"


def pictures(root, folder, figures, sheet_folder):
    lines = []
    for name, about, tag, target in figures:
        run = picture_run(root, folder, name, target)
        link = os.path.relpath(os.path.join(folder, name), sheet_folder)
        lines += [f"**{about}** (tag: {tag}; run: {run})", "", f"![{name}]({link})", ""]
    return "\n".join(lines).rstrip()


# the sheet

def fill(template, parts):
    out = []
    used = set()
    for line in template.splitlines():
        match = MARKER.fullmatch(line.strip())
        if match:
            key = match.group(1)
            if key not in parts:
                raise DatasheetError(f"the template asks for @@{key}@@, which is not made")
            out.append(parts[key])
            used.add(key)
        else:
            out.append(line)
    unused = set(parts) - used
    if unused:
        raise DatasheetError(f"the template has no place for {', '.join(sorted(unused))}")
    return "\n".join(out) + "\n"


def build(root, signoff, record_path, params_folder, images, out, template=TEMPLATE):
    tree = Tree(root)
    pending = read_pending(os.path.join(root, "signoff", "pending"))
    configs, tags, origins, results = {}, {}, {}, []
    for name in CONFIGS:
        config = load_config(tree, f"signoff/{name}.toml")
        configs[name] = config
        tags[name] = bench_tags(tree, config)
        folder = os.path.join(signoff, name)
        origins[name] = run_origin(folder, name)
        results += read_results(folder, name, config, tags[name], pending)

    runs = [f"The rows of signoff/{name}.toml come from the {origin_text(origins[name])}, "
            f"whose verdict was {origins[name]['verdict']}." for name in CONFIGS]
    area = origins["array7t"]["report"].get("figures", {}).get("array7t.area_um2")
    params = read_params(params_folder)
    leakage = read_leakage(os.path.join(signoff, "dattwin"))
    parts = {
        "generated": (f"<!-- Generated by make datasheet (tools/datasheet.py) from the sign-off "
                      f"runs, the corners record and the model's parameters; edit "
                      f"tools/datasheet_template.md or the generator, not this file. -->"),
        "runs": " ".join(runs),
        "results": results_table(results, origins, {"standby_leakage": leakage_note(leakage)}),
        "corners": corners_section(root, record_path),
        "leakage": leakage_section(leakage, tags["dattwin"]["leakage"],
                                   origin_text(origins["dattwin"])),
        "energy": energy_section(read_energies(os.path.join(signoff, "dattwin")),
                                 tags["dattwin"]["energy"], origin_text(origins["dattwin"])),
        "model": model_section(params, corner_supplies(configs["dattwin"]),
                               params_origin(root, params_folder, origins["dattwin"]),
                               model_errors(os.path.join(signoff, "dattwin")),
                               origin_text(origins["dattwin"])),
        "curves": pictures(root, images, CURVES, os.path.dirname(out)),
        "layout": pictures(root, images, LAYOUT, os.path.dirname(out)),
        "area": (f"LVS measures the drawn array at {formatted(area, 1)} um2 "
                 f"({origin_text(origins['array7t'])})." if isinstance(area, (int, float))
                 else "The array7t run gives no area."),
    }
    with open(template) as handle:
        text = fill(handle.read(), parts)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder of the sign-off runs (NAME/spec, NAME/report.json)")
    parser.add_argument("--corners", default="doc/corners.md", help="the corners record")
    parser.add_argument("--params", default="model/params", help="folder of CORNER.svh")
    parser.add_argument("--images", default="doc/img", help="folder of the pictures")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        text = build(root, args.signoff, args.corners, args.params, args.images, args.out)
        partial = args.out + ".partial"
        with open(partial, "w") as handle:
            handle.write(text)
        os.replace(partial, args.out)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
