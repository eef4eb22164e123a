# extracted.py -----------------------------------------------------------
# Parallel fingers of a Magic extraction merged into one device
# ------------------------------------------------------------------------
"""Merge the parallel MOS fingers of a flat Magic netlist.

Usage: python3 -m nyala_sar.extracted MAGIC_NETLIST SCHEMATIC OUTPUT

Magic writes one device per gate finger. Fingers of one model, size and
terminals become one device with m = count, whose junction areas and
perimeters are the fingers' sums shared equally, so every capacitance is
kept. Magic's own merge keeps the first finger's areas instead, and IHP's
extraction gives a shared diffusion wholly to one finger, so its merged
devices carry up to 64 times the junction area. Drain and source are
interchangeable and are put in name order. The subcircuit takes the
schematic's port order, and every device is marked pre_layout=0 because
its junctions are extracted.
"""

import re
import sys

from nyala_sar.netlist import spice_number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION   = ("ad", "pd", "as", "ps")
PARAMETER  = re.compile(r"^(\w+)=(\S+)$")


class ExtractedError(ValueError):
    pass


def joined_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_ports(text, cell):
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ExtractedError(f"no .subckt {cell} in the schematic netlist")


def _parameters(words, line):
    found = {}
    for word in words:
        match = PARAMETER.match(word)
        if not match:
            raise ExtractedError(f"unreadable parameter {word!r} in: {line}")
        found[match[1].lower()] = match[2]
    return found


def merge(text, ports, cell):
    """Netlist text with merged fingers and the given port list."""
    header = None
    devices = {}
    order = []
    others = []
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell:
                raise ExtractedError(f"subcircuit {words[1]}, expected {cell}")
            header = words
            continue
        if keyword in (".ends", ".end"):
            continue
        if keyword.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            params = _parameters(words[6:], line)
            if "m" in params:
                raise ExtractedError(f"device already has a multiplier: {line}")
            if source < drain:
                drain, source = source, drain
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            key = (model, drain, gate, source, bulk, params["w"], params["l"])
            if key not in devices:
                devices[key] = {name: 0.0 for name in JUNCTION} | {"count": 0}
                order.append(key)
            merged = devices[key]
            merged["count"] += 1
            for name in JUNCTION:
                merged[name] += spice_number(params.get(name, "0"))
            continue
        others.append(line)

    if header is None:
        raise ExtractedError(f"no .subckt {cell} in the Magic netlist")
    extracted_ports = set(header[2:])
    named = set(ports)
    if extracted_ports and extracted_ports != named:
        raise ExtractedError(f"Magic ports {sorted(extracted_ports)} differ from the schematic's {sorted(named)}")

    body = {word for line in others for word in line.split()[1:3]}
    body |= {node for key in order for node in key[1:5]}
    missing = [port for port in ports if port not in body]
    if missing:
        raise ExtractedError(f"ports with no net in the extraction: {', '.join(missing)}")

    out = [f"* {cell}, extracted by Magic, parallel fingers merged by nyala_sar.extracted",
           f".subckt {cell} " + " ".join(ports)]
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, width, length = key
        merged = devices[key]
        count = merged["count"]
        shares = " ".join(f"{name}={merged[name] / count:.9g}" for name in JUNCTION)
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {shares} "
                   f"w={width} l={length} m={count} pre_layout=0")
    out += others
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 3:
        raise ExtractedError("usage: python3 -m nyala_sar.extracted MAGIC_NETLIST SCHEMATIC OUTPUT")
    magic_path, schematic_path, output_path = arguments
    with open(schematic_path) as schematic:
        schematic_text = schematic.read()
    with open(magic_path) as magic:
        magic_text = magic.read()
    cell = next((line.split()[1] for line in joined_lines(magic_text)
                 if line.lower().startswith(".subckt")), None)
    if cell is None:
        raise ExtractedError(f"{magic_path}: no .subckt line")
    text = merge(magic_text, subckt_ports(schematic_text, cell), cell)
    with open(output_path, "w") as output:
        output.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        raise SystemExit(f"extracted: {error}")
