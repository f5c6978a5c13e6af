import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def run(folder, bench, name, start, stop):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text("deck\n")
    (path / "run.log").write_text("log\n")
    os.utime(path / "run.sp", (start, start))
    os.utime(path / "run.log", (stop, stop))


def test_known_times_in_both_orders(tmp_path):
    run(tmp_path, "whole", "tt_a", 1000.0, 1000.0 + 300.0)
    run(tmp_path, "whole", "tt_b", 1000.0, 1000.0 + 120.0)
    run(tmp_path, "match", "tt", 500.0, 506.0)
    minutes = run_times.run_minutes(str(tmp_path))
    assert sorted(minutes["whole"]) == pytest.approx([2.0, 5.0])
    assert minutes["match"] == pytest.approx([0.1])
    text = run_times.table([str(tmp_path)])
    assert "| whole | 2 | 2.00 to 5.00 | 7.0 |" in text


def test_missing_log_or_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.run_minutes(str(tmp_path))
    run(tmp_path, "whole", "tt", 0.0, 60.0)
    (tmp_path / "spec" / "whole" / "tt" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_times.run_minutes(str(tmp_path))


def test_a_command_bench_is_timed_from_its_header_to_its_log(tmp_path):
    path = tmp_path / "spec" / "trim" / "tt_sample_1"
    path.mkdir(parents=True)
    (path / "header.spice").write_text("header\n")
    (path / "command.log").write_text("log\n")
    os.utime(path / "header.spice", (2000.0, 2000.0))
    os.utime(path / "command.log", (2021.0, 2021.0))
    assert run_times.run_minutes(str(tmp_path))["trim"] == pytest.approx([0.35])
    (path / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_times.run_minutes(str(tmp_path))
