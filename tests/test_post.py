import re
from pathlib import Path

import numpy as np
import pytest

from sampler import post
from sampler.netlist import floating_nodes, own_net, subcircuits
from sampler.waveform import WaveformError
from printed import figures

VDD = 1.35


def clock(time, period, stop):
    position = np.mod(time, period)
    return np.where((position < period / 2) & (time < stop), VDD, 0.0)


@pytest.mark.parametrize("louder", ["a", "b"])
def test_feedthrough_reports_the_worse_channel(capsys, louder):
    time = np.linspace(0, 600e-9, 30001)
    vin = 0.4 * np.sin(2 * np.pi * 9e6 * time)
    quiet = 0.6 + 0.004 * np.sin(2 * np.pi * 9e6 * time)
    loud = 0.6 + 0.04 * np.sin(2 * np.pi * 9e6 * time + 1.0)
    waves = {"time": time, "vin": vin, "clk": clock(time, 25e-9, 200e-9),
             "vouta": loud if louder == "a" else quiet,
             "voutb": quiet if louder == "a" else loud}
    post.feedthrough(waves, VDD, 9e6)
    result = figures(capsys)
    assert result["ratio_db"] == pytest.approx(-20.0, abs=0.01)
    assert result[f"ratio_{louder}_db"] == pytest.approx(-20.0, abs=0.01)


def test_feedthrough_needs_time_after_the_clock_stops():
    time = np.linspace(0, 300e-9, 3001)
    waves = {"time": time, "vin": np.zeros_like(time), "clk": clock(time, 25e-9, 250e-9),
             "vouta": np.zeros_like(time), "voutb": np.zeros_like(time)}
    with pytest.raises(WaveformError):
        post.feedthrough(waves, VDD, 9e6)


def sample_clock(time):
    """Clock whose falling edges come 0.5 ns before each sample of sampled()."""
    return np.where(np.mod(time + 1e-9, 25e-9) < 12.5e-9, VDD, 0.0)


def sampled(time, held_by_sample, delay, reset=0.001):
    """vdiff, phi1e and phi2 of one channel sampling every 50 ns."""
    position = np.mod(time - delay, 50e-9)
    index = ((time - delay) // 50e-9).astype(int).clip(0, len(held_by_sample) - 1)
    phi1e = np.where(position < 12e-9, VDD, 0.0)
    phi2 = np.where((position > 12.4e-9) & (position < 49.6e-9), VDD, 0.0)
    vdiff = np.where(position < 12e-9, reset, reset + np.asarray(held_by_sample)[index])
    return vdiff, phi1e, phi2


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_is_a_minus_b(capsys, sign):
    time = np.linspace(0, 500e-9, 50001)
    a = sampled(time, [sign * 0.002] * 10, 0.0)
    b = sampled(time, [0.0] * 10, 25e-9)
    waves = {"time": time, "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2],
             "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2]}
    post.offset(waves, VDD)
    assert figures(capsys)["difference_mv"] == pytest.approx(sign * 2.0, abs=1e-6)


def test_offset_reports_each_reset_level(capsys):
    time = np.linspace(0, 500e-9, 50001)
    a = sampled(time, [0.0005] * 10, 0.0, reset=0.004)
    b = sampled(time, [-0.0002] * 10, 25e-9, reset=-0.003)
    waves = {"time": time, "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2],
             "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2]}
    post.offset(waves, VDD)
    result = figures(capsys)
    assert result["reset_a_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["reset_b_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert result["held_a_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["held_b_mv"] == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("late", ["a", "b"])
def test_wake_reports_the_later_settling_channel(capsys, late):
    time = np.linspace(0, 1.4e-6, 140001)
    slow = [0.1] * 12 + [0.3] * 16
    fast = [0.1] * 4 + [0.3] * 24
    a = sampled(time, slow if late == "a" else fast, 0.0)
    b = sampled(time, fast if late == "a" else slow, 25e-9)
    waves = {"time": time, "en": np.where(time > 20e-9, VDD, 0.0),
             "valid": np.where(time > 900e-9, VDD, 0.0), "clk": sample_clock(time),
             "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2],
             "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2]}
    post.wake(waves, VDD, (("en", 0.0, 1.4e-6, "en", ("a", "b")),))
    result = figures(capsys)
    last_unsettled = 11 * 50e-9 + 12e-9 + (25e-9 if late == "b" else 0.0)
    settled = last_unsettled + 25e-9
    assert result["time_ns"] == pytest.approx(1e9 * (settled - 20e-9), abs=0.05)
    assert result["valid_error_pct"] == pytest.approx(0.0, abs=1e-6)


NETLIST = """\
* test cells
.subckt biaxial_sampler vdd vss inp inn clk en speed outap outan outbp outbn valid
Xch_a vdd vss inp inn outap outan vr vg ib_a phi1_a phi1e_a phi2_a s1_a run_a sh_channel
Xgate clk en vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_4
.ends
.subckt sh_channel vdd vss inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run
Xr1 inp vxp vss sky130_fd_pr__res_high_po w=2 l=10
+ mult=1
Xs1 vxp s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
"""


def test_floating_nodes_skip_kit_internals(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    voltages = {"xdut.xch_a.vxp": 0.2, "xdut.xch_a.xr1.rb": 0.2,
                "xdut.xgate.a_1_2#": 0.7, "xdut.vr": 0.01, "outap": 1.34, "src_p": 0.6}
    result = floating_nodes(voltages, VDD, 0.05, [path])
    assert result == [("xdut.xch_a.vxp", 0.2)]
    assert subcircuits([path])["sh_channel"]["xr1"] == "sky130_fd_pr__res_high_po"


EXTRACTED = """\
* sh_channel, extracted
.subckt sh_channel vdd vss inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run
X80 inp vxp vss sky130_fd_pr__res_high_po w=2 l=10
X3 vss s1 vxp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=2 m=2
.ends sh_channel
.subckt sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
X0 a_1_2 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sky130_fd_sc_hd__dlclkp_4
"""


def test_floating_nodes_follow_the_extraction_that_ran(tmp_path):
    schematic = tmp_path / "sh.spice"
    schematic.write_text(NETLIST)
    simulated = tmp_path / "cells.spice"
    simulated.write_text(EXTRACTED)
    voltages = {"xdut.xch_a.vxp": 0.2, "xdut.xch_a.x80.rb": 0.3, "xdut.xgate.a_1_2": 0.7}
    result = floating_nodes(voltages, VDD, 0.05, [schematic], [simulated])
    assert result == [("xdut.xch_a.vxp", 0.2)]

    # The schematic alone does not know the extraction's instances
    with pytest.raises(WaveformError):
        floating_nodes(voltages, VDD, 0.05, [schematic])


def test_floating_nodes_refuse_an_unknown_instance(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(WaveformError):
        own_net("xdut.xch_c.vxp", subcircuits([path]))


def test_main_needs_the_supply(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sample40"]) == 2


def test_main_fails_on_a_missing_waveform(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.35")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sample40"]) == 1
    assert post.main(["post", "nobench"]) == 2


@pytest.mark.parametrize("worse_first", [True, False])
def test_wake_takes_the_worst_valid_error_over_cases(capsys, worse_first):
    time = np.linspace(0, 2.8e-6, 280001)
    held = {"good": [0.3] * 28, "bad": [0.3] * 14 + [0.2991] + [0.3] * 13}
    first, second = ("bad", "good") if worse_first else ("good", "bad")
    a = sampled(time, held[first] + held[second], 0.0)
    b = sampled(time, [0.3] * 56, 25e-9)
    valid = np.where((np.mod(time, 1.4e-6) > 690e-9), VDD, 0.0)
    enable = np.where(np.mod(time, 1.4e-6) > 20e-9, VDD, 0.0)
    waves = {"time": time, "en": enable, "valid": valid, "clk": sample_clock(time),
             "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2],
             "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2]}
    cases = (("first", 0.0, 1.39e-6, "en", ("a", "b")),
             ("second", 1.4e-6, 2.79e-6, "en", ("a", "b")))
    post.wake(waves, VDD, cases)
    result = figures(capsys)
    assert result["valid_error_pct"] == pytest.approx(0.3, abs=1e-6)
    assert "time_ns" not in result


def interleaved_tone(time, valid_at, mismatch):
    """Both channels sampling a coherent 15/64 tone with an offset mismatch."""
    count = 90
    tone = 0.4 * np.sin(2 * np.pi * 15 / 64 * np.arange(2 * count) + 0.3)
    a = sampled(time, tone[0::2] + mismatch, 0.0)
    b = sampled(time, tone[1::2] - mismatch, 25e-9)
    flat = np.ones_like(time)
    return {"time": time, "clk": sample_clock(time), "valid": np.where(time > valid_at, VDD, 0.0),
            "vouta": a[0], "phi1e_a": a[1], "phi2_a": a[2], "phi1_a": a[1],
            "voutb": b[0], "phi1e_b": b[1], "phi2_b": b[2], "phi1_b": b[1],
            "isupply": 1e-3 * flat, "cma": 0.6 * flat, "cmb": 0.61 * flat,
            "vr": 0.33 * flat, "vg_a": 0.25 * flat, "vg_b": 0.25 * flat}


@pytest.mark.parametrize("valid_at, first_is_a", [(290e-9, 1.0), (320e-9, 0.0)])
def test_sample40_figures_of_a_known_record(capsys, valid_at, first_is_a):
    time = np.linspace(0, 4.5e-6, 450001)
    post.sample40(interleaved_tone(time, valid_at, 0.002), VDD)
    result = figures(capsys)
    assert result["sndr_db"] == pytest.approx(10 * np.log10(0.4**2 / 2 / 0.002**2), abs=0.05)
    assert result["first_valid_is_a"] == first_is_a
    assert result["power_mw"] == pytest.approx(1.35, rel=1e-6)
    assert result["hold_cm_error_mv"] == pytest.approx(1e3 * (VDD / 2 - 0.6), abs=1e-6)
    assert result["extra_phi1_a"] == 0 and result["extra_phi1_b"] == 0


def write_waves(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


POWERDOWN_CASES = (("first", 1.0e-6, 1.2e-6), ("second", 2.4e-6, 2.6e-6))


def powerdown_files(folder, currents, floating_in, run_b=True):
    """Two power-downs with the channels running before each."""
    time = np.linspace(0, 2.6e-6, 2601)
    current = np.where(time < 1.3e-6, currents[0], currents[1])
    running = ((time > 0.2e-6) & (time < 0.4e-6)) | ((time > 1.5e-6) & (time < 1.8e-6))
    vx = np.where((time > 1.3e-6) == (floating_in == "second"), 0.2, 0.0)
    write_waves(folder / "powerdown.dat", {"time": time, "isupply": current})
    write_waves(folder / "nodes.dat", {
        "time": time, "xdut.run_a": np.where(running, VDD, 0.0),
        "xdut.run_b": np.where(running & run_b, VDD, 0.0),
        "xdut.xch_a.vxp": vx, "outap": np.zeros_like(time)})
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST)
    return [netlist]


@pytest.mark.parametrize("worse", ["first", "second"])
def test_powerdown_reports_the_worse_case(capsys, tmp_path, worse):
    currents = (2e-6, 0.5e-6) if worse == "first" else (0.5e-6, 2e-6)
    files = powerdown_files(tmp_path, currents, worse)
    post.powerdown(tmp_path, VDD, POWERDOWN_CASES, files)
    result = figures(capsys)
    assert result["current_ua"] == pytest.approx(2.0, rel=1e-6)
    assert result[f"{worse}_current_ua"] == pytest.approx(2.0, rel=1e-6)
    assert result["floating_nodes"] == 1
    assert result[f"{worse}_floating_nodes"] == 1


def test_powerdown_needs_both_channels_running(tmp_path):
    files = powerdown_files(tmp_path, (1e-6, 1e-6), "first", run_b=False)
    with pytest.raises(WaveformError):
        post.powerdown(tmp_path, VDD, POWERDOWN_CASES, files)


def test_powerdown_fails_without_the_node_list(tmp_path):
    files = powerdown_files(tmp_path, (1e-6, 1e-6), "first")
    (tmp_path / "nodes.dat").unlink()
    with pytest.raises(WaveformError):
        post.powerdown(tmp_path, VDD, POWERDOWN_CASES, files)


def test_powerdown_cases_follow_the_deck():
    deck = (Path(__file__).parents[1] / "benches" / "powerdown.sp").read_text()
    points = re.search(r"^Ven en_src 0 PWL\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    times = [float(value.rstrip("nu")) * (1e-9 if value.endswith("n") else 1e-6 if value.endswith("u") else 1)
             for value in points[0::2]]
    levels = points[1::2]
    falls = [times[index - 1] for index in range(1, len(times)) if levels[index - 1] != "0" and levels[index] == "0"]
    rises = [times[index - 1] for index in range(1, len(times)) if levels[index - 1] == "0" and levels[index] != "0"]
    stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.MULTILINE).group(1)) * 1e-6
    assert len(falls) == len(post.POWERDOWN_CASES)
    for (label, start, end), fall in zip(post.POWERDOWN_CASES, falls):
        later_rises = [rise for rise in rises if rise > fall]
        assert fall < start < end
        assert end == pytest.approx(later_rises[0] if later_rises else stop, abs=1e-12), label
        assert round(end / 20e-9) * 20e-9 == pytest.approx(end, abs=1e-12), label


NESTED = """\
* test cells, channels one level down
.subckt biaxial_sampler vdd vss inp inn clk en speed outap outan outbp outbn valid
Xcore vdd vss inp inn clk outap outan sampler_core
.ends
.subckt sampler_core vdd vss inp inn clk outap outan
Xch_a vdd vss inp inn outap outan vr vg ib_a phi1_a phi1e_a phi2_a s1_a run_a sh_channel
Xclkbuf clk vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4
.ends
.subckt sh_channel vdd vss inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run
Xs1 vxp s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
"""


def test_floating_nodes_walk_every_level_of_the_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NESTED)
    voltages = {"xdut.xcore.xch_a.vxp": 0.2, "xdut.xcore.vr": 0.3, "xdut.xcore.xclkbuf.a_1_2#": 0.7,
                "xdut.xcore.xch_a.xs1.internal": 0.6}
    result = floating_nodes(voltages, VDD, 0.05, [path])
    assert result == [("xdut.xcore.vr", 0.3), ("xdut.xcore.xch_a.vxp", 0.2)]
    with pytest.raises(WaveformError):
        own_net("xdut.xcore.xch_c.vxp", subcircuits([path]))
