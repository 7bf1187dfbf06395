# ----------------------------------------------------------------------------
# test_antenna.py    the antenna bench on a drawn long and short wire
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DRAW = os.path.join(HERE, "cases", "antenna_wire.py")
CHECK = os.path.join(ROOT, "bench", "antenna.py")


def run(*words, folder, netlist=""):
    return subprocess.run(list(words), cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SIGNOFF_DIR": folder, "SIGNOFF_NETLIST": netlist})


class AntennaCheck(unittest.TestCase):

    def draw(self, length, folder):
        # The layout is drawn with klayout.db, which only PYTHON_EXE holds
        drawer = os.environ.get("PYTHON_EXE")
        self.assertTrue(drawer, "PYTHON_EXE is not set, so the test layout cannot be drawn")
        gds = os.path.join(folder, f"wire_{length}.gds")
        drawn = run(drawer, DRAW, length, gds, folder=folder)
        self.assertEqual(drawn.returncode, 0, drawn.stderr)
        return gds

    def count(self, length):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(sys.executable, CHECK, self.draw(length, folder), folder=folder)
            self.assertEqual(checked.returncode, 0, checked.stderr)
            found = re.findall(r"(?m)^violations = (\d+)$", checked.stdout)
            self.assertEqual(len(found), 1, checked.stdout)
            return int(found[0])

    def test_long_wire_violates(self):
        self.assertEqual(self.count("long"), 1)

    def test_short_wire_passes(self):
        self.assertEqual(self.count("short"), 0)

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(sys.executable, CHECK, os.path.join(folder, "absent.gds"), folder=folder)
            self.assertNotEqual(checked.returncode, 0)
            self.assertNotIn("violations =", checked.stdout)

    def test_other_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as out:
                out.write(".subckt wire_long a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                          "X1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
            checked = run(sys.executable, CHECK, self.draw("long", folder), folder=folder,
                          netlist=netlist)
            self.assertNotEqual(checked.returncode, 0)
            self.assertIn("holds 2", checked.stderr)

    def test_wrong_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(sys.executable, CHECK, self.draw("long", folder), "absent", folder=folder)
            self.assertNotEqual(checked.returncode, 0)
            self.assertNotIn("violations =", checked.stdout)

if __name__ == "__main__":
    unittest.main()
