# -----------------------------------------------------------------------------
# test_bench_time.py    Known-answer and bad-input cases for scripts/bench_time
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_time  # noqa: E402


def run_folder(folder, start, end, name="run"):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_bench_times_known_answer(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec / "mmd" / "tt", 1000, 1352)
    run_folder(spec / "mmd" / "slow", 1000, 1334)
    run_folder(spec / "quadrature" / "tt_sample_1", 1000, 1030)
    run_folder(spec / "quadrature" / "tt_sample_2", 2000, 2045)
    times = bench_time.bench_times(spec)
    assert times["mmd"]["tt"] == pytest.approx((352, 1))
    assert times["mmd"]["slow"] == pytest.approx((334, 1))
    assert times["quadrature"]["tt samples"] == pytest.approx((75, 2))
    rows = bench_time.table(times)
    assert rows[0] == "| Bench | tt | slow | fast | tt samples |"
    assert "| mmd | 352 s | 334 s |  |  |" in rows
    assert "| quadrature |  |  |  | 75 s (2 runs) |" in rows


def test_folder_takes_its_runs_end_to_end(tmp_path):
    # a bench that runs a patch and then its deck, one after the other
    run_folder(tmp_path, 100, 110, "patch")
    run_folder(tmp_path, 110, 980, "run")
    assert bench_time.folder_seconds(tmp_path) == pytest.approx(880)


def test_fault_times(tmp_path):
    run_folder(tmp_path / "faults" / "model_pump_scale", 0, 872)
    assert bench_time.fault_times(tmp_path / "faults") == {"model_pump_scale": pytest.approx(872)}


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m alloq.loop\n")
    with pytest.raises(bench_time.BenchTimeError, match="no command.log"):
        bench_time.bench_times(tmp_path / "spec")


def test_empty_folders_fail(tmp_path):
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(bench_time.BenchTimeError, match="no run"):
        bench_time.bench_times(tmp_path / "spec")
    with pytest.raises(bench_time.BenchTimeError, match="no bench"):
        bench_time.bench_times(tmp_path / "nothing")
    assert bench_time.main([str(tmp_path)]) == 1
