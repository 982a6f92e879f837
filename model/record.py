"""Coherent interleaved record of the model and its SNDR and SFDR."""

import numpy as np

from sampler.measure import spectrum_figures

RATE = 40e6
COUNT = 4096
# 919 is prime, so every sample falls on its own phase of the sine
CYCLES = 919
AMPLITUDE = 0.4
# The next stage reads the hold this long after the sampling instant
HOLD_TIME = 37e-9


def frequency(cycles=CYCLES, count=COUNT, rate=RATE):
    return cycles * rate / count


def sine(amplitude, hertz, phase=0.0):
    return lambda time: amplitude * np.sin(2 * np.pi * hertz * np.asarray(time) + phase)


def interleave(channels, signal, count=COUNT, rate=RATE, hold_time=HOLD_TIME):
    """Held values of the channels taking turns, channel 0 first, no noise."""
    record = np.empty(count)
    edges = np.arange(count) / rate
    for index, channel in enumerate(channels):
        own = slice(index, count, len(channels))
        instants = edges[own] + channel.delay
        x = signal(instants)
        x_end = signal(instants + hold_time)
        # The record repeats, so a second pass from the first pass's last
        # held value starts the memory in its steady state.
        first = channel.run(x, x_end, previous=channel.settled(x[0]))
        record[own] = channel.run(x, x_end, previous=first[-1])
    return record


def noisy(record, sigma, seed):
    if not sigma >= 0:
        raise ValueError(f"noise sigma {sigma!r} is not a non-negative number")
    return record + np.random.default_rng(seed).normal(0.0, sigma, record.size)


def clean_record(channels, cycles=CYCLES, count=COUNT, rate=RATE):
    """The full-scale record of the channels taking turns, before noise."""
    signal = sine(AMPLITUDE, frequency(cycles, count, rate), 0.3)
    return interleave(channels, signal, count, rate)


def noisy_record(channels, sigma, seed, cycles=CYCLES, count=COUNT, rate=RATE):
    """The record that figures measures for sndr_db and sfdr_db."""
    return noisy(clean_record(channels, cycles, count, rate), sigma, seed)


def figures(channels, sigma, seed, cycles=CYCLES, count=COUNT, rate=RATE):
    """SNDR and SFDR (dB) with noise, and SNDR without it."""
    clean = clean_record(channels, cycles, count, rate)
    sndr, sfdr = spectrum_figures(noisy(clean, sigma, seed), cycles)
    sndr_clean, sfdr_clean = spectrum_figures(clean, cycles)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "sndr_noiseless_db": sndr_clean, "sfdr_noiseless_db": sfdr_clean}
