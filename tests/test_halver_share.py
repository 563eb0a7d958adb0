import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class HalverShareTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run_folder = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def prepare(self, view, netlist=None, raw=None):
        shutil.copy(CASES / "halver_run.sp", self.run_folder / "run.sp")
        (self.run_folder / "cells.spice").write_text(netlist if netlist is not None else (CASES / f"halver_{view}.spice").read_text())
        if raw is not False:
            (self.run_folder / "code31_op.raw").write_text(raw if raw is not None else (CASES / f"halver_{view}.raw").read_text())

    def share(self, environment=None):
        if environment is None:
            environment = {"SIGNOFF_DIR": str(self.run_folder), "SIGNOFF_NETLIST": str(self.run_folder / "cells.spice")}
        result = subprocess.run(["tclsh", str(ROOT / "scripts" / "halver_share.tcl")], capture_output=True, text=True,
                                timeout=60, env={"PATH": os.environ["PATH"], **environment})
        return result.returncode, result.stdout, result.stderr

    def test_extracted_core(self):
        self.prepare("extracted")
        status, out, err = self.share()
        self.assertEqual(status, 0, err)
        values = figures(out)
        self.assertAlmostEqual(values["halver_na"], 0.7)
        self.assertAlmostEqual(values["mp6_na"], 100.0)
        self.assertAlmostEqual(values["halver_pct"], 0.7)

    def test_schematic_core(self):
        self.prepare("schematic")
        status, out, err = self.share()
        self.assertEqual(status, 0, err)
        values = figures(out)
        self.assertAlmostEqual(values["halver_na"], 0.3)
        self.assertAlmostEqual(values["mp6_na"], 100.0)
        self.assertAlmostEqual(values["halver_pct"], 0.3)

    def test_missing_devices_fail(self):
        extracted = (CASES / "halver_extracted.spice").read_text()
        cases = {
            "halver net lost": (extracted.replace("xhalver_nu1", "net_12_3"), "the halver's nu1"),
            "mp6 net lost": (extracted.replace("xrefgen_mid ", "net_4_5 "), "refgen's mid"),
            "copy missing": (extracted.replace("XM99 net_51_1 xrefgen_gfast", "XM99 net_51_1 net_7_8"), "fast-range copies"),
            "no core": (extracted.replace("bight_vref_core", "other_core"), "instances of bight_vref_core"),
        }
        for case, (netlist, message) in cases.items():
            with self.subTest(case=case):
                self.prepare("extracted", netlist=netlist)
                status, out, err = self.share()
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertTrue(err.startswith("halver_share: "), err)
                self.assertIn(message, err)

    def test_bad_operating_point_fails(self):
        raw = (CASES / "halver_extracted.raw").read_text()
        cases = {
            "missing": (False, "does not exist"),
            "garbled": ("Title: nothing\n", "no ASCII raw file"),
            "short": (raw.rsplit("\n", 4)[0] + "\n", "values for 9 vectors"),
            "device missing": (raw.replace("xm226", "xm227"), "no drain current of xdut.xcore.xm226"),
        }
        for case, (text, message) in cases.items():
            with self.subTest(case=case):
                self.prepare("extracted", raw=text)
                status, out, err = self.share()
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn(message, err)

    def test_needs_the_run_folder(self):
        status, out, err = self.share(environment={})
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_DIR is not set", err)


if __name__ == "__main__":
    unittest.main()
