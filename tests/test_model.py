import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from hokdroop import model
from hokdroop.model import LSB, ModelError
from tests.cases import model_sweeps as synthetic

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/model_sweeps.txt"
BENCH = ROOT / "tests/decision_bench.sv"

# the synthetic corner's restored trims, where x is exactly 0.4 of the rail less 0.4 mV
RESTORED = model.Calibration(offset=25, rail=20, span=1, calibrated=True, outcome="restored")
INL_RESTORED = 0.001 / LSB


@pytest.fixture(scope="module")
def params():
    return model.load(CASE)


def write(path, values):
    synthetic.write(path, values)
    return path


def lines(path):
    return path.read_text().splitlines(keepends=True)


def shifted(params, comparator, lsb):
    """The corner with one threshold moved by lsb rail LSB (0.4 of it at x)."""
    offsets = np.zeros(15)
    offsets[comparator - 1] = 0.4 * LSB * lsb
    return params.shifted(offsets)


# sweep file

def test_generated_case_is_current():
    assert CASE.read_text() == synthetic.text(synthetic.synthetic())


def test_reads_the_case(params):
    values = model.read_sweeps(CASE)
    assert len(values) == 164
    assert values["x_low_t32"] == pytest.approx(synthetic.x_of(12 * 1.2 - 0.01, 32), rel=1e-6)
    assert params.sigma is not None and params.sigma_samples == 30


def test_reads_a_corner_without_sigma(tmp_path):
    params = model.load(write(tmp_path / "ss.txt", synthetic.synthetic(sigma=False)))
    assert params.sigma is None
    with pytest.raises(ModelError):
        model.mismatch_offsets(params, 3)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_sweeps(tmp_path / "none.txt")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("x_low_t32 = ", "x_low_t32 "), "not 'name = number'"),
    (lambda text: text.replace("vcmp_a = 1.300000e+00", "vcmp_a = 1.3V"), "not 'name = number'"),
    (lambda text: text.replace("vcmp_b = 1.500000e+00", "vcmp_b = abc"), "not 'name = number'"),
    (lambda text: text.replace("vcmp_b = 1.500000e+00", "vcmp_b = nan"), "not 'name = number'"),
    (lambda text: text.replace("vcmp_b = 1.500000e+00", "vcmp_b = 1e999"), "not finite"),
    (lambda text: text + "vdd = 1.8\n", "given twice"),
    (lambda text: re.sub(r"threshold_s2_b_k7 = \S+\n", "", text), "threshold_s2_b_k7 is missing"),
    (lambda text: re.sub(r"sigma_k4 = \S+\n", "", text), "sigma is partial"),
    (lambda text: text + "threshold_s4_a_k1 = 0.5\n", "not a sweep name"),
    (lambda text: "".join(text.splitlines(keepends=True)[:80]), "missing"),
    (lambda text: "", "missing"),
    (lambda text: "Error: no such vector x_low_t0\n" + text, "not 'name = number'"),
])
def test_garbled_file_raises(tmp_path, garble, message):
    path = tmp_path / "garbled.txt"
    path.write_text(garble(CASE.read_text()))
    with pytest.raises(ModelError, match=message):
        model.read_sweeps(path)


def test_flat_divider_raises(tmp_path):
    values = synthetic.synthetic()
    for t in (0, 32, 63):
        values[f"x_low_t{t}"] = 0.5
    with pytest.raises(ModelError, match="does not follow the trim"):
        model.load(write(tmp_path / "flat.txt", values))


def test_one_threshold_rail_raises(tmp_path):
    values = synthetic.synthetic()
    values["vcmp_b"] = values["vcmp_a"]
    with pytest.raises(ModelError, match="same comparator rail"):
        model.load(write(tmp_path / "rail.txt", values))


# parameters

def test_regulator(params):
    assert params.vcmp(0) == pytest.approx(1.204)
    assert params.vcmp(31) == pytest.approx(1.597)
    assert params.vcmp(15.5) == pytest.approx((1.204 + 1.597) / 2)


def test_divider_follows_the_trim_bank(params):
    # a quadratic through the three trims misses the physics by about 2.6 mV at x
    t = np.arange(64)
    for selection, units in (("low", 12), ("high", 16), ("middle", 14.05)):
        exact = synthetic.x_of(units * 1.2 + synthetic.INJECTED, t)
        assert np.max(np.abs(params.x_calibration(selection, t) - exact)) < 1e-6
    for rail in (1.40, 1.68, 1.96):
        exact = synthetic.x_of(10 * rail + synthetic.INJECTED, t)
        assert np.max(np.abs(params.x_conversion(rail, t) - exact)) < 1e-6
    assert params.gain(25) == pytest.approx(0.4, rel=1e-6)
    assert params.intercept(25) == pytest.approx(-0.01 / 25, abs=1e-6)


def test_thresholds_and_sensitivity(params):
    k = np.arange(1, 16)
    sensitivity = params.sensitivity()
    assert np.allclose(sensitivity, synthetic.slope(k), atol=1e-5)
    for span in range(4):
        assert np.allclose(params.thresholds(params.vcmp_a, span), params.thresholds_a[span])
        assert np.allclose(params.thresholds(params.vcmp_b, span), params.thresholds_b[span])
    assert np.allclose(params.thresholds(params.vcmp(20), 1), 0.56 + 0.014 * k, atol=1e-6)


# static transfer, known answers

def test_restored_levels(params):
    levels = model.transition_levels(params, RESTORED)
    assert np.allclose(levels, 1.400 + 0.035 * np.arange(1, 16) + 0.001, atol=2e-6)
    found = model.linearity(levels)
    assert np.allclose(found.inl, INL_RESTORED, atol=1e-4)
    assert np.allclose(found.dnl, 0.0, atol=1e-4)
    assert found.midscale_error == pytest.approx(INL_RESTORED, abs=1e-4)
    assert found.span_error == pytest.approx(0.0, abs=1e-4)


def test_one_lsb_threshold_step(params):
    found = model.linearity(model.transition_levels(shifted(params, 5, 1.0), RESTORED))
    assert found.inl[4] == pytest.approx(1.0 + INL_RESTORED, abs=1e-3)
    assert found.dnl[3] == pytest.approx(1.0, abs=1e-3)
    assert found.dnl[4] == pytest.approx(-1.0, abs=1e-3)
    assert np.allclose(np.delete(found.dnl, [3, 4]), 0.0, atol=1e-3)


def test_span_and_midscale_errors(params):
    found = model.linearity(model.transition_levels(shifted(params, 15, 0.5), RESTORED))
    assert found.span_error == pytest.approx(0.5, abs=1e-3)
    found = model.linearity(model.transition_levels(shifted(params, 8, -0.3), RESTORED))
    assert found.midscale_error == pytest.approx(-0.3 + INL_RESTORED, abs=1e-3)


@pytest.mark.parametrize("values", [[0.7, -0.2, 0.1], [0.1, -0.2, 0.7], [-0.7, 0.2, 0.1], [0.1, 0.2, -0.7]])
def test_largest_magnitude_either_place(values):
    assert model.largest_magnitude(values) == pytest.approx(0.7)


@pytest.mark.parametrize("midscale, span", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_residual_is_the_larger(midscale, span):
    found = model.Linearity(np.zeros(15), np.zeros(14), midscale, span)
    assert found.residual == pytest.approx(0.5)


@pytest.mark.parametrize("first, last", [(0.2, -0.45), (-0.45, 0.2), (0.45, -0.2), (-0.2, 0.45)])
def test_worst_dnl_and_inl_either_end(params, first, last):
    offsets = np.zeros(15)
    offsets[1], offsets[13] = 0.4 * LSB * first, 0.4 * LSB * last
    result = model.static_figures(params.shifted(offsets), RESTORED)
    assert result["dnl_lsb"] == pytest.approx(0.45, abs=1e-3)
    worst = first if abs(first) > abs(last) else last
    assert result["inl_lsb"] == pytest.approx(abs(worst + INL_RESTORED), abs=1e-3)


def test_transition_rms():
    ideal = model.ideal_levels()
    assert model.transition_rms_lsb(ideal + LSB, ideal) == pytest.approx(1.0)
    alternating = ideal + 0.5 * LSB * (-1.0) ** np.arange(15)
    assert model.transition_rms_lsb(alternating, ideal) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        model.transition_rms_lsb(ideal[:14], ideal[:14])
    with pytest.raises(ModelError):
        model.transition_rms_lsb(np.where(np.arange(15) == 3, np.nan, ideal), ideal)


# conversion edges

def test_codes_rise_through_each_level(params):
    levels = model.transition_levels(params, RESTORED)
    assert np.array_equal(model.convert(params, RESTORED, levels + 2e-4), np.arange(1, 16))
    assert np.array_equal(model.convert(params, RESTORED, levels - 2e-4), np.arange(0, 15))
    assert model.convert(params, RESTORED, [1.30])[0] == 0
    assert model.convert(params, RESTORED, [2.00])[0] == 15


def test_encoder_bubbles():
    def thermometer(*high):
        return np.isin(np.arange(1, 16), high)
    assert model.encode(thermometer(1, 2, 3, 4, 5)) == 5
    assert model.encode(thermometer(1, 2, 3, 5)) == 5
    assert model.encode(thermometer(1, 2, 3, 6)) == 3 | 6
    assert model.encode(thermometer(*range(1, 16))) == 15
    assert model.encode(thermometer()) == 0


# calibration

def test_localparams_from_the_logic():
    constants = model.design()
    text = (ROOT / "rtl/hokdroop_cal.sv").read_text()
    for name in model.DESIGN_NAMES:
        assert re.search(rf"localparam\b[^;]*\b{name}\b", text), name
    assert constants.span_budget == constants.span_step_codes * abs(constants.slope)


def test_localparams_follow_an_edit(tmp_path):
    path = tmp_path / "edited.sv"
    path.write_text((ROOT / "rtl/hokdroop_cal.sv").read_text().replace("D_STAR = -27", "D_STAR = -31"))
    assert model.design(path).d_star == -31
    path.write_text((ROOT / "rtl/hokdroop_cal.sv").read_text().replace("localparam int SLOPE = -21;", ""))
    with pytest.raises(ModelError, match="SLOPE"):
        model.design(path)


@pytest.mark.parametrize("threshold", np.linspace(0.3, 0.9, 61))
def test_search_finds_the_last_code_above(params, threshold):
    def above(t):
        return params.x_calibration("low", t) > threshold
    codes = [t for t in range(64) if above(t)]
    assert model.search(above) == (max(codes) if codes else 0)


def test_secant_rounds_like_the_quotient():
    constants = model.design()
    for difference in range(-63, 64):
        error = constants.d_star - 32 * difference
        exact = Fraction(error, constants.slope)
        rounded = int(np.floor(abs(exact) + Fraction(1, 2)))
        change = min(rounded, 64) * (1 if exact > 0 else -1)
        assert model.secant(difference, constants) == (change, abs(error) > 378), difference


@pytest.mark.parametrize("target, span, expected", [(20, 1, (1, 20)), (40, 1, (0, 22)), (-3, 1, (2, 15)),
                                                     (-30, 1, (3, 6)), (70, 1, (0, 52)), (20, 3, (3, 20))])
def test_span_choice(target, span, expected):
    assert model.span_choice(target, span, model.design()) == expected


def test_calibrates_the_case(params):
    found = model.calibrate(params)
    assert found.calibrated and found.span == 1 and abs(found.rail - 20) <= 1 and found.offset in (25, 26)
    threshold = params.thresholds(params.vcmp(found.rail), found.span)[7]
    assert found.offset == max(t for t in range(64) if params.x_calibration("middle", t) > threshold)
    assert model.linearity(model.transition_levels(params, found)).residual < 0.25


@pytest.mark.parametrize("restored_at, span", [(38, 0), (2, 2), (-16, 3)])
def test_calibration_picks_the_span_code(tmp_path, restored_at, span):
    params = model.load(write(tmp_path / "case.txt", synthetic.synthetic(restored_at=restored_at)))
    found = model.calibrate(params)
    assert found.calibrated and found.span == span and abs(found.rail - 20) <= 2


@pytest.mark.parametrize("restored_at, span, rail, outcome", [
    (-45, 3, 0, "rail move clamped"), (-50, 3, 0, "span error beyond the budget"),
    (60, 0, 31, "rail move clamped"), (80, 0, 31, "span error beyond the budget")])
def test_span_out_of_reach_fails(tmp_path, restored_at, span, rail, outcome):
    params = model.load(write(tmp_path / "case.txt", synthetic.synthetic(restored_at=restored_at)))
    found = model.calibrate(params)
    assert (found.calibrated, found.span, found.rail, found.outcome) == (False, span, rail, outcome)


def test_low_reference_restarts(tmp_path):
    params = model.load(write(tmp_path / "low.txt", synthetic.synthetic(vref=0.6)))
    found = model.calibrate(params)
    assert not found.calibrated and found.attempts == model.ATTEMPTS


def test_noise_is_seeded_and_used(params):
    first = model.calibrate(params, noise=True, rng=np.random.default_rng(5))
    again = model.calibrate(params, noise=True, rng=np.random.default_rng(5))
    assert first == again
    loud = model.Noise(0.0, 0.03)
    results = {model.calibrate(params, noise=loud, rng=np.random.default_rng(seed)) for seed in range(8)}
    assert len(results) > 1


# calibration against the logic, on identical decisions

@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "decision_bench", "-o", str(binary),
                    str(ROOT / "rtl/hokdroop_cal.sv"), str(BENCH)], check=True, capture_output=True, text=True)
    return folder, binary


def decision_table(params):
    rows = []
    for selection in ("low", "high", "middle"):
        for span in range(4):
            for rail in range(32):
                thresholds = params.thresholds(params.vcmp(rail), span)
                x = params.x_calibration(selection, np.arange(64))
                for k1, k8, k15 in zip(x > thresholds[0], x > thresholds[7], x > thresholds[14]):
                    rows.append(f"{int(k1)}{int(k8)}{int(k15)}\n")
    return "".join(rows)


@pytest.mark.parametrize("changes", [{}, {"restored_at": 38}, {"restored_at": 2}, {"restored_at": -16},
                                     {"restored_at": 11}, {"restored_at": -45}, {"restored_at": -50},
                                     {"restored_at": 60}, {"restored_at": 80}, {"restored_at": 110},
                                     {"restored_at": 20, "span_step": 30}, {"vref": 0.6}])
def test_calibration_matches_the_logic(tmp_path, logic, changes):
    folder, binary = logic
    params = model.load(write(tmp_path / "case.txt", synthetic.synthetic(**changes)))
    table = tmp_path / "decisions.txt"
    table.write_text(decision_table(params))
    done = subprocess.run(["vvp", "-n", str(binary), f"+table={table}", "+limit=3000"], capture_output=True,
                          text=True, check=True, cwd=folder)
    match = re.search(r"result (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)", done.stdout)
    assert match, done.stdout
    offset, rail, span, valid, finished, _ = (int(field) for field in match.groups())
    found = model.calibrate(params)
    if found.outcome == "end code at every start":
        assert not finished and not valid
    else:
        assert (offset, rail, span, bool(valid), bool(finished)) == (found.offset, found.rail, found.span,
                                                                     found.calibrated, True)


# sine test

def test_ideal_quantiser_gives_four_bits():
    rails, cycles = model.sine_input()
    codes = np.clip(np.floor((rails - model.RAIL_LOW) / LSB), 0, 15).astype(int)
    assert model.enob(codes, cycles) == pytest.approx(4.0, abs=0.1)
    halved = np.clip(np.floor((rails - model.RAIL_LOW) / (2 * LSB)), 0, 15).astype(int)
    assert model.enob(halved, cycles) < 3.1


def test_coherent_record():
    rails, cycles = model.sine_input(4096)
    assert cycles == 331 and model.is_prime(cycles)
    assert rails.min() >= 1.40 and rails.max() <= 1.96
    assert np.ptp(rails) == pytest.approx(0.56, rel=1e-3)


def test_histogram_levels_of_an_ideal_quantiser():
    rails, _ = model.sine_input(65536)
    codes = np.clip(np.floor((rails - model.RAIL_LOW) / LSB), 0, 15).astype(int)
    levels = model.histogram_levels(model.histogram(codes))
    assert np.max(np.abs(levels - model.ideal_levels())) < 0.01 * LSB


def test_sine_on_the_case(params):
    calibration = model.calibrate(params)
    sine = model.sine_test(params, calibration, rng=np.random.default_rng(1))
    assert 3.6 < sine.enob < 4.0
    assert sine.counts.sum() == model.SINE_LENGTH and np.all(sine.counts > 0)


# figures

def test_figures(params):
    result = model.figures(params, mismatch_samples=10)
    for name in ("dnl_lsb", "inl_lsb", "midscale_error_lsb", "span_error_lsb", "residual_lsb", "trim_offset",
                 "trim_rail", "trim_span", "calibrated", "enob_bits", "noise_ktc_uv", "noise_comparator_uv",
                 "vcmp_sensitivity_least", "vcmp_sensitivity_largest", "mismatch_dnl_lsb"):
        assert name in result, name
    assert result["noise_ktc_uv"] == pytest.approx(12.0)
    assert result["vcmp_sensitivity_least"] == pytest.approx(0.215, abs=1e-4)
    assert result["vcmp_sensitivity_largest"] == pytest.approx(0.57, abs=1e-4)
    assert result["calibrated"] == 1 and result["mismatch_samples"] == 10


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hokdroop.model", str(CASE)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^trim_span = 1$", done.stdout, re.M)
    done = subprocess.run([sys.executable, "-m", "hokdroop.model", str(tmp_path / "none.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr


# calibration over the reachable trims

class Replay:
    """Decisions as Unresolved gives them, the undecided ones taken from a list of choices."""

    def __init__(self, params, choices):
        self.unresolved = model.Unresolved(params)
        self.choices = list(choices)
        self.taken = 0
        self.open = False

    def above(self, selection, comparator, offset, rail, span):
        answers = self.unresolved.answers(selection, comparator, offset, rail, span)
        if len(answers) == 1:
            return answers[0]
        if self.taken < len(self.choices):
            self.taken += 1
            return self.choices[self.taken - 1]
        self.open = True
        return False


def every_path(params):
    """Each calibration that some choice of the undecided decisions gives, by brute force."""
    found, pending = [], [[]]
    while pending:
        choices = pending.pop()
        replay = Replay(params, choices)
        calibration = model.calibrate(params, comparators=replay)
        if replay.open:
            pending += [choices + [False], choices + [True]]
        else:
            found.append(calibration)
    return found


def leaf(calibration):
    return (calibration.offset, calibration.rail, calibration.span, calibration.calibrated)


def with_decision(tmp_path, decision):
    return model.load(write(tmp_path / "decision.txt", synthetic.synthetic(decision=decision)))


def unresolved_at(tmp_path):
    # comparator 8 moved so that x at offset code 25 lies the given overdrive above its trip point
    params = with_decision(tmp_path, 1e-3)
    x = params.x_calibration("middle", 25)
    trip = params.trip_points(params.vcmp(20), 1)[7]

    def unresolved(overdrive):
        offsets = np.zeros(15)
        offsets[7] = x - overdrive - trip
        return model.Unresolved(params.shifted(offsets))
    return unresolved


def test_unresolved_band_edges(tmp_path):
    unresolved = unresolved_at(tmp_path)

    def answers(overdrive):
        return unresolved(overdrive).answers("middle", 8, 25, 20, 1)

    assert answers(1e-3 + 1e-6) == (True,)
    assert answers(1e-3 - 1e-6) == (False, True)
    assert answers(0.0) == (False, True)
    assert answers(-1e-3 + 1e-6) == (False, True)
    assert answers(-1e-3 - 1e-6) == (False,)


def test_search_outcomes_known_set():
    # codes up to 9 read high, 10 and 11 either way, 12 and above low
    def answers(t):
        return (True,) if t <= 9 else (False, True) if t <= 11 else (False,)
    assert model.search_outcomes(answers) == {9: 1, 10: 1, 11: 1}
    assert model.search_outcomes(lambda t: (t <= 9,)) == {9: 1}


def test_decision_just_outside_the_resolution_does_not_branch(tmp_path):
    unresolved = unresolved_at(tmp_path)

    def outcomes(overdrive):
        band = unresolved(overdrive)
        return model.search_outcomes(lambda t: band.answers("middle", 8, t, 20, 1))

    assert outcomes(1e-3 + 1e-6) == {25: 1}
    assert outcomes(1e-3 - 1e-6) == {24: 1, 25: 1}


def test_no_resolution_gives_the_calibration_alone(params):
    found = model.reachable(params)
    assert found.branches == 1 and found.restarts == 0
    assert [leaf(calibration) for calibration in found.leaves] == [leaf(model.calibrate(params))]


def test_reachable_trims_of_the_synthetic_corner(tmp_path):
    params = with_decision(tmp_path, 1e-3)
    found = model.reachable(params)
    assert {leaf(calibration): paths for calibration, paths in found.leaves.items()} == {
        (26, 19, 1, True): 2, (25, 20, 1, True): 6, (23, 22, 1, True): 2}
    assert found.branches == 10 and found.restarts == 0 and found.failed == 0
    assert leaf(model.calibrate(params)) in {leaf(calibration) for calibration in found.leaves}


@pytest.mark.parametrize("decision", [1e-3, 2e-3, 3e-3])
def test_reachable_trims_against_every_path(tmp_path, decision):
    params = with_decision(tmp_path, decision)
    found = model.reachable(params)
    paths = every_path(params)
    assert len(paths) == found.branches
    counted = {}
    for calibration in paths:
        counted[leaf(calibration)] = counted.get(leaf(calibration), 0) + 1
    assert counted == {leaf(calibration): count for calibration, count in found.leaves.items()}


def test_branch_limit(tmp_path):
    params = with_decision(tmp_path, 3e-3)
    assert model.reachable(params).followed == 34
    with pytest.raises(ModelError, match="more than 33"):
        model.reachable(params, limit=33)


def test_reachable_figures_take_the_worst(tmp_path):
    params = with_decision(tmp_path, 2e-3)
    result = model.reachable_figures(params)
    rows = [model.linearity(model.transition_levels(params, calibration))
            for calibration in model.reachable(params).calibrated]
    assert result["reachable_trims"] == 7 and result["reachable_branches"] == 22
    assert result["reachable_inl_lsb"] == pytest.approx(max(np.max(np.abs(row.inl)) for row in rows))
    assert abs(result["reachable_midscale_error_lsb"]) == pytest.approx(max(abs(row.midscale_error) for row in rows))
    worst = model.Calibration(result["reachable_inl_offset"], result["reachable_inl_rail"],
                              result["reachable_inl_span"], True, "worst")
    assert np.max(np.abs(model.linearity(model.transition_levels(params, worst)).inl)) == \
        pytest.approx(result["reachable_inl_lsb"])
    assert result["reachable_inl_lsb"] > model.static_figures(params, model.calibrate(params))["inl_lsb"]


def test_no_calibrated_branch_raises(tmp_path):
    params = model.load(write(tmp_path / "low.txt", synthetic.synthetic(vref=0.6, decision=1e-3)))
    with pytest.raises(ModelError, match="no branch"):
        model.reachable_figures(params)
