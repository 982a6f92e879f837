"""CPU time of every bench run under a sign-off build folder, from ngspice's own report."""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


# Logs that are not ngspice's: a command bench's own output and a post script's
NOT_NGSPICE = ("command.log", "post.log")


def ngspice_logs(root):
    """A deck's run.log, and the logs of the ngspice runs that a command bench starts."""
    for log in sorted(Path(root).glob("**/spec/*/**/*.log")):
        if log.name in NOT_NGSPICE:
            continue
        if log.name == "run.log" or (log.parent / "command.log").exists():
            yield log


def bench_times(root):
    """{bench: [(seconds, log)]} and the logs with no analysis time."""
    times = defaultdict(list)
    missing = []
    for log in ngspice_logs(root):
        parts = log.parts
        bench = parts[parts.index("spec") + 1]
        found = PATTERN.findall(log.read_text(errors="replace"))
        if found:
            times[bench].append((sum(float(value) for value in found), log))
        else:
            missing.append(log)
    return times, missing


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    times, missing = bench_times(root)
    if not times and not missing:
        print(f"no bench run logs under {root}")
        return 1

    print(f"{'bench':<14}{'runs':>6}{'cpu_s':>10}{'longest_s':>11}")
    for bench in sorted(times):
        seconds = [value for value, _ in times[bench]]
        print(f"{bench:<14}{len(seconds):>6}{sum(seconds):>10.1f}{max(seconds):>11.1f}")

    runs = [run for bench in times.values() for run in bench]
    if runs:
        longest, log = max(runs, key=lambda run: run[0])
        print(f"total: {len(runs)} runs, {sum(value for value, _ in runs) / 60:.1f} CPU minutes")
        print(f"longest run: {longest / 60:.1f} CPU minutes, {log.parent}")
    # A crashed run has no time, and must not pass as a fast one.
    for log in missing:
        print(f"no analysis time in {log}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
