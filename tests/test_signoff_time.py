import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "signoff_time.py"
spec = importlib.util.spec_from_file_location("signoff_time", SCRIPT)
signoff_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signoff_time)


def bench_folder(root, bench, corner, elapsed, started, ended):
    folder = root / "spec" / bench / corner
    (folder / "pd").mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("python3 -m esparl.bench loop\n")
    for index, seconds in enumerate(elapsed):
        (folder / "pd" / f"run{index}.log").write_text(f"Total elapsed time (seconds) = {seconds} \n")
    log = folder / "command.log"
    log.write_text("note: Total elapsed time (seconds) = 999\nlocked = 1\n")
    os.utime(command, (started, started))
    os.utime(log, (ended, ended))


def test_rows_add_each_bench_runs(tmp_path):
    bench_folder(tmp_path, "loop", "ss", [120.0, 60.5], 1000.0, 1600.0)
    bench_folder(tmp_path, "spur", "tt", [30.0], 1000.0, 1090.0)
    rows = {(bench, corner): (wall, seconds, runs)
            for bench, corner, wall, seconds, runs in signoff_time.bench_rows(tmp_path)}
    assert rows[("loop", "ss")] == (pytest.approx(600.0), pytest.approx(180.5), 2)
    assert rows[("spur", "tt")] == (pytest.approx(90.0), pytest.approx(30.0), 1)


def test_unfinished_bench_fails(tmp_path):
    bench_folder(tmp_path, "loop", "tt", [10.0], 0.0, 5.0)
    (tmp_path / "spec" / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(SystemExit):
        signoff_time.bench_rows(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        signoff_time.bench_rows(tmp_path / "nothing")
