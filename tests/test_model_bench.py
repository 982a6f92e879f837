import numpy as np
import pytest

from model import bench
from model.channel import Channel
from model.schedule import CLOCK_PERIOD, FIRST_FALL, Schedule, fall
from sampler.waveform import WaveformError

VDD = 1.35
STEP = 0.05e-9
PHASE_DELAY = 1.2e-9
HOLD = 37.4e-9
RESET_LEVEL = 1e-4
TAU = 1.5e-9


def truth(name):
    shared = dict(second=-0.004, hold_error=0.0, slew=0.2e9, hold_tau=TAU)
    if name == "a":
        return Channel(offset=0.0125, gain=0.918, third=-0.03, delay=-220e-12, memory=-1.2e-4, feedthrough=2.5e-4, **shared)
    return Channel(offset=0.0140, gain=0.915, third=-0.01, delay=-210e-12, memory=-0.6e-4, feedthrough=3.0e-4, **shared)


def synthetic(schedule, channels, drift=3e-4, drift_tau=60e-9):
    """Waveforms of two channels that follow the model exactly.

    Channel b takes the even clock edges. Each hold settles with TAU from
    RESET_LEVEL and carries the feedthrough of the input change since its
    sampling instant; the last sample of each channel holds to the end.
    """
    # off the grid of clock edges by half a step, so that each edge is
    # found halfway between two points, where it is
    time = np.arange(STEP / 2, schedule.stop + 2e-9, STEP)
    signal = schedule.input
    running = time < schedule.clock_stop
    clock = np.where(running & (np.mod(time - FIRST_FALL, CLOCK_PERIOD) >= CLOCK_PERIOD / 2), VDD, 0.0)
    slots = np.arange(int((schedule.clock_stop - FIRST_FALL) / CLOCK_PERIOD) + 1)
    waves = {"time": time, "clk": clock, "vin": signal(time)}
    for name, first in (("b", 0), ("a", 1)):
        channel = channels[name]
        own = slots[first::2]
        phi1e = np.full(time.size, VDD)
        phi2 = np.zeros(time.size)
        vout = np.full(time.size, RESET_LEVEL)
        previous = channel.settled(0.0)
        for index, slot in enumerate(own):
            instant = fall(slot) + PHASE_DELAY
            last = index == own.size - 1
            end = time[-1] + 1 if last else instant + HOLD
            hold = (time >= instant + 0.5e-9) & (time < end)
            phi1e[(time >= instant) & (time < end + 1e-9)] = 0.0
            phi2[hold] = VDD
            x = signal(fall(slot) + channel.delay)
            x_end = signal(end - 0.3e-9) if not last else x
            target = channel.held(x, previous, x) + drift * np.exp(-instant / drift_tau)
            settle = 1 - np.exp(-(time[hold] - instant - 0.5e-9) / TAU)
            vout[hold] = RESET_LEVEL + target * settle + channel.feedthrough * (signal(time[hold]) - x)
            previous = target + channel.feedthrough * (x_end - x)
        waves |= {f"vout{name}": vout, f"phi1e_{name}": phi1e, f"phi2_{name}": phi2}
    return waves


@pytest.fixture(scope="module")
def fitted():
    schedule = Schedule()
    channels = {name: truth(name) for name in "ab"}
    waves = synthetic(schedule, channels)
    found, drift_tau = bench.channels_from(waves, schedule, VDD)
    return schedule, channels, waves, found, drift_tau


def test_every_parameter_comes_back_for_the_right_channel(fitted):
    _, channels, _, found, drift_tau = fitted
    assert drift_tau == pytest.approx(60e-9, rel=0.05)
    for name in "ab":
        expected, (got, _) = channels[name], found[name]
        assert got.offset == pytest.approx(expected.offset, abs=5e-6)
        assert got.gain == pytest.approx(expected.gain, abs=1e-4)
        assert got.second == pytest.approx(expected.second, abs=1e-3)
        assert got.third == pytest.approx(expected.third, abs=1e-3)
        assert got.memory == pytest.approx(expected.memory, abs=5e-6)
        assert got.delay == pytest.approx(expected.delay, abs=2e-12)
        assert got.feedthrough == pytest.approx(expected.feedthrough, rel=0.02)
        assert got.hold_tau == pytest.approx(TAU, rel=0.05)


def test_step_agrees_with_its_own_model(fitted):
    schedule, _, waves, found, _ = fitted
    name, model_error, step_error, model_step_error = bench.step_figures(waves, schedule, VDD, found)
    assert name == "a"
    assert abs(model_error) < 5e-6
    # memory of a -0.4 V to +0.4 V step
    assert model_step_error == pytest.approx(truth("a").memory * -0.734, rel=0.1)


def test_a_channel_that_stops_sampling_fails():
    schedule = Schedule()
    waves = synthetic(schedule, {name: truth(name) for name in "ab"})
    found, _ = bench.channels_from(waves, schedule, VDD)
    waves["phi1e_a"] = np.where(waves["time"] > schedule.step_time, VDD, waves["phi1e_a"])
    with pytest.raises(WaveformError):
        bench.step_figures(waves, schedule, VDD, found)


def test_a_missing_vector_fails():
    schedule = Schedule()
    waves = synthetic(schedule, {name: truth(name) for name in "ab"})
    del waves["phi2_b"]
    with pytest.raises(WaveformError):
        bench.channels_from(waves, schedule, VDD)
