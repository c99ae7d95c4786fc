import numpy as np
import pytest

from hokdroop import model, model_bench
from hokdroop.record import RecordError
from tests import synthetic

PERIOD = synthetic.PERIOD
START = 20 * PERIOD + 0.3e-9
STEP = model.LSB / 8
LEVELS = model.ideal_levels() + 0.0013 + 0.002 * np.sin(np.arange(15))


def ramp_record(path, levels=LEVELS, first=1.41, cycles=140, drop=None):
    """A ramp whose flip-flop k goes high 0.4 ns after the first edge at which the rail, an eighth
    of a period earlier, lay above level k."""
    time = np.arange(0, START + (cycles + 4) * PERIOD, synthetic.STEP)
    rail = first + STEP * np.clip((time - START) / PERIOD, 0, cycles)
    edges = PERIOD / 2 + PERIOD * np.arange(int(time[-1] / PERIOD))
    seen = np.interp(edges - PERIOD / 8, time, rail)
    columns = {"time": time, "v(clk)": synthetic.clock(time), "v(vrail_source)": rail}
    for k, level in enumerate(levels, start=1):
        changes = [(edge + 0.4e-9, synthetic.VDD * (value > level)) for edge, value in zip(edges, seen)]
        columns[f"v(q{k})"] = synthetic.level(time, changes)
    if drop:
        del columns[drop]
    synthetic.write(path, columns)
    return path


def test_levels_within_half_a_step(tmp_path):
    levels, reversals = model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat"), synthetic.VDD, PERIOD)
    assert np.max(np.abs(levels - LEVELS)) <= STEP / 2 + 1e-6
    assert reversals == 0


def test_a_comparator_high_one_conversion_late_shows(tmp_path):
    late = LEVELS.copy()
    late[6] += STEP
    levels, _ = model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat", late), synthetic.VDD, PERIOD)
    assert levels[6] - LEVELS[6] > STEP / 2


def test_a_bubble_counts_as_a_reversal(tmp_path):
    bubbled = LEVELS.copy()
    bubbled[9] = LEVELS[8] - 0.5 * STEP
    _, reversals = model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat", bubbled), synthetic.VDD, PERIOD)
    assert reversals == 0
    bubbled[12] = LEVELS[10] - 0.5 * STEP
    _, reversals = model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat", bubbled), synthetic.VDD, PERIOD)
    assert reversals > 0


def test_ramp_that_stops_short_raises(tmp_path):
    with pytest.raises(RecordError, match="to code 12,"):
        model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat", cycles=100), synthetic.VDD, PERIOD)


def test_ramp_that_starts_high_raises(tmp_path):
    with pytest.raises(RecordError, match="from code 1 "):
        model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat", first=1.44), synthetic.VDD, PERIOD)


def test_missing_flip_flop_raises(tmp_path):
    with pytest.raises(RecordError, match=r"v\(q7\)"):
        model_bench.read_ramp(ramp_record(tmp_path / "ramp.dat", drop="v(q7)"), synthetic.VDD, PERIOD)


def test_garbled_record_raises(tmp_path):
    path = ramp_record(tmp_path / "ramp.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not numeric"):
        model_bench.read_ramp(path, synthetic.VDD, PERIOD)
    path.write_text("")
    with pytest.raises(RecordError, match="empty"):
        model_bench.read_ramp(path, synthetic.VDD, PERIOD)


def test_ramp_settings_cover_the_levels():
    settings = model_bench.ramp_settings(LEVELS)
    top = settings["rail_start"] + settings["rail_step"] * settings["ramp_cycles"]
    assert settings["rail_start"] == pytest.approx(LEVELS[0] - 0.75 * model.LSB)
    assert top >= LEVELS[-1] + 0.75 * model.LSB > top - STEP
    assert settings["rail_step"] == pytest.approx(0.035 / 8)


def kit_netlist(path, skip=None):
    names = set()
    for deck in [*model_bench.DECKS.glob("*.sp"), *(model_bench.ROOT / "spice").glob("*.spice")]:
        names.update(model_bench.KIT_NAME.findall(deck.read_text()))
    names.discard(skip)
    path.write_text("".join(f".subckt {name} A VGND VNB VPB VPWR X\n.ends\n" for name in sorted(names)))


def test_every_kit_cell_of_the_decks_in_the_netlist_passes(tmp_path):
    kit_netlist(tmp_path / "cells.spice")
    model_bench.check_kit_cells(tmp_path)


def test_a_kit_cell_missing_from_the_netlist_fails(tmp_path):
    kit_netlist(tmp_path / "cells.spice", skip="sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(RecordError, match="dfxtp_1"):
        model_bench.check_kit_cells(tmp_path)
