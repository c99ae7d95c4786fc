import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("drv_*.sch"))
DEVICE = re.compile(r"(?s)C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{(.*?)\}")


def devices(path):
    found = {}
    for symbol, text in DEVICE.findall(path.read_text()):
        fields = dict(re.findall(r"(\w+)=(\S+)", text))
        found[fields["name"]] = (symbol, fields)
    return found


def test_driver_cells_present():
    assert [path.stem for path in CELLS] == ["drv_and4", "drv_buf16", "drv_buf4", "drv_clkbuf4",
                                             "drv_inv16", "drv_nand2", "drv_nand4"]


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_every_device_has_junction_areas_and_a_reason(path):
    found = devices(path)
    assert found
    for name, (_, fields) in found.items():
        for key in ("ad", "as", "pd", "ps"):
            assert float(fields[key]) > 0, (path.stem, name, key)
    assert path.read_text().count("T {") >= len(found)


def width(path, name):
    return float(devices(path)[name][1]["W"])


def test_drive_matches_the_kit_cells():
    cells = {path.stem: path for path in CELLS}
    assert width(cells["drv_inv16"], "MN") == pytest.approx(10.4)
    assert width(cells["drv_inv16"], "MP") == pytest.approx(16.0)
    assert width(cells["drv_buf16"], "MN2") == pytest.approx(10.4)
    assert width(cells["drv_nand4"], "MNA") == pytest.approx(2.6)
    assert width(cells["drv_clkbuf4"], "MN2") == pytest.approx(1.68)


def test_pull_ups_keep_the_kit_cells_high_threshold_device():
    for path in CELLS:
        for name, (symbol, _) in devices(path).items():
            if symbol.startswith("pfet"):
                assert symbol == "pfet_01v8_hvt", (path.stem, name)
