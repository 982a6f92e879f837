from sampler import cputime


def write_run(root, bench, run, seconds):
    folder = root / "sampler" / "spec" / bench / run
    folder.mkdir(parents=True)
    lines = ["No. of Data Rows : 1016"]
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_totals_and_the_longest_run(tmp_path, capsys):
    write_run(tmp_path, "wake", "ff_hot", 480.0)
    write_run(tmp_path, "wake", "tt", 240.0)
    write_run(tmp_path, "offset", "tt_sample_1", 60.0)
    write_run(tmp_path / "sampler" / "faults" / "c2_own_half", "feedthrough", "tt", 120.0)
    assert cputime.main(["cputime", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["feedthrough", "1", "120.0", "120.0"]
    assert out[3].split() == ["wake", "2", "720.0", "480.0"]
    assert "total: 4 runs, 15.0 CPU minutes" in out
    assert f"longest run: 8.0 CPU minutes, {tmp_path}/sampler/spec/wake/ff_hot" in out


def test_the_longest_run_is_found_in_either_order(tmp_path, capsys):
    write_run(tmp_path, "sample40", "tt", 90.0)
    write_run(tmp_path, "settle", "tt", 30.0)
    write_run(tmp_path, "settle", "ss_cold", 300.0)
    assert cputime.main(["cputime", str(tmp_path)]) == 0
    assert f"longest run: 5.0 CPU minutes, {tmp_path}/sampler/spec/settle/ss_cold" in capsys.readouterr().out


def test_a_log_without_a_time_fails(tmp_path, capsys):
    write_run(tmp_path, "wake", "tt", 240.0)
    write_run(tmp_path, "wake", "ss_cold", None)
    assert cputime.main(["cputime", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert f"no analysis time in {tmp_path}/sampler/spec/wake/ss_cold/run.log" in out
    assert "total: 1 runs, 4.0 CPU minutes" in out


def test_no_logs_fail(tmp_path, capsys):
    assert cputime.main(["cputime", str(tmp_path)]) == 1


def test_a_command_bench_counts_each_ngspice_log(tmp_path, capsys):
    folder = tmp_path / "sampler" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sndr_db = 47.5\n")
    (folder / "transient.log").write_text("Total analysis time (seconds) = 50.5\n")
    (folder / "noise.log").write_text("Total analysis time (seconds) = 3.5\n")
    assert cputime.main(["cputime", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "model" in out and "total: 2 runs, 0.9 CPU minutes" in out


def test_a_command_bench_log_without_a_time_fails(tmp_path, capsys):
    folder = tmp_path / "sampler" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sndr_db = 47.5\n")
    (folder / "noise.log").write_text("Error: no such vector\n")
    assert cputime.main(["cputime", str(tmp_path)]) == 1
    assert "no analysis time in" in capsys.readouterr().out
