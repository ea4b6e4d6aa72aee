"""Known-answer tests of the searches inside the offset, snm, wtp and column benches.

Each case copies the project, changes the copy's bench by a known amount (a shifted
bitline, a biased noise source, a sweep too short to flip), and runs it at tt without
mismatch through signoff sim. A shift must move the figure by the same amount with the
right sign, and a search that cannot find its flip must give no figure. Every case runs
on the schematic, because the copy has no drawn cells.
"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


COLUMN_BENCHES = ("sa_offset_mean", "column_write", "sense_node_cap")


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
        if bench in COLUMN_BENCHES:
            command = ["signoff", "sim", "signoff/column.toml", bench, "--corner", "tt", "--schematic"]
        else:
            command = ["signoff", "sim", "signoff/dattwin.toml", bench, "--corner", "tt", "--samples", "0",
                       "--schematic"]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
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
    "mean_base": ("sa_offset_mean", []),
    "mean_q0_blb": ("sa_offset_mean", [("Rs_blb0 blb_src blb0", "Vshift blb_src blb_shift 0.01\nRs_blb0 blb_shift blb0", 1)]),
    "mean_q1_bl": ("sa_offset_mean", [("Rs_bl1 bl_src bl1", "Vshift bl_src bl_shift 0.01\nRs_bl1 bl_shift bl1", 1)]),
    "mean_wide": ("sa_offset_mean", [("Rs_blb0 blb_src blb0", "Vshift blb_src blb_shift 0.06\nRs_blb0 blb_shift blb0", 1)]),
    "write_base": ("column_write", []),
    "write_late": ("column_write", [("1.2n 0 1.3n {vdd} 2.9n {vdd} 3.0n 0)", "1.3n 0 1.4n {vdd} 3.0n {vdd} 3.1n 0)", 1),
                                    ("1.2n {vdd} 1.3n 0 2.9n 0 3.0n {vdd})", "1.3n {vdd} 1.4n 0 3.0n 0 3.1n {vdd})", 1)]),
    "write_one": ("column_write", [("Xb_dl15 dl15 low_src", "Xb_dl15 dl15 high_src", 1)]),
    "write_offset": ("column_write", [("Xpre15 bl15 blb15", "Vofs bl15 bl15_pre 0.02\nXpre15 bl15_pre blb15", 1)]),
    "cap_base": ("sense_node_cap", []),
    "cap_sl": ("sense_node_cap", [("Cl_q q 0 10f", "Cl_q q 0 10f\nCextra sl 0 1f", 1)]),
    "cap_slb": ("sense_node_cap", [("Cl_q q 0 10f", "Cl_q q 0 10f\nCextra slb 0 1f", 1)]),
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


    def test_offset_mean_follows_each_state_alone(self):
        base = {name: self.figure("mean_base", name) for name in ("offset_q0_mv", "offset_q1_mv", "offset_mean_mv")}
        self.assertAlmostEqual(base["offset_mean_mv"], (base["offset_q0_mv"] + base["offset_q1_mv"]) / 2, delta=0.01)
        self.assertAlmostEqual(self.figure("mean_q0_blb", "offset_q0_mv") - base["offset_q0_mv"], -10.0, delta=0.5)
        self.assertAlmostEqual(self.figure("mean_q0_blb", "offset_q1_mv"), base["offset_q1_mv"], delta=0.3)
        self.assertAlmostEqual(self.figure("mean_q0_blb", "offset_mean_mv") - base["offset_mean_mv"], -5.0, delta=0.3)
        self.assertAlmostEqual(self.figure("mean_q1_bl", "offset_q1_mv") - base["offset_q1_mv"], 10.0, delta=0.5)
        self.assertAlmostEqual(self.figure("mean_q1_bl", "offset_mean_mv") - base["offset_mean_mv"], 5.0, delta=0.3)

    def test_offset_mean_without_a_bracket_gives_no_figure(self):
        figures, log = self.results["mean_wide"]
        self.assertNotIn("offset_mean_mv", figures, log)

    def test_write_pull_counts_from_wen(self):
        base = self.figure("write_base", "write_pull_ps")
        self.assertGreater(base, 20.0)
        self.assertAlmostEqual(self.figure("write_late", "write_pull_ps"), base, delta=3.0)

    def test_write_that_leaves_the_cell_gives_no_figure(self):
        figures, log = self.results["write_one"]
        self.assertNotIn("write_pull_ps", figures, log)

    def test_eq_residual_sees_a_bitline_offset(self):
        base = self.figure("write_base", "eq_residual_mv")
        self.assertLess(base, 5.0)
        self.assertAlmostEqual(self.figure("write_offset", "eq_residual_mv"), 20.0 + base, delta=1.5)


    def test_sense_node_capacitance_follows_each_node(self):
        base_sl = self.figure("cap_base", "sl_ff")
        base_slb = self.figure("cap_base", "slb_ff")
        self.assertGreater(base_sl, 5.0)
        self.assertAlmostEqual(self.figure("cap_base", "mismatch_pct"), 0.0, delta=0.2)
        self.assertAlmostEqual(self.figure("cap_sl", "sl_ff") - base_sl, 1.0, delta=0.02)
        self.assertAlmostEqual(self.figure("cap_sl", "slb_ff"), base_slb, delta=0.02)
        self.assertAlmostEqual(self.figure("cap_slb", "slb_ff") - base_slb, 1.0, delta=0.02)
        self.assertAlmostEqual(self.figure("cap_slb", "mismatch_pct"), 100.0 / (base_slb + 0.5), delta=0.3)


if __name__ == "__main__":
    unittest.main()
