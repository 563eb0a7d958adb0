import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402


class Folders(unittest.TestCase):
    def setUp(self):
        self.runs = Path(tempfile.mkdtemp(dir=os.environ.get("TMPDIR")))
        self.addCleanup(shutil.rmtree, self.runs)
        self.base = self.runs / "vref.sim.events" / "spec" / "events"

    def make(self, *names):
        for name in names:
            (self.base / name).mkdir(parents=True)

    def test_parameters(self):
        self.assertEqual(plot_datasheet.folder_parameters("tt_fast_0", "tt"), {"fast": 0})
        self.assertEqual(plot_datasheet.folder_parameters("ss_cold_event_1.0_fast_0.0", "ss_cold"), {"event": 1, "fast": 0})
        self.assertEqual(plot_datasheet.folder_parameters("tt_fast_0_sample_3", "tt"), {"fast": 0, "sample": 3})
        for name, corner in (("ss_cold_fast_0", "ss"), ("tt_fast", "tt"), ("tt_fast_x", "tt"), ("ff_hot_fast_1", "tt")):
            with self.subTest(name=name, corner=corner):
                self.assertIsNone(plot_datasheet.folder_parameters(name, corner))

    def test_finds_the_one_run(self):
        self.make("tt_event_1.0_fast_0", "tt_event_1.0_fast_1", "tt_event_5.0_fast_0", "ss_cold_event_1.0_fast_0")
        found = plot_datasheet.run_folder(self.runs, "events", "tt", event=1, fast=0)
        self.assertEqual(found.name, "tt_event_1.0_fast_0")

    def test_samples_are_not_the_corner_run(self):
        self.make("tt_event_1_fast_0_sample_1")
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.run_folder(self.runs, "events", "tt", event=1, fast=0)

    def test_missing_or_twice(self):
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.run_folder(self.runs, "events", "tt", event=1, fast=0)
        self.make("tt_event_1_fast_0", "tt_event_1.0_fast_0.0")
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.run_folder(self.runs, "events", "tt", event=1, fast=0)


class DataFiles(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(dir=os.environ.get("TMPDIR")))
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = self.folder / "data.dat"

    def read(self, text, count=2, names=None, span=None):
        self.path.write_text(text)
        return plot_datasheet.read_columns(self.path, count, names, span)

    def test_two_columns_with_comments(self):
        columns = self.read("# frequency psr\n10 60.5\n# middle\n1e3 55\n80e6 31.25\n", span=(10, 80e6))
        self.assertEqual(columns, [[10.0, 1e3, 80e6], [60.5, 55.0, 31.25]])

    def test_wrdata_names(self):
        text = " time  v(VDD)  v(VREF) \n 0.0e+00  0.0e+00  0.0e+00 \n 5.0e-10  9.0e-05  7.1e-08 \n"
        columns = self.read(text, 3, ["time", "v(VDD)", "v(VREF)"])
        self.assertEqual(columns[2], [0.0, 7.1e-08])

    def test_malformed(self):
        for text, names, span in (("10 60\n", None, None),
                                  ("10 60\n20\n", None, None),
                                  ("10 60\n20 60 1\n", None, None),
                                  ("10 60\n20 6O\n", None, None),
                                  ("10 60\n20 nan\n", None, None),
                                  ("10 60\n20 inf\n", None, None),
                                  ("20 60\n10 60\n", None, None),
                                  ("10 60\n10 60\n", None, None),
                                  ("10 60\n1e3 50\n", None, (10, 80e6)),
                                  ("100 60\n80e6 50\n", None, (10, 80e6)),
                                  (" 10 60\n20 50\n", ["frequency", "onoise_spectrum"], None),
                                  (" time v(VREF)\n0 1\n1 1\n", ["time", "v(VDD)"], None),
                                  ("", None, None)):
            with self.subTest(text=text):
                with self.assertRaises(plot_datasheet.DataError):
                    self.read(text, names=names, span=span)

    def test_missing(self):
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_columns(self.folder / "missing.dat", 2)

    def test_trim_sweep(self):
        rows = "\n".join(f"{-40 + 12.5 * index:g} 0.53 0.52" for index in range(11))
        self.path.write_text(f"# trim sweep of bight_vref at tt, fast=0\n# code 18\n# temperature_c a b\n{rows}\n")
        temperatures, trimmed, untrimmed, code = plot_datasheet.read_trim_sweep(self.path)
        self.assertEqual((temperatures[0], temperatures[-1], code), (-40.0, 85.0, 18))

    def test_trim_sweep_of_a_sample(self):
        rows = "\n".join(f"{-40 + 12.5 * index:g} 0.53" for index in range(11))
        self.path.write_text(f"# code 18\n{rows}\n")
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_trim_sweep(self.path)

    def test_release(self):
        columns = [[0, 1, 2, 3, 4], [1.8] * 5, [0.5] * 5, [0.5] * 5, [0, 1.8, 1.8, 0, 0]]
        self.assertEqual(plot_datasheet.released(self.path, columns), 3)
        for hold in ([0, 1.8, 1.8, 1.8, 1.8], [0] * 5, [1.8, 0, 0, 1.8, 1.8]):
            with self.subTest(hold=hold):
                with self.assertRaises(plot_datasheet.DataError):
                    plot_datasheet.released(self.path, columns[:4] + [hold])


class CommandLine(unittest.TestCase):
    def test_missing_runs_fail(self):
        runs = Path(tempfile.mkdtemp(dir=os.environ.get("TMPDIR")))
        self.addCleanup(shutil.rmtree, runs)
        errors = io.StringIO()
        with redirect_stderr(errors):
            status = plot_datasheet.main(["--only", "psr", "--runs", str(runs), "--doc", str(runs)])
        self.assertEqual(status, 1)
        self.assertIn("psr", errors.getvalue())
        self.assertEqual(list(runs.iterdir()), [])


if __name__ == "__main__":
    unittest.main()
