import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generate(folder, sizes):
    (folder / "scripts").mkdir()
    (folder / "cells").mkdir()
    (folder / "scripts/cmp_array_sizes.txt").write_text(sizes)
    return subprocess.run([sys.executable, str(ROOT / "scripts/cmp_array_schematic.py")], cwd=folder,
                          capture_output=True, text=True)


def test_committed_schematic_follows_the_sizes(tmp_path):
    result = generate(tmp_path, (ROOT / "scripts/cmp_array_sizes.txt").read_text())
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "cells/cmp_array.sch").read_text() == (ROOT / "cells/cmp_array.sch").read_text()


def test_changed_size_reaches_the_schematic(tmp_path):
    sizes = (ROOT / "scripts/cmp_array_sizes.txt").read_text().replace("14.14   1  ", "14.24   1  ")
    assert generate(tmp_path, sizes).returncode == 0
    schematic = (tmp_path / "cells/cmp_array.sch").read_text()
    assert "{name=x8 width_n=14.24 " in schematic
    assert "width_n=14.14" not in schematic


def test_missing_comparator_fails(tmp_path):
    lines = (ROOT / "scripts/cmp_array_sizes.txt").read_text().splitlines()
    result = generate(tmp_path, "\n".join(line for line in lines if not line.startswith("15 ")) + "\n")
    assert result.returncode != 0
    assert not (tmp_path / "cells/cmp_array.sch").exists()


def test_comparators_out_of_order_fail(tmp_path):
    lines = (ROOT / "scripts/cmp_array_sizes.txt").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("1 "))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    assert generate(tmp_path, "\n".join(lines) + "\n").returncode != 0
