"""Tests of the layout picture script."""

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "layout_png.py")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, timeout=120)


class LayoutPng(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.gds = os.path.join(self.folder.name, "tiny.gds")
        self.png = os.path.join(self.folder.name, "tiny.png")
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("tiny")
        cell.shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 2000, 1000))
        cell.shapes(layout.layer(8, 0)).insert(kdb.Box(500, -200, 900, 1500))
        layout.write(self.gds)

    def tearDown(self):
        self.folder.cleanup()

    def test_draws_png(self):
        result = run(self.gds, "tiny", self.png, "--width", "200")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.png, "rb") as image:
            self.assertEqual(image.read(len(PNG_MAGIC)), PNG_MAGIC)
        self.assertGreater(os.path.getsize(self.png), 0)

    def test_missing_cell_fails(self):
        result = run(self.gds, "absent", self.png)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no cell absent", result.stderr)
        self.assertFalse(os.path.exists(self.png))

    def test_missing_file_fails(self):
        result = run(os.path.join(self.folder.name, "none.gds"), "tiny", self.png)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no GDS file", result.stderr)
        self.assertFalse(os.path.exists(self.png))

    def test_empty_window_fails(self):
        for window in (["1", "0", "1", "1"], ["10", "10", "11", "11"]):
            result = run(self.gds, "tiny", self.png, "--window", *window)
            self.assertNotEqual(result.returncode, 0, window)
        self.assertEqual(os.listdir(self.folder.name), ["tiny.gds"])


if __name__ == "__main__":
    unittest.main()
