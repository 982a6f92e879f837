import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def instances(lines):
    return {parsed[0]: parsed for line in lines if (parsed := merge_fingers.parse_instance(line))}


def test_fingers_with_swapped_ends_merge_and_keep_their_areas():
    lines = [
        ".subckt pair d g s b",
        f"X1 d g s b {PFET} ad=1 as=2 pd=10 ps=20 w=5 l=0.35",
        f"X2 s g d b {PFET} ad=4 as=8 pd=40 ps=80 w=5 l=0.35",
        f"X3 s g d b {PFET} ad=3 as=0.5 pd=30 ps=5 w=5 l=0.35",
        "Cw0 d s 1.5e-15",
        ".ends pair",
    ]
    merged = merge_fingers.merge(lines)
    found = instances(merged)
    assert list(found) == ["X1"]
    name, nodes, model, params = found["X1"]
    assert nodes == ["d", "g", "s", "b"]
    assert params["m"] == "3" and params["mult"] == "3"

    # Sums at the drain net d: 1 + 8 + 0.5 and at s: 2 + 4 + 3
    assert float(params["ad"]) * 3 == pytest.approx(9.5, rel=1e-5)
    assert float(params["as"]) * 3 == pytest.approx(9.0, rel=1e-5)
    assert float(params["pd"]) * 3 == pytest.approx(95, rel=1e-5)
    assert float(params["ps"]) * 3 == pytest.approx(90, rel=1e-5)
    assert "Cw0 d s 1.5e-15" in merged
    assert merged[0] == ".subckt pair d g s b" and merged[-1] == ".ends pair"


@pytest.mark.parametrize("other", [
    f"X2 d h s b {PFET} w=5 l=0.35",
    f"X2 d g s b {PFET} w=4 l=0.35",
    f"X2 d g s b {PFET} w=5 l=0.5",
    f"X2 d g s b {NFET} w=5 l=0.35",
    f"X2 d g s vdd {PFET} w=5 l=0.35",
    f"X2 d g t b {PFET} w=5 l=0.35",
])
def test_devices_that_differ_stay_apart(other):
    lines = [f"X1 d g s b {PFET} w=5 l=0.35", other]
    found = instances(merge_fingers.merge(lines))
    assert sorted(found) == ["X1", "X2"]
    assert all(params["m"] == "1" for _, _, _, params in found.values())


def test_other_devices_pass_unchanged():
    lines = [
        "X80 inn vxn vss sky130_fd_pr__res_high_po w=2 l=11.1",
        "X36 outn vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14",
    ]
    assert merge_fingers.merge(lines) == lines


@pytest.mark.parametrize("line", [
    f"X1 d g s b {PFET} w=5 l=0.35 m=2",
    f"X1 d g s {PFET} w=5 l=0.35",
    f"X1 d g s b {PFET} w=5 l=0.35 stray",
])
def test_unexpected_instances_stop_the_merge(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_continuation_lines_stop_the_script(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(f"X1 d g s b {PFET}\n+ w=5 l=0.35\n")
    assert merge_fingers.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1
