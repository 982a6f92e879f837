"""Noise of a held value, from the channel's .noise results."""

import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
C1 = 0.5e-12
# The reset-phase output noise is stored with the offset and reaches the
# held value with the hold's noise gain of about 3.
RESET_GAIN = 3.0


def sampled_ktc(celsius, capacitance=C1):
    """kT/C of both halves' C1 at the sampling instant, differential, in V^2."""
    if capacitance <= 0:
        raise ValueError(f"capacitance {capacitance!r} must be positive")
    return 2 * BOLTZMANN * (celsius + ZERO_CELSIUS) / capacitance


def total(ktc, hold_rms, reset_rms):
    """Variance (V^2) of one held value: kT/C, hold and stored reset noise."""
    for name, value in (("kT/C", ktc), ("hold", hold_rms), ("reset", reset_rms)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} noise {value!r} is not a non-negative number")
    return ktc + hold_rms**2 + RESET_GAIN**2 * reset_rms**2


def resistor_ratio(density, ohms, celsius):
    """Noise density of a resistor against its thermal noise sqrt(4kTR)."""
    if ohms <= 0:
        raise ValueError(f"resistance {ohms!r} must be positive")
    return density / math.sqrt(4 * BOLTZMANN * (celsius + ZERO_CELSIUS) * ohms)
