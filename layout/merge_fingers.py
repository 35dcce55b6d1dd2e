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


def schematic_devices(text, cell):
    """MOS instances directly inside the schematic's subcircuit cell: [(name, drain, gate, source, bulk, model, length)]."""
    lines, inside, found = [], False, []
    for raw in text.split("\n"):
        line = re.split(r"\s;|\s\$\s", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == cell.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside:
            match = MOS.match(line)
            if match:
                name, drain, gate, source, bulk, model, rest = (word.lower() for word in match.groups())
                parameters = dict(word.split("=", 1) for word in rest.split() if "=" in word)
                found.append((name, drain, gate, source, bulk, model, value(parameters["l"])))
    if not found and not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
        raise ValueError(f"the schematic has no subcircuit {cell}")
    return found


# Probes of the whole-circuit benches name schematic devices (@n.xdut.xmi.xm1...[vdss]), which
# Magic numbers afresh. A merged device takes the schematic's name where exactly one schematic
# device and one merged device share its nets, model and length, and its drain side as well.
def rename(lines, devices):
    """Return the lines with such devices named and turned as in the schematic, and the names given."""
    def key(drain, gate, source, bulk, model, length):
        return (frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower(), model.lower(), round(length * 1e9))

    wanted = {}
    for name, drain, gate, source, bulk, model, length in devices:
        wanted.setdefault(key(drain, gate, source, bulk, model, length), []).append((name, drain))
    merged = {}
    for index, line in enumerate(lines):
        match = MOS.match(line.strip())
        if match:
            name, drain, gate, source, bulk, model, rest = match.groups()
            parameters = dict(word.split("=", 1) for word in rest.split())
            merged.setdefault(key(drain, gate, source, bulk, model, value(parameters["l"])), []).append(index)
    taken = {line.split()[0].lower() for line in lines if line.strip() and not line.startswith(("*", "."))}

    out, given = list(lines), []
    for device_key, names in wanted.items():
        places = merged.get(device_key, [])
        if len(names) != 1 or len(places) != 1:
            continue
        name, drain = names[0]
        if name in taken:
            raise ValueError(f"the extracted netlist already has a device named {name}")
        old, extracted_drain, gate, source, bulk, model, rest = MOS.match(out[places[0]].strip()).groups()
        parameters = dict(word.split("=", 1) for word in rest.split())
        if extracted_drain.lower() != drain:
            extracted_drain, source = source, extracted_drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                parameters[first], parameters[second] = parameters[second], parameters[first]
        out[places[0]] = " ".join(["X" + name[1:], extracted_drain, gate, source, bulk, model, *(f"{k}={v}" for k, v in parameters.items())])
        given.append(f"{old} as {name}")
    return out, given


FLOATING = re.compile(r"^r\S*\s+(\S+)\s+0\s+1e15\s*$", re.I)
CAPACITOR = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


# Magic extracts each poly resistor's body as a net of its own, held only by a 1e15 ohm resistor,
# and such nets ran the phasor bench 1.8 times slower than the same netlist without them. Each
# wire's coupling to a body goes to ground instead, and the bodies' own capacitance to ground,
# which coupled nothing through their small coupling capacitors, is dropped.
def ground_floating(lines):
    """Return the lines with floating nets folded into ground, the number of nets, and the capacitance dropped."""
    floating = {match[1] for match in map(FLOATING.match, lines) if match}
    out, dropped = [], 0.0
    for line in lines:
        if FLOATING.match(line):
            continue
        match = CAPACITOR.match(line)
        if match and {match[2], match[3]} & floating:
            name, first, second, size = match.groups()
            others = [net for net in (first, second) if net not in floating and net not in ("0", "gnd", "GND")]
            if not others:
                dropped += value(size)
                continue
            line = f"{name} {others[0]} 0 {size}"
        out.append(line)
    return out, len(floating), dropped


def main(arguments):
    if len(arguments) != 3:
        print("usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED", file=sys.stderr)
        return 2
    with open(arguments[0]) as file:
        lines = file.read().split("\n")
    with open(arguments[1]) as file:
        schematic = file.read()
    cell = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
    if not lines[0].startswith("* ") or cell is None:
        print(f"{arguments[0]} is no extracted netlist", file=sys.stderr)
        return 1
    merged, fingers, devices = merge(lines)
    merged, given = rename(merged, schematic_devices(schematic, cell))
    merged, bodies, dropped = ground_floating(merged)
    merged[0] = merged[0].replace("extracted by Magic", "extracted by Magic with its MOS fingers merged")
    with open(arguments[2], "w") as file:
        file.write("\n".join(merged))
    print(f"wrote {arguments[2]}: {fingers} MOS fingers into {devices} devices, named from the schematic: {', '.join(given) or 'none'}; "
          f"{bodies} resistor bodies folded into ground, {dropped * 1e15:.1f} fF of their own capacitance dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
