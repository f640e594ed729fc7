#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reduce_netlist.py : merged fingers and dropped dummies of an extraction
# ---------------------------------------------------------------------------
"""Reduce Magic's capacitance-only extraction for simulation.

    reduce_netlist.py EXTRACTED OUTPUT

Magic writes every finger as a device of its own and keeps the dummy devices
whose four terminals sit on one net. The reduction drops those dummies, which
carry no current and no charge, and merges the fingers of one width that share
gate, bulk and channel nets into one instance with m set to their count and the
mean of their junctions, which ngspice evaluates once instead of once a finger.
Other parameters, such as pre_layout, must agree. The multiplier keeps each
finger's own geometry, which the kit's models need (their fringe capacitance is
given per finger), and the kit scales mismatch with m as with the total area.
Parallel wiring capacitors are merged, and every other line is kept.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def si(text):
    """Value of a SPICE number with its suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def parameters(fields):
    found = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"not a parameter: {field}")
        name, value = field.split("=", 1)
        found[name.lower()] = value
    return found


def mos_lines(text):
    """(name, nets, model, parameters) of every MOS line, and the other lines."""
    devices, other = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            devices.append((fields[0], fields[1:5], fields[5], parameters(fields[6:])))
        else:
            other.append(line)
    return devices, other


def reduce(extracted):
    devices, other = mos_lines(extracted)
    if not devices:
        raise NetlistError("no MOS devices in the extraction")

    groups = OrderedDict()
    dropped = 0
    for name, (drain, gate, source, bulk), model, values in devices:
        if drain == gate == source == bulk:
            dropped += 1
            continue
        for needed in ("w", "l", *JUNCTIONS):
            if needed not in values:
                raise NetlistError(f"{name} has no {needed}")
        junction = {key: si(values[key]) for key in JUNCTIONS}
        if drain > source:
            drain, source = source, drain
            junction = {"ad": junction["as"], "pd": junction["ps"], "as": junction["ad"], "ps": junction["pd"]}
        extra = " ".join(f"{key}={value}" for key, value in sorted(values.items())
                         if key not in ("w", "l", "ng", "m", *JUNCTIONS))
        width = si(values["w"])
        key = (model, round(width * 1e9), round(si(values["l"]) * 1e9), gate, bulk, (drain, source), extra)
        group = groups.setdefault(key, {"name": name, "pieces": 0, **dict.fromkeys(JUNCTIONS, 0.0)})
        group["pieces"] += 1
        for item in JUNCTIONS:
            group[item] += junction[item]

    lines = []
    for (model, width, length, gate, bulk, (drain, source), extra), group in groups.items():
        count = group["pieces"]
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={width / 1e3:.6g}u "
                     f"l={length / 1e3:.6g}u ng=1 m={count} ad={group['ad'] / count * 1e12:.6g}p "
                     f"pd={group['pd'] / count * 1e6:.6g}u as={group['as'] / count * 1e12:.6g}p "
                     f"ps={group['ps'] / count * 1e6:.6g}u {extra}".rstrip())

    capacitors = OrderedDict()
    kept = []
    for line in other:
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "Cc":
            first, second = sorted(fields[1:3])
            if first != second:
                capacitors[(first, second)] = capacitors.get((first, second), 0.0) + si(fields[3])
            continue
        kept.append(line)
    caps = [f"Cw{index} {first} {second} {value:.6g}" for index, ((first, second), value)
            in enumerate(capacitors.items())]

    end = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("no .ends line")
    header = [f"* reduced by layout/reduce_netlist.py: {dropped} dummy devices dropped, "
              f"{len(devices) - dropped} fingers merged into {len(lines)} devices"]
    return "\n".join(header + kept[:end] + lines + caps + kept[end:]) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    extracted, output = (Path(argument) for argument in sys.argv[1:])
    try:
        text = reduce(extracted.read_text())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"reduce_netlist: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text.splitlines()[0])


if __name__ == "__main__":
    main()
