# the extraction renumbers the devices but keeps the core's net names, so the halver and MP6
# are found by their nets in the run's own netlist, and their currents in the operating point
# that the dc deck writes at code 11111

import os
import re
import sys
from pathlib import Path

CORE = "bight_vref_core"
MP6_COPIES = 3
PARAMETER = re.compile(r"""\s+[\w.]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")


class Missing(Exception):
    pass


def cards(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.split(r"\s[;$]\s", card)[0] for card in joined]


def read_netlists(*texts):
    subcircuits, top = {}, []
    for text in texts:
        current = None
        for card in cards(text):
            fields = card.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                current = subcircuits[fields[1].lower()] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword == ".control":
                break
            elif keyword.startswith("x"):
                (current[1] if current else top).append(card)
    return subcircuits, top


def flatten(subcircuits, top):
    """Every instance of a subcircuit that the netlists do not define, with its full name and nets."""
    devices, cores = [], []

    def expand(instances, prefix, nets):
        for card in instances:
            fields = PARAMETER.sub("", " " + card).split()
            name, nodes, cell = fields[0].lower(), [node.lower() for node in fields[1:-1]], fields[-1].lower()
            path = prefix + name
            mapped = [nets.get(node, node if not prefix else prefix + node) for node in nodes]
            if cell not in subcircuits:
                devices.append((path, cell, mapped))
                continue
            ports, body = subcircuits[cell]
            if len(ports) != len(mapped):
                raise Missing(f"{path} gives {len(mapped)} nets to {cell}, which has {len(ports)} ports")
            if cell == CORE:
                cores.append(path)
            inner = dict(zip(ports, mapped))
            inner["0"] = "0"
            expand(body, path + ".", inner)

    expand(top, "", {"0": "0"})
    return devices, cores


def flat(net):
    return net.replace(".", "_")


def find_devices(devices, core):
    """The halver's top device and the four MP6 devices: the main one and its fast-range copies."""
    base = flat(core) + "_"
    vr, nu1, mid, gfast = (base + name for name in ("vr", "xhalver_nu1", "xrefgen_mid", "xrefgen_gfast"))
    halver, mp6, copies = [], [], []
    for path, cell, nodes in devices:
        if len(nodes) != 4 or not cell.startswith("sky130_fd_pr__pfet"):
            continue
        drain, gate, source, _ = (flat(node) for node in nodes)
        channel = {drain, source}
        if vr not in channel or len(channel) != 2:
            continue
        other = (channel - {vr}).pop()
        if other == nu1:
            halver.append(path)
        elif other == mid:
            mp6.append(path)
        elif gate == gfast:
            copies.append(path)
    if len(halver) != 1:
        raise Missing(f"{len(halver)} devices from VR to the halver's nu1, not one")
    if len(mp6) != 1:
        raise Missing(f"{len(mp6)} devices from VR to refgen's mid, not one")
    if len(copies) != MP6_COPIES:
        raise Missing(f"{len(copies)} fast-range copies of MP6 gated by refgen's gfast, not {MP6_COPIES}")
    return halver[0], mp6 + copies


def read_currents(path):
    """Drain currents of an ngspice ASCII raw file of one point, by device name."""
    if not path.is_file():
        raise Missing(f"{path} does not exist; the deck writes it at code 11111")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise Missing(f"{path} is no ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    numbers = " ".join(lines[values_start:]).split()[1:]
    if len(numbers) < count:
        raise Missing(f"{path} holds {len(numbers)} values for {count} vectors")
    currents = {}
    for name, number in zip(names, numbers):
        found = re.fullmatch(r"i\(@m\.(.+)\.m[^.]+\[id\]\)", name)
        if found:
            currents[found[1]] = abs(float(number.split(",")[0]))
    return currents


def halver_share(folder, netlist):
    run = folder / "run.sp"
    for path in (run, netlist):
        if not path.is_file():
            raise Missing(f"{path} does not exist")
    subcircuits, top = read_netlists(netlist.read_text(), run.read_text())
    devices, cores = flatten(subcircuits, top)
    if len(cores) != 1:
        raise Missing(f"{len(cores)} instances of {CORE} in the run, not one")
    halver, mp6 = find_devices(devices, cores[0])
    currents = read_currents(folder / "code31_op.raw")
    for device in (halver, *mp6):
        if device not in currents:
            raise Missing(f"no drain current of {device} in the operating point")
    mp6_current = sum(currents[device] for device in mp6)
    if mp6_current <= 0:
        raise Missing("MP6 carries no current")
    return currents[halver], mp6_current


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice"))
        halver, mp6 = halver_share(folder, netlist)
    except KeyError:
        print("halver_share: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    except Missing as error:
        print(f"halver_share: {error}", file=sys.stderr)
        return 1
    print(f"halver_na = {halver * 1e9:.5g}")
    print(f"mp6_na = {mp6 * 1e9:.5g}")
    print(f"halver_pct = {halver / mp6 * 100:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
