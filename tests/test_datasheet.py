"""Tests of the datasheet generator, tools/datasheet.py."""

import json
import os
import shutil
import struct
import sys
import tempfile
import unittest
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402

# Three rows of signoff/dattwin.toml at two corners. The small case is the dattwin sign-off
# run of ecda17b cut to these rows at tt and ss, with the table's worst, least and greatest
# taken again over the lines kept.
CONFIG = {
    "corner": [{"name": "tt", "vdd": 1.2}, {"name": "ss", "vdd": 1.08}],
    "cell": [{"name": "array7t", "layout": "build/layout/array7t.gds"}],
    "library": {},
    "bench": [{"name": "access", "deck": "bench/access.sp"},
              {"name": "snm", "deck": "bench/snm.sp"},
              {"name": "model", "command": "python3 tools/model_bench.py"}],
    "spec": [{"name": "read_access", "figure": "access.t_access_ns", "max": 5.0, "unit": "ns",
              "about": "Read access time, CLK to valid Q, normal mode, extracted array",
              "at": {"temp": [0, 70]}},
             {"name": "dep_read_snm", "figure": "snm.snm_mv", "min": 70.0, "unit": "mV",
              "about": "Dependable-mode read SNM under mismatch, mean - 3 sigma, 1.08 V, 70 C",
              "samples": 30, "statistic": "3sigma", "at": {"vdd": 1.08, "temp": 70}},
             {"name": "model_agreement", "figure": "model.access_error_pct", "max": 15.0,
              "unit": "%", "about": "Model access time against the extracted transistors, error",
              "samples": 2, "corners": ["tt", "ss"]}],
}
TAGS = {"access": "extracted", "snm": "schematic", "model": "model"}


def png_with_text(path, chunks):
    def chunk(kind, body):
        return (struct.pack(">I", len(body)) + kind + body
                + struct.pack(">I", zlib.crc32(kind + body) & 0xffffffff))
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    for key, value in chunks.items():
        data += chunk(b"tEXt", key.encode("latin-1") + b"\0" + value.encode("latin-1"))
    data += chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b"")
    with open(path, "wb") as handle:
        handle.write(data)


def write_runs(folder, bench, log, logs):
    """Run folders of a bench under spec/, each holding one log."""
    for name, text in logs.items():
        run = os.path.join(folder, "spec", bench, name)
        os.makedirs(run)
        with open(os.path.join(run, log), "w") as handle:
            handle.write(text)


class Case(unittest.TestCase):
    """A copy of a case's run folder that a test may damage."""

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = os.path.join(self.temporary.name, "run")
        shutil.copytree(os.path.join(CASES, "small"), self.folder)

    def tearDown(self):
        self.temporary.cleanup()

    def path(self, name):
        return os.path.join(self.folder, "spec", name)

    def lines(self, name):
        with open(self.path(name)) as handle:
            return handle.read().splitlines()

    def rewrite(self, name, lines):
        with open(self.path(name), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def results(self, pending=None):
        return {result["name"]: result for result in
                datasheet.read_results(self.folder, "dattwin", CONFIG, TAGS, pending or {})}


class Results(Case):
    def test_worst_of_a_max_row_and_a_min_row(self):
        results = self.results()
        access = results["read_access"]
        self.assertAlmostEqual(access["worst"], 2.08515)
        self.assertEqual(access["where"], "ss temp=70")
        self.assertEqual(access["tag"], "extracted")
        snm = results["dep_read_snm"]
        self.assertAlmostEqual(snm["worst"], 172.2720534081148)
        self.assertEqual(snm["where"], "tt temp=70 vdd=1.08, 3sigma of 30 samples")
        self.assertEqual(snm["tag"], "schematic")
        model = results["model_agreement"]
        self.assertAlmostEqual(model["worst"], 9.29)
        self.assertEqual(datasheet.place_text(model["where"]), "ss, sample 1")
        self.assertEqual(model["tag"], "model")

    def test_bench_with_no_corner_names_its_own_place(self):
        config = dict(CONFIG, bench=[dict(bench, no_corners="Icarus") if bench["name"] == "model"
                                     else bench for bench in CONFIG["bench"]])
        results = {result["name"]: result for result in
                   datasheet.read_results(self.folder, "dattwin", config, TAGS, {})}
        self.assertEqual(results["model_agreement"]["no_corner"], "no corner")
        self.assertNotIn("no_corner", results["read_access"])
        table = datasheet.results_table(list(results.values()),
                                        {"dattwin": {"commit": "abc1234", "label": "dattwin",
                                                    "changed": []}})
        self.assertIn("| 9.29 % | no corner |", table)

    def test_note_goes_to_its_own_row(self):
        results = list(self.results().values())
        origins = {"dattwin": {"commit": "abc1234", "label": "dattwin", "changed": []}}
        table = datasheet.results_table(results, origins, {"read_access": ", NOTE"})
        (row,) = [line for line in table.splitlines() if "NOTE" in line]
        self.assertTrue(row.startswith("| `read_access`: "))
        self.assertIn(", NOTE |", row)
        self.assertEqual(table.count("NOTE"), 1)

    def test_worst_in_either_order(self):
        lines = self.lines("values.csv")
        self.rewrite("values.csv", [lines[0]] + list(reversed(lines[1:])))
        results = self.results()
        self.assertAlmostEqual(results["read_access"]["worst"], 2.08515)
        self.assertAlmostEqual(results["dep_read_snm"]["worst"], 172.2720534081148)
        self.assertAlmostEqual(results["model_agreement"]["worst"], 9.29)

    def test_real_array_run(self):
        tree = datasheet.Tree(ROOT)
        config = datasheet.load_config(tree, "signoff/array7t.toml")
        tags = datasheet.bench_tags(tree, config)
        (result,) = datasheet.read_results(os.path.join(CASES, "array7t"), "array7t", config,
                                           tags, {})
        self.assertAlmostEqual(result["worst"], 45.0741)
        self.assertEqual(result["where"], "ff temp=0")
        self.assertEqual(result["tag"], "extracted")
        self.assertEqual(result["count"], 6)

    def test_garbled_value_fails(self):
        lines = self.lines("values.csv")
        lines[1] = lines[1].replace("1.28", "1.2.8", 1)
        self.rewrite("values.csv", lines)
        with self.assertRaisesRegex(datasheet.DatasheetError, "values.csv:2"):
            self.results()

    def test_short_value_line_fails(self):
        lines = self.lines("values.csv")
        lines[2] = lines[2].rsplit(",", 1)[0]
        self.rewrite("values.csv", lines)
        with self.assertRaisesRegex(datasheet.DatasheetError, "values.csv:3"):
            self.results()

    def test_row_without_value_fails_unless_pending(self):
        lines = self.lines("values.csv")
        self.rewrite("values.csv", [line for line in lines if not line.startswith("dep_")])
        with self.assertRaisesRegex(datasheet.DatasheetError, "dep_read_snm has no value"):
            self.results()
        results = self.results({"dattwin:spec:dep_read_snm": "not built yet"})
        self.assertIsNone(results["dep_read_snm"].get("worst"))
        self.assertIn("not built yet", datasheet.status_text(results["dep_read_snm"]))

    def test_missing_corner_fails(self):
        lines = self.lines("values.csv")
        self.rewrite("values.csv", [line for line in lines
                                    if not line.startswith("dep_read_snm,\"tt")])
        with self.assertRaisesRegex(datasheet.DatasheetError, "dep_read_snm has no value at tt"):
            self.results()

    def test_missing_temperature_fails(self):
        lines = self.lines("values.csv")
        self.rewrite("values.csv", [line for line in lines
                                    if not line.startswith("read_access,tt temp=0")])
        with self.assertRaisesRegex(datasheet.DatasheetError, "tt temp=0"):
            self.results()

    def test_table_worst_must_agree_with_the_values(self):
        lines = self.lines("table.md")
        self.rewrite("table.md", [line.replace("| 2.0852 |", "| 1.0852 |", 1) for line in lines])
        with self.assertRaisesRegex(datasheet.DatasheetError, "worst 1.0852"):
            self.results()

    def test_missing_table_fails(self):
        os.remove(self.path("table.md"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "no table"):
            self.results()

    def test_row_left_out_of_the_table_fails(self):
        self.rewrite("table.md", [line for line in self.lines("table.md")
                                  if "SNM" not in line])
        with self.assertRaises(datasheet.DatasheetError):
            self.results()

    def test_places_that_a_row_needs(self):
        flips = {"name": "dep_column_flips", "max": 0, "samples": 30,
                 "at": {"vdd": 0.95, "temp": 70}}
        self.assertEqual(datasheet.required_places(flips, CONFIG),
                         [("tt", {"temp": 70, "vdd": 0.95})])
        self.assertEqual(len(datasheet.required_places(CONFIG["spec"][0], CONFIG)), 4)

    def test_stretch_said_once(self):
        result = {"worst": 0.0, "pending": None, "spec": {"stretch": True},
                  "status": "met on the schematic (stretch)"}
        self.assertEqual(datasheet.status_text(result), "met on the schematic (stretch)")
        result["status"] = "met"
        self.assertEqual(datasheet.status_text(result), "met (stretch)")

    def test_run_outside_a_checkout_is_not_named(self):
        with open(os.path.join(self.folder, "report.json"), "w") as handle:
            json.dump({"verdict": "OPEN", "inputs": {}, "checks": {}}, handle)
        origin = datasheet.run_origin(self.folder, "dattwin")
        self.assertIsNone(origin["commit"])
        self.assertIn("commit is not known", datasheet.origin_text(origin))
        self.assertEqual(datasheet.origin_short(origin), "dattwin, commit not known")


class Tags(unittest.TestCase):
    def test_every_bench_has_a_tag(self):
        tree = datasheet.Tree(ROOT)
        for name in datasheet.CONFIGS:
            config = datasheet.load_config(tree, f"signoff/{name}.toml")
            tags = datasheet.bench_tags(tree, config)
            self.assertEqual(set(tags), {bench["name"] for bench in config["bench"]})
            self.assertTrue(set(tags.values()) <= set(datasheet.TAGS), tags)

    def test_known_tags(self):
        tree = datasheet.Tree(ROOT)
        tags = datasheet.bench_tags(tree, datasheet.load_config(tree, "signoff/dattwin.toml"))
        for bench in ("pattern", "cycle", "access", "leakage", "energy", "bitline", "offset", "column"):
            self.assertEqual(tags[bench], "extracted", bench)
        for bench in ("snm", "wtp"):
            self.assertEqual(tags[bench], "schematic", bench)
        self.assertEqual(tags["model"], "model")
        self.assertEqual(tags["bist"], "model")
        self.assertEqual(tags["flow"], "extracted")

    def test_unknown_command_bench_fails(self):
        config = {"bench": [{"name": "scan", "command": "make scan"}], "cell": [],
                  "library": {}}
        with self.assertRaisesRegex(datasheet.DatasheetError, "scan has no tag"):
            datasheet.bench_tags(datasheet.Tree(ROOT), config)

    def test_library_layout_draws_a_cell(self):
        config = {"library": {"cells": ["sa", "cell"], "layout": "build/{cell}.gds"},
                  "cell": [{"name": "cell", "layout": ""}]}
        self.assertEqual(datasheet.drawn_cells(config), {"sa"})
        config["library"]["layout"] = ""
        self.assertEqual(datasheet.drawn_cells(config), set())
        config["cell"].append({"name": "sa", "extracted": "build/sa.spice"})
        self.assertEqual(datasheet.drawn_cells(config), {"sa"})

    def test_column_benches_are_extracted(self):
        tree = datasheet.Tree(ROOT)
        tags = datasheet.bench_tags(tree, datasheet.load_config(tree, "signoff/column.toml"))
        self.assertEqual(set(tags.values()), {"extracted"})

    def test_drawn_cell_through_an_include(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "bench"))
            os.makedirs(os.path.join(root, "spice"))
            files = {"bench/top.sp": "Title\n.include spice/top.sp\nXdut a b\n+ top\n.end\n",
                     "bench/alone.sp": "Title\nXc a b leaf\n.end\n",
                     "spice/top.sp": ".subckt top a b\nXarr a b arr\n.ends\n",
                     "spice/arr.sp": ".subckt arr a b\nXc a b leaf\n.ends\n",
                     "spice/leaf.sp": ".subckt leaf a b\n.ends\n"}
            for name, text in files.items():
                with open(os.path.join(root, name), "w") as handle:
                    handle.write(text)
            config = {"library": {"cells": ["arr", "leaf"], "schematic": "spice/{cell}.sp"},
                      "cell": [{"name": "arr", "layout": "arr.gds"}],
                      "bench": [{"name": "top", "deck": "bench/top.sp"},
                                {"name": "alone", "deck": "bench/alone.sp"}]}
            tags = datasheet.bench_tags(datasheet.Tree(root), config)
            self.assertEqual(tags, {"top": "extracted", "alone": "schematic"})


class Record(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "doc", "corners.md")) as handle:
            self.text = handle.read()

    def record(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "corners.md")
            with open(path, "w") as handle:
                handle.write(text)
            return datasheet.read_record(path), path

    def test_worst_corner_of_each_margin(self):
        record, path = self.record(self.text)
        groups = {group["name"]: group for group in
                  datasheet.record_mismatch(record["mismatch"], path)}
        self.assertEqual((groups["dep_read_snm"]["worst_corner"],
                          groups["dep_read_snm"]["worst"]), ("ff", 144.9))
        self.assertEqual((groups["hs_write_margin"]["worst_corner"],
                          groups["hs_write_margin"]["worst"]), ("ss", 281.7))
        # an upper limit takes the greatest
        self.assertEqual((groups["sa_offset_sigma"]["worst_corner"],
                          groups["sa_offset_sigma"]["worst"]), ("ss", 5.29))
        errors = datasheet.record_checkerboard(record["checkerboard"], path)
        self.assertEqual(errors["sf"], [0, 0, 0])
        self.assertEqual(record["mismatch"]["commits"][0], "096a49f")

    def test_missing_corner_fails(self):
        lines = [line for line in self.text.splitlines() if not line.startswith("| | fs | 183.7")]
        record, path = self.record("\n".join(lines))
        with self.assertRaisesRegex(datasheet.DatasheetError, "dep_read_snm has no corner fs"):
            datasheet.record_mismatch(record["mismatch"], path)
        lines = [line for line in self.text.splitlines() if not line.startswith("| ss | 0")]
        record, path = self.record("\n".join(lines))
        with self.assertRaisesRegex(datasheet.DatasheetError, "no corner ss"):
            datasheet.record_checkerboard(record["checkerboard"], path)

    def test_garbled_count_fails(self):
        record, path = self.record(self.text.replace("| tt | 0 errors", "| tt | none", 1))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_checkerboard(record["checkerboard"], path)

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "Crossings"):
            self.record(self.text.replace("## Crossings", "## Later runs"))


class Model(unittest.TestCase):
    def params(self):
        values = {}
        for stage in ("CLK_SAE_LATE", "CLK_SAE_EARLY", "SAE_Q_NORMAL", "SAE_Q_HS", "SAE_Q_DEP"):
            values.update({f"{stage}_K": 1.0, f"{stage}_VT": 0.0, f"{stage}_A": 1.0})
        values["CLK_SAE_EARLY_K"] = 0.5
        values["SAE_Q_DEP_VT"] = 0.6
        return values

    def test_access_per_mode(self):
        params = self.params()
        # k V / (V - vt)^a: 1 ns a stage at vt = 0, a = 1
        self.assertAlmostEqual(datasheet.access_ns(params, "normal", 1.2), 2.0)
        self.assertAlmostEqual(datasheet.access_ns(params, "hs", 1.2), 1.5)
        self.assertAlmostEqual(datasheet.access_ns(params, "dep", 1.2), 1.0 + 1.2 / 0.6)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.access_ns(params, "dep", 0.5)

    def test_supply_for_the_error_floor(self):
        self.assertAlmostEqual(datasheet.ber_sigmas(), 7.0345, places=3)
        params = {"READ_DEP_MU": 0.1, "READ_DEP_S": 0.02}
        self.assertAlmostEqual(datasheet.ber_supply(params, "read", "dep"), 0.1 + 0.14069,
                               places=4)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.ber_supply({"READ_DEP_MU": 0.1, "READ_DEP_S": -0.02}, "read", "dep")

    def test_committed_parameters_read(self):
        params = datasheet.read_params(os.path.join(ROOT, "model", "params"))
        self.assertEqual(set(params), set(datasheet.CORNERS))

    LOG = ("access_error_pct = 2.5\nsigned_error_normal_pct = -2.5\n"
           "signed_error_hs_pct = 1.25\nsigned_error_dep_pct = {dep}\n")

    def test_signed_errors_per_corner_and_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "model", "command.log", {"ss_sample_2": self.LOG.format(dep="-0.5"),
                                     "tt_sample_1": self.LOG.format(dep="3")})
            errors = datasheet.model_errors(folder)
            self.assertEqual(errors[("ss", 2)], {"normal": -2.5, "hs": 1.25, "dep": -0.5})
            table = datasheet.model_errors_table(errors)
            self.assertEqual(table[2], "| tt | 1 | -2.50 % | +1.25 % | +3.00 % |")
            self.assertEqual(table[3], "| ss | 2 | -2.50 % | +1.25 % | -0.50 % |")

    def test_missing_or_garbled_signed_error_fails(self):
        for logs in ({"tt_sample_1": "access_error_pct = 2.5\n"},
                     {"tt_sample_1": self.LOG.format(dep="x")}, {}):
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, "model", "command.log", logs)
                os.makedirs(os.path.join(folder, "spec", "model"), exist_ok=True)
                with self.assertRaises(datasheet.DatasheetError):
                    datasheet.model_errors(folder)


class Energy(unittest.TestCase):
    LOG = ("errors = 0\nenergy_pj = {total}\nenergy_ctrl_pj = 1.25\nenergy_rowdec_pj = 0.5\n"
           "energy_array_pj = 1e-05\nenergy_column_pj = 1.0\n")

    def test_energy_per_mode(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "energy", "post.log",
                       {"tt_mode_0.0_vdd_1.2": self.LOG.format(total="2.75"),
                        "tt_mode_1_vdd_1.2": self.LOG.format(total="2.875"),
                        "tt_mode_2.0_vdd_1.2": self.LOG.format(total="2.5")})
            energies = datasheet.read_energies(folder)
            self.assertEqual(energies["high-speed"]["energy_pj"], 2.875)
            table = datasheet.energy_table(energies)
            self.assertEqual(table[2], "| normal | 2.75 pJ | 1.25 pJ | 0.50 pJ | 1.00 pJ |")
            self.assertEqual(table[3], "| high-speed | 2.88 pJ | 1.25 pJ | 0.50 pJ | 1.00 pJ |")
            self.assertEqual(table[4], "| dependable | 2.50 pJ | 1.25 pJ | 0.50 pJ | 1.00 pJ |")

    def test_missing_mode_or_garbled_figure_fails(self):
        good = self.LOG.format(total="2.75")
        for logs in ({"tt_mode_0.0_vdd_1.2": good, "tt_mode_1.0_vdd_1.2": good},
                     {"tt_mode_0.0_vdd_1.2": good, "tt_mode_1.0_vdd_1.2": good,
                      "tt_mode_2.0_vdd_1.2": self.LOG.format(total="x")},
                     {"tt_mode_0.0_vdd_1.2": good, "tt_mode_1.0_vdd_1.2": good,
                      "tt_mode_2.0_vdd_1.2": "energy_pj = 2.5\n"}, {}):
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, "energy", "post.log", logs)
                os.makedirs(os.path.join(folder, "spec", "energy"), exist_ok=True)
                with self.assertRaises(datasheet.DatasheetError):
                    datasheet.read_energies(folder)


class Leakage(unittest.TestCase):
    LOG = ("leak_per_bit_na = {bit}\nleak_array_na = 128\nleak_columns_na = 192\n"
           "leak_periphery_na = 960\n")

    def test_whole_macro_beside_the_row(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "leakage", "post.log",
                       {"ff_temp_70": self.LOG.format(bit="2.5")})
            values = datasheet.read_leakage(folder)
            text = datasheet.leakage_section(values, "extracted", "run")
            self.assertIn("| array and columns (the row) | 320 nA | 2.50 nA |", text)
            self.assertIn("| row decoder and control | 960 nA | 7.50 nA |", text)
            self.assertIn("| whole macro | 1,280 nA | 10.00 nA |", text)
            self.assertIn("4.0 times", text)

    def test_scope_note_of_the_row(self):
        values = {"leak_per_bit_na": 2.5, "leak_array_na": 128.0, "leak_columns_na": 192.0,
                  "leak_periphery_na": 960.0}
        note = datasheet.leakage_note(values)
        self.assertIn("the array and the 16 columns", note)
        self.assertIn("draw 960 nA more", note)
        self.assertIn("1.28 uA (10.0 nA per stored bit)", note)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.leakage_note(dict(values, leak_per_bit_na=5.0))

    def test_row_that_disagrees_with_its_groups_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "leakage", "post.log",
                       {"ff_temp_70": self.LOG.format(bit="5.0")})
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.leakage_section(datasheet.read_leakage(folder), "extracted", "run")

    def test_missing_or_garbled_leakage_fails(self):
        for text, name in ((self.LOG.format(bit="x"), "ff_temp_70"),
                           ("leak_per_bit_na = 2.5\n", "ff_temp_70"),
                           (self.LOG.format(bit="2.5"), "tt_temp_70"), (None, None)):
            with tempfile.TemporaryDirectory() as folder:
                if text is not None:
                    write_runs(folder, "leakage", "post.log", {name: text})
                with self.assertRaises(datasheet.DatasheetError):
                    datasheet.read_leakage(folder)


class Wording(unittest.TestCase):
    def test_places(self):
        self.assertEqual(datasheet.place_text("tt temp=70 vdd=1.08, 3sigma of 30 samples"),
                         "tt, 1.08 V, 70 C (mean - 3 sigma of 30 samples)")
        self.assertEqual(datasheet.place_text("ss mode=1"), "ss, high-speed mode")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.place_text("ss temp")

    def test_picture_run_from_its_text(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "plot.png")
            png_with_text(path, {"Run": "make cell-plots on 1234567, 2026-12-24"})
            self.assertEqual(datasheet.png_text(path)["Run"],
                             "make cell-plots on 1234567, 2026-12-24")
            with open(path, "rb") as handle:
                data = handle.read()
            with open(path, "wb") as handle:
                handle.write(data[:40])
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.png_text(path)
            with open(path, "w") as handle:
                handle.write("not a picture")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.png_text(path)

    def test_template_markers(self):
        self.assertEqual(datasheet.fill("a\n@@b@@\n", {"b": "c"}), "a\nc\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.fill("@@b@@\n@@d@@\n", {"b": "c"})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.fill("@@b@@\n", {"b": "c", "e": "f"})


if __name__ == "__main__":
    unittest.main()
