"""Plots of the benches' waveforms and of the model's record, for the datasheet."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .post import settle_holds  # noqa: E402
from .waveform import WaveformError, crossings, load, vector  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
CHANNELS = (("a", "tab:blue"), ("b", "tab:orange"))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sampler.plot SAMPLE40_DAT PNG", file=sys.stderr)
        return 2
    try:
        return plot(argv[1], argv[2])
    except WaveformError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1


def plot(source, target):
    waves = load(source)
    time = waves["time"]
    level = 0.5 * vector(waves, "clk").max()
    valid = crossings(time, vector(waves, "valid"), level, "rise")
    start = valid[0] if valid.size else time[0]
    stop = min(time[-1], start + 400e-9)
    window = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, colour in CHANNELS:
        vout = vector(waves, f"vout{name}")
        axes.plot(1e9 * time[window], vout[window], color=colour, lw=0.8,
                  label=f"out{name}p - out{name}n")
        instants, ends, values = measure.held_values(
            time, vout, vector(waves, f"phi1e_{name}"), vector(waves, f"phi2_{name}"), level)
        keep = (ends > start) & (ends < stop)
        held = np.interp(ends[keep] - measure.HOLD_MARGIN, time, vout)
        axes.plot(1e9 * (ends[keep] - measure.HOLD_MARGIN), held, "o", color=colour, ms=3)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (V)")
    axes.set_title("Held outputs, 40 MS/s, 9.375 MHz, tt (dots: end of hold)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    return save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")
    return 0


def spectrum(record, cycles, rate):
    """Power of each bin of a coherent record against the signal bin, in dBc, with the bins' frequencies."""
    record = np.asarray(record, dtype=float)
    if not 0 < cycles < record.size / 2:
        raise WaveformError(f"signal bin {cycles} outside 1 to {record.size // 2 - 1}")
    # One-sided power as sampler.measure counts it, so the fs/2 bin reads as the SFDR does
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:] *= 2
    if record.size % 2 == 0:
        power[-1] /= 2
    if power[cycles] <= 0:
        raise WaveformError("no signal in the signal bin")
    relative = 10 * np.log10(np.maximum(power / power[cycles], 1e-30))
    return np.arange(power.size) * rate / record.size, relative


def model_spectrum(record, cycles, rate, title, target):
    frequencies, relative = spectrum(record, cycles, rate)
    sndr, sfdr = measure.spectrum_figures(record, cycles)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(1e-6 * frequencies[1:], relative[1:], color="tab:blue", lw=0.6)
    axes.set_ylim(-140, 5)
    # The fs/2 bin, where the channels' offset difference lands, sits on the edge
    axes.set_xlim(0, 1.02e-6 * frequencies[-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.95, f"{1e-6 * frequencies[cycles]:.3f} MHz, SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB, "
              f"{record.size} samples",
              transform=axes.transAxes, fontsize=8, va="top")
    axes.grid(alpha=0.3)
    return save(figure, target)


def settle_step(source, vdd, title, target):
    """The stepping channel's output, and every hold after the step against the same hold stretched."""
    waves = load(source)
    time = waves["time"]
    name, instants, ends, held, final = settle_holds(waves, vdd)
    vout = vector(waves, f"vout{name}")
    rises = crossings(time, vector(waves, f"phi2_{name}"), vdd / 2, "rise")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=DPI)
    window = time > instants[0] - 60e-9
    upper.plot(1e9 * time[window], vector(waves, "vin")[window], color="0.5", lw=0.8, label="inp - inn")
    for channel, colour in CHANNELS:
        upper.plot(1e9 * time[window], vector(waves, f"vout{channel}")[window], color=colour, lw=0.8,
                   label=f"out{channel}p - out{channel}n")
    upper.axvline(1e9 * instants[0], color="k", lw=0.5, ls="--")
    upper.set_xlim(1e9 * (instants[0] - 60e-9), 1e9 * (ends[-1] + 100e-9))
    upper.set_xlabel("time (ns)")
    upper.set_ylabel("differential (V)")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=7, loc="lower right")
    upper.grid(alpha=0.3)

    shades = plt.get_cmap("viridis")(np.linspace(0, 0.85, instants.size))
    for number, (instant, end, value, shade) in enumerate(zip(instants, ends, held, shades), start=1):
        start = rises[rises > instant][0]
        reset_level = measure.reset_levels(time, vout, [instant])[0]
        hold = (time >= start) & (time <= end)
        error = 100 * (vout[hold] - reset_level - final) / abs(final)
        lower.plot(1e9 * (time[hold] - start), error, color=shade, lw=0.8, label=f"hold {number}")
        lower.plot([1e9 * (end - measure.HOLD_MARGIN - start)], [100 * (value - final) / abs(final)], "o",
                   color=shade, ms=3)
    for limit in (-0.1, 0.1):
        lower.axhline(limit, color="tab:red", lw=0.6, ls="--")
    lower.set_ylim(-0.4, 0.4)
    lower.set_xlabel(f"time in each hold of channel {name.upper()} after the step (ns)")
    lower.set_ylabel("held value error (%)")
    lower.legend(fontsize=7, loc="lower right", ncol=5)
    lower.grid(alpha=0.3)
    return save(figure, target)


def wake(source, vdd, stop, title, target):
    """en, bias_ok and valid with the held values of both channels, from time zero to stop."""
    waves = load(source)
    time = waves["time"]
    level = vdd / 2
    window = time <= stop
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    for offset, (name, colour) in enumerate((("en", "k"), ("bias_ok", "tab:green"), ("valid", "tab:red"))):
        value = vector(waves, name)[window]
        upper.plot(1e9 * time[window], value + 1.6 * vdd * (2 - offset), color=colour, lw=0.8)
        upper.text(1e9 * stop, 1.6 * vdd * (2 - offset) + 0.3 * vdd, f" {name}", fontsize=8, va="center")
    upper.set_yticks([])
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    for name, colour in CHANNELS:
        vout = vector(waves, f"vout{name}")
        lower.plot(1e9 * time[window], vout[window], color=colour, lw=0.6, label=f"out{name}p - out{name}n")
        _, ends, values = measure.held_values(time, vout, vector(waves, f"phi1e_{name}"),
                                              vector(waves, f"phi2_{name}"), level)
        keep = ends <= stop
        lower.plot(1e9 * (ends[keep] - measure.HOLD_MARGIN), values[keep], "o", color=colour, ms=3,
                   label=f"held values of channel {name.upper()}")
    lower.set_xlim(0, 1e9 * stop)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("differential (V)")
    lower.legend(fontsize=7, loc="upper left")
    lower.grid(alpha=0.3)
    return save(figure, target)


def offsets(differences, limit, title, target):
    """Offset difference of each mismatch sample, with the mean and mean plus and minus three sigma."""
    differences = np.asarray(differences, dtype=float)
    if differences.size < 2 or not np.all(np.isfinite(differences)):
        raise WaveformError(f"{differences.size} offset differences, or one not finite; at least 2 needed")
    mean = differences.mean()
    sigma = differences.std(ddof=1)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    samples = np.arange(1, differences.size + 1)
    axes.plot(samples, differences, "o", color="tab:blue", ms=4, label="A - B, each sample")
    axes.axhline(mean, color="k", lw=0.8, label=f"mean {mean:.2f} mV")
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axhline(bound, color="k", lw=0.8, ls="--")
    axes.axhspan(-limit, limit, color="tab:green", alpha=0.15, label=f"limit +-{limit:g} mV")
    axes.text(0.02, 0.95, f"mean - 3 sigma {mean - 3 * sigma:.2f} mV, mean + 3 sigma {mean + 3 * sigma:.2f} mV",
              transform=axes.transAxes, fontsize=8, va="top")
    top = max(mean + 3 * sigma, differences.max(), limit)
    bottom = min(mean - 3 * sigma, differences.min(), -limit)
    axes.set_ylim(bottom - 0.1 * (top - bottom), top + 0.2 * (top - bottom))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset difference (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    return save(figure, target)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
