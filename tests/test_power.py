"""Power bench parsing"""

import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power"
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402


def edited(name, change):
    """A copy of a case file after change(text), in a folder that is removed with the object."""
    folder = tempfile.TemporaryDirectory()
    path = pathlib.Path(folder.name) / name
    path.write_text(change((CASES / name).read_text()))
    return folder, path


class Sampling(unittest.TestCase):

    def setUp(self):
        self.wave = power.read_wrdata(CASES / "cmp_clock.txt")

    def test_known_bits(self):
        print("power: the latch output is read just before each rising edge of the window")
        samples = power.sample_cmp(*self.wave, 1.8, 20e-9, 210e-9)
        self.assertEqual(samples, [(1, 1), (2, 0), (3, 1), (4, 1)])
        samples = power.sample_cmp(*self.wave, 1.8, 20e-9, 260e-9)
        self.assertEqual(samples[-1], (5, 0))

    def test_wrong_edge_or_scale_shows(self):
        print("power: reading after the edge, twice the period or twice the rail does not give the same bits")
        after = power.sample_cmp(*self.wave, 1.8, 20e-9, 210e-9, lead=-2e-9)
        self.assertEqual(after, [(1, 0), (2, 0), (3, 0), (4, 0)])
        with self.assertRaises(power.BenchError):
            power.sample_cmp(*self.wave, 1.8, 20e-9, 210e-9, period=100e-9)
        with self.assertRaises(power.BenchError):
            power.sample_cmp(*self.wave, 3.6, 20e-9, 210e-9)

    def test_memory_file(self):
        print("power: the replay file starts at the first edge's address")
        self.assertEqual(power.cmp_memory([(41, 0), (42, 1), (43, 1)]), "@29\n0\n1\n1\n")

    def test_lost_edge_or_undecided_latch_fails(self):
        print("power: a lost clock edge or a latch output between levels fails")

        def lose_edge(text):
            lines = text.splitlines()
            for i, line in enumerate(lines):
                words = line.split()
                if 100e-9 <= float(words[0]) <= 126e-9:
                    words[1] = "0.0000000000e+00"
                    lines[i] = " ".join(words)
            return "\n".join(lines) + "\n"
        folder, path = edited("cmp_clock.txt", lose_edge)
        with folder, self.assertRaisesRegex(power.BenchError, "not each found once"):
            power.sample_cmp(*power.read_wrdata(path), 1.8, 20e-9, 210e-9)
        with self.assertRaisesRegex(power.BenchError, "latch output is"):
            power.sample_cmp(*self.wave, 1.8, 20e-9, 210e-9, lead=-1e-9)

    def test_missing_or_garbled_waveform_fails(self):
        print("power: a missing, garbled or short waveform file fails")
        with self.assertRaisesRegex(power.BenchError, "missing"):
            power.read_wrdata(CASES / "no_such_file.txt")
        folder, path = edited("cmp_clock.txt", lambda text: text.replace("1.8000000000e+00", "1.8e+0x", 1))
        with folder, self.assertRaisesRegex(power.BenchError, "not a number"):
            power.read_wrdata(path)
        folder, path = edited("cmp_clock.txt", lambda text: text.replace("0.0000000000e+00 \n", "\n", 1))
        with folder, self.assertRaisesRegex(power.BenchError, "expected time"):
            power.read_wrdata(path)


class Reports(unittest.TestCase):

    FIGURES = {"window_start": 53.2e-6, "window_end": 110.502e-6, "zero_code": 21, "step_code": 219,
               "baseline_code": 90, "analog_uw": 69.4}

    def test_total_power(self):
        print("power: report_power's total is read in watts")
        total = power.read_total_power((CASES / "report_power.txt").read_text())
        self.assertAlmostEqual(total, 1.4049e-04, delta=1e-9)

    def test_garbled_power_report_fails(self):
        print("power: a missing table, a garbled total or parts that do not add up fail")
        text = (CASES / "report_power.txt").read_text()
        with self.assertRaisesRegex(power.BenchError, "table is missing"):
            power.read_total_power(text.replace("(Watts)", ""))
        with self.assertRaisesRegex(power.BenchError, "garbled"):
            power.read_total_power(text.replace("1.4049e-04", "1.4049e-0x"))
        with self.assertRaisesRegex(power.BenchError, "add up"):
            power.read_total_power(text.replace("1.4049e-04", "2.8098e-04"))
        with self.assertRaisesRegex(power.BenchError, "0 Total lines"):
            power.read_total_power(text.replace("Total  ", "Sum    "))

    def test_deck_figures(self):
        print("power: the deck's figures are read once each")
        text = "zero-change conversion: code 21\nzero_code = 21\nanalog_uw = 69.3972\n"
        self.assertEqual(power.read_values(text, ("zero_code", "analog_uw")), {"zero_code": 21, "analog_uw": 69.3972})
        with self.assertRaisesRegex(power.BenchError, "step_code"):
            power.read_values(text, ("zero_code", "step_code"))
        with self.assertRaisesRegex(power.BenchError, "twice"):
            power.read_values(text + "zero_code = 22\n", ("zero_code",))
        with self.assertRaisesRegex(power.BenchError, "not a number"):
            power.read_values("analog_uw = nan(0)\n", ("analog_uw",))

    def test_replay_agrees(self):
        print("power: the gate-level results are checked against the transistor run's")
        results = power.read_results((CASES / "replay.txt").read_text())
        self.assertEqual([result["code"] for result in results], [21, 219])
        self.assertAlmostEqual(results[1]["time"], 110.501e-6, delta=1e-12)
        power.check_replay(results, self.FIGURES)
        for name, value in (("zero_code", 22), ("step_code", 218), ("baseline_code", 91), ("window_end", 110.552e-6)):
            with self.assertRaises(power.BenchError):
                power.check_replay(results, dict(self.FIGURES, **{name: value}))
        with self.assertRaisesRegex(power.BenchError, "1 results"):
            power.check_replay(results[:1], self.FIGURES)

    def test_unknown_result_fails(self):
        print("power: a result with unknown bits fails")
        text = (CASES / "replay.txt").read_text().replace("code 219", "code x")
        with self.assertRaisesRegex(power.BenchError, "unreadable"):
            power.read_results(text)

    def test_vcd_span(self):
        print("power: the VCD's window is read from its time stamps")
        first, last = power.vcd_span(CASES / "activity.vcd")
        self.assertAlmostEqual(first, 53.2e-6, delta=1e-15)
        self.assertAlmostEqual(last, 110.502e-6, delta=1e-15)
        folder, path = edited("activity.vcd", lambda text: text.replace("1ps", "1 fortnight"))
        with folder, self.assertRaisesRegex(power.BenchError, "timescale"):
            power.vcd_span(path)


class Deck(unittest.TestCase):

    def test_includes_in_place(self):
        print("power: the deck is written whole, with its title first and $ROOT set")
        text = power.run_deck(CASES / "deck" / "top.sp", "/project", ["header.spice"])
        self.assertEqual(text.splitlines()[:4], ["test deck title", ".include header.spice", "* part",
                                                 '.model logic d_cosim simulation="/project/build/cosim/logic.so"'])

    def test_missing_include_fails(self):
        print("power: a missing include fails")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "deck" / "top.sp", folder)
            with self.assertRaisesRegex(power.BenchError, "missing"):
                power.run_deck(pathlib.Path(folder) / "top.sp", "/project", [])


if __name__ == "__main__":
    unittest.main()
