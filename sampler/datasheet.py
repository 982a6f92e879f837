"""Datasheet tables from a sign-off run, with the netlist of every figure."""

import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .runlog import LogError, figures

SAMPLE = re.compile(r"(.+)_sample_(\d+)")
INCLUDE = re.compile(r"""\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)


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


def figure_table(figures_by_run, columns, netlist):
    names = list(dict.fromkeys(name for run in columns for name in figures_by_run[run]))
    lines = ["| Figure | " + " | ".join(columns) + " | Netlist |", "|---" * (len(columns) + 2) + "|"]
    for name in names:
        cells = [", ".join(figures_by_run[run].get(name, [])) for run in columns]
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {netlist} |")
    return lines


def sample_table(figures_by_run, groups, netlist):
    lines = ["| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Netlist |", "|---" * 8 + "|"]
    for group, runs in groups.items():
        names = list(dict.fromkeys(name for run in runs for name in figures_by_run[run]))
        for name in names:
            values = [float(value) for run in runs for value in figures_by_run[run].get(name, [])]
            sigma = statistics.stdev(values) if len(values) > 1 and all(map(math.isfinite, values)) else math.nan
            lines.append(f"| {name} | {group} | {len(values)} | {statistics.fmean(values):.6g} | {sigma:.3g} | "
                         f"{min(values):.6g} | {max(values):.6g} | {netlist} |")
    return lines


def rows_with_netlists(table, config, netlists):
    """The sign-off row table with a netlist column, found through each row's figure."""
    rows = {(row.get("about") or row["name"]).replace("|", r"\|"): row for row in config.get("spec", [])}
    lines = table.strip().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError("spec/table.md does not start with the row table's header")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        first = re.split(r"(?<!\\)\|", line)[1].strip()
        if first not in rows:
            raise DatasheetError(f"spec/table.md: no row of the configuration reads {first!r}")
        bench = rows[first].get("figure", "").split(".")[0]
        out.append(line + f" {netlists.get(bench, 'none')} |")
    return out


def render(config_path, build_folder, root="."):
    config = load_config(config_path, root)
    spec = Path(build_folder) / "spec"
    table = spec / "table.md"
    if not table.is_file():
        raise DatasheetError(f"{table}: no sign-off table; run signoff first")
    corners = [corner["name"] for corner in config.get("corner", [])]
    runs = bench_runs(spec, config)
    netlists = {bench["name"]: bench_netlist(bench, config, root) for bench in config.get("bench", [])}
    extracted = [name for name, kind in cell_netlists(config).items() if kind == "extracted"]
    lines = [
        "# biaxial-sampler datasheet figures",
        "",
        "Generated by `make datasheet` (python3 -m sampler.datasheet) from the logs",
        f"that `signoff run {config_path}` left in {build_folder}/.",
        "The netlist column names what each figure was simulated on. A schematic is the",
        "transistor-level schematic with estimated wire loads, and \"none\" marks a bench that",
        "simulates no cell of the configuration (the controller's RTL bench and its flow).",
        "Extracted cells in this run: " + (", ".join(extracted) if extracted else "none") + ".",
        "",
        "## Rows of the specification",
        "",
        *rows_with_netlists(table.read_text(), config, netlists),
        "",
        "## Bench figures by corner",
        "",
        "Each bench's figures come from its run.log, post.log or command.log. A blank cell means",
        "that the run at that corner printed no such figure.",
    ]
    for bench in config.get("bench", []):
        name = bench["name"]
        if name not in runs:
            continue
        groups = {}
        for run in runs[name]:
            sample = SAMPLE.fullmatch(run)
            if sample:
                groups.setdefault(sample[1], []).append(run)
        plain = ordered([run for run in runs[name] if not SAMPLE.fullmatch(run)], corners)
        source = bench.get("deck") or bench["command"]
        lines += ["", f"### {name}", "", f"From `{source}`."]
        if plain:
            lines += ["", *figure_table(runs[name], plain, netlists[name])]
        if groups:
            lines += ["", "Mismatch samples:", "", *sample_table(runs[name], groups, netlists[name])]
    missing = [bench["name"] for bench in config.get("bench", []) if bench["name"] not in runs]
    if missing:
        lines += ["", "Not run by this sign-off: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m sampler.datasheet CONFIG BUILD_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    try:
        text = render(argv[1], argv[2])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
