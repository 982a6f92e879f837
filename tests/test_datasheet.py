import re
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
    assert table_row(text, "sndr_db") == "| sndr_db | 70.9467 | 55.0102 |"
    assert table_row(text, "time_ns") == "| time_ns | inf | inf |"
    assert "| Figure | tt | ss_cold |" in text
    assert "From `benches/tone.sp`. Netlist: extracted bias; schematic amp." in text


def test_measure_and_command_figures_are_read(project):
    text = render()
    assert "| rise_t | tt | 2 | 1.6981e-09 |" in text
    assert table_row(text, "gain_db") == "| gain_db | 4.21e+01 |"
    assert "| gain_db | tt | 2 | 43.1 | 1.41 | 42.1 | 44.1 |" in text
    assert table_row(text, "mismatches") == "| mismatches | 0 |"


def test_rows_stand_in_the_column_of_their_netlist(project):
    text = render()
    assert "| Row | Limit | Schematic | Extracted channel | Model | Status |" in text
    assert table_row(text, "sndr") == "| sndr | at least 48 dB | not run | 70.947 at tt | n/a | met on the extracted channel |"
    assert table_row(text, r"Gain of amp \| at 1 kHz") == (
        r"| Gain of amp \| at 1 kHz | at least 40 dB | 42.1 at tt | n/a | n/a | met on the schematic |")
    assert table_row(text, "model_sndr") == "| model_sndr | at least 48 dB | not run | n/a | not measured | not measured |"
    assert "Extracted cells in this run: bias." in text
    assert "the schematic column reads \"not run\"" in text
    assert "the rows model_sndr are judged on the Python model" in text


def sweep(project, bench, rows):
    spec = project / "build" / "sweeps" / bench / "spec"
    spec.mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    spec.joinpath("table.md").write_text("\n".join(lines + rows) + "\n")


def test_the_schematic_sweep_fills_its_column(project):
    sweep(project, "tone", ["| sndr | at least 48 | 66.2 | dB | ss_cold | 66.2 | 69.0 | met on the schematic |"])
    text = datasheet.render(CONFIG, "build", schematic="build/sweeps")
    assert table_row(text, "sndr").startswith("| sndr | at least 48 dB | 66.2 at ss_cold | 70.947 at tt | n/a |")
    assert table_row(text, r"Gain of amp \| at 1 kHz").startswith(r"| Gain of amp \| at 1 kHz | at least 40 dB | 42.1 at tt |")
    assert table_row(text, "model_sndr").startswith("| model_sndr | at least 48 dB | not run |")
    assert "comes from the sweep in build/sweeps (`make sweep-schematic`)," in text
    assert "not run\" wherever" not in text


def test_a_sweep_row_that_was_not_measured_says_so(project):
    sweep(project, "tone", ["| sndr | at least 48 |  | dB |  |  |  | not measured |"])
    text = datasheet.render(CONFIG, "build", schematic="build/sweeps")
    assert table_row(text, "sndr").startswith("| sndr | at least 48 dB | not measured | 70.947 at tt |")


def test_a_sweep_stopped_before_its_table_says_so(project):
    (project / "build" / "sweeps" / "tone" / "spec").mkdir(parents=True)
    text = datasheet.render(CONFIG, "build", schematic="build/sweeps")
    assert table_row(text, "sndr").startswith("| sndr | at least 48 dB | sweep not finished | 70.947 at tt |")


@pytest.mark.parametrize("table", ["| Row | Worst |\n|---|---|\n", "| Row | Limit | Worst | Unit | Where | Least "
                                   "| Greatest | Status |\n|---|\n| other | at least 1 | 2 | | tt | 2 | 2 | met |\n"])
def test_a_broken_sweep_fails(project, table):
    spec = project / "build" / "sweeps" / "tone" / "spec"
    spec.mkdir(parents=True)
    if table is not None:
        spec.joinpath("table.md").write_text(table)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render(CONFIG, "build", schematic="build/sweeps")


def test_two_sided_rows_give_both_ends():
    entry = {"about": "offset", "limit": "at least -1.5, at most 1.5", "worst": "12.4", "unit": "mV",
             "where": "tt, 3sigma of 30 samples", "least": "-11.8", "greatest": "12.4", "status": "missed"}
    assert datasheet.figure_text(entry) == "-11.8 to 12.4 at tt, 3sigma of 30 samples"
    assert datasheet.where_corner(entry) == "tt"


def test_benches_that_did_not_run_are_named(project):
    assert "Not run by this sign-off: model, spare." in render()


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


# Front matter

def test_front_matter_takes_its_figures_from_the_run(project):
    front = project / "front.md"
    front.write_text("# Demo\n\nSNDR {{tone/ss_cold:sndr_db|.1f}} dB and {{ dc/tt:final_v }} V in {{run}}.\n")
    text = datasheet.render(CONFIG, "build", run="the run of abc1234", front="front.md")
    assert text.startswith("# Demo\n\nSNDR 55.0 dB and 9.994238e-01 V in the run of abc1234.\n\n## Rows")


@pytest.mark.parametrize("key", ["tone/tt:none", "tone/ff_hot:sndr_db", "nobench/tt:sndr_db", "tone:sndr_db",
                                 "dc/tt_sample_1:rise_t|.q"])
def test_a_front_figure_that_the_run_lacks_fails(project, key):
    (project / "front.md").write_text(f"# Demo {{{{{key}}}}}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render(CONFIG, "build", front="front.md")


def test_a_missing_front_matter_fails(project):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render(CONFIG, "build", front="front.md")


# Worst picks

def model_runs(values):
    return {f"ff_hot_sample_{index}": {"sndr_db": [str(value)]} for index, value in enumerate(values, start=1)}


@pytest.mark.parametrize("values, lowest, expected", [
    ([41.2, 34.8, 39.9], True, "ff_hot_sample_2"),
    ([34.8, 41.2, 39.9], True, "ff_hot_sample_1"),
    ([41.2, 34.8, 39.9], False, "ff_hot_sample_1"),
    ([34.8, 39.9, 41.2], False, "ff_hot_sample_3"),
])
def test_worst_sample_in_both_orders(values, lowest, expected):
    runs = model_runs(values) | {"tt_sample_1": {"sndr_db": ["10.0"]}, "ff_hot": {"sndr_db": ["1.0"]}}
    assert datasheet.worst_run(runs, "ff_hot", "sndr_db", lowest) == expected


def test_worst_sample_needs_one_value_in_each_sample():
    runs = model_runs([41.2, 34.8])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_run(runs, "ss_cold", "sndr_db", True)
    runs["ff_hot_sample_2"] = {"sfdr_db": ["30.0"]}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_run(runs, "ff_hot", "sndr_db", True)


def test_sample_values_come_in_sample_order():
    runs = {f"tt_sample_{index}": {"difference_mv": [str(index / 10)]} for index in (10, 2, 1, 11)}
    assert datasheet.sample_values(runs, "tt", "difference_mv") == [0.1, 0.2, 1.0, 1.1]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_values(runs, "ff_hot", "difference_mv")


@pytest.mark.parametrize("names, expected", [
    (["x__ff_100C_1v65.lib", "x__ff_n40C_1v56.lib", "x__ff_100C_1v95.lib"], "x__ff_100C_1v65.lib"),
    (["x__ff_100C_1v95.lib", "x__ff_n40C_1v56.lib", "x__ff_100C_1v65.lib"], "x__ff_100C_1v65.lib"),
    (["x__ff_n40C_1v56.lib", "x__ff_100C_1v95.lib", "x__ss_100C_1v40.lib"], "x__ff_100C_1v95.lib"),
    (["x__ff_n40C_1v56.lib", "x__ff_n40C_1v76.lib", "x__ff_n40C_1v95_ccsnoise.lib"], "x__ff_n40C_1v56.lib"),
])
def test_nearest_fast_view_by_temperature_then_supply(tmp_path, names, expected):
    for name in names:
        (tmp_path / name).write_text("")
    assert datasheet.nearest_view(tmp_path, "x__", "ff", 70, 1.45).name == expected


def test_no_fast_view_fails(tmp_path):
    (tmp_path / "x__ss_100C_1v40.lib").write_text("")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.nearest_view(tmp_path, "x__", "ff", 70, 1.45)


# Leakage section

LEAKAGE = Path(__file__).parent / "cases" / "leakage"


def test_leakage_section_adds_the_flip_flops_to_the_measured_current(monkeypatch):
    monkeypatch.setattr(datasheet.leakage, "KIT_PREFIX", "demo__")
    monkeypatch.setattr(datasheet.leakage, "PHYSICAL_CELLS", ("demo__tapvpwrvgnd_1",))
    rows = {"pd": {"about": "pd", "limit": "at most 5", "worst": "3.9881", "unit": "uA", "where": "ff_hot",
                   "least": "3.9881", "greatest": "3.9881", "status": "met"}}
    config = {"corner": [{"name": "ff_hot", "process": "ff", "vdd": 1.45, "temp": 70}],
              "spec": [{"name": "pd", "figure": "powerdown.current_ua"}]}
    text = "\n".join(datasheet.leakage_section(LEAKAGE / "controller.v", LEAKAGE / "cells.lib", rows, config, "pd"))
    assert "holds 4 flip-flops" in text
    assert "| demo__dfrtp_1 | 3 | 12 | 10 |" in text
    assert "cells.lib (85 C, 1.5 V)" in text
    assert "draw 0.044 uA in their worst leakage state (0.0333 uA" in text
    assert "The powerdown bench measured 3.9881 uA" in text
    assert "the flip-flops bring it to 4.03 uA and the whole block to 4.07 uA" in text
    assert "whole routed block, with its gates and buffers, 0.0773 uA" in text


def test_leakage_section_fails_on_a_missing_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(datasheet.leakage, "KIT_PREFIX", "demo__")
    netlist = tmp_path / "controller.v"
    netlist.write_text((LEAKAGE / "controller.v").read_text().replace("demo__tapvpwrvgnd_1", "demo__fill_1"))
    rows = {"pd": {"about": "pd", "limit": "at most 5", "worst": "3.9", "unit": "uA", "where": "ff_hot",
                   "least": "3.9", "greatest": "3.9", "status": "met"}}
    config = {"corner": [{"name": "ff_hot", "process": "ff", "vdd": 1.45, "temp": 70}],
              "spec": [{"name": "pd", "figure": "powerdown.current_ua"}]}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.leakage_section(netlist, LEAKAGE / "cells.lib", rows, config, "pd")


# Plots

def plan_inputs(model_values):
    config = {"corner": [{"name": name, "vdd": vdd} for name, vdd in (("tt", 1.35), ("ss_cold", 1.25),
                                                                      ("ff_hot", 1.45))],
              "spec": [{"name": "sndr", "min": 48}, {"name": "offset_mismatch", "min": -1.5, "max": 1.5}]}

    def entry(where):
        return {"about": "", "limit": "", "worst": "1", "unit": "", "where": where, "least": "1", "greatest": "1",
                "status": "met"}

    rows = {"sndr": entry("ff_hot, 3sigma of 3 samples"), "function_typical": entry("tt"),
            "settling": entry("ss_cold"), "wake_up": entry("ss_cold"),
            "offset_mismatch": entry("tt, 3sigma of 3 samples")}
    runs = {
        "model": model_runs(model_values) | {"tt_sample_1": {"sndr_db": ["20.0"]}},
        "sample40": {"tt": {"sndr_db": ["68.8"]}},
        "settle": {"ss_cold": {"error_pct": ["0.0675"]}},
        "wake": {"ss_cold": {"en_time_ns": ["525.9"], "en_valid_ns": ["800.2"]}},
        "offset": {f"tt_sample_{index}": {"difference_mv": [str(value)]}
                   for index, value in ((1, -1.98), (2, 3.5), (3, 0.4))},
    }
    return config, rows, runs


@pytest.mark.parametrize("values, sample", [([41.2, 34.8, 39.9], 2), ([34.8, 41.2, 39.9], 1)])
def test_plots_come_from_each_row_worst_run(values, sample):
    config, rows, runs = plan_inputs(values)
    plots = {plot.name: plot for plot in datasheet.plot_plan(config, "build/x", rows, runs, "the run of abc1234")}
    assert list(plots) == ["model_spectrum_ff_hot.png", "sample40_tt.png", "settle_ss_cold.png", "wake_ss_cold.png",
                           "offset_tt.png", "sh_channel_layout.png"]
    spectrum = plots["model_spectrum_ff_hot.png"].caption
    assert f"ff_hot, mismatch sample {sample}," in spectrum
    assert f"spec/model/ff_hot_sample_{sample} in the run of abc1234" in spectrum
    assert "SNDR 34.8 dB" in spectrum
    assert plots["model_spectrum_ff_hot.png"].draw.keywords["title"].endswith(f"ff_hot sample {sample}")
    assert plots["model_spectrum_ff_hot.png"].draw.args == (Path("build/x/spec/model") / f"ff_hot_sample_{sample}", 34.8)
    assert plots["sample40_tt.png"].draw.args == (Path("build/x/spec/sample40/tt/sample40.dat"),)
    assert plots["settle_ss_cold.png"].draw.args == (Path("build/x/spec/settle/ss_cold/settle.dat"), 1.25)
    assert plots["wake_ss_cold.png"].draw.args[:2] == (Path("build/x/spec/wake/ss_cold/wake.dat"), 1.25)
    assert plots["offset_tt.png"].draw.args == ([-1.98, 3.5, 0.4], 1.5)
    assert "spec/settle/ss_cold in the run of abc1234" in plots["settle_ss_cold.png"].caption
    assert "526 ns after en and valid 800 ns" in plots["wake_ss_cold.png"].caption
    assert "over 3 mismatch samples at tt" in plots["offset_tt.png"].caption


def test_plots_need_every_bench():
    config, rows, runs = plan_inputs([41.2, 34.8])
    del runs["wake"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_plan(config, "build/x", rows, runs, "a run")


def test_the_front_matter_names_figures_of_configured_benches():
    root = Path(__file__).parent.parent
    config = datasheet.load_config("signoff/sampler.toml", root)
    corners = {corner["name"] for corner in config["corner"]}
    benches = {bench["name"] for bench in config["bench"]}
    keys = datasheet.PLACEHOLDER.findall((root / "doc" / "datasheet" / "front.md").read_text())
    assert "run" in keys
    for key in keys:
        if key == "run":
            continue
        bench, run, figure, style = re.fullmatch(r"(\w+)/(\w+):(\w+)(?:\|(.+))?", key).groups()
        assert bench in benches and run in corners, key
        if style:
            format(1.0, style)


def test_main_with_plots_needs_the_plotted_benches(project, capsys):
    assert datasheet.main(["datasheet", CONFIG, "build", "out.md", "--plots"]) == 1
    assert "did not run" in capsys.readouterr().err
    assert not (project / "out.md").exists()


def test_main_with_half_the_leakage_inputs_fails(project, capsys):
    assert datasheet.main(["datasheet", CONFIG, "build", "out.md", "--netlist", "controller.v"]) == 1
    assert "--liberty" in capsys.readouterr().err


SWEEPS = Path(__file__).parent / "cases" / "datasheet" / "sweeps"


def test_sweeps_section_takes_the_worst_corner_of_each_frequency():
    lines = datasheet.sweeps_section(SWEEPS, (-1.5, 1.5))
    text = "\n".join(lines)
    assert "| sigma | 3.883 |" in text
    assert "| mean minus 3sigma | -11.72 |" in text
    # ff_hot is worse in SNDR at 103 cycles, tt at 919; SFDR the other way round
    assert "| 103 | 1.006 | 38.00 | ff_hot | 45.00 | tt |" in text
    assert "| 919 | 8.975 | 39.50 | tt | 44.00 | tt |" in text
    assert "The row's limit is -1.5 to 1.5 mV." in text


@pytest.mark.parametrize("name, spoil", [
    ("offset300.csv", lambda text: text.replace("sigma,3.88288,mV\n", "")),
    ("offset300.csv", lambda text: text.split("\n", 1)[1]),
    ("sndr_scan.csv", lambda text: text.replace("samples", "plain")),
    ("sndr_scan.csv", lambda text: text.replace("41.0", "nan")),
])
def test_a_garbled_or_incomplete_sweep_fails(tmp_path, name, spoil):
    folder = tmp_path / "sweeps"
    shutil.copytree(SWEEPS, folder)
    path = folder / name
    path.write_text(spoil(path.read_text()))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sweeps_section(folder, (-1.5, 1.5))


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sweeps_section(tmp_path, (-1.5, 1.5))


# What a row's bench measures

def test_measured_words_follow_the_row(project):
    Path("measured.toml").write_text('gain = "the dc gain of amp | at 2 kHz."\n')
    text = datasheet.render(CONFIG, "build", measured="measured.toml")
    assert table_row(text, r"Gain of amp \| at 1 kHz (measured as: the dc gain of amp \| at 2 kHz)") == (
        r"| Gain of amp \| at 1 kHz (measured as: the dc gain of amp \| at 2 kHz) | at least 40 dB | 42.1 at tt "
        "| n/a | n/a | met on the schematic |")
    assert table_row(text, "sndr").startswith("| sndr | at least 48 dB |")


@pytest.mark.parametrize("words", ['nosuchrow = "anything"\n', 'gain = ""\n', 'gain = 3\n', 'gain = "open\n'])
def test_measured_words_must_name_a_row_and_say_something(project, words):
    Path("measured.toml").write_text(words)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render(CONFIG, "build", measured="measured.toml")


def test_missing_measured_words_fail(project):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.render(CONFIG, "build", measured="measured.toml")
