"""Every npn13G2 of a SPICE netlist, with the nodes that ngspice gives its collector and emitter."""

import re
import sys


class NetlistError(Exception):
    pass


GROUNDS = {"0", "gnd"}
KIT = {"npn13g2", "sg13_hv_nmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh",
       "cap_cmim", "cparasitic"}


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s;|\s\$\s|//", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def includes(text):
    """The files that a deck's .include lines name, in order."""
    return [match.strip("'\"") for match in re.findall(r"(?im)^\.include\s+(\S+)", text)]


def parse(texts):
    """Return (top-level instance lines, {subcircuit: (ports, instance lines)})."""
    top, subcircuits, current = [], {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} starts inside {current[0]}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt")
                subcircuits.setdefault(current[0], (current[1], current[2]))
                current = None
            elif words[0].startswith("x"):
                (current[2] if current else top).append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return top, subcircuits


def _instance(words):
    """Split an x line into (name, nodes, subcircuit)."""
    plain = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    if not plain:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return words[0], plain[:-1], plain[-1]


def transistors(texts, model="npn13g2"):
    """Return [(instance path, collector node, emitter node)] of every device of the model."""
    return [(name, collector, emitter) for name, collector, _, emitter in terminals(texts, model)]


def terminals(texts, model="npn13g2"):
    """Return [(instance path, collector node, base node, emitter node)] of every device of the model."""
    top, subcircuits = parse(texts)
    found = []

    def walk(lines, path, mapping):
        for words in lines:
            name, nodes, cell = _instance(words)
            here = f"{path}.{name}" if path else name
            resolved = [mapping.get(node, node if node in GROUNDS or not path else f"{path}.{node}") for node in nodes]
            if cell == model:
                if len(resolved) < 3:
                    raise NetlistError(f"{here} has fewer than three nodes")
                found.append((here, resolved[0], resolved[1], resolved[2]))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(resolved):
                    raise NetlistError(f"{here} gives {len(resolved)} nodes to {cell}, which has {len(ports)} ports")
                walk(body, here, dict(zip(ports, resolved)))
            elif cell not in KIT:
                raise NetlistError(f"{here} is an instance of {cell}, which the netlist does not define")

    walk(top, "", {})
    return found


def node_vector(node):
    return None if node in GROUNDS else f"v({node})"


def save_lines(texts):
    """The .save lines that keep every collector and emitter of the npn13G2 devices."""
    nodes = sorted({vector for _, collector, emitter in transistors(texts) for vector in map(node_vector, (collector, emitter)) if vector})
    if not nodes:
        raise NetlistError("the netlist holds no npn13G2")
    return [".save " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m measure.netlist OUTPUT FILE...", file=sys.stderr)
        return 2
    texts = []
    for path in arguments[1:]:
        with open(path) as file:
            texts.append(file.read())
    lines = ["* Collector and emitter nodes of every npn13G2, written by measure.netlist from " + " ".join(arguments[1:])]
    with open(arguments[0], "w") as file:
        file.write("\n".join(lines + save_lines(texts)) + "\n")
    print(f"wrote {arguments[0]}: {len(transistors(texts))} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
