"""One bench at one corner through signoff sim, for `make sim`."""

import re
import subprocess
import sys
from pathlib import Path

from .datasheet import DatasheetError, load_config, run_figures

ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
RUNS = re.compile(r"Not a sign-off\. .*; runs in (\S+)")
ITEM = re.compile(r"([A-Za-z_]\w*)=(\S+)")
MORE = re.compile(r" and \d+ more$")


def read_output(lines, returncode, bench, corner):
    """Missed rows, problems and the spec folder from what signoff sim printed.

    signoff sim exits 1 both for a missed row and for a failed run, so the
    two are told apart by its "BENCH CORNER: ..." and "row ..." lines.
    """
    missed, problems, spec = [], [], None
    summary = None
    for line in lines:
        if line.startswith(f"{bench} {corner}: "):
            summary = line.split(": ", 1)[1]
        elif row := ROW.fullmatch(line):
            name, status, detail = row.groups()
            if status == "missed":
                missed.append(f"{name}: {detail}")
            elif status == "not measured":
                problems.append(f"row {name} was not measured: {detail}")
        elif runs := RUNS.fullmatch(line):
            spec = Path(runs[1])
    if returncode not in (0, 1):
        problems.append(f"signoff sim exited with {returncode}")
    if summary is None:
        problems.append(f"signoff sim printed no result for {bench} at {corner}")
    else:
        items = MORE.sub("", summary).split(", ")
        if not all(map(ITEM.fullmatch, items)):
            problems.append(f"the run failed: {summary}")
        else:
            problems += [f"figure {item.split('=')[0]} has no number" for item in items if item.endswith("=none")]
    if spec is None:
        problems.append("signoff sim did not name its run folder")
    if returncode == 1 and not missed and not problems:
        problems.append("signoff sim failed, and no row missed")
    return missed, problems, spec


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m sampler.simulate CONFIG BENCH CORNER", file=sys.stderr)
        return 2
    config_path, bench, corner = argv[1:]
    try:
        benches = {entry["name"]: entry for entry in load_config(config_path, ".").get("bench", [])}
    except DatasheetError as error:
        print(f"simulate: {error}", file=sys.stderr)
        return 1
    if bench not in benches:
        print(f"simulate: no bench {bench} in {config_path}", file=sys.stderr)
        return 2

    lines = []
    with subprocess.Popen(["signoff", "sim", config_path, bench, "--corner", corner],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    missed, problems, spec = read_output(lines, process.returncode, bench, corner)

    found = {}
    if spec is not None:
        try:
            found = run_figures(spec / bench / corner, benches[bench])
        except DatasheetError as error:
            problems.append(str(error))
    print()
    if found:
        print(f"Figures of {bench} at {corner} ({spec / bench / corner}):")
        for name, values in found.items():
            print(f"  {name} = {', '.join(values)}")
    for row in missed:
        print(f"MISSED row {row}")
    if problems:
        for problem in problems:
            print(f"FAILED: {problem}")
        return 1
    print(f"The simulation ran. Missed rows: {len(missed)}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
