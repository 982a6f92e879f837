import numpy as np
import pytest

from sampler import stability
from sampler.waveform import WaveformError

FREQUENCY = np.logspace(3, 10, 1401)


def loop(dc_gain, *poles):
    """Magnitude (dB) and continuous phase (degrees) of A0 / prod(1 + s/p)."""
    gain = np.full(FREQUENCY.size, dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * FREQUENCY / pole
    return 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def expected_phase_margin(dc_gain, *poles):
    fine = np.logspace(3, 10, 200001)
    gain = np.full(fine.size, dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * fine / pole
    unity = fine[np.argmin(np.abs(np.abs(gain) - 1))]
    return 180 - sum(np.degrees(np.arctan(unity / pole)) for pole in poles), unity


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write(path, cases):
    names = ["frequency"]
    columns = [FREQUENCY]
    for case, (magnitude, phase) in cases.items():
        names += [f"mag_{case}", f"phase_{case}"]
        columns += [magnitude, phase]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_two_pole_margin_and_unity_gain():
    magnitude, phase = loop(300, 1e5, 5e7)
    result = stability.margins(FREQUENCY, magnitude, phase)
    margin, unity = expected_phase_margin(300, 1e5, 5e7)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)
    assert result["gain_margin_db"] is None


def test_gain_margin_at_the_phase_crossing():
    magnitude, phase = loop(1000, 1e4, 1e7, 1e8)
    result = stability.margins(FREQUENCY, magnitude, phase)
    turn = np.sqrt(1e7 * 1e8 + 1e4 * 1e7 + 1e4 * 1e8)
    gain = 1000 / np.prod([abs(1 + 1j * turn / pole) for pole in (1e4, 1e7, 1e8)])
    assert result["gain_margin_db"] == pytest.approx(-20 * np.log10(gain), abs=0.1)


def test_inverted_loop_gain_is_refused():
    magnitude, phase = loop(300, 1e4, 5e6)
    with pytest.raises(WaveformError):
        stability.margins(FREQUENCY, magnitude, phase + 180)


def test_loop_below_unity_at_low_frequency_is_refused():
    magnitude, phase = loop(0.5, 1e4)
    with pytest.raises(WaveformError):
        stability.margins(FREQUENCY, magnitude, phase)


@pytest.mark.parametrize("worse_first", [True, False])
def test_report_takes_the_worst_case(tmp_path, capsys, worse_first):
    worse = loop(300, 1e4, 3e6)
    better = loop(300, 1e4, 3e7)
    cases = {"worse": worse, "better": better} if worse_first else {"better": better, "worse": worse}
    write(tmp_path / "loop.dat", cases)
    stability.report(stability.read_loop(tmp_path / "loop.dat"))
    result = figures(capsys)
    assert result["phase_margin_deg"] == pytest.approx(result["phase_margin_deg_worse"])
    assert result["phase_margin_deg_worse"] < result["phase_margin_deg_better"] - 10


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["stability", "vr_loop"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop.dat").write_text("frequency mag_a phase_a\n1e3 40 -1\n1e4 nonsense -5\n")
    with pytest.raises(WaveformError):
        stability.read_loop(tmp_path / "loop.dat")


def test_magnitude_without_phase_fails(tmp_path):
    (tmp_path / "loop.dat").write_text("frequency mag_a\n1e3 40\n1e4 30\n")
    with pytest.raises(WaveformError):
        stability.read_loop(tmp_path / "loop.dat")
