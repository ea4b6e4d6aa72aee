"""Known-answer tests of the searches inside the offset, snm and wtp benches.

Each case copies the project, changes the copy's bench by a known amount (a shifted
bitline, a biased noise source, a sweep too short to flip), and runs it at tt without
mismatch through signoff sim. A shift must move the figure by the same amount with the
right sign, and a search that cannot find its flip must give no figure.
"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_bench(bench, edits):
    """Figures of a copy of the project whose bench has each (old, new, count) edit applied."""
    with tempfile.TemporaryDirectory() as folder:
        for part in ("spice", "bench", "signoff", "tools"):
            shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
        deck = os.path.join(folder, "bench", f"{bench}.sp")
        with open(deck) as handle:
            text = handle.read()
        for old, new, count in edits:
            if text.count(old) != count:
                raise AssertionError(f"{bench}: expected {count} of '{old}' in the bench")
            text = text.replace(old, new)
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["signoff", "sim", "signoff/dattwin.toml", bench,
                                 "--corner", "tt", "--samples", "0"],
                                cwd=folder, capture_output=True, text=True, timeout=900)
    number = r"-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?"
    figures = {name: float(value) for name, value in
               re.findall(rf"([a-z0-9_]+)=({number})(?=,|\s|$)", result.stdout)}
    return figures, result.stdout + result.stderr


def split_source(name, extra_mv):
    source = f"{{vdd - d{name}}}"
    return (source, f"{{vdd - d{name} - {extra_mv * 1e-3}}}", 2)


NOISE_BIAS = [(" noise 0 1", " biased 0 1", 2), (" noise 0 -1", " biased 0 -1", 2)]
CASES = {
    "offset_base": ("offset", []),
    "offset_blb": ("offset", [split_source("blb", 10.0)]),
    "offset_bl": ("offset", [split_source("bl", 10.0)]),
    "offset_wide": ("offset", [split_source("blb", 60.0)]),
    "snm_base": ("snm", []),
    "snm_plus": ("snm", NOISE_BIAS + [("VN noise 0 0", "VN noise 0 0\nVbias biased noise 0.02", 1)]),
    "snm_minus": ("snm", NOISE_BIAS + [("VN noise 0 0", "VN noise 0 0\nVbias biased noise -0.02", 1)]),
    "snm_short": ("snm", [("let high = 0.6*vsupply", "let high = 0.05*vsupply", 1)]),
    "wtp_base": ("wtp", []),
    "wtp_shift": ("wtp", [("Xr0 bl blb", "Xr0 blc blb", 1), ("Xr1 blb bl ", "Xr1 blb blc ", 1),
                          ("VBLB blb 0", "Vshift bl blc 0.03\nVBLB blb 0", 1)]),
    "wtp_short": ("wtp", [("{settle+ramp} 0)", "{settle+ramp} 0.9)", 1)]),
}


@unittest.skipUnless(shutil.which("signoff") and shutil.which("ngspice"),
                     "needs signoff and ngspice")
class BenchSearches(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            futures = {name: pool.submit(run_bench, bench, edits)
                       for name, (bench, edits) in CASES.items()}
            cls.results = {name: future.result() for name, future in futures.items()}

    def figure(self, case, name):
        figures, log = self.results[case]
        self.assertIn(name, figures, log)
        return figures[name]

    def test_offset_follows_a_shifted_bitline(self):
        base = self.figure("offset_base", "offset_mv")
        self.assertLess(abs(base), 10.0)
        self.assertAlmostEqual(self.figure("offset_blb", "offset_mv") - base, -10.0, delta=1.0)
        self.assertAlmostEqual(self.figure("offset_bl", "offset_mv") - base, 10.0, delta=1.0)

    def test_offset_without_a_bracket_gives_no_figure(self):
        figures, log = self.results["offset_wide"]
        self.assertNotIn("offset_mv", figures, log)

    def test_snm_loses_a_noise_bias_in_either_direction(self):
        base = self.figure("snm_base", "snm_mv")
        self.assertGreater(base, 100.0)
        for case in ("snm_plus", "snm_minus"):
            self.assertAlmostEqual(self.figure(case, "snm_mv"), base - 20.0, delta=1.5, msg=case)

    def test_snm_without_a_flip_gives_no_figure(self):
        figures, log = self.results["snm_short"]
        self.assertNotIn("snm_mv", figures, log)

    def test_wtp_follows_a_shifted_bitline(self):
        base = self.figure("wtp_base", "wtp_mv")
        self.assertGreater(base, 100.0)
        self.assertAlmostEqual(self.figure("wtp_shift", "wtp_mv") - base, 30.0, delta=1.5)

    def test_wtp_without_a_flip_gives_no_figure(self):
        figures, log = self.results["wtp_short"]
        self.assertNotIn("wtp_mv", figures, log)


if __name__ == "__main__":
    unittest.main()
