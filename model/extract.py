"""Channel parameters from the model bench's transient."""

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from sampler import measure
from sampler.waveform import WaveformError, at, crossings, vector


def samples(waves, name, level):
    """Sampling instants, read instants and held values of one channel,
    with the clock edge (slot) that each sample belongs to."""
    time = waves["time"]
    instants, ends, values = measure.held_values(
        time, vector(waves, f"vout{name}"), vector(waves, f"phi1e_{name}"),
        vector(waves, f"phi2_{name}"), level)
    falls = crossings(time, vector(waves, "clk"), level, "fall")
    slots = np.searchsorted(falls, instants) - 1
    if np.any(slots < 0):
        raise WaveformError(f"channel {name} samples before the first clock edge")
    return {"instant": instants, "read": ends - measure.HOLD_MARGIN, "value": values,
            "slot": slots, "falls": falls}


def pick(taken, slots):
    """The samples of the given slots, in that order; every slot must be there."""
    index = []
    for slot in slots:
        found = np.nonzero(taken["slot"] == slot)[0]
        if found.size != 1:
            raise WaveformError(f"no held value of slot {slot}")
        index.append(found[0])
    return {key: value[index] for key, value in taken.items() if key != "falls"}


# The drift's time constant is searched over this range, first on a grid
# and then between the grid points beside the best one.
DRIFT_TAU_RANGE = (5e-9, 1e-6)
DRIFT_TAU_GRID = 60


def startup_drift(instants, values):
    """Time constant (s) of the held value's drift at zero input after start-up.

    values holds each channel's held values at zero input, keyed by channel,
    with their sampling instants in instants. Each channel settles to its
    own value with its own size of drift, and both share one time constant.
    For each time constant the finals and sizes follow by linear least
    squares, so only the time constant is searched.
    """
    names = sorted(values)
    if any(len(values[name]) < 3 for name in names) or sum(len(values[name]) for name in names) < 2 * len(names) + 2:
        raise WaveformError("too few start-up samples to fit the drift")
    time = np.concatenate([instants[name] for name in names])
    held = np.concatenate([values[name] for name in names])
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(held)):
        raise WaveformError("the start-up samples are not finite")
    owner = np.concatenate([np.full(len(values[name]), index) for index, name in enumerate(names)])
    own = np.stack([owner == index for index in range(len(names))], axis=1).astype(float)
    elapsed = time - time.min()

    def misfit(log_tau):
        columns = np.hstack([own, own * np.exp(-elapsed / np.exp(log_tau))[:, None]])
        solution, *_ = np.linalg.lstsq(columns, held, rcond=None)
        return float(np.sum((columns @ solution - held) ** 2))

    grid = np.linspace(*np.log(DRIFT_TAU_RANGE), DRIFT_TAU_GRID)
    best = int(np.argmin([misfit(log_tau) for log_tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    found = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-5})
    return float(np.exp(found.x))


def static_fit(x, x_end, held, previous, feedthrough, hold_error, drift=None):
    """Settled transfer (offset, gain, second, third) and memory of one channel.

    Each held value is (1 - hold_error) ((1 - memory) F(x) + memory previous)
    + feedthrough (x_end - x), with F a cubic. Least squares on
    [1, x, x^2, x^3, previous] gives (1 - memory) times F and the memory.
    When drift is given (the start-up drift's shape at each sample), it is
    fitted as one more column and left out of F.
    """
    x, x_end, held, previous = (np.asarray(v, dtype=float) for v in (x, x_end, held, previous))
    if not x.size == x_end.size == held.size == previous.size:
        raise WaveformError("static fit: inputs of unequal length")
    if x.size < 6 or np.unique(np.round(x, 6)).size < 5:
        raise WaveformError(f"static fit: {np.unique(np.round(x, 6)).size} input levels, 5 needed")
    target = (held - feedthrough * (x_end - x)) / (1 - hold_error)
    columns = [np.ones_like(x), x, x**2, x**3, previous]
    if drift is not None:
        if len(drift) != x.size:
            raise WaveformError("static fit: drift of unequal length")
        columns.append(np.asarray(drift, dtype=float))
    if x.size < len(columns) + 2:
        raise WaveformError(f"static fit: {x.size} held values for {len(columns)} unknowns")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
    memory = solution[4]
    offset, gain, second, third = solution[:4] / (1 - memory)
    return offset, gain, second, third, memory


def invert(settled, value, low=-0.6, high=0.6):
    """Input x at which a monotonic settled transfer gives value."""
    if not settled(low) < value < settled(high):
        raise WaveformError(f"held value {value:.4g} V outside the fitted transfer")
    return brentq(lambda x: settled(x) - value, low, high, xtol=1e-12)


def sampling_delay(channel, ramp, signal, hold_error, hold_time):
    """Mean delay from the clock edge to the instant at which the ramp was taken.

    Each held value is undone for hold error, memory and feedthrough and
    mapped back through the settled transfer to the input it took; the
    source ramp gives the time of that input.
    """
    delays = []
    for value, previous, fall, read in zip(ramp["value"], ramp["previous"], ramp["fall"], ramp["read"]):
        delay = 1e-9
        for _ in range(4):
            x = signal(fall + delay)
            x_end = signal(read)
            target = (value - channel.feedthrough * (x_end - x)) / (1 - hold_error)
            settled = (target - channel.memory * previous) / (1 - channel.memory)
            taken = invert(channel.settled, settled)
            delay = brentq(lambda t: signal(fall + t) - taken, -hold_time / 4, hold_time / 2, xtol=1e-15)
        delays.append(delay)
    return float(np.mean(delays))


def hold_settling(time, vdiff, instant, read_delay):
    """Slew rate, time constant and relative error at the read of one hold.

    The hold is one that the clock stop left running, so that nothing else
    switches during it. The output, taken from its reset level, is read
    read_delay after instant as in normal operation. The time constant comes
    from the decay of its distance to the read value between 10% and 0.1%
    of the swing, up to the point where it first comes within 0.1% of the
    read where that leaves five points or more, and the line through that
    decay, carried on to the read,
    gives the error that is left there. Droop and any slower tail stay in
    the held value and so in the fitted transfer.
    """
    reset = at(time, vdiff, [instant - measure.HOLD_MARGIN])[0]
    window = (time >= instant) & (time <= instant + read_delay)
    if window.sum() < 20 or time[-1] < instant + read_delay:
        raise WaveformError(f"too few points in the hold at {instant:.4g} s")
    t = time[window] - instant
    held = vdiff[window] - reset
    read = at(time, vdiff, [instant + read_delay])[0] - reset
    if abs(read) < 1e-3:
        raise WaveformError(f"the hold at {instant:.4g} s holds {read:.3g} V, too little to settle")
    slew = float(np.max(np.abs(np.diff(held) / np.diff(t))))
    error = np.abs(read - held) / abs(read)

    # The first approach only: a hold that overshoots the read value and
    # rings back (CM-to-DM coupling in some mismatch samples) is no longer
    # an exponential after it first comes within 0.1%. A fast hold leaves
    # too few points of the transient's 1 ns step in its first approach,
    # and then every point between 10% and 0.1% is fitted.
    band = (error < 1e-1) & (error > 1e-3)
    arrived = np.nonzero((error <= 1e-3) & (t > 0))[0]
    first = t <= t[arrived[0]] if arrived.size else np.ones(t.size, dtype=bool)
    decaying = band & first if np.sum(band & first) >= 5 else band
    if decaying.sum() < 5:
        raise WaveformError(f"the hold at {instant:.4g} s has {decaying.sum()} points between 10% and 0.1% of its swing")
    slope, intercept = np.polyfit(t[decaying], np.log(error[decaying]), 1)
    if slope >= 0 or -1 / slope > read_delay / 3:
        raise WaveformError(f"the error of the hold at {instant:.4g} s does not decay within the hold")
    return slew, float(-1 / slope), float(np.exp(intercept + slope * read_delay))


def feedthrough(waves, start, stop, hertz):
    """In-phase share of the input's tone that reaches each holding output."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    if time[-1] < stop or window.sum() < 50:
        raise WaveformError("the feedthrough window is not in the record")

    def phasor(value):
        return measure.sine_phasor(time[window], value[window], hertz)

    source = phasor(vector(waves, "vin"))
    if abs(source) < 1e-3:
        raise WaveformError("no input tone in the feedthrough window")
    return {name: (phasor(vector(waves, f"vout{name}")) / source).real for name in ("a", "b")}


def step_error(waves, name, level, instant, clock_stop, final_at):
    """Held value of the sample at instant against the settled value of the
    same channel's sample held through the clock stop, read at final_at."""
    time = waves["time"]
    vdiff = vector(waves, f"vout{name}")
    taken = samples(waves, name, level)
    first = np.nonzero(np.isclose(taken["instant"], instant))[0]
    if first.size != 1:
        raise WaveformError(f"no held value of channel {name} at {instant:.4g} s")
    instants = crossings(time, vector(waves, f"phi1e_{name}"), level, "fall")
    last = instants[(instants > instant) & (instants < clock_stop)]
    if last.size != 1:
        raise WaveformError(f"channel {name} took {last.size} samples between the step's first and the clock stop, 1 expected")
    final = measure.held_at(time, vdiff, last[0], final_at + measure.HOLD_MARGIN)
    return taken["value"][first[0]], final
