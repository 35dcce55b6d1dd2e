"""Self-checking Icarus testbench of islquad_ctrl, run in the run folder."""

import os
import re
import subprocess
import sys

from . import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/islquad_ctrl.sv", "rtl/tb_islquad_ctrl.sv")
COUNTS = ("checks", "failures", "unknown_after_reset")
SHOWN = 10


def counts(text):
    """The testbench's closing counts; each must appear exactly once, as a whole number."""
    errors = [line.strip() for line in text.splitlines() if re.match(r"(ERROR|Error|error)\b", line)]
    if errors:
        raise bench.MeasureError(f"the testbench reported {errors[0]!r}")
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        name = words[0].strip()
        if name not in COUNTS:
            continue
        if len(words) != 2 or not re.fullmatch(r"\d+", words[1].strip()):
            raise bench.MeasureError(f"the testbench printed a garbled line {line.strip()!r}")
        if name in found:
            raise bench.MeasureError(f"the testbench printed {name} twice")
        found[name] = int(words[1])
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise bench.MeasureError(f"the testbench did not print {', '.join(missing)}")
    if found["checks"] == 0:
        raise bench.MeasureError("the testbench made no check")
    return found


def run(command, place, log):
    print(f"ctrl_bench: {' '.join(os.path.basename(word) for word in command)}", flush=True)
    try:
        done = subprocess.run(command, cwd=place, capture_output=True, text=True)
    except FileNotFoundError:
        raise bench.MeasureError(f"{command[0]} is not installed") from None
    text = done.stdout + done.stderr
    with open(os.path.join(place, log), "w") as file:
        file.write(text)
    if done.returncode != 0:
        raise bench.MeasureError(f"{command[0]} stopped with code {done.returncode} (see {log})")
    return text


def measure(place, root=ROOT):
    place = os.path.abspath(place)
    target = os.path.join(place, "tb_islquad_ctrl.vvp")
    if os.path.exists(target):
        os.remove(target)
    sources = [os.path.join(root, source) for source in SOURCES]
    run(["iverilog", "-g2012", "-o", target, *sources], place, "iverilog.log")
    text = run(["vvp", "-n", target], place, "vvp.log")
    found = counts(text)
    failed = [line.strip() for line in text.splitlines() if line.startswith("FAIL")]
    notes = failed[:SHOWN] + ([f"and {len(failed) - SHOWN} more failures"] if len(failed) > SHOWN else [])
    return found, notes


def main(arguments):
    """Run the testbench and print its counts; with --check, also exit 1 unless every check passed."""
    check = "--check" in arguments
    arguments = [word for word in arguments if word != "--check"]
    try:
        place = bench.folder(arguments)
        figures, notes = measure(place)
    except bench.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if check and (figures["failures"] or figures["unknown_after_reset"]):
        print("ctrl_bench: the testbench found failures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
