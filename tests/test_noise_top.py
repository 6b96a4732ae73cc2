"""Noise contributor listing"""

import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_top.py"
CASES = ROOT / "tests" / "cases" / "noise"


def listing(change=None):
    """Run the script on a copy of the test listings after change(folder) has edited it."""
    with tempfile.TemporaryDirectory() as folder:
        for name in ("noise_az.txt", "noise_crossing.txt", "noise_scale.txt"):
            shutil.copy(CASES / name, folder)
        if change:
            change(pathlib.Path(folder))
        return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def rows(output, instant):
    return [line.split(":", 1)[1].split() for line in output.splitlines() if line.strip().startswith(instant + " ")]


class NoiseTop(unittest.TestCase):

    def test_known_listing(self):
        print("noise_top: a device's parts are not counted again, a resistor's body and head add")
        done = listing()
        self.assertEqual(done.returncode, 0, done.stderr)
        az = rows(done.stdout, "az")
        self.assertEqual([row[0] for row in az], ["xbias.xn1", "xfront.xpre.xm_inn", "xbias.xd4"])
        # 4 uV at the 1e6 scale is 4.0 uV; the resistor is sqrt(1 + 1) uV; 16/25 of the power
        self.assertEqual(az[0][1:3], ["4.0", "uV,"])
        self.assertEqual(az[0][3], "64%")
        self.assertEqual(az[2][1], "1.4")
        self.assertIn("az_source1_uv = 4.00", done.stdout.splitlines())
        self.assertIn("crossing_source2_uv = 20.00", done.stdout.splitlines())

    def test_largest_first_in_either_order(self):
        print("noise_top: the larger source leads whichever order the listing has")
        done = listing()
        crossing = rows(done.stdout, "crossing")
        self.assertEqual([row[0] for row in crossing], ["xfront.xpre.xm_inp", "xbias.xn1"])
        self.assertEqual(crossing[0][1], "30.0")

        def swap(folder):
            lines = (folder / "noise_crossing.txt").read_text().splitlines()
            (folder / "noise_crossing.txt").write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
        crossing = rows(listing(swap).stdout, "crossing")
        self.assertEqual([row[0] for row in crossing], ["xfront.xpre.xm_inp", "xbias.xn1"])

    def test_missing_and_garbled_inputs_fail(self):
        print("noise_top: a missing listing, a garbled value and a missing scale fail")
        done = listing(lambda folder: (folder / "noise_az.txt").unlink())
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("missing", done.stderr)

        def garble(folder):
            text = (folder / "noise_crossing.txt").read_text().replace("1.0000000000e-03", "1.0e-0x")
            (folder / "noise_crossing.txt").write_text(text)
        done = listing(garble)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

        done = listing(lambda folder: (folder / "noise_scale.txt").write_text("az_scale = 1\n"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("crossing_scale", done.stderr)

        done = listing(lambda folder: (folder / "noise_az.txt").write_text("onoise_total = 1e-6\n"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no integrated noise listing", done.stderr)


if __name__ == "__main__":
    unittest.main()
