"""The drawn wordline straps: a contact stack at every tie that the Elmore delay assumes.

LVS sees one net whether a tie is drawn or not, and the extraction has no resistance, so
only this test notices a missing tie.
"""

import os
import sys
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import array7t  # noqa: E402

STACK = ("Cont", "Via1", "Via2")


def wordline_ys():
    pair = 2 * array7t.HEIGHT
    return [k * pair + y for k in range(array7t.PAIRS) for y in array7t.wordline_rows()]


def missing_ties(layout):
    """(layer, x, y) of every strap tie whose cut is not drawn at the script's position."""
    top = layout.cell("array7t")
    missing = []
    for name in STACK + ("Metal3",):
        index = layout.layer(*array7t.LAYERS[name])
        region = db.Region(top.begin_shapes_rec(index))
        for y in wordline_ys():
            for x in array7t.strap_contacts():
                probe = db.Region(db.Box(round(x * 1000) - 5, round(y * 1000) - 5,
                                         round(x * 1000) + 5, round(y * 1000) + 5))
                if (probe & region).is_empty():
                    missing.append((name, x, y))
    return missing


def metal3_spans(layout):
    """(left, right) of the Metal3 under each wordline, in um."""
    top = layout.cell("array7t")
    region = db.Region(top.begin_shapes_rec(layout.layer(*array7t.LAYERS["Metal3"]))).merged()
    spans = []
    for y in wordline_ys():
        line = region & db.Region(db.Box(-10000, round(y * 1000) - 5, 60000, round(y * 1000) + 5))
        box = line.bbox()
        spans.append((box.left / 1000, box.right / 1000))
    return spans


class Strap(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout = array7t.build()

    def test_three_ties_on_every_wordline(self):
        self.assertEqual(len(wordline_ys()), 16)
        self.assertEqual(len(array7t.strap_contacts()), 3)
        self.assertEqual(missing_ties(self.layout), [])

    def test_middle_tie_in_the_middle_tie_column(self):
        left, middle, right = array7t.strap_contacts()
        taps = array7t.tap_origins()
        self.assertTrue(taps[1] < middle < taps[1] + array7t.TAP)
        self.assertLess(left, 0)
        self.assertGreater(right, taps[2] + array7t.TAP)

    def test_strap_runs_from_end_to_end(self):
        left, _, right = array7t.strap_contacts()
        for low, high in metal3_spans(self.layout):
            self.assertLessEqual(low, left)
            self.assertGreaterEqual(high, right)

    def test_a_missing_tie_is_caught(self):
        layout = array7t.build()
        tap = layout.cell("tap7t_strap")
        tap.shapes(layout.layer(*array7t.LAYERS["Via2"])).clear()
        missing = missing_ties(layout)
        self.assertEqual(len(missing), 16)
        self.assertEqual({entry[0] for entry in missing}, {"Via2"})
        self.assertEqual({entry[1] for entry in missing}, {array7t.strap_contacts()[1]})


if __name__ == "__main__":
    unittest.main()
