# ----------------------------------------------------------------------------
# test_implant.py    the implant check on a drawn tap and diffusion
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DRAW = os.path.join(HERE, "cases", "implant_tap.py")
CHECK = os.path.join(ROOT, "bench", "implant.py")


def run(*words, netlist=""):
    return subprocess.run(list(words), capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SIGNOFF_NETLIST": netlist})


class ImplantCheck(unittest.TestCase):
    """Both the drawing and the check use klayout.db, which only PYTHON_EXE
    holds."""

    def setUp(self):
        self.python = os.environ.get("PYTHON_EXE")
        self.assertTrue(self.python, "PYTHON_EXE is not set, so the test layout cannot be drawn")

    def draw(self, variant, folder):
        gds = os.path.join(folder, f"tap_{variant}.gds")
        drawn = run(self.python, DRAW, variant, gds)
        self.assertEqual(drawn.returncode, 0, drawn.stderr)
        return gds

    def counts(self, variant):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(self.python, CHECK, self.draw(variant, folder))
            self.assertEqual(checked.returncode, 0, checked.stderr)
            rules = dict(re.findall(r"(?m)^tap_\w+ (.+): (\d+)$", checked.stdout))
            total = re.findall(r"(?m)^violations = (\d+)$", checked.stdout)
            self.assertEqual(len(total), 1, checked.stdout)
            return {rule: int(count) for rule, count in rules.items()}, int(total[0])

    def test_butting_edge_passes(self):
        self.assertEqual(self.counts("clean"),
                         ({"nsd.5a": 0, "psd.5a": 0, "no implant": 0}, 0))

    def test_flush_edge_violates(self):
        self.assertEqual(self.counts("flush"),
                         ({"nsd.5a": 1, "psd.5a": 0, "no implant": 0}, 1))

    def test_bare_diffusion_violates(self):
        self.assertEqual(self.counts("bare"),
                         ({"nsd.5a": 0, "psd.5a": 0, "no implant": 1}, 1))

    def test_no_diffusion_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(self.python, CHECK, self.draw("empty", folder))
            self.assertNotEqual(checked.returncode, 0)
            self.assertNotIn("violations =", checked.stdout)

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(self.python, CHECK, os.path.join(folder, "absent.gds"))
            self.assertNotEqual(checked.returncode, 0)
            self.assertNotIn("violations =", checked.stdout)

    def test_matching_netlist_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as out:
                out.write(".subckt tap_clean a b\nR0 a b 1k\n.ends\n")
            checked = run(self.python, CHECK, self.draw("clean", folder), netlist=netlist)
            self.assertEqual(checked.returncode, 0, checked.stderr)
            self.assertIn("tap_clean: 0 gates, as many as the extracted transistors",
                          checked.stdout)

    def test_other_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as out:
                out.write(".subckt tap_clean a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                          ".ends\n")
            checked = run(self.python, CHECK, self.draw("clean", folder), netlist=netlist)
            self.assertNotEqual(checked.returncode, 0)
            self.assertIn("holds 0 gates, but the extracted tap_clean holds 1", checked.stderr)
            self.assertNotIn("violations =", checked.stdout)

    def test_wrong_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            checked = run(self.python, CHECK, self.draw("clean", folder), "absent")
            self.assertNotEqual(checked.returncode, 0)
            self.assertNotIn("violations =", checked.stdout)


if __name__ == "__main__":
    unittest.main()
