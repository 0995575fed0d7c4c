# ------------------------------------------------------------------------------
# probe.test.py    Tests of the inner-net paths of the model decks
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[0:0] = [ROOT, os.path.join(ROOT, "benches", "lib")]

import model_decks as decks  # noqa: E402
import model_measure as measure  # noqa: E402

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# The core as xschem writes it, with its cells below it, and as an
# extraction writes it, flat with underscored names.

HIERARCHICAL = """
.subckt prescaler_core LP LN VB IBMS IBPS C0 C0B C1 C2 RSTB I IB Q QB F4 VDDA VDD VSS
xfast LP LN VB ck ckb VDDA VSS div2fast
xms ck ckb IBMS I IB Q QB VDDA VSS div2ms
xsel I IB Q QB C0 C0B C1 C2 RSTB IBPS F4 VDD VSS phasesel
.ends
.subckt div2fast LP LN VB Q QB VDDA VSS
XM3 master_n QB master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM4 master_p Q
+ master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
.subckt div2ms CK CKB IBIAS I IB Q QB VDDA VSS
.ends
.subckt phasesel I IB Q QB C0 C0B C1 C2 RSTB IBIAS F4 VDD VSS
XM60 merged out_i en_i VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
"""

FLAT = """
* extracted
.subckt prescaler_core LP LN VB IBMS IBPS C0 C0B C1 C2 RSTB I IB Q QB F4 VDDA VDD VSS
X0 xfast_master_n QB xfast_master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4
X1 XFAST_MASTER_P ck xfast_master_track VSS sg13_lv_nmos w=8u l=0.13u ng=4
C0 xsel_merged VSS 1.2f
.ends prescaler_core
"""


def corner_with(text):
    folder = tempfile.mkdtemp(prefix="probe_")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(text)
    open(os.path.join(folder, "header.spice"), "w").close()
    corner = decks.Corner(folder=folder, header=os.path.join(folder, "header.spice"),
                          netlist=os.path.join(folder, "cells.spice"), vdd=1.2, name="tt", coil_q=11.0)
    corner.prepare()
    return corner


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

class PathTest(unittest.TestCase):

    def test_hierarchical(self):
        self.assertEqual(decks.inner_net(HIERARCHICAL, "prescaler_core", "xdiv.xpsc.xcore", "xfast.master_p"),
                         "xdiv.xpsc.xcore.xfast.master_p")
        self.assertEqual(decks.inner_net(HIERARCHICAL, "prescaler_core", "xcore", "xsel.en_i"), "xcore.xsel.en_i")

    def test_flat(self):
        self.assertEqual(decks.inner_net(FLAT, "prescaler_core", "xdiv.xpsc.xcore", "xfast.master_p"),
                         "xdiv.xpsc.xcore.xfast_master_p")
        self.assertEqual(decks.inner_net(FLAT, "prescaler_core", "", "xsel.merged"), "xsel_merged")

    def test_port(self):
        self.assertEqual(decks.inner_net(HIERARCHICAL, "prescaler_core", "xcore", "F4"), "xcore.f4")

    def test_included(self):
        corner = corner_with(FLAT)
        self.assertEqual(corner.net("prescaler_core", "xcore", "xfast.master_n"), "xcore.xfast_master_n")

    def test_built_core(self):
        text = f'.include "{os.path.join(ROOT, "build", "cells", "prescaler_core.spice")}"'
        for path in ("xfast.master_p", "xfast.master_n", "xsel.merged"):
            self.assertEqual(decks.inner_net(text, "prescaler_core", "xcore", path), f"xcore.{path}")


class FailureTest(unittest.TestCase):

    def test_missing_net(self):
        with self.assertRaisesRegex(decks.BenchError, "xsel_nothing"):
            decks.inner_net(HIERARCHICAL, "prescaler_core", "xcore", "xsel.nothing")
        with self.assertRaises(decks.BenchError):
            decks.inner_net(FLAT, "prescaler_core", "xcore", "xfast.slave_p")

    def test_missing_instance(self):
        with self.assertRaises(decks.BenchError):
            decks.inner_net(HIERARCHICAL, "prescaler_core", "xcore", "xother.merged")

    def test_missing_cell(self):
        with self.assertRaisesRegex(decks.BenchError, "no subcircuit prescaler"):
            decks.inner_net(HIERARCHICAL, "prescaler", "xcore", "xfast.master_p")

    def test_missing_include(self):
        with self.assertRaisesRegex(decks.BenchError, "cannot read"):
            decks.inner_net(".include /nonexistent/cells.spice", "prescaler_core", "xcore", "xfast.master_p")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def test_decks_take_either_form(self):
        for text, form in ((HIERARCHICAL, "xfast.master_p"), (FLAT, "xfast_master_p")):
            corner = corner_with(text)
            _, calibration = measure.calibration_job(corner, 11.0, 0.5)
            _, divider = measure.divider_job(corner, 1e-3, 0.5)
            self.assertIn(f"v(xcore.{form})={{vdd}}", calibration)
            self.assertIn(f"v(xdiv.xpsc.xcore.{form})={{vdd}}", divider)

    def test_deck_without_the_core_fails(self):
        corner = corner_with("")
        with self.assertRaises(decks.BenchError):
            measure.divider_job(corner, 1e-3, 0.5)


if __name__ == "__main__":
    unittest.main()
