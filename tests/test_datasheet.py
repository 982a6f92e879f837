import shutil
from pathlib import Path

import pytest

from sampler import datasheet
from sampler.runlog import LogError, figures

CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = "signoff/demo.toml"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The demo project and a sign-off build of it, as signoff lays one out."""
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    logs = root / "logs"
    spec = root / "build" / "spec"
    runs = {
        "tone/tt": {"run.log": "tone.run.log", "post.log": "tone.post.log"},
        "tone/ss_cold": {"run.log": "tone.run.log", "post.log": "tone.post.log"},
        "dc/tt": {"run.log": "dc.run.log"},
        "dc/tt_sample_1": {"run.log": "dc.run.log"},
        "dc/tt_sample_2": {"run.log": "dc.run.log"},
        "logic/tt": {"command.log": "logic.command.log"},
    }
    for folder, files in runs.items():
        (spec / folder).mkdir(parents=True)
        for name, source in files.items():
            shutil.copy(logs / source, spec / folder / name)
    post = spec / "tone" / "ss_cold" / "post.log"
    post.write_text(post.read_text().replace("70.9467", "55.0102"))
    sample = spec / "dc" / "tt_sample_2" / "run.log"
    sample.write_text(sample.read_text().replace("4.21e+01", "4.41e+01"))
    shutil.copy(logs / "table.md", spec / "table.md")
    monkeypatch.chdir(root)
    return root


def render():
    return datasheet.render(CONFIG, "build")


def table_row(text, figure):
    return next(line for line in text.splitlines() if line.startswith(f"| {figure} |"))


def test_post_figures_are_read_at_every_corner(project):
    text = render()
    assert table_row(text, "sndr_db") == "| sndr_db | 70.9467 | 55.0102 | extracted bias; schematic amp |"
    assert table_row(text, "time_ns") == "| time_ns | inf | inf | extracted bias; schematic amp |"
    assert "| Figure | tt | ss_cold | Netlist |" in text


def test_measure_and_command_figures_are_read(project):
    text = render()
    assert "| rise_t | tt | 2 | 1.6981e-09 |" in text
    assert table_row(text, "gain_db") == "| gain_db | 4.21e+01 | schematic |"
    assert "| gain_db | tt | 2 | 43.1 | 1.41 | 42.1 | 44.1 | schematic |" in text
    assert table_row(text, "mismatches") == "| mismatches | 0 | none |"


def test_rows_carry_the_netlist_of_their_bench(project):
    text = render()
    assert "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |" in text
    assert table_row(text, "sndr").endswith("| met on the schematic | extracted bias; schematic amp |")
    assert table_row(text, r"Gain of amp \| at 1 kHz").endswith("| schematic |")
    assert table_row(text, "model_sndr").endswith("| not measured | none |")
    assert "Extracted cells in this run: bias." in text


def test_benches_that_did_not_run_are_named(project):
    assert "Not run by this sign-off: spare." in render()


def test_netlists_follow_the_layout_key(project):
    config = datasheet.load_config(CONFIG, ".")
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert datasheet.bench_netlist(benches["spare"], config, ".") == "extracted"
    assert datasheet.bench_netlist(benches["dc"], config, ".") == "schematic"
    del config["cell"]
    assert datasheet.bench_netlist(benches["tone"], config, ".") == "schematic"


def test_kit_cells_from_their_layouts_need_no_netlist_file(project):
    config = datasheet.load_config(CONFIG, ".")
    config["cell"].append({"name": "sky130_fd_sc_hd__inv_1", "parasitics": "c"})
    kinds = datasheet.cell_netlists(config)
    assert kinds["sky130_fd_sc_hd__inv_1"] == "extracted"
    assert kinds["amp"] == "schematic"
    files = [path.name for path in datasheet.schematic_files(config, ".")]
    assert files == ["amp.spice", "bias.spice"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert datasheet.bench_netlist(benches["dc"], config, ".") == "schematic"


def test_main_writes_the_datasheet(project, capsys):
    assert datasheet.main(["datasheet", CONFIG, "build", "out.md"]) == 0
    assert (project / "out.md").read_text() == render()


def spoil_missing_post(spec):
    (spec / "tone" / "ss_cold" / "post.log").unlink()


def spoil_empty_post(spec):
    (spec / "tone" / "tt" / "post.log").write_text("Traceback (most recent call last):\n")


def spoil_garbled_figure(spec):
    with open(spec / "dc" / "tt" / "run.log", "a") as log:
        log.write("final_v = 9.99e-01x\n")


def spoil_failed_measure(spec):
    with open(spec / "dc" / "tt_sample_1" / "run.log", "a") as log:
        log.write("Error: measure  rise_t  when(WHEN) : out of interval\n")


def spoil_no_figures(spec):
    (spec / "dc" / "tt" / "run.log").write_text((spec / "tone" / "tt" / "run.log").read_text())


def spoil_no_command_log(spec):
    (spec / "logic" / "tt" / "command.log").unlink()


def spoil_unknown_bench(spec):
    (spec / "other" / "tt").mkdir(parents=True)


def spoil_empty_bench(spec):
    shutil.rmtree(spec / "dc")
    (spec / "dc").mkdir()


def spoil_table(spec):
    (spec / "table.md").unlink()


def spoil_table_row(spec):
    with open(spec / "table.md", "a") as table:
        table.write("| a row that the configuration lacks | at most 1 | 0 | | tt | 0 | 0 | met |\n")


@pytest.mark.parametrize("spoil", [
    spoil_missing_post, spoil_empty_post, spoil_garbled_figure, spoil_failed_measure, spoil_no_figures,
    spoil_no_command_log, spoil_unknown_bench, spoil_empty_bench, spoil_table, spoil_table_row,
])
def test_an_incomplete_run_fails(project, capsys, spoil):
    spoil(project / "build" / "spec")
    with pytest.raises(datasheet.DatasheetError):
        render()
    assert datasheet.main(["datasheet", CONFIG, "build", "out.md"]) == 1
    assert "datasheet: " in capsys.readouterr().err
    assert not (project / "out.md").exists()


def test_a_missing_netlist_file_fails(project):
    (project / "cells" / "top.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        render()


# Log lines

def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_figure_lines_of_ngspice_and_scripts(tmp_path):
    path = log(tmp_path, "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "rise_t              =  1.698103e-09",
        "final_v             =  9.994238e-01 from=  8.000000e-09 to=  9.009549e-09",
        "Stack = 0 bytes.",
        "Total analysis time (seconds) = 0.00194788",
        "gain = 4.0e+01,0.0e+00",
        "ah = 41.2",
        "ah = 41.9",
        "margin_ns = -inf",
    ]))
    assert figures(path) == {"rise_t": ["1.698103e-09"], "final_v": ["9.994238e-01"], "gain": ["4.0e+01"],
                             "ah": ["41.2", "41.9"], "margin_ns": ["-inf"]}


@pytest.mark.parametrize("line", [
    "sndr_db = nan",
    "hold_gain_db = $r_gain_hold",
    "rise_t = failed",
    " meas tran never when v(c)=2 rise=1 failed!",
    "Error: measure  never  when(WHEN) : out of interval",
    "    final = measure.held_at(time, vout, instants[-1], time[-1])",
])
def test_unreadable_figure_lines_fail(tmp_path, line):
    with pytest.raises(LogError):
        figures(log(tmp_path, f"ok = 1\n{line}\n"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(LogError):
        figures(tmp_path / "run.log")
