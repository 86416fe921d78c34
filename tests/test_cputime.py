from quadmix import cputime


def log(folder, name, *seconds):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000"] + [f"Total analysis time (seconds) = {s}" for s in seconds]
    (folder / name).write_text("\n".join(lines) + "\n")


def signoff_folder(tmp_path):
    spec = tmp_path / "mixer" / "spec"
    log(spec / "tone" / "tt", "run.log", 10.0, 120.5)
    log(spec / "tone" / "tt_sample_1", "run.log", 130.0)
    log(spec / "response" / "slow_hot", "run.log", 140.0)
    log(spec / "model" / "tt", "lo.log", 8.0)
    log(spec / "model" / "tt", "noise0.log", 0.5)
    log(tmp_path / "mixer" / "faults" / "swapped" / "run" / "spec" / "tone" / "tt", "run.log", 99.0)
    return tmp_path / "mixer"


def test_each_run_counts_its_last_time_and_every_log(tmp_path):
    rows = {name: (runs, seconds, untimed) for name, runs, seconds, untimed in cputime.tally(signoff_folder(tmp_path))}
    assert rows["tone"] == (2, 250.5, [])
    assert rows["response"] == (1, 140.0, [])
    assert rows["model"] == (1, 8.5, [])
    assert rows["fault swapped: tone"] == (1, 99.0, [])


def test_total_is_printed(tmp_path, capsys):
    assert cputime.main([str(signoff_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "| all | | | 498 (8.3 min) |" in out


def test_a_run_without_a_time_fails(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "startup" / "tt").mkdir(parents=True)
    (folder / "spec" / "startup" / "tt" / "run.log").write_text("no timing here\n")
    assert cputime.main([str(folder)]) == 1
    assert "1 without a time: tt" in capsys.readouterr().out


def test_a_missing_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path / "nothing")]) == 1


def test_a_garbled_time_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "tone" / "tt" / "run.log").write_text("Total analysis time (seconds) = 12.x.3\n")
    assert cputime.main([str(folder)]) == 1
