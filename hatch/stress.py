import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

from hatch.measure import MeasureError
from hatch.netlist import logical_lines

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LIMIT = 1.5                        # the kit's lv limit across any two terminals
RECORDS = ("wake",)                # raw files the stress deck writes


# NETLIST

def subcircuits(text):
    """name -> (ports, [(instance, nodes, master)]) of every X instance in each subcircuit."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0].startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], fields[:-1], fields[-1]))
    return found


def flatten(library, master, nodes, path):
    """(device path, [d, g, s, b]) of every lv MOS below one instance, as ngspice names nodes."""
    if master in DEVICES:
        yield path, nodes
        return
    if master not in library:
        return
    ports, instances = library[master]
    if len(ports) != len(nodes):
        raise MeasureError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {master}")
    mapping = dict(zip(ports, nodes))
    for instance, inner, child in instances:
        actual = [mapping.get(node, f"{path}.{node}") for node in inner]
        yield from flatten(library, child, actual, f"{path}.{instance}")


# WAVEFORMS

def read_ascii_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1].lower() for i in range(count)]
        words = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"raw file {path} is garbled: {error}") from None
    if len(words) != (count + 1) * points:
        raise MeasureError(f"raw file {path}: {len(words)} numbers for {points} points of {count}")
    data = np.array(words).reshape(points, count + 1)
    if np.any(data[:, 0] != np.arange(points)):
        raise MeasureError(f"raw file {path}: point numbers out of order")
    data = data[:, 1:]
    return {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, index] for index, name in enumerate(names)}


def worst_stress(devices, waves, start):
    """Largest voltage across any two terminals of any device after start, and the device."""
    time = waves["time"]
    late = time >= start
    ground = np.zeros(int(np.sum(late)))
    worst = (0.0, None, None)
    for path, nodes in devices:
        traces = []
        for node in nodes:
            if node in ("0", "gnd"):
                traces.append(ground)
            elif node in waves:
                traces.append(waves[node][late])
            else:
                raise MeasureError(f"{path}: node {node} was not saved")
        for (a, va), (b, vb) in itertools.combinations(zip("dgsb", traces), 2):
            value = float(np.max(np.abs(va - vb)))
            if value > worst[0]:
                worst = (value, path, a + b)
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = (folder / "run.sp").read_text()
    texts = [deck, (folder / "cells.spice").read_text()]
    for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', deck, re.M | re.I):
        candidate = Path(include) if Path(include).is_absolute() else folder / include
        if not candidate.exists():
            candidate = Path.cwd() / include
        if candidate.exists() and candidate.suffix in (".sp", ".spice"):
            texts.append(candidate.read_text())
    library = {}
    for text in texts:
        library.update(subcircuits(text))
    dut = next(line for line in logical_lines(deck) if line.lower().startswith("xdut "))
    words = [word for word in dut.lower().split()[1:] if "=" not in word]
    devices = list(flatten(library, words[-1], words[:-1], "xdut"))
    if not devices:
        raise MeasureError("no lv device found below xdut")
    worst = 0.0
    try:
        for name in RECORDS:
            waves = read_ascii_raw(folder / f"{name}.raw")
            value, device, pair = worst_stress(devices, waves, 0.0)
            print(f"{name}: worst {value:.3f} V across {pair} of {device}", file=sys.stderr)
            print(f"{name}_v = {value:.4f}")
            worst = max(worst, value)
    except MeasureError as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    print(f"vmax_v = {worst:.4f}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
