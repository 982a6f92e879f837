"""One channel's held value as a function of its input."""

from dataclasses import dataclass, fields

import numpy as np


@dataclass(frozen=True)
class Channel:
    """Parameters of one channel, in V, s and V/s (model/README.md)."""

    offset: float
    gain: float
    second: float
    third: float
    delay: float
    memory: float
    hold_error: float
    slew: float
    hold_tau: float
    feedthrough: float

    def settled(self, x):
        x = np.asarray(x, dtype=float)
        return self.offset + self.gain * x + self.second * x**2 + self.third * x**3

    def held(self, x, previous, x_end):
        """Held value read at the end of the hold.

        x is the input at the sampling instant, x_end the input when the
        next stage reads the hold, previous the channel's last held value.
        """
        target = (1 - self.memory) * self.settled(x) + self.memory * np.asarray(previous, dtype=float)
        return (1 - self.hold_error) * target + self.feedthrough * (np.asarray(x_end) - np.asarray(x))

    def run(self, x, x_end, previous):
        """Held values of a sequence of samples, each remembering the last."""
        x = np.asarray(x, dtype=float)
        x_end = np.asarray(x_end, dtype=float)
        held = np.empty_like(x)
        for index in range(x.size):
            previous = held[index] = self.held(x[index], previous, x_end[index])
        return held

    def figures(self, name):
        """Parameters as printable figures, in mV, ns, V/ns and dB where usual."""
        return {
            f"offset_{name}_mv": 1e3 * self.offset,
            f"gain_{name}": self.gain,
            f"second_{name}_per_v": self.second,
            f"third_{name}_per_v2": self.third,
            f"delay_{name}_ps": 1e12 * self.delay,
            f"memory_{name}_ppm": 1e6 * self.memory,
            f"hold_error_{name}_ppm": 1e6 * self.hold_error,
            f"slew_{name}_v_per_ns": 1e-9 * self.slew,
            f"hold_tau_{name}_ns": 1e9 * self.hold_tau,
            f"feedthrough_{name}_db": 20 * np.log10(abs(self.feedthrough)) if self.feedthrough else -np.inf,
        }


PARAMETERS = tuple(field.name for field in fields(Channel))
