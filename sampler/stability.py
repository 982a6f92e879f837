"""Margins of a broken feedback loop from the loop gain its deck writes.

Run as `python3 -m sampler.stability BENCH` after the deck, with SIGNOFF_DIR
set. BENCH.dat holds a frequency column and, for each case, mag_CASE (dB)
and phase_CASE (continuous phase in degrees) of the loop gain, which is
positive at low frequency for negative feedback.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, table


def read_loop(path):
    """{case: (frequency, magnitude_db, phase_deg)} from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such loop-gain file")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0] != "frequency":
        raise WaveformError(f"{path}: first line is not a header starting with 'frequency'")
    data = table(path, names, lines[1:], "frequencies")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    cases = {}
    for name in names[1:]:
        if name.startswith("mag_"):
            case = name[len("mag_"):]
            if f"phase_{case}" not in columns:
                raise WaveformError(f"{path}: mag_{case} has no phase_{case}")
            cases[case] = (columns["frequency"], columns[name], columns[f"phase_{case}"])
    if not cases:
        raise WaveformError(f"{path}: no mag_CASE column")
    return cases


def falling_crossing(frequency, value, level):
    """First frequency at which value falls through level, in log frequency."""
    below = value < level
    index = np.nonzero(~below[:-1] & below[1:])[0]
    if not index.size:
        return None
    i = index[0]
    fraction = (value[i] - level) / (value[i] - value[i + 1])
    log_f = np.log10(frequency[i]) + fraction * np.log10(frequency[i + 1] / frequency[i])
    return float(10 ** log_f)


def margins(frequency, magnitude_db, phase_deg):
    """Phase margin, unity-gain frequency, gain margin and DC gain of one loop.

    The gain margin is None when the phase stays above -180 degrees over
    the sweep.
    """
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequency does not rise")
    if magnitude_db[0] <= 0:
        raise WaveformError(f"loop gain is {magnitude_db[0]:.3g} dB at the lowest frequency")
    if abs(phase_deg[0]) > 45:
        raise WaveformError(f"loop gain phase is {phase_deg[0]:.3g} degrees at the lowest "
                            "frequency; the loop is not negative feedback")
    unity = falling_crossing(frequency, magnitude_db, 0.0)
    if unity is None:
        raise WaveformError("loop gain never falls through 0 dB")
    log_f = np.log10(frequency)
    phase_margin = 180 + float(np.interp(np.log10(unity), log_f, phase_deg))
    turn = falling_crossing(frequency, phase_deg, -180.0)
    gain_margin = None
    if turn is not None:
        gain_margin = -float(np.interp(np.log10(turn), log_f, magnitude_db))
    return {
        "phase_margin_deg": phase_margin,
        "unity_gain_mhz": unity / 1e6,
        "gain_margin_db": gain_margin,
        "dc_gain_db": float(magnitude_db[0]),
    }


def report(cases):
    """Figures of every case, then the worst phase and gain margins."""
    worst_phase = worst_gain = None
    for case, (frequency, magnitude_db, phase_deg) in cases.items():
        result = margins(frequency, magnitude_db, phase_deg)
        for name, value in result.items():
            if value is not None:
                print(f"{name}_{case} = {value:.6g}")
        if worst_phase is None or result["phase_margin_deg"] < worst_phase:
            worst_phase = result["phase_margin_deg"]
        if result["gain_margin_db"] is not None:
            if worst_gain is None or result["gain_margin_db"] < worst_gain:
                worst_gain = result["gain_margin_db"]
    print(f"phase_margin_deg = {worst_phase:.6g}")
    if worst_gain is not None:
        print(f"gain_margin_db = {worst_gain:.6g}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m sampler.stability BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        report(read_loop(folder / f"{bench}.dat"))
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
