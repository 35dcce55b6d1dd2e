"""What every bench's measurement shares: run folder, netlist, raw file, collector-emitter check and ngspice runs."""

import os
import re
import subprocess
import sys

import numpy as np

from . import netlist, raw


class MeasureError(Exception):
    pass


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ngspice's words when the operating point failed and a transient one stood in
FALLBACK = re.compile(r"transient op|gmin stepping failed.*\n(?:.*\n)*?.*source stepping failed", re.I)


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)


def parameters(deck, names):
    """Plain numeric .param values of the deck."""
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", deck):
        found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the deck sets no .param {', '.join(missing)}")
    return {name: number(found[name]) for name in names}


def folder(arguments):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    place = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not place or not os.path.isdir(place):
        raise MeasureError(f"no run folder ({place!r}); give one or set SIGNOFF_DIR")
    return place


def netlist_texts(place):
    """The deck that ran (last) and every file that it includes, found from the run folder or the project's root."""
    path = os.path.join(place, "run.sp")
    if not os.path.exists(path):
        raise MeasureError("the run folder has no run.sp")
    with open(path) as file:
        deck = file.read()
    texts = []
    for name in netlist.includes(deck):
        found = [where for where in (os.path.join(place, name), name) if os.path.exists(where)]
        if not found:
            raise MeasureError(f"the deck includes {name}, which is missing")
        with open(found[0]) as file:
            texts.append(file.read())
    return texts + [deck]


def check_operating_point(place):
    """Fail where ngspice went on from a transient operating point, with coupling capacitors uncharged."""
    path = os.path.join(place, "run.log")
    if not os.path.exists(path):
        raise MeasureError("the run folder has no run.log")
    with open(path, errors="replace") as file:
        text = file.read()
    if FALLBACK.search(text):
        raise MeasureError("the operating point did not converge (ngspice fell back to a transient one)")


def vectors(place, name):
    try:
        return raw.read(os.path.join(place, name))
    except raw.RawError as error:
        raise MeasureError(str(error)) from None


def vector(data, name):
    if name == "v(0)":
        if not data:
            raise MeasureError("the raw file holds no vector")
        return np.zeros_like(next(iter(data.values())))
    if name not in data:
        raise MeasureError(f"the raw file has no vector {name}")
    return data[name]


def node_levels(data):
    """{node: last value} of every plain node voltage of a transient, for nodesets."""
    levels = {}
    for name, values in data.items():
        match = re.fullmatch(r"v\(([\w.]+)\)", name)
        if match and match[1] not in ("0", "gnd"):
            levels[match[1]] = float(values[-1])
    if not levels:
        raise MeasureError("the transient wrote no node voltages")
    return levels


def vce_max(data, texts):
    """The largest v(c) - v(e) of any npn13G2 of the netlist, over the whole run."""
    devices = netlist.transistors(texts)
    if not devices:
        raise MeasureError("the netlist holds no npn13G2")
    worst, where = -np.inf, None
    for name, collector, emitter in devices:
        value = np.max(vector(data, f"v({collector})") - vector(data, f"v({emitter})"))
        if value > worst:
            worst, where = value, name
    return worst, where, len(devices)


def vbc_max(data, texts, within):
    """The largest forward base-collector bias v(b) - v(c) of the npn13G2 devices under an instance path."""
    devices = [device for device in netlist.terminals(texts) if device[0].startswith(within + ".")]
    if not devices:
        raise MeasureError(f"the netlist holds no npn13G2 under {within}")
    worst, where = -np.inf, None
    for name, collector, base, _ in devices:
        value = np.max(vector(data, f"v({base})") - vector(data, f"v({collector})"))
        if value > worst:
            worst, where = value, name
    return worst, where


# ngspice's words for a run whose results are worthless
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"unable to open|no such vector|undefined parameter|too (few|many) parameters", re.I | re.M)


def simulate(place, name, body):
    """Run one deck in the run folder; fail on any ngspice error."""
    path = os.path.join(place, f"{name}.sp")
    log = os.path.join(place, f"{name}.log")
    with open(path, "w") as file:
        file.write(body)
    with open(log, "w") as file:
        done = subprocess.run(["ngspice", "-b", path], cwd=place, stdout=file, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as file:
        text = file.read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with code {done.returncode} on {name}.sp")
    found = FAILED.search(text)
    if found:
        raise MeasureError(f"ngspice on {name}.sp: {found.group(0).strip()}")
    if FALLBACK.search(text):
        raise MeasureError(f"the operating point of {name}.sp did not converge")


def deck(title, header, includes, lines, control):
    body = [f"* {title}", f".include {header}", *(f".include {path}" for path in includes), *lines,
            ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(body) + "\n"


def inputs():
    """The kit header and the cells' netlist that signoff hands the command."""
    header, cells = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not cells or not os.path.exists(header) or not os.path.exists(cells):
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST names no file")
    return header, cells


def check_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")


def main(measure, arguments):
    """Run a bench's measurement, printing figures; any failure exits non-zero with its reason."""
    try:
        place = folder(arguments)
        figures, notes = measure(place)
        check_figures(figures)
    except (MeasureError, netlist.NetlistError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
