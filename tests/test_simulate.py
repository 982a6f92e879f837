import os
import shutil
import stat
from pathlib import Path

import pytest

from sampler import simulate

CASE = Path(__file__).parent / "cases" / "datasheet"
SPEC = "build/signoff/demo.sim.tone/spec"
RUNS_IN = f"Not a sign-off. Schematic of amp and bias; runs in {SPEC}"

# What signoff sim printed in each case, from real runs of a small deck
MET = ["tone tt: sndr_db=70.947, power_mw=2.7334", "row sndr, met on the schematic: 70.9467 dB (at least 48) at tt", RUNS_IN]
MISSED = ["tone tt: sndr_db=70.947, hold_cm_error_mv=83.783",
          "row sndr, met on the schematic: 70.9467 dB (at least 48) at tt",
          "row hold_common_mode, missed on the schematic: 83.7827 mV (at most 25) at tt", RUNS_IN]
NGSPICE = ["tone tt: ngspice: Error: unknown parameter (badparam): r2 mid 0 1k badparam, Simulation interrupted due to error! "
           f"and 1 more; see {SPEC}/tone/tt/run.log",
           "row sndr, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: unknown parameter (badparam)", RUNS_IN]
POST = [f"tone tt: the post of bench tone exited with 3: extra = 1; see {SPEC}/tone/tt/post.log",
        "row sndr, not measured: 1 of 1 runs gave no value: at tt, the post of bench tone exited with 3", RUNS_IN]
GARBLED = ["tone tt: sndr_db=70.947, extra=none", "row sndr, met on the schematic: 70.9467 dB (at least 48) at tt", RUNS_IN]


@pytest.mark.parametrize("lines, code, missed, failed", [
    (MET, 0, 0, False),
    (MISSED, 1, 1, False),
    (NGSPICE, 1, 0, True),
    (POST, 1, 0, True),
    (GARBLED, 0, 0, True),
    (MET, 1, 0, True),
    (MISSED, 2, 1, True),
    (MISSED, -9, 1, True),
    (["SIGNOFF ERROR: the [[spec]] row 'x' has min above max"], 2, 0, True),
    (MISSED[1:], 1, 1, True),
    (MISSED[:-1], 1, 1, True),
])
def test_a_missed_row_is_told_from_a_failed_run(lines, code, missed, failed):
    rows, problems, _ = simulate.read_output(lines, code, "tone", "tt")
    assert len(rows) == missed
    assert bool(problems) == failed


def test_the_run_folder_is_read_from_the_output():
    _, _, spec = simulate.read_output(MET, 0, "tone", "tt")
    assert spec == Path(SPEC)


def test_a_summary_cut_short_is_still_read():
    lines = ["tone tt: " + ", ".join(f"figure{number}=1" for number in range(30)) + " and 4 more", *MET[1:]]
    assert simulate.read_output(lines, 0, "tone", "tt")[1] == []


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The demo project with a stand-in signoff that prints a canned output."""
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    run = root / SPEC / "tone" / "tt"
    run.mkdir(parents=True)
    shutil.copy(root / "logs" / "tone.run.log", run / "run.log")
    shutil.copy(root / "logs" / "tone.post.log", run / "post.log")
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\ncat "$CANNED_OUTPUT"\nexit "$CANNED_CODE"\n')
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(root)
    return root


def canned(monkeypatch, root, lines, code):
    path = root / "canned.txt"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("CANNED_OUTPUT", str(path))
    monkeypatch.setenv("CANNED_CODE", str(code))


def test_main_passes_with_a_missed_row_and_names_it(project, monkeypatch, capsys):
    canned(monkeypatch, project, MISSED, 1)
    assert simulate.main(["simulate", "signoff/demo.toml", "tone", "tt"]) == 0
    out = capsys.readouterr().out
    assert "MISSED row hold_common_mode: 83.7827 mV (at most 25) at tt" in out
    assert "  sndr_db = 70.9467" in out
    assert "Missed rows: 1." in out


def test_main_fails_on_a_failed_run(project, monkeypatch, capsys):
    canned(monkeypatch, project, NGSPICE, 1)
    assert simulate.main(["simulate", "signoff/demo.toml", "tone", "tt"]) == 1
    assert "FAILED: the run failed: ngspice" in capsys.readouterr().out


def test_main_fails_without_the_post_log(project, monkeypatch, capsys):
    canned(monkeypatch, project, MET, 0)
    (project / SPEC / "tone" / "tt" / "post.log").unlink()
    assert simulate.main(["simulate", "signoff/demo.toml", "tone", "tt"]) == 1
    assert "post.log: no such log" in capsys.readouterr().out


def test_main_fails_on_a_garbled_post_log(project, monkeypatch, capsys):
    canned(monkeypatch, project, MET, 0)
    with open(project / SPEC / "tone" / "tt" / "post.log", "a") as log:
        log.write("skew_ps = -0.02x\n")
    assert simulate.main(["simulate", "signoff/demo.toml", "tone", "tt"]) == 1


def test_main_refuses_an_unknown_bench(project):
    assert simulate.main(["simulate", "signoff/demo.toml", "nobench", "tt"]) == 2
