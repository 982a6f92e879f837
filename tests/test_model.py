import math

import numpy as np
import pytest

from model import extract, noise, record, saved
from model.bench import BenchError, echoed, open_channel
from model.channel import Channel
from model.schedule import CLOCK_PERIOD, Schedule, fall
from sampler.measure import spectrum_figures
from sampler.waveform import WaveformError


def channel(**changes):
    values = dict(offset=0.0, gain=1.0, second=0.0, third=0.0, delay=0.0, memory=0.0,
                  hold_error=0.0, slew=1e8, hold_tau=2e-9, feedthrough=0.0)
    return Channel(**(values | changes))


# channel equations

def test_settled_is_the_cubic():
    ideal = channel(offset=0.01, gain=0.9, second=0.02, third=-0.05)
    assert ideal.settled(0.4) == pytest.approx(0.01 + 0.36 + 0.02 * 0.16 - 0.05 * 0.064)
    assert ideal.settled(-0.4) == pytest.approx(0.01 - 0.36 + 0.02 * 0.16 + 0.05 * 0.064)


def test_memory_pulls_towards_the_previous_value():
    held = channel(memory=0.01).held(0.4, previous=-0.4, x_end=0.4)
    assert held == pytest.approx(0.99 * 0.4 - 0.01 * 0.4)


def test_hold_error_and_feedthrough_act_on_the_held_value():
    held = channel(hold_error=0.001, feedthrough=1e-3).held(0.2, previous=0.2, x_end=0.3)
    assert held == pytest.approx(0.999 * 0.2 + 1e-4)


def test_run_carries_each_held_value_into_the_next():
    held = channel(memory=0.1).run([0.4, 0.4, -0.4], [0.4, 0.4, -0.4], previous=0.0)
    assert held == pytest.approx([0.36, 0.396, -0.3204])


def test_figures_name_every_parameter_in_their_units():
    figures = channel(offset=0.002, delay=5e-12, memory=2e-4, feedthrough=1e-4).figures("a")
    assert figures["offset_a_mv"] == pytest.approx(2.0)
    assert figures["delay_a_ps"] == pytest.approx(5.0)
    assert figures["memory_a_ppm"] == pytest.approx(200.0)
    assert figures["feedthrough_a_db"] == pytest.approx(-80.0)
    assert len(figures) == 10


# record and spectrum

def test_identical_ideal_channels_give_a_clean_record():
    figures = record.figures([channel(), channel()], 0.0, 1)
    assert figures["sndr_db"] > 120


def test_offset_difference_sets_the_sndr():
    figures = record.figures([channel(offset=0.001), channel(offset=-0.001)], 0.0, 1)
    # a 1 mV tone at fs/2 against a 0.4 V sine
    assert figures["sndr_noiseless_db"] == pytest.approx(10 * math.log10(0.08 / 1e-6), abs=0.05)
    assert figures["sfdr_noiseless_db"] == pytest.approx(figures["sndr_noiseless_db"], abs=0.05)


def test_skew_sets_the_image_tone():
    skew = 10e-12
    figures = record.figures([channel(delay=skew / 2), channel(delay=-skew / 2)], 0.0, 1)
    image = 0.4 * math.sin(math.pi * record.frequency() * skew)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.4 / image), abs=0.1)


def test_third_order_sets_the_sfdr():
    figures = record.figures([channel(third=0.04), channel(third=0.04)], 0.0, 1)
    harmonic = 0.04 * 0.4**3 / 4
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10((0.4 + 3 * harmonic) / harmonic), abs=0.1)


def test_noise_sets_the_sndr_and_is_repeatable():
    sigma = 1e-3
    first = record.figures([channel(), channel()], sigma, 7)
    again = record.figures([channel(), channel()], sigma, 7)
    assert first["sndr_db"] == again["sndr_db"]
    assert first["sndr_db"] == pytest.approx(10 * math.log10(0.08 / sigma**2), abs=0.3)


def test_noisy_record_is_the_one_that_figures_measures():
    channels = [channel(offset=0.001, third=0.02), channel(offset=-0.001)]
    figures = record.figures(channels, 3e-4, 5)
    samples = record.noisy_record(channels, 3e-4, 5)
    assert samples.size == record.COUNT
    assert spectrum_figures(samples, record.CYCLES) == (figures["sndr_db"], figures["sfdr_db"])
    assert spectrum_figures(record.noisy_record(channels, 3e-4, 6), record.CYCLES)[0] != figures["sndr_db"]


def test_negative_or_missing_noise_fails():
    with pytest.raises(ValueError):
        record.noisy(np.zeros(8), -1e-3, 1)
    with pytest.raises(ValueError):
        record.noisy(np.zeros(8), float("nan"), 1)


def test_frequency_is_the_prime_bin_near_9_mhz():
    assert record.frequency() == pytest.approx(919 * 40e6 / 4096)


# static fit

def levels_run(truth, order):
    x = np.array(order)
    held = truth.run(x, x, previous=truth.settled(x[0]))
    previous = np.concatenate(([held[0]], held[:-1]))
    return x, held, previous


def test_static_fit_recovers_the_cubic_and_memory():
    truth = channel(offset=0.012, gain=0.92, second=-0.002, third=-0.03, memory=-2e-4)
    x, held, previous = levels_run(truth, [0.0, 0.4, 0.13, -0.4, -0.13, 0.27, -0.27, 0.0])
    offset, gain, second, third, memory = extract.static_fit(x, x, held, previous, 0.0, 0.0)
    assert (offset, gain, second, third) == pytest.approx((0.012, 0.92, -0.002, -0.03), abs=1e-9)
    assert memory == pytest.approx(-2e-4, abs=1e-9)


def test_static_fit_takes_out_feedthrough_and_hold_error():
    truth = channel(gain=0.9, third=-0.02, memory=1e-4, hold_error=1e-3, feedthrough=2e-4)
    x = np.array([0.0, 0.4, 0.13, -0.4, -0.13, 0.27, -0.27, 0.0])
    x_end = np.roll(x, -1)
    held = truth.run(x, x_end, previous=truth.settled(0.0))
    previous = np.concatenate(([truth.settled(0.0)], held[:-1]))
    _, gain, _, third, memory = extract.static_fit(x, x_end, held, previous, 2e-4, 1e-3)
    assert gain == pytest.approx(0.9, abs=1e-9)
    assert third == pytest.approx(-0.02, abs=1e-9)
    assert memory == pytest.approx(1e-4, abs=1e-9)


def test_static_fit_refuses_too_few_levels_and_unequal_inputs():
    x = np.array([0.0, 0.4, -0.4, 0.0, 0.4, -0.4])
    with pytest.raises(WaveformError):
        extract.static_fit(x, x, x, x, 0.0, 0.0)
    with pytest.raises(WaveformError):
        extract.static_fit(x, x, x[:-1], x, 0.0, 0.0)


def test_invert_finds_the_input_and_refuses_out_of_range():
    transfer = channel(offset=0.01, gain=0.9, third=-0.03).settled
    assert extract.invert(transfer, transfer(0.3)) == pytest.approx(0.3, abs=1e-10)
    with pytest.raises(WaveformError):
        extract.invert(transfer, 2.0)


# sampling delay

def test_sampling_delay_from_a_falling_ramp():
    truth = channel(gain=0.92, offset=0.01, third=-0.03, memory=1e-4, feedthrough=2e-4)
    slope = -8e6
    signal = lambda t: 0.4 + slope * (np.asarray(t) - 100e-9)
    falls = np.array([125e-9, 175e-9])
    for delay in (-200e-12, 300e-12):
        x = signal(falls + delay)
        x_end = signal(falls + 37e-9)
        previous = np.array([0.3, truth.held(x[0], 0.3, x_end[0])])
        held = np.array([truth.held(x[i], previous[i], x_end[i]) for i in range(2)])
        ramp = {"value": held, "previous": previous, "fall": falls, "read": falls + 37e-9}
        assert extract.sampling_delay(truth, ramp, signal, 0.0, 37e-9) == pytest.approx(delay, abs=0.1e-12)


# hold settling

def hold_waveform(final, tau, slew, start=1e-9):
    """Slewing until within slew * tau of final, then settling with tau."""
    time = np.arange(0, 100e-9, 0.02e-9)
    linear = max(abs(final) - slew * tau, 0.0)
    corner = start + linear / slew
    size = np.where(time < corner, slew * np.clip(time - start, 0, None),
                    abs(final) - (abs(final) - linear) * np.exp(-(time - corner) / tau))
    return time, np.sign(final) * size


def test_hold_settling_finds_tau_and_the_error_at_the_read():
    tau = 4e-9
    time, vdiff = hold_waveform(0.38, tau, slew=1e9)
    slew, fitted, error = extract.hold_settling(time, vdiff, 1e-9, 37e-9)
    assert fitted == pytest.approx(tau, rel=0.03)
    assert error == pytest.approx(math.exp(-37e-9 / tau), rel=0.15)
    assert slew == pytest.approx(0.38 / tau, rel=0.02)


def test_hold_settling_of_a_slewing_hold_in_either_direction():
    for final in (0.38, -0.38):
        time, vdiff = hold_waveform(final, 2e-9, slew=0.1e9)
        slew, tau, error = extract.hold_settling(time, vdiff, 1e-9, 37e-9)
        assert slew == pytest.approx(0.1e9, rel=0.02)
        assert tau == pytest.approx(2e-9, rel=0.02)
        # slewing ends 0.2 V short of final, 1.8 ns after the hold starts
        assert error == pytest.approx(0.2 / 0.38 * math.exp(-(37e-9 - 1.8e-9) / 2e-9), rel=0.05)


def test_hold_settling_refuses_short_empty_or_stuck_holds():
    time, vdiff = hold_waveform(0.38, 4e-9, slew=1e9)
    with pytest.raises(WaveformError):
        extract.hold_settling(time[:500], vdiff[:500], 1e-9, 37e-9)
    with pytest.raises(WaveformError):
        extract.hold_settling(time, np.zeros_like(time), 1e-9, 37e-9)
    jump = np.where(time < 5e-9, 0.0, 0.38)
    with pytest.raises(WaveformError):
        extract.hold_settling(time, jump, 1e-9, 37e-9)


def test_startup_drift_finds_the_shared_time_constant():
    instants = {"a": np.arange(5) * 50e-9 + 25e-9, "b": np.arange(5) * 50e-9}
    values = {"a": 0.0125 + 0.003 * np.exp(-instants["a"] / 60e-9),
              "b": 0.0131 + 0.002 * np.exp(-instants["b"] / 60e-9)}
    assert extract.startup_drift(instants, values) == pytest.approx(60e-9, rel=1e-3)
    with pytest.raises(WaveformError):
        extract.startup_drift({"a": instants["a"][:2], "b": instants["b"][:2]},
                              {"a": values["a"][:2], "b": values["b"][:2]})


@pytest.mark.parametrize("tau", [8e-9, 11e-9, 300e-9])
def test_startup_drift_fits_a_large_first_step_and_a_short_record(tau):
    # three and four samples, the first 35 mV off, as a mismatch sample at ss_cold gave
    instants = {"a": np.array([95.3, 145.3, 195.3]) * 1e-9, "b": np.array([70.1, 120.1, 170.1, 220.1]) * 1e-9}
    values = {"a": 0.0086 + 0.0356 * np.exp(-(instants["a"] - 70.1e-9) / tau) * np.exp(25.2e-9 / tau),
              "b": 0.0068 + 0.0437 * np.exp(-(instants["b"] - 70.1e-9) / tau)}
    assert extract.startup_drift(instants, values) == pytest.approx(tau, rel=1e-3)


def test_startup_drift_without_drift_stays_in_its_range():
    instants = {"a": np.arange(4) * 50e-9 + 25e-9, "b": np.arange(4) * 50e-9}
    values = {"a": np.full(4, 0.0125), "b": np.full(4, 0.0131)}
    assert extract.DRIFT_TAU_RANGE[0] <= extract.startup_drift(instants, values) <= extract.DRIFT_TAU_RANGE[1]


def test_startup_drift_refuses_values_that_are_not_finite():
    instants = {"a": np.arange(4) * 50e-9, "b": np.arange(4) * 50e-9}
    values = {"a": np.array([0.01, np.nan, 0.01, 0.01]), "b": np.full(4, 0.01)}
    with pytest.raises(WaveformError):
        extract.startup_drift(instants, values)


def test_static_fit_takes_out_the_startup_drift():
    truth = channel(offset=0.012, gain=0.92, third=-0.03, memory=-1e-4)
    x = np.array([0.4, 0.4, 0.13, -0.4, -0.4, -0.13, 0.27, 0.27, -0.27])
    held = truth.run(x, x, previous=truth.settled(0.0))
    previous = np.concatenate(([truth.settled(0.0)], held[:-1]))
    drift = np.exp(-np.arange(x.size) * 25e-9 / 60e-9)
    offset, gain, _, third, memory = extract.static_fit(x, x, held + 3e-4 * drift, previous, 0.0, 0.0, drift)
    assert (offset, gain, third, memory) == pytest.approx((0.012, 0.92, -0.03, -1e-4), abs=1e-9)


# feedthrough

def feedthrough_waves(share_a, share_b):
    time = np.arange(0, 200e-9, 0.1e-9)
    tone = 0.8 * np.cos(2 * np.pi * 9e6 * time)
    return {"time": time, "vin": tone, "vouta": 0.38 + share_a * tone - 1e3 * time * 1e-3,
            "voutb": -0.1 + share_b * tone}


def test_feedthrough_keeps_sign_and_channel_in_either_order():
    for share_a, share_b in ((1e-4, -3e-4), (-3e-4, 1e-4)):
        found = extract.feedthrough(feedthrough_waves(share_a, share_b), 10e-9, 190e-9, 9e6)
        assert found["a"] == pytest.approx(share_a, rel=1e-3)
        assert found["b"] == pytest.approx(share_b, rel=1e-3)


def test_feedthrough_refuses_a_window_outside_the_record_or_no_tone():
    waves = feedthrough_waves(1e-4, 1e-4)
    with pytest.raises(WaveformError):
        extract.feedthrough(waves, 150e-9, 300e-9, 9e6)
    waves["vin"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        extract.feedthrough(waves, 10e-9, 190e-9, 9e6)


# sample bookkeeping

def test_pick_refuses_a_missing_slot():
    taken = {"slot": np.array([1, 3, 5]), "value": np.array([0.1, 0.2, 0.3]), "falls": np.zeros(6)}
    assert extract.pick(taken, [5, 1])["value"] == pytest.approx([0.3, 0.1])
    with pytest.raises(WaveformError):
        extract.pick(taken, [2])


# noise

def test_ktc_of_both_c1_at_27_c():
    assert noise.sampled_ktc(27.0) == pytest.approx(2 * 1.380649e-23 * 300.15 / 0.5e-12)
    assert noise.sampled_ktc(70.0) > noise.sampled_ktc(0.0)


def test_total_counts_the_reset_noise_nine_times():
    assert noise.total(1e-8, 1e-4, 2e-4) == pytest.approx(1e-8 + 1e-8 + 9 * 4e-8)


def test_total_refuses_negative_or_missing_terms():
    for terms in ((-1e-8, 1e-4, 1e-4), (1e-8, float("nan"), 1e-4), (1e-8, 1e-4, None)):
        with pytest.raises(ValueError):
            noise.total(*terms)


def test_resistor_ratio_is_one_for_thermal_noise():
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 2000)
    assert noise.resistor_ratio(density, 2000, 27.0) == pytest.approx(1.0)
    assert noise.resistor_ratio(density / 2, 2000, 27.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        noise.resistor_ratio(density, 0, 27.0)


# schedule

def test_schedule_holds_each_level_for_three_samples():
    schedule = Schedule()
    for index, level in enumerate(schedule.levels):
        slot = schedule.level_slot(index)
        for sample in (slot, slot + 1, slot + 2):
            assert schedule.input(fall(sample) + 1e-9) == pytest.approx(level)
    assert schedule.input(schedule.step_time - 1e-9) == pytest.approx(-0.4)
    assert schedule.input(schedule.step_time + 1e-9) == pytest.approx(0.4)
    assert schedule.clock_stop - fall(schedule.step_slot + 3) < CLOCK_PERIOD / 2


def test_sources_are_complementary_about_the_common_mode():
    lines = Schedule().sources().splitlines()
    assert lines[0].startswith("Vinp src_p 0 PWL(") and lines[1].startswith("Vinn src_n 0 PWL(")
    positive = [float(v) for v in lines[0].split("PWL(")[1].rstrip(")").split()[1::2]]
    negative = [float(v) for v in lines[1].split("PWL(")[1].rstrip(")").split()[1::2]]
    assert np.allclose(np.add(positive, negative), 0.5)


# bench helpers

def test_open_channel_brings_out_the_inner_nodes():
    netlist = ".subckt sh_channel vdd vss outp\nX1 vgp vgn cms vss nfet\n.ends sh_channel\n"
    opened = open_channel(netlist)
    assert opened.startswith(".subckt sh_channel_open vdd vss outp vgp vgn cms\n")
    assert opened.rstrip().endswith(".ends sh_channel_open")
    with pytest.raises(BenchError):
        open_channel(".subckt other a b\n.ends other\n")
    with pytest.raises(BenchError):
        open_channel(".subckt sh_channel vdd vss\nX1 vgp vgn vss nfet\n.ends sh_channel\n")


def test_echoed_values_must_be_single_and_finite():
    assert echoed("hold_rms = 6.97e-04\n", "hold_rms") == pytest.approx(6.97e-4)
    for text in ("", "hold_rms = 1\nhold_rms = 2\n", "hold_rms = nan\n", "hold_rms = \n"):
        with pytest.raises((BenchError, ValueError)):
            echoed(text, "hold_rms")


def test_saved_channels_read_back_in_order(tmp_path):
    first, second = channel(offset=1e-3, delay=-2e-10), channel(offset=-2e-3, delay=-1e-10)
    saved.write(tmp_path, [first, second], 1.1e-3, 7)
    channels, sigma, seed = saved.read(tmp_path)
    assert channels == [first, second]
    assert (sigma, seed) == (1.1e-3, 7)


def test_saved_channels_refuse_missing_or_garbled_files(tmp_path):
    with pytest.raises(saved.SavedError):
        saved.read(tmp_path)
    saved.write(tmp_path, [channel(), channel()], 1e-3, 1)
    path = tmp_path / saved.NAME
    text = path.read_text()
    for garbled in (text[:40], text.replace('"gain"', '"gian"'), text.replace('"noise_sigma": 0.001', '"noise_sigma": -1')):
        path.write_text(garbled)
        with pytest.raises(saved.SavedError):
            saved.read(tmp_path)


def test_hold_settling_ignores_the_ringing_after_an_overshoot():
    tau = 2e-9
    time, vdiff = hold_waveform(0.38, tau, slew=1e9)
    # a 1% overshoot that rings down with a 20 ns period after the main approach
    late = time > 12e-9
    vdiff = vdiff + np.where(late, 0.0038 * np.sin(2 * np.pi * (time - 12e-9) / 20e-9) * np.exp(-(time - 12e-9) / 8e-9), 0.0)
    slew, fitted, error = extract.hold_settling(time, vdiff, 1e-9, 37e-9)
    assert fitted == pytest.approx(tau, rel=0.05)
    assert error < 1e-6
