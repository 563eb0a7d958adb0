#!/usr/bin/env python3
"""Draws the datasheet plots in doc/ from the data files that the signoff sim runs leave (make plots)."""
import argparse
import math
import re
import sys
from pathlib import Path

RUNS = Path("build/signoff")
DOC = Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = {0: "low-power", 1: "fast"}
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
RANGE_COLOURS = {0: "tab:blue", 1: "tab:orange"}
SIZE = (6, 3.5)
DPI = 100
GENERATOR = "scripts/plot_datasheet.py"
SOURCE = "extracted layout"
STARTUP_CORNERS = ("tt", "ss_cold")
STARTUP_STOPS = {0: 400e-6, 1: 150e-6}
EVENTS = (1, 5)
T_WAIT = 120e-3
BEFORE_EVENT = 100e-6

COMMANDS = {
    "temperature": "signoff sim signoff/vref.toml trim --corner tt,ss_cold,ff_hot --at fast=0 --samples 0",
    "psr": "signoff sim signoff/vref.toml model --corner tt",
    "startup": "signoff sim signoff/vref.toml startup --corner tt,ss_cold",
    "noise": "signoff sim signoff/vref.toml noise --corner tt,ss_cold,ff_hot",
    "recovery": "signoff sim signoff/vref.toml events --corner tt",
}


class DataError(Exception):
    pass


def folder_parameters(name, corner):
    """{parameter: value} of a run folder named CORNER_NAME_VALUE..., or None for another corner or a bad name."""
    if not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_")
    if len(words) % 2:
        return None
    parameters = {}
    for key, text in zip(words[::2], words[1::2]):
        try:
            parameters[key] = float(text)
        except ValueError:
            return None
    return parameters


def run_folder(runs, bench, corner, **parameters):
    """The one run folder of a bench at a corner and parameters; signoff writes 0 or 0.0 as it was given."""
    base = runs / f"vref.sim.{bench}" / "spec" / bench
    if not base.is_dir():
        raise DataError(f"{base} does not exist")
    found = [folder for folder in sorted(base.iterdir())
             if folder.is_dir() and folder_parameters(folder.name, corner) == parameters]
    wanted = " ".join([corner] + [f"{key}={value:g}" for key, value in parameters.items()])
    if not found:
        raise DataError(f"no run of {bench} at {wanted} in {base}")
    if len(found) > 1:
        raise DataError(f"{len(found)} runs of {bench} at {wanted} in {base}: " + ", ".join(folder.name for folder in found))
    return found[0]


def read_columns(path, count, names=None, span=None):
    """The columns of a data file of numbers. Lines starting with # are comments, and names, if given, are those
    of wrdata's first line. The first column must rise and, if span is given, reach from its start to its end."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if names is not None and header is None:
            header = [word.lower() for word in words]
            if header != [name.lower() for name in names]:
                raise DataError(f"{path}:{number}: columns {' '.join(words)}, expected {' '.join(names)}")
            continue
        if len(words) != count:
            raise DataError(f"{path}:{number}: {len(words)} fields, expected {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: '{line.strip()}' is not {count} numbers") from None
        if not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: '{line.strip()}' holds a value that is not finite")
        if rows and not values[0] > rows[-1][0]:
            raise DataError(f"{path}:{number}: {words[0]} does not follow {rows[-1][0]:g}")
        rows.append(values)
    if names is not None and header is None:
        raise DataError(f"{path} has no line of column names")
    if len(rows) < 2:
        raise DataError(f"{path} holds {len(rows)} lines of data")

    if span is not None:
        start, end = span
        first, last = rows[0][0], rows[-1][0]
        if not (first <= start or math.isclose(first, start, rel_tol=1e-6, abs_tol=1e-12)) or \
                not (last >= end or math.isclose(last, end, rel_tol=1e-6, abs_tol=1e-12)):
            raise DataError(f"{path} runs from {rows[0][0]:g} to {rows[-1][0]:g}, not from {start:g} to {end:g}")
    return [list(column) for column in zip(*rows)]


def read_trim_sweep(path):
    """Temperatures, VREF at the code found, VREF at code 16, and the code, from trim.py's sweep of a corner run."""
    columns = read_columns(path, 3, span=(-40, 85))
    codes = re.findall(r"(?m)^# code (\d+)$", path.read_text())
    if len(codes) != 1:
        raise DataError(f"{path} names {len(codes)} trim codes, expected one")
    return columns[0], columns[1], columns[2], int(codes[0])


def released(path, columns):
    """Time at which the precharge switch opens for the last time, where hold falls through VDD / 2."""
    time, supply, _, _, hold = columns
    closed = [level > rail / 2 for level, rail in zip(hold, supply)]
    falls = [index for index in range(1, len(time)) if closed[index - 1] and not closed[index]]
    if not falls or any(closed[falls[-1]:]):
        raise DataError(f"{path}: the precharge switch does not open")
    return time[falls[-1]]


# data of each plot

def temperature_data(runs):
    return {corner: read_trim_sweep(run_folder(runs, "trim", corner, fast=0) / "trim_sweep.dat") for corner in CORNERS}


def psr_data(runs):
    curves = {}
    for fast in RANGES:
        folder = run_folder(runs, "model", "tt", fast=fast)
        for kind in ("transistors", "model"):
            curves[fast, kind] = read_columns(folder / f"psr_{kind}.dat", 2, span=(10, 80e6))
    return curves


def startup_data(runs):
    names = ["time", "v(VDD)", "v(xdut.xcore.VR)", "v(VREF)"]
    waves = {}
    for fast, stop in STARTUP_STOPS.items():
        for corner in STARTUP_CORNERS:
            folder = run_folder(runs, "startup", corner, fast=fast)
            waves[corner, fast] = read_columns(folder / "startup.dat", 4, names, span=(0, stop))
    return waves


def noise_data(runs):
    names = ["frequency", "onoise_spectrum"]
    spectra = {}
    for corner in CORNERS:
        for fast in RANGES:
            folder = run_folder(runs, "noise", corner, fast=fast)
            low = read_columns(folder / "vref_noise_lf.dat", 2, names, span=(0.1, 10))
            high = read_columns(folder / "vref_noise_hf.dat", 2, names, span=(10, 100e3))
            if not math.isclose(low[0][-1], high[0][0], rel_tol=1e-6):
                raise DataError(f"{folder}: the two noise sweeps do not meet at 10 Hz")
            spectra[corner, fast] = [low[0] + high[0][1:], low[1] + high[1][1:]]
    return spectra


def recovery_data(runs):
    """Waves of events 1 and 5 of each range's events run at tt; the events deck writes the file around an
    event from BEFORE_EVENT ahead of it."""
    names = ["time", "v(VDD)", "v(VREF)", "v(xdut.xcore.VH)", "v(xdut.xcore.hold)"]
    waves = {}
    for event in EVENTS:
        for fast in RANGES:
            folder = run_folder(runs, "events", "tt", fast=fast)
            near_event = read_columns(folder / f"events_event_{event}.dat", 5, names)
            start = near_event[0][0] + BEFORE_EVENT
            if near_event[0][-1] < start + 1e-3 * (1 - 1e-6):
                raise DataError(f"{folder}: events_event_{event}.dat ends before 1 ms after the event")
            whole = read_columns(folder / f"events_run_{event}.dat", 5, names, span=(start - 5e-3, start + T_WAIT))
            near_release = read_columns(folder / f"events_release_{event}.dat", 5, names)
            release = released(folder / f"events_release_{event}.dat", near_release)
            if abs(release - released(folder / f"events_run_{event}.dat", whole)) > 100e-6:
                raise DataError(f"{folder}: events_release_{event}.dat and events_run_{event}.dat disagree on the release")
            waves[event, fast] = start, whole, near_event, near_release, release
    return waves


# figures

def new_figure(pyplot, panels=1, **options):
    return pyplot.subplots(1, panels, figsize=SIZE, dpi=DPI, **options)


def finish(pyplot, figure, path, title, source=SOURCE, rect=(0, 0.02, 1, 1)):
    figure.suptitle(title, fontsize=10)
    figure.text(0.995, 0.005, f"{source}, drawn by {GENERATOR}", fontsize=6, color="grey", ha="right", va="bottom")
    figure.tight_layout(rect=rect)
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Description": f"bight-vref, {source}"})
    pyplot.close(figure)


def draw_temperature(pyplot, sweeps, path):
    figure, axes = new_figure(pyplot)
    for corner, (temperatures, trimmed, untrimmed, code) in sweeps.items():
        colour = CORNER_COLOURS[corner]
        axes.plot(temperatures, untrimmed, color=colour, linestyle="--", marker=".", label=f"{corner}, code 16")
        axes.plot(temperatures, trimmed, color=colour, marker=".", label=f"{corner}, code {code}")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (V)")
    axes.set_xlim(-40, 85)
    axes.grid(alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5))
    finish(pyplot, figure, path, "VREF against temperature, low-power range, untrimmed (dashed) and trimmed")


def draw_psr(pyplot, curves, path):
    figure, axes = new_figure(pyplot)
    for (fast, kind), (frequencies, psr) in curves.items():
        label = f"{RANGES[fast]}, {'transistors' if kind == 'transistors' else 'Verilog-A model'}"
        axes.semilogx(frequencies, psr, color=RANGE_COLOURS[fast], linestyle="-" if kind == "transistors" else "--",
                      label=label)
    axes.set_xlim(10, 80e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    finish(pyplot, figure, path, "PSR of VREF, tt, transistors and Verilog-A model",
           source="transistors from the extracted layout")


def draw_startup(pyplot, waves, path):
    figure, panels = new_figure(pyplot, 2, sharey=True)
    for axes, fast in zip(panels, RANGES):
        for corner in STARTUP_CORNERS:
            time, supply, vr, vref = waves[corner, fast]
            microseconds = [value * 1e6 for value in time]
            style = "-" if corner == "tt" else "--"
            axes.plot(microseconds, supply, color="grey", linestyle=style, linewidth=0.8,
                      label="VDD" if corner == "tt" else None)
            axes.plot(microseconds, vr, color="tab:green", linestyle=style, label=f"VR, {corner}")
            axes.plot(microseconds, vref, color="tab:blue", linestyle=style, label=f"VREF, {corner}")
        axes.set_title(f"{RANGES[fast]} range")
        axes.set_xlabel("Time (µs)")
        axes.set_xlim(0, STARTUP_STOPS[fast] * 1e6)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend(loc="center right")
    finish(pyplot, figure, path, "Start-up after a 10 µs supply ramp from 0 V, tt (solid) and ss_cold (dashed)")


def draw_noise(pyplot, spectra, path):
    figure, axes = new_figure(pyplot)
    for (corner, fast), (frequencies, density) in spectra.items():
        axes.loglog(frequencies, [value * 1e9 for value in density], color=CORNER_COLOURS[corner],
                    linestyle="-" if fast == 0 else "--", label=f"{corner}, {RANGES[fast]}")
    axes.set_xlim(0.1, 100e3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/√Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(ncol=2, loc="lower left")
    finish(pyplot, figure, path, "VREF noise density, low-power (solid) and fast (dashed) range")


def draw_recovery(pyplot, waves, path):
    figure, (around_event, through, around_release) = new_figure(pyplot, 3)
    for (event, fast), (start, whole, near_event, near_release, release) in waves.items():
        style = {"color": RANGE_COLOURS[fast], "linestyle": "-" if event == 1 else "--", "linewidth": 1.2}
        label = f"toggle from {RANGES[fast]}" if event == 1 else f"dip, {RANGES[fast]}"
        end = whole[2][-1]
        around_event.plot([(time - start) * 1e6 for time in near_event[0]], near_event[2], label=label, **style)
        through.plot([(time - start) * 1e3 for time in whole[0]], [(value - end) * 1e3 for value in whole[2]], **style)
        through.axvline((release - start) * 1e3, color=style["color"], linestyle=":", linewidth=0.8)
        around_release.plot([(time - release) * 1e6 for time in near_release[0]],
                            [(value - end) * 1e6 for value in near_release[2]], **style)

    around_event.set_xlim(-50, 500)
    around_event.set_xlabel("After the event (µs)")
    around_event.set_ylabel("VREF (V)")
    around_event.set_title("event")
    through.set_xlim(-5, T_WAIT * 1e3)
    through.set_ylim(-0.3, 0.3)
    through.set_xlabel("After the event (ms)")
    through.set_ylabel("VREF − end value (mV)")
    through.set_title("until the release (dotted)")
    around_release.set_xlim(-50, 250)
    around_release.set_xlabel("After the release (µs)")
    around_release.set_ylabel("VREF − end value (µV)")
    around_release.set_title("release")
    for axes in (around_event, through, around_release):
        axes.grid(alpha=0.3)
    figure.legend(loc="lower center", ncol=4, bbox_to_anchor=(0.5, 0.03))
    finish(pyplot, figure, path, "VREF after a RANGE toggle or a 20 µs supply dip to 0 V, tt", rect=(0, 0.1, 1, 1))


PLOTS = {
    "temperature": ("plot_vref_temperature.png", temperature_data, draw_temperature),
    "psr": ("plot_psr.png", psr_data, draw_psr),
    "startup": ("plot_startup.png", startup_data, draw_startup),
    "noise": ("plot_noise.png", noise_data, draw_noise),
    "recovery": ("plot_recovery.png", recovery_data, draw_recovery),
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw the datasheet plots from the runs of signoff sim.",
        epilog="The runs behind each plot: " + "; ".join(f"{name}: {command}" for name, command in COMMANDS.items()))
    parser.add_argument("--only", action="append", choices=list(PLOTS), metavar="NAME",
                        help=f"draw this plot alone, may be repeated ({', '.join(PLOTS)})")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the signoff runs (default: %(default)s)")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder for the PNGs (default: %(default)s)")
    options = parser.parse_args(argv)

    # every plot reads all its data before it draws, so a bad file leaves no partial PNG
    found, failed = {}, []
    for name in options.only or PLOTS:
        try:
            found[name] = PLOTS[name][1](options.runs)
        except DataError as error:
            print(f"plot_datasheet: {name} not drawn: {error}; its data come from: {COMMANDS[name]}", file=sys.stderr)
            failed.append(name)

    if found:
        try:
            import matplotlib
        except ImportError:
            print("plot_datasheet: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
            return 1
        matplotlib.use("Agg")
        matplotlib.rcParams.update({"font.size": 8, "legend.fontsize": 7, "axes.titlesize": 8})
        from matplotlib import pyplot
        for name, data in found.items():
            file_name, _, draw = PLOTS[name]
            draw(pyplot, data, options.doc / file_name)
            print(options.doc / file_name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
