"""Known-answer tests of the corner and mismatch tables."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))

import corners_report  # noqa: E402


def write_run(root, bench, run, log, text):
    folder = os.path.join(root, "spec", bench, run)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(text)


class CornersReport(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def test_mean_sigma_and_three_sigma_of_samples(self):
        for sample, value in ((1, 100.0), (2, 120.0), (3, 110.0)):
            write_run(self.root, "snm", f"ss_temp_70_vdd_1.08_sample_{sample}", "post.log",
                      f"snm_mv = {value}\nsnm_ties_off_mv = {value - 30}\n")
        group = corners_report.collect(self.root)[("snm", "ss_temp_70_vdd_1.08")]
        mean, sigma, low = corners_report.statistics(group["snm_mv"])
        self.assertAlmostEqual(mean, 110.0)
        self.assertAlmostEqual(sigma, 10.0)
        self.assertAlmostEqual(low, 80.0)
        self.assertEqual(group["runs"], 3)
        self.assertEqual(group["failed"], [])

    def test_extremes_do_not_depend_on_order(self):
        for values in ((-7.0, 3.0, 5.0), (5.0, 3.0, -7.0)):
            with tempfile.TemporaryDirectory() as root:
                for sample, value in enumerate(values, start=1):
                    write_run(root, "offset", f"tt_sample_{sample}", "run.log",
                              f"noise\noffset_mv = {value}\nngspice-45 done\n")
                text = corners_report.table(corners_report.collect(root))
                row = [line for line in text.splitlines() if "offset_mv" in line][0]
                cells = [cell.strip() for cell in row.strip("|").split("|")]
                self.assertEqual(cells[8:10], ["-7", "5"], row)
                self.assertEqual(cells[5], "0.3333", row)

    def test_run_without_a_figure_is_listed_as_failed(self):
        write_run(self.root, "pattern", "tt_mode_0", "post.log", "errors = 0\n")
        write_run(self.root, "pattern", "ss_mode_0", "run.log", "timestep too small\n")
        groups = corners_report.collect(self.root)
        self.assertEqual(groups[("pattern", "ss_mode_0")]["failed"], ["ss_mode_0"])
        text = corners_report.table(groups)
        self.assertIn("| pattern | ss mode 0 | errors | 1 | 1 | no figure |", text)

    def test_figure_printed_after_a_failed_analysis_is_not_taken(self):
        write_run(self.root, "offset", "tt_sample_1", "run.log", "offset_mv = -2.5\n")
        write_run(self.root, "offset", "tt_sample_2", "run.log",
                  "doAnalyses: TRAN:  Timestep too small; time = 2.9e-09\n"
                  "tran simulation(s) aborted\noffset_mv = -3.28125\n")
        group = corners_report.collect(self.root)[("offset", "tt")]
        self.assertEqual(group["offset_mv"], [-2.5])
        self.assertEqual(group["failed"], ["tt_sample_2"])

    def test_garbled_figure_fails(self):
        write_run(self.root, "wtp", "tt_sample_1", "post.log", "wtp_mv = twelve\n")
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            self.assertEqual(corners_report.main([self.root]), 1)
        self.assertIn("cannot read", err.getvalue())

    def test_missing_folder_fails(self):
        err = io.StringIO()
        with redirect_stderr(err):
            self.assertEqual(corners_report.main([os.path.join(self.root, "none")]), 1)
        self.assertIn("no spec folder", err.getvalue())


if __name__ == "__main__":
    unittest.main()
