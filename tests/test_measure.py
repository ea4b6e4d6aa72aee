"""Known-answer tests of the bench figures in tools/measure.py."""

import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import array_state  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def ramp(t, t0, width, low, high):
    """A straight edge from low to high that starts at t0."""
    if t <= t0:
        return low
    if t >= t0 + width:
        return high
    return low + (high - low) * (t - t0) / width


def grid(stop, step=10e-12):
    return [i * step for i in range(int(round(stop / step)) + 1)]


def word_waves(time, events, template, width):
    """Columns for a bus that takes each (time, word) of events with 20 ps edges."""
    columns = {}
    for bit in range(width):
        values = []
        for t in time:
            level = 0
            for t_event, word in events:
                if t >= t_event:
                    level = (word >> bit) & 1
            values.append(level)
        smooth = []
        for index, t in enumerate(time):
            smooth.append(VDD * values[index])
        columns[template.format(bit=bit)] = smooth
    return columns


def macro_table(stop, clock_edges, q_events, ctrlb_events=(), current=0.0):
    time = grid(stop)
    table = {"time": time, "v(vdd)": [VDD] * len(time)}
    table["v(clk)"] = [max([ramp(t, edge, 100e-12, 0, VDD) - ramp(t, edge + 5e-9, 100e-12, 0, VDD)
                            for edge in clock_edges] + [0.0]) for t in time]
    table.update(word_waves(time, q_events, "v(q{bit})", 16))
    table.update(word_waves(time, list(ctrlb_events) or [(0.0, 0xFF)], "v(xdut.ctrlb{bit})", 8))
    table["i(vdut)"] = [-current] * len(time)
    return table


def expectations(checks=(), access=(), energy=(), end=20e-9):
    return {"check": list(checks), "access": list(access), "energy": list(energy), "end": [end]}


class TableReading(unittest.TestCase):
    def test_reads_a_wrdata_table(self):
        table = measure.read_table(os.path.join(CASES, "wrdata_small.txt"))
        self.assertEqual(list(table), ["time", "v(a)", "i(vdd)"])
        self.assertAlmostEqual(table["v(a)"][2], 0.6)

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "no_such_table.txt"))

    def test_garbled_table_fails(self):
        for name in ("wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_empty.txt"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name))

    def test_missing_vector_fails(self):
        table = measure.read_table(os.path.join(CASES, "wrdata_small.txt"))
        with self.assertRaises(measure.MeasureError):
            measure.column(table, "v(q0)")

    def test_extracted_inner_node_is_found_by_its_flat_name(self):
        table = {"v(xarr.xr0c0_q)": [1.0], "v(xarr.qb0_0)": [0.0]}
        self.assertEqual(measure.column(table, "v(xarr.xr0c0.q)"), [1.0])
        self.assertEqual(measure.column(table, "v(xarr.qb0_0)"), [0.0])
        with self.assertRaises(measure.MeasureError):
            measure.column(table, "v(xarr.xr0c1.q)")

    def test_schematic_name_comes_first(self):
        table = {"v(xarr.xr0c0.q)": [0.0], "v(xarr.xr0c0_q)": [1.0]}
        self.assertEqual(measure.column(table, "v(xarr.xr0c0.q)"), [0.0])

    def test_garbled_expectations_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_expectations(os.path.join(CASES, "expect_garbled.exp"))
        with self.assertRaises(measure.MeasureError):
            measure.read_expectations(os.path.join(CASES, "no_such.exp"))


class Interpolation(unittest.TestCase):
    def test_value_and_crossing(self):
        time = [0.0, 1e-9, 2e-9]
        values = [0.0, 1.0, 0.0]
        self.assertAlmostEqual(measure.value_at(time, values, 0.25e-9), 0.25)
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, "rise"), 0.5e-9)
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, "fall"), 1.5e-9)
        self.assertIsNone(measure.crossing(time, values, 0.5, "rise", after=0.6e-9))
        with self.assertRaises(measure.MeasureError):
            measure.value_at(time, values, 3e-9)


class Readback(unittest.TestCase):
    def test_correct_word_has_no_errors(self):
        table = macro_table(20e-9, [1e-9], [(2e-9, 0xA5C3)])
        errors = measure.readback_errors(table, expectations([(10e-9, "q", 0xA5C3)]))
        self.assertEqual(errors, [])

    def test_each_wrong_bit_counts(self):
        table = macro_table(20e-9, [1e-9], [(2e-9, 0xA5C3)])
        errors = measure.readback_errors(table, expectations([(10e-9, "q", 0xA5C0)]))
        self.assertEqual(len(errors), 2)
        self.assertEqual({name for _, name, _, _ in errors}, {"v(q0)", "v(q1)"})

    def test_inverse_word_is_all_wrong(self):
        table = macro_table(20e-9, [1e-9], [(2e-9, 0xA5C3)])
        errors = measure.readback_errors(table, expectations([(10e-9, "q", 0x5A3C)]))
        self.assertEqual(len(errors), 16)

    def test_level_between_rails_is_an_error(self):
        table = macro_table(20e-9, [1e-9], [(2e-9, 0xFFFF)])
        table["v(q3)"] = [0.5 * VDD] * len(table["time"])
        errors = measure.readback_errors(table, expectations([(10e-9, "q", 0xFFFF)]))
        self.assertEqual([(name, level) for _, name, _, level in errors], [("v(q3)", None)])

    def test_ctrlb_is_checked(self):
        table = macro_table(20e-9, [1e-9], [(2e-9, 0)], ctrlb_events=[(0.0, 0xFF), (3e-9, 0xFE)])
        self.assertEqual(measure.readback_errors(
            table, expectations([(10e-9, "ctrlb", 0xFE)])), [])
        self.assertEqual(len(measure.readback_errors(
            table, expectations([(10e-9, "ctrlb", 0xFF)]))), 1)

    def test_run_that_stopped_early_fails(self):
        table = macro_table(20e-9, [1e-9], [(2e-9, 0)])
        with self.assertRaises(measure.MeasureError):
            measure.readback_errors(table, expectations([(10e-9, "q", 0)], end=30e-9))


class AccessTime(unittest.TestCase):
    def table_with_bits(self, delays, word):
        """Q moves from the inverse of word to word; bit i lands delays[i] after the clock."""
        time = grid(20e-9)
        edge = 2e-9
        table = macro_table(20e-9, [edge], [(0.0, ~word & 0xFFFF)])
        clock_half = edge + 50e-12
        for bit in range(16):
            high = (word >> bit) & 1
            start = clock_half + delays[bit] - 10e-12
            table[f"v(q{bit})"] = [ramp(t, start, 20e-12, 0, VDD) if high
                                   else ramp(t, start, 20e-12, VDD, 0) for t in time]
        return table, edge

    def test_worst_bit_in_either_order(self):
        delays = [1.0e-9] * 16
        for slow_bit in (0, 15):
            delays_case = list(delays)
            delays_case[slow_bit] = 2.5e-9
            table, edge = self.table_with_bits(delays_case, 0xFFFF)
            worst = measure.access_time(table, expectations(access=[(edge, "q", 0xFFFF)]))
            self.assertAlmostEqual(worst, 2.5e-9, delta=2e-12)

    def test_falling_bits_are_timed(self):
        table, edge = self.table_with_bits([1.2e-9] * 16, 0x0000)
        worst = measure.access_time(table, expectations(access=[(edge, "q", 0x0000)]))
        self.assertAlmostEqual(worst, 1.2e-9, delta=2e-12)

    def test_worst_over_reads_in_both_orders(self):
        fast, edge = self.table_with_bits([1.0e-9] * 16, 0xFFFF)
        slow, _ = self.table_with_bits([2.0e-9] * 16, 0xFFFF)
        for first, second in ((fast, slow), (slow, fast)):
            worst = max(measure.access_time(first, expectations(access=[(edge, "q", 0xFFFF)])),
                        measure.access_time(second, expectations(access=[(edge, "q", 0xFFFF)])))
            self.assertAlmostEqual(worst, 2.0e-9, delta=2e-12)

    def test_wrong_edge_fails(self):
        table, edge = self.table_with_bits([1.0e-9] * 16, 0xFFFF)
        with self.assertRaises(measure.MeasureError):
            measure.access_time(table, expectations(access=[(edge, "q", 0x0000)]))


class Energy(unittest.TestCase):
    def test_known_energy(self):
        # 1 mA from 1.2 V for a 10 ns window is 12 pJ
        table = macro_table(30e-9, [], [(0.0, 0)], current=1e-3)
        energy = measure.read_energy(table, expectations(energy=[(5e-9, 15e-9)]))
        self.assertAlmostEqual(energy, 12e-12, delta=1e-15)

    def test_mean_of_unequal_windows_in_both_orders(self):
        table = macro_table(30e-9, [], [(0.0, 0)], current=1e-3)
        table["i(vdut)"] = [-2e-3 if t >= 15e-9 else -1e-3 for t in table["time"]]
        for windows in ([(2e-9, 12e-9), (18e-9, 28e-9)], [(18e-9, 28e-9), (2e-9, 12e-9)]):
            energy = measure.read_energy(table, expectations(energy=windows))
            self.assertAlmostEqual(energy, 18e-12, delta=1e-14)

    def test_sign_of_current(self):
        table = macro_table(30e-9, [], [(0.0, 0)], current=-1e-3)
        energy = measure.read_energy(table, expectations(energy=[(5e-9, 15e-9)]))
        self.assertLess(energy, 0)

    def test_window_outside_run_fails(self):
        table = macro_table(30e-9, [], [(0.0, 0)], current=1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.read_energy(table, expectations(energy=[(25e-9, 35e-9)]))


class Bitline(unittest.TestCase):
    def table(self, wl_a_start, wl_b_start, split_rate, edge=40e-12):
        time = grid(5e-9, 1e-12)
        later = max(wl_a_start, wl_b_start) + edge / 2
        return {"time": time,
                "v(wla)": [ramp(t, wl_a_start, edge, 0, VDD) for t in time],
                "v(wlb)": [ramp(t, wl_b_start, edge, 0, VDD) for t in time],
                "v(bl)": [VDD] * len(time),
                "v(blb)": [VDD - max(0.0, (t - later) * split_rate) for t in time]}

    def test_delay_from_the_later_wordline(self):
        # 100 mV at 1 mV/ps is 100 ps after the later wordline's mid point
        for a, b in ((1e-9, 1.2e-9), (1.2e-9, 1e-9)):
            table = self.table(a, b, 1e9)
            delay, edge = measure.bitline_delay(table, ["v(wla)", "v(wlb)"], "v(bl)", "v(blb)",
                                                VDD, after=0)
            self.assertAlmostEqual(delay, 100e-12, delta=1.5e-12)
            self.assertAlmostEqual(edge, 0.4 * 40e-12, delta=1.5e-12)

    def test_speedup(self):
        self.assertAlmostEqual(measure.speedup_pct(100e-12, 60e-12), 40.0)
        self.assertAlmostEqual(measure.speedup_pct(100e-12, 200e-12), -100.0)
        with self.assertRaises(measure.MeasureError):
            measure.speedup_pct(0, 1e-12)

    def test_no_split_fails(self):
        table = self.table(1e-9, 1e-9, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.bitline_delay(table, ["v(wla)"], "v(bl)", "v(blb)", VDD, after=0)


class BitlineFigures(unittest.TestCase):
    def table(self, hs_rate, raise_both=True):
        time = grid(14e-9, 1e-12)
        wlen = [ramp(t, 2.3e-9, 50e-12, 0, VDD) - ramp(t, 3.3e-9, 50e-12, 0, VDD)
                + ramp(t, 7.3e-9, 50e-12, 0, VDD) - ramp(t, 8.0e-9, 50e-12, 0, VDD)
                + ramp(t, 11.3e-9, 50e-12, 0, VDD) - ramp(t, 12.3e-9, 50e-12, 0, VDD)
                for t in time]
        wla = [ramp(t, 2.4e-9, 20e-12, 0, VDD) - ramp(t, 3.4e-9, 20e-12, 0, VDD)
               + ramp(t, 7.4e-9, 20e-12, 0, VDD) - ramp(t, 8.1e-9, 20e-12, 0, VDD)
               + (ramp(t, 11.4e-9, 20e-12, 0, VDD) - ramp(t, 12.4e-9, 20e-12, 0, VDD)
                  if raise_both else 0.0) for t in time]
        wlb = [ramp(t, 7.4e-9, 20e-12, 0, VDD) - ramp(t, 8.1e-9, 20e-12, 0, VDD)
               + ramp(t, 11.4e-9, 20e-12, 0, VDD) - ramp(t, 12.4e-9, 20e-12, 0, VDD)
               for t in time]

        def bitline(t):
            if 2.41e-9 <= t < 3.5e-9:
                return VDD - (t - 2.41e-9) * 1e9        # 100 mV in 100 ps
            if 11.41e-9 <= t < 12.5e-9:
                return VDD - (t - 11.41e-9) * hs_rate
            return VDD
        return {"time": time, "v(vdd)": [VDD] * len(time), "v(wlen)": wlen, "v(wla0)": wla,
                "v(wlb0)": wlb, "v(bl0)": [bitline(t) for t in time], "v(blb0)": [VDD] * len(time)}

    def test_speedup_known_answer(self):
        figures = dict(measure.bitline_figures(self.table(hs_rate=2e9)))
        self.assertAlmostEqual(figures["t_normal_ps"], 100.0, delta=2.0)
        self.assertAlmostEqual(figures["t_hs_ps"], 50.0, delta=2.0)
        self.assertAlmostEqual(figures["speedup_pct"], 50.0, delta=2.0)
        self.assertAlmostEqual(figures["wl_edge_hs_ps"], 8.0, delta=1.5)

    def test_slower_high_speed_read_is_negative(self):
        figures = dict(measure.bitline_figures(self.table(hs_rate=0.5e9)))
        self.assertAlmostEqual(figures["speedup_pct"], -100.0, delta=4.0)

    def test_one_wordline_is_timed_from_the_one_that_rose(self):
        figures = dict(measure.bitline_figures(self.table(hs_rate=1e9, raise_both=False)))
        self.assertAlmostEqual(figures["speedup_pct"], 0.0, delta=3.0)

    def test_missing_pulse_fails(self):
        table = self.table(hs_rate=2e9)
        table["v(wlen)"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.bitline_figures(table)


class ArrayBitline(unittest.TestCase):
    # checkerboard row 0 holds 0 in column 0 and 1 in column 15
    FALLING = {0: ("v(bl0)", "v(blb0)"), 15: ("v(blb15)", "v(bl15)")}
    EDGE = 20e-12

    def table(self, hs_rates=None, both_wordlines=True, ties_on=True):
        """Bitlines fall from the later wordline's mid point, at 1 mV/ps in the normal read."""
        hs_rates = hs_rates or {0: 2e9, 15: 2e9}
        time = grid(2.8e-9, 1e-12)

        def pulse(t, start, stop=None):
            fall = ramp(t, stop, self.EDGE, 0, VDD) if stop else 0.0
            return ramp(t, start, self.EDGE, 0, VDD) - fall

        table = {"time": time, "v(vdd)": [VDD] * len(time),
                 "v(pchb)": [pulse(t, 0.3e-9, 1.3e-9) + pulse(t, 2.0e-9) for t in time],
                 "v(ctrlb0)": [ramp(t, 1.5e-9, self.EDGE, VDD, 0) if ties_on else VDD
                               for t in time],
                 "v(wla0)": [pulse(t, 0.5e-9, 1.1e-9) + pulse(t, 2.2e-9) for t in time],
                 "v(wlb0)": [pulse(t, 2.2e-9) if both_wordlines else 0.0 for t in time]}
        for col, (falling, staying) in self.FALLING.items():
            reads = ((0.5e-9 + self.EDGE / 2, 1.3e-9, 1e9),
                     (2.2e-9 + self.EDGE / 2, 2.8e-9, hs_rates[col]))
            values = []
            for t in time:
                value = VDD
                for start, stop, rate in reads:
                    if start <= t < stop:
                        value = max(0.0, VDD - (t - start) * rate)
                values.append(value)
            table[falling] = values
            table[staying] = [VDD] * len(time)
        return table

    def test_known_answer(self):
        figures = dict(measure.array_bitline_figures(self.table()))
        self.assertAlmostEqual(figures["t_normal_col0_ps"], 100.0, delta=1.5)
        self.assertAlmostEqual(figures["t_hs_col15_ps"], 50.0, delta=1.5)
        self.assertAlmostEqual(figures["wl_edge_hs_col0_ps"], 8.0, delta=1.5)
        self.assertAlmostEqual(figures["speedup_pct"], 50.0, delta=2.0)

    def test_worse_column_in_both_orders(self):
        # 100 mV at 1.6 mV/ps is 62.5 ps, a speedup of 37.5 %
        for slow, fast in ((0, 15), (15, 0)):
            figures = dict(measure.array_bitline_figures(self.table({slow: 1.6e9, fast: 2e9})))
            self.assertAlmostEqual(figures["speedup_pct"], 37.5, delta=2.0)
            self.assertAlmostEqual(figures[f"speedup_col{slow}_pct"], 37.5, delta=2.0)
            self.assertAlmostEqual(figures[f"speedup_col{fast}_pct"], 50.0, delta=2.0)

    def test_broken_sequence_fails(self):
        for case in ({"both_wordlines": False}, {"ties_on": False}):
            with self.subTest(**case), self.assertRaises(measure.MeasureError):
                measure.array_bitline_figures(self.table(**case))

    def test_unequal_start_fails(self):
        table = self.table()
        table["v(blb0)"] = [VDD - 0.02] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.array_bitline_figures(table)

    def test_wrong_bit_fails(self):
        table = self.table()
        table["v(bl15)"], table["v(blb15)"] = table["v(blb15)"], table["v(bl15)"]
        with self.assertRaises(measure.MeasureError):
            measure.array_bitline_figures(table)

    def test_missing_bitline_fails(self):
        table = self.table()
        del table["v(blb15)"]
        with self.assertRaises(measure.MeasureError):
            measure.array_bitline_figures(table)

    def run_files(self, log_text, table=None):
        with tempfile.TemporaryDirectory() as folder:
            table_path = os.path.join(folder, "array_bitline.txt")
            with open(table_path, "w") as handle:
                names = list(table)
                handle.write(" ".join(names) + "\n")
                for row in zip(*(table[name] for name in names)):
                    handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")
            if log_text is not None:
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write(log_text)
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                code = measure.main(["array_bitline", "--table", table_path])
        return code, out.getvalue()

    def test_command_line_known_answer(self):
        code, out = self.run_files("No. of Data Rows : 2801\n", self.table())
        self.assertEqual(code, 0)
        self.assertIn("speedup_pct = 50", out)

    def test_initial_state_on_no_node_or_no_log_fails(self):
        warning = "Warning : IC on non-existent node - xarr.xr0c0.q, ignored\n"
        for log_text in (warning, None):
            code, out = self.run_files(log_text, self.table())
            self.assertEqual(code, 1)
            self.assertEqual(out, "")

    def test_garbled_table_fails(self):
        out = io.StringIO()
        with redirect_stdout(out), redirect_stderr(io.StringIO()):
            code = measure.main(["array_bitline", "--table",
                                 os.path.join(CASES, "wrdata_garbled.txt"),
                                 "--log", os.path.join(CASES, "snm_run.log")])
        self.assertEqual(code, 1)
        self.assertEqual(out.getvalue(), "")


class Leakage(unittest.TestCase):
    def leakage_table(self, flip=None):
        time = grid(20e-9, 1e-9)
        table = {"time": time, "v(vdd)": [VDD] * len(time)}
        currents = {"i(varray)": 256e-9, "i(vprecharge)": 32e-9, "i(vsenseamp)": 16e-9,
                    "i(vwdriver)": 16e-9, "i(vrowdec)": 5e-9, "i(vctrl)": 7e-9}
        for name, current in currents.items():
            table[name] = [-current] * len(time)
        levels = array_state.node_levels("xarr", array_state.words_for("checkerboard"))
        for name, level in levels:
            if name == flip:
                level = 1 - level
            table[f"v({name})"] = [VDD * level] * len(time)
        for bit in range(16):
            level = bit % 2 if f"q{bit}" != flip else 1 - bit % 2
            table[f"v(q{bit})"] = [VDD * level] * len(time)
        return table

    def test_known_leakage_per_bit(self):
        figures = dict(measure.leakage_figures(self.leakage_table()))
        self.assertAlmostEqual(figures["leak_per_bit_na"], 320 / 128, delta=1e-6)
        self.assertAlmostEqual(figures["leak_columns_na"], 64.0, delta=1e-6)
        self.assertAlmostEqual(figures["leak_periphery_na"], 12.0, delta=1e-6)

    def test_split_pair_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.leakage_figures(self.leakage_table(flip="xarr.qb5_3"))

    def test_output_latch_out_of_its_state_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.leakage_figures(self.leakage_table(flip="q6"))

    def test_missing_node_fails(self):
        table = self.leakage_table()
        del table["v(xarr.xr15c15.q)"]
        with self.assertRaises(measure.MeasureError):
            measure.leakage_figures(table)

    def test_known_leakage(self):
        time = grid(10e-9)
        table = {"time": time, "i(va)": [-256e-9] * len(time), "i(vb)": [-64e-9] * len(time)}
        per_bit, parts = measure.leakage_per_bit(table, ["i(va)", "i(vb)"], 128, 2e-9, 8e-9)
        self.assertAlmostEqual(per_bit, 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(parts["i(vb)"], 64e-9, delta=1e-15)


class ColumnFlips(unittest.TestCase):
    def table(self, dip_row=None, dip=0.0, flip_row=None):
        time = grid(10e-9, 1e-9)
        table = {"time": time, "v(vdd)": [0.95] * len(time)}
        cells = {(row, 0) for row in range(16)}
        levels = array_state.node_levels("", array_state.words_for("checkerboard"), cells)
        for name, level in levels:
            row = int(name.split("c")[0][2:]) if name.startswith("xr") else int(name[2:].split("_")[0])
            values = [0.95 * level] * len(time)
            if row == dip_row and level:
                values[5] = 0.95 - dip
            if row == flip_row:
                values[-1] = 0.95 * (1 - level)
            table[f"v({name})"] = values
        return table

    def test_clean_column(self):
        figures = dict(measure.column_figures(self.table()))
        self.assertEqual(figures["read_flips"], 0)
        self.assertAlmostEqual(figures["node_margin_mv"], 950.0, delta=1e-6)

    def test_smallest_split_in_either_row(self):
        for row in (0, 15):
            figures = dict(measure.column_figures(self.table(dip_row=row, dip=0.6)))
            self.assertAlmostEqual(figures["node_margin_mv"], 350.0, delta=1e-6)

    def test_flip_counts_and_margin_goes_negative(self):
        figures = dict(measure.column_figures(self.table(flip_row=7)))
        self.assertEqual(figures["read_flips"], 1)
        self.assertAlmostEqual(figures["node_margin_mv"], -950.0, delta=1e-6)

    def test_missing_cell_fails(self):
        table = self.table()
        del table["v(qb3_0)"]
        with self.assertRaises(measure.MeasureError):
            measure.column_figures(table)


class CellMargins(unittest.TestCase):
    def test_snm_takes_the_smaller_lobe_in_both_orders(self):
        for one, zero in ((180.0, 150.0), (150.0, 180.0)):
            figures = dict(measure.snm_figures({
                "snm_bit1_ties_on_mv": one, "snm_bit0_ties_on_mv": zero,
                "snm_bit1_ties_off_mv": one - 40, "snm_bit0_ties_off_mv": zero - 40,
                "snm_bit1_hs_mv": one - 20, "snm_bit0_hs_mv": zero - 20}))
            self.assertEqual(figures["snm_mv"], 150.0)
            self.assertEqual(figures["snm_ties_off_mv"], 110.0)
            self.assertEqual(figures["snm_hs_mv"], 130.0)

    def test_wtp_takes_the_lower_row_and_the_lower_case_in_both_orders(self):
        for tied, untied in ((340.0, 320.0), (320.0, 340.0)):
            figures = dict(measure.wtp_figures({
                "wtp_row0_tied_mv": tied, "wtp_row1_tied_mv": tied + 5,
                "wtp_row0_untied_mv": untied + 7, "wtp_row1_untied_mv": untied}))
            self.assertEqual(figures["wtp_tied_mv"], tied)
            self.assertEqual(figures["wtp_untied_mv"], untied)
            self.assertEqual(figures["wtp_mv"], 320.0)

    def test_log_values(self):
        values = measure.logged_values(os.path.join(CASES, "snm_run.log"),
                                       measure.LOGGED["snm"][0])
        self.assertEqual(values["snm_bit0_ties_on_mv"], 150.25)
        self.assertEqual(dict(measure.snm_figures(values))["snm_mv"], 150.25)
        self.assertEqual(dict(measure.snm_figures(values))["snm_hs_mv"], 160.5)

    def test_missing_or_garbled_log_fails(self):
        for name in ("snm_run_missing.log", "snm_run_garbled.log", "no_such.log"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.logged_values(os.path.join(CASES, name), measure.LOGGED["snm"][0])

    def test_value_printed_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write("wtp_row0_tied_mv = 1\nwtp_row0_tied_mv = 2\n")
            with self.assertRaises(measure.MeasureError):
                measure.logged_values(path, ["wtp_row0_tied_mv"])


class CommandLine(unittest.TestCase):
    def run_main(self, *args, env=None):
        out, err = io.StringIO(), io.StringIO()
        saved = dict(os.environ)
        os.environ.update(env or {})
        try:
            with redirect_stdout(out), redirect_stderr(err):
                code = measure.main(list(args))
        finally:
            os.environ.clear()
            os.environ.update(saved)
        return code, out.getvalue(), err.getvalue()

    def test_pattern_case_counts_errors(self):
        code, out, _ = self.run_main("pattern", "--table", os.path.join(CASES, "macro_one_miss.txt"),
                                     "--expect", os.path.join(CASES, "macro_one_miss.exp"))
        self.assertEqual(code, 0)
        self.assertIn("errors = 1", out)

    def test_missing_run_folder_fails(self):
        code, out, err = self.run_main("pattern", env={"SIGNOFF_DIR": "/nonexistent/run"})
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_mode_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            env = {"SIGNOFF_DIR": folder}
            os.environ.pop("SIGNOFF_MODE", None)
            code, out, _ = self.run_main("cycle", "--table",
                                         os.path.join(CASES, "macro_one_miss.txt"), env=env)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_script_exits_nonzero_on_garbled_table(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py"),
                                 "pattern", "--table", os.path.join(CASES, "wrdata_garbled.txt"),
                                 "--expect", os.path.join(CASES, "macro_one_miss.exp")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
