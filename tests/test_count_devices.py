"""Known-answer tests of the transistor count."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import count_devices  # noqa: E402

SMALL = os.path.join(ROOT, "tests", "cases", "count_small.sp")


class CountDevices(unittest.TestCase):
    def test_known_count(self):
        bodies = count_devices.read_subcircuits([SMALL])
        self.assertEqual(count_devices.count(bodies, "inv"), 2)
        self.assertEqual(count_devices.count(bodies, "nand2"), 4)
        self.assertEqual(count_devices.count(bodies, "top"), 8)

    def test_unknown_subcircuit_fails(self):
        bodies = count_devices.read_subcircuits([SMALL])
        with self.assertRaises(ValueError):
            count_devices.count(bodies, "broken")

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            count_devices.read_subcircuits([os.path.join(ROOT, "tests", "cases", "none.sp")])

    def test_command_line(self):
        self.assertEqual(count_devices.main(["top", SMALL, "--no-stdcells"]), 0)
        self.assertEqual(count_devices.main(["broken", SMALL, "--no-stdcells"]), 1)


if __name__ == "__main__":
    unittest.main()
