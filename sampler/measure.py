"""Held values, spectra and settling figures of the sample-and-hold."""

import numpy as np

from .waveform import WaveformError, at, crossings

# Settling of the output stops mattering this long before phi2 falls; the
# next-stage charge is taken while phi2 is still high.
HOLD_MARGIN = 0.3e-9


def held_values(time, vdiff, phi1e, phi2, level):
    """Held value of every complete hold in the record.

    A hold runs from phi2 rising to phi2 falling. Its held value is vdiff just
    before phi2 falls minus vdiff just before the phi1e falling edge that
    started it (the reset level, which carries the offset). Returns the
    sampling instants (phi1e falling), the hold ends (phi2 falling) and the
    held values.
    """
    samples = crossings(time, phi1e, level, "fall")
    rises = crossings(time, phi2, level, "rise")
    falls = crossings(time, phi2, level, "fall")
    instants, ends, values = [], [], []
    for sample in samples:
        rise = rises[rises > sample]
        if not rise.size:
            break
        fall = falls[falls > rise[0]]
        if not fall.size:
            break
        later = samples[samples > sample]
        if later.size and later[0] < fall[0]:
            raise WaveformError(f"phi1e fell again at {later[0]:.4g} s inside a hold")
        reset_level, held = at(time, vdiff, [sample - HOLD_MARGIN, fall[0] - HOLD_MARGIN])
        instants.append(sample)
        ends.append(fall[0])
        values.append(held - reset_level)
    return np.array(instants), np.array(ends), np.array(values)


def reset_levels(time, vdiff, instants):
    """Output at the end of each reset, just before the sampling instant."""
    return at(time, vdiff, np.asarray(instants) - HOLD_MARGIN)


def held_at(time, vdiff, instant, end):
    """Held value of the sample taken at instant, read just before end."""
    reset_level, held = at(time, vdiff, [instant - HOLD_MARGIN, end - HOLD_MARGIN])
    return held - reset_level


def line_at(time, value, start, stop, instant):
    """Value at instant of the least-squares line through value from start to stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise WaveformError(f"fewer than three points from {start:.4g} to {stop:.4g} s")
    _, intercept = np.polyfit(time[window] - instant, value[window], 1)
    return intercept


def interleave(*channels):
    """Merge channels' (instants, values) into one record in time order.

    Returns the instants, the values and the channel of each (its position
    in the argument list).
    """
    instants = np.concatenate([instants for instants, _ in channels])
    values = np.concatenate([values for _, values in channels])
    channel = np.concatenate([np.full(instants.size, index, int)
                              for index, (instants, _) in enumerate(channels)])
    order = np.argsort(instants, kind="stable")
    return instants[order], values[order], channel[order]


def after_edge(instants, clock_falls, moment):
    """Mask of the samples taken on a clock falling edge later than moment.

    Each sample belongs to the last clock falling edge before its instant.
    valid rises a little after the edge that also ends a track, so a sample
    of that same edge comes after valid in time but not in the sequence.
    """
    index = np.searchsorted(clock_falls, instants) - 1
    if np.any(index < 0):
        raise WaveformError("a sample comes before the first clock edge")
    return clock_falls[index] > moment


def spectrum_figures(record, signal_bin):
    """SNDR and SFDR in dB of a coherent record, rectangular window.

    The signal sits in signal_bin exactly. DC is left out; everything else,
    including the fs/2 bin that channel offset mismatch lands in, is noise
    and distortion.
    """
    record = np.asarray(record, dtype=float)
    count = record.size
    if count < 8:
        raise WaveformError(f"{count} samples; a spectrum needs at least 8")
    if not 0 < signal_bin < count / 2:
        raise WaveformError(f"signal bin {signal_bin} outside 1 to {count // 2 - 1}")
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[signal_bin]
    if signal <= 0:
        raise WaveformError("no signal in the signal bin")
    rest = np.delete(power[1:], signal_bin - 1)
    noise = rest.sum()
    spur = rest.max()
    sndr = 10 * np.log10(signal / noise) if noise > 0 else np.inf
    sfdr = 10 * np.log10(signal / spur) if spur > 0 else np.inf
    return sndr, sfdr


def sine_phasor(time, value, frequency):
    """Complex amplitude of the component at frequency (cosine real, sine
    imaginary and negative), fitted with offset and slope."""
    time = np.asarray(time, dtype=float)
    if time.size < 4:
        raise WaveformError("too few points for a sine fit")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(time), time - time[0]))
    (sine, cosine, *_), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(cosine, -sine)


def sine_amplitude(time, value, frequency):
    """Amplitude of the component at frequency, fitted with offset and slope."""
    return abs(sine_phasor(time, value, frequency))


def relative_error_pct(value, final):
    """Error of value against final, in percent of final."""
    if final == 0:
        raise WaveformError("final value is zero")
    return 100 * abs(value - final) / abs(final)


def count_edges(time, value, level):
    """Crossings of level in either direction."""
    return int(crossings(time, value, level, "both").size)


def first_settled(instants, values, finals, tolerance_pct):
    """Instant of the first sample after which every sample stays settled.

    finals holds each sample's settled value (its channel's). Returns None
    when the last sample is not settled.
    """
    errors = 100 * np.abs(values - finals) / np.abs(finals)
    bad = np.nonzero(errors > tolerance_pct)[0]
    if not bad.size:
        return instants[0]
    if bad[-1] == len(values) - 1:
        return None
    return instants[bad[-1] + 1]
