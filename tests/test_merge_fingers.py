import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def merge(*arguments):
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "merge_fingers.tcl"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("XM"):
            parameters = dict(field.split("=") for field in fields[6:])
            found[(fields[2], fields[5], float(parameters["l"]))] = (fields[1], fields[3], parameters)
    return found


class MergeFingersTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.target = Path(self.folder.name) / "merged.spice"

    def tearDown(self):
        self.folder.cleanup()

    def test_parallel_fingers_become_one_device(self):
        status, out, err = merge(CASES / "merge_known.spice", self.target)
        self.assertEqual(status, 0, err)
        self.assertIn("4 transistors into 2", out)
        found = devices(self.target)
        drain, source, parameters = found[("in", "sky130_fd_pr__nfet_01v8", 4.0)]
        self.assertEqual((drain, source), ("out", "VSS"))
        self.assertAlmostEqual(float(parameters["w"]), 7.0)
        self.assertEqual(parameters["nf"], "3")
        self.assertAlmostEqual(float(parameters["ad"]), 1500.58)
        self.assertAlmostEqual(float(parameters["as"]), 0.87)
        _, _, single = found[("in", "sky130_fd_pr__nfet_01v8", 8.0)]
        self.assertAlmostEqual(float(single["w"]), 2.0)
        self.assertEqual(single["nf"], "1")

    def test_other_lines_are_kept_in_place(self):
        status, _, err = merge(CASES / "merge_known.spice", self.target)
        self.assertEqual(status, 0, err)
        lines = self.target.read_text().splitlines()
        self.assertIn("X4 out VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5", lines)
        self.assertIn("C0 out VDD 1.5f", lines)
        self.assertEqual(lines[-1], ".ends core")
        self.assertTrue(lines[-2].startswith("XM1 "))

    def test_bad_inputs_fail(self):
        for case in ("merge_garbled.spice", "merge_no_width.spice", "merge_no_ends.spice",
                     "coupling_no_capacitor.spice", "missing.spice"):
            with self.subTest(case=case):
                status, out, err = merge(CASES / case, self.target)
                self.assertEqual(status, 1)
                self.assertTrue(err.startswith("merge_fingers: "), err)

    def test_needs_two_arguments(self):
        status, _, err = merge(CASES / "merge_known.spice")
        self.assertEqual(status, 1)
        self.assertIn("give the extracted netlist", err)


if __name__ == "__main__":
    unittest.main()
