"""Logic bench log reading"""

import importlib.util
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


class LogicLogs(unittest.TestCase):

    def test_known_answers(self):
        print("logic: the figures on the last lines, with the FAIL and unknown lines they count")
        self.assertEqual(logic.failures(case("bench_pass.log")), 0)
        self.assertEqual(logic.failures(case("bench_two.log")), 2)
        self.assertEqual(logic.unknowns(case("reset_clean.log")), 0)
        self.assertEqual(logic.unknowns(case("reset_three.log")), 3)

    def test_cut_garbled_and_miscounted_logs_fail(self):
        print("logic: a cut, garbled or miscounted log, or the wrong figure, raises")
        for name in ("bench_cut.log", "bench_garbled.log", "bench_miscounted.log"):
            with self.subTest(name=name):
                with self.assertRaises(logic.BenchError):
                    logic.failures(case(name))
        with self.assertRaises(logic.BenchError):
            logic.unknowns(case("reset_fatal.log"))
        with self.assertRaises(logic.BenchError):
            logic.unknowns(case("bench_pass.log"))
        with self.assertRaises(logic.BenchError):
            logic.failures(case("bench_pass.log") + "FAIL timeout: clock 9: no result within 2000 clocks\n")
        with self.assertRaises(logic.BenchError):
            logic.failures("")

    def test_missing_tool_prints_no_figure(self):
        print("logic: without iverilog on the PATH the bench exits non-zero and prints no figure")
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder, SIGNOFF_DIR=folder)
            done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("iverilog", done.stderr)
        self.assertNotIn("failures =", done.stdout)
        self.assertNotIn("unknowns =", done.stdout)


if __name__ == "__main__":
    unittest.main()
