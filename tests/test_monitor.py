from pathlib import Path

import numpy as np
import pytest

from hokdroop import monitor
from hokdroop.record import RecordError, load
from tests.synthetic import PERIOD, STEP, VDD, write

ESTIMATE_CASE = Path(__file__).parent / "cases" / "logic_estimate.txt"
ENCODER_CASE = Path(__file__).parent / "cases" / "encoder_estimate.txt"


@pytest.fixture(scope="module", autouse=True)
def known_estimate():
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(monitor, "LOGIC_ESTIMATE", ESTIMATE_CASE)
        patch.setattr(monitor, "ENCODER_ESTIMATE", ENCODER_CASE)
        yield


# the deck's timeline, in clock periods
ENABLE_ON = 3 * PERIOD
RAMP = 157.6 * PERIOD
RAMP_CYCLES = 260
TOP = RAMP + 100e-12 + RAMP_CYCLES * PERIOD
DOWN = RAMP + 263.3 * PERIOD
UP = DOWN + 24 * PERIOD
ENABLE_OFF = UP + 8 * PERIOD
STOP = ENABLE_OFF + 400e-9
VALID_ON = ENABLE_ON + 1070e-9

CONVERTING_MA = 1.2
SLEEP_UA = 0.5
VCMP = 1.406


def rail_source(time):
    changes = [(0, 1.68), (TOP, monitor.centre(15)), (DOWN, monitor.centre(0)), (UP, monitor.centre(15))]
    rail = np.full_like(time, 1.68)
    for when, value in changes:
        rail = np.where(time >= when, value, rail)
    ramp = (time >= RAMP) & (time < TOP)
    return np.where(ramp, 1.39 + 2.24e-3 * (time - RAMP) / PERIOD, rail)


def logic(time, changes, width):
    """Bits, least significant first, of a word that takes each (time, value) in turn."""
    changes = sorted(changes)
    index = np.searchsorted([when for when, _ in changes], time, side="right") - 1
    value = np.array([word for _, word in changes])[np.maximum(index, 0)]
    return [VDD * ((value >> bit) & 1).astype(float) for bit in range(width)]


def record(transitions=None, valid_on=VALID_ON, trim_changes=(), latency=None, stuck=None,
           reverse_at=None, ripple=(), shift_mv=0.0, sleep_ua=SLEEP_UA, clock_ua=0.0, stop=STOP):
    """A converter with the given transition levels and two edges of latency, 0.3 ns clock to output.

    latency maps a step number to its own latency in edges, stuck a step number to a final code, and
    ripple lists (time, millivolts) of comparator rail ripple in the cycle that holds the time.
    """
    levels = monitor.ideal(np.arange(1, 16)) if transitions is None else np.asarray(transitions)
    latency, stuck = latency or {}, stuck or {}
    time = np.arange(0, stop, STEP)
    rail = rail_source(time)
    edges = np.arange(PERIOD / 2, stop, PERIOD)
    codes = np.searchsorted(np.sort(levels), np.interp(edges - 0.1e-9, time, rail), side="right")
    if reverse_at is not None:
        codes[np.searchsorted(edges, reverse_at)] -= 1
    outputs = [(0.0, 0)] + [(edge + PERIOD + 0.3e-9, int(code)) for edge, code in zip(edges, codes)]
    for number, when, before, following in ((1, DOWN, 15, UP), (2, UP, 0, ENABLE_OFF)):
        if when + 4 * PERIOD > stop:
            continue
        first = np.nonzero(edges > when)[0][0]
        ready = edges[first + latency.get(number, 2) - 1] + 0.3e-9 - 1e-12
        outputs = [(moment, before if when < moment < ready else code) for moment, code in outputs]
        if number in stuck:
            outputs = [(moment, stuck[number]) if ready <= moment < following + 1.5 * PERIOD else (moment, code)
                       for moment, code in outputs]
    outputs = [(moment, 0 if moment > ENABLE_OFF else code) for moment, code in outputs]

    phase = np.mod(time - PERIOD / 2, PERIOD) / PERIOD
    vcmp = VCMP + 1e-3 * shift_mv * (time > valid_on) + 0.002 * (phase > 0.5)
    for when, millivolts in ripple:
        start = edges[np.searchsorted(edges, when) - 1]
        vcmp = vcmp + 1e-3 * millivolts * ((time > start + 5e-9) & (time < start + 6e-9))
    vcmp = np.where(time > ENABLE_OFF, VCMP * np.exp(-(time - ENABLE_OFF) / 40e-9), vcmp)

    supply = np.where(time < ENABLE_ON, sleep_ua * 1e-6, CONVERTING_MA * 1e-3)
    supply = np.where(time > ENABLE_OFF, sleep_ua * 1e-6 + 60e-6 * (time < ENABLE_OFF + 280e-9), supply)
    supply = supply + 2e-6 * clock_ua * (time > ENABLE_OFF) * (phase < 0.5)

    columns = {
        "time": time,
        "v(clk)": np.where(np.mod(time - PERIOD / 2, PERIOD) < PERIOD / 2, VDD, 0.0),
        "v(enable)": VDD * ((time > ENABLE_ON) & (time < ENABLE_OFF)),
        "v(vrail_source)": rail,
        "v(valid)": VDD * ((time > valid_on) & (time < ENABLE_OFF)),
        "v(xdut.vcmp)": vcmp,
        "i(vdda)": -supply,
    }
    for bit, signal in enumerate(logic(time, outputs, 4)):
        columns[f"v(code{bit})"] = signal
    offset = [(0, 29), (600e-9, 31), (900e-9, 27), *[(when, value) for when, value, _ in trim_changes]]
    for bit, signal in enumerate(logic(time, offset, 6)):
        columns[f"v(trim_offset{bit})"] = signal
    for bit, signal in enumerate(logic(time, [(0, 16), (700e-9, 14)], 5)):
        columns[f"v(trim_rail{bit})"] = signal
    for bit, signal in enumerate(logic(time, [(0, 1)], 2)):
        columns[f"v(trim_span{bit})"] = signal
    return columns


def figures(columns):
    result, _ = monitor.figures(columns, VDD, PERIOD)
    return result


@pytest.fixture(scope="module")
def ideal():
    return monitor.figures(record(), VDD, PERIOD)


def test_ideal_run(ideal):
    result, errors = ideal
    assert errors == []
    assert result["code_errors"] == 0
    assert [result[f"centre{code}_code"] for code in range(16)] == list(range(16))
    assert result["wake_ns"] == pytest.approx(1070, abs=0.2)
    assert result["valid_before_trim"] == 0
    assert (result["trim_offset"], result["trim_rail"], result["trim_span"]) == (27, 14, 1)
    assert result["inl_max_lsb"] < 0.1
    assert abs(result["midscale_error_lsb"]) < 0.1
    assert result["code_reversals"] == 0
    assert result["missing_transitions"] == 0
    assert result["ramp_step_mv"] == pytest.approx(2.24, abs=0.01)
    assert result["ripple_mv"] == pytest.approx(2.0, abs=0.05)
    assert result["power_analog_mw"] == pytest.approx(CONVERTING_MA * VDD, rel=1e-3)
    assert result["sleep_analog_ua"] == pytest.approx(SLEEP_UA, rel=1e-3)
    assert result["power_mw"] == pytest.approx(CONVERTING_MA * VDD + 0.006 + 0.020, rel=1e-3)
    assert result["sleep_ua"] == pytest.approx(SLEEP_UA + 0.002 + 0.001, rel=1e-3)
    assert result["vcmp_shift_mv"] == pytest.approx(0, abs=0.01)


def test_steps_take_two_edges_from_mid_evaluation(ideal):
    result, _ = ideal
    assert result["step1_cycles"] == pytest.approx(1.6 + 0.3e-9 / PERIOD, abs=0.06)
    assert result["step2_cycles"] == pytest.approx(1.6 + 0.3e-9 / PERIOD, abs=0.06)


@pytest.mark.parametrize("down,up", [(3, 4), (4, 3)])
def test_step_takes_the_worst_of_unequal_steps_in_either_order(down, up):
    result = figures(record(latency={1: down, 2: up}))
    assert result["step_cycles"] == pytest.approx(3.6 + 0.3e-9 / PERIOD, abs=0.06)


def test_a_wrong_final_code_fails_the_step():
    result = figures(record(stuck={2: 13}))
    assert result["step2_code"] == 13
    assert result["step_cycles"] == pytest.approx(8, abs=0.02)


def test_one_code_off_is_allowed_two_are_not():
    levels = monitor.ideal(np.arange(1, 16))
    levels[5] -= monitor.LSB
    levels[9:11] -= 2 * monitor.LSB
    result = figures(record(levels))
    assert result["centre5_code"] == 6
    assert result["centre9_code"] == 11
    assert result["code_errors"] == 1


def ramp_rails():
    # the rail at each conversion of the ramp, sampled an eighth of a period before its edge
    edges = np.arange(PERIOD / 2, TOP, PERIOD)
    instants = edges[edges > RAMP + PERIOD] - PERIOD / 8
    return 1.39 + 2.24e-3 * (instants - RAMP - 100e-12) / PERIOD


@pytest.mark.parametrize("offset,read", [(-0.3e-3, 6), (0.3e-3, 5)])
def test_centre_reads_the_conversion_nearest_it(offset, read):
    rails = ramp_rails()
    nearest = rails[np.argmin(np.abs(rails - monitor.centre(5)))]
    assert abs(nearest - monitor.centre(5)) < 1.12e-3
    levels = monitor.ideal(np.arange(1, 16))
    levels[5] = nearest + offset
    assert figures(record(levels))["centre5_code"] == read


def test_codes_before_valid_are_errors():
    valid_on = RAMP + 40 * PERIOD
    result = figures(record(valid_on=valid_on))
    assert result["code_errors"] == 2
    assert "centre1_code" not in result
    assert result["centre2_code"] == 2
    assert result["wake_ns"] == pytest.approx((valid_on - ENABLE_ON) * 1e9, abs=0.2)


def test_trim_change_after_valid_counts_cycles():
    changes = [(VALID_ON + 10.25 * PERIOD, 28, None), (VALID_ON + 13.25 * PERIOD, 27, None)]
    assert figures(record(trim_changes=changes))["valid_before_trim"] == 13


def test_no_valid_leaves_no_wake_and_every_centre_wrong():
    result, errors = monitor.figures(record(valid_on=10e-6), VDD, PERIOD)
    assert "wake_ns" not in result
    assert "inl_max_lsb" not in result
    assert result["code_errors"] == 16
    assert any(error.startswith("steps") for error in errors)
    assert any(error.startswith("ramp") for error in errors)


def test_midscale_error_has_its_sign_and_scale():
    levels = monitor.ideal(np.arange(1, 16))
    levels[7] += 0.0175
    assert figures(record(levels))["midscale_error_lsb"] == pytest.approx(0.5, abs=0.1)
    levels[7] -= 0.035
    assert figures(record(levels))["midscale_error_lsb"] == pytest.approx(-0.5, abs=0.1)


def test_inl_is_against_the_ideal_levels_not_a_fitted_line():
    wide = monitor.ideal(8) + (monitor.ideal(np.arange(1, 16)) - monitor.ideal(8)) * 1.17
    result = figures(record(wide))
    assert result["inl_max_lsb"] == pytest.approx(0.17 * 7, abs=0.1)
    assert abs(result["midscale_error_lsb"]) < 0.1


@pytest.mark.parametrize("first,second", [(0.6, -0.9), (-0.9, 0.6), (0.9, -0.6), (-0.6, 0.9)])
def test_inl_takes_the_larger_of_unequal_errors_in_either_order(first, second):
    levels = monitor.ideal(np.arange(1, 16))
    levels[2] += first * monitor.LSB
    levels[11] += second * monitor.LSB
    assert figures(record(levels))["inl_max_lsb"] == pytest.approx(0.9, abs=0.08)


def test_missing_transition_is_counted_and_fails_the_inl():
    levels = monitor.ideal(np.arange(1, 16))
    levels[14] = 2.5
    result = figures(record(levels))
    assert result["missing_transitions"] == 1
    assert result["inl_max_lsb"] > 1.0


def test_reversal_is_counted():
    assert figures(record(reverse_at=RAMP + 150 * PERIOD + 0.2e-9))["code_reversals"] == 1


@pytest.mark.parametrize("early,late", [(3.0, 5.0), (5.0, 3.0)])
def test_ripple_takes_the_worst_cycle_in_either_order(early, late):
    result = figures(record(ripple=[(VALID_ON + 10 * PERIOD, early), (RAMP + 100 * PERIOD, late)]))
    assert result["ripple_mv"] == pytest.approx(2.0 + 5.0, abs=0.05)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_vcmp_shift_has_its_sign(shift):
    assert figures(record(shift_mv=shift))["vcmp_shift_mv"] == pytest.approx(shift, abs=0.05)


def test_sleep_current_leaves_out_the_discharge():
    assert figures(record(sleep_ua=1.5))["sleep_analog_ua"] == pytest.approx(1.5, rel=1e-3)


def test_sleep_current_takes_whole_clock_cycles():
    assert figures(record(clock_ua=0.04))["sleep_analog_ua"] == pytest.approx(SLEEP_UA + 0.04, abs=1e-3)


def test_short_power_down_fails():
    result, errors = monitor.figures(record(stop=ENABLE_OFF + 360e-9), VDD, PERIOD)
    assert "sleep_ua" not in result
    assert any(error.startswith("sleep") for error in errors)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path / "monitor.dat", monitor.NAMES)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "monitor.dat"
    write(path, record(stop=40e-9))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        load(path, monitor.NAMES)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "monitor.dat"
    columns = record(stop=40e-9)
    del columns["i(vdda)"]
    write(path, columns)
    with pytest.raises(RecordError):
        load(path, monitor.NAMES)


def test_main_reports_a_missing_setting(tmp_path, monkeypatch):
    write(tmp_path / "monitor.dat", record(stop=40e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_FCLK", "125e6")
    assert monitor.main() == 1


def test_main_leaves_out_the_figures_of_a_missing_part(tmp_path, monkeypatch, capsys):
    write(tmp_path / "monitor.dat", record(stop=DOWN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_FCLK", "125e6")
    monitor.main()
    output = capsys.readouterr()
    assert "code_errors = 0" in output.out
    assert "inl_max_lsb" in output.out
    assert "step_cycles" not in output.out
    assert "no full-scale step" in output.err


def test_a_run_without_the_ramp_has_every_centre_wrong(tmp_path):
    result, errors = monitor.figures(record(stop=RAMP), VDD, PERIOD)
    assert result["code_errors"] == 16
    assert any("no ramp" in error for error in errors)


def test_fast_clock_run_gives_calibration_and_steps_only():
    result, errors = monitor.figures(record(), VDD, 1 / 200e6)
    assert errors == []
    assert "wake_ns" in result and "step_cycles" in result and "trim_offset" in result
    for name in ("code_errors", "inl_max_lsb", "ripple_mv", "power_mw", "sleep_ua"):
        assert name not in result


def test_estimate_is_read_strictly(tmp_path):
    assert monitor.logic_estimate() == {"power_valid_uw": 6.0, "leakage_ua": 0.002}
    garbled = tmp_path / "estimate.txt"
    garbled.write_text("power_valid_uw = 6.0\nleakage_ua 0.002\n")
    with pytest.raises(RecordError):
        monitor.logic_estimate(garbled)
    with pytest.raises(RecordError):
        monitor.logic_estimate(tmp_path / "absent.txt")


def test_encoder_estimate_is_read_strictly(tmp_path):
    assert monitor.encoder_estimate() == {"power_converting_uw": 20.0, "leakage_ua": 0.001}
    for text in ("power_converting_uw = 20\n", "power_converting_uw = 20\nleakage_ua = x\n",
                 "power_valid_uw = 20\nleakage_ua = 0.001\n"):
        garbled = tmp_path / "estimate.txt"
        garbled.write_text(text)
        with pytest.raises(RecordError):
            monitor.encoder_estimate(garbled)
    with pytest.raises(RecordError):
        monitor.encoder_estimate(tmp_path / "absent.txt")


def test_missing_encoder_estimate_leaves_out_the_supply_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(monitor, "ENCODER_ESTIMATE", tmp_path / "absent.txt")
    result, errors = monitor.figures(record(), VDD, PERIOD)
    assert "power_mw" not in result and "sleep_ua" not in result
    assert "power_analog_mw" in result
    assert any(error.startswith("estimate") for error in errors)
