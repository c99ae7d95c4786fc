import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_minutes", ROOT / "scripts" / "run_minutes.py")
run_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_minutes)


def make_run(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_minutes_per_bench_and_longest_run(tmp_path):
    out = tmp_path / "hokdroop"
    make_run(out / "spec" / "monitor" / "tt", "run", 1000, 600)
    make_run(out / "spec" / "monitor" / "ff", "run", 1000, 1200)
    make_run(out / "spec" / "regulator" / "tt", "run", 1000, 60)
    table = run_minutes.group(run_minutes.runs(out))
    assert table[("hokdroop", "bench monitor")][:3] == [2, 1800, 1200]
    assert table[("hokdroop", "bench monitor")][3] == "ff"
    assert table[("hokdroop", "bench regulator")][:2] == [1, 60]
    text = run_minutes.markdown(table)
    assert "| hokdroop | bench monitor | 2 | 30.0 | 20.0 ff |" in text
    assert text.splitlines()[-1].startswith("| all | | 3 | 31.0 |")


def test_longest_run_in_either_order(tmp_path):
    out = tmp_path / "hokdroop"
    make_run(out / "spec" / "monitor" / "ss", "run", 1000, 300)
    make_run(out / "spec" / "monitor" / "tt", "run", 1000, 90)
    assert run_minutes.group(run_minutes.runs(out))[("hokdroop", "bench monitor")][3] == "ss"
    other = tmp_path / "other" / "hokdroop"
    make_run(other / "spec" / "monitor" / "ss", "run", 1000, 90)
    make_run(other / "spec" / "monitor" / "tt", "run", 1000, 300)
    assert run_minutes.group(run_minutes.runs(other))[("hokdroop", "bench monitor")][3] == "tt"


def test_unfinished_run_fails(tmp_path):
    out = tmp_path / "hokdroop"
    make_run(out / "spec" / "monitor" / "tt", "run", 1000, 60)
    (out / "spec" / "monitor" / "tt" / "run.log").unlink()
    with pytest.raises(run_minutes.RunError):
        run_minutes.runs(out)
    assert run_minutes.main([str(out)]) == 1


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(run_minutes.RunError):
        run_minutes.runs(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(run_minutes.RunError):
        run_minutes.runs(tmp_path / "empty")
