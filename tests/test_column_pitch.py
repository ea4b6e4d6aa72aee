"""The drawn column cells against the drawn array's pitch."""

import os
import sys
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import array7t  # noqa: E402
import column  # noqa: E402

METAL2 = 10
METAL3 = 30
TOLERANCE = 0.0005

# column pin -> the array's foot label that it continues
FOOT = {"BL": "BL", "BLB": "BLB", "SL": "BL", "SLB": "BLB"}


def foot_labels(layout):
    """x of every BL and BLB label of the array's top cell, by name."""
    found = {}
    top = layout.cell("array7t")
    for shape in top.shapes(layout.layer(METAL2, 25)).each():
        if shape.is_text():
            found.setdefault(shape.dtext.string, []).append(shape.dtext.x)
    return found


def misplaced(cell_pins, cell_name, labels, origins):
    """(pin, column, pin x, label x) of every column pin off its foot label."""
    errors = []
    for pin in column.BITLINE_PINS[cell_name]:
        places = [(layer, x) for layer, x, _ in cell_pins.get(pin, [])]
        if not places:
            errors.append((pin, None, None, None))
            continue
        for layer, x in places:
            for index, origin in enumerate(origins):
                target = labels.get(f"{FOOT[pin]}{index}", [None])[0]
                if layer != METAL2 or target is None or abs(origin + x - target) > TOLERANCE:
                    errors.append((pin, index, origin + x, target))
    return errors


class Pitch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.labels = foot_labels(array7t.build())
        cls.layouts = {name: column.build(name) for name in column.CELLS}

    def test_origins_are_the_arrays(self):
        self.assertEqual(column.column_origins(), array7t.column_origins())
        self.assertEqual(len(column.column_origins()), 16)

    def test_every_bitline_pin_on_its_foot_label(self):
        for name, layout in self.layouts.items():
            with self.subTest(cell=name):
                errors = misplaced(column.pins(layout, name), name, self.labels, column.column_origins())
                self.assertEqual(errors, [])

    def test_a_shifted_pin_is_caught(self):
        pins = column.pins(self.layouts["precharge"], "precharge")
        shifted = {name: [(layer, x + 0.05, y) for layer, x, y in places] if name == "SLB" else places
                   for name, places in pins.items()}
        errors = misplaced(shifted, "precharge", self.labels, column.column_origins())
        self.assertEqual({error[0] for error in errors}, {"SLB"})
        self.assertEqual(len(errors), 16)

    def test_a_wider_tie_column_is_caught(self):
        # the middle tie column 0.41 um wider moves columns 8 to 15 off the array's labels
        pins = column.pins(self.layouts["precharge"], "precharge")
        origins = [x + (0.41 if index >= 8 else 0.0) for index, x in enumerate(column.column_origins())]
        errors = misplaced(pins, "precharge", self.labels, origins)
        self.assertEqual(sorted({error[1] for error in errors}), list(range(8, 16)))

    def test_cells_fit_the_pitch(self):
        for name, layout in self.layouts.items():
            with self.subTest(cell=name):
                box = layout.cell(name).dbbox()
                self.assertFalse(box.empty())
                self.assertGreaterEqual(box.left, -TOLERANCE)
                self.assertLessEqual(box.right, array7t.WIDTH + TOLERANCE)

    def test_data_and_output_tracks(self):
        dl = column.pins(self.layouts["wdriver"], "wdriver").get("DL", [])
        self.assertTrue(dl)
        for layer, x, _ in dl:
            self.assertEqual(layer, METAL3)
            self.assertAlmostEqual(x, column.DL_X, delta=TOLERANCE)
        q = column.pins(self.layouts["senseamp"], "senseamp").get("Q", [])
        self.assertTrue(q)
        for layer, x, _ in q:
            self.assertEqual(layer, METAL2)
            self.assertAlmostEqual(x, column.DL_X, delta=TOLERANCE)

    def test_data_track_left_clear(self):
        # precharge and senseamp keep Metal3 off the DL track
        for name in ("precharge", "senseamp"):
            layout = self.layouts[name]
            track = db.DBox(column.DL_X - column.DL_CLEAR, -1000, column.DL_X + column.DL_CLEAR, 1000)
            shapes = layout.cell(name).begin_shapes_rec_touching(layout.layer(METAL3, 0), track)
            with self.subTest(cell=name):
                self.assertTrue(shapes.at_end())


if __name__ == "__main__":
    unittest.main()
