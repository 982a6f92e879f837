import numpy as np
import pytest

from sampler import measure
from sampler.waveform import WaveformError, crossings, load, mean_between


def tone(count, bin_, amplitude, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bin_ * n / count + phase)


def test_sndr_of_a_sine_with_one_spur():
    record = tone(64, 15, 0.4) + tone(64, 7, 0.004, 1.1)
    sndr, sfdr = measure.spectrum_figures(record, 15)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_offset_mismatch_lands_at_half_rate_and_counts():
    mismatch = 0.004 * (-1) ** np.arange(64)
    sndr, _ = measure.spectrum_figures(tone(64, 15, 0.4) + mismatch + 0.1, 15)
    assert sndr == pytest.approx(10 * np.log10(0.4**2 / 2 / 0.004**2), abs=0.01)


def test_noise_adds_over_bins():
    record = tone(64, 15, 0.4) + tone(64, 3, 0.004) + tone(64, 20, 0.004)
    sndr, sfdr = measure.spectrum_figures(record, 15)
    assert sndr == pytest.approx(40.0 - 10 * np.log10(2), abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_spectrum_refuses_bad_records():
    with pytest.raises(WaveformError):
        measure.spectrum_figures(np.zeros(4), 1)
    with pytest.raises(WaveformError):
        measure.spectrum_figures(tone(64, 15, 0.4), 40)
    with pytest.raises(WaveformError):
        measure.spectrum_figures(np.zeros(64), 15)


def phases(time, period, track):
    """phi1e high for the first `track` of each period, phi2 high after it."""
    position = np.mod(time, period)
    phi1e = np.where(position < track, 1.0, 0.0)
    phi2 = np.where((position > track + 0.4e-9) & (position < period - 0.4e-9), 1.0, 0.0)
    return phi1e, phi2


def test_held_values_subtract_the_reset_level():
    time = np.linspace(0, 200e-9, 20001)
    phi1e, phi2 = phases(time, 50e-9, 12e-9)
    held = np.array([0.30, -0.10, 0.25, 0.05])
    index = (time // 50e-9).astype(int).clip(0, 3)
    position = np.mod(time, 50e-9)
    vdiff = np.where(position < 12e-9, 0.002, 0.002 + held[index])
    instants, ends, values = measure.held_values(time, vdiff, phi1e, phi2, 0.5)
    assert instants[:3] == pytest.approx([12e-9, 62e-9, 112e-9], abs=2e-11)
    assert ends[:3] == pytest.approx([49.6e-9, 99.6e-9, 149.6e-9], abs=2e-11)
    assert values[:3] == pytest.approx(held[:3], abs=1e-9)


def test_held_values_refuse_a_second_sample_inside_a_hold():
    time = np.linspace(0, 100e-9, 10001)
    phi1e, phi2 = phases(time, 50e-9, 12e-9)
    phi1e[(time > 30e-9) & (time < 31e-9)] = 1.0
    with pytest.raises(WaveformError):
        measure.held_values(time, np.zeros_like(time), phi1e, phi2, 0.5)


def test_interleave_orders_by_time_in_either_argument_order():
    a = (np.array([1.0, 3.0]), np.array([10.0, 30.0]))
    b = (np.array([2.0, 4.0]), np.array([20.0, 40.0]))
    for first, second, owner in ((a, b, [0, 1, 0, 1]), (b, a, [1, 0, 1, 0])):
        instants, values, channel = measure.interleave(first, second)
        assert list(values) == [10.0, 20.0, 30.0, 40.0]
        assert list(channel) == owner


def test_sine_amplitude_ignores_offset_and_droop():
    time = np.linspace(0, 300e-9, 3001)
    value = 0.7 + 1e3 * time + 0.002 * np.sin(2 * np.pi * 9e6 * time + 0.4)
    assert measure.sine_amplitude(time, value, 9e6) == pytest.approx(0.002, rel=1e-3)


def test_first_settled_takes_the_last_excursion():
    instants = np.arange(6.0)
    finals = np.full(6, 0.3)
    values = np.array([0.1, 0.3, 0.31, 0.3, 0.3002, 0.3])
    assert measure.first_settled(instants, values, finals, 0.1) == 3.0
    values[-1] = 0.2
    assert measure.first_settled(instants, values, finals, 0.1) is None


def test_relative_error_is_a_percentage_of_the_final_value():
    assert measure.relative_error_pct(0.3996, 0.4) == pytest.approx(0.1)
    assert measure.relative_error_pct(-0.3996, -0.4) == pytest.approx(0.1)
    with pytest.raises(WaveformError):
        measure.relative_error_pct(0.1, 0.0)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(time, value, 0.5, "rise")) == [0.5, 2.5]
    assert list(crossings(time, value, 0.5, "fall")) == [1.5, 3.5]
    assert measure.count_edges(time, value, 0.5) == 4


def test_mean_between_is_a_time_average():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert mean_between(time, value, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(WaveformError):
        mean_between(time, value, 0.0, 3.0)


def test_load_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_text(" time vouta\n 0.0 1.0\n 1e-9 2.0\n")
    waves = load(path)
    assert list(waves["vouta"]) == [1.0, 2.0]


@pytest.mark.parametrize("text", [
    "",
    " vouta time\n 0 1\n 1 2\n",
    " time vouta\n 0 1\n 1\n",
    " time vouta\n 0 1\n 1 abc\n",
    " time vouta\n 0 1\n 1 nan\n",
    " time vouta\n 1 1\n 0 2\n",
    " time vouta\n 0 1\n",
])
def test_load_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        load(path)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        load(tmp_path / "missing.dat")


def test_a_sample_of_the_edge_that_raised_valid_does_not_count():
    clock_falls = np.array([0.0, 25.0, 50.0, 75.0])
    instants = np.array([1.0, 26.0, 51.0, 76.0])
    mask = measure.after_edge(instants, clock_falls, 25.5)
    assert list(mask) == [False, False, True, True]
    with pytest.raises(WaveformError):
        measure.after_edge(np.array([-1.0]), clock_falls, 0.0)
