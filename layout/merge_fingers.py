"""Merge the fingers of each transistor in an extracted netlist back into one device with ng."""

import argparse
import re
import sys
from collections import OrderedDict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def transistor(fields):
    """Nets, model and parameters of one MOS line, with source and drain in a fixed order."""
    models = [field for field in fields if field.lower().startswith("sg13_")]
    if len(models) != 1 or fields.index(models[0]) != 5:
        raise NetlistError(f"not a four-terminal kit transistor: {' '.join(fields)}")
    drain, gate, source, bulk = fields[1:5]
    values = {}
    for field in fields[6:]:
        name, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value: {field}")
        values[name.lower()] = value
    for name in ("w", "l", *SUMMED):
        if name not in values:
            raise NetlistError(f"{fields[0]} has no {name}")
    numbers = {name: number(values.pop(name)) for name in ("w", "l", *SUMMED[1:])}
    fingers = int(number(values.pop("ng", "1")))
    # A finger may come out with drain and source exchanged; count it with its twin.
    if drain > source:
        drain, source = source, drain
        numbers["as"], numbers["ad"] = numbers["ad"], numbers["as"]
        numbers["ps"], numbers["pd"] = numbers["pd"], numbers["ps"]
    key = (drain, gate, source, bulk, models[0], numbers["l"], tuple(sorted(values.items())))
    return key, numbers, fingers


def merge(lines):
    """The netlist with every group of parallel fingers as one device, and the number of fingers read."""
    result, groups, before = [], OrderedDict(), 0
    in_subcircuit = False
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            in_subcircuit, groups = True, OrderedDict()
        elif head == ".ends":
            for index, ((drain, gate, source, bulk, model, length, rest), parts) in enumerate(groups.items()):
                total = {name: sum(part[0][name] for part in parts) for name in SUMMED}
                fingers = sum(part[1] for part in parts)
                extra = "".join(f" {name}={value}" for name, value in rest)
                result.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length:.6g} ng={fingers}"
                              f" as={total['as']:.6g} ad={total['ad']:.6g} ps={total['ps']:.6g} pd={total['pd']:.6g}{extra}")
            in_subcircuit = False
        elif in_subcircuit and head.startswith("x") and any(field.lower().startswith("sg13_") for field in fields):
            key, numbers, fingers = transistor(fields)
            groups.setdefault(key, []).append((numbers, fingers))
            before += 1
            continue
        result.append(line)
    if in_subcircuit:
        raise NetlistError("a .subckt has no .ends")
    if before == 0:
        raise NetlistError("no kit transistor found")
    return result, before


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    try:
        with open(args.extracted) as netlist:
            lines, before = merge(netlist.read().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    after = sum(1 for line in lines if line.startswith("XM"))
    with open(args.merged, "w") as netlist:
        netlist.write("\n".join(lines) + "\n")
    print(f"{args.merged}: {before} fingers in {after} devices")


if __name__ == "__main__":
    main()
