#!/usr/bin/env python3
import argparse
import ctypes
import ctypes.util
import math
import os
import re
import sys
from pathlib import Path

COLD = -40.0
HOT = 85.0
BITS = 5
UNTRIMMED_CODE = 0b10000
SWEEP_POINTS = 11
REFINE_STEPS = 4
MIN_SUPPLY_CURRENT = 100e-9
MIN_BIAS_CURRENT = 20e-9
MAX_BIAS_CURRENT = {False: 300e-9, True: 1.2e-6}
MAX_BUFFER_OFFSET = 0.05
TOP = Path("spice/bight_vref.spice")
SWEEP_FILE = "trim_sweep.dat"

ERROR_LINE = re.compile(
    r"\berror\b|fatal|simulation\(s\) aborted|interrupted|timestep too small|no such (command|vector|function)|"
    r"could not find|can't find|cannot open|unable to open|not a valid|undefined parameter|"
    r"too (few|many) parameters|unknown subckt",
    re.I)


class TrimError(Exception):
    pass


def successive_approximation(vref, bits=BITS):
    """Search the trim code with vref(code, temperature) in volts, starting from the middle code."""
    code = 0
    for bit in reversed(range(bits)):
        code |= 1 << bit
        cold = vref(code, COLD)
        hot = vref(code, HOT)

        # higher cold than hot means the bias is too low, so the bit stays
        if not cold > hot:
            code &= ~(1 << bit)
    return code


def sweep_temperatures(points=SWEEP_POINTS):
    step = (HOT - COLD) / (points - 1)
    return [COLD + index * step for index in range(points)]


def box_tc_ppm(temperatures, values):
    if len(values) < 2 or len(values) != len(temperatures):
        raise TrimError(f"box method needs matching temperatures and values, got {len(temperatures)} and {len(values)}")
    span = max(temperatures) - min(temperatures)
    mean = sum(values) / len(values)
    if span <= 0 or not mean > 0:
        raise TrimError(f"box method needs a temperature span and a positive mean (span {span}, mean {mean})")
    return (max(values) - min(values)) / (mean * span) * 1e6


def scalar(values, name):
    """The one finite number of an operating-point vector, or TrimError."""
    if values is None:
        raise TrimError(f"vector {name} is missing")
    if len(values) != 1:
        raise TrimError(f"vector {name} has {len(values)} values, expected one")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"vector {name} holds {value!r}, not a finite number")
    return float(value)


def check_log(lines, what):
    bad = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if bad:
        raise TrimError(f"ngspice failed on {what}: " + " | ".join(bad[:3]))


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class Ngspice:
    """libngspice in this process, so the models load once and the mismatch draw stays fixed."""

    def __init__(self, library=None):
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise TrimError(f"cannot load {path}: {error}") from None
        self.output = []
        self.exit_status = None

        send_char = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        send_stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        controlled_exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                           ctypes.c_void_p)
        self.callbacks = (send_char(self.on_output), send_stat(lambda *_: 0), controlled_exit(self.on_exit))
        self.library.ngSpice_Init.argtypes = [send_char, send_stat, controlled_exit] + [ctypes.c_void_p] * 4
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def on_output(self, text, identity, user):
        line = text.decode(errors="replace")
        self.output.append(line[7:] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def on_exit(self, status, unload, quit, identity, user):
        self.exit_status = status
        return 0

    def command(self, text):
        start = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        if self.exit_status is not None:
            raise TrimError(f"ngspice exited with status {self.exit_status} on '{text}'")
        check_log(self.output[start:], f"'{text}'")
        if status != 0:
            raise TrimError(f"ngspice returned {status} on '{text}'")

    def plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            return None
        return info.contents.v_realdata[:info.contents.v_length]


def bench_deck(header, netlist, top):
    # direct newton reaches the low-power operating point in about 150 iterations; at the default
    # limit of 100 each op falls back to gmin stepping, which takes about 1300
    lines = ["* trim search bench", f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"',
             ".option num_threads=1 gmin=1e-15 itl1=300", "",
             "vsupply VDD 0 {vdd}", "vground VSS 0 0",
             "vrange range_drive 0 0", "rrange range_drive RANGE 1k"]
    for bit in reversed(range(BITS)):
        level = "{vdd}" if UNTRIMMED_CODE >> bit & 1 else 0
        lines += [f"vtrim{bit} trim{bit}_drive 0 {level}", f"rtrim{bit} trim{bit}_drive TRIM{bit} 1k"]
    lines += ["vbufen bufen_drive 0 0", "rbufen bufen_drive BUFEN 1k"]
    lines += ["", "xvref VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS BUFEN VREFBUF bight_vref", "",
              "* next-stage loads",
              "cvrefbuf VREFBUF VSS 100p",
              "xload VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
              "vibias IBIAS ibias_load 0",
              "xsink ibias_load ibias_load VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              ".end"]
    return "\n".join(lines) + "\n"


class Bench:
    """Operating points of the whole reference at one trim code, range and temperature."""

    def __init__(self, spice, deck, vdd, buffered=False):
        self.spice = spice
        self.vdd = vdd
        self.buffered = buffered
        self.levels = {}
        spice.command("set ngbehavior=hsa")
        spice.command("set ng_nomodcheck")
        spice.command(f"source {deck}")
        self.drive("vbufen", vdd if buffered else 0)

    def drive(self, source, level):
        if self.levels.get(source) != level:
            self.spice.command(f"alter {source} dc = {level}")
            self.levels[source] = level

    def set_state(self, code, fast):
        if not 0 <= code < 1 << BITS:
            raise TrimError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
        for bit in range(BITS):
            self.drive(f"vtrim{bit}", self.vdd if code >> bit & 1 else 0)
        self.drive("vrange", self.vdd if fast else 0)

    def vref(self, code, temperature, fast=False):
        self.set_state(code, fast)
        self.spice.command(f"option temp = {temperature}")

        # a fresh dc solution stands for the tester's settled reading: on the tester every reading follows
        # a forced event (code written, TRIM0 toggled twice, 120 ms wait), because a temperature change moves
        # VH with no pin edge and the filter would carry it to VREF only after minutes
        before = self.spice.plot()
        self.spice.command("op")
        plot = self.spice.plot()
        if not plot or plot == before:
            raise TrimError(f"op at code {code}, {temperature} C left no new plot")

        vref = scalar(self.spice.vector(f"{plot}.vref"), "vref")
        supply = -scalar(self.spice.vector(f"{plot}.vsupply#branch"), "vsupply#branch")
        bias = scalar(self.spice.vector(f"{plot}.vibias#branch"), "vibias#branch")
        if not biased(supply, bias, fast):
            raise TrimError(f"supply current {supply:.3e} A and IBIAS {bias:.3e} A at code {code}, {temperature} C: "
                            "the core is not biased")
        if not self.buffered:
            return vref

        buffered = scalar(self.spice.vector(f"{plot}.vrefbuf"), "vrefbuf")
        if not follows(buffered, vref):
            raise TrimError(f"VREFBUF {buffered:.6f} V against VREF {vref:.6f} V at code {code}, {temperature} C: "
                            "the buffer does not follow")
        return buffered

    def sweep(self, code, fast=False):
        """VREF (or VREFBUF) at the sweep temperatures, cold first, from one dc sweep of temperature."""
        self.set_state(code, fast)

        # the sweep runs from the hot end and starts each point from the one before, as a slow
        # temperature change does; a fresh solution at each cold point can land on a false state
        temperatures = sweep_temperatures()
        columns = {name: list(reversed(values))
                   for name, values in self.hot_sweep(code, COLD, len(temperatures) - 1).items()}

        # a point where the sweep lost the bias is swept to again from the hot end in finer steps,
        # then solved on its own, and only a third failure ends the run
        read = columns["vrefbuf" if self.buffered else "vref"]
        values = []
        for index, temperature in enumerate(temperatures):
            if self.good(columns, index, fast):
                values.append(read[index])
                continue
            value = self.refine(code, temperature, fast)
            values.append(value if value is not None else self.vref(code, temperature, fast))
        return values

    def hot_sweep(self, code, stop, steps):
        """The columns of a dc sweep of temperature from the hot end to stop in equal steps, hot first."""
        before = self.spice.plot()
        self.spice.command(f"dc temp {HOT} {stop} {(stop - HOT) / steps}")
        plot = self.spice.plot()
        if not plot or plot == before:
            raise TrimError(f"temperature sweep at code {code} left no new plot")

        names = ["vref", "vsupply#branch", "vibias#branch"] + (["vrefbuf"] if self.buffered else [])
        columns = {}
        for name in names:
            values = self.spice.vector(f"{plot}.{name}")
            if values is None or len(values) != steps + 1 or not all(map(math.isfinite, values)):
                raise TrimError(f"temperature sweep at code {code}: vector {name} is missing, short or not finite")
            columns[name] = list(values)
        return columns

    def good(self, columns, index, fast):
        supply = -columns["vsupply#branch"][index]
        bias = columns["vibias#branch"][index]
        buffer_good = not self.buffered or follows(columns["vrefbuf"][index], columns["vref"][index])
        return biased(supply, bias, fast) and buffer_good

    def refine(self, code, temperature, fast, fine=REFINE_STEPS):
        """The reading at one temperature from a sweep down from the hot end in steps a fine-th of the sweep's, or None."""
        steps = max(1, round((HOT - temperature) / (HOT - COLD) * (SWEEP_POINTS - 1) * fine))
        try:
            columns = self.hot_sweep(code, temperature, steps)
        except TrimError:
            return None
        if not self.good(columns, -1, fast):
            return None
        return columns["vrefbuf" if self.buffered else "vref"][-1]


def biased(supply, bias, fast):
    """A solution with the core at its bias, neither at zero current nor on a state of many times its current."""
    return supply > MIN_SUPPLY_CURRENT and MIN_BIAS_CURRENT < bias < MAX_BIAS_CURRENT[bool(fast)]


def follows(buffered, vref):
    return abs(buffered - vref) <= MAX_BUFFER_OFFSET


def sweep(bench, code, fast):
    return bench.sweep(code, fast)


def trim(bench, fast, temperature):
    """The three figures of one corner or sample (box TC after trim, trim code, untrimmed VREF) and the sweep at the code."""
    untrimmed = bench.vref(UNTRIMMED_CODE, temperature, fast)
    code = successive_approximation(lambda code, point: bench.vref(code, point, False))
    values = sweep(bench, code, fast)
    return box_tc_ppm(sweep_temperatures(), values), code, untrimmed, values


def write_sweep(path, corner, fast, code, trimmed, untrimmed=None, node="vref"):
    """VREF or VREFBUF against temperature at the code found and, if given, at the untrimmed code, one line a temperature."""
    temperatures = sweep_temperatures()
    columns = [trimmed] + ([untrimmed] if untrimmed is not None else [])
    if any(len(column) != len(temperatures) for column in columns):
        raise TrimError(f"a sweep has {[len(column) for column in columns]} values for {len(temperatures)} temperatures")

    names = ["temperature_c", f"{node}_code_{code}_v"] + ([f"{node}_code_{UNTRIMMED_CODE}_v"] if untrimmed is not None else [])
    lines = [f"# trim sweep of bight_vref at {corner}, fast={int(fast)}", f"# code {code}", "# " + " ".join(names)]
    for index, temperature in enumerate(temperatures):
        lines.append(" ".join([f"{temperature:g}"] + [f"{column[index]:.9f}" for column in columns]))
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise TrimError(f"cannot write {path}: {error}") from None


def setting(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise TrimError(f"{name} is not set")
    return value.strip()


def number_setting(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} = {text!r} is not a finite number")
    return value


def flag_setting(name, text):
    flag = {"0": False, "0.0": False, "1": True, "1.0": True}.get(text)
    if flag is None:
        raise TrimError(f"{name} = {text!r}, expected 0 or 1")
    return flag


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Trim search and temperature sweep of bight_vref at one corner.",
        epilog="On a tester, each step of the search reads VREF at -40 and 85 C in the low-power range. At each "
               "temperature the tester writes the code, toggles TRIM0 twice so that the VREF precharge closes "
               "again, waits 120 ms and then reads VREF. The simulated search reads operating points instead.")
    parser.add_argument("--top", type=Path, default=TOP, help="top cell file (default: %(default)s)")
    parser.add_argument("--library", help="path of libngspice (default: found on the system)")
    options = parser.parse_args(argv)

    try:
        header = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        folder = Path(setting("SIGNOFF_DIR")).resolve()
        corner = setting("SIGNOFF_CORNER")
        vdd = number_setting("SIGNOFF_VDD")
        temperature = number_setting("SIGNOFF_TEMP")
        fast = flag_setting("SIGNOFF_FAST", setting("SIGNOFF_FAST"))

        # rows that read VREFBUF set bufen; the specification's rows read VREF with BUFEN low
        buffered = flag_setting("SIGNOFF_BUFEN", os.environ.get("SIGNOFF_BUFEN", "0").strip())
        for path in (header, netlist, options.top):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        folder.mkdir(parents=True, exist_ok=True)

        deck = (folder / "trim.sp").resolve()
        deck.write_text(bench_deck(header.resolve(), netlist.resolve(), options.top.resolve()))

        # ngspice writes its model-check report into the working folder
        os.chdir(folder)
        bench = Bench(Ngspice(options.library), deck, vdd, buffered)
        tc, code, untrimmed, trimmed_sweep = trim(bench, fast, temperature)

        # the untrimmed sweep costs a second temperature sweep, so the mismatch samples leave it out
        untrimmed_sweep = None
        if not os.environ.get("SIGNOFF_SEED", "").strip():
            untrimmed_sweep = sweep(bench, UNTRIMMED_CODE, fast)
        write_sweep(folder / SWEEP_FILE, corner, fast, code, trimmed_sweep, untrimmed_sweep,
                    "vrefbuf" if buffered else "vref")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    prefix = "vrefbuf_" if buffered else ""
    print(f"{prefix}tc_ppm = {tc:.2f}")
    print(f"{prefix}code = {code}")
    print(f"{prefix}untrimmed_v = {untrimmed:.6f}" if buffered else f"vref_untrimmed_v = {untrimmed:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
