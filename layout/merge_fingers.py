# Finger merge of an extracted netlist

import re
import sys

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a size")
    return float(match[1]) * UNITS.get(match[2], 1.0)


# Magic writes each MOS finger as a device of its own, which ran the extracted divider 2.4 times
# slower than its schematic. Fingers that share gate, bulk, width, length and the pair of source and
# drain nets become one device with ng fingers, its width and junctions summed.
def merge(lines):
    """Return the lines with parallel fingers joined, and how many devices went in and came out."""
    devices, order, kept = {}, [], []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(word.split("=", 1) for word in rest.split())
        if "ng" in parameters or "m" in parameters:
            raise ValueError(f"{name} already has fingers or copies: {line.strip()}")
        key = (frozenset((drain, source)), gate, bulk, model, parameters["w"], parameters["l"])
        if key not in devices:
            devices[key] = {"line": (name, drain, gate, source, bulk, model), "parameters": parameters, "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            order.append(key)
            kept.append(key)
        device = devices[key]
        flipped = drain != device["line"][1]
        for size in SUMMED:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(size, size) if flipped else size
            device["sums"][size] += value(parameters[other])
        device["count"] += 1

    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        device = devices[entry]
        parameters = dict(device["parameters"])
        for size in SUMMED:
            parameters[size] = f"{device['sums'][size]:.6g}"
        parameters["ng"] = str(device["count"])
        out.append(" ".join([*device["line"], *(f"{key}={word}" for key, word in parameters.items())]))
    return out, sum(device["count"] for device in devices.values()), len(order)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    with open(arguments[0]) as file:
        lines = file.read().split("\n")
    if not lines[0].startswith("* ") or not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{arguments[0]} is no extracted netlist", file=sys.stderr)
        return 1
    merged, fingers, devices = merge(lines)
    merged[0] = merged[0].replace("extracted by Magic", "extracted by Magic with its MOS fingers merged")
    with open(arguments[1], "w") as file:
        file.write("\n".join(merged))
    print(f"wrote {arguments[1]}: {fingers} MOS fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
