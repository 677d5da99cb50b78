import argparse
import sys
from pathlib import Path

from hatch.netlist import logical_lines

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
WIDTH_TOLERANCE = 0.01


class AnnotateError(Exception):
    pass


# NETLISTS

def value(text):
    """SPICE number with an SI suffix, in base units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    try:
        if text.endswith("meg"):
            return float(text[:-3]) * 1e6
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise AnnotateError(f"not a number: {text!r}") from None


def mos_line(words):
    """(drain, gate, source, bulk, model, parameters) of an X line that instantiates a kit MOS."""
    if len(words) < 6 or words[5].lower() not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise AnnotateError(f"unparsed word {word!r} in {' '.join(words)}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise AnnotateError(f"no {key} in {' '.join(words)}")
    nets = [net.lower() for net in words[1:5]]
    return nets[0], nets[1], nets[2], nets[3], words[5].lower(), parameters


def key_of(drain, gate, source, bulk, model, length):
    """Parallel fingers share gate, bulk, length and the unordered pair of diffusions."""
    return model, gate, bulk, round(value(length) * 1e9), frozenset((drain, source))


def read_cell(text, name):
    """Ports, MOS instances and other lines of one subcircuit."""
    ports, devices, others, inside = None, [], [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            ports, inside = words[2:], True
        elif head.startswith(".ends") and inside:
            return ports, devices, others
        elif inside:
            if head.startswith("x"):
                mos = mos_line(words)
                if mos is not None:
                    devices.append((words[0], mos))
                    continue
            others.append(line)
    if ports is None:
        raise AnnotateError(f"no subcircuit {name}")
    raise AnnotateError(f"subcircuit {name} has no .ends")


# MERGE

def merge(extracted_text, schematic_text, cell):
    """Extracted netlist with each schematic device's fingers merged under the schematic's name."""
    ports, fingers, others = read_cell(extracted_text, cell)
    schematic_ports, devices, _ = read_cell(schematic_text, cell)
    if [port.lower() for port in ports] != [port.lower() for port in schematic_ports]:
        raise AnnotateError(f"ports differ: extracted {ports}, schematic {schematic_ports}")
    wanted = {}
    for name, (drain, gate, source, bulk, model, parameters) in devices:
        key = key_of(drain, gate, source, bulk, model, parameters["l"])
        if key in wanted:
            raise AnnotateError(f"{name} and {wanted[key][0]} are parallel in the schematic")
        wanted[key] = (name, drain, gate, source, bulk, model, parameters)
    groups = {}
    for name, (drain, gate, source, bulk, model, parameters) in fingers:
        key = key_of(drain, gate, source, bulk, model, parameters["l"])
        if key not in wanted:
            raise AnnotateError(f"extracted {name} ({model} {drain} {gate} {source} {bulk}) "
                                f"has no schematic device")
        groups.setdefault(key, []).append(parameters)
    missing = [wanted[key][0] for key in wanted if key not in groups]
    if missing:
        raise AnnotateError(f"schematic devices not in the layout: {', '.join(missing)}")
    lines = [f"* {cell}: extracted netlist, fingers merged under the schematic's device names",
             "* (written by hatch/annotate.py from Magic's extraction; do not edit)",
             f".subckt {cell} {' '.join(ports)}"]
    for key, (name, drain, gate, source, bulk, model, parameters) in wanted.items():
        parts = groups[key]
        sums = {field: sum(value(part.get(field, "0")) for part in parts) for field in SUMMED}
        drawn, designed = sums["w"], value(parameters["w"])
        if abs(drawn - designed) > WIDTH_TOLERANCE * designed:
            raise AnnotateError(f"{name}: drawn width {drawn * 1e6:.4g} um, schematic "
                                f"{designed * 1e6:.4g} um")
        fields = [f"w={sums['w'] * 1e6:.6g}u", f"l={parameters['l']}", f"ng={len(parts)}"]
        fields += [f"{field}={sums[field] * 1e12:.6g}p" for field in ("ad", "as")]
        fields += [f"{field}={sums[field] * 1e6:.6g}u" for field in ("pd", "ps")]
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {' '.join(fields)}")
    lines += others
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Name the extracted devices after the schematic")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", default="hatch_pwr")
    arguments = parser.parse_args()
    try:
        text = merge(Path(arguments.extracted).read_text(), Path(arguments.schematic).read_text(),
                     arguments.cell)
    except (AnnotateError, OSError) as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
