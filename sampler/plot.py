"""Plot of the held outputs of a sample40 run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .waveform import WaveformError, crossings, load, vector  # noqa: E402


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

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, colour in (("a", "tab:blue"), ("b", "tab:orange")):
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
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
