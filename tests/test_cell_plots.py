"""Tests of the butterfly squares and write trips in tools/cell_plots.py."""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cell_plots  # noqa: E402


def inverter(threshold, width=0.01):
    """A steep inverter from 1 V to 0 V around its threshold."""
    def output(x):
        if x <= threshold - width:
            return 1.0
        if x >= threshold + width:
            return 0.0
        return (threshold + width - x) / (2 * width)
    return output


def butterfly(x_threshold, q_threshold):
    grid = [index / 1000 for index in range(1001)]
    x_curve = inverter(x_threshold)
    q_curve = inverter(q_threshold)
    return [(x, x_curve(x)) for x in grid], [(q_curve(y), y) for y in grid]


class Squares(unittest.TestCase):
    def test_unequal_lobes_in_both_orders(self):
        # step curves: the upper-left lobe is [0, t_x] x [t_q, 1], the lower-right the rest
        upper_left, lower_right = cell_plots.lobes(*butterfly(0.4, 0.6))
        self.assertAlmostEqual(upper_left["side"], 0.39, delta=0.005)
        self.assertAlmostEqual(lower_right["side"], 0.59, delta=0.005)
        upper_left, lower_right = cell_plots.lobes(*butterfly(0.6, 0.4))
        self.assertAlmostEqual(upper_left["side"], 0.59, delta=0.005)
        self.assertAlmostEqual(lower_right["side"], 0.39, delta=0.005)

    def test_square_sits_in_its_lobe(self):
        upper_left, lower_right = cell_plots.lobes(*butterfly(0.4, 0.6))
        self.assertAlmostEqual(upper_left["x"], 0.0, delta=0.005)
        self.assertAlmostEqual(upper_left["y"], 0.61, delta=0.005)
        self.assertAlmostEqual(lower_right["x"], 0.41, delta=0.005)
        self.assertAlmostEqual(lower_right["y"], 0.0, delta=0.005)

    def test_real_ties_off_butterfly(self):
        # every tenth point of the DC sweep at tt, 1.08 V, 70 C; the snm bench gave 188.45 mV
        table = cell_plots.read_table(os.path.join(CASES, "butterfly_ties_off.txt"),
                                      cell_plots.BUTTERFLY_COLUMNS)
        upper_left, lower_right = cell_plots.lobes(*cell_plots.butterfly_curves(table, 1.08))
        self.assertAlmostEqual(upper_left["side"] * 1000, 188.4, delta=1.0)
        self.assertAlmostEqual(lower_right["side"] * 1000, 188.4, delta=1.0)

    def test_one_lobe_only(self):
        # the Q curve never falls: no lower-right lobe
        grid = [index / 1000 for index in range(1001)]
        x_curve = inverter(0.5)
        x_side = [(x, x_curve(x)) for x in grid]
        q_side = [(0.05 * (1 - y), y) for y in grid]
        upper_left, lower_right = cell_plots.lobes(x_side, q_side)
        self.assertIsNone(lower_right)
        self.assertAlmostEqual(upper_left["side"], 0.45, delta=0.03)

    def test_sweep_short_of_the_supply_fails(self):
        table = {"v(in)": [0.0, 0.5, 1.0], "v(q1)": [1.0, 0.5, 0.0], "v(x1)": [1.0, 0.5, 0.0]}
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.butterfly_curves(table, 1.08)


class WriteTrip(unittest.TestCase):
    def setUp(self):
        self.table = cell_plots.read_table(os.path.join(CASES, "write_trip_small.txt"),
                                           cell_plots.WRITE_COLUMNS)

    def test_known_trips_of_both_rows(self):
        trips = cell_plots.write_trips(self.table, 1.08)
        self.assertAlmostEqual(trips["row 2k"], 0.48 - 0.1 * 0.9 / 1.7, places=6)
        self.assertAlmostEqual(trips["row 2k+1"], 0.33, places=6)

    def test_row_that_never_flips_fails(self):
        table = dict(self.table)
        table["v(x1)"] = [1.0] * len(table["v(bl)"])
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.write_trips(table, 1.08)

    def test_row_that_lost_its_first_write_fails(self):
        table = dict(self.table)
        table["v(xr0.q)"] = [0.2] * len(table["v(bl)"])
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.write_trips(table, 1.08)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_garbled_table_fails(self):
        with open(os.path.join(CASES, "write_trip_small.txt")) as handle:
            lines = handle.read().splitlines()
        lines[5] = lines[5].replace("e-01", "e-0x", 1)
        path = self.write("garbled.txt", "\n".join(lines) + "\n")
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.read_table(path, cell_plots.WRITE_COLUMNS)

    def test_missing_column_and_missing_table_fail(self):
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.read_table(os.path.join(CASES, "write_trip_small.txt"),
                                  cell_plots.BUTTERFLY_COLUMNS)
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.read_table(os.path.join(self.folder.name, "none.txt"),
                                  cell_plots.WRITE_COLUMNS)

    def test_missing_bench_figure_fails(self):
        run = self.folder.name
        self.write("post.log", "snm_mv = 218.442\n")
        self.assertEqual(cell_plots.bench_figures(run, ("snm_mv",)), {"snm_mv": 218.442})
        with self.assertRaises(cell_plots.CellPlotError):
            cell_plots.bench_figures(run, ("snm_mv", "snm_ties_off_mv"))

    def test_run_without_its_tables_fails(self):
        run = os.path.join(self.folder.name, "spec", "butterfly", "tt_temp_70.0_vdd_1.08")
        os.makedirs(run)
        snm = os.path.join(self.folder.name, "spec", "snm", "tt_temp_70.0_vdd_1.08")
        os.makedirs(snm)
        for folder in (run, snm):
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write("* run at tt, 1.08 V, 70 C\n")
        with open(os.path.join(snm, "post.log"), "w") as handle:
            handle.write("snm_mv = 218.4\nsnm_ties_off_mv = 188.5\n")
        shutil.copy(os.path.join(CASES, "butterfly_ties_off.txt"), run)
        with self.assertRaisesRegex(cell_plots.CellPlotError, "butterfly_ties_on"):
            cell_plots.butterfly_figure(self.folder.name)


if __name__ == "__main__":
    unittest.main()
