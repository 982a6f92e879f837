import numpy as np
import pytest

from model import record, saved
from model.channel import Channel
from sampler import datasheet, measure, plot
from sampler.waveform import WaveformError


def test_spectrum_puts_each_tone_in_its_bin_against_the_signal():
    count, rate = 256, 40e6
    n = np.arange(count)
    samples = 0.3 + np.sin(2 * np.pi * 5 * n / count) + 0.01 * np.sin(2 * np.pi * 17 * n / count + 1)
    frequencies, relative = plot.spectrum(samples, 5, rate)
    assert frequencies[17] == pytest.approx(17 * rate / count)
    assert relative[5] == pytest.approx(0.0)
    assert relative[17] == pytest.approx(-40.0, abs=1e-6)
    assert relative[16] < -200


def test_spectrum_counts_dc_and_fs_over_2_as_the_sfdr_does():
    count = 256
    n = np.arange(count)
    samples = np.sin(2 * np.pi * 5 * n / count) + 0.01 * np.cos(np.pi * n) + 0.02
    _, relative = plot.spectrum(samples, 5, 40e6)
    # a sine of amplitude 1 carries 0.5, a 0.01 tone at fs/2 and a 0.02 offset 1e-4 and 4e-4
    assert relative[-1] == pytest.approx(10 * np.log10(1e-4 / 0.5))
    assert relative[0] == pytest.approx(10 * np.log10(4e-4 / 0.5))
    _, sfdr = measure.spectrum_figures(samples, 5)
    assert -relative[-1] == pytest.approx(sfdr)


@pytest.mark.parametrize("cycles", [0, 128, 300])
def test_spectrum_refuses_a_bin_outside_the_record(cycles):
    with pytest.raises(WaveformError):
        plot.spectrum(np.ones(256), cycles, 40e6)


def test_spectrum_refuses_an_empty_signal_bin():
    with pytest.raises(WaveformError):
        plot.spectrum(np.zeros(256), 5, 40e6)


def channel(**changes):
    values = dict(offset=0.0, gain=0.95, second=0.0, third=-0.01, delay=0.0, memory=0.0, hold_error=0.0,
                  slew=1e8, hold_tau=2e-9, feedthrough=1e-4)
    values.update(changes)
    return Channel(**values)


def test_model_spectrum_is_rebuilt_from_the_saved_channels(tmp_path):
    channels = [channel(offset=0.002), channel(offset=-0.001, delay=5e-12)]
    saved.write(tmp_path, channels, 5e-4, 11)
    logged = record.figures(channels, 5e-4, 11)["sndr_db"]
    target = tmp_path / "spectrum.png"
    datasheet.draw_model(tmp_path, round(logged, 4), "test", target)
    assert 0 < target.stat().st_size < 200_000


@pytest.mark.parametrize("change", ["sigma", "seed", "missing"])
def test_a_model_record_that_misses_the_logged_sndr_fails(tmp_path, change):
    channels = [channel(offset=0.002), channel(offset=-0.001)]
    logged = record.figures(channels, 5e-4, 11)["sndr_db"]
    if change != "missing":
        saved.write(tmp_path, channels, 1e-3 if change == "sigma" else 5e-4, 12 if change == "seed" else 11)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.draw_model(tmp_path, logged, "test", tmp_path / "spectrum.png")


def test_offsets_plot_is_small_and_needs_two_samples(tmp_path):
    target = tmp_path / "offset.png"
    plot.offsets([-2.0, 3.5, 0.4, 1.2], 1.5, "test", target)
    assert 0 < target.stat().st_size < 200_000
    with pytest.raises(WaveformError):
        plot.offsets([1.0], 1.5, "test", target)
    with pytest.raises(WaveformError):
        plot.offsets([1.0, float("nan")], 1.5, "test", target)


def test_wake_plot_needs_bias_ok(tmp_path):
    source = tmp_path / "wake.dat"
    lines = [" time en valid vouta voutb"] + [f" {t * 1e-9} 1.25 0 0 0" for t in range(10)]
    source.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="bias_ok"):
        plot.wake(source, 1.25, 5e-9, "test", tmp_path / "wake.png")
