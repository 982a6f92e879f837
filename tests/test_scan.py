import math

import pytest

from model import record, saved, scan
from model.channel import Channel


def channel(**changes):
    values = dict(offset=0.0, gain=1.0, second=0.0, third=0.0, delay=0.0, memory=0.0,
                  hold_error=0.0, slew=1e8, hold_tau=2e-9, feedthrough=0.0)
    return Channel(**(values | changes))


def run(folder, channels, sigma=0.0, seed=1):
    folder.mkdir(parents=True)
    saved.write(folder, channels, sigma, seed)
    return folder


# frequencies

def test_cycles_are_prime_and_span_1_to_20_mhz():
    cycles = scan.prime_cycles()
    assert all(map(scan.is_prime, cycles))
    assert cycles == sorted(set(cycles))
    assert 0.95e6 < record.frequency(cycles[0]) < 1.1e6
    assert cycles[-1] == 2039
    assert record.CYCLES in cycles
    assert len(cycles) > 30


def test_is_prime():
    assert [number for number in range(20) if scan.is_prime(number)] == [2, 3, 5, 7, 11, 13, 17, 19]
    assert not scan.is_prime(919 * 3)


# one run

def test_skew_image_rises_6_db_an_octave(tmp_path):
    skew = 10e-12
    folder = run(tmp_path / "tt", [channel(delay=skew / 2), channel(delay=-skew / 2)])
    low, high = 257, 509
    result = scan.scan_run(folder, [low, high])
    for cycles in (low, high):
        image = 0.4 * math.sin(math.pi * record.frequency(cycles) * skew)
        assert result[cycles][1] == pytest.approx(20 * math.log10(0.4 / image), abs=0.1)
    assert result[low][1] - result[high][1] == pytest.approx(20 * math.log10(high / low), abs=0.1)


def test_offset_difference_is_flat_in_frequency(tmp_path):
    folder = run(tmp_path / "tt", [channel(offset=0.002), channel(offset=-0.002)])
    result = scan.scan_run(folder, [103, 2039])
    expected = 10 * math.log10(0.08 / 0.002**2)
    for sndr, sfdr in result.values():
        assert sndr == pytest.approx(expected, abs=0.05)
        assert sfdr == pytest.approx(expected, abs=0.05)


def test_noise_sets_the_sndr_from_the_saved_sigma(tmp_path):
    sigma = 1e-3
    folder = run(tmp_path / "tt", [channel(), channel()], sigma, 7)
    sndr, _ = scan.scan_run(folder, [record.CYCLES])[record.CYCLES]
    assert sndr == pytest.approx(10 * math.log10(0.08 / sigma**2), abs=0.3)
    assert sndr == record.figures([channel(), channel()], sigma, 7)["sndr_db"]


def test_missing_or_garbled_channels_fail(tmp_path):
    with pytest.raises(scan.ScanError):
        scan.scan_run(tmp_path, [record.CYCLES])
    (tmp_path / saved.NAME).write_text("{\"channels\": [}")
    with pytest.raises(scan.ScanError):
        scan.scan_run(tmp_path, [record.CYCLES])


# folders and groups

def test_run_folders_take_a_run_or_a_folder_of_runs(tmp_path):
    first = run(tmp_path / "model" / "tt", [channel(), channel()])
    second = run(tmp_path / "model" / "tt_sample_1", [channel(), channel()])
    assert scan.run_folders([tmp_path / "model"]) == [first, second]
    assert scan.run_folders([second]) == [second]
    with pytest.raises(scan.ScanError):
        scan.run_folders([tmp_path / "nothing"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(scan.ScanError):
        scan.run_folders([tmp_path / "empty"])


def test_a_run_without_channels_fails_the_scan(tmp_path):
    run(tmp_path / "model" / "tt", [channel(), channel()])
    (tmp_path / "model" / "tt_sample_1").mkdir()
    assert scan.main([str(tmp_path / "model")]) == 1


def test_groups_split_samples_from_plain_runs():
    assert scan.group_of("x/ss_cold_sample_10") == ("ss_cold", True)
    assert scan.group_of("x/ss_cold") == ("ss_cold", False)


# statistics

def test_low_side_is_mean_minus_three_sample_sigmas():
    assert scan.low_side([50.0, 52.0, 54.0]) == pytest.approx((52.0, 2.0, 46.0))
    with pytest.raises(scan.ScanError):
        scan.low_side([50.0])


def test_summary_of_samples_and_plain_runs():
    results = {
        "m/tt": {919: (60.0, 70.0)},
        "m/tt_sample_1": {919: (50.0, 60.0)},
        "m/tt_sample_2": {919: (54.0, 64.0)},
    }
    rows = scan.summarise(results, [919])
    plain = next(row for row in rows if row["runs"] == "plain")
    sampled = next(row for row in rows if row["runs"] == "samples")
    assert plain["sndr_mean_db"] == 60.0 and "sndr_mean_minus_3sigma_db" not in plain
    assert sampled["count"] == 2
    assert sampled["sndr_mean_db"] == 52.0
    assert sampled["sndr_mean_minus_3sigma_db"] == pytest.approx(52.0 - 3 * math.sqrt(8))
    assert sampled["sfdr_mean_minus_3sigma_db"] == pytest.approx(62.0 - 3 * math.sqrt(8))
    assert sampled["frequency_mhz"] == pytest.approx(8.975, abs=1e-3)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_is_the_lowest_in_either_order(order):
    values = {"tt": 50.0, "ff_hot": 47.5}
    rows = [{"corner": corner, "runs": "samples", "cycles": 919, "sndr_mean_minus_3sigma_db": values[corner]}
            for corner in order]
    rows.append({"corner": "ss_hot", "runs": "plain", "cycles": 919, "sndr_mean_db": 10.0})
    assert scan.worst_corners(rows, "sndr") == {919: ("ff_hot", 47.5)}


def test_worst_corner_needs_samples():
    with pytest.raises(scan.ScanError):
        scan.worst_corners([{"corner": "tt", "runs": "plain", "cycles": 919, "sndr_mean_db": 60.0}], "sndr")


def test_csv_says_it_is_generated(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2"):
        run(tmp_path / "model" / name, [channel(offset=0.001), channel(offset=-0.001)], 1e-4, 3)
    out = tmp_path / "scan.csv"
    assert scan.main([str(tmp_path / "model"), "--csv", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m model.scan")
    assert lines[1].split(",") == scan.COLUMNS
    assert len(lines) == 2 + len(scan.prime_cycles())
