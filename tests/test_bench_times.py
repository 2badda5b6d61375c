import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bench_times  # noqa: E402

START = 1.7e9


def run_folder(root, bench, run, files):
    """A run folder whose files carry the given modification times, in seconds after START."""
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, seconds in files.items():
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (START + seconds, START + seconds))
    return folder


def test_deck_and_command_runs_are_timed(tmp_path):
    run_folder(tmp_path, "steady", "tt_iload_0.0", {"cells.spice": 0, "run.sp": 1, "run.log": 200, "post.log": 203})
    run_folder(tmp_path, "model", "tt", {"header.spice": 10, "cells.spice": 11, "steady.log": 300,
                                         "command.log": 350, "sweep.txt": 400})
    times = bench_times.bench_times(tmp_path)
    assert times == {"model": [pytest.approx(340)], "steady": [pytest.approx(203)]}


def test_longest_and_total_are_printed(tmp_path):
    run_folder(tmp_path, "steady", "a", {"run.sp": 0, "run.log": 30})
    run_folder(tmp_path, "steady", "b", {"run.sp": 0, "run.log": 50})
    run_folder(tmp_path, "flow", "tt", {"header.spice": 0, "command.log": 400})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}
    assert lines["steady"] == ["2", "80", "50"]
    assert lines["flow"] == ["1", "400", "400"]
    assert lines["all"] == ["runs", "3", "480", "400"]


def test_folder_without_a_log_fails(tmp_path):
    run_folder(tmp_path, "steady", "a", {"run.sp": 0, "run.log": 30})
    run_folder(tmp_path, "steady", "b", {"run.sp": 0})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot be timed" in result.stderr


def test_missing_root_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"),
                             str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
