"""Gate netlist to SPICE"""

import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gates_spice.py"
CASES = ROOT / "tests" / "cases"


def convert(netlist, cells=CASES / "cells.spice"):
    with tempfile.TemporaryDirectory() as folder:
        output = pathlib.Path(folder) / "out.spice"
        done = subprocess.run([sys.executable, SCRIPT, netlist, cells, output, "--top", "toggle", "--subckt", "toggle_gates"],
                              capture_output=True, text=True)
        return done, output.read_text() if output.exists() else ""


def convert_changed(change):
    """Convert the test design after change(module) has edited it."""
    design = json.loads((CASES / "toggle.json").read_text())
    change(design["modules"]["toggle"])
    with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
        json.dump(design, handle)
        handle.flush()
        return convert(handle.name)


class GatesSpice(unittest.TestCase):

    def test_pins_follow_the_kit_order(self):
        print("gates_spice: a flip-flop and an inverter in the kit's pin order")
        done, text = convert(CASES / "toggle.json")
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = text.splitlines()
        self.assertEqual(lines[1], ".subckt toggle_gates clk rst_n q1 q0 vdd vss")
        self.assertIn("x1 clk n5 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("x3 q0 vss vss vdd vdd n5 sky130_fd_sc_hd__inv_1", lines)
        self.assertIn("x2 clk q0 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1", lines)

    def test_bus_is_msb_first(self):
        print("gates_spice: a two-bit port is listed q1 before q0")
        done, text = convert(CASES / "toggle.json")
        ports = text.splitlines()[1].split()
        self.assertLess(ports.index("q1"), ports.index("q0"))

    def test_unknown_cell_fails(self):
        print("gates_spice: a cell missing from the kit fails")
        done, text = convert_changed(lambda module: module["cells"]["flop0"].update(type="sky130_fd_sc_hd__nokit_1"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("nokit", done.stderr)
        self.assertEqual(text, "")

    def test_missing_and_garbled_inputs_fail(self):
        print("gates_spice: a missing netlist, a garbled netlist and a missing cell file fail")
        done, _ = convert(CASES / "absent.json")
        self.assertNotEqual(done.returncode, 0)
        with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
            handle.write("{ not json")
            handle.flush()
            done, _ = convert(handle.name)
        self.assertNotEqual(done.returncode, 0)
        done, _ = convert(CASES / "toggle.json", CASES / "absent.spice")
        self.assertNotEqual(done.returncode, 0)

    def test_unconnected_pin_fails(self):
        print("gates_spice: a cell pin left open fails")
        done, _ = convert_changed(lambda module: module["cells"]["flop0"]["connections"].pop("RESET_B"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("RESET_B", done.stderr)


if __name__ == "__main__":
    unittest.main()
