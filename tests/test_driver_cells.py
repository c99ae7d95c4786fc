import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drivers():
    spec = importlib.util.spec_from_file_location("driver_cells", ROOT / "scripts/driver_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematics_are_the_generator_output(drivers):
    for name, ports, devices in drivers.CELLS:
        assert (ROOT / f"cells/{name}.sch").read_text() == drivers.schematic(ports, devices), name


def test_every_device_has_junction_areas_and_a_reason(drivers):
    for name, _, _ in drivers.CELLS:
        text = (ROOT / f"cells/{name}.sch").read_text()
        devices = re.findall(r"(?s)C \{sky130_fd_pr/\w+\.sym\}[^{]*\{(.*?)\}", text)
        assert devices, name
        for device in devices:
            for key in ("ad", "as", "pd", "ps"):
                assert float(re.search(rf"\b{key}=([0-9.]+)", device)[1]) > 0, (name, key)
        assert text.count("T {") >= len(devices) + 1


def test_areas_share_diffusions_between_fingers(drivers):
    one = drivers.areas(1, 0.65)
    assert one["ad"] == one["as"] == pytest.approx(0.65 * 0.29)
    sixteen = drivers.areas(16, 0.65)
    assert sixteen["ad"] == pytest.approx(8 * 0.65 * 0.29)
    assert sixteen["as"] == pytest.approx(9 * 0.65 * 0.29)
    assert sixteen["pd"] == pytest.approx(16 * (0.65 + 0.29))


def test_drive_matches_the_kit_cells(drivers):
    widths = {name: {device[0]: device[5] * device[6] for device in devices} for name, _, devices in drivers.CELLS}
    assert widths["drv_inv16"] == {"MN": pytest.approx(10.4), "MP": pytest.approx(16.0)}
    assert widths["drv_buf16"]["MN2"] == pytest.approx(10.4)
    assert widths["drv_nand4"]["MNA"] == pytest.approx(2.6)
    assert widths["drv_clkbuf4"]["MN2"] == pytest.approx(1.68)
