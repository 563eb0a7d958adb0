import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "scripts" / "model_bench.tcl"


def tcl(script, folder=None):
    """Source the bench's procedures and run a few lines of Tcl."""
    text = f"source {{{BENCH}}}\nset folder {{{folder or CASES}}}\n{script}\n"
    result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


class FitTest(unittest.TestCase):
    def test_parabola(self):
        status, out, err = tcl("puts [polyfit {-2 -1 0 1 2} {9 4 1 0 1} 2]")
        self.assertEqual(status, 0, err)
        self.assertEqual([round(float(value), 9) for value in out.split()], [1.0, -2.0, 1.0])

    def test_line_through_noise(self):
        status, out, err = tcl("puts [polyfit {0 1 2 3} {1.1 2.9 5.1 6.9} 1]")
        self.assertEqual(status, 0, err)
        offset, slope = map(float, out.split())
        self.assertAlmostEqual(offset, 1.06, places=9)
        self.assertAlmostEqual(slope, 1.96, places=9)


class ReaderTest(unittest.TestCase):
    def test_complex_columns(self):
        status, out, err = tcl("set rows [read_ac model_ac_known.dat 2]\n"
                               "puts [at $rows 1e6 1]\nputs [at $rows 1e6 2]\nputs [cdb [at $rows 10 2]]")
        self.assertEqual(status, 0, err)
        first, second, gain = out.strip().splitlines()
        self.assertEqual(first.split(), ["3.0000000000e-03", "-4.0000000000e-03"])
        self.assertEqual(second.split(), ["2.5000000000e-01", "1.0000000000e-01"])
        self.assertAlmostEqual(float(gain), -6.0206, places=4)

    def test_no_point_near(self):
        status, out, err = tcl("at [read_ac model_ac_known.dat 2] 1e3")
        self.assertEqual(status, 1)
        self.assertIn("model: no point near 1e3 Hz", err)

    def test_garbled_columns(self):
        status, _, err = tcl("read_ac model_ac_garbled.dat 1")
        self.assertEqual(status, 1)
        self.assertIn("expected 3 columns", err)

    def test_missing_file(self):
        status, _, err = tcl("read_ac missing.dat 1")
        self.assertEqual(status, 1)
        self.assertIn("missing.dat was not written", err)

    def test_figures(self):
        log = (CASES / "model_log_known.log").read_text()
        status, out, err = tcl(f"puts [figures {{{log}}} {{vr_0 ibias_0}}]")
        self.assertEqual(status, 0, err)
        self.assertEqual(out.split(), ["vr_0", "1.04817", "ibias_0", "1.0319e-07"])
        status, _, err = tcl(f"figures {{{log}}} {{vr_0 vh_0}}")
        self.assertEqual(status, 1)
        self.assertIn("no number for vh_0", err)


class NetlistTest(unittest.TestCase):
    def test_ports_after_continuation(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "ports.spice"
            status, _, err = tcl(f"port_netlist {{{CASES / 'model_core_known.spice'}}} {{{target}}}")
            self.assertEqual(status, 0, err)
            lines = target.read_text().splitlines()
            self.assertEqual(lines[2], "+ VREF IBIAS nbias ngate")
            self.assertEqual(lines[3], "+ vr vh timer hold")

    def test_missing_net(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, err = tcl(f"port_netlist {{{CASES / 'model_core_no_hold.spice'}}} {{{Path(folder) / 'x.spice'}}}")
            self.assertEqual(status, 1)
            self.assertIn("bight_vref_core has no net hold", err)


class SettingsTest(unittest.TestCase):
    def test_missing_range(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="n.spice", SIGNOFF_DIR=tempfile.gettempdir(),
                           SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
        result = subprocess.run(["tclsh", str(BENCH)], capture_output=True, text=True, timeout=60, env=environment)
        self.assertEqual(result.returncode, 1)
        self.assertIn("model: SIGNOFF_FAST is not set", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
