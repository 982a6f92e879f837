"""Crossed-corner runs of each block's shortest bench, and their table."""

import argparse
import datetime
import json
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

HERE = Path("runs/crossed")
OUT = Path("build/crossed")
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Bench, configuration and the figures shown. A check is a project row
# ("row", name) or a design figure that no row covers ("own", min, max).
BENCHES = {
    "loop": ("sampler", [
        ("dm_phase_margin_deg", ("row", "ota_stability")),
        ("cm_phase_margin_deg", ("row", "cmfb_stability")),
        ("hold_gain_db", ("row", "hold_gain")),
        ("reset_gain_db", ("row", "reset_gain")),
        ("ota_current_ua", None),
    ]),
    "startup": ("sampler", [
        ("time_ns", ("row", "bias_startup")),
        ("bias_ok_vdd_mv", None),
        ("bias_ok_edges_en", ("own", 1, 1)),
        ("bias_ok_edges_fast", ("own", 1, 1)),
        ("bias_ok_edges_slow", ("own", 1, 1)),
        ("ib_ua", None),
        ("vr_mv", None),
        ("vg_mv", None),
    ]),
    # bias_ok waits for the end of the 10 us ramp, so its level threshold
    # shows only on the 1 ms ramp, where the supply slews too slowly to hold it
    "startup_slow": ("sampler", [
        ("bias_ok_vdd_mv", ("own", None, 1250)),
        ("bias_ok_edges", ("row", "bias_ok_single_edge")),
        ("ib_at_ok_pct", None),
    ]),
    "vr_loop": ("sampler", [
        ("phase_margin_deg", ("row", "vr_buffer_stability")),
        ("gain_margin_db", None),
        ("unity_gain_mhz_both", None),
    ]),
    "phases": ("sampler", [
        ("nonoverlap_rise_ps", ("own", 0, None)),
        ("nonoverlap_early_ps", ("own", 0, None)),
        ("nonoverlap_fall_ps", ("own", 0, None)),
        ("phi1e_lead_ps", ("own", 0, None)),
        ("sample_delay_ps", None),
        ("track_ns", ("own", 12.0, None)),
        ("reset_ns", ("own", 12.0, None)),
        ("idle_edges", ("own", 0, 0)),
        ("idle_internal_edges", ("own", 0, 0)),
    ]),
    "channel": ("channel", [
        ("settling_error_pct", ("row", "channel_settling")),
        ("hold_cm_v", None),
        ("channel_current_ua", None),
    ]),
    "settle": ("sampler", [
        ("error_pct", ("row", "settling")),
        ("hold_error_pct", None),
        ("memory_error_pct", None),
    ]),
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                    re.MULTILINE | re.IGNORECASE)
ROW_LINE = re.compile(r"^row (\w+), ([a-z ]+?)(?: on the [a-z]+)?: (.*)$", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


class RunError(Exception):
    pass


def load_config(path):
    """Every [[corner]] and [[spec]] of a configuration and its includes."""
    data = tomllib.loads(Path(path).read_text())
    corners, specs = list(data.get("corner", [])), {spec["name"]: spec for spec in data.get("spec", [])}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_config(include)
        corners += more_corners
        specs.update(more_specs)
    return corners, specs


def crossed_corners():
    corners, _ = load_config(HERE / "corners.toml")
    return [corner["name"] for corner in corners]


def run_folder(bench, corner):
    return OUT / f"{bench}.{corner}"


def command(bench, corner, core):
    config = HERE / f"{BENCHES[bench][0]}.toml"
    return ["taskset", "-c", str(core), "signoff", "sim", str(config), bench,
            "--corner", corner, "--samples", "0", "-j", "1", "--out", str(run_folder(bench, corner))]


def run_all(jobs, cores):
    """Runs the jobs, one worker a core, and records each run's exit and CPU time."""
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "logs").mkdir(exist_ok=True)
    pending = queue.Queue()
    for job in jobs:
        pending.put(job)
    ledger = OUT / "runs.json"
    records = json.loads(ledger.read_text()) if ledger.exists() else {}
    lock = threading.Lock()

    def worker(core):
        while True:
            try:
                bench, corner = pending.get_nowait()
            except queue.Empty:
                return
            argv = command(bench, corner, core)
            log = OUT / "logs" / f"{bench}.{corner}.log"
            start = time.time()
            with open(log, "w") as stream:
                process = subprocess.Popen(argv, stdout=stream, stderr=subprocess.STDOUT)
                # wait4 gives the CPU time of this run alone, with its children
                _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            record = {"command": " ".join(argv), "exit": process.returncode,
                      "started": datetime.datetime.fromtimestamp(start).isoformat(timespec="seconds"),
                      "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
                      "wall_s": round(time.time() - start, 1)}
            with lock:
                records[f"{bench}.{corner}"] = record
                ledger.write_text(json.dumps(records, indent=1, sort_keys=True))
                print(f"{bench} {corner}: exit {record['exit']}, {record['cpu_s']} s CPU", flush=True)

    threads = [threading.Thread(target=worker, args=(core,)) for core in cores]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def figures_of(bench, corner):
    """Printed figures of one run, its signoff row verdicts and analysis time."""
    folder = run_folder(bench, corner) / "spec" / bench / corner
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise RunError(f"no logs in {folder}")
    figures, analysis = {}, 0.0
    for log in logs:
        text = log.read_text(errors="replace")
        figures.update((name, float(value)) for name, value in FIGURE.findall(text))
        analysis += sum(float(value) for value in ANALYSIS.findall(text))
    console = (OUT / "logs" / f"{bench}.{corner}.log").read_text(errors="replace")
    verdicts = {row: (verdict, rest) for row, verdict, rest in ROW_LINE.findall(console)}
    return figures, verdicts, analysis, console


def judge(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def evaluate(bench, corner, specs, record):
    """One run's cells: {figure: (value, verdict)}. Raises on a crash or missing figure."""
    if record is None:
        raise RunError("not run")
    if record["exit"] not in (0, 1):
        raise RunError(f"signoff sim exited {record['exit']}")
    figures, verdicts, analysis, console = figures_of(bench, corner)
    if "SIGNOFF ERROR" in console or "Traceback" in console:
        raise RunError("signoff sim reported an error")
    rows = [check[1] for _, check in BENCHES[bench][1] if check and check[0] == "row"]
    for row in rows:
        verdict, rest = verdicts.get(row, ("not printed", ""))
        if verdict not in ("met", "missed"):
            raise RunError(f"row {row} {verdict}: {rest}".strip(": "))
    cells, missed = {}, False
    for name, check in BENCHES[bench][1]:
        if name not in figures:
            raise RunError(f"{name} was not printed")
        value, verdict = figures[name], ""
        if check is not None:
            if check[0] == "row":
                # A row's verdict is signoff's own, as printed
                verdict = verdicts[check[1]][0]
            else:
                verdict = "met" if judge(value, check[1], check[2]) else "missed"
        missed |= verdict == "missed"
        cells[name] = (value, verdict)
    if record["exit"] == 1 and not any(verdicts[row][0] == "missed" for row in rows):
        raise RunError("signoff sim exited 1 with every row met")
    return cells, analysis, missed


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def bounds(check, specs):
    if check is None:
        return None
    if check[0] == "row":
        return specs[check[1]].get("min"), specs[check[1]].get("max")
    return check[1], check[2]


def worst(values, low, high):
    """The value nearest to failing its bound, or farthest from the middle of a range."""
    if low is not None and high is not None:
        return max(values, key=lambda value: abs(value - (low + high) / 2))
    return min(values) if low is not None else max(values)


def table(benches, corners):
    """Writes build/crossed/table.md; returns the runs that crashed or printed nothing."""
    ledger = OUT / "runs.json"
    records = json.loads(ledger.read_text()) if ledger.exists() else {}
    specs = {"sampler": load_config(HERE / "sampler.toml")[1], "channel": load_config(HERE / "channel.toml")[1]}
    lines, failures, misses, cpu, analysis_total = [], [], [], 0.0, 0.0
    for bench in benches:
        config, shown = BENCHES[bench]
        limits = [bounds(check, specs[config]) for _, check in shown]
        header = []
        for (name, check), limit in zip(shown, limits):
            if check is None:
                header.append(name)
            elif check[0] == "row":
                header.append(f"{name} ({check[1]}, {limit_text(*limit)})")
            else:
                header.append(f"{name} ({limit_text(*limit)})")
        lines += [f"### {bench}", "", "| Corner | " + " | ".join(header) + " | CPU (s) |",
                  "|---" * (len(header) + 2) + "|"]
        locked = []
        for corner in corners:
            record = records.get(f"{bench}.{corner}")
            try:
                cells, analysis, missed = evaluate(bench, corner, specs[config], record)
            except (RunError, OSError) as error:
                failures.append(f"{bench} {corner}: {error}")
                cpu_text = f"{record['cpu_s']:.0f}" if record else ""
                lines.append(f"| {corner} | " + " | ".join("FAILED" for _ in shown) + f" | {cpu_text} |")
                if corner in LOCKED:
                    after_locked = len(lines)
                continue
            cpu += record["cpu_s"]
            analysis_total += analysis
            if corner in LOCKED:
                locked.append(cells)
            if missed:
                misses.append(f"{bench} {corner}")
            row = [f"{number(value)} {verdict}".strip() for value, verdict in cells.values()]
            lines.append(f"| {corner} | " + " | ".join(row) + f" | {record['cpu_s']:.0f} |")
            if corner in LOCKED:
                after_locked = len(lines)
        if locked:
            row = [number(worst([cells[name][0] for cells in locked], *limit)) if limit else ""
                   for (name, _), limit in zip(shown, limits)]
            lines.insert(after_locked, "| worst locked | " + " | ".join(row) + " | |")
        lines.append("")
    lines.append(f"CPU time of the runs read: {cpu / 60:.1f} minutes ({analysis_total / 60:.1f} minutes of ngspice analysis).")
    lines.append(f"Written {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')} from {ledger}.")
    if misses:
        lines += ["", "Runs with a missed row or figure: " + ", ".join(misses) + "."]
    if failures:
        lines += ["", "Runs that crashed or printed no figures:", ""] + [f"- {failure}" for failure in failures]
    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return failures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--cores", default="5,6,7")
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--crossed-only", action="store_true", help="leave out the locked corners")
    args = parser.parse_args(argv)

    corners = args.corner or ([] if args.crossed_only else LOCKED) + crossed_corners()
    benches = args.bench or list(BENCHES)
    if args.action == "run":
        # the longest benches go first, so that the three workers finish together
        order = ["settle", "phases", "channel", "loop", "startup", "vr_loop", "startup_slow"]
        jobs = [(bench, corner) for bench in order if bench in benches for corner in corners]
        run_all(jobs, args.cores.split(","))
    failures = table(benches, corners)
    if failures:
        print(f"{len(failures)} runs crashed or printed no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
