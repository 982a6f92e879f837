import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "crossed", Path(__file__).parent.parent / "runs" / "crossed" / "crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)


@pytest.mark.parametrize("value, low, high, expected", [
    (12.0, 12.0, None, True), (11.99, 12.0, None, False),
    (0.0, None, 0.0, True), (1.0, None, 0.0, False),
    (1.0, 1.0, 1.0, True), (3.0, 1.0, 1.0, False),
])
def test_own_checks_hold_their_bounds(value, low, high, expected):
    assert crossed.judge(value, low, high) is expected


@pytest.mark.parametrize("values", [[61.6, 75.0], [75.0, 61.6]])
def test_worst_of_a_minimum_is_the_smallest_in_either_order(values):
    assert crossed.worst(values, 60, None) == 61.6
    assert crossed.worst(values, None, 100) == 75.0


def run_folder(tmp_path, monkeypatch, printed, console):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    folder = tmp_path / "phases.ff_cold" / "spec" / "phases" / "ff_cold"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(printed + "Total analysis time (seconds) = 12.5\n")
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "phases.ff_cold.log").write_text(console)


PHASES = "".join(f"{name} = {value}\n" for name, value in [
    ("nonoverlap_rise_ps", 250), ("nonoverlap_early_ps", 240), ("nonoverlap_fall_ps", 252),
    ("phi1e_lead_ps", 233), ("sample_delay_ps", 1500), ("track_ns", 12.1), ("reset_ns", 11.9),
    ("idle_edges", 0), ("idle_internal_edges", 0)])


def test_a_figure_out_of_its_own_bound_is_missed(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, PHASES, "phases ff_cold: ...\n")
    cells, analysis, missed = crossed.evaluate("phases", "ff_cold", {}, {"exit": 0})
    assert cells["reset_ns"] == (11.9, "missed") and cells["track_ns"] == (12.1, "met")
    assert missed and analysis == 12.5


def test_a_run_without_a_figure_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, PHASES.replace("track_ns", "other_ns"), "")
    with pytest.raises(crossed.RunError):
        crossed.evaluate("phases", "ff_cold", {}, {"exit": 0})


def test_a_crashed_run_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, PHASES, "")
    with pytest.raises(crossed.RunError):
        crossed.evaluate("phases", "ff_cold", {}, {"exit": 2})
