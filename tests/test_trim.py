import io
import math
import os
import shutil
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402


def linear_reference(zero_code, slope_ppm=30.0, volts=0.52):
    """VREF(code, T) whose TC changes sign between floor(zero_code) and the next code."""
    def vref(code, temperature):
        tc = (code - zero_code) * slope_ppm * 1e-6
        return volts * (1 + tc * (temperature - 27.0))
    return vref


class Recorder:
    def __init__(self, vref):
        self.function = vref
        self.calls = []

    def __call__(self, code, temperature):
        self.calls.append((code, temperature))
        return self.function(code, temperature)

    def codes(self):
        return [code for code, _ in self.calls[::2]]


class SuccessiveApproximation(unittest.TestCase):
    def test_known_answer(self):
        recorder = Recorder(linear_reference(13.4))
        self.assertEqual(trim.successive_approximation(recorder), 13)
        self.assertEqual(recorder.codes(), [16, 8, 12, 14, 13])

    def test_every_crossing(self):
        for code in range(31):
            with self.subTest(code=code):
                self.assertEqual(trim.successive_approximation(linear_reference(code + 0.5)), code)

    def test_measures_cold_then_hot_at_each_step(self):
        recorder = Recorder(linear_reference(20.5))
        trim.successive_approximation(recorder)
        self.assertEqual(len(recorder.calls), 10)
        self.assertEqual([temperature for _, temperature in recorder.calls], [-40.0, 85.0] * 5)

    def test_cold_above_hot_raises_the_code(self):
        recorder = Recorder(lambda code, temperature: 0.55 - 1e-4 * temperature)
        self.assertEqual(trim.successive_approximation(recorder), 31)
        self.assertEqual(recorder.codes(), [16, 24, 28, 30, 31])

    def test_hot_above_cold_lowers_the_code(self):
        recorder = Recorder(lambda code, temperature: 0.55 + 1e-4 * temperature)
        self.assertEqual(trim.successive_approximation(recorder), 0)
        self.assertEqual(recorder.codes(), [16, 8, 4, 2, 1])

    def test_equal_cold_and_hot_clears_the_bit(self):
        self.assertEqual(trim.successive_approximation(lambda code, temperature: 0.5), 0)


class BoxMethod(unittest.TestCase):
    def test_sweep_points(self):
        temperatures = trim.sweep_temperatures()
        self.assertEqual(len(temperatures), 11)
        self.assertEqual(temperatures[0], -40.0)
        self.assertAlmostEqual(temperatures[1], -27.5)
        self.assertAlmostEqual(temperatures[-1], 85.0)

    def test_linear_rise(self):
        temperatures = trim.sweep_temperatures()
        values = [0.5 * (1 + 100e-6 * (t - 27)) for t in temperatures]
        self.assertAlmostEqual(trim.box_tc_ppm(temperatures, values), 100.0450202591166, places=6)

    def test_linear_fall_is_positive(self):
        temperatures = trim.sweep_temperatures()
        values = [0.5 * (1 - 100e-6 * (t - 27)) for t in temperatures]
        self.assertAlmostEqual(trim.box_tc_ppm(temperatures, values), 100.0 / (1 - 100e-6 * (22.5 - 27)), places=6)

    def test_parabola(self):
        temperatures = trim.sweep_temperatures()
        values = [0.5 + 1e-6 * (t - 22.5) ** 2 for t in temperatures]
        self.assertAlmostEqual(trim.box_tc_ppm(temperatures, values), 62.30529595015576, places=6)

    def test_flat(self):
        self.assertEqual(trim.box_tc_ppm([-40.0, 85.0], [0.5, 0.5]), 0.0)

    def test_bad_input(self):
        for temperatures, values in (([-40.0], [0.5]), ([-40.0, 85.0], [0.5]), ([27.0, 27.0], [0.5, 0.6]),
                                     ([-40.0, 85.0], [0.0, 0.0]), ([-40.0, 85.0], [-0.5, -0.4])):
            with self.subTest(temperatures=temperatures, values=values):
                with self.assertRaises(trim.TrimError):
                    trim.box_tc_ppm(temperatures, values)


class Values(unittest.TestCase):
    def test_good_value(self):
        self.assertEqual(trim.scalar([0.531], "vref"), 0.531)

    def test_missing_or_garbled_vector(self):
        for values in (None, [], [0.5, 0.5], [math.nan], [math.inf], ["0.531"], ["5.31e-0l"], [None], [True]):
            with self.subTest(values=values):
                with self.assertRaises(trim.TrimError):
                    trim.scalar(values, "vref")

    def test_clean_log(self):
        trim.check_log((CASES / "ngspice_clean.log").read_text().splitlines(), "op")

    def test_failed_logs(self):
        for name in ("ngspice_bad_model.log", "ngspice_op_failed.log", "ngspice_unknown_subckt.log"):
            with self.subTest(name=name):
                with self.assertRaises(trim.TrimError):
                    trim.check_log((CASES / name).read_text().splitlines(), "op")


class FakeSpice:
    """Stands in for libngspice: each op makes a new plot from vectors(code, temperature, fast)."""

    def __init__(self, vectors, new_plot=True):
        self.vectors = vectors
        self.new_plot = new_plot
        self.commands = []
        self.sources = {}
        self.temperature = None
        self.count = 0
        self.current = {}

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if words[0] == "alter":
            self.sources[words[1]] = float(words[-1])
        elif words[0] == "option":
            self.temperature = float(words[-1])
        elif words[0] == "op":
            code, fast = self.state()
            self.current = self.vectors(code, self.temperature, fast)
            if self.new_plot:
                self.count += 1
        elif words[:2] == ["dc", "temp"]:
            start, stop, step = (float(word) for word in words[2:5])
            points = round((stop - start) / step) + 1
            code, fast = self.state()
            self.current = {}
            for index in range(points):
                for name, values in self.vectors(code, start + index * step, fast).items():
                    self.current.setdefault(name, []).extend(values)
            if self.new_plot:
                self.count += 1

    def state(self):
        code = sum(1 << bit for bit in range(5) if self.sources.get(f"vtrim{bit}", 0) > 0.9)
        return code, self.sources.get("vrange", 0) > 0.9

    def plot(self):
        return f"op{self.count}" if self.count else ""

    def vector(self, name):
        plot, _, vector = name.partition(".")
        if plot != self.plot():
            return None
        return self.current.get(vector)


def healthy(code, temperature, fast):
    return {"vref": [linear_reference(13.4)(code, temperature) + 0.01 * fast],
            "vsupply#branch": [-1.3e-6], "vibias#branch": [1e-7]}


class OperatingPoints(unittest.TestCase):
    def bench(self, vectors, new_plot=True):
        return trim.Bench(FakeSpice(vectors, new_plot), "deck.sp", 1.8)

    def test_drives_code_range_and_temperature(self):
        bench = self.bench(healthy)
        self.assertAlmostEqual(bench.vref(0b10110, 85.0, fast=True), linear_reference(13.4)(22, 85.0) + 0.01)
        spice = bench.spice
        self.assertEqual([spice.sources[f"vtrim{bit}"] for bit in range(5)], [0, 1.8, 1.8, 0, 1.8])
        self.assertEqual(spice.sources["vrange"], 1.8)
        self.assertEqual(spice.temperature, 85.0)
        self.assertIn("source deck.sp", spice.commands)

    def test_no_new_plot(self):
        with self.assertRaises(trim.TrimError):
            self.bench(healthy, new_plot=False).vref(16, 27.0)

    def test_stale_plot_after_a_good_point(self):
        bench = self.bench(healthy)
        bench.vref(16, 27.0)
        bench.spice.new_plot = False
        with self.assertRaises(trim.TrimError):
            bench.vref(16, 85.0)

    def test_missing_vref(self):
        def vectors(code, temperature, fast):
            found = healthy(code, temperature, fast)
            del found["vref"]
            return found
        with self.assertRaises(trim.TrimError):
            self.bench(vectors).vref(16, 27.0)

    def test_garbled_vref(self):
        with self.assertRaises(trim.TrimError):
            self.bench(lambda *point: healthy(*point) | {"vref": [math.nan]}).vref(16, 27.0)

    def test_core_at_zero_current(self):
        for vectors in ({"vsupply#branch": [-5e-8]}, {"vsupply#branch": [2e-6]}, {"vibias#branch": [1e-12]},
                        {"vsupply#branch": []}):
            with self.subTest(vectors=vectors):
                with self.assertRaises(trim.TrimError):
                    self.bench(lambda *point: healthy(*point) | vectors).vref(16, 27.0)

    def test_code_out_of_range(self):
        with self.assertRaises(trim.TrimError):
            self.bench(healthy).vref(32, 27.0)

    def test_whole_procedure(self):
        bench = self.bench(healthy)
        tc, code, untrimmed, values = trim.trim(bench, fast=True, temperature=-40.0)
        self.assertEqual(code, 13)
        self.assertAlmostEqual(untrimmed, linear_reference(13.4)(16, -40.0) + 0.01)
        temperatures = trim.sweep_temperatures()
        self.assertEqual(values, [linear_reference(13.4)(13, t) + 0.01 for t in temperatures])
        expected = trim.box_tc_ppm(temperatures, values)
        self.assertAlmostEqual(tc, expected)
        self.assertAlmostEqual(tc, 7.8e-4 / (0.53003 * 125) * 1e6, places=3)

    def test_search_runs_in_the_low_power_range(self):
        ranges = []

        def vectors(code, temperature, fast):
            ranges.append(fast)
            return healthy(code, temperature, fast)

        trim.trim(self.bench(vectors), fast=True, temperature=27.0)
        self.assertEqual(ranges, [True] + [False] * 10 + [True] * 11)


class TemperatureSweep(unittest.TestCase):
    def bench(self, vectors, buffered=False):
        return trim.Bench(FakeSpice(vectors), "deck.sp", 1.8, buffered)

    def test_runs_from_the_hot_end(self):
        bench = self.bench(healthy)
        values = bench.sweep(13, fast=True)
        self.assertIn("dc temp 85.0 -40.0 -12.5", bench.spice.commands)
        temperatures = trim.sweep_temperatures()
        for value, temperature in zip(values, temperatures):
            self.assertAlmostEqual(value, linear_reference(13.4)(13, temperature) + 0.01)

    def test_unbiased_point_in_the_sweep_and_alone(self):
        def vectors(code, temperature, fast):
            found = healthy(code, temperature, fast)
            if temperature < -30:
                found["vibias#branch"] = [1e-12]
            return found
        with self.assertRaises(trim.TrimError):
            self.bench(vectors).sweep(13)

    def false_state_at_minus_15(self, lost):
        """A sweep whose point at -15 C sits on a state of many times the bias after the commands that lost() picks."""
        spice = FakeSpice(healthy)

        def vectors(code, temperature, fast):
            found = healthy(code, temperature, fast)
            if temperature == -15.0 and lost(spice.commands[-1]):
                found["vibias#branch"] = [2e-6]
            return found
        spice.vectors = vectors
        values = trim.Bench(spice, "deck.sp", 1.8).sweep(13)
        return spice, values[trim.sweep_temperatures().index(-15.0)]

    def test_false_state_in_the_sweep_solved_again(self):
        spice, value = self.false_state_at_minus_15(lambda command: command.startswith("dc"))
        self.assertEqual(spice.commands.count("op"), 1)
        self.assertAlmostEqual(value, linear_reference(13.4)(13, -15.0))

    def test_false_state_in_the_sweep_refined(self):
        spice, value = self.false_state_at_minus_15(lambda command: command.endswith(" -12.5"))
        self.assertIn("dc temp 85.0 -15.0 -3.125", spice.commands)
        self.assertEqual(spice.commands.count("op"), 0)
        self.assertAlmostEqual(value, linear_reference(13.4)(13, -15.0))

    def test_bias_window(self):
        self.assertTrue(trim.biased(1.3e-6, 1e-7, False))
        self.assertFalse(trim.biased(1.3e-6, 6.7e-7, False))
        self.assertTrue(trim.biased(5e-6, 6.7e-7, True))
        self.assertFalse(trim.biased(-1.75e-5, 2.1e-6, True))

    def test_short_or_garbled_sweep(self):
        for broken in ({"vref": []}, {"vref": [math.nan]}):
            with self.subTest(broken=broken):
                with self.assertRaises(trim.TrimError):
                    self.bench(lambda *point: healthy(*point) | broken).sweep(13)

    def test_buffer_that_stops_following(self):
        def vectors(code, temperature, fast):
            level = 0.0 if temperature == -27.5 else linear_reference(13.4)(code, temperature)
            return healthy(code, temperature, fast) | {"vrefbuf": [level]}
        with self.assertRaises(trim.TrimError):
            self.bench(vectors, buffered=True).sweep(13)

    def test_no_new_plot(self):
        bench = self.bench(healthy)
        bench.spice.new_plot = False
        with self.assertRaises(trim.TrimError):
            bench.sweep(13)


class BufferedReading(unittest.TestCase):
    def bench(self, vectors):
        return trim.Bench(FakeSpice(vectors), "deck.sp", 1.8, buffered=True)

    def test_reads_vrefbuf_with_bufen_high(self):
        bench = self.bench(lambda *point: healthy(*point) | {"vrefbuf": [0.5012]})
        self.assertAlmostEqual(bench.vref(16, 27.0), 0.5012)
        self.assertEqual(bench.spice.sources["vbufen"], 1.8)

    def test_bufen_low_by_default(self):
        bench = trim.Bench(FakeSpice(healthy), "deck.sp", 1.8)
        self.assertEqual(bench.spice.sources["vbufen"], 0)

    def test_buffer_that_does_not_follow(self):
        for vectors in ({"vrefbuf": [0.0]}, {"vrefbuf": []}, {}):
            with self.subTest(vectors=vectors):
                with self.assertRaises(trim.TrimError):
                    self.bench(lambda *point: healthy(*point) | vectors).vref(16, 27.0)

    def test_deck_drives_bufen_through_its_source(self):
        deck = trim.bench_deck(Path("header.spice"), Path("cells.spice"), Path("top.spice"))
        self.assertIn("vbufen bufen_drive 0 0", deck)
        self.assertIn("IBIAS BUFEN VREFBUF bight_vref", deck)


class SweepFile(unittest.TestCase):
    def setUp(self):
        self.path = Path(os.environ.get("TMPDIR", "/tmp")) / f"test_trim_sweep_{os.getpid()}.dat"
        self.addCleanup(self.path.unlink, missing_ok=True)

    def rows(self):
        lines = self.path.read_text().splitlines()
        return [line for line in lines if line.startswith("#")], [line.split() for line in lines if not line.startswith("#")]

    def test_corner_run(self):
        trimmed = [0.5 + 1e-5 * index for index in range(11)]
        untrimmed = [0.52 - 2e-4 * index for index in range(11)]
        trim.write_sweep(self.path, "tt", False, 13, trimmed, untrimmed)
        comments, rows = self.rows()
        self.assertIn("# code 13", comments)
        self.assertEqual(comments[-1], "# temperature_c vref_code_13_v vref_code_16_v")
        self.assertEqual(len(rows), 11)
        self.assertEqual(rows[0], ["-40", "0.500000000", "0.520000000"])
        self.assertEqual(rows[-1], ["85", "0.500100000", "0.518000000"])

    def test_sample_has_no_untrimmed_column(self):
        trim.write_sweep(self.path, "tt", True, 9, [0.5] * 11)
        comments, rows = self.rows()
        self.assertIn("fast=1", comments[0])
        self.assertEqual(comments[-1], "# temperature_c vref_code_9_v")
        self.assertEqual({len(row) for row in rows}, {2})

    def test_vrefbuf_columns(self):
        trim.write_sweep(self.path, "tt", False, 17, [0.5] * 11, node="vrefbuf")
        comments, rows = self.rows()
        self.assertEqual(comments[-1], "# temperature_c vrefbuf_code_17_v")

    def test_short_sweep(self):
        for trimmed, untrimmed in (([0.5] * 10, None), ([0.5] * 11, [0.5] * 12)):
            with self.subTest(trimmed=len(trimmed)):
                with self.assertRaises(trim.TrimError):
                    trim.write_sweep(self.path, "tt", False, 13, trimmed, untrimmed)
        self.assertFalse(self.path.exists())


class CommandLine(unittest.TestCase):
    def environment(self, folder, **changes):
        settings = {"SIGNOFF_HEADER": str(CASES / "ngspice_clean.log"), "SIGNOFF_NETLIST": str(CASES / "ngspice_clean.log"),
                    "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                    "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1", "SIGNOFF_FAST": "0"}
        settings.update(changes)
        return {name: value for name, value in settings.items() if value is not None}

    def run_main(self, **changes):
        folder = Path(os.environ.get("TMPDIR", "/tmp")) / f"test_trim_{os.getpid()}"
        errors = io.StringIO()
        with mock.patch.dict(os.environ, self.environment(folder, **changes), clear=True), redirect_stderr(errors):
            status = trim.main(["--top", str(CASES / "ngspice_clean.log")])
        return status, errors.getvalue()

    def test_missing_files_and_settings(self):
        for changes in ({"SIGNOFF_HEADER": str(CASES / "missing.spice")}, {"SIGNOFF_NETLIST": str(CASES / "missing.spice")},
                        {"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "1.8V"}, {"SIGNOFF_TEMP": "nan"}, {"SIGNOFF_FAST": "2"}, {"SIGNOFF_FAST": "0.5"},
                        {"SIGNOFF_DIR": ""}):
            with self.subTest(changes=changes):
                status, errors = self.run_main(**changes)
                self.assertNotEqual(status, 0)
                self.assertTrue(errors.startswith("trim: "))

    def test_untrimmed_sweep_in_corner_runs_only(self):
        folder = Path(os.environ.get("TMPDIR", "/tmp")) / f"test_trim_main_{os.getpid()}"
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        self.addCleanup(os.chdir, os.getcwd())
        for seed, columns, sweeps in (("", 3, 2), ("1", 2, 1)):
            with self.subTest(seed=seed):
                spice = FakeSpice(healthy)
                output = io.StringIO()
                with mock.patch.dict(os.environ, self.environment(folder, SIGNOFF_SEED=seed), clear=True), \
                        mock.patch.object(trim, "Ngspice", return_value=spice), redirect_stdout(output):
                    self.assertEqual(trim.main(["--top", str(CASES / "ngspice_clean.log")]), 0)
                rows = [line.split() for line in (folder / trim.SWEEP_FILE).read_text().splitlines()
                        if not line.startswith("#")]
                self.assertEqual({len(row) for row in rows}, {columns})
                self.assertEqual(spice.commands.count("op"), 11)
                self.assertEqual(len([command for command in spice.commands if command.startswith("dc temp")]), sweeps)
                self.assertIn("code = 13", output.getvalue())

    def test_missing_top(self):
        folder = Path(os.environ.get("TMPDIR", "/tmp")) / f"test_trim_{os.getpid()}"
        with mock.patch.dict(os.environ, self.environment(folder), clear=True), redirect_stderr(io.StringIO()):
            self.assertNotEqual(trim.main(["--top", str(CASES / "missing.spice")]), 0)


if __name__ == "__main__":
    unittest.main()
