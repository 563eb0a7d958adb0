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
            found[(fields[2], float(parameters["w"]), float(parameters["l"]))] = (fields[1], fields[3], parameters)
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
        self.assertIn("4 transistors into 3", out)
        found = devices(self.target)
        drain, source, pair = found[("in", 2.0, 4.0)]
        self.assertEqual((drain, source), ("out", "VSS"))
        self.assertEqual((pair["m"], pair["mult"]), ("2", "2"))
        self.assertAlmostEqual(float(pair["ad"]), 0.29)
        self.assertAlmostEqual(float(pair["as"]), 0.29)
        self.assertAlmostEqual(float(pair["ps"]), 2.29)
        _, _, wider = found[("in", 3.0, 4.0)]
        self.assertEqual((wider["m"], wider["mult"]), ("1", "1"))
        self.assertAlmostEqual(float(wider["ad"]), 1500.0)
        _, _, longer = found[("in", 2.0, 8.0)]
        self.assertEqual(longer["m"], "1")

    def test_other_lines_are_kept_in_place(self):
        status, _, err = merge(CASES / "merge_known.spice", self.target)
        self.assertEqual(status, 0, err)
        lines = self.target.read_text().splitlines()
        self.assertIn("X4 out VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5", lines)
        self.assertIn("C0 out VDD 1.5f", lines)
        self.assertEqual(lines[-1], ".ends core")
        self.assertTrue(lines[-2].startswith("XM2 "))

    def test_schematic_names_the_unique_matches(self):
        status, _, err = merge(CASES / "merge_known.spice", self.target, CASES / "merge_schematic.spice")
        self.assertEqual(status, 0, err)
        names = {line.split()[0]: line.split() for line in self.target.read_text().splitlines() if line.startswith("X")}
        self.assertEqual(sorted(names), ["X4", "XM0", "XM1", "XM2"])

    def test_schematic_name_needs_one_device_on_each_side(self):
        shorter = Path(self.folder.name) / "one_width.spice"
        shorter.write_text("\n".join(line for line in (CASES / "merge_known.spice").read_text().splitlines()
                                     if not line.startswith("X2 ")) + "\n")
        status, _, err = merge(shorter, self.target, CASES / "merge_schematic.spice")
        self.assertEqual(status, 0, err)
        names = {line.split()[0]: line.split() for line in self.target.read_text().splitlines() if line.startswith("X")}
        self.assertEqual(sorted(names), ["X4", "XM0", "XMA"])
        self.assertEqual(names["XMA"][1:4], ["out", "in", "VSS"])
        self.assertIn("w=2", names["XMA"])
        self.assertIn("l=8", names["XM0"])

    def test_missing_schematic_fails(self):
        status, _, err = merge(CASES / "merge_known.spice", self.target, CASES / "missing.spice")
        self.assertEqual(status, 1)
        self.assertIn("does not exist", err)

    def test_bad_inputs_fail(self):
        for case in ("merge_garbled.spice", "merge_no_width.spice", "merge_no_ends.spice", "merge_fingers_nf.spice",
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
