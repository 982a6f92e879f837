"""The project's own nets in a flattened ngspice node list."""

from pathlib import Path

from .waveform import WaveformError

TOP_INSTANCE = "xdut"
TOP_CELL = "biaxial_sampler"
TOP_NETS = ("outap", "outan", "outbp", "outbn", "valid")


def subcircuits(files):
    """Instances of every subcircuit in the files: {cell: {instance: cell}}."""
    cells = {}
    current = None
    for path in files:
        lines = []
        for line in Path(path).read_text().splitlines():
            stripped = line.strip()
            if stripped.startswith("+") and lines:
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = {}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if not positional:
                    raise WaveformError(f"{path}: instance {words[0]} names no cell")
                cells[current][keyword] = positional[-1].lower()
    return cells


def own_net(name, cells):
    """True when the node belongs to the project's own circuit.

    Nets inside kit cells and kit devices (any cell that the project's files
    do not define) are not the project's. A name that walks through an
    instance that no file defines is an error, not a skip.
    """
    name = name.lower()
    if name in TOP_NETS:
        return True
    path = name.split(".")
    if path[0] != TOP_INSTANCE:
        return False
    cell = TOP_CELL
    for instance in path[1:-1]:
        if cell not in cells:
            return False
        if instance not in cells[cell]:
            raise WaveformError(f"node {name}: no instance {instance} in {cell}")
        cell = cells[cell][instance]
    return cell in cells


def simulated_cells(files, simulated):
    """Subcircuits of the project's files, each replaced by the netlist that ran.

    A drawn cell runs from its extraction, whose instances and nets differ
    from its schematic. Kit cells in the simulated netlist stay out, so their
    inner nets are still not the project's.
    """
    cells = subcircuits(files)
    for name, instances in subcircuits(simulated).items():
        if name in cells:
            cells[name] = instances
    return cells


def floating_nodes(voltages, vdd, tolerance, files, simulated=()):
    """Own nodes further than tolerance from both rails, as (name, volts)."""
    cells = simulated_cells(files, simulated)
    if TOP_CELL not in cells:
        raise WaveformError(f"no subcircuit {TOP_CELL} in the netlist files")
    checked = [name for name in voltages if own_net(name, cells)]
    if not checked:
        raise WaveformError("no node of the sampler in the node list")
    return [(name, voltages[name]) for name in sorted(checked)
            if abs(voltages[name]) > tolerance and abs(voltages[name] - vdd) > tolerance]
