import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "sweeps", Path(__file__).parent.parent / "runs" / "sweeps" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)

OFFSET = {"name": "offset", "deck": "benches/offset.sp", "post": "python3 -m sampler.post offset"}


def offset_runs(root, differences):
    for index, value in enumerate(differences, start=1):
        folder = root / "spec" / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Total analysis time (seconds) = 20.1\n")
        (folder / "post.log").write_text(f"difference_mv = {value}\nheld_a_mv = 1.0\n")
    return root


# statistics

def test_spread_is_mean_and_sample_sigma():
    found = sweeps.spread([1.0, 2.0, 3.0, 6.0])
    sigma = math.sqrt(((1 - 3) ** 2 + 1 + 0 + 9) / 3)
    assert found["mean"] == 3.0
    assert found["sigma"] == pytest.approx(sigma)
    assert found["mean_plus_3sigma"] == pytest.approx(3 + 3 * sigma)
    assert found["mean_minus_3sigma"] == pytest.approx(3 - 3 * sigma)
    with pytest.raises(sweeps.SweepError):
        sweeps.spread([1.0])


@pytest.mark.parametrize("values", [{"a": -4.0, "b": 3.0}, {"b": 3.0, "a": -4.0}])
def test_worst_sample_is_farthest_from_zero_in_either_order(values):
    assert sweeps.worst_sample(values) == ("a", -4.0)
    assert sweeps.worst_sample({"a": 4.0, "b": -3.0}) == ("a", 4.0)


def test_histogram_counts_every_value_once():
    bins = sweeps.histogram([0.0, 0.1, 0.5, 0.99, 1.0], bins=2)
    assert bins == [(0.0, 0.5, 2), (0.5, 1.0, 3)]
    assert sum(count for *_, count in sweeps.histogram([-3.0, 1.0, 2.0, 2.0])) == 4
    with pytest.raises(sweeps.SweepError):
        sweeps.histogram([])


def test_one_value_refuses_missing_repeated_or_not_finite():
    assert sweeps.one_value({"x": ["1.5"]}, "x", "r") == 1.5
    for figures in ({}, {"x": ["1", "2"]}, {"x": ["nan"]}):
        with pytest.raises(sweeps.SweepError):
            sweeps.one_value(figures, "x", "r")


# offset sweep

def test_offset_summary_from_printed_differences(tmp_path):
    offset_runs(tmp_path, [1.0, -2.0, 0.5, 0.5])
    summary, bins = sweeps.offset_summary(tmp_path)
    assert summary["samples"] == 4
    assert summary["mean"] == 0.0
    assert summary["worst"] == -2.0 and summary["worst_run"] == "tt_sample_2"
    assert summary["mean_plus_3sigma"] == pytest.approx(3 * math.sqrt(5.5 / 3))
    assert sum(count for *_, count in bins) == 4


def test_offset_summary_fails_on_a_run_without_its_figure(tmp_path):
    offset_runs(tmp_path, [1.0, -2.0])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "post.log").write_text("held_a_mv = 1.0\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.offset_summary(tmp_path)


def test_offset_summary_fails_without_runs(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.offset_summary(tmp_path)


# schematic sweep

def test_benches_with_rows_less_the_cornerless_ones_samples_last():
    config = {
        "bench": [{"name": "offset"}, {"name": "loop"}, {"name": "model"}, {"name": "logic", "no_corners": "x"},
                  {"name": "phases"}],
        "spec": [{"name": "a", "figure": "offset.d", "samples": 30}, {"name": "b", "figure": "loop.g"},
                 {"name": "c", "figure": "model.s", "samples": 10}, {"name": "d", "figure": "logic.m"}],
    }
    assert sweeps.schematic_benches(config) == ["loop", "model", "offset"]


def test_row_verdicts_as_signoff_printed_them(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("loop tt: hold_gain_db=45\n"
                   "row hold_gain, missed on the schematic: 41.6 dB (at least 60) at ff_hot\n"
                   "row ota_stability, met on the schematic: 62.9 deg (at least 60) at ff_hot\n")
    verdicts = sweeps.row_verdicts(log)
    assert verdicts["hold_gain"][0] == "missed on the schematic"
    assert verdicts["ota_stability"][0] == "met on the schematic"


def test_figure_rows_group_samples_by_corner():
    runs = {"ss_cold": {"x": ["2"]}, "tt": {"x": ["1"]},
            "tt_sample_1": {"x": ["1"]}, "tt_sample_2": {"x": ["3"]}}
    rows = sweeps.figure_rows(runs, ["tt", "ss_cold"])
    assert rows[0] == ["tt", "plain", "x", 1, "1", "", "1", "1"]
    assert rows[1][:4] == ["tt", "samples", "x", 2]
    assert rows[1][4:] == ["2", sweeps.number(math.sqrt(2)), "1", "3"]
    assert rows[2][0] == "ss_cold"


def test_own_corners_of_a_row():
    config = {"corner": [{"name": "ss_cold", "process": "ss"}, {"name": "tt", "process": "tt"}]}
    assert sweeps.own_corners(config, {"corners": ["ss_cold"]}) == ["ss_cold"]
    assert sweeps.own_corners(config, {"samples": 30}) == ["tt"]
    assert sweeps.own_corners(config, {}) == ["ss_cold", "tt"]


def test_outside_a_limit_on_either_side():
    assert sweeps.outside({"max": 3.5}, 4.18)
    assert not sweeps.outside({"max": 3.5}, 3.5)
    assert sweeps.outside({"min": 48}, 47.9)
    assert not sweeps.outside({"min": 48}, 55.0)
    assert sweeps.outside({"min": -1.5, "max": 1.5}, -1.6)
    assert sweeps.limit_text({"min": -1.5, "max": 1.5}) == "at least -1.5, at most 1.5"


def test_a_stopped_sweep_counts_its_unfinished_runs(tmp_path):
    offset_runs(tmp_path, [1.0, -2.0, 0.5])
    (tmp_path / "spec" / "offset" / "tt_sample_3" / "post.log").unlink()
    finished, unfinished = sweeps.finished_runs(tmp_path, OFFSET)
    assert sorted(finished) == ["tt_sample_1", "tt_sample_2"]
    assert finished["tt_sample_2"]["difference_mv"] == ["-2.0"]
    assert unfinished == ["tt_sample_3"]
    with pytest.raises(sweeps.SweepError):
        sweeps.finished_runs(tmp_path / "none", OFFSET)


def test_sweep_runs_of_a_bench_take_its_corner_reruns():
    record = {"wake": {}, "wake.ss_cold": {}, "wake_ramp": {}}
    assert sweeps.sweep_runs(record, "wake") == ["wake", "wake.ss_cold"]
    assert sweeps.sweep_runs(record, "wake_ramp") == ["wake_ramp"]
