"""CPU time of every bench run under a sign-off build folder.

Reads ngspice's own "Total analysis time" from each run.log and prints one
line a bench: runs, total and longest run in seconds. A run whose log has no
such line is counted and named, so a crashed run is never read as fast.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def bench_times(root):
    times = defaultdict(list)
    missing = defaultdict(list)
    for log in sorted(Path(root).glob("**/spec/*/**/run.log")):
        parts = log.parts
        bench = parts[parts.index("spec") + 1]
        found = PATTERN.findall(log.read_text(errors="replace"))
        if found:
            times[bench].append(sum(float(value) for value in found))
        else:
            missing[bench].append(log)
    return times, missing


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    times, missing = bench_times(root)
    if not times and not missing:
        print(f"no bench run logs under {root}")
        return 1
    print(f"{'bench':<14}{'runs':>6}{'cpu_s':>10}{'longest_s':>11}")
    for bench in sorted(set(times) | set(missing)):
        values = times.get(bench, [])
        total = sum(values)
        longest = max(values, default=0.0)
        print(f"{bench:<14}{len(values):>6}{total:>10.1f}{longest:>11.1f}")
        for log in missing.get(bench, []):
            print(f"  no analysis time in {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
