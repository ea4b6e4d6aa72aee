"""Tests of the model plots in tools/model_plots.py."""

import contextlib
import io
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_plots  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "model_plots.py")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
IMAGES = ("model_access.png", "model_ber.png", "model_fit.png")
SUPPLIES = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}

# margins that reach zero at 0.15 V: means 20 and 60 mV at 0.2 and 0.3 V
LOW_SAMPLES = [10.0, 30.0]
HIGH_SAMPLES = [50.0, 70.0]
SAMPLES_MU = 0.15


def params_text(stages=None, drop=None, replace=None):
    """A parameter file; each stage's (k, vt, a) defaults to (1, 0, 1), which takes 1 ns."""
    stages = stages or {}
    lines = ["// test parameters", "localparam real FIT_VDD_LOW = 1.08;",
             "localparam real FIT_VDD_HIGH = 1.32;"]
    for stage in model_plots.STAGES:
        k, vt, a = stages.get(stage, (1.0, 0.0, 1.0))
        stem = stage.upper()
        lines += [f"localparam real {stem}_K = {k};", f"localparam real {stem}_VT = {vt};",
                  f"localparam real {stem}_A = {a};"]
    for operation in ("READ", "WRITE"):
        for mode in ("NORMAL", "HS", "DEP"):
            lines += [f"localparam real {operation}_{mode}_MU = 0.15;",
                      f"localparam real {operation}_{mode}_S = 0.035;"]
    if drop:
        lines = [line for line in lines if f" {drop} " not in line]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    return text


def stages_data(offset=0.0):
    points = {"clk_sae_late": [[1.08, 1.0], [1.2, 0.8], [1.32, 0.7]],
              "clk_sae_early": [[1.08, 0.9], [1.2, 0.7], [1.32, 0.6]],
              "sae_q_normal": [[1.32, 0.2], [1.2, 0.25], [1.08, 0.3]],
              "sae_q_hs": [[1.08, 0.35], [1.2, 0.3], [1.32, 0.25]],
              "sae_q_dep": [[1.08, 0.5], [1.2, 0.4], [1.32, 0.33]]}
    for rows in points.values():
        for row in rows:
            row[1] += offset
    return {"points": points, "fits": {}}


def mismatch_data():
    entry = {"mu": SAMPLES_MU, "s": 0.035, "supplies": [0.2, 0.3], "figure": "snm_mv",
             "low": list(LOW_SAMPLES), "high": list(HIGH_SAMPLES)}
    keys = [f"{operation}_{mode}" for operation in ("read", "write")
            for mode in ("normal", "hs", "dep")]
    return {key: dict(entry) for key in keys}


BENCH_LOG = """access_error_pct = 5.0
model_t_access_normal_ns = 1.2
reference_t_access_normal_ns = 1.3
model_t_access_hs_ns = 1.1
reference_t_access_hs_ns = 1.2
model_t_access_dep_ns = 1.25
reference_t_access_dep_ns = 1.35
"""

LIMITS = "".join(f'[[corner]]\nname = "{corner}"\nvdd = {vdd}\n\n'
                 for corner, vdd in SUPPLIES.items())


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def write_inputs(folder):
    """Parameters, make model runs, model bench runs and limits for every corner."""
    paths = {name: os.path.join(folder, name) for name in ("params", "runs", "bench", "out")}
    paths["limits"] = os.path.join(folder, "limits.toml")
    stage_params = {"clk_sae_late": (0.4, 0.5, 1.5), "clk_sae_early": (0.38, 0.5, 1.6),
                    "sae_q_normal": (0.11, 0.55, 1.6), "sae_q_hs": (0.1, 0.55, 1.7),
                    "sae_q_dep": (0.13, 0.45, 1.9)}
    for corner in model_plots.CORNERS:
        write(os.path.join(paths["params"], f"{corner}.svh"), params_text(stage_params))
        write(os.path.join(paths["runs"], f"{corner}_sample_1", "stages.json"),
              json.dumps(stages_data()))
        write(os.path.join(paths["runs"], f"{corner}_sample_2", "mismatch.json"),
              json.dumps(mismatch_data()))
        for sample in (1, 2):
            write(os.path.join(paths["bench"], f"{corner}_sample_{sample}", "command.log"),
                  BENCH_LOG)
    write(paths["limits"], LIMITS)
    os.makedirs(paths["out"])
    return paths


def arguments(paths, bench=True):
    result = ["--params", paths["params"], "--runs", paths["runs"], "--limits",
              paths["limits"], "--out", paths["out"]]
    if bench:
        result += ["--bench", paths["bench"]]
    return result


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = self.temporary.name

    def tearDown(self):
        self.temporary.cleanup()

    def path(self, *parts):
        return os.path.join(self.folder, *parts)


class Parameters(Folder):
    def parse(self, text):
        write(self.path("tt.svh"), text)
        return model_plots.parse_params(self.path("tt.svh"))

    def test_unit_stages_take_two_ns_at_any_supply(self):
        params = self.parse(params_text())
        for mode in model_plots.MODES:
            for v in (0.9, 1.2, 1.4):
                self.assertAlmostEqual(model_plots.access_ns(params, mode, v), 2.0, places=12)

    def test_each_mode_adds_its_own_tap_and_column_stage(self):
        stages = {"clk_sae_late": (1.0, 0.0, 1.0), "clk_sae_early": (2.0, 0.0, 1.0),
                  "sae_q_normal": (10.0, 0.0, 1.0), "sae_q_hs": (20.0, 0.0, 1.0),
                  "sae_q_dep": (40.0, 0.0, 1.0)}
        params = self.parse(params_text(stages))
        for mode, want in (("normal", 11.0), ("hs", 22.0), ("dep", 41.0)):
            self.assertAlmostEqual(model_plots.access_ns(params, mode, 1.2), want, places=9)

    def test_alpha_power_known_answer(self):
        params = self.parse(params_text({"clk_sae_late": (0.5, 0.4, 2.0)}))
        # 0.5 * 1.2 / 0.8^2
        self.assertAlmostEqual(model_plots.alpha(params, "clk_sae_late", 1.2), 0.9375,
                               places=9)

    def test_lowest_supply_takes_the_higher_threshold_in_either_order(self):
        for tap_vt, column_vt in ((0.6, 0.4), (0.4, 0.6)):
            params = self.parse(params_text({"clk_sae_late": (1.0, tap_vt, 1.5),
                                             "sae_q_normal": (1.0, column_vt, 1.5)}))
            with self.subTest(tap_vt=tap_vt):
                self.assertAlmostEqual(model_plots.lowest_supply(params, "normal"), 0.65)

    def test_every_name_is_read(self):
        params = self.parse(params_text())
        self.assertEqual(set(params), set(model_plots.PARAM_NAMES))
        self.assertEqual(params["READ_HS_S"], 0.035)

    def test_missing_name_fails(self):
        with self.assertRaisesRegex(model_plots.PlotError, "no SAE_Q_HS_A"):
            self.parse(params_text(drop="SAE_Q_HS_A"))

    def test_garbled_number_fails(self):
        for bad in ("1.2.3", "0.35x", "nan", ""):
            with self.subTest(bad=bad), self.assertRaises(model_plots.PlotError):
                self.parse(params_text(replace=("READ_DEP_MU = 0.15;",
                                                f"READ_DEP_MU = {bad};")))

    def test_unreadable_line_fails(self):
        with self.assertRaisesRegex(model_plots.PlotError, "cannot read"):
            self.parse(params_text(replace=("localparam real FIT_VDD_HIGH",
                                            "localparam FIT_VDD_HIGH")))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(model_plots.PlotError, "no parameter file"):
            model_plots.read_params(self.folder)


class BitErrorRate(unittest.TestCase):
    def test_half_at_and_below_mu(self):
        self.assertEqual(model_plots.ber(0.3, 0.3, 0.04), 0.5)
        self.assertEqual(model_plots.ber(0.3 - 3 * 0.04, 0.3, 0.04), 0.5)

    def test_three_sigma_above_mu(self):
        self.assertAlmostEqual(model_plots.ber(0.3 + 3 * 0.04, 0.3, 0.04) / 1.3499e-3, 1.0,
                               delta=1e-3)

    def test_one_sigma_above_mu(self):
        self.assertAlmostEqual(model_plots.ber(0.3 + 0.04, 0.3, 0.04) / 0.158655, 1.0,
                               delta=1e-3)

    def test_sigma_must_be_positive(self):
        with self.assertRaises(model_plots.PlotError):
            model_plots.ber(0.5, 0.3, 0.0)


class StageRuns(Folder):
    def read(self, data):
        write(self.path("stages.json"), json.dumps(data))
        return model_plots.read_stages(self.path("stages.json"))

    def test_access_points_are_stage_sums(self):
        stages = self.read(stages_data())
        want = {"normal": [(1.08, 1.3), (1.2, 1.05), (1.32, 0.9)],
                "hs": [(1.08, 1.25), (1.2, 1.0), (1.32, 0.85)],
                "dep": [(1.08, 1.5), (1.2, 1.2), (1.32, 1.03)]}
        for mode, points in want.items():
            got = model_plots.access_points(stages, mode)
            self.assertEqual([v for v, _ in got], [v for v, _ in points], mode)
            for (_, t_got), (_, t_want) in zip(got, points):
                self.assertAlmostEqual(t_got, t_want, places=9, msg=mode)

    def test_different_supplies_fail(self):
        data = stages_data()
        data["points"]["sae_q_hs"][1][0] = 1.25
        stages = self.read(data)
        with self.assertRaisesRegex(model_plots.PlotError, "different supplies"):
            model_plots.access_points(stages, "hs")

    def test_missing_stage_fails(self):
        data = stages_data()
        del data["points"]["sae_q_dep"]
        with self.assertRaisesRegex(model_plots.PlotError, "no key 'sae_q_dep'"):
            self.read(data)

    def test_non_number_fails(self):
        for bad in ("0.3", None, True):
            data = stages_data()
            data["points"]["clk_sae_early"][0][1] = bad
            with self.subTest(bad=bad), self.assertRaises(model_plots.PlotError):
                self.read(data)

    def test_broken_json_fails(self):
        write(self.path("stages.json"), '{"points": {')
        with self.assertRaises(model_plots.PlotError):
            model_plots.read_stages(self.path("stages.json"))


class MismatchRuns(Folder):
    def read(self, data):
        write(self.path("mismatch.json"), json.dumps(data))
        return model_plots.read_mismatch(self.path("mismatch.json"))

    def test_means_sigmas_and_zero(self):
        line = model_plots.margin_line(self.read(mismatch_data())["read_hs"])
        self.assertEqual(line["mean"], (20.0, 60.0))
        self.assertAlmostEqual(line["sigma"][0], 14.1421356, places=6)
        self.assertAlmostEqual(line["sigma"][1], 14.1421356, places=6)
        self.assertAlmostEqual(line["zero"], SAMPLES_MU, places=9)

    def test_missing_key_fails(self):
        data = mismatch_data()
        del data["read_dep"]
        with self.assertRaisesRegex(model_plots.PlotError, "no key 'read_dep'"):
            self.read(data)
        data = mismatch_data()
        del data["write_normal"]["high"]
        with self.assertRaisesRegex(model_plots.PlotError, "no key 'high'"):
            self.read(data)

    def test_non_number_sample_fails(self):
        data = mismatch_data()
        data["read_normal"]["low"][1] = "30"
        with self.assertRaisesRegex(model_plots.PlotError, "not a number"):
            self.read(data)

    def test_mu_off_its_samples_fails(self):
        data = mismatch_data()
        data["read_normal"]["mu"] = SAMPLES_MU + 0.01
        with self.assertRaisesRegex(model_plots.PlotError, "reach zero"):
            self.read(data)

    def test_margin_that_falls_with_the_supply_fails(self):
        data = mismatch_data()
        data["write_normal"]["low"], data["write_normal"]["high"] = HIGH_SAMPLES, LOW_SAMPLES
        with self.assertRaisesRegex(model_plots.PlotError, "does not rise"):
            self.read(data)


    def test_held_supply_read(self):
        data = mismatch_data()
        data["read_dep"]["floor"] = {"supply": 0.2, "cause": "where the mean is within 3 sigma"}
        result = self.read(data)
        self.assertEqual(result["read_dep"]["floor"], 0.2)
        self.assertIsNone(result["read_hs"]["floor"])

    def test_garbled_or_low_held_supply_fails(self):
        for floor, message in (({"cause": "test"}, "no key 'supply'"),
                               ({"supply": "0.2"}, "not a number"),
                               (0.2, "no key 'supply'"),
                               ({"supply": SAMPLES_MU}, "not above the line's zero"),
                               ({"supply": 0.1}, "not above the line's zero")):
            data = mismatch_data()
            data["write_normal"]["floor"] = floor
            with self.subTest(floor=floor), \
                    self.assertRaisesRegex(model_plots.PlotError, message):
                self.read(data)

    def test_fit_picture_marks_the_held_supply(self):
        plain = self.read(mismatch_data())
        data = mismatch_data()
        data["read_hs"]["floor"] = {"supply": 0.2, "cause": "test"}
        held = self.read(data)
        for mismatch, squares in (({c: plain for c in model_plots.CORNERS}, []),
                                  (dict({c: plain for c in model_plots.CORNERS}, ff=held),
                                   [0.2 + 0.003 * (model_plots.CORNERS.index("ff") - 2)])):
            figure = model_plots.draw_fit(mismatch)
            try:
                drawn = [line.get_xdata()[0] for axis in figure.axes for line in axis.lines
                         if line.get_marker() == "s"]
                caption = " ".join(t.get_text() for t in figure.texts)
            finally:
                model_plots.plt.close(figure)
            with self.subTest(squares=squares):
                self.assertEqual(len(drawn), len(squares))
                for got, want in zip(drawn, squares):
                    self.assertAlmostEqual(got, want, places=9)
                self.assertEqual("Squares" in caption, bool(squares))


class BenchRuns(Folder):
    def test_reference_times_read(self):
        write(self.path("command.log"), BENCH_LOG)
        self.assertEqual(model_plots.read_bench_log(self.path("command.log")),
                         {"normal": 1.3, "hs": 1.2, "dep": 1.35})

    def test_garbled_line_fails(self):
        for text in (BENCH_LOG + "model bench: crashed\n",
                     BENCH_LOG.replace("= 1.35", "= 1.35ns"),
                     BENCH_LOG.replace("reference_t_access_hs_ns = 1.2\n", "")):
            write(self.path("command.log"), text)
            with self.subTest(text=text), self.assertRaises(model_plots.PlotError):
                model_plots.read_bench_log(self.path("command.log"))

    def test_supplies_from_limits(self):
        write(self.path("limits.toml"), LIMITS)
        self.assertEqual(model_plots.read_supplies(self.path("limits.toml")), SUPPLIES)
        write(self.path("limits.toml"), LIMITS.replace('name = "fs"', 'name = "fs_cold"'))
        with self.assertRaisesRegex(model_plots.PlotError, "no corner fs"):
            model_plots.read_supplies(self.path("limits.toml"))


class WholeScript(Folder):
    def run_main(self, args, cwd=None):
        error = io.StringIO()
        before = os.getcwd()
        try:
            if cwd:
                os.chdir(cwd)
            with contextlib.redirect_stderr(error):
                status = model_plots.main(args)
        finally:
            os.chdir(before)
        return status, error.getvalue()

    def test_writes_three_png_files(self):
        paths = write_inputs(self.folder)
        result = subprocess.run([sys.executable, SCRIPT, *arguments(paths)],
                                capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sorted(os.listdir(paths["out"])), sorted(IMAGES))
        for name in IMAGES:
            with open(os.path.join(paths["out"], name), "rb") as image:
                self.assertEqual(image.read(len(PNG_MAGIC)), PNG_MAGIC, name)

    def test_absent_default_bench_is_noted(self):
        paths = write_inputs(self.folder)
        status, error = self.run_main(arguments(paths, bench=False), cwd=self.folder)
        self.assertEqual(status, 0, error)
        self.assertIn("no model bench run in build/signoff/dattwin/spec/model", error)
        self.assertEqual(sorted(os.listdir(paths["out"])), sorted(IMAGES))

    def test_missing_explicit_bench_fails(self):
        paths = write_inputs(self.folder)
        args = arguments(paths, bench=False) + ["--bench", self.path("absent")]
        status, error = self.run_main(args)
        self.assertEqual(status, 1)
        self.assertIn("no model bench run folder", error)
        self.assertEqual(os.listdir(paths["out"]), [])

    def test_garbled_bench_log_fails(self):
        paths = write_inputs(self.folder)
        write(os.path.join(paths["bench"], "sf_sample_2", "command.log"),
              BENCH_LOG.replace("1.25", "1,25"))
        status, error = self.run_main(arguments(paths))
        self.assertEqual(status, 1)
        self.assertIn("sf_sample_2", error)
        self.assertEqual(os.listdir(paths["out"]), [])

    def test_missing_parameter_file_fails(self):
        paths = write_inputs(self.folder)
        os.remove(os.path.join(paths["params"], "ff.svh"))
        status, error = self.run_main(arguments(paths))
        self.assertEqual(status, 1)
        self.assertIn("ff.svh", error)
        self.assertEqual(os.listdir(paths["out"]), [])

    def test_missing_run_fails(self):
        paths = write_inputs(self.folder)
        os.remove(os.path.join(paths["runs"], "ss_sample_2", "mismatch.json"))
        status, error = self.run_main(arguments(paths))
        self.assertEqual(status, 1)
        self.assertIn("mismatch run of make model did not finish", error)
        self.assertEqual(os.listdir(paths["out"]), [])


if __name__ == "__main__":
    unittest.main()
