"""Known-answer tests of the model's fits and bit-error rate in tools/model_fit.py."""

import contextlib
import io
import json
import math
import os
import random
import statistics
import sys
import tempfile
import types
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class AlphaPower(unittest.TestCase):
    def test_known_curve_recovered_from_three_points(self):
        k, vt, a = 0.42, 0.48, 1.6
        points = [(v, model_fit.alpha(v, k, vt, a)) for v in model_fit.FIT_SUPPLIES]
        fit = model_fit.alpha_fit(list(reversed(points)))
        for got, want in zip(fit, (k, vt, a)):
            self.assertAlmostEqual(got / want, 1.0, delta=0.01)
        for v in (1.0, 1.15, 1.4):
            self.assertAlmostEqual(model_fit.alpha(v, *fit) / model_fit.alpha(v, k, vt, a), 1.0,
                                   delta=0.01)

    def test_delay_that_rises_with_the_supply_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.alpha_fit([(1.08, 1.0), (1.2, 1.1), (1.32, 1.2)])

    def test_wrong_point_count_or_bad_delay_fails(self):
        for points in ([(1.08, 1.0), (1.2, 0.9)], [(1.08, 1.0), (1.2, 0.0), (1.32, 0.8)],
                       [(1.08, 1.0), (1.08, 0.9), (1.32, 0.8)]):
            with self.subTest(points=points), self.assertRaises(model_fit.FitError):
                model_fit.alpha_fit(points)

    def test_access_adds_the_tap_of_the_mode(self):
        fits = {"clk_sae_late": (1.0, 0.0, 1.0), "clk_sae_early": (0.5, 0.0, 1.0),
                "sae_q_normal": (0.3, 0.0, 1.0), "sae_q_hs": (0.2, 0.0, 1.0),
                "sae_q_dep": (0.4, 0.0, 1.0)}
        self.assertAlmostEqual(model_fit.access_ns(fits, "normal", 1.2), 1.3)
        self.assertAlmostEqual(model_fit.access_ns(fits, "hs", 1.2), 0.7)
        self.assertAlmostEqual(model_fit.access_ns(fits, "dep", 1.2), 1.4)


class NormalTail(unittest.TestCase):
    def samples(self, mu, s, slope, supplies, count=4000, seed=7):
        """Figures of cells whose minimum supplies are normal: slope * (V - v_min)."""
        draw = random.Random(seed)
        minimum = [draw.gauss(mu, s) for _ in range(count)]
        return [[slope * (v - m) for m in minimum] for v in supplies]

    def test_known_normal_recovered(self):
        low, high = self.samples(0.35, 0.03, 400.0, (0.5, 0.6))
        mu, s = model_fit.normal_fit(0.5, low, 0.6, high)
        self.assertAlmostEqual(mu, 0.35, delta=0.003)
        self.assertAlmostEqual(s / 0.03, 1.0, delta=0.05)

    def test_ten_samples_give_a_finite_fit(self):
        low, high = self.samples(0.35, 0.03, 400.0, (0.5, 0.6), count=10)
        mu, s = model_fit.normal_fit(0.5, low, 0.6, high)
        self.assertTrue(0.25 < mu < 0.45 and 0.01 < s < 0.06)

    def test_flat_or_rising_mean_fails(self):
        for high in ([50.0, 60.0, 70.0], [40.0, 50.0, 60.0]):
            with self.subTest(high=high), self.assertRaises(model_fit.FitError):
                model_fit.normal_fit(0.5, [50.0, 60.0, 70.0], 0.6, high)

    def test_no_spread_or_too_few_samples_fails(self):
        for low in ([60.0, 60.0, 60.0], [60.0], [60.0, float("nan")]):
            with self.subTest(low=low), self.assertRaises(model_fit.FitError):
                model_fit.normal_fit(0.5, low, 0.6, [90.0, 100.0, 110.0])


class BitErrorRate(unittest.TestCase):
    def test_half_at_mu_and_below(self):
        self.assertEqual(model_fit.ber(0.35, 0.35, 0.03), 0.5)
        self.assertEqual(model_fit.ber(0.1, 0.35, 0.03), 0.5)

    def test_right_tail_at_three_sigma(self):
        self.assertAlmostEqual(model_fit.ber(0.35 + 3 * 0.03, 0.35, 0.03) / 1.3499e-3, 1.0,
                               delta=0.001)
        self.assertLess(model_fit.ber(0.35 + 6 * 0.03, 0.35, 0.03), 1e-8)

    def test_sigma_must_be_positive(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.ber(1.0, 0.35, 0.0)


class Netlists(unittest.TestCase):
    NETLIST = """* test
.subckt top A B VDD VSS
X1 A n VDD VSS leaf w=1u
X2 n B VDD VSS sg13g2_inv_1
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 A VSS 2.5f
C2 A n 0.5f
C3 B VSS 1f
.ends top
.subckt leaf Y A VDD VSS
XM2 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends leaf
"""
    KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
XM3 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends sg13g2_inv_1
.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2
"""

    def test_cells_take_what_the_tops_need(self):
        text = model_fit.cells_for(self.NETLIST, ["top"], self.KIT)
        self.assertIn(".subckt leaf", text)
        self.assertIn(".subckt sg13g2_inv_1", text)
        self.assertNotIn("sg13g2_buf_2", text)
        self.assertLess(text.index(".subckt leaf"), text.index(".subckt top"))

    def test_unknown_cell_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.cells_for(self.NETLIST, ["nosuch"], self.KIT)

    def test_wire_cap_sums_every_capacitor_on_the_net(self):
        self.assertAlmostEqual(model_fit.wire_cap(self.NETLIST, "top", "A"), 3e-15)
        self.assertAlmostEqual(model_fit.wire_cap(self.NETLIST, "top", "b"), 1e-15)

    def test_net_without_capacitor_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.wire_cap(self.NETLIST, "leaf", "Y")

    def test_spice_numbers(self):
        self.assertAlmostEqual(model_fit.spice_number("2.5f"), 2.5e-15)
        self.assertAlmostEqual(model_fit.spice_number("3meg"), 3e6)
        self.assertAlmostEqual(model_fit.spice_number("1e-15"), 1e-15)
        with self.assertRaises(model_fit.FitError):
            model_fit.spice_number("f2")


def ctrl_table(reads, shift=0.0):
    """A control-stage table with one pulse of each control line after every CLK edge."""
    step = 5e-12
    stop = max(t for _, _, t in reads) + 9e-9
    time = [i * step for i in range(int(stop / step) + 1)]
    edges = {"v(clk)": (0.0, 5e-9), "v(pchb)": (0.3e-9, 1.4e-9), "v(isob)": (0.9e-9, 1.6e-9),
             "v(sae)": (0.9e-9 + shift, 1.5e-9), "v(xrowdec.en0)": (0.6e-9, 0.85e-9)}

    def supply(t):
        for vdd, _, edge in sorted(reads, key=lambda r: r[2], reverse=True):
            if t >= edge - 2e-9:
                return vdd
        return reads[0][0]

    table = {"time": time, "v(vdd)": [supply(t) for t in time]}
    for name, (rise, fall) in edges.items():
        values = []
        for t in time:
            level = 0.0
            for vdd, tap, edge in reads:
                late = 0.05e-9 if tap == "late" and name == "v(sae)" else 0.0
                if edge + rise + late <= t < edge + fall:
                    level = vdd
            values.append(level)
        table[name] = values
    return table


class ControlStage(unittest.TestCase):
    READS = ((1.08, "late", 10e-9), (1.08, "early", 30e-9))

    def test_clock_to_sense_enable_per_tap(self):
        timing = model_fit.ctrl_timing(ctrl_table(self.READS), self.READS)
        self.assertAlmostEqual(timing[1.08]["late"]["clk_sae"], 0.95e-9, delta=6e-12)
        self.assertAlmostEqual(timing[1.08]["early"]["clk_sae"], 0.90e-9, delta=6e-12)
        rise, fall = timing[1.08]["late"]["edges"]["pchb"]
        self.assertAlmostEqual(rise, 0.3e-9, delta=6e-12)
        self.assertAlmostEqual(fall, 1.4e-9, delta=6e-12)

    def test_shapes_follow_each_edge(self):
        timing = model_fit.ctrl_timing(ctrl_table(self.READS), self.READS)
        shape = timing[1.08]["late"]["shapes"]["en"]
        self.assertEqual(len(shape), 2 * len(model_fit.SHAPE_FRACTIONS))
        self.assertEqual([f for _, f in shape[:3]], [0.02, 0.1, 0.2])
        self.assertEqual([f for _, f in shape[-3:]], [0.2, 0.1, 0.02])
        self.assertAlmostEqual(shape[0][0], 0.6e-9, delta=6e-12)
        self.assertAlmostEqual(shape[-1][0], 0.85e-9, delta=6e-12)

    def test_missing_pulse_fails(self):
        table = ctrl_table(self.READS)
        table["v(sae)"] = [0.0] * len(table["time"])
        with self.assertRaises(model_fit.FitError):
            model_fit.ctrl_timing(table, self.READS)

    def test_wrong_supply_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.ctrl_timing(ctrl_table(self.READS), ((1.2, "late", 10e-9),))


def ramp_pulse(rise, rise_time, fall, fall_time, vdd=1.2, glitch=None):
    """A trapezoid on a 1 ps grid, with an optional (time, volts) glitch of 10 ps."""
    time = [i * 1e-12 for i in range(3000)]
    values = []
    for t in time:
        up = min(1.0, max(0.0, (t - rise) / rise_time))
        down = min(1.0, max(0.0, (t - fall) / fall_time))
        level = vdd * (up - down)
        if glitch and glitch[0] <= t < glitch[0] + 10e-12:
            level = glitch[1]
        values.append(level)
    return time, values


class EdgeShape(unittest.TestCase):
    def test_known_slopes_of_both_edges(self):
        time, values = ramp_pulse(0.5e-9, 50e-12, 1.5e-9, 200e-12)
        rise = dict((f, t) for t, f in model_fit.edge_shape(time, values, 0.525e-9, 1.2, True))
        fall = dict((f, t) for t, f in model_fit.edge_shape(time, values, 1.6e-9, 1.2, False))
        self.assertAlmostEqual(rise[0.9] - rise[0.1], 40e-12, delta=1e-13)
        self.assertAlmostEqual(fall[0.1] - fall[0.9], 160e-12, delta=1e-13)
        self.assertAlmostEqual(fall[0.98], 1.5e-9 + 4e-12, delta=1e-13)

    def test_glitch_before_the_edge_is_not_taken(self):
        time, values = ramp_pulse(0.5e-9, 50e-12, 1.5e-9, 200e-12, glitch=(0.2e-9, 0.6))
        rise = dict((f, t) for t, f in model_fit.edge_shape(time, values, 0.525e-9, 1.2, True))
        self.assertAlmostEqual(rise[0.1], 0.505e-9, delta=1e-13)

    def test_edge_that_stops_short_or_runs_the_wrong_way_fails(self):
        time, values = ramp_pulse(0.5e-9, 50e-12, 1.5e-9, 200e-12)
        short = [min(v, 1.1) for v in values]
        with self.assertRaises(model_fit.FitError):
            model_fit.edge_shape(time, short, 0.525e-9, 1.2, True)
        with self.assertRaises(model_fit.FitError):
            model_fit.edge_shape(time, values, 0.525e-9, 1.2, False)
        with self.assertRaises(model_fit.FitError):
            model_fit.edge_shape(time, values, 5e-9, 1.2, True)

    def test_replay_source_scales_and_shifts(self):
        shape = [(0.1e-9, 0.1), (0.2e-9, 0.9), (0.2e-9, 0.98), (0.5e-9, 0.5)]
        lines = model_fit.shaped_pwl("sae", [[(2e-9 + t, f) for t, f in shape]], 1.08)
        self.assertEqual(lines[0], "Vs_sae sae 0 pwl(0 0")
        self.assertEqual(lines[1:-1], ["+ 2.10000n 0.108", "+ 2.20000n 0.972",
                                        "+ 2.50000n 0.54"])


class ColumnStage(unittest.TestCase):
    def table(self, delay=0.3e-9):
        """SAE fires 1 ns into each slot; Q takes each read's bit `delay` later."""
        step = 5e-12
        reads = model_fit.COLUMN_READS
        stop = model_fit.COLUMN_FIRST + len(reads) * model_fit.COLUMN_SLOT
        time = [i * step for i in range(int(stop / step) + 1)]
        sae, q = [], []
        for t in time:
            index = int((t - model_fit.COLUMN_FIRST) // model_fit.COLUMN_SLOT)
            offset = t - model_fit.COLUMN_FIRST - index * model_fit.COLUMN_SLOT
            if index < 0:
                sae.append(0.0)
                q.append(1.2)
                continue
            index = min(index, len(reads) - 1)
            sae.append(1.2 if 1e-9 <= offset < 1.6e-9 else 0.0)
            previous = 1.2 if index == 0 else 1.2 * reads[index - 1][4]
            bit = 1.2 * reads[index][4]
            extra = 0.1e-9 if reads[index][0] == "dep" and bit else 0.0
            q.append(bit if offset >= 1e-9 + delay + extra else previous)
        return {"time": time, "v(sae)": sae, "v(q)": q}

    def test_delay_per_mode_and_edge(self):
        delays = model_fit.column_delays(self.table(), 1.2)
        self.assertEqual(sorted(delays), sorted(model_fit.MODES))
        self.assertAlmostEqual(max(delays["normal"]), 0.3e-9, delta=6e-12)
        self.assertAlmostEqual(max(delays["dep"]), 0.4e-9, delta=6e-12)
        self.assertAlmostEqual(min(delays["dep"]), 0.3e-9, delta=6e-12)

    def test_q_that_never_moves_fails(self):
        table = self.table()
        table["v(q)"] = [1.2] * len(table["time"])
        with self.assertRaises(model_fit.FitError):
            model_fit.column_delays(table, 1.2)


class ParameterFile(unittest.TestCase):
    FITS = {"clk_sae_late": (0.3316, 0.68094, 1.3041), "clk_sae_early": (0.34822, 0.5936, 1.533),
            "sae_q_normal": (0.104321, 0.6261, 1.497), "sae_q_hs": (0.0964712, 0.6741, 1.377),
            "sae_q_dep": (0.14834, 0.4088, 2.034)}

    def mismatch(self):
        return {f"{op}_{mode}": {"mu": 0.3456789, "s": 0.0212345, "lowest": 0.3}
                for op in ("read", "write") for mode in model_fit.MODES}

    def test_four_significant_digits(self):
        text = model_fit.params_text("tt", self.FITS, self.mismatch())
        self.assertTrue(text.startswith("// Generated by make model"))
        self.assertIn("localparam real CLK_SAE_LATE_VT = 0.6809;", text)
        self.assertIn("localparam real SAE_Q_NORMAL_K = 0.1043;", text)
        self.assertIn("localparam real READ_HS_MU = 0.3457;", text)
        self.assertIn("localparam real WRITE_DEP_S = 0.02123;", text)
        self.assertEqual(text.count("localparam real"), 2 + 15 + 12)

    def test_collect_needs_both_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            stage = os.path.join(folder, "spec", "model_fit", "tt_sample_1")
            os.makedirs(stage)
            with open(os.path.join(stage, "stages.json"), "w") as handle:
                json.dump({"fits": self.FITS}, handle)
            with self.assertRaises(model_fit.FitError):
                model_fit.collect(folder, os.path.join(folder, "out"), ["tt"])
            mismatch = os.path.join(folder, "spec", "model_fit", "tt_sample_2")
            os.makedirs(mismatch)
            with open(os.path.join(mismatch, "mismatch.json"), "w") as handle:
                json.dump(self.mismatch(), handle)
            model_fit.collect(folder, os.path.join(folder, "out"), ["tt"])
            with open(os.path.join(folder, "out", "tt.svh")) as handle:
                self.assertIn("READ_NORMAL_MU = 0.3457", handle.read())

    def test_model_bench_takes_twelve_bit_error_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tt.svh")
            with open(path, "w") as handle:
                handle.write(model_fit.params_text("tt", self.FITS, self.mismatch()))
            self.assertEqual(len(model_bench.ber_lines(path)), 12)
            with open(path, "w") as handle:
                handle.write(model_fit.params_text("tt", self.FITS, None, access_only=True))
            with self.assertRaises(model_fit.FitError):
                model_bench.ber_lines(path)
            with self.assertRaises(model_fit.FitError):
                model_bench.ber_lines(os.path.join(folder, "none.svh"))


class ParameterReader(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "tt.svh")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_reads_back_what_params_text_writes(self):
        with tempfile.TemporaryDirectory() as folder:
            fits, mismatch = ParameterFile.FITS, ParameterFile.mismatch(self)
            values = model_fit.read_params_file(
                self.write(folder, model_fit.params_text("tt", fits, mismatch)))
            self.assertEqual(values["CLK_SAE_LATE_VT"], 0.6809)
            self.assertEqual(values["WRITE_DEP_S"], 0.02123)
            self.assertEqual(values["FIT_VDD_HIGH"], 1.32)
            self.assertEqual(len(values), 2 + 15 + 12)

    def test_bad_files_fail(self):
        cases = {"garbled": "localparam real A = 1.0\n", "twice": "localparam real A = 1;\n"
                 "localparam real A = 2;\n", "not a number": "localparam real A = 1e;\n",
                 "infinite": "localparam real A = inf;\n"}
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name):
                    with self.assertRaises(model_fit.FitError):
                        model_fit.read_params_file(self.write(folder, text))
            with self.assertRaises(model_fit.FitError):
                model_fit.read_params_file(os.path.join(folder, "none.svh"))


class ModelError(unittest.TestCase):
    def test_error_is_relative_to_the_reference_in_both_orders(self):
        self.assertAlmostEqual(model_bench.error_pct(1.1, 1.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(0.9, 1.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(1.0, 1.1), 100 * 0.1 / 1.1)

    def test_signed_error_is_negative_when_the_model_is_fast(self):
        self.assertAlmostEqual(model_bench.signed_error_pct(0.9, 1.0), -10.0)
        self.assertAlmostEqual(model_bench.signed_error_pct(1.1, 1.0), 10.0)
        self.assertAlmostEqual(model_bench.signed_error_pct(1.0, 0.9), 100 * 0.1 / 0.9)
        with self.assertRaises(model_fit.FitError):
            model_bench.signed_error_pct(1.0, -1.0)

    def test_non_positive_reference_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_bench.error_pct(1.0, 0.0)


class CellFigures(unittest.TestCase):
    def test_missing_or_garbled_run_fails(self):
        class Stub(model_fit.Run):
            def __init__(self, folder, log):
                self.folder, self.root, self.header, self._cells = folder, ROOT, "h", {}
                self.figures = {}
                self.log = log

            def cells(self, name, tops):
                return "cells.spice"

        for log in ("snm_run_missing.log", "snm_run_garbled.log"):
            with self.subTest(log=log), tempfile.TemporaryDirectory() as folder:
                original = model_fit.run_deck

                def fake(folder_, name, text, log=log):
                    with open(os.path.join(CASES, log)) as source, \
                            open(os.path.join(folder_, f"{name}.log"), "w") as target:
                        target.write(source.read())
                    return ""

                model_fit.run_deck = fake
                try:
                    with self.assertRaises(model_fit.FitError):
                        model_fit.cell_figures(Stub(folder, log), "snm", 1001, 0.3)
                finally:
                    model_fit.run_deck = original


class FakeWrite:
    """Write trips of ten fake samples, slope * (V - vmin) in mV.

    A sample loses its data below `hold` and is not written where its trip is under `cliff`.
    `broken` supplies give a plain error, as a crashed deck would.
    """

    def __init__(self, vmins, slope=260.0, hold=0.0, cliff=0.0, broken=()):
        self.vmins = dict(zip(model_fit.FIT_SEEDS, vmins))
        self.slope, self.hold, self.cliff, self.broken = slope, hold, cliff, broken
        self.calls = []

    def __call__(self, run, bench, seed, vdd):
        self.calls.append((seed, vdd))
        if bench != "wtp":
            raise AssertionError(f"unexpected bench {bench}")
        if vdd in self.broken:
            raise model_fit.FitError(f"ngspice failed at {vdd} V")
        if vdd < self.hold - 1e-9:
            raise model_fit.DataLost(f"lost at {vdd} V")
        trip = self.slope * (vdd - self.vmins[seed])
        if trip <= self.cliff:
            raise model_fit.WriteFailed(f"not written at {vdd} V")
        return {"wtp_tied_mv": trip, "wtp_untied_mv": trip, "wtp_mv": trip}


def spread(centre, scale, first=0.0):
    """Ten minimum supplies around centre; the first seed's offset is `first` sigmas."""
    return [centre + scale * z for z in (first, -1.5, 1.5, -1.0, 0.9, -0.5, 0.5, -0.2, 0.2,
                                         -1.1 + (1.2 - first))]


def write_fit(fake):
    run = types.SimpleNamespace(figures={})
    with mock.patch.object(model_fit, "run_cell_deck", fake), \
            contextlib.redirect_stderr(io.StringIO()):
        return model_fit.mismatch_fit(run, benches=("wtp",))


class WriteFloor(unittest.TestCase):
    def check_every_mode(self, result, mu, s, supplies):
        for mode in model_fit.MODES:
            entry = result[f"write_{mode}"]
            with self.subTest(mode=mode):
                self.assertAlmostEqual(model_fit.model_mu(entry), mu, places=9)
                self.assertAlmostEqual(entry["s"] / s, 1.0, places=6)
                self.assertEqual(entry["supplies"], supplies)

    def params(self, result):
        mismatch = {f"read_{mode}": {"mu": 0.2, "s": 0.02} for mode in model_fit.MODES}
        mismatch.update(result)
        return model_fit.params_text("fs", ParameterFile.FITS, mismatch)

    def test_floor_where_the_cell_stops_holding(self):
        # the mean stays 8 sigma from zero down to 0.15 V, and every sample loses its data
        # at 0.1 V
        vmins = spread(-0.03, 0.02, first=1.2)
        fake = FakeWrite(vmins, hold=0.15)
        result = write_fit(fake)
        self.check_every_mode(result, 0.15, statistics.stdev(vmins), [0.15, 0.25])
        entry = result["write_normal"]
        self.assertAlmostEqual(entry["mu"], statistics.fmean(vmins), places=9)
        self.assertIn("holds its data", entry["floor"]["cause"])
        self.assertEqual(min(vdd for _, vdd in fake.calls), 0.1)
        self.assertEqual(len(fake.calls), len(set(fake.calls)), "a deck ran twice")

        text = self.params(result)
        self.assertIn("// write normal: mu held at 0.15 V, the lowest supply at which every "
                      "sample holds its data (10 of 10 lose it at 0.1 V)", text)
        self.assertIn("localparam real WRITE_NORMAL_MU = 0.15;", text)
        self.assertIn("reaches zero at -0.03 V", text)
        self.assertEqual(text.count("// write "), 3)
        self.assertNotIn("// read ", text)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "fs.svh")
            with open(path, "w") as handle:
                handle.write(text)
            values = model_fit.read_params_file(path)
            self.assertEqual(values["WRITE_HS_MU"], 0.15)
            self.assertEqual(len(values), 2 + 15 + 12)
            self.assertEqual(len(model_bench.ber_lines(path)), 12)

    def test_floor_at_the_end_of_the_search(self):
        # one outlier sets the low supply at 0.2 V; the mean stays over 3 sigma down to 0.1 V
        vmins = [0.08] + [-0.05 + 0.005 * z for z in (-1.5, 1.5, -1.0, 1.0, -0.5, 0.5, -0.2,
                                                       0.2, 0.0)]
        fake = FakeWrite(vmins)
        result = write_fit(fake)
        self.check_every_mode(result, 0.1, statistics.stdev(vmins), [0.1, 0.2])
        self.assertIn("end of the search", result["write_dep"]["floor"]["cause"])
        self.assertEqual(min(vdd for _, vdd in fake.calls), 0.1)

    def test_search_stops_within_three_sigma(self):
        # mean over sigma is 4.2 at 0.25 V and 2.6 at 0.2 V, with every sample written
        vmins = spread(0.12, 0.035)
        fake = FakeWrite(vmins)
        result = write_fit(fake)
        self.check_every_mode(result, 0.2, statistics.stdev(vmins), [0.2, 0.3])
        entry = result["write_hs"]
        self.assertAlmostEqual(entry["mu"], statistics.fmean(vmins), places=9)
        self.assertIn("within 3 sigma", entry["floor"]["cause"])
        lowest = min(vdd for _, vdd in fake.calls)
        self.assertEqual(lowest, 0.2)
        self.assertGreaterEqual(model_fit.model_mu(entry), lowest)

    def test_search_stops_where_samples_are_not_written(self):
        # as at fs: 3.2 sigma at 0.2 V, then two samples not written at 0.15 V
        vmins = spread(-0.03, 0.07, first=1.2)
        fake = FakeWrite(vmins, cliff=30.0)
        result = write_fit(fake)
        self.check_every_mode(result, 0.15, statistics.stdev(vmins), [0.2, 0.3])
        entry = result["write_normal"]
        self.assertAlmostEqual(entry["mu"], statistics.fmean(vmins), places=9)
        self.assertEqual(entry["floor"]["cause"], "where 2 of 10 samples are not written")
        self.assertEqual(min(vdd for _, vdd in fake.calls), 0.15)
        self.assertIn("// write dep: mu held at 0.15 V, where 2 of 10 samples are not written; "
                      "the line through 0.2 and 0.3 V", self.params(result))

    def test_linear_mu_inside_the_data_is_unchanged(self):
        # the first sample is not written at 0.4 V, so the fit moves up to 0.45 and 0.55 V
        # and its mu of 0.405 V lies above the lowest supply run
        vmins = spread(0.405, 0.01)
        fake = FakeWrite(vmins, slope=1000.0)
        result = write_fit(fake)
        entry = result["write_normal"]
        self.assertNotIn("floor", entry)
        self.assertEqual(entry["supplies"], [0.45, 0.55])
        self.assertAlmostEqual(entry["mu"], statistics.fmean(vmins), places=9)
        self.assertEqual((entry["mu"], entry["s"]),
                         model_fit.normal_fit(0.45, entry["low"], 0.55, entry["high"]))
        self.assertEqual(min(vdd for _, vdd in fake.calls), 0.4)
        self.assertEqual([call for call in fake.calls if call[1] == 0.4], [(1001, 0.4)],
                         "the search ran below the fit")
        text = self.params(result)
        self.assertNotIn("// write", text)
        self.assertIn("localparam real WRITE_NORMAL_MU = 0.405;", text)

    def test_lost_data_outranks_a_failed_write_in_either_order(self):
        entry = {"mu": -0.03, "s": 0.02, "supplies": [0.2, 0.3], "figure": "wtp_mv",
                 "low": [50.0 + i for i in range(10)], "high": [80.0 + i for i in range(10)]}
        for first, second in ((model_fit.DataLost, model_fit.WriteFailed),
                              (model_fit.WriteFailed, model_fit.DataLost)):
            def fake(run, bench, seed, vdd, first=first, second=second):
                if seed == 1003:
                    raise first("first")
                if seed == 1007:
                    raise second("second")
                return {"wtp_mv": 40.0 + seed % 10}

            run = types.SimpleNamespace(figures={})
            with self.subTest(first=first.__name__), \
                    mock.patch.object(model_fit, "run_cell_deck", fake):
                floored = model_fit.floor_search(run, "wtp", entry, 0.2)
                self.assertEqual(floored["floor"]["supply"], 0.2)
                self.assertIn("1 of 10 lose it at 0.15 V", floored["floor"]["cause"])

    def test_crashed_deck_in_the_search_fails(self):
        fake = FakeWrite(spread(-0.03, 0.07, first=1.2), broken=(0.15,))
        with self.assertRaises(model_fit.FitError) as caught:
            write_fit(fake)
        self.assertNotIsInstance(caught.exception, (model_fit.DataLost, model_fit.WriteFailed))

    def test_floor_never_lowers_mu(self):
        # the straight line's zero above the stop stays, in both orders
        low = [50.0 + i for i in range(10)]
        for line_mu, expect in ((0.17, 0.17), (0.12, 0.15)):
            high = [x + 100.0 for x in low]
            entry = {"mu": line_mu, "s": 0.02, "supplies": [0.2, 0.3], "figure": "wtp_mv",
                     "low": low, "high": high}

            def fake(run, bench, seed, vdd):
                if seed == 1001:
                    raise model_fit.WriteFailed("not written")
                return {"wtp_mv": 10.0 + seed % 10}

            run = types.SimpleNamespace(figures={})
            with self.subTest(line_mu=line_mu), \
                    mock.patch.object(model_fit, "run_cell_deck", fake):
                result = model_fit.floor_search(run, "wtp", entry, 0.2)
                self.assertAlmostEqual(model_fit.model_mu(result), expect)


class FakeRead:
    """Static noise margins of ten fake samples, slope * (V - vmin - shift) in mV.

    Every figure is printed, at or below zero too, as bench/snm.sp prints a lobe whose flip
    comes before zero noise. A sample loses its data below `hold`, and `broken` supplies give
    a plain error, as a crashed deck would. `shift` moves one figure's minimum supply.
    """

    def __init__(self, vmins, slope=300.0, hold=0.0, broken=(), shift=None):
        self.vmins = dict(zip(model_fit.FIT_SEEDS, vmins))
        self.slope, self.hold, self.broken = slope, hold, broken
        self.shift = shift or {}
        self.calls = []

    def __call__(self, run, bench, seed, vdd):
        self.calls.append((seed, vdd))
        if bench != "snm":
            raise AssertionError(f"unexpected bench {bench}")
        if vdd in self.broken:
            raise model_fit.FitError(f"ngspice failed at {vdd} V")
        if vdd < self.hold - 1e-9:
            raise model_fit.DataLost(f"lost at {vdd} V")
        return {figure: self.slope * (vdd - self.vmins[seed] - self.shift.get(figure, 0.0))
                for figure in model_fit.READ_FIGURES.values()}


def read_fit(fake):
    run = types.SimpleNamespace(figures={})
    with mock.patch.object(model_fit, "run_cell_deck", fake), \
            contextlib.redirect_stderr(io.StringIO()):
        return model_fit.mismatch_fit(run, benches=("snm",))


def narrow(centre, first):
    """Nine minimum supplies within 8 mV of centre, after a first seed of its own."""
    return [first] + [centre + 0.005 * z for z in (-1.5, 1.5, -1.0, 1.0, -0.5, 0.5, -0.2, 0.2,
                                                    0.0)]


class ReadFloor(unittest.TestCase):
    def check_every_mode(self, result, mu, s, supplies, lowest):
        for mode in model_fit.MODES:
            entry = result[f"read_{mode}"]
            with self.subTest(mode=mode):
                self.assertAlmostEqual(model_fit.model_mu(entry), mu, places=9)
                self.assertAlmostEqual(entry["s"] / s, 1.0, places=6)
                self.assertEqual(entry["supplies"], supplies)
                self.assertEqual(entry["lowest"], lowest)

    def params(self, result):
        mismatch = {f"write_{mode}": {"mu": 0.3, "s": 0.05} for mode in model_fit.MODES}
        mismatch.update(result)
        return model_fit.params_text("ff", ParameterFile.FITS, mismatch)

    def test_floor_where_the_cell_stops_holding(self):
        # the mean stays 8 sigma from zero down to 0.15 V, and every sweep loses its states
        # at 0.1 V, which also ends the first seed's probe
        vmins = spread(-0.03, 0.02, first=1.2)
        fake = FakeRead(vmins, hold=0.15)
        result = read_fit(fake)
        self.check_every_mode(result, 0.15, statistics.stdev(vmins), [0.15, 0.25], 0.1)
        entry = result["read_dep"]
        self.assertAlmostEqual(entry["mu"], -0.03, places=9)
        self.assertEqual(entry["floor"]["cause"], "the lowest supply at which every sample "
                         "holds its data (10 of 10 lose it at 0.1 V)")
        self.assertEqual(len(fake.calls), len(set(fake.calls)), "a deck ran twice")

        text = self.params(result)
        self.assertIn("// read dep: mu held at 0.15 V, the lowest supply at which every sample "
                      "holds its data (10 of 10 lose it at 0.1 V); the line through 0.15 and "
                      "0.25 V reaches zero at -0.03 V", text)
        self.assertEqual(text.count("// read "), 3)
        self.assertNotIn("// write ", text)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ff.svh")
            with open(path, "w") as handle:
                handle.write(text)
            values = model_fit.read_params_file(path)
            self.assertEqual(values["READ_NORMAL_MU"], 0.15)
            self.assertEqual(values["WRITE_NORMAL_MU"], 0.3)
            self.assertEqual(len(values), 2 + 15 + 12)
            self.assertEqual(len(model_bench.ber_lines(path)), 12)

    def test_floor_at_the_end_of_the_search(self):
        # the first seed sets the fit at 0.1 and 0.2 V, where the mean is still 3.7 sigma
        # from zero and every sample reads
        vmins = narrow(-0.08, 0.06)
        fake = FakeRead(vmins)
        result = read_fit(fake)
        self.check_every_mode(result, 0.1, statistics.stdev(vmins), [0.1, 0.2], 0.1)
        entry = result["read_normal"]
        self.assertAlmostEqual(entry["mu"], statistics.fmean(vmins), places=9)
        self.assertEqual(entry["floor"]["cause"], "the end of the search grid, where every "
                         "sample still reads and holds its data")
        self.assertIn("// read hs: mu held at 0.1 V, the end of the search grid, where every "
                      "sample still reads and holds its data;", self.params(result))

    def test_search_stops_within_three_sigma(self):
        # mean over sigma is 3.6 at 0.2 V and 1.8 at 0.15 V, where every sample still reads;
        # the fit moves down to 0.15 and 0.25 V
        vmins = spread(0.1, 0.025, first=1.5)
        fake = FakeRead(vmins)
        result = read_fit(fake)
        self.check_every_mode(result, 0.15, statistics.stdev(vmins), [0.15, 0.25], 0.15)
        entry = result["read_hs"]
        self.assertAlmostEqual(entry["mu"], 0.1, places=9)
        self.assertEqual(entry["floor"]["cause"], "where the mean is within 3 sigma of zero")
        self.assertEqual(min(vdd for _, vdd in fake.calls), 0.15)
        self.assertEqual(sorted(seed for seed, vdd in fake.calls if vdd == 0.15),
                         list(model_fit.FIT_SEEDS))

    def test_search_stops_where_a_sample_flips_when_read(self):
        # the weakest sample's margin is 9 mV at 0.2 V and -6 mV at 0.15 V, while the mean
        # stays 2.5 sigma from zero; the fit stays at 0.2 and 0.3 V
        vmins = narrow(-0.05, 0.17)
        fake = FakeRead(vmins)
        result = read_fit(fake)
        self.check_every_mode(result, 0.15, statistics.stdev(vmins), [0.2, 0.3], 0.15)
        self.assertEqual(result["read_normal"]["floor"]["cause"],
                         "where 1 of 10 samples flip when read")
        self.assertIn("// read normal: mu held at 0.15 V, where 1 of 10 samples flip when "
                      "read; the line through 0.2 and 0.3 V reaches zero at -0.028 V",
                      self.params(result))

    def test_linear_mu_inside_the_data_is_unchanged(self):
        # the line reaches zero at 0.27 V, above the fit's low supply of 0.25 V; the
        # dependable figure's zero at 0.22 V is searched, stops at 0.2 V where its margins
        # fall below zero, and is not lowered or held
        vmins = spread(0.27, 0.01)
        fake = FakeRead(vmins, slope=1000.0, shift={"snm_mv": -0.05})
        result = read_fit(fake)
        for mode in ("normal", "hs"):
            entry = result[f"read_{mode}"]
            with self.subTest(mode=mode):
                self.assertNotIn("floor", entry)
                self.assertEqual(entry["supplies"], [0.25, 0.35])
                self.assertEqual(entry["lowest"], 0.25)
                self.assertAlmostEqual(entry["mu"], 0.27, places=9)
                self.assertEqual((entry["mu"], entry["s"]),
                                 model_fit.normal_fit(0.25, entry["low"], 0.35, entry["high"]))
        entry = result["read_dep"]
        self.assertNotIn("floor", entry)
        self.assertAlmostEqual(model_fit.model_mu(entry), 0.22, places=9)
        self.assertEqual(entry["lowest"], 0.2)
        self.assertEqual(sorted({vdd for _, vdd in fake.calls}), [0.2, 0.25, 0.3, 0.35])
        text = self.params(result)
        self.assertNotIn("// read", text)
        self.assertIn("localparam real READ_HS_MU = 0.27;", text)
        self.assertIn("localparam real READ_DEP_MU = 0.22;", text)
        model_fit.check_floor(dict(result, **{f"write_{mode}": {"mu": 0.3, "s": 0.05,
                                                                 "lowest": 0.3}
                                              for mode in model_fit.MODES}))

    def test_crashed_deck_in_the_search_fails(self):
        fake = FakeRead(narrow(-0.05, 0.17), broken=(0.15,))
        with self.assertRaises(model_fit.FitError) as caught:
            read_fit(fake)
        self.assertIs(type(caught.exception), model_fit.FitError)


class FloorCheck(unittest.TestCase):
    def result(self):
        return {f"{operation}_{mode}": {"mu": 0.2, "s": 0.02, "lowest": 0.15,
                                        "supplies": [0.2, 0.3]}
                for operation in ("read", "write") for mode in model_fit.MODES}

    def test_mu_at_or_above_the_lowest_supply_passes(self):
        result = self.result()
        result["read_dep"] = {"mu": 0.15, "s": 0.02, "lowest": 0.15}
        result["write_hs"] = {"mu": 0.05, "s": 0.02, "lowest": 0.15,
                              "floor": {"supply": 0.2, "cause": "test"}}
        model_fit.check_floor(result)

    def test_mu_below_the_lowest_supply_fails_for_reads_and_writes(self):
        for name in ("read_normal", "write_dep"):
            for mu, floor in ((0.149, None), (0.05, {"supply": 0.1, "cause": "test"})):
                result = self.result()
                result[name] = {"mu": mu, "s": 0.02, "lowest": 0.15}
                if floor:
                    result[name]["floor"] = floor
                with self.subTest(name=name, mu=mu), \
                        self.assertRaises(model_fit.FitError) as caught:
                    model_fit.check_floor(result, "ff mismatch.json")
                self.assertIn(f"{name} mu", str(caught.exception))
                self.assertIn("ff mismatch.json", str(caught.exception))

    def test_missing_or_garbled_entries_fail(self):
        cases = {"no lowest": ("read_hs", "lowest", None), "text": ("write_normal", "mu", "0.2"),
                 "not finite": ("read_dep", "lowest", float("nan")),
                 "flag": ("write_hs", "s", True),
                 "floor without supply": ("read_normal", "floor", {"cause": "test"}),
                 "floor not a table": ("write_dep", "floor", 0.2)}
        for label, (name, key, value) in cases.items():
            result = self.result()
            if value is None:
                del result[name][key]
            else:
                result[name][key] = value
            with self.subTest(label), self.assertRaises(model_fit.FitError):
                model_fit.check_floor(result)
        result = self.result()
        del result["write_hs"]
        with self.assertRaises(model_fit.FitError):
            model_fit.check_floor(result)
        with self.assertRaises(model_fit.FitError):
            model_fit.check_floor([])

    def test_collect_writes_no_file_below_the_lowest_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = os.path.join(folder, "spec", "model_fit")
            os.makedirs(os.path.join(runs, "ff_sample_1"))
            os.makedirs(os.path.join(runs, "ff_sample_2"))
            with open(os.path.join(runs, "ff_sample_1", "stages.json"), "w") as handle:
                json.dump({"fits": ParameterFile.FITS}, handle)
            result = self.result()
            result["read_dep"]["mu"] = 0.094
            mismatch = os.path.join(runs, "ff_sample_2", "mismatch.json")
            with open(mismatch, "w") as handle:
                json.dump(result, handle)
            out = os.path.join(folder, "out")
            with self.assertRaises(model_fit.FitError) as caught:
                model_fit.collect(folder, out, ["ff"])
            self.assertIn("read_dep mu 0.094 V under 0.15 V", str(caught.exception))
            self.assertFalse(os.path.exists(os.path.join(out, "ff.svh")))

            with open(mismatch, "w") as handle:
                handle.write("{garbled")
            with self.assertRaises(model_fit.FitError):
                model_fit.collect(folder, out, ["ff"])

            result["read_dep"]["floor"] = {"supply": 0.15, "cause": "test"}
            with open(mismatch, "w") as handle:
                json.dump(result, handle)
            model_fit.collect(folder, out, ["ff"])
            with open(os.path.join(out, "ff.svh")) as handle:
                self.assertIn("READ_DEP_MU = 0.15;", handle.read())


class WriteVerdicts(unittest.TestCase):
    LOST = "wtp: ties off 0, row 2k+1 did not hold the first write\n"
    UNWRITTEN = "wtp: ties off 1, row 2k never flipped\n"

    def verdict(self, bench, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "deck.log")
            with open(path, "w") as handle:
                handle.write("Circuit: * model fit\n" + text + "ngspice-45 done\n")
            return model_fit.deck_failure(bench, path, "no figures")

    def test_lost_unwritten_and_plain(self):
        self.assertIsInstance(self.verdict("wtp", self.LOST), model_fit.DataLost)
        self.assertIsInstance(self.verdict("wtp", self.UNWRITTEN), model_fit.WriteFailed)
        self.assertIsInstance(self.verdict("wtp", self.LOST + self.UNWRITTEN),
                              model_fit.DataLost)
        self.assertIsInstance(self.verdict("wtp", self.UNWRITTEN + self.LOST),
                              model_fit.DataLost)
        for bench, text in (("wtp", "wtp_row0_tied_mv = 12\n"),
                            ("snm", "snm: case 0, bit 1 flipped oddly\n"),
                            ("wtp", "wtp: ties off 0, row 2k flipped oddly\n"),
                            ("offset", "snm: case 0, bit 1 never flipped\n")):
            with self.subTest(bench=bench, text=text):
                error = self.verdict(bench, text)
                self.assertIs(type(error), model_fit.FitError)

    def test_read_sweep_without_its_states_is_lost(self):
        for text in ("snm: case 1, bit 0 sweep did not start in its state\n",
                     "snm: case 2, bit 1 never flipped\n",
                     "snm: case 0, bit 1 never flipped\nsnm: case 1, bit 0 sweep did not start "
                     "in its state\n"):
            with self.subTest(text=text):
                self.assertIsInstance(self.verdict("snm", text), model_fit.DataLost)
        self.assertNotIsInstance(self.verdict("wtp", "snm: case 2, bit 1 never flipped\n"),
                                 model_fit.DataLost)

    def test_missing_log_is_a_plain_failure(self):
        error = model_fit.deck_failure("wtp", "/nonexistent/deck.log", "no figures")
        self.assertIs(type(error), model_fit.FitError)

    def test_failed_deck_runs_once(self):
        calls = []

        def fake(run, bench, seed, vdd):
            calls.append(vdd)
            raise model_fit.WriteFailed("not written")

        run = types.SimpleNamespace(figures={})
        with mock.patch.object(model_fit, "run_cell_deck", fake):
            for _ in range(2):
                with self.assertRaises(model_fit.WriteFailed):
                    model_fit.cell_figures(run, "wtp", 1001, 0.15)
        self.assertEqual(calls, [0.15])


if __name__ == "__main__":
    unittest.main()
