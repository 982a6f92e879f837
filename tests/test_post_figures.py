import numpy as np
import pytest

from sampler import measure, post
from sampler.waveform import WaveformError
from printed import figures

VDD = 1.35
PERIOD = 50e-9
TRACK = 12e-9
HOLD_START = 12.4e-9
HOLD_END = 49.6e-9


def channel_waves(time, delay, held, reset, tau, stop_after=None, droop=0.0):
    """vdiff, phi1e and phi2 of one channel sampling every 50 ns from delay.

    The output sits at the sample's reset level in track and moves towards
    reset + held with time constant tau once phi2 rises, drooping by droop
    (V/s) through the hold. With stop_after set, the clock stops in that
    sample's hold, which then lasts to the end.
    """
    held, reset = np.asarray(held, float), np.asarray(reset, float)
    index = np.clip((time - delay) // PERIOD, 0, held.size - 1).astype(int)
    position = time - delay - index * PERIOD
    if stop_after is not None:
        late = index > stop_after
        index = np.where(late, stop_after, index)
        position = np.where(late, time - delay - stop_after * PERIOD, position)
    before = time < delay
    holding = (position > HOLD_START) & ((position < HOLD_END) | (index == stop_after))
    phi1e = np.where((position < TRACK) & ~before, VDD, 0.0)
    phi2 = np.where(holding & ~before, VDD, 0.0)
    moved = 1 - np.exp(-np.clip(position - HOLD_START, 0, None) / tau)
    in_hold = np.clip(position - HOLD_START, 0, None)
    vdiff = reset[index] + np.where(position > HOLD_START, held[index] * moved + droop * in_hold, 0.0)
    return vdiff, phi1e, phi2


def samples_at(delay, count):
    return delay + TRACK + PERIOD * np.arange(count)


# Settling: exactly 0.05% short at the end of a normal hold
HOLD_READ = HOLD_END - HOLD_START - measure.HOLD_MARGIN
TAU = HOLD_READ / np.log(2000)
DROOP = -2e4
FIRST_SHORT = 0.999
STEADY_LONG = 1.003


def settle_waves(first, worse="first", stop=780e-9):
    """Step at 95 ns; channel `first` samples it at 112 ns, the other at 137 ns.

    Every normal hold ends 0.05% short (hold settling) and every hold droops
    by 20 mV/us. The first sample after the step holds 0.1% short of the
    rest (reset memory), or with worse="steady" the third holds 0.3% long
    instead. The clock stops after the other channel's sample at 337 ns, so
    the fifth hold of `first`, from 312.4 ns, lasts to the end of the record.
    """
    time = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    held = [-0.8, -0.8, 0.8, 0.8, 0.8, 0.8, 0.8]
    held[2 if worse == "first" else 4] *= FIRST_SHORT if worse == "first" else STEADY_LONG
    reset = [0.004, -0.003, 0.006, -0.005, 0.002, 0.007, -0.004]
    lead = channel_waves(time, 0.0, held, reset, TAU, stop_after=6, droop=DROOP)
    lag = channel_waves(time, 25e-9, held, reset[::-1], TAU, stop_after=6, droop=DROOP)
    other = "b" if first == "a" else "a"
    waves = {"time": time, "vin": np.where(time > 95e-9, 0.8, -0.8),
             "valid": np.full_like(time, VDD)}
    for name, (vdiff, phi1e, phi2) in ((first, lead), (other, lag)):
        waves[f"vout{name}"], waves[f"phi1e_{name}"], waves[f"phi2_{name}"] = vdiff, phi1e, phi2
    return waves


def settle_expected(worse="first"):
    """The figures of settle_waves, each hold read HOLD_READ after it began.

    The final value is the settled hold with its droop taken back to that
    same moment, so the droop drops out of every error.
    """
    short = np.exp(-HOLD_READ / TAU)
    droop = DROOP * HOLD_READ
    final = 0.8 + droop
    normal = 0.8 * (1 - short) + droop
    odd = 0.8 * (FIRST_SHORT if worse == "first" else STEADY_LONG) * (1 - short) + droop
    first = odd if worse == "first" else normal
    steady = normal if worse == "first" else odd
    return {"error_pct": 100 * max(abs(first - final), abs(steady - final)) / final,
            "first_error_pct": 100 * abs(first - final) / final,
            "steady_error_pct": 100 * abs(steady - final) / final,
            "hold_error_pct": 100 * abs(normal - final) / final,
            "memory_error_pct": 100 * abs(first - normal) / final,
            "final_mv": 1e3 * final}


@pytest.mark.parametrize("first", ["a", "b"])
@pytest.mark.parametrize("worse", ["first", "steady"])
def test_settle_known_answer(capsys, first, worse):
    post.settle(settle_waves(first, worse), VDD)
    result = figures(capsys)
    expected = settle_expected(worse)
    assert 100 * 0.8 * np.exp(-HOLD_READ / TAU) / expected["final_mv"] * 1e3 == pytest.approx(0.05, rel=1e-3)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=5e-3), name
    assert result["error_pct"] == pytest.approx(0.15 if worse == "first" else 0.25, abs=0.01)
    assert result["channel_b"] == float(first == "b")


def test_settle_with_inverted_outputs(capsys):
    waves = settle_waves("a")
    for name in ("vouta", "voutb"):
        waves[name] = -waves[name]
    post.settle(waves, VDD)
    result = figures(capsys)
    assert result["final_mv"] == pytest.approx(-settle_expected()["final_mv"], rel=1e-3)
    assert result["error_pct"] == pytest.approx(settle_expected()["error_pct"], rel=1e-3)


def test_settle_needs_a_stretch_of_400_ns():
    with pytest.raises(WaveformError, match="400 ns needed"):
        post.settle(settle_waves("a", stop=740e-9), VDD)


def test_line_at_takes_the_line_back_to_the_instant():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.3 - 2e4 * time + np.where(time < 0.2e-6, 0.05, 0.0)
    assert measure.line_at(time, value, 0.5e-6, 1e-6, 0.1e-6) == pytest.approx(0.3 - 2e-3, abs=1e-9)


def test_line_at_refuses_a_window_without_points():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        measure.line_at(time, np.zeros_like(time), 0.42e-6, 0.48e-6, 0.0)


def test_settle_refuses_a_record_without_the_step():
    waves = settle_waves("a")
    waves["vin"] = np.full_like(waves["time"], -0.8)
    with pytest.raises(WaveformError):
        post.settle(waves, VDD)


def test_settle_refuses_valid_low_at_the_step():
    waves = settle_waves("a")
    waves["valid"] = np.where(waves["time"] > 100e-9, VDD, 0.0)
    with pytest.raises(WaveformError):
        post.settle(waves, VDD)


def test_settle_refuses_a_clock_that_did_not_stop():
    waves = settle_waves("a")
    time = waves["time"]
    waves["vouta"], waves["phi1e_a"], waves["phi2_a"] = channel_waves(
        time, 0.0, [-0.8] * 2 + [0.8] * 9, [0.0] * 11, TAU)
    with pytest.raises(WaveformError):
        post.settle(waves, VDD)


def test_settle_refuses_a_missing_vector():
    waves = settle_waves("a")
    del waves["vouta"]
    with pytest.raises(WaveformError):
        post.settle(waves, VDD)


# Held value of one sample

def test_held_at_reads_the_reset_level_before_the_instant():
    time = np.linspace(0, 100e-9, 10001)
    vdiff, _, _ = channel_waves(time, 0.0, [0.3, 0.1], [0.02, -0.05], 1e-9)
    expected = 0.3 * (1 - np.exp(-(HOLD_END - HOLD_START - measure.HOLD_MARGIN) / 1e-9))
    assert measure.held_at(time, vdiff, TRACK, HOLD_END) == pytest.approx(expected, abs=1e-9)
    assert measure.held_at(time, vdiff, TRACK + PERIOD, HOLD_END + PERIOD) == pytest.approx(0.1, abs=1e-9)


def test_held_at_reads_just_before_the_end_of_hold():
    time = np.linspace(0, 60e-9, 6001)
    vdiff = np.where(time < TRACK, 0.01, 0.21)
    vdiff = np.where(time > HOLD_END - 0.1e-9, -0.5, vdiff)
    assert measure.held_at(time, vdiff, TRACK, HOLD_END) == pytest.approx(0.2, abs=1e-9)


def test_held_at_refuses_an_instant_outside_the_record():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(WaveformError):
        measure.held_at(time, np.zeros_like(time), TRACK, 61e-9)


# Power-down

POWERDOWN_NETLIST = """\
* test cells
.subckt biaxial_sampler vdd vss inp inn clk en speed outap outan outbp outbn valid
Xch_a vdd vss inp inn outap outan vr vg ib_a phi1_a phi1e_a phi2_a s1_a run_a sh_channel
.ends
.subckt sh_channel vdd vss inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run
Xs1 vxp s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
"""

POWERDOWN_CASES = (("first", 1e-6, 1.2e-6), ("second", 2e-6, 2.2e-6))


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def powerdown_folder(tmp_path, currents, floating):
    """Supply current and node levels that differ between the two cases.

    currents: the supply current in amperes during each case. floating: how
    many of the three channel nodes float at the end of each case.
    """
    time = np.linspace(0, 2.4e-6, 241)
    isupply = np.full_like(time, 5e-6)
    for (_, start, stop), current in zip(POWERDOWN_CASES, currents):
        isupply[(time >= start - 1e-9) & (time <= stop + 1e-9)] = current
    write_wrdata(tmp_path / "powerdown.dat", {"time": time, "isupply": isupply})
    nodes = {"time": time}
    for number in range(3):
        level = np.zeros_like(time)
        for (_, _, stop), count in zip(POWERDOWN_CASES, floating):
            if number < count:
                level[np.abs(time - stop) < 0.05e-6] = 0.3
        nodes[f"xdut.xch_a.n{number}"] = level
    nodes["xdut.xch_a.xs1.internal"] = np.full_like(time, 0.6)
    run = np.full_like(time, VDD)
    for _, start, stop in POWERDOWN_CASES:
        run[(time >= start - 0.1e-6) & (time <= stop)] = 0.0
    nodes["xdut.run_a"] = run
    nodes["xdut.run_b"] = run
    write_wrdata(tmp_path / "nodes.dat", nodes)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(POWERDOWN_NETLIST)
    return [netlist]


@pytest.mark.parametrize("currents, floating", [
    ((1.0e-6, 3.0e-6), (1, 2)),
    ((3.0e-6, 1.0e-6), (2, 1)),
    ((3.0e-6, 1.0e-6), (1, 2)),
])
def test_powerdown_takes_the_worse_case(capsys, tmp_path, currents, floating):
    netlist = powerdown_folder(tmp_path, currents, floating)
    post.powerdown(tmp_path, VDD, POWERDOWN_CASES, netlist)
    result = figures(capsys)
    assert result["first_current_ua"] == pytest.approx(1e6 * currents[0], rel=1e-6)
    assert result["second_current_ua"] == pytest.approx(1e6 * currents[1], rel=1e-6)
    assert result["current_ua"] == pytest.approx(3.0, rel=1e-6)
    assert result["first_floating_nodes"] == floating[0]
    assert result["second_floating_nodes"] == floating[1]
    assert result["floating_nodes"] == 2


def test_powerdown_names_the_floating_nodes(capsys, tmp_path):
    netlist = powerdown_folder(tmp_path, (1e-6, 1e-6), (0, 1))
    post.powerdown(tmp_path, VDD, POWERDOWN_CASES, netlist)
    out = capsys.readouterr().out
    assert "floating in second: xdut.xch_a.n0 at 300.0 mV" in out
    assert "floating in first" not in out


def test_powerdown_refuses_a_missing_node_file(tmp_path):
    netlist = powerdown_folder(tmp_path, (1e-6, 1e-6), (0, 0))
    (tmp_path / "nodes.dat").unlink()
    with pytest.raises(WaveformError):
        post.powerdown(tmp_path, VDD, POWERDOWN_CASES, netlist)


def test_powerdown_refuses_a_case_outside_the_record(tmp_path):
    netlist = powerdown_folder(tmp_path, (1e-6, 1e-6), (0, 0))
    with pytest.raises(WaveformError):
        post.powerdown(tmp_path, VDD, POWERDOWN_CASES + (("late", 2.3e-6, 2.6e-6),), netlist)


def test_powerdown_refuses_a_garbled_current_file(tmp_path):
    netlist = powerdown_folder(tmp_path, (1e-6, 1e-6), (0, 0))
    (tmp_path / "powerdown.dat").write_text("time isupply\n0 1e-6\n1e-6 garbled\n")
    with pytest.raises(WaveformError):
        post.powerdown(tmp_path, VDD, POWERDOWN_CASES, netlist)


# Wake-up

def clock_40(time):
    """40 MHz clock falling 0.5 ns before each sample of a channel at delay 0."""
    return np.where(np.mod(time + 1e-9, 25e-9) < 12.5e-9, VDD, 0.0)


def wake_waves(time, held_a, held_b, valid, enable):
    a = channel_waves(time, 0.0, held_a, np.zeros(len(held_a)), 0.05e-9)
    b = channel_waves(time, 25e-9, held_b, np.zeros(len(held_b)), 0.05e-9)
    return {"time": time, "en": enable, "valid": valid, "clk": clock_40(time),
            "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2],
            "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2]}


def test_wake_margin_is_valid_minus_settled(capsys):
    time = np.linspace(0, 1.4e-6, 140001)
    waves = wake_waves(time, [0.1] * 10 + [0.3] * 18, [0.1] * 6 + [0.3] * 22,
                       np.where(time > 900.3e-9, VDD, 0.0), np.where(time > 20e-9, VDD, 0.0))
    post.wake(waves, VDD, (("en", 0.0, 1.4e-6, "en", ("a", "b")),))
    result = figures(capsys)
    settled = 25e-9 + TRACK + 9 * PERIOD
    assert result["en_time_ns"] == pytest.approx(1e9 * (settled - 20e-9), abs=0.02)
    assert result["en_valid_ns"] == pytest.approx(900.3 - 20, abs=0.02)
    assert result["en_margin_ns"] == pytest.approx(1e9 * (900.3e-9 - settled), abs=0.02)
    assert result["valid_margin_ns"] == result["en_margin_ns"]


def test_wake_margin_is_negative_when_valid_comes_first(capsys):
    time = np.linspace(0, 1.4e-6, 140001)
    waves = wake_waves(time, [0.1] * 20 + [0.3] * 8, [0.3] * 28,
                       np.where(time > 700.3e-9, VDD, 0.0), np.where(time > 20e-9, VDD, 0.0))
    post.wake(waves, VDD, (("en", 0.0, 1.4e-6, "en", ("a", "b")),))
    result = figures(capsys)
    settled = 25e-9 + TRACK + 19 * PERIOD
    assert result["en_margin_ns"] == pytest.approx(1e9 * (700.3e-9 - settled), abs=0.02)
    assert result["en_margin_ns"] < 0
    assert result["en_valid_error_pct"] == pytest.approx(100 * 0.2 / 0.3, rel=1e-6)


@pytest.mark.parametrize("tight_first", [True, False])
def test_wake_takes_the_smallest_margin_over_cases(capsys, tight_first):
    time = np.linspace(0, 2.8e-6, 280001)
    tight, loose = [0.1] * 10 + [0.3] * 18, [0.1] * 4 + [0.3] * 24
    held_a = tight + loose if tight_first else loose + tight
    waves = wake_waves(time, held_a, [0.3] * 56,
                       np.where(np.mod(time, 1.4e-6) > 690.3e-9, VDD, 0.0),
                       np.where(np.mod(time, 1.4e-6) > 20e-9, VDD, 0.0))
    cases = (("first", 0.0, 1.39e-6, "en", ("a", "b")),
             ("second", 1.4e-6, 2.79e-6, "en", ("a", "b")))
    post.wake(waves, VDD, cases)
    result = figures(capsys)
    tight_margin = 690.3 - 1e9 * (25e-9 + TRACK + 9 * PERIOD)
    loose_margin = 690.3 - 1e9 * (25e-9 + TRACK + 3 * PERIOD)
    first, second = (tight_margin, loose_margin) if tight_first else (loose_margin, tight_margin)
    assert result["first_margin_ns"] == pytest.approx(first, abs=0.02)
    assert result["second_margin_ns"] == pytest.approx(second, abs=0.02)
    assert result["valid_margin_ns"] == pytest.approx(tight_margin, abs=0.02)


def test_wake_refuses_a_record_without_valid():
    time = np.linspace(0, 1.4e-6, 140001)
    waves = wake_waves(time, [0.3] * 28, [0.3] * 28, np.zeros_like(time),
                       np.where(time > 20e-9, VDD, 0.0))
    with pytest.raises(WaveformError):
        post.wake(waves, VDD, (("en", 0.0, 1.4e-6, "en", ("a", "b")),))


# Whole circuit at 40 and 20 MS/s

def interleaved(time, valid_at, cm_a, cm_b):
    count = 90
    tone = 0.4 * np.sin(2 * np.pi * 15 / 64 * np.arange(2 * count) + 0.3)
    a = channel_waves(time, 0.0, tone[0::2], np.zeros(count), 0.05e-9)
    b = channel_waves(time, 25e-9, tone[1::2], np.zeros(count), 0.05e-9)
    flat = np.ones_like(time)
    return {"time": time, "clk": clock_40(time), "valid": np.where(time > valid_at, VDD, 0.0),
            "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2], "phi1_a": a[1],
            "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2], "phi1_b": b[1],
            "isupply": 2e-3 * flat, "cma": cm_a * flat, "cmb": cm_b * flat,
            "vr": 0.33 * flat, "vg_a": 0.25 * flat, "vg_b": 0.26 * flat}


@pytest.mark.parametrize("cm_a, cm_b, worst", [
    (0.60, 0.70, 75.0),
    (0.70, 0.60, 75.0),
    (0.65, 0.75, 75.0),
    (0.75, 0.65, 75.0),
])
def test_sample40_hold_cm_error_is_the_worse_channel(capsys, cm_a, cm_b, worst):
    time = np.linspace(0, 4.5e-6, 450001)
    post.sample40(interleaved(time, 290e-9, cm_a, cm_b), VDD)
    result = figures(capsys)
    assert result["hold_cm_a_mv"] == pytest.approx(1e3 * cm_a, abs=1e-6)
    assert result["hold_cm_b_mv"] == pytest.approx(1e3 * cm_b, abs=1e-6)
    assert result["hold_cm_error_mv"] == pytest.approx(worst, abs=1e-6)
    assert result["power_mw"] == pytest.approx(2.7, rel=1e-6)
    assert result["vr_mv"] == pytest.approx(330.0, rel=1e-6)
    assert result["vg_a_mv"] == pytest.approx(250.0, rel=1e-6)
    assert result["vg_b_mv"] == pytest.approx(260.0, rel=1e-6)


def test_sample40_refuses_a_missing_common_mode():
    time = np.linspace(0, 4.5e-6, 450001)
    waves = interleaved(time, 290e-9, 0.6, 0.6)
    del waves["cmb"]
    with pytest.raises(WaveformError):
        post.sample40(waves, VDD)


IDLE_GATES = {"phi1_b": VDD, "phi1e_b": VDD, "phi2_b": 0.0, "s1_b": VDD}


def single_channel(time, cm_a, pulse=None):
    """Channel A at 20 MS/s on a 15/32 tone with a spur 40 dB down in bin 7.

    pulse names an idle gate of channel B that gets one 5 ns pulse.
    """
    count = 45
    sample = np.arange(count)
    tone = 0.4 * np.sin(2 * np.pi * 15 / 32 * sample + 0.3) + 0.004 * np.sin(2 * np.pi * 7 / 32 * sample)
    a = channel_waves(time, 0.0, tone, np.zeros(count), 0.05e-9)
    flat = np.ones_like(time)
    waves = {"time": time, "clk": np.where(np.mod(time + 13.5e-9, PERIOD) < 25e-9, VDD, 0.0),
             "valid": np.where(time > 300e-9, VDD, 0.0),
             "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2], "phi1_a": a[1],
             "isupply": 1.5e-3 * flat, "cma": cm_a * flat, "vr": 0.33 * flat, "vg_a": 0.25 * flat}
    for name, level in IDLE_GATES.items():
        waves[name] = level * flat
    if pulse:
        inside = (time > 1000e-9) & (time < 1005e-9)
        waves[pulse] = np.where(inside, VDD - IDLE_GATES[pulse], IDLE_GATES[pulse])
    return waves


@pytest.mark.parametrize("pulse", [None, *IDLE_GATES])
def test_sample20_counts_edges_on_every_idle_gate(capsys, pulse):
    time = np.linspace(0, 2.3e-6, 230001)
    post.sample20(single_channel(time, 0.6, pulse), VDD)
    result = figures(capsys)
    assert result["idle_edges"] == (0 if pulse is None else 2)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(1e3 * VDD * 1.5e-3, rel=1e-6)


@pytest.mark.parametrize("cm_a", [0.6, 0.75])
def test_sample20_hold_cm_error_is_a_distance(capsys, cm_a):
    time = np.linspace(0, 2.3e-6, 230001)
    post.sample20(single_channel(time, cm_a), VDD)
    result = figures(capsys)
    assert result["hold_cm_a_mv"] == pytest.approx(1e3 * cm_a, abs=1e-6)
    assert result["hold_cm_error_mv"] == pytest.approx(75.0, abs=1e-6)
    assert result["vg_a_mv"] == pytest.approx(250.0, rel=1e-6)


def test_sample20_refuses_a_missing_idle_gate():
    time = np.linspace(0, 2.3e-6, 230001)
    waves = single_channel(time, 0.6)
    del waves["s1_b"]
    with pytest.raises(WaveformError):
        post.sample20(waves, VDD)


@pytest.mark.parametrize("late", [0.1e-9, -0.1e-9])
def test_sample40_skew_is_a_minus_b(capsys, late):
    time = np.linspace(0, 4.5e-6, 450001)
    waves = interleaved(time, 290e-9, 0.6, 0.6)
    count = 90
    tone = 0.4 * np.sin(2 * np.pi * 15 / 64 * np.arange(2 * count) + 0.3)
    b = channel_waves(time, 25e-9 + late, tone[1::2], np.zeros(count), 0.05e-9)
    waves["voutb"], waves["phi1e_b"], waves["phi2_b"], waves["phi1_b"] = b[0], b[1], b[2], b[1]
    post.sample40(waves, VDD)
    result = figures(capsys)
    assert result["skew_ps"] == pytest.approx(-1e12 * late, abs=1.0)
    assert result["valid_ns"] == pytest.approx(290.0, abs=0.01)


@pytest.mark.parametrize("name", ["a", "b"])
def test_sample40_counts_extra_track_pulses_by_channel(capsys, name):
    time = np.linspace(0, 4.5e-6, 450001)
    waves = interleaved(time, 290e-9, 0.6, 0.6)
    start = 1030.2e-9 if name == "a" else 1055.2e-9
    glitch = (time > start) & (time < start + 0.8e-9)
    waves[f"phi1_{name}"] = np.where(glitch, VDD, waves[f"phi1_{name}"])
    post.sample40(waves, VDD)
    result = figures(capsys)
    other = "b" if name == "a" else "a"
    assert result[f"extra_phi1_{name}"] == 1
    assert result[f"extra_phi1_{other}"] == 0


def test_feedthrough_input_amplitude_in_millivolts(capsys):
    time = np.linspace(0, 600e-9, 30001)
    waves = {"time": time, "vin": 0.4 * np.sin(2 * np.pi * 9e6 * time),
             "clk": np.where((np.mod(time, 25e-9) < 12.5e-9) & (time < 200e-9), VDD, 0.0),
             "vouta": 0.6 + 0.004 * np.sin(2 * np.pi * 9e6 * time), "voutb": np.full_like(time, 0.6)}
    waves["voutb"] = waves["voutb"] + 0.0004 * np.sin(2 * np.pi * 9e6 * time)
    post.feedthrough(waves, VDD, 9e6)
    result = figures(capsys)
    assert result["input_amplitude_mv"] == pytest.approx(400.0, rel=1e-4)
    assert result["ratio_a_db"] == pytest.approx(-40.0, abs=0.01)
    assert result["ratio_b_db"] == pytest.approx(-60.0, abs=0.01)
    assert result["ratio_db"] == pytest.approx(-40.0, abs=0.01)
