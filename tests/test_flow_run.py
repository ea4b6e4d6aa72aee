"""Tests of the flow script's readers of the route metrics and the per-corner slack report."""

import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run  # noqa: E402

SCRIPT = os.path.join(ROOT, "flow", "run.py")
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


SLACK = case("flow_corner_slack.rpt")
METRICS = case("flow_route_metrics.json")


def sections(text):
    """The report's four sections by (corner, check), each as its text."""
    found = {}
    key = None
    for line in text.splitlines(keepends=True):
        if line.startswith("corner "):
            key = tuple(line.split()[1:])
            found[key] = ""
        found[key] += line
    return found


def with_metrics(**values):
    metrics = json.loads(METRICS)
    metrics.update({f"detailedroute__{key}": value for key, value in values.items()})
    return json.dumps(metrics)


class RouteMetrics(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(run.parse_route_metrics(METRICS), 0)

    def test_drc_and_antenna_add(self):
        text = with_metrics(route__drc_errors=7, antenna__violating__nets=3)
        self.assertEqual(run.parse_route_metrics(text), 10)

    def test_missing_antenna_fails(self):
        metrics = json.loads(METRICS)
        del metrics["detailedroute__antenna__violating__nets"]
        with self.assertRaisesRegex(run.FlowError, "antenna"):
            run.parse_route_metrics(json.dumps(metrics))

    def test_not_a_count_fails(self):
        for value in ("0", -1, 1.5, None, True):
            with self.subTest(value=value), self.assertRaises(run.FlowError):
                run.parse_route_metrics(with_metrics(route__drc_errors=value))

    def test_garbled_fails(self):
        for text in ("", METRICS[:40], "[0, 0]"):
            with self.subTest(text=text), self.assertRaises(run.FlowError):
                run.parse_route_metrics(text)


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        slacks = run.parse_corner_slack(SLACK)
        self.assertEqual(slacks[("slow", "setup")], 1.7706)
        self.assertEqual(slacks[("slow", "hold")], 0.4145)
        self.assertEqual(slacks[("fast", "setup")], 2.5192)
        self.assertEqual(slacks[("fast", "hold")], 0.1697)

    def test_worst_corner_either_way(self):
        # the run's own report: slow is worse for setup, fast for hold
        slacks = run.parse_corner_slack(SLACK)
        self.assertEqual(run.worst_slack(slacks, "setup"), 1.7706)
        self.assertEqual(run.worst_slack(slacks, "hold"), 0.1697)

        # the corners' figures swapped: fast is worse for setup, slow for hold
        parts = sections(SLACK)
        swapped = {("slow", "setup"): ("fast", "setup"), ("fast", "setup"): ("slow", "setup"),
                   ("slow", "hold"): ("fast", "hold"), ("fast", "hold"): ("slow", "hold")}
        text = "".join(parts[swapped[key]].replace(" ".join(swapped[key]), " ".join(key), 1)
                       for key in parts)
        slacks = run.parse_corner_slack(text)
        self.assertEqual(slacks[("fast", "setup")], 1.7706)
        self.assertEqual(slacks[("slow", "hold")], 0.1697)
        self.assertEqual(run.worst_slack(slacks, "setup"), 1.7706)
        self.assertEqual(run.worst_slack(slacks, "hold"), 0.1697)

    def test_section_order(self):
        parts = sections(SLACK)
        text = "".join(parts[key] for key in reversed(list(parts)))
        self.assertEqual(run.parse_corner_slack(text), run.parse_corner_slack(SLACK))

    def test_negative_slack_stays_negative(self):
        text = SLACK.replace("CLK                                     0.4145",
                             "CLK                                    -0.0312")
        slacks = run.parse_corner_slack(text)
        self.assertEqual(slacks[("slow", "hold")], -0.0312)
        self.assertEqual(run.worst_slack(slacks, "hold"), -0.0312)

    def test_missing_corner_fails(self):
        parts = sections(SLACK)
        del parts[("fast", "hold")]
        with self.assertRaisesRegex(run.FlowError, "no hold slack at the fast corner"):
            run.parse_corner_slack("".join(parts.values()))

    def test_section_without_paths_fails(self):
        text = SLACK.replace("CLK                                     0.1697\n", "No paths found.\n")
        text = text.replace("asynchronous                            2.3189\n", "")
        with self.assertRaises(run.FlowError):
            run.parse_corner_slack(text)

    def test_garbled_fails(self):
        for text in ("", SLACK.replace("1.7706", "1.77e"), SLACK.replace("corner slow setup", "corner tt setup"),
                     SLACK + "corner slow setup\nCLK 1.0\n"):
            with self.subTest(text=text[:60]), self.assertRaises(run.FlowError):
                run.parse_corner_slack(text)


class Figures(unittest.TestCase):
    def work_folder(self, slack=SLACK, metrics=METRICS):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        for folder, name, text in (("logs", "5_2_route.json", metrics),
                                   ("reports", "6_corner_slack.rpt", slack)):
            path = os.path.join(work.name, folder, "ihp-sg13g2", "march_bist", "base")
            os.makedirs(path)
            if text is not None:
                with open(os.path.join(path, name), "w") as file:
                    file.write(text)
        return work.name

    def script(self, work):
        return subprocess.run([sys.executable, SCRIPT, work, "--reports-only"],
                              capture_output=True, text=True)

    def test_three_figure_lines(self):
        result = self.script(self.work_folder())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout,
                         "violations = 0\nsetup_slack_ns = 1.7706\nhold_slack_ns = 0.1697\n")

    def test_missing_report_fails(self):
        for missing in ("slack", "metrics"):
            with self.subTest(missing=missing):
                result = self.script(self.work_folder(**{missing: None}))
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("can't read", result.stderr)


if __name__ == "__main__":
    unittest.main()
