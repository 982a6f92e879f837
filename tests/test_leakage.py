import shutil
from pathlib import Path

import pytest

from sampler import leakage

CASE = Path(__file__).parent / "cases" / "leakage"
TAP = ("demo__tapvpwrvgnd_1",)


@pytest.fixture
def files(tmp_path):
    shutil.copy(CASE / "cells.lib", tmp_path)
    shutil.copy(CASE / "controller.v", tmp_path)
    return tmp_path


def estimate(folder):
    library = leakage.read_liberty(folder / "cells.lib")
    return leakage.flip_flop_leakage(leakage.cell_counts(folder / "controller.v", "demo__"), library, TAP)


def test_library_conditions_and_cells(files):
    library = leakage.read_liberty(files / "cells.lib")
    assert library.name == "demo_ff_85C_1v50"
    assert (library.voltage, library.temperature) == (1.5, 85.0)
    assert library.cells["demo__dfrtp_1"] == leakage.Cell("demo__dfrtp_1", 10.0, 12.0, True)
    assert library.cells["demo__dfxtp_1"] == leakage.Cell("demo__dfxtp_1", 20.0, 30.0, True)
    assert not library.cells["demo__dlxtp_1"].sequential
    assert library.cells["demo__inv_1"].worst_nw == 5.0


def test_netlist_counts_skip_comments_and_ports(files):
    counts = leakage.cell_counts(files / "controller.v", "demo__")
    assert counts == {"demo__dfrtp_1": 3, "demo__dfxtp_1": 1, "demo__dlxtp_1": 1, "demo__inv_1": 2,
                      "demo__tapvpwrvgnd_1": 1}


def test_flip_flop_leakage_of_the_snippet(files):
    # 3 x 12 nW + 30 nW at 1.5 V is 44 nA, and 3 x 10 + 20 nW on average 33.3 nA
    result = estimate(files)
    assert result.flip_flops == 4
    assert result.types == {"demo__dfrtp_1": 3, "demo__dfxtp_1": 1}
    assert result.worst_ua == pytest.approx(0.044, rel=1e-9)
    assert result.average_ua == pytest.approx(0.05 / 1.5, rel=1e-9)
    # every cell in its worst state, the latch and the inverters too: 66 + 40 + 2 x 5 nW
    assert result.block_ua == pytest.approx(0.116 / 1.5, rel=1e-9)


def test_leakage_unit_scales_the_figures(files):
    path = files / "cells.lib"
    path.write_text(path.read_text().replace('"1nW"', '"1pW"'))
    assert estimate(files).worst_ua == pytest.approx(0.044e-3, rel=1e-9)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("    }\n}\n", "    }\n"),
    ("value : 30.000000000;", "value : 3O.000000000;"),
    ("cell_leakage_power : 20.000000000;", ""),
    ('leakage_power_unit : "1nW";', ""),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";'),
    ("        voltage : 1.5000000000;\n", ""),
    ("        area : 25.0;", "        area : ;"),
    ('library ("demo_ff_85C_1v50") {', 'library ("demo_ff_85C_1v50") {{'),
])
def test_a_garbled_library_fails(files, old, new):
    edit(files / "cells.lib", old, new)
    with pytest.raises(leakage.LibertyError):
        estimate(files)


def test_a_cell_missing_from_the_library_fails(files):
    edit(files / "controller.v", "demo__inv_1 _7_", "demo__inv_2 _7_")
    with pytest.raises(leakage.LibertyError, match="demo__inv_2"):
        estimate(files)


def test_a_tap_cell_not_named_physical_fails(files):
    library = leakage.read_liberty(files / "cells.lib")
    with pytest.raises(leakage.LibertyError):
        leakage.flip_flop_leakage(leakage.cell_counts(files / "controller.v", "demo__"), library)


@pytest.mark.parametrize("text", ["", "module controller (a);\n  input a;\nendmodule\n",
                                  "module controller (a);\n  other__inv_1 _0_ (.A(a));\nendmodule\n"])
def test_an_empty_or_foreign_netlist_fails(files, text):
    (files / "controller.v").write_text(text)
    with pytest.raises(leakage.LibertyError):
        estimate(files)


def test_a_netlist_without_flip_flops_fails(files):
    (files / "controller.v").write_text("module c (a);\n  demo__inv_1 _0_ (.A(a));\nendmodule\n")
    with pytest.raises(leakage.LibertyError):
        estimate(files)


def test_missing_files_fail(tmp_path):
    with pytest.raises(leakage.LibertyError):
        leakage.read_liberty(tmp_path / "none.lib")
    with pytest.raises(leakage.LibertyError):
        leakage.cell_counts(tmp_path / "none.v", "demo__")


def test_main_prints_the_figures(files, capsys, monkeypatch):
    monkeypatch.setattr(leakage, "PHYSICAL_CELLS", TAP)
    monkeypatch.setattr(leakage, "KIT_PREFIX", "demo__")
    assert leakage.main(["leakage", str(files / "controller.v"), str(files / "cells.lib")]) == 0
    out = capsys.readouterr().out
    assert "flip_flops = 4\n" in out
    assert "flip_flop_leakage_ua = 0.044\n" in out
