"""The datasheet: its front matter, the rows and plots of a sign-off run, and the controller's leakage."""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from model import scan

from . import leakage
from .runlog import LogError, figures
from .waveform import WaveformError

SAMPLE = re.compile(r"(.+)_sample_(\d+)")
INCLUDE = re.compile(r"""\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)
PLACEHOLDER = re.compile(r"\{\{\s*(.*?)\s*\}\}")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_COLUMNS = ("about", "limit", "worst", "unit", "where", "least", "greatest", "status")
NOT_RUN = "not run"
NOT_APPLICABLE = "n/a"
LABELS = {"schematic": "schematic", "extracted": "extracted channel", "model": "model"}


class DatasheetError(ValueError):
    """A sign-off run that the datasheet cannot be made from."""


def load_config(path, root):
    """The configuration with its included files merged in, as signoff adds them up."""
    path = Path(root) / path
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = settings.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include, root).items():
            if isinstance(value, list):
                settings[key] = value + settings.get(key, [])
            elif isinstance(value, dict):
                settings[key] = value | settings.get(key, {})
            else:
                settings.setdefault(key, value)
    return settings


def cell_entries(config):
    """{cell: its settings}, the [library] defaults overlaid by its [[cell]] entry."""
    library = config.get("library", {})
    entries = {name: {} for name in library.get("cells", [])}
    for entry in config.get("cell", []):
        entries.setdefault(entry["name"], {}).update(entry)
    return {name: library | entry for name, entry in entries.items()}


def cell_netlists(config):
    """{cell: "extracted" or "schematic"}.

    A cell with a layout, or a kit cell taken from its extracted layout
    (parasitics), is simulated extracted.
    """
    return {name: "extracted" if entry.get("layout") or entry.get("parasitics") else "schematic"
            for name, entry in cell_entries(config).items()}


def schematic_files(config, root):
    """The project's own netlist file of each listed cell; kit cells have none."""
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    files = []
    for name, entry in cell_entries(config).items():
        if entry.get("parasitics") and "schematic" not in own.get(name, {}):
            continue
        pattern = entry.get("schematic", "")
        if pattern:
            files.append(Path(root) / pattern.replace("{cell}", name))
    return files


def spice_lines(path):
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def deck_cells(deck, config, root):
    """The configuration's cells that a deck instantiates at any depth."""
    root = Path(root)
    listed = cell_netlists(config)
    files = [root / deck] + schematic_files(config, root)
    uses, done = {"": []}, set()
    while files:
        path = files.pop(0)
        if path in done:
            continue
        if not path.is_file():
            raise DatasheetError(f"{path}: no such netlist file")
        done.add(path)
        inside, control = "", False
        for line in spice_lines(path):
            words = line.split()
            keyword = words[0].lower()
            control = keyword == ".control" or control and keyword != ".endc"
            include = INCLUDE.match(line)
            if control:
                continue
            if include and not include[1].startswith(("$", "/")):
                files.append(root / include[1])
            elif keyword == ".subckt" and len(words) > 1:
                inside = words[1].lower()
                uses.setdefault(inside, [])
            elif keyword == ".ends":
                inside = ""
            elif keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if positional:
                    uses.setdefault(inside, []).append(positional[-1].lower())
    reached, todo = [], list(uses[""])
    while todo:
        name = todo.pop(0)
        if name not in reached:
            reached.append(name)
            todo += uses.get(name, [])
    return [name for name in listed if name.lower() in reached]


def bench_netlist(bench, config, root):
    """Which netlist made a bench's figures: schematic, extracted, both by cell, or none."""
    kinds = cell_netlists(config)
    cells = deck_cells(bench["deck"], config, root) if "deck" in bench else list(bench.get("cell", []))
    if unknown := [name for name in cells if name not in kinds]:
        raise DatasheetError(f"bench {bench['name']} names cells that are not listed: {', '.join(unknown)}")
    if not cells:
        return "none"
    extracted = [name for name in cells if kinds[name] == "extracted"]
    schematic = [name for name in cells if kinds[name] == "schematic"]
    if extracted and schematic:
        return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"
    return "extracted" if extracted else "schematic"


def run_figures(folder, bench):
    """Every figure of one run, from each log that the bench writes."""
    logs = ["command.log"] if "command" in bench else ["run.log"] + ["post.log"] * ("post" in bench)
    found = {}
    for log in logs:
        try:
            printed = figures(folder / log)
        except LogError as error:
            raise DatasheetError(f"bench {bench['name']}: {error}") from None
        if log == "post.log" and not printed:
            raise DatasheetError(f"bench {bench['name']}: its post script printed no figure in {folder / log}")
        for name, values in printed.items():
            found.setdefault(name, []).extend(values)
    if not found:
        raise DatasheetError(f"bench {bench['name']}: no figure in the logs of {folder}")
    return found


def bench_runs(spec, config):
    """{bench: {run folder: {figure: [values]}}} of every run under spec/."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    folders = sorted(path for path in Path(spec).iterdir() if path.is_dir())
    if strange := [path.name for path in folders if path.name not in benches]:
        raise DatasheetError(f"{spec}: runs of benches that the configuration does not list: {', '.join(strange)}")
    runs = {}
    for folder in folders:
        found = {run.name: run_figures(run, benches[folder.name])
                 for run in sorted(folder.iterdir()) if run.is_dir()}
        if not found:
            raise DatasheetError(f"{folder}: bench {folder.name} has no run folder")
        runs[folder.name] = found
    return runs


def ordered(names, corners):
    return [name for name in corners if name in names] + sorted(set(names) - set(corners))


def figure_table(figures_by_run, columns):
    names = list(dict.fromkeys(name for run in columns for name in figures_by_run[run]))
    lines = ["| Figure | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name in names:
        cells = [", ".join(figures_by_run[run].get(name, [])) for run in columns]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def sample_table(figures_by_run, groups):
    lines = ["| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |", "|---" * 7 + "|"]
    for group, runs in groups.items():
        names = list(dict.fromkeys(name for run in runs for name in figures_by_run[run]))
        for name in names:
            values = [float(value) for run in runs for value in figures_by_run[run].get(name, [])]
            sigma = statistics.stdev(values) if len(values) > 1 and all(map(math.isfinite, values)) else math.nan
            lines.append(f"| {name} | {group} | {len(values)} | {statistics.fmean(values):.6g} | {sigma:.3g} | "
                         f"{min(values):.6g} | {max(values):.6g} |")
    return lines


# Row tables that signoff writes

def row_table(path, config):
    """{row name: {about, limit, worst, unit, where, least, greatest, status}} of a spec/table.md."""
    names = {(row.get("about") or row["name"]).replace("|", r"\|"): row["name"] for row in config.get("spec", [])}
    try:
        lines = Path(path).read_text().strip().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER:
        raise DatasheetError(f"{path}: does not start with the row table's header")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: {len(cells)} cells in the row {line!r}")
        if cells[0] not in names:
            raise DatasheetError(f"{path}: no row of the configuration reads {cells[0]!r}")
        rows[names[cells[0]]] = dict(zip(TABLE_COLUMNS, cells))
    return rows


def where_corner(entry):
    """The corner of a row's worst figure ("ff_hot, 3sigma of 10 samples" is at ff_hot)."""
    corner = entry["where"].split(",")[0].strip()
    if not corner:
        raise DatasheetError(f"row {entry['about']!r} has no worst corner ({entry['status']})")
    return corner


def figure_text(entry):
    if not entry["worst"]:
        return entry["status"]
    value = entry["worst"]
    if "at least" in entry["limit"] and "at most" in entry["limit"] and entry["least"] != entry["greatest"]:
        value = f"{entry['least']} to {entry['greatest']}"
    return f"{value} at {entry['where']}"


def row_kind(row, config, root):
    """Which column a row's figure from the sign-off run belongs in: schematic, extracted, model or logic.

    A command bench that simulates cells is the model; one that simulates
    none is the controller's. A deck whose cells include a drawn one (a
    layout key) gives extracted figures, even where other cells stay
    schematics.
    """
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    name = row.get("figure", "").split(".")[0]
    if name not in benches:
        raise DatasheetError(f"row {row['name']}: its figure {row.get('figure')!r} names no bench")
    bench = benches[name]
    if "command" in bench:
        return "model" if bench.get("cell") else "logic"
    entries = cell_entries(config)
    drawn = [cell for cell in deck_cells(bench["deck"], config, root) if entries[cell].get("layout")]
    return "extracted" if drawn else "schematic"


NOT_FINISHED = "sweep not finished"


def schematic_entry(sweep, bench, row, config):
    """A row's entry in the schematic sweep, None where that bench or row was not run, or
    NOT_FINISHED where the sweep of that bench stopped before signoff wrote its table."""
    if sweep is None or not (Path(sweep) / bench).is_dir():
        return None
    table = Path(sweep) / bench / "spec" / "table.md"
    if not table.is_file():
        return NOT_FINISHED
    return row_table(table, config).get(row)


def measured_words(path, config):
    """{row name: what its bench measures}, from a TOML file of row names and sentences."""
    try:
        words = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    names = {row["name"] for row in config.get("spec", [])}
    for name, text in words.items():
        if name not in names:
            raise DatasheetError(f"{path}: no row {name!r} in the configuration")
        if not isinstance(text, str) or not text.strip():
            raise DatasheetError(f"{path}: row {name!r} needs a sentence")
    return words


def spec_rows(config, rows, sweep, root, measured=None):
    """The rows table with schematic, extracted and model columns, and the controller's rows apart.

    measured adds, after a row's own words, what its bench measures.
    """
    main = ["| Row | Limit | Schematic | Extracted channel | Model | Status |", "|---" * 6 + "|"]
    logic = ["| Row | Limit | Figure | Status |", "|---" * 4 + "|"]
    for row in config.get("spec", []):
        if row["name"] not in rows:
            raise DatasheetError(f"spec/table.md has no row {row['name']}")
        entry = dict(rows[row["name"]])
        if measured and row["name"] in measured:
            entry["about"] += " (measured as: " + measured[row["name"]].strip().rstrip(".").replace("|", r"\|") + ")"
        kind = row_kind(row, config, root)
        limit = f"{entry['limit']} {entry['unit']}".strip()
        status = entry["status"]
        if kind == "logic":
            logic.append(f"| {entry['about']} | {limit} | {entry['worst'] or entry['status']} | {status} |")
            continue
        status = status.replace("on the schematic", f"on the {LABELS[kind]}")
        columns = {"schematic": NOT_APPLICABLE, "extracted": NOT_APPLICABLE, "model": NOT_APPLICABLE}
        columns[kind] = figure_text(entry)
        swept = schematic_entry(sweep, row["figure"].split(".")[0], row["name"], config)
        if swept == NOT_FINISHED:
            columns["schematic"] = NOT_FINISHED
        elif swept is not None:
            columns["schematic"] = figure_text(swept)
        elif kind != "schematic":
            columns["schematic"] = NOT_RUN
        main.append(f"| {entry['about']} | {limit} | {columns['schematic']} | {columns['extracted']} | "
                    f"{columns['model']} | {status} |")
    return main, logic


# Front matter

def fill_front(text, runs, run):
    """The front matter with each {{BENCH/RUN:FIGURE}} (or {{BENCH/RUN:FIGURE|FORMAT}}) and {{run}} filled in."""
    def value(match):
        key = match[1]
        if key == "run":
            return run
        parts = re.fullmatch(r"(\w+)/(\w+):(\w+)(?:\|(.+))?", key)
        if not parts:
            raise DatasheetError(f"front matter: {{{{{key}}}}} is not BENCH/RUN:FIGURE")
        bench, folder, name, style = parts.groups()
        values = runs.get(bench, {}).get(folder, {}).get(name, [])
        if len(values) != 1:
            raise DatasheetError(f"front matter: {bench}/{folder} printed {len(values)} values of {name}, 1 expected")
        try:
            return format(float(values[0]), style) if style else values[0]
        except ValueError as error:
            raise DatasheetError(f"front matter: {{{{{key}}}}}: {error}") from None

    return PLACEHOLDER.sub(value, text)


# Plots

@dataclass
class Plot:
    name: str
    caption: str
    draw: object


def worst_run(bench_runs, corner, figure, lowest):
    """The mismatch sample at corner with the lowest (or highest) value of figure."""
    values = {}
    for run, printed in bench_runs.items():
        sample = SAMPLE.fullmatch(run)
        if not sample or sample[1] != corner:
            continue
        if len(printed.get(figure, [])) != 1:
            raise DatasheetError(f"run {run} printed {len(printed.get(figure, []))} values of {figure}, 1 expected")
        values[run] = float(printed[figure][0])
    if not values:
        raise DatasheetError(f"no mismatch sample at {corner}")
    return (min if lowest else max)(values, key=values.get)


def sample_values(bench_runs, corner, figure):
    """figure of every mismatch sample at corner, in sample order."""
    runs = sorted((int(sample[2]), run) for run in bench_runs
                  if (sample := SAMPLE.fullmatch(run)) and sample[1] == corner)
    if not runs:
        raise DatasheetError(f"no mismatch sample at {corner}")
    values = []
    for _, run in runs:
        printed = bench_runs[run].get(figure, [])
        if len(printed) != 1:
            raise DatasheetError(f"run {run} printed {len(printed)} values of {figure}, 1 expected")
        values.append(float(printed[0]))
    return values


def one_figure(bench_runs, run, figure):
    printed = bench_runs.get(run, {}).get(figure, [])
    if len(printed) != 1:
        raise DatasheetError(f"run {run} printed {len(printed)} values of {figure}, 1 expected")
    return float(printed[0])


def draw_model(folder, logged_sndr, title, target):
    from model import record, saved
    from . import measure, plot

    try:
        channels, sigma, seed = saved.read(folder)
    except saved.SavedError as error:
        raise DatasheetError(str(error)) from None
    samples = record.noisy_record(channels, sigma, seed)
    sndr, _ = measure.spectrum_figures(samples, record.CYCLES)
    # The record is rebuilt from the saved channels, so it must give the
    # run's own SNDR, or the plot would show another record.
    if abs(sndr - logged_sndr) > 0.01:
        raise DatasheetError(f"{folder}: the rebuilt record reads {sndr:.3f} dB, the run printed {logged_sndr} dB")
    plot.model_spectrum(samples, record.CYCLES, record.RATE, title, target)


def plot_plan(config, build, rows, runs, run):
    """The datasheet's plots, each with its caption and the run it is drawn from."""
    from . import plot

    spec = Path(build) / "spec"
    supply = {corner["name"]: corner["vdd"] for corner in config.get("corner", [])}
    limits = {row["name"]: row for row in config.get("spec", [])}
    for bench in ("model", "sample40", "settle", "wake", "offset"):
        if bench not in runs:
            raise DatasheetError(f"bench {bench} did not run, and the datasheet plots it")
    plans = []

    corner = where_corner(rows["sndr"])
    sample = worst_run(runs["model"], corner, "sndr_db", "min" in limits["sndr"])
    logged = one_figure(runs["model"], sample, "sndr_db")
    plans.append(Plot(
        f"model_spectrum_{corner}.png",
        f"Output spectrum of the model at {corner}, mismatch sample {SAMPLE.fullmatch(sample)[2]}, the sndr row's "
        f"worst corner and sample (SNDR {logged:.4g} dB), with noise, rebuilt from the fitted channels of "
        f"spec/model/{sample} in {run}.",
        partial(draw_model, spec / "model" / sample, logged,
                title=f"Model record, 40 MS/s, {corner} sample {SAMPLE.fullmatch(sample)[2]}")))

    corner = where_corner(rows["function_typical"])
    plans.append(Plot(
        f"sample40_{corner}.png",
        f"Held outputs of both channels in the first 400 ns after valid, 40 MS/s, 9.375 MHz full-scale input, "
        f"from spec/sample40/{corner} in {run}.",
        partial(plot.plot, spec / "sample40" / corner / "sample40.dat")))

    corner = where_corner(rows["settling"])
    error = one_figure(runs["settle"], corner, "error_pct")
    plans.append(Plot(
        f"settle_{corner}.png",
        f"Full-scale step at {corner}, the settling row's worst corner. Above, the input and both outputs. Below, "
        f"every hold of the step channel after the step against the same hold with the clock stopped, with the "
        f"0.1% limits; the dots are the values that the next stage reads, the worst {error:.3g}% off. From "
        f"spec/settle/{corner} in {run}.",
        partial(plot.settle_step, spec / "settle" / corner / "settle.dat", supply[corner],
                title=f"Full-scale step, 40 MS/s, {corner}")))

    corner = where_corner(rows["wake_up"])
    wake_time = one_figure(runs["wake"], corner, "en_time_ns")
    valid_time = one_figure(runs["wake"], corner, "en_valid_ns")
    plans.append(Plot(
        f"wake_{corner}.png",
        f"Wake-up at {corner}: en rises at 20 ns, bias_ok follows once the bias is up, the first sample within "
        f"0.1% comes {wake_time:.0f} ns after en and valid {valid_time:.0f} ns after it. The dots are the held values. "
        f"From spec/wake/{corner} in {run}.",
        partial(plot.wake, spec / "wake" / corner / "wake.dat", supply[corner], 1.0e-6,
                title=f"Wake-up from en, 40 MS/s, {corner}")))

    corner = where_corner(rows["offset_mismatch"])
    differences = sample_values(runs["offset"], corner, "difference_mv")
    if "max" not in limits["offset_mismatch"]:
        raise DatasheetError("row offset_mismatch has no upper limit to draw")
    limit = limits["offset_mismatch"]["max"]
    plans.append(Plot(
        f"offset_{corner}.png",
        f"Offset difference of the held values of channels A and B over {len(differences)} mismatch samples at "
        f"{corner}, with their mean and mean plus and minus three sigma, from spec/offset/{corner}_sample_N "
        f"in {run}.",
        partial(plot.offsets, differences, limit,
                title=f"Channel offset difference, {corner}, {len(differences)} samples")))

    # make draws this one with KLayout from the GDS
    plans.append(Plot(
        "sh_channel_layout.png",
        "Layout of one channel (sh_channel), drawn by layout/sh_channel.py and pictured by layout/snapshot.py from "
        f"build/layout/sh_channel.gds, the layout that {run} extracted.",
        None))
    return plans


# Controller leakage

def nearest_view(folder, prefix, process, temperature, voltage):
    """The Liberty file of a process corner nearest a temperature, then a supply, by its name."""
    pattern = re.compile(re.escape(prefix) + re.escape(process) + r"_(n?)(\d+)C_(\d+)v(\d+)\.lib")
    views = []
    for path in sorted(Path(folder).glob(f"{prefix}{process}_*.lib")):
        match = pattern.fullmatch(path.name)
        if match:
            temp = float(match[2]) * (-1 if match[1] else 1)
            supply = float(f"{match[3]}.{match[4]}")
            views.append((abs(temp - temperature), abs(supply - voltage), path))
    if not views:
        raise DatasheetError(f"{folder}: no {prefix}{process}_*.lib view")
    return min(views)[2]


def leakage_section(netlist, liberty, rows, config, row="powerdown_current"):
    """Flip-flop leakage of the routed controller, which the simulation leaves out, against the power-down row."""
    measured = rows[row]
    corner = where_corner(measured)
    conditions = next((entry for entry in config.get("corner", []) if entry["name"] == corner), None)
    if conditions is None:
        raise DatasheetError(f"corner {corner} is not configured")
    try:
        library = leakage.read_liberty(liberty)
        counts = leakage.cell_counts(netlist, leakage.KIT_PREFIX)
        estimate = leakage.flip_flop_leakage(counts, library, leakage.PHYSICAL_CELLS)
    except leakage.LibertyError as error:
        raise DatasheetError(str(error)) from None
    current = float(measured["worst"])
    bench = next(entry["figure"] for entry in config.get("spec", []) if entry["name"] == row).split(".")[0]
    lines = [
        "## Flip-flop leakage in power-down",
        "",
        "The controller runs as an Icarus model inside the transient (d_cosim), so its flip-flops draw nothing in "
        "the simulation and the power-down current leaves their leakage out. This estimate takes it from the "
        f"kit's Liberty. The routed controller ({netlist}, written by `make flow`, which the flow bench runs) holds "
        f"{estimate.flip_flops} flip-flops:",
        "",
        "| Cell | Count | Leakage, worst state (nW) | Leakage, state average (nW) |",
        "|---|---|---|---|",
    ]
    for cell, count in estimate.types.items():
        lines.append(f"| {cell} | {count} | {library.cells[cell].worst_nw:.4g} | {library.cells[cell].average_nw:.4g} |")
    lines += [
        "",
        f"The leakage figures are those of {Path(liberty).name} ({library.temperature:g} C, {library.voltage:g} V), "
        f"the kit's fast view nearest to the {corner} corner ({conditions['temp']} C, {conditions['vdd']} V). "
        "Leakage grows with temperature and supply, so the estimate lies above the figure at that corner. At "
        f"{library.voltage:g} V the flip-flops draw {estimate.worst_ua:.3g} uA in their worst leakage state "
        f"({estimate.average_ua:.3g} uA on the state average), and the whole routed block, with its gates and buffers, "
        f"{estimate.block_ua:.3g} uA in the same way. The {bench} bench measured {current:g} uA for the "
        f"rest of the circuit at {corner}, so the flip-flops bring it to {current + estimate.worst_ua:.3g} uA and the "
        f"whole block to {current + estimate.block_ua:.3g} uA, against the row's limit of {measured['limit']} "
        f"{measured['unit']}.",
    ]
    return lines


# Long sweeps

SCAN_ROWS = 8


def sweep_csv(path):
    """The generator line and the rows of one sweep CSV."""
    try:
        with open(path, newline="") as stream:
            first = stream.readline().strip()
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not first.startswith("# generated by ") or not rows:
        raise DatasheetError(f"{path}: not a sweep CSV (no generator line, or no rows)")
    return first[2:], rows


def sweep_number(row, name, path):
    try:
        value = float(row[name])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{path}: {name} is not a number in {row}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is {row[name]}")
    return value


def scan_worst(rows, path):
    """{cycles: (MHz, (corner, SNDR), (corner, SFDR))}, the lowest mean minus three sigma over the corners' samples."""
    parsed, megahertz = [], {}
    for row in rows:
        if row.get("runs") != "samples":
            continue
        cycles = int(sweep_number(row, "cycles", path))
        megahertz[cycles] = sweep_number(row, "frequency_mhz", path)
        parsed.append({"runs": "samples", "corner": row["corner"], "cycles": cycles,
                       **{name: sweep_number(row, name, path)
                          for name in ("sndr_mean_minus_3sigma_db", "sfdr_mean_minus_3sigma_db")}})
    try:
        sndr, sfdr = (scan.worst_corners(parsed, figure) for figure in ("sndr", "sfdr"))
    except scan.ScanError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {cycles: (megahertz[cycles], sndr[cycles], sfdr[cycles]) for cycles in sndr}


def sweeps_section(folder, limits):
    """The 300-sample offset sweep and the model's SNDR against input frequency, from the sweep CSVs."""
    folder = Path(folder)
    offset_source, offset = sweep_csv(folder / "offset300.csv")
    values = {row["figure"]: row for row in offset}
    lines = ["## Longer sweeps", "",
             f"These come from the make targets of runs/sweeps/rules.mk, run outside CI. runs/sweeps/README.md gives "
             "the commit, date and CPU time of each run and the figures that are not repeated here.", "",
             f"Offset difference over 300 mismatch samples at tt on the extracted channel, `make sweep-offset` "
             f"({offset_source}):", "",
             "| Figure | Value (mV) |", "|---|---|"]
    for name in ("samples", "mean", "sigma", "mean_minus_3sigma", "mean_plus_3sigma", "worst"):
        if name not in values:
            raise DatasheetError(f"{folder / 'offset300.csv'}: no {name}")
        value = sweep_number(values[name], "value", folder / "offset300.csv")
        lines.append(f"| {name.replace('_', ' ')} | {value:.4g} |")
    low, high = limits
    lines += ["", f"The row's limit is {low:g} to {high:g} mV.", ""]

    scan_path = folder / "sndr_scan.csv"
    scan_source, scan = sweep_csv(scan_path)
    worst = scan_worst(scan, scan_path)
    cycles = sorted(worst)
    step = max(1, len(cycles) // SCAN_ROWS)
    shown = sorted(set(cycles[::step]) | {cycles[-1]} | ({919} & set(cycles)))
    lines += [f"Model SNDR and SFDR against input frequency, mean minus three sigma over each corner's mismatch "
              f"samples, worst corner at each frequency, `make sweep-sndr` ({scan_source}). "
              f"{len(shown)} of the {len(cycles)} scanned frequencies are shown, 919 cycles (the rows' own) among them.", "",
              "| Cycles | Input (MHz) | SNDR (dB) | Worst corner | SFDR (dB) | Worst corner |", "|---|---|---|---|---|---|"]
    for count in shown:
        megahertz, (sndr_corner, sndr), (sfdr_corner, sfdr) = worst[count]
        lines.append(f"| {count} | {megahertz:.3f} | {sndr:.2f} | {sndr_corner} | {sfdr:.2f} | {sfdr_corner} |")
    return lines


# Whole document

def render(config_path, build_folder, root=".", schematic=None, run=None, front=None, plots=(), leakage_lines=(),
           sweep_lines=(), measured=None):
    config = load_config(config_path, root)
    spec = Path(build_folder) / "spec"
    table = spec / "table.md"
    if not table.is_file():
        raise DatasheetError(f"{table}: no sign-off table; run signoff first")
    run = run or f"the sign-off run in {build_folder}"
    corners = [corner["name"] for corner in config.get("corner", [])]
    runs = bench_runs(spec, config)
    rows = row_table(table, config)
    netlists = {bench["name"]: bench_netlist(bench, config, root) for bench in config.get("bench", [])}
    extracted = [name for name, kind in cell_netlists(config).items() if kind == "extracted"]
    swept = schematic is not None and Path(schematic).is_dir()
    measured = measured_words(Path(root) / measured, config) if measured else None
    main_rows, logic_rows = spec_rows(config, rows, schematic if swept else None, root, measured)
    modelled = [row["name"] for row in config.get("spec", []) if row_kind(row, config, root) == "model"]

    lines = []
    if front is not None:
        try:
            text = (Path(root) / front).read_text()
        except OSError as error:
            raise DatasheetError(f"{front}: {error}") from None
        lines += [fill_front(text, runs, run).rstrip(), ""]
    lines += [
        "## Rows of the specification",
        "",
        f"The figures below come from {run}, `signoff run {config_path}`, and are generated by `make datasheet` "
        "(python3 -m sampler.datasheet) from the logs that it left. Each row gives the worst figure over its "
        "corners and where it lies. The extracted column holds the figures of benches that simulate the drawn "
        "channel from its extraction, with the other analog blocks as schematics. Where a bench has no drawn "
        f"cell its figure is a schematic one, and the rows {', '.join(modelled) or 'none'} are judged on the "
        "Python model, fitted to transistor runs of the extracted channels. n/a marks a column that does not "
        "apply to a row.",
        "",
    ]
    if swept:
        lines += [f"The schematic column comes from the sweep in {schematic} (`make sweep-schematic`), one `signoff sim "
                  "CONFIG BENCH --schematic` a bench, and reads \"not run\" for a bench that the sweep left out. "
                  "runs/sweeps/README.md gives the commit of each bench's sweep, which may be older than the "
                  "sign-off run. The sweep ran every bench at all four corners, so a row that is held at fewer corners "
                  "(power at tt) shows its worst over all four there. For the model's rows it holds the model fitted "
                  "to the schematic channels.", ""]
    else:
        lines += ["The schematic sweep (`signoff sim CONFIG BENCH --schematic`) was not run for this datasheet, "
                  "so the schematic column reads \"not run\" wherever the sign-off run itself is not a schematic one.",
                  ""]
    lines += [*main_rows, "", "The controller's rows (Icarus bench and the routed block):", "", *logic_rows, ""]
    if plots:
        lines += ["## Plots", ""]
        for entry in plots:
            lines += [f"![{entry.name}]({entry.name})", "", entry.caption, ""]
    if leakage_lines:
        lines += [*leakage_lines, ""]
    if sweep_lines:
        lines += [*sweep_lines, ""]
    lines += [
        "## Bench figures by corner",
        "",
        "Each bench's figures come from its run.log, post.log or command.log. A blank cell means that the run at "
        "that corner printed no such figure. Extracted cells in this run: "
        + (", ".join(extracted) if extracted else "none") + ".",
    ]
    for bench in config.get("bench", []):
        name = bench["name"]
        if name not in runs:
            continue
        groups = {}
        for folder in runs[name]:
            sample = SAMPLE.fullmatch(folder)
            if sample:
                groups.setdefault(sample[1], []).append(folder)
        plain = ordered([folder for folder in runs[name] if not SAMPLE.fullmatch(folder)], corners)
        source = bench.get("deck") or bench["command"]
        lines += ["", f"### {name}", "", f"From `{source}`. Netlist: {netlists[name]}."]
        if plain:
            lines += ["", *figure_table(runs[name], plain)]
        if groups:
            lines += ["", "Mismatch samples:", "", *sample_table(runs[name], groups)]
    missing = [bench["name"] for bench in config.get("bench", []) if bench["name"] not in runs]
    if missing:
        lines += ["", "Not run by this sign-off: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sampler.datasheet")
    parser.add_argument("config")
    parser.add_argument("build", help="the sign-off folder, build/signoff/NAME")
    parser.add_argument("output", help="the datasheet; its plots are written beside it")
    parser.add_argument("--schematic", help="folder of the schematic sweep, one sign-off folder a bench")
    parser.add_argument("--run", help="words that name the sign-off run, for the captions")
    parser.add_argument("--front", help="front matter, put ahead of the generated part")
    parser.add_argument("--netlist", help="routed controller netlist, for the leakage estimate")
    parser.add_argument("--liberty", help="folder of the kit's Liberty views of sky130_fd_sc_hd")
    parser.add_argument("--plots", action="store_true", help="draw the plots beside the datasheet")
    parser.add_argument("--sweeps", help="folder of the long sweeps' CSV files (runs/sweeps)")
    parser.add_argument("--measured", help="TOML file of what a row's bench measures, added to the row's words")
    return parser.parse_args(argv[1:])


def main(argv):
    options = arguments(argv)
    output = Path(options.output)
    try:
        config = load_config(options.config, ".")
        table = Path(options.build) / "spec" / "table.md"
        if not table.is_file():
            raise DatasheetError(f"{table}: no sign-off table; run signoff first")
        rows = row_table(table, config)
        runs = bench_runs(Path(options.build) / "spec", config)
        run = options.run or f"the sign-off run in {options.build}"
        lines = ()
        if options.netlist or options.liberty:
            if not (options.netlist and options.liberty):
                raise DatasheetError("the leakage estimate needs both --netlist and --liberty")
            corner = where_corner(rows["powerdown_current"])
            conditions = next(entry for entry in config["corner"] if entry["name"] == corner)
            view = nearest_view(options.liberty, "sky130_fd_sc_hd__", conditions["process"],
                                conditions["temp"], conditions["vdd"])
            lines = leakage_section(options.netlist, view, rows, config)
        plots = plot_plan(config, options.build, rows, runs, run) if options.plots else ()
        sweep_lines = ()
        if options.sweeps:
            offset_row = next(row for row in config["spec"] if row["name"] == "offset_mismatch")
            sweep_lines = sweeps_section(options.sweeps, (offset_row["min"], offset_row["max"]))
        text = render(options.config, options.build, schematic=options.schematic, run=run, front=options.front,
                      plots=plots, leakage_lines=lines, sweep_lines=sweep_lines, measured=options.measured)
        for entry in plots:
            if entry.draw is None and not (output.parent / entry.name).is_file():
                raise DatasheetError(f"{output.parent / entry.name} is missing")
        for entry in plots:
            if entry.draw is not None:
                entry.draw(target=output.parent / entry.name)
    except (DatasheetError, LogError, WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
