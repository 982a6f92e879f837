"""Figures of the sampler benches from the waveforms their decks write.

Run as `python3 -m sampler.post BENCH` after the deck, with SIGNOFF_DIR
(the run folder) and SIGNOFF_VDD set. Prints "name = value" lines and exits
non-zero when a waveform is missing or cannot be measured.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .netlist import floating_nodes
from .waveform import WaveformError, at, crossings, load, mean_between, vector

SETTLE_TOLERANCE_PCT = 0.1


def first_rise(waves, name, level):
    edges = crossings(waves["time"], vector(waves, name), level, "rise")
    if not edges.size:
        raise WaveformError(f"{name} never rises")
    return edges[0]


def clock_period(waves, level):
    edges = crossings(waves["time"], vector(waves, "clk"), level, "rise")
    if edges.size < 3:
        raise WaveformError("fewer than three clock edges")
    return float(np.median(np.diff(edges)))


def channel(waves, name, level):
    """Sampling instants, hold ends and held values of channel a or b."""
    return measure.held_values(
        waves["time"], vector(waves, f"vout{name}"),
        vector(waves, f"phi1e_{name}"), vector(waves, f"phi2_{name}"), level)


def after_valid(waves, instants, level, valid):
    clock_falls = crossings(waves["time"], vector(waves, "clk"), level, "fall")
    return measure.after_edge(instants, clock_falls, valid)


def hold_common_mode(waves, name, ends):
    return at(waves["time"], vector(waves, f"cm{name}"), ends - measure.HOLD_MARGIN).mean()


def sampling_delay(waves, name, level, start, stop):
    """Mean delay from the clock pin's falling edge to phi1e falling."""
    time = waves["time"]
    clock_falls = crossings(time, vector(waves, "clk"), level, "fall")
    samples = crossings(time, vector(waves, f"phi1e_{name}"), level, "fall")
    samples = samples[(samples > start) & (samples < stop)]
    delays = []
    for sample in samples:
        before = clock_falls[clock_falls < sample]
        if before.size:
            delays.append(sample - before[-1])
    if not delays:
        raise WaveformError(f"no sampling edge of channel {name} in the record")
    return float(np.mean(delays))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def coherent_record(waves, level, instants, values, count):
    """The first count samples taken on clock edges after valid rose.

    Returns their positions in instants, the record, and the window of count
    whole clock periods that it spans.
    """
    period = clock_period(waves, level)
    valid = first_rise(waves, "valid", level)
    index = np.nonzero(after_valid(waves, instants, level, valid))[0]
    if index.size < count:
        raise WaveformError(f"{index.size} samples after valid, {count} needed")
    index = index[:count]
    start = instants[index[0]] - period / 2
    return index, values[index], start, start + count * period


def sample40(waves, vdd):
    level = vdd / 2
    a = channel(waves, "a", level)
    b = channel(waves, "b", level)
    instants, values, owner = measure.interleave((a[0], a[2]), (b[0], b[2]))
    index, record, start, stop = coherent_record(waves, level, instants, values, 64)
    sndr, sfdr = measure.spectrum_figures(record, 15)
    time = waves["time"]

    # Each sample's track pulse rises about half a period before it.
    period = (stop - start) / 64
    first, last = instants[index[0]] - 0.75 * period, instants[index[-1]] + 0.25 * period
    extra = {}
    for name in ("a", "b"):
        pulses = crossings(time, vector(waves, f"phi1_{name}"), level, "rise")
        extra[name] = int(((pulses > first) & (pulses < last)).sum()) - 32
    in_record = lambda channel_holds: channel_holds[1][(channel_holds[0] > start) & (channel_holds[1] < stop)]
    cm_a = hold_common_mode(waves, "a", in_record(a))
    cm_b = hold_common_mode(waves, "b", in_record(b))
    report({
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "power_mw": 1e3 * vdd * mean_between(time, vector(waves, "isupply"), start, stop),
        "valid_ns": 1e9 * first_rise(waves, "valid", level),
        "first_valid_is_a": float(owner[index[0]] == 0),
        "extra_phi1_a": extra["a"],
        "extra_phi1_b": extra["b"],
        "skew_ps": 1e12 * (sampling_delay(waves, "a", level, start, stop)
                           - sampling_delay(waves, "b", level, start, stop)),
        "hold_cm_a_mv": 1e3 * cm_a,
        "hold_cm_b_mv": 1e3 * cm_b,
        "hold_cm_error_mv": 1e3 * max(abs(cm_a - vdd / 2), abs(cm_b - vdd / 2)),
        "vr_mv": 1e3 * mean_between(time, vector(waves, "vr"), start, stop),
        "vg_a_mv": 1e3 * mean_between(time, vector(waves, "vg_a"), start, stop),
        "vg_b_mv": 1e3 * mean_between(time, vector(waves, "vg_b"), start, stop),
    })


def sample20(waves, vdd):
    level = vdd / 2
    instants, ends, values = channel(waves, "a", level)
    index, record, start, stop = coherent_record(waves, level, instants, values, 32)
    sndr, sfdr = measure.spectrum_figures(record, 15)
    time = waves["time"]
    edges = sum(measure.count_edges(time, vector(waves, f"{name}_b"), level)
                for name in ("phi1", "phi1e", "phi2", "s1"))
    cm_a = hold_common_mode(waves, "a", ends[index])
    report({
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "idle_edges": edges,
        "power_mw": 1e3 * vdd * mean_between(time, vector(waves, "isupply"), start, stop),
        "hold_cm_a_mv": 1e3 * cm_a,
        "hold_cm_error_mv": 1e3 * abs(cm_a - vdd / 2),
        "vr_mv": 1e3 * mean_between(time, vector(waves, "vr"), start, stop),
        "vg_a_mv": 1e3 * mean_between(time, vector(waves, "vg_a"), start, stop),
    })


def step_channel(waves, level):
    """The channel that samples first after the input step, its five sampling instants and its hold ends."""
    time = waves["time"]
    step = crossings(time, vector(waves, "vin"), 0.0, "rise")
    if not step.size:
        raise WaveformError("the input step is not in the record")
    step = step[0]
    if at(time, vector(waves, "valid"), step)[0] < level:
        raise WaveformError("valid is low at the step")
    firsts = {}
    for name in ("a", "b"):
        instants = crossings(time, vector(waves, f"phi1e_{name}"), level, "fall")
        firsts[name] = instants[instants > step]
    name = min(firsts, key=lambda key: firsts[key][0] if firsts[key].size else np.inf)
    instants = firsts[name]
    if instants.size != 5:
        raise WaveformError(f"channel {name} took {instants.size} samples after the step, 5 expected")
    holds = crossings(time, vector(waves, f"phi2_{name}"), level, "fall")
    if holds[-1] > instants[-1]:
        raise WaveformError("the last hold ended; the clock did not stop")
    return name, instants, holds


# The last hold runs on with the clock stopped for at least STRETCH past the
# time at which a normal hold ends. Its final value is the line through the
# last FIT_SPAN of the record, read back at that time, so that the slow droop
# of a long hold does not count as settling.
STRETCH = 400e-9
FIT_SPAN = 200e-9


def settle_holds(waves, vdd):
    """Every hold of the step channel after the step, and the final value.

    The channel that samples first after the step is followed for five
    samples. The clock stops after the other channel's next sample, so the
    fifth hold still sees that channel's track and then runs on. Each of the
    first four holds is read where it ended, the fifth where a normal hold
    would have ended, and the final value is the fifth hold stretched.
    Returns the channel's name, the sampling instants, the hold ends, the
    held values and the final value.
    """
    time = waves["time"]
    name, instants, holds = step_channel(waves, vdd / 2)
    vout = vector(waves, f"vout{name}")
    ends = np.array([holds[holds > instant][0] for instant in instants[:-1]])
    ends = np.append(ends, instants[-1] + ends[0] - instants[0])
    if time[-1] < ends[-1] + STRETCH:
        raise WaveformError(f"the stretched hold runs {1e9 * (time[-1] - ends[-1]):.0f} ns past a normal "
                            f"hold's end, {1e9 * STRETCH:.0f} ns needed")
    reset_level = measure.reset_levels(time, vout, instants[-1:])[0]
    final = measure.line_at(time, vout, time[-1] - FIT_SPAN, time[-1], ends[-1] - measure.HOLD_MARGIN)
    held = np.array([measure.held_at(time, vout, instant, end) for instant, end in zip(instants, ends)])
    return name, instants, ends, held, final - reset_level


def settle(waves, vdd):
    """Full-scale step: every hold after it against the same hold stretched.

    The row's figure is the worst of the five holds: the first, which also
    carries the reset memory of the step, and the steady ones after it.
    """
    name, _, _, held, final = settle_holds(waves, vdd)
    errors = [measure.relative_error_pct(value, final) for value in held]
    report({
        "error_pct": max(errors),
        "first_error_pct": errors[0],
        "steady_error_pct": max(errors[1:]),
        "hold_error_pct": errors[-1],
        "memory_error_pct": 100 * abs(held[0] - held[-1]) / abs(final),
        "final_mv": 1e3 * final,
        "channel_b": float(name == "b"),
    })


def feedthrough(waves, vdd, frequency):
    """Input tone in the outputs while both channels hold with the clock stopped."""
    level = vdd / 2
    time = waves["time"]
    clock_stop = crossings(time, vector(waves, "clk"), level, "fall")[-1]
    start = clock_stop + 20e-9
    window = time > start
    if time[-1] - start < 1.5 / frequency:
        raise WaveformError("less than 1.5 input periods after the clock stopped")
    source = measure.sine_amplitude(time[window], vector(waves, "vin")[window], frequency)
    figures = {}
    for name in ("a", "b"):
        held = measure.sine_amplitude(time[window], vector(waves, f"vout{name}")[window], frequency)
        figures[f"ratio_{name}_db"] = 20 * np.log10(held / source)
    figures["ratio_db"] = max(figures.values())
    figures["input_amplitude_mv"] = 1e3 * source
    report(figures)


def offset(waves, vdd):
    """Held-value difference of A and B at zero input, mean of their last holds.

    Each channel's reset level (its output at the end of reset, which carries
    the OTA offset) is printed too, so that the share of the offset that
    reaches the held value can be read across mismatch samples.
    """
    level = vdd / 2
    held, reset = {}, {}
    for name in ("a", "b"):
        instants, _, values = channel(waves, name, level)
        if values.size < 3:
            raise WaveformError(f"channel {name} held {values.size} samples, 3 needed")
        held[name] = values[-2:].mean()
        reset[name] = measure.reset_levels(waves["time"], vector(waves, f"vout{name}"), instants[-2:]).mean()
    report({
        "difference_mv": 1e3 * (held["a"] - held["b"]),
        "held_a_mv": 1e3 * held["a"],
        "held_b_mv": 1e3 * held["b"],
        "reset_a_mv": 1e3 * reset["a"],
        "reset_b_mv": 1e3 * reset["b"],
    })


def wake_case(waves, level, start, stop, enable, channels):
    """Settling and valid figures of one wake-up between start and stop."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    part = {name: values[window] for name, values in waves.items()}
    holds = {name: channel(part, name, level) for name in channels}
    for name, (_, _, values) in holds.items():
        if values.size < 8:
            raise WaveformError(f"channel {name} held {values.size} samples, 8 needed")
    instants, values, owner = measure.interleave(*[(holds[name][0], holds[name][2]) for name in channels])
    final = np.array([holds[name][2][-3:].mean() for name in channels])[owner]
    settled = measure.first_settled(instants, values, final, SETTLE_TOLERANCE_PCT)
    valid = crossings(part["time"], vector(part, "valid"), level, "rise")
    if not valid.size:
        raise WaveformError(f"valid never rises between {start:.3g} and {stop:.3g} s")
    first_valid = np.nonzero(after_valid(part, instants, level, valid[0]))[0]
    if not first_valid.size:
        raise WaveformError("no sample after valid")
    index = first_valid[0]
    return {
        "time_ns": np.inf if settled is None else 1e9 * (settled - enable),
        "valid_ns": 1e9 * (valid[0] - enable),
        "valid_error_pct": measure.relative_error_pct(values[index], final[index]),
        "margin_ns": -np.inf if settled is None else 1e9 * (valid[0] - settled),
    }


def wake(waves, vdd, cases):
    """cases: (label, start, stop, reference, channels) for each wake-up.

    The reference is "en" (the enable pin's rise) or "vdd" (the supply
    reaching 99% of its final value). Every sample of the listed channels
    counts; the settled value of each channel is the mean of its last three.
    """
    level = vdd / 2
    time = waves["time"]
    figures = {}
    for label, start, stop, reference, channels in cases:
        window = (time >= start) & (time <= stop)
        threshold = level if reference == "en" else 0.99 * vdd
        edges = crossings(time[window], vector(waves, reference)[window], threshold, "rise")
        if not edges.size:
            raise WaveformError(f"{label}: {reference} does not rise")
        case = wake_case(waves, level, start, stop, edges[0], channels)
        for name, value in case.items():
            figures[f"{label}_{name}"] = value
    labels = [case[0] for case in cases]
    if "en" in labels:
        figures["time_ns"] = figures["en_time_ns"]
    figures["valid_error_pct"] = max(figures[f"{label}_valid_error_pct"] for label in labels)
    figures["valid_margin_ns"] = min(figures[f"{label}_margin_ns"] for label in labels)
    report(figures)


def powerdown(folder, vdd, cases, netlist_files, simulated_files=()):
    """Supply current and floating nodes at the end of each power-down case.

    cases: (label, start, stop) windows over which the supply current is
    averaged; node voltages are read at stop. Both channels must have run
    between the previous case and each window, so that every case powers
    down a working sampler.
    """
    waves = load(folder / "powerdown.dat")
    nodes = load(folder / "nodes.dat")
    time = waves["time"]
    figures, names = {}, {}
    previous = time[0]
    for label, start, stop in cases:
        before = (nodes["time"] >= previous) & (nodes["time"] < start)
        for name in RUN_NODES:
            if not np.any(vector(nodes, name)[before] > vdd / 2):
                raise WaveformError(f"{label}: {name} stays low before the power-down")
        previous = stop
        figures[f"{label}_current_ua"] = 1e6 * mean_between(time, vector(waves, "isupply"), start, stop)
        voltages = {name: at(nodes["time"], values, stop)[0]
                    for name, values in nodes.items() if name != "time"}
        names[label] = floating_nodes(voltages, vdd, 0.05, netlist_files, simulated_files)
        figures[f"{label}_floating_nodes"] = len(names[label])
    figures["current_ua"] = max(figures[f"{label}_current_ua"] for label, *_ in cases)
    figures["floating_nodes"] = max(figures[f"{label}_floating_nodes"] for label, *_ in cases)
    report(figures)
    for label, floating in names.items():
        for name, value in floating:
            print(f"floating in {label}: {name} at {1e3 * value:.1f} mV")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m sampler.post BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    handlers = {
        "sample40": sample40,
        "sample20": sample20,
        "settle": settle,
        "feedthrough": lambda waves, vdd: feedthrough(waves, vdd, FEEDTHROUGH_FREQUENCY),
        "offset": offset,
        "wake": lambda waves, vdd: wake(waves, vdd, WAKE_CASES),
        "wake_ramp": lambda waves, vdd: wake(waves, vdd, WAKE_RAMP_CASES),
    }
    if bench not in handlers and bench != "powerdown":
        print(f"unknown bench {bench!r}", file=sys.stderr)
        return 2
    try:
        if bench == "powerdown":
            # signoff writes the cells it simulated, extractions included, to cells.spice
            simulated = folder / "cells.spice"
            if not simulated.is_file():
                raise WaveformError(f"no {simulated}")
            powerdown(folder, vdd, POWERDOWN_CASES, sorted(Path("cells").glob("*.spice")), [simulated])
        else:
            handlers[bench](load(folder / f"{bench}.dat"), vdd)
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


# Bench timing, as the decks set it
FEEDTHROUGH_FREQUENCY = 9e6
WAKE_CASES = (
    ("en", 0.0, 1.0e-6, "en", ("a", "b")),
    ("ramp_slow", 1.05e-6, 13.6e-6, "vdd", ("a",)),
)
WAKE_RAMP_CASES = (
    ("ramp_fast", 0.0, 2.8e-6, "vdd", ("a", "b")),
)
POWERDOWN_CASES = (
    ("clock_running", 1.06e-6, 1.26e-6),
    ("clock_stopped", 2.32e-6, 2.52e-6),
)
RUN_NODES = ("xdut.run_a", "xdut.run_b")

if __name__ == "__main__":
    sys.exit(main(sys.argv))
