"""Tests of the model bench runner in tools/model_tb.py and of the access bench's figures."""

import os
import re
import stat
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_tb  # noqa: E402

RUNNER = os.path.join(ROOT, "tools", "model_tb.py")
EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_params_example.svh")
ACCESS_TB = os.path.join(ROOT, "tb", "model_access_tb.sv")

GOOD = """dattwin: warning: access time at 1.000 V is extrapolated outside the fitted range
model_t_access_normal_ns = 1.2100
model_t_access_hs_ns = 1.0610
model_t_access_dep_ns = 1.2260
violations = 0
failures = 0
tb/model_access_tb.sv:144: $finish called at 200000 (1ps)
"""
ACCESS_FIGURES = ["model_t_access_normal_ns", "model_t_access_hs_ns", "model_t_access_dep_ns",
                  "failures"]

# Stand-in for the model whose reads take ODD_NS and EVEN_NS in turn, bit 15 last
STUB = r"""
`timescale 1ns/1ps
module dattwin (input logic CLK, input logic [3:0] A, input logic [15:0] D, input logic WE,
                input logic CTRL, input logic HSM, output logic [15:0] Q, input real vdd);
  integer violations = 0;
  integer reads = 0;
  logic [15:0] rows [24];

  function automatic int row(input logic ctrl, input logic [3:0] address);
    return ctrl ? 16 + address[3:1] : address;
  endfunction

  task drive(input logic [15:0] word, input real last_ns);
    for (int i = 0; i < 16; i++)
      Q[i] <= #(last_ns - 0.05 * (15 - i)) word[i];
  endtask

  always @(posedge CLK)
    if (WE) begin
      rows[row(CTRL, A)] = D;
    end else begin
      reads++;
      drive(rows[row(CTRL, A)], reads % 2 ? `ODD_NS : `EVEN_NS);
    end
endmodule
"""


# Stand-in for the model that stores and reads back at once, with no timing rule and no X
PERFECT = r"""
`timescale 1ns/1ps
module dattwin #(parameter int SEED = 1) (
  input logic CLK, input logic [3:0] A, input logic [15:0] D, input logic WE, input logic CTRL,
  input logic HSM, output logic [15:0] Q, input real vdd);
  integer violations = 0;
  logic [15:0] rows [16];

  always @(posedge CLK)
    if (WE && CTRL) begin
      rows[{A[3:1], 1'b0}] = D;
      rows[{A[3:1], 1'b1}] = D;
    end else if (WE) begin
      rows[A] = D;
    end else begin
      Q <= #1 rows[CTRL ? {A[3:1], 1'b1} : A];
    end
endmodule
"""

# Stand-in for the sequencer with every output known but FAIL_COUNT (X) and MEM_D (Z)
UNRESET = r"""
`timescale 1ns/1ps
module march_bist (
  input logic CLK, input logic RST_N, input logic TEST, input logic CTRL, input logic [3:0] A,
  input logic [15:0] D, input logic WE, input logic [15:0] MEM_Q, output logic [3:0] MEM_A,
  output logic [15:0] MEM_D, output logic MEM_WE, output logic DONE, output logic PASS,
  output logic [7:0] FAIL_COUNT);
  assign MEM_A = A;
  assign MEM_D = 16'hzzzz;
  assign MEM_WE = WE;
  assign DONE = 1'b0;
  assign PASS = 1'b0;
  assign FAIL_COUNT = 8'bxxxx0000;
endmodule
"""


def alpha(k, vt, a, v):
    return k * v / (v - vt) ** a


def example_params():
    with open(EXAMPLE) as handle:
        pairs = re.findall(r"localparam real (\w+) = ([-+.\deE]+);", handle.read())
    return {name: float(value) for name, value in pairs}


def stage(params, name, v):
    return alpha(params[f"{name}_K"], params[f"{name}_VT"], params[f"{name}_A"], v)


def figures_of(text):
    return {name: value for _, name, value in model_tb.parse_figures(text)}


class ParseFigures(unittest.TestCase):
    def test_good_output(self):
        figures = model_tb.parse_figures(GOOD, ACCESS_FIGURES)
        self.assertEqual([name for _, name, _ in figures],
                         ACCESS_FIGURES[:3] + ["violations", "failures"])
        self.assertEqual(figures[0], ("model_t_access_normal_ns = 1.2100",
                                      "model_t_access_normal_ns", 1.21))
        self.assertEqual(figures[4][2], 0.0)

    def test_no_figure_line(self):
        with self.assertRaisesRegex(model_tb.BenchError, "no figure line"):
            model_tb.parse_figures("dattwin: violation: CLK unknown at 3.000 ns\n", ["failures"])

    def test_missing_figure(self):
        text = GOOD.replace("model_t_access_hs_ns = 1.0610\n", "")
        with self.assertRaisesRegex(model_tb.BenchError, "model_t_access_hs_ns"):
            model_tb.parse_figures(text, ACCESS_FIGURES)

    def test_garbled_figure(self):
        for garbled in ("failures = ", "failures = 3 of 9", "failures = x",
                        "model_t_access_hs_ns = nan", "model_t_access_hs_ns = 1.0.6"):
            with self.subTest(garbled=garbled):
                with self.assertRaisesRegex(model_tb.BenchError, "garbled"):
                    model_tb.parse_figures(GOOD + garbled + "\n", ACCESS_FIGURES)

    def test_repeated_figure(self):
        with self.assertRaisesRegex(model_tb.BenchError, "more than once"):
            model_tb.parse_figures(GOOD + "failures = 1\n", ACCESS_FIGURES)


class Runner(unittest.TestCase):
    """The runner against stand-in iverilog and vvp commands placed first on PATH."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bin = os.path.join(self.folder.name, "bin")
        os.makedirs(self.bin)
        self.output = os.path.join(self.folder.name, "vvp_output")
        self.fake("iverilog", 'exit "${IVERILOG_EXIT:-0}"')
        self.fake("vvp", 'cat "$VVP_OUTPUT"; exit "${VVP_EXIT:-0}"')

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, name, body):
        path = os.path.join(self.bin, name)
        with open(path, "w") as handle:
            handle.write(f"#!/bin/sh\n{body}\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)

    def run_runner(self, output, **environment):
        with open(self.output, "w") as handle:
            handle.write(output)
        env = dict(os.environ, PATH=self.bin + os.pathsep + os.environ["PATH"],
                   VVP_OUTPUT=self.output, **environment)
        env.pop("SIGNOFF_DIR", None)
        return subprocess.run([sys.executable, RUNNER, "access", "--vdd", "1.2", "--params", EXAMPLE,
                               "--work", os.path.join(self.folder.name, "work")],
                              capture_output=True, text=True, env=env, cwd=ROOT)

    def test_good_output(self):
        result = self.run_runner(GOOD)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         [line for line in GOOD.splitlines() if " = " in line])
        self.assertIn("$finish called", result.stderr)

    def test_no_figure(self):
        result = self.run_runner("FAIL mode 0 read xxxx, expected aaaa\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("no figure line", result.stderr)

    def test_garbled_figure(self):
        result = self.run_runner(GOOD.replace("1.0610", "1.06 ns"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("garbled", result.stderr)

    def test_simulator_fails(self):
        result = self.run_runner(GOOD, VVP_EXIT="1")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("vvp failed", result.stderr)

    def test_compiler_fails(self):
        result = self.run_runner(GOOD, IVERILOG_EXIT="2")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("iverilog failed", result.stderr)

    def test_missing_params(self):
        result = subprocess.run([sys.executable, RUNNER, "alone", "--params",
                                 os.path.join(self.folder.name, "none.svh")],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class Benches(unittest.TestCase):
    """The benches themselves in Icarus, with the example parameters."""

    def runner(self, *arguments):
        return subprocess.run([sys.executable, RUNNER, *arguments, "--params", EXAMPLE],
                              capture_output=True, text=True, cwd=ROOT)

    def test_alone_passes(self):
        result = self.runner("alone")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures_of(result.stdout)["failures"], 0)

    def test_access_known_answer(self):
        params = example_params()
        for vdd in (1.08, 1.32):
            with self.subTest(vdd=vdd):
                result = self.runner("access", "--vdd", str(vdd))
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = figures_of(result.stdout)
                late = stage(params, "CLK_SAE_LATE", vdd)
                early = stage(params, "CLK_SAE_EARLY", vdd)
                expected = {
                    "model_t_access_normal_ns": late + stage(params, "SAE_Q_NORMAL", vdd),
                    "model_t_access_hs_ns": early + stage(params, "SAE_Q_HS", vdd),
                    "model_t_access_dep_ns": late + stage(params, "SAE_Q_DEP", vdd),
                }
                for name, value in expected.items():
                    self.assertAlmostEqual(figures[name], value, delta=0.002, msg=name)
                self.assertEqual(figures["failures"], 0)

    def stub_run(self, *arguments, odd_ns=1.5, even_ns=2.5):
        with tempfile.TemporaryDirectory() as folder:
            stub = os.path.join(folder, "stub.sv")
            with open(stub, "w") as handle:
                handle.write(STUB)
            binary = os.path.join(folder, "stub.vvp")
            subprocess.run(["iverilog", "-g2012", f"-DODD_NS={odd_ns}", f"-DEVEN_NS={even_ns}",
                            "-s", "model_access_tb", "-o", binary, stub, ACCESS_TB],
                           check=True, cwd=folder)
            return subprocess.run(["vvp", "-n", binary, *arguments],
                                  capture_output=True, text=True, cwd=folder)

    def test_access_takes_worst_and_last_bit(self):
        for odd_ns, even_ns in ((1.5, 2.5), (2.5, 1.5)):
            with self.subTest(odd_ns=odd_ns, even_ns=even_ns):
                result = self.stub_run("+vdd=1.2", odd_ns=odd_ns, even_ns=even_ns)
                self.assertEqual(result.returncode, 0, result.stdout)
                figures = figures_of(result.stdout)
                for name in ACCESS_FIGURES[:3]:
                    self.assertAlmostEqual(figures[name], 2.5, delta=0.001, msg=name)
                self.assertEqual(figures["failures"], 0)

    def test_access_needs_supply(self):
        for arguments in ((), ("+vdd=abc",)):
            with self.subTest(arguments=arguments):
                result = self.stub_run(*arguments)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("model_t_access", result.stdout)


class Bist(unittest.TestCase):
    """The self-test's bench and reset test, with the real parts and with stand-ins."""

    def compile_run(self, top, *sources):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for index, source in enumerate(sources):
                if "module" in source:
                    path = os.path.join(folder, f"stub{index}.sv")
                    with open(path, "w") as handle:
                        handle.write(source)
                    source = path
                paths.append(source)
            binary = os.path.join(folder, "bench.vvp")
            subprocess.run(["iverilog", "-g2012", f'-DDATTWIN_PARAMS="{EXAMPLE}"', "-s", top,
                            "-o", binary, *paths, os.path.join(ROOT, "tb", f"{top}.sv")],
                           check=True, cwd=folder)
            return subprocess.run(["vvp", "-n", binary], capture_output=True, text=True,
                                  cwd=folder)

    def test_bist_passes(self):
        result = subprocess.run([sys.executable, RUNNER, "bist", "--params", EXAMPLE],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = figures_of(result.stdout)
        self.assertEqual(figures, {"cases": 26, "failures": 0, "unknown_outputs": 0})

    def test_bist_counts_each_miss(self):
        # A memory with no timing rules passes the two 9.5 ns runs and the saturation run
        result = self.compile_run("march_bist_tb", PERFECT,
                                  os.path.join(ROOT, "rtl", "march_bist.sv"))
        self.assertEqual(figures_of(result.stdout)["failures"], 3, result.stdout)
        self.assertEqual(result.stdout.count("FAIL 9.5 ns cycle"), 2)
        self.assertIn("FAIL fail count saturates", result.stdout)

    def test_reset_counts_unknown_ports(self):
        # FAIL_COUNT (X) and MEM_D (Z), at each of the five looks
        result = self.compile_run("march_bist_reset_tb", UNRESET)
        self.assertEqual(figures_of(result.stdout)["unknown_outputs"], 10, result.stdout)


if __name__ == "__main__":
    unittest.main()
