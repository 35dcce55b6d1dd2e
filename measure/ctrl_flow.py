"""islquad_ctrl through the kit's OpenROAD flow, then timing, DRC and LVS of its GDS."""

import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from . import bench, ctrl_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow", "islquad_ctrl")
DESIGN = "islquad_ctrl"
PLATFORM = "ihp-sg13g2"
DEFAULT_FOLDER = os.path.join("build", "ctrl_flow")

# Liberty of each sign-off corner
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}

# The flow and every tool run on one thread
THREADS = "1"

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
DRC_VERDICT = re.compile(r"KLayout DRC Check (Passed|Failed)")
SUMMARY_ROW = re.compile(r"\|\s*(Status|Outcome|Errors)\s*\|\s*(.*?)\s*\|\s*$", re.M)


# Report parsers

def integer(word, what):
    if not re.fullmatch(r"\d+", word):
        raise bench.MeasureError(f"{what}: {word!r} is not a count")
    return int(word)


def worst_slack(text, path_type):
    """Least slack of an OpenSTA path report whose every path is of path_type (max or min)."""
    types = PATH_TYPE.findall(text)
    found = SLACK.findall(text)
    if not found:
        raise bench.MeasureError(f"the {path_type} report holds no slack")
    if len(types) != len(found):
        raise bench.MeasureError(f"the {path_type} report has {len(found)} slacks for {len(types)} paths")
    if any(kind != path_type for kind in types):
        raise bench.MeasureError(f"the report holds {', '.join(sorted(set(types)))} paths, not {path_type}")
    values = []
    for word, verdict in found:
        try:
            value = float(word)
        except ValueError:
            raise bench.MeasureError(f"the {path_type} report has a garbled slack {word!r}") from None
        if (value < 0) != (verdict == "VIOLATED"):
            raise bench.MeasureError(f"the {path_type} report calls a slack of {word} {verdict}")
        values.append(value)
    return min(values)


def router_violations(text):
    """Violations left by the detailed router: its last iteration's count, once routing completed."""
    if "Complete detail routing" not in text:
        raise bench.MeasureError("the routing log does not say that detailed routing completed")
    counts = ROUTER_COUNT.findall(text.split("Complete detail routing")[0])
    if not counts:
        raise bench.MeasureError("the routing log gives no violation count")
    return integer(counts[-1], "router violations")


def drc_markers(report, log):
    """Markers of the kit's merged DRC report, by rule, checked against the verdict in its log."""
    try:
        root = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise bench.MeasureError(f"the DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise bench.MeasureError("the DRC report has no list of items")
    rules = {}
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise bench.MeasureError("a DRC marker names no rule")
        rule = category.strip("'")
        rules[rule] = rules.get(rule, 0) + 1
    verdicts = DRC_VERDICT.findall(log)
    if not verdicts:
        raise bench.MeasureError("the DRC log gives no verdict")
    total = sum(rules.values())
    if (verdicts[-1] == "Passed") != (total == 0):
        raise bench.MeasureError(f"the DRC log says {verdicts[-1]} and its report holds {total} markers")
    return total, rules


def lvs_errors(text):
    """Errors of the kit's LVS comparison, from its summary; a run that did not compare fails."""
    rows = {}
    for name, value in SUMMARY_ROW.findall(text):
        rows[name] = value
    missing = [name for name in ("Status", "Outcome", "Errors") if name not in rows]
    if missing:
        raise bench.MeasureError(f"the LVS summary has no {', '.join(missing)}")
    errors = integer(rows["Errors"], "LVS errors")
    outcome = rows["Outcome"]
    if rows["Status"] == "PASS" and "netlists match" in outcome and errors == 0:
        return 0
    if rows["Status"] == "FAIL" and "netlists do not match" in outcome and errors > 0:
        return errors
    raise bench.MeasureError(f"LVS did not compare: {rows['Status']}, {outcome}, {errors} errors")


def design_size(text):
    """Cells, their area and the die area from the timing script's design report."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2:
            raise bench.MeasureError(f"the design report has a garbled line {line!r}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise bench.MeasureError(f"the design report has a garbled value {line!r}") from None
    for name in ("cells", "cell_area_um2", "die_area_um2"):
        if name not in found:
            raise bench.MeasureError(f"the design report has no {name}")
    return found


# Tools

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise bench.MeasureError(f"${name} is not set")
    return value


def run(label, command, log, place, extra=None):
    """Run one tool in place, its output in log; fail on a missing tool or a non-zero exit."""
    print(f"ctrl_flow: {label}, log {log}", flush=True)
    with open(os.path.join(place, log), "w") as file:
        try:
            done = subprocess.run(command, cwd=place, stdout=file, stderr=subprocess.STDOUT,
                                  env=os.environ | (extra or {}))
        except FileNotFoundError:
            raise bench.MeasureError(f"{command[0]} is not installed") from None
    if done.returncode != 0:
        raise bench.MeasureError(f"{os.path.basename(command[0])} stopped with code {done.returncode} (see {log})")
    return read(os.path.join(place, log))


def read(path):
    if not os.path.exists(path):
        raise bench.MeasureError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as file:
        return file.read()


# Steps

def orfs(place):
    """Synthesis to final GDS, and the netlist for LVS, under place/orfs."""
    work = os.path.join(place, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    flow_home = environment("FLOW_HOME")
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run("ORFS from synthesis to final GDS", make + ["finish"], "flow.log", place)
    objects = os.path.join(work, "objects", PLATFORM, DESIGN, "base")
    run("ORFS netlist for LVS", make + [os.path.join(objects, "6_final_concat.cdl")], "cdl.log", place)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    return results, os.path.join(work, "logs", PLATFORM, DESIGN, "base"), objects


def timing(place, results, corner):
    """Setup and hold slack at one corner on the routed design with its extracted parasitics."""
    reports = os.path.join(place, "sta")
    os.makedirs(reports, exist_ok=True)
    cells = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    liberty = os.path.join(cells, "lib", f"{CORNERS[corner]}.lib")
    extra = {"CTRL_CORNER": corner, "CTRL_LIBERTY": liberty, "CTRL_REPORTS": reports,
             "CTRL_ODB": os.path.join(results, "6_final.odb"), "CTRL_SPEF": os.path.join(results, "6_final.spef"),
             "CTRL_SDC": os.path.join(FLOW, "constraint.sdc")}
    for name in ("CTRL_LIBERTY", "CTRL_ODB", "CTRL_SPEF", "CTRL_SDC"):
        read(extra[name])
    command = ["openroad", "-exit", "-no_init", "-threads", THREADS, os.path.join(FLOW, "sta.tcl")]
    text = run(f"timing at the {corner} corner", command, f"sta_{corner}.log", place, extra)
    problems = [line for line in text.splitlines() if re.match(r"\[?(ERROR|Error)\b", line)]
    if problems:
        raise bench.MeasureError(f"timing at {corner}: {problems[0]}")
    setup = worst_slack(read(os.path.join(reports, f"{corner}_setup.rpt")), "max")
    hold = worst_slack(read(os.path.join(reports, f"{corner}_hold.rpt")), "min")
    return setup, hold, design_size(read(os.path.join(reports, f"{corner}_design.rpt")))


def drc(place, gds):
    """The kit's KLayout deck on the final GDS: main and extra rules and antennas, density left to the chip's fill."""
    folder = os.path.join(place, "drc")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    deck = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    command = [environment("PYTHON_EXE"), deck, f"--path={gds}", f"--topcell={DESIGN}", "--mp=1",
               f"--density_thr={THREADS}", "--no_density", "--antenna", f"--run_dir={folder}"]
    # The deck exits 1 both on markers and on a crash, so its report and log decide
    print("ctrl_flow: the kit's DRC deck, log drc.log", flush=True)
    with open(os.path.join(place, "drc.log"), "w") as file:
        try:
            subprocess.run(command, cwd=place, stdout=file, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise bench.MeasureError(f"{command[0]} is not installed") from None
    report = read(os.path.join(folder, f"{os.path.splitext(os.path.basename(gds))[0]}_{DESIGN}_full.lyrdb"))
    return drc_markers(report, read(os.path.join(place, "drc.log")))


def lvs(place, gds, netlist):
    """The kit's KLayout LVS deck on the final GDS against the flow's netlist with the cells' CDL."""
    folder = os.path.join(place, "lvs")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    deck = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    read(netlist)
    command = [environment("PYTHON_EXE"), deck, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={DESIGN}",
               "--run_mode=deep", f"--run_dir={folder}"]
    text = run("the kit's LVS deck", command, "lvs.log", place)
    return lvs_errors(text)


def final_netlist(place, results):
    """The register's testbench on the flow's final netlist, with the kit's cell models."""
    models = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    # Icarus skips some specify paths of the models with a "sorry", which is harmless at zero delay
    target = os.path.join(place, "final_netlist.vvp")
    if os.path.exists(target):
        os.remove(target)
    sources = [os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v"),
               os.path.join(results, "6_final.v"), os.path.join(ROOT, "rtl", "tb_islquad_ctrl.sv")]
    run("the testbench on the final netlist, compile", ["iverilog", "-g2012", "-o", target, *sources],
        "final_netlist_iverilog.log", place)
    return ctrl_bench.counts(run("the testbench on the final netlist, run", ["vvp", "-n", target],
                                 "final_netlist_vvp.log", place))


def measure(place):
    results, logs, objects = orfs(place)
    figures, notes = {}, []
    for corner in CORNERS:
        setup, hold, size = timing(place, results, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["route_violations"] = router_violations(read(os.path.join(logs, "5_2_route.log")))
    simulated = final_netlist(place, results)
    figures["final_netlist_failures"] = simulated["failures"]
    figures["final_netlist_unknown_after_reset"] = simulated["unknown_after_reset"]
    gds = os.path.join(results, "6_final.gds")
    markers, rules = drc(place, gds)
    figures["drc_violations"] = markers
    notes += [f"DRC rule {rule}: {count} markers" for rule, count in sorted(rules.items())]
    figures["lvs_errors"] = lvs(place, gds, os.path.join(objects, "6_final_concat.cdl"))
    figures |= size
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes.append(f"CPU time of the tools: {(used.ru_utime + used.ru_stime) / 60:.1f} min")
    return figures, notes


def main(arguments):
    place = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER
    os.makedirs(place, exist_ok=True)
    return bench.main(measure, [os.path.abspath(place)])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
