"""Input stimulus of the model bench's transient, and where its samples fall."""

from dataclasses import dataclass

import numpy as np

CLOCK_PERIOD = 25e-9
FIRST_FALL = 17.55e-9
FULL_SCALE = 0.8
COMMON_MODE = 0.25
FEEDTHROUGH_FREQUENCY = 9e6

# The input moves this long after a clock falling edge, once the sampling
# switch has opened, and is settled long before the next track ends.
CHANGE_DELAY = 3e-9
EDGE = 100e-12


def fall(slot):
    return FIRST_FALL + slot * CLOCK_PERIOD


@dataclass(frozen=True)
class Schedule:
    """Differential input levels, each held for three clock periods, then a
    falling ramp, a full-scale step and a 9 MHz sine with the clock stopped.

    Three periods a level let the channels take turns: the first sample of a
    level remembers the last level but sees no input change in its hold,
    the second sees both, and the third sees only the next level's change.

    Every level and the ramp's ends are in volts of differential input.
    """

    startup_slots: int = 9
    levels: tuple = (0.4, 0.4 / 3, -0.4, -0.4 / 3, 0.8 / 3, -0.8 / 3)
    slots_per_level: int = 3
    ramp_slots: int = 4
    settle_time: float = 40e-9
    sine_periods: float = 1.0

    @property
    def level_start(self):
        return self.startup_slots

    def level_slot(self, index):
        return self.level_start + self.slots_per_level * index

    @property
    def ramp_start(self):
        return fall(self.level_slot(len(self.levels)) - 1) + CHANGE_DELAY

    @property
    def ramp_stop(self):
        return self.ramp_start + self.ramp_slots * CLOCK_PERIOD

    @property
    def step_slot(self):
        """The clock edge after which the input steps from -FS/2 to +FS/2."""
        return self.level_slot(len(self.levels)) + self.ramp_slots + 1

    @property
    def step_time(self):
        return fall(self.step_slot) + CHANGE_DELAY

    @property
    def clock_stop(self):
        """Just after the third falling edge after the step, so that the
        channel that sampled first after the step holds its second sample."""
        return fall(self.step_slot + 3) + 6e-9

    @property
    def sine_start(self):
        return self.clock_stop + self.settle_time

    @property
    def stop(self):
        return self.sine_start + self.sine_periods / FEEDTHROUGH_FREQUENCY + 2e-9

    def input(self, time):
        """Differential source voltage at the given times."""
        scalar = np.ndim(time) == 0
        time = np.atleast_1d(np.asarray(time, dtype=float))
        half = FULL_SCALE / 2
        points = [(0.0, 0.0)]
        for index, level in enumerate(self.levels):
            change = fall(self.level_slot(index) - 1) + CHANGE_DELAY
            points += [(change, points[-1][1]), (change + EDGE, level)]
        points += [(self.ramp_start, points[-1][1]), (self.ramp_start + EDGE, half), (self.ramp_stop, -half),
                   (self.step_time, -half), (self.step_time + EDGE, half),
                   (self.sine_start, half)]
        times, values = zip(*points)
        value = np.interp(time, times, values)
        sine = time > self.sine_start
        phase = 2 * np.pi * FEEDTHROUGH_FREQUENCY * (time[sine] - self.sine_start)
        value[sine] = half * np.cos(phase)
        return value[0] if scalar else value

    def breakpoints(self):
        """Times at which the PWL sources need a point."""
        times = [0.0]
        for index in range(len(self.levels)):
            change = fall(self.level_slot(index) - 1) + CHANGE_DELAY
            times += [change, change + EDGE]
        times += [self.ramp_start, self.ramp_start + EDGE, self.ramp_stop, self.step_time, self.step_time + EDGE]
        times += list(np.arange(self.sine_start, self.stop, 0.25e-9)) + [self.stop]
        return np.array(sorted(set(times)))

    def sources(self):
        """PWL lines of the two input sources, common mode COMMON_MODE."""
        times = self.breakpoints()
        values = self.input(times)
        lines = []
        for name, sign in (("Vinp src_p", 1), ("Vinn src_n", -1)):
            points = " ".join(f"{t:.6e} {COMMON_MODE + sign * v / 2:.9f}" for t, v in zip(times, values))
            lines.append(f"{name} 0 PWL({points})")
        return "\n".join(lines) + "\n"
