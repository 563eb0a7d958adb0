import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def coupling(*arguments):
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "coupling.tcl"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, rest = line.partition(" = ")
        values[name] = float(rest.split()[0])
    return values


class CouplingTest(unittest.TestCase):
    def test_known_sums(self):
        status, out, err = coupling(CASES / "coupling_known.spice")
        self.assertEqual(status, 0, err)
        values = figures(out)
        self.assertAlmostEqual(values["vdd_to_vref_ff"], 3.0, places=6)
        self.assertAlmostEqual(values["vdd_to_vh_ff"], 0.5, places=6)
        self.assertAlmostEqual(values["vdd_to_vr_ff"], 3000.0, places=3)
        self.assertAlmostEqual(values["vdd_to_node2_ff"], 4.0, places=6)
        self.assertIn("within the budget", out)

    def test_over_budget_fails(self):
        status, out, _ = coupling(CASES / "coupling_over.spice")
        self.assertEqual(status, 1)
        self.assertIn("vdd_to_vref_ff = 10.000 (over the budget", out)

    def test_bad_inputs_fail(self):
        for case in ("coupling_garbled.spice", "coupling_no_vh.spice", "coupling_no_capacitor.spice", "missing.spice"):
            with self.subTest(case=case):
                status, out, err = coupling(CASES / case)
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertTrue(err.startswith("coupling: "), err)

    def test_needs_one_argument(self):
        status, _, err = coupling()
        self.assertEqual(status, 1)
        self.assertIn("give the extracted netlist", err)


if __name__ == "__main__":
    unittest.main()
