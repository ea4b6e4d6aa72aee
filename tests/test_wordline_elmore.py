"""Tests of the wordline's Elmore delay."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import wordline_elmore as elmore  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "wordline_elmore.py")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          timeout=60)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


class Moments(unittest.TestCase):
    def test_chain_known_answer(self):
        # N equal sections driven at one end: the far node sees R C N (N + 1) / 2
        network = elmore.Network("driver")
        previous = "driver"
        for i in range(10):
            network.resistor(previous, f"n{i}", 100.0)
            network.cap(f"n{i}", 1e-15)
            previous = f"n{i}"
        moments = network.moments()
        self.assertAlmostEqual(moments["n9"], 100.0 * 1e-15 * 55, delta=1e-18)
        self.assertAlmostEqual(moments["n0"], 100.0 * 1e-15 * 10, delta=1e-18)

    def test_parallel_paths_halve(self):
        network = elmore.Network("driver")
        network.resistor("driver", "end", 1000.0)
        network.resistor("driver", "end", 1000.0)
        network.cap("end", 2e-15)
        self.assertAlmostEqual(network.moments()["end"], 1e-12, delta=1e-18)

    def test_floating_node_fails(self):
        network = elmore.Network("driver")
        network.resistor("driver", "a", 10.0)
        network.resistor("b", "c", 10.0)
        network.cap("c", 1e-15)
        with self.assertRaises(elmore.ElmoreError):
            network.moments()


class Wordline(unittest.TestCase):
    def test_strap_cuts_the_delay(self):
        poly = elmore.wordline(0.5e-15, 6e-15, strapped=False)
        strapped = elmore.wordline(0.5e-15, 6e-15, strapped=True)
        name, before = elmore.worst_gate(poly)
        self.assertEqual(name, "gate31")
        after_name, after = elmore.worst_gate(strapped)
        self.assertNotEqual(after_name, "gate31")
        self.assertLess(after, before / 5)

    def test_unstrapped_matches_hand_estimate(self):
        # 49.6 um of 0.13 um poly (2.67 kohm) under 14 fF spread along it: about R C / 2
        _, before = elmore.worst_gate(elmore.wordline(0.5e-15, 6e-15, strapped=False))
        self.assertGreater(before, 14e-12)
        self.assertLess(before, 24e-12)

    def test_more_load_is_slower(self):
        _, light = elmore.worst_gate(elmore.wordline(0.5e-15, 6e-15))
        _, heavy = elmore.worst_gate(elmore.wordline(1.0e-15, 6e-15))
        self.assertGreater(heavy, 1.5 * light)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def netlist(self, text):
        path = os.path.join(self.folder.name, "array.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_reads_the_wire_capacitance(self):
        path = self.netlist("* test\nC1 WLA0 VSS 4.5f\nC2 BL0 WLA0 500a\nC3 BL0 VSS 9f\n")
        result = run("--cell-load-ff", "0.5", "--extracted", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(printed(result)["wire_ff"]), 5.0, places=3)

    def test_missing_net_fails(self):
        path = self.netlist("* test\nC1 WLA1 VSS 4.5f\n")
        self.assertNotEqual(run("--cell-load-ff", "0.5", "--extracted", path).returncode, 0)

    def test_garbled_value_fails(self):
        path = self.netlist("* test\nC1 WLA0 VSS four\n")
        self.assertNotEqual(run("--cell-load-ff", "0.5", "--extracted", path).returncode, 0)

    def test_missing_file_fails(self):
        missing = os.path.join(self.folder.name, "none.spice")
        self.assertNotEqual(run("--cell-load-ff", "0.5", "--extracted", missing).returncode, 0)

    def test_zero_load_fails(self):
        self.assertNotEqual(run("--cell-load-ff", "0", "--wire-ff", "6").returncode, 0)


if __name__ == "__main__":
    unittest.main()
