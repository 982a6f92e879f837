"""Model bench: fits both channels to one transistor run and prints the model's figures."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from sampler.cputime import PATTERN as ANALYSIS_TIME
from sampler.post import report
from sampler.waveform import WaveformError, crossings, load, vector

from . import extract, noise, record, saved
from .channel import Channel
from .schedule import FEEDTHROUGH_FREQUENCY, Schedule

ROOT = Path(__file__).resolve().parent.parent
TRANSIENT_DECK = ROOT / "benches/model/transient.sp"
NOISE_DECK = ROOT / "benches/model/noise.sp"
NOISE_BAND = ("1meg", "20g")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|Unable to open|Too (few|many) parameters", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or wrote nothing to measure."""


class Deck(Template):
    # ngspice's own $ and $& stay as they are
    delimiter = "@"


def open_channel(netlist):
    """The extracted sh_channel with its virtual grounds and CMFB sense node as pins."""
    found = re.search(r"(?ims)^\.subckt\s+sh_channel\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise BenchError("the netlist holds no sh_channel")
    body = found[2]
    for node in ("vgp", "vgn", "cms"):
        if not re.search(rf"(?m)\s{node}(\s|$)", body):
            raise BenchError(f"sh_channel has no node {node}")
    return f".subckt sh_channel_open {found[1].strip()} vgp vgn cms\n{body}.ends sh_channel_open\n"


def write_deck(folder, name, template, header, netlist, **values):
    text = Deck(template.read_text()).substitute(values)
    title, rest = text.split("\n", 1)
    path = folder / f"{name}.sp"
    path.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{rest}")
    return path


def ngspice(deck, log):
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        line = ERROR.search(text)
        raise BenchError(f"ngspice failed on {deck.name} ({line[0].strip() if line else f'exit {done.returncode}'}), see {log}")
    seconds = ANALYSIS_TIME.findall(text)
    if not seconds:
        raise BenchError(f"{log} has no analysis time")
    return text, float(seconds[-1])


def echoed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the noise run printed {len(found)} values of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"the noise run printed {name} = {found[0]}")
    return value


def channels_from(waves, schedule, vdd):
    """Each channel's parameters and samples, keyed a and b, and the start-up drift's time constant."""
    level = vdd / 2
    signal = schedule.input
    feedthrough = extract.feedthrough(waves, schedule.sine_start, schedule.stop - 1e-9, FEEDTHROUGH_FREQUENCY)
    first_level = schedule.level_slot(0)
    last_level = schedule.level_slot(len(schedule.levels))

    # start-up drift at zero input, from the second sample of each channel on,
    # less the feedthrough of the first level into the last ones
    everything = {name: extract.samples(waves, name, level) for name in ("a", "b")}
    instants, values = {}, {}
    for name, found in everything.items():
        startup = (found["slot"] >= 2) & (found["slot"] < first_level)
        instants[name] = found["instant"][startup]
        change = signal(found["read"][startup]) - signal(instants[name])
        values[name] = found["value"][startup] - feedthrough[name] * change
    drift_tau = extract.startup_drift(instants, values)
    drift_start = min(instants[name][0] for name in instants)
    fitted = {}
    for name, taken in everything.items():
        slots = taken["slot"]

        # static transfer and memory, from the levels
        chosen = slots[(slots >= first_level) & (slots < last_level)]
        levels = extract.pick(taken, chosen)
        previous = extract.pick(taken, chosen - 2)["value"]
        x = signal(levels["instant"])
        x_end = signal(levels["read"])

        # hold settling, from the last sample, which the clock stop holds
        instants = crossings(waves["time"], vector(waves, f"phi1e_{name}"), level, "fall")
        stopped = instants[instants < schedule.clock_stop][-1]
        read_delay = float(np.median(taken["read"] - taken["instant"]))
        slew, tau, hold_error = extract.hold_settling(waves["time"], vector(waves, f"vout{name}"), stopped, read_delay)
        drift = np.exp(-(levels["instant"] - drift_start) / drift_tau)
        offset, gain, second, third, memory = extract.static_fit(x, x_end, levels["value"], previous, feedthrough[name],
                                                                 hold_error, drift)
        channel = Channel(offset, gain, second, third, 0.0, memory, hold_error, slew, tau, feedthrough[name])

        # sampling delay, from the ramp
        chosen = slots[(slots >= last_level) & (slots < last_level + schedule.ramp_slots)]
        if chosen.size != schedule.ramp_slots // 2:
            raise WaveformError(f"channel {name} took {chosen.size} samples on the ramp")
        ramp = extract.pick(taken, chosen)
        ramp["previous"] = extract.pick(taken, chosen - 2)["value"]
        ramp["fall"] = taken["falls"][chosen]
        if np.any((ramp["instant"] < schedule.ramp_start) | (ramp["instant"] > schedule.ramp_stop)):
            raise WaveformError(f"channel {name} took a ramp sample outside the ramp")
        delay = extract.sampling_delay(channel, ramp, signal, hold_error, record.HOLD_TIME)
        fitted[name] = (dataclasses.replace(channel, delay=delay), taken)
    return fitted, drift_tau


def step_figures(waves, schedule, vdd, fitted):
    """The first held value after the full-scale step, model against transistors.

    Returns the channel that took it, the model's error on it (V), and the
    step's held-value error against the settled value, from the transistors
    (the later sample that the clock stop holds) and from the model (its
    steady held value at that input).
    """
    level = vdd / 2
    signal = schedule.input
    owner = [name for name, (_, taken) in fitted.items() if np.any(taken["slot"] == schedule.step_slot + 1)]
    if len(owner) != 1:
        raise WaveformError("no single channel took the first sample after the step")
    name = owner[0]
    channel, taken = fitted[name]
    before, first = (extract.pick(taken, [slot]) for slot in (schedule.step_slot - 1, schedule.step_slot + 1))
    held, final = extract.step_error(waves, name, level, first["instant"][0], schedule.clock_stop, schedule.sine_start - 0.5e-9)

    x_first = signal(taken["falls"][schedule.step_slot + 1] + channel.delay)
    model = channel.held(x_first, before["value"][0], signal(first["read"][0]))
    steady = channel.settled(x_first) * (1 - channel.hold_error)
    return name, model - held, held - final, model - steady


def run(folder, header, netlist, vdd, celsius, seed):
    schedule = Schedule()
    (folder / "stimulus.spice").write_text(schedule.sources())
    (folder / "channel_open.spice").write_text(open_channel(Path(netlist).read_text()))
    transient = write_deck(folder, "transient", TRANSIENT_DECK, header, netlist, stimulus="stimulus.spice",
                           clock_stop=f"{schedule.clock_stop:.6e}", stop=f"{schedule.stop:.6e}")
    noise_deck = write_deck(folder, "noise", NOISE_DECK, header, netlist, channel_open="channel_open.spice",
                            fstart=NOISE_BAND[0], fstop=NOISE_BAND[1])
    _, transient_seconds = ngspice(transient, folder / "transient.log")
    noise_text, noise_seconds = ngspice(noise_deck, folder / "noise.log")

    waves = load(folder / "transient.dat")
    fitted, drift_tau = channels_from(waves, schedule, vdd)
    step_channel, model_error, step_error, model_step_error = step_figures(waves, schedule, vdd, fitted)

    ohms = echoed(noise_text, "poly_ohm")
    poly = noise.resistor_ratio(echoed(noise_text, "poly_density"), ohms, celsius)
    if not 0.9 < poly < 1.1:
        raise BenchError(f"the poly resistor's noise is {poly:.3g} of 4kTR; the model would miss its noise")
    hold_rms = echoed(noise_text, "hold_rms")
    reset_rms = echoed(noise_text, "reset_rms")
    ktc = noise.sampled_ktc(celsius)
    sigma = math.sqrt(noise.total(ktc, hold_rms, reset_rms))

    channels = [fitted["a"][0], fitted["b"][0]]
    saved.write(folder, channels, sigma, seed)
    figures = record.figures(channels, sigma, seed)
    figures |= {
        "agreement_mv": 1e3 * abs(model_error),
        "step_model_error_mv": 1e3 * model_error,
        "step_error_mv": 1e3 * step_error,
        "step_error_model_mv": 1e3 * model_step_error,
        "step_channel_b": float(step_channel == "b"),
        "drift_tau_ns": 1e9 * drift_tau,
    }
    for name, (channel, _) in fitted.items():
        figures |= channel.figures(name)
    figures |= {
        "skew_ps": 1e12 * (channels[0].delay - channels[1].delay),
        "noise_ktc_uv": 1e6 * math.sqrt(ktc),
        "noise_hold_uv": 1e6 * hold_rms,
        "noise_reset_uv": 1e6 * reset_rms,
        "noise_total_uv": 1e6 * sigma,
        "poly_noise_ratio": poly,
        "transient_seconds": transient_seconds,
        "noise_seconds": noise_seconds,
    }
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP must be set: {error}", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    try:
        figures = run(folder, header, netlist, vdd, celsius, seed)
    except (BenchError, WaveformError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: figure {name} is {value}", file=sys.stderr)
            return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
