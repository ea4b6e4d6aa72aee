"""Tests of the bench sequences and of the array's initial-state rule."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import array_state  # noqa: E402
import stimulus  # noqa: E402


def transitions(seq, pin):
    return [t for t, _ in seq.levels[pin][1:]]


class ArrayState(unittest.TestCase):
    def test_pair_rule(self):
        self.assertEqual(array_state.cell_nodes(0, 1), (1, 0))
        self.assertEqual(array_state.cell_nodes(1, 1), (0, 1))
        self.assertEqual(array_state.cell_nodes(6, 0), (0, 1))
        self.assertEqual(array_state.cell_nodes(7, 0), (1, 0))

    def test_ties_join_equal_nodes(self):
        for pattern in ("checkerboard", "inverse", "zeros", "ones"):
            levels = dict(array_state.node_levels("xarr", array_state.words_for(pattern)))
            for pair in range(8):
                for column in range(16):
                    q_even, x_even = array_state.node_names("xarr", 2 * pair, column)
                    q_odd, x_odd = array_state.node_names("xarr", 2 * pair + 1, column)
                    self.assertEqual(levels[q_even], levels[x_odd])
                    self.assertEqual(levels[q_odd], levels[x_even])
                    self.assertNotEqual(levels[q_even], levels[x_even])

    def test_checkerboard_holds_both_polarities(self):
        levels = array_state.node_levels("xarr", array_state.words_for("checkerboard"))
        q_levels = [level for name, level in levels if name.endswith(".q")]
        self.assertEqual(sum(q_levels), 128)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            array_state.cell_nodes(0, 2)
        with self.assertRaises(ValueError):
            array_state.node_levels("xarr", [0] * 15)
        with self.assertRaises(ValueError):
            array_state.words_for("stripes")

    def test_ic_lines(self):
        deck = array_state.ic_deck("xarr", array_state.words_for("ones"))
        self.assertIn(".ic v(xarr.xr0c0.q)={vdd}", deck)
        self.assertIn(".ic v(xarr.qb1_0)={vdd}", deck)
        self.assertIn(".ic v(xarr.xr1c0.q)=0", deck)
        self.assertEqual(deck.count(".ic"), 512)


class Sequences(unittest.TestCase):
    def test_reads_expect_what_was_written(self):
        seq = stimulus.pattern(0)
        q_checks = [value for _, signal, value in seq.checks if signal == "q"]
        self.assertIn(0xAAAA, q_checks)
        self.assertIn(0x5555, q_checks)
        self.assertEqual(len(seq.rising_edges), 64)

    def test_dependable_reads_the_odd_row_and_reads_back_both(self):
        seq = stimulus.pattern(2)
        self.assertEqual(len(seq.rising_edges), 48)
        last_words = [value for _, signal, value in seq.checks if signal == "q"][-16:]
        self.assertEqual(last_words[0], last_words[1])
        self.assertNotEqual(last_words[1], last_words[2])

    def test_flags_follow_the_14t_writes(self):
        seq = stimulus.cycle(1)
        ctrlb = [value for _, signal, value in seq.checks if signal == "ctrlb"]
        self.assertEqual(ctrlb[0], 0xFE)
        self.assertEqual(ctrlb[1], 0xFC)
        self.assertEqual(ctrlb[-1], 0xFF)

    def test_read_of_unwritten_word_fails(self):
        seq = stimulus.Sequence(0, clk_high_ns=5.0)
        with self.assertRaises(ValueError):
            seq.read(3)

    def test_split_pair_read_fails(self):
        seq = stimulus.Sequence(0, clk_high_ns=5.0)
        seq.write(0, 0x1234)
        seq.write(1, 0x4321)
        seq.set_mode(1, 1)
        with self.assertRaises(ValueError):
            seq.read(0)

    def test_energy_reads_toggle_every_bit_in_every_mode(self):
        for mode in (0, 1, 2):
            seq = stimulus.energy(mode)
            windows = [start for start, _ in seq.energy_windows]
            self.assertEqual(len(windows), 4)
            words = {t: value for t, signal, value in seq.checks if signal == "q"}
            before = [words[edge - stimulus.SAMPLE_BEFORE_NS] for edge in windows]
            after = [words[edge + stimulus.PERIOD_NS - stimulus.SAMPLE_BEFORE_NS]
                     for edge in windows]
            for old, new in zip(before, after):
                self.assertEqual(old ^ new, 0xFFFF, f"mode {mode}")
            for pin in ("a0", "a1", "a2", "a3"):
                changes = transitions(seq, pin)
                for edge in windows:
                    self.assertTrue(any(0 < edge - change < stimulus.PERIOD_NS
                                        for change in changes), f"{pin}, mode {mode}")
            self.assertEqual((seq.ctrl, seq.hsm), {0: (0, 0), 1: (1, 1), 2: (1, 0)}[mode])

    def test_no_clock_edge_near_a_mode_change(self):
        for build in (stimulus.pattern, stimulus.cycle, stimulus.energy):
            for mode in (0, 1, 2):
                seq = build(mode)
                for change in transitions(seq, "ctrl") + transitions(seq, "hsm"):
                    for edge in seq.rising_edges:
                        self.assertGreaterEqual(abs(edge - change), stimulus.PERIOD_NS - 1e-9)

    def test_inputs_settle_before_each_edge(self):
        seq = stimulus.cycle(2)
        for pin in ["a0", "a1", "d0", "we"]:
            for change in transitions(seq, pin):
                for edge in seq.rising_edges:
                    self.assertFalse(0 <= edge - change < 2.0, f"{pin} at {change} ns")

    def test_files_are_written(self):
        with tempfile.TemporaryDirectory() as folder:
            stimulus.main(folder)
            names = sorted(os.listdir(folder))
            self.assertIn("pattern_mode2.sp", names)
            self.assertIn("cycle_mode0.exp", names)
            with open(os.path.join(folder, "access_mode0.exp")) as handle:
                text = handle.read()
            self.assertIn("access", text)


class CommittedStimuli(unittest.TestCase):
    def test_committed_initial_states_match_the_rule(self):
        cases = {"bitline_checkerboard.ic": ("", "0-1:0-15,2-15:0"),
                 "column_checkerboard.ic": ("", "0-15:0"),
                 "array_checkerboard.ic": ("xarr", None)}
        words = array_state.words_for("checkerboard")
        for name, (prefix, cells) in cases.items():
            expected = array_state.ic_deck(prefix, words,
                                           array_state.parse_cells(cells) if cells else None)
            with open(os.path.join(ROOT, "bench", "stim", name)) as handle:
                self.assertEqual(handle.read(), expected, name)

    def test_committed_array_matches_its_generator(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_array.py"),
                                 "--check"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_committed_files_match_the_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            stimulus.main(folder)
            for name in os.listdir(folder):
                with open(os.path.join(folder, name)) as fresh, \
                        open(os.path.join(ROOT, "bench", "stim", name)) as committed:
                    self.assertEqual(fresh.read(), committed.read(), name)


if __name__ == "__main__":
    unittest.main()
