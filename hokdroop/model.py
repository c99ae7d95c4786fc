"""Behavioural model of the monitor, built from the block sweeps of one corner.

References:
  [spec] hokdroop specification, the four blocks, the binding rows and the model's paragraph.
  [plan] hokdroop architecture, sections Sampler and divider, Comparators, Regulator and Logic.
  [1241] IEEE Standard for Terminology and Test Methods for Analog-to-Digital Converters
         (IEEE Std 1241), sections on the sine-wave fit (three-parameter fit at a known
         frequency), signal to noise and distortion ratio, effective number of bits, and the
         code density (histogram) test with a sine wave.

The thermal noise of the sampler and the comparators is an estimate from ngspice's .noise, which
has no periodic noise analysis, and the figures that use it say so. The calibration is modelled at
the level of comparator decisions: the comparator rail is taken as settled at every search sample,
so the logic's settling waits and sink counts are not modelled.
"""

import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

RTL = Path(__file__).resolve().parents[1] / "rtl" / "hokdroop_cal.sv"

# transfer function, rail side [plan, Ports]
RAIL_LOW = 1.400
LSB = 0.035
CODES = 16
TRANSITIONS = 15
MIDSCALE = 8
TRANSITION_NUMBERS = np.arange(1, TRANSITIONS + 1)

OFFSET_CODES = 64
RAIL_CODES = 32
SPAN_CODES = 4
TRIM_POINTS = (0, 32, 63)
DECISION_COMPARATORS = (1, 8, 15)
RAIL_POINTS = (1.40, 1.96)
SELECTIONS = ("low", "high", "middle")

# sine test [spec, stretch rows]
SAMPLE_RATE = 125e6
SINE_FREQUENCY = 10e6
SINE_CENTRE = 1.68
SINE_AMPLITUDE = 0.28
SINE_PHASE = 0.3
SINE_LENGTH = 4096

SEED = 20240
MISMATCH_SAMPLES = 30

# a restart repeats every search from the nominal trims, which the logic does without end
ATTEMPTS = 8

# bound on the branches that the reachable-trims walk follows
BRANCH_LIMIT = 20000


class ModelError(Exception):
    pass


# sweep file

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"\s*({NAME})\s*=\s*({NUMBER})\s*")


def sweep_names(with_sigma):
    names = ["vdd", "temp", "vref", "clock_hz", "vcmp_n0", "vcmp_n31", "vcmp_a", "vcmp_b",
             "noise_ktc_v", "noise_comparator_v"]
    names += [f"decision_offset_k{k}" for k in DECISION_COMPARATORS]
    names += [f"x_rail_t{t}_v{round(100 * v)}" for t in TRIM_POINTS for v in RAIL_POINTS]
    names += [f"x_{selection}_t{t}" for selection in SELECTIONS for t in TRIM_POINTS]
    names += [f"threshold_s{s}_{side}_k{k}" for s in range(SPAN_CODES) for side in "ab"
              for k in TRANSITION_NUMBERS]
    if with_sigma:
        names += [f"sigma_k{k}" for k in TRANSITION_NUMBERS] + ["sigma_samples"]
    return names


def read_sweeps(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise ModelError(f"{path}:{number} is not 'name = number': {line.strip()!r}")
        name, value = match[1], float(match[2])
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        values[name] = value

    sigma = [name for name in sweep_names(True) if name.startswith("sigma_")]
    present = [name for name in sigma if name in values]
    if present and len(present) != len(sigma):
        absent = [name for name in sigma if name not in values]
        raise ModelError(f"{path}: mismatch sigma is partial, {absent[0]} is missing")
    expected = sweep_names(bool(present))
    missing = [name for name in expected if name not in values]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise ModelError(f"{path}: {missing[0]} is missing{more}")
    unknown = sorted(set(values) - set(expected))
    if unknown:
        raise ModelError(f"{path}: {unknown[0]} is not a sweep name")
    return values


# divider

@dataclass(frozen=True)
class TrimCurve:
    """x(t) = (p + q t) / (1 + c t), exact through three trims.

    The trim bank adds capacitance to a fixed total, so x of a fixed charge goes as 1 / (1 + c t);
    q takes up what the comparators' level-dependent input charge adds, and is zero without it.
    """
    p: float
    q: float
    c: float

    @classmethod
    def through(cls, trims, values):
        trims, values = np.asarray(trims, float), np.asarray(values, float)
        matrix = np.column_stack((np.ones(3), trims, -trims * values))
        if abs(np.linalg.det(matrix)) < 1e-9 * np.max(np.abs(matrix)) ** 3:
            raise ModelError(f"x does not follow the trim code: {values.tolist()} at {trims.tolist()}")
        p, q, c = np.linalg.solve(matrix, values)
        if min(1.0, 1.0 + c * (OFFSET_CODES - 1)) <= 0.0:
            raise ModelError(f"x of {values.tolist()} has a pole inside the trim range")
        return cls(float(p), float(q), float(c))

    def __call__(self, t):
        return (self.p + self.q * t) / (1.0 + self.c * t)


# parameters of one corner

@dataclass(frozen=True)
class Noise:
    ktc_v: float
    comparator_v: float


@dataclass(frozen=True)
class Parameters:
    vdd: float
    temp: float
    vref: float
    clock_hz: float
    vcmp_n0: float
    vcmp_n31: float
    vcmp_a: float
    vcmp_b: float
    thresholds_a: np.ndarray  # [span code, comparator - 1], at vcmp_a
    thresholds_b: np.ndarray
    conversion: tuple  # TrimCurve at each of RAIL_POINTS
    calibration: dict  # TrimCurve for each selection
    noise: Noise
    decision: np.ndarray  # overdrive each comparator needs within one evaluation, volts at x
    sigma: np.ndarray = None
    sigma_samples: int = 0

    @classmethod
    def from_sweeps(cls, sweeps):
        try:
            def curve(prefix, suffix=""):
                return TrimCurve.through(TRIM_POINTS, [sweeps[f"{prefix}_t{t}{suffix}"] for t in TRIM_POINTS])

            def table(side):
                return np.array([[sweeps[f"threshold_s{s}_{side}_k{k}"] for k in TRANSITION_NUMBERS]
                                 for s in range(SPAN_CODES)])

            sigma = None
            if "sigma_k1" in sweeps:
                sigma = np.array([sweeps[f"sigma_k{k}"] for k in TRANSITION_NUMBERS])
            parameters = cls(
                vdd=sweeps["vdd"], temp=sweeps["temp"], vref=sweeps["vref"], clock_hz=sweeps["clock_hz"],
                vcmp_n0=sweeps["vcmp_n0"], vcmp_n31=sweeps["vcmp_n31"],
                vcmp_a=sweeps["vcmp_a"], vcmp_b=sweeps["vcmp_b"],
                thresholds_a=table("a"), thresholds_b=table("b"),
                conversion=tuple(curve("x_rail", f"_v{round(100 * v)}") for v in RAIL_POINTS),
                calibration={selection: curve(f"x_{selection}") for selection in SELECTIONS},
                noise=Noise(sweeps["noise_ktc_v"], sweeps["noise_comparator_v"]),
                decision=np.interp(TRANSITION_NUMBERS, DECISION_COMPARATORS,
                                   [sweeps[f"decision_offset_k{k}"] for k in DECISION_COMPARATORS]),
                sigma=sigma,
                sigma_samples=int(sweeps.get("sigma_samples", 0)),
            )
        except KeyError as error:
            raise ModelError(f"the sweeps lack {error.args[0]}") from None

        if parameters.vcmp_b == parameters.vcmp_a:
            raise ModelError("both threshold sweeps were taken at the same comparator rail")
        gains = [parameters.gain(t) for t in range(OFFSET_CODES)]
        if min(gains) <= 0.0:
            raise ModelError("x in conversion does not rise with the rail")
        if sigma is not None and np.any(sigma < 0.0):
            raise ModelError("a mismatch sigma is negative")
        if min(parameters.noise.ktc_v, parameters.noise.comparator_v) < 0.0:
            raise ModelError("a noise estimate is negative")
        return parameters

    # regulator [plan, Regulator]
    def vcmp(self, rail_code):
        return self.vcmp_n0 + (self.vcmp_n31 - self.vcmp_n0) * rail_code / (RAIL_CODES - 1)

    # comparators, each threshold linear in the comparator rail [plan, Comparators]
    def sensitivity(self):
        return (self.thresholds_b - self.thresholds_a) / (self.vcmp_b - self.vcmp_a)

    # A comparator is captured at the end of its evaluation, so x must pass its DC trip point by
    # the overdrive that decides within that time. The overdrive is measured for comparators 1, 8
    # and 15 and taken as linear in between.
    def thresholds(self, vcmp, span_code):
        return self.trip_points(vcmp, span_code) + self.decision

    def trip_points(self, vcmp, span_code):
        return self.thresholds_a[span_code] + self.sensitivity()[span_code] * (vcmp - self.vcmp_a)

    # divider, x = G(t) v + E(t) in conversion [plan, Sampler and divider]
    def gain(self, t):
        low, high = (curve(t) for curve in self.conversion)
        return (high - low) / (RAIL_POINTS[1] - RAIL_POINTS[0])

    def intercept(self, t):
        return self.conversion[0](t) - self.gain(t) * RAIL_POINTS[0]

    def x_conversion(self, rail, t):
        return self.gain(t) * np.asarray(rail) + self.intercept(t)

    def x_calibration(self, selection, t):
        return self.calibration[selection](t)

    def shifted(self, offsets):
        """The same corner with every threshold moved by offsets (volts at x, one a comparator)."""
        offsets = np.asarray(offsets, float)
        return replace(self, thresholds_a=self.thresholds_a + offsets, thresholds_b=self.thresholds_b + offsets)


def load(path):
    return Parameters.from_sweeps(read_sweeps(path))


def noise_of(params, noise):
    if noise is None or noise is False:
        return None
    return params.noise if noise is True else noise


# mismatch

def mismatch_offsets(params, count, seed=SEED):
    """Threshold offsets at x, one row a sample, from each comparator's sigma.

    A sample moves its threshold by the same amount at every span code and comparator rail, since
    the sweeps give one sigma a comparator.
    """
    if params.sigma is None:
        raise ModelError("this corner's sweeps hold no mismatch sigma")
    rng = np.random.default_rng(seed)
    return rng.standard_normal((count, TRANSITIONS)) * params.sigma


# calibration logic [plan, Logic]

DESIGN_NAMES = ("OFFSET_NOMINAL", "RAIL_NOMINAL", "SPAN_NOMINAL", "SPAN_STEP_CODES", "SPAN_DIRECTION",
                "FRACTION_BITS", "D_STAR", "SLOPE", "RECIPROCAL_BITS")
LOCALPARAM = re.compile(r"localparam\s+(?:int|logic\s*\[\s*\d+\s*:\s*0\s*\])\s+(\w+)\s*(?:/\*.*?\*/\s*)?="
                        r"\s*([^;]+);")


@dataclass(frozen=True)
class Design:
    offset_nominal: int
    rail_nominal: int
    span_nominal: int
    span_step_codes: int
    span_direction: int
    fraction_bits: int
    d_star: int
    slope: int
    reciprocal_bits: int

    # derived as the logic derives them
    @property
    def slope_size(self):
        return abs(self.slope)

    @property
    def span_budget(self):
        return self.span_step_codes * self.slope_size

    @property
    def reciprocal(self):
        return ((1 << self.reciprocal_bits) + 2 * self.slope_size - 1) // (2 * self.slope_size)


def parse_value(text):
    text = text.strip()
    match = re.fullmatch(r"-?\d+", text) or re.fullmatch(r"\d+'d(\d+)", text)
    if not match:
        return None
    return int(match[1]) if match.groups() else int(text)


def design(path=RTL):
    """The calibration's constants, read from the logic so that the two cannot drift."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    found = {}
    for name, text in LOCALPARAM.findall(path.read_text()):
        value = parse_value(text)
        if value is not None:
            found[name] = value
    missing = [name for name in DESIGN_NAMES if name not in found]
    if missing:
        raise ModelError(f"{path} gives no plain value for {', '.join(missing)}")
    return Design(*(found[name] for name in DESIGN_NAMES))


def search(above):
    """Six-bit binary search from code 32, a tried bit kept while x stays above the threshold."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if above(trial):
            code = trial
    return code


def end_code(code):
    return code in (0, OFFSET_CODES - 1)


def secant(difference, constants):
    """Rail code change for an end-point difference, and whether its error exceeds the span budget.

    The logic's rounded quotient by the slope, worked with its reciprocal, in 1/32 offset step.
    """
    error = constants.d_star - (difference << constants.fraction_bits)
    size = abs(error)
    change = ((2 * size + constants.slope_size) * constants.reciprocal) >> constants.reciprocal_bits
    change = min(change, 64)
    negative = (error < 0) != (constants.slope < 0)
    return (-change if negative else change), size > constants.span_budget


def span_choice(target, span_code, constants):
    """The span code whose rail code lies nearest mid-range (15.5), and that rail code."""
    best, choice = None, (span_code, target)
    for code in range(SPAN_CODES):
        candidate = target + constants.span_direction * constants.span_step_codes * (code - span_code)
        distance = abs(2 * candidate - (RAIL_CODES - 1))
        if best is None or distance < best:
            best, choice = distance, (code, candidate)
    return choice


@dataclass(frozen=True)
class Calibration:
    offset: int
    rail: int
    span: int
    calibrated: bool
    outcome: str
    attempts: int = 1
    low: int = 0
    high: int = 0


class Comparators:
    """Decisions of comparators 1, 8 and 15 on calibration samples, with noise when asked."""

    def __init__(self, params, noise, rng):
        self.params = params
        self.noise = noise_of(params, noise)
        self.rng = rng if rng is not None else np.random.default_rng(SEED)

    def above(self, selection, comparator, offset, rail, span):
        x = self.params.x_calibration(selection, offset)
        if self.noise is not None:
            x += self.noise.ktc_v * self.rng.standard_normal()
            x += self.noise.comparator_v * self.rng.standard_normal()
        return x > self.params.thresholds(self.params.vcmp(rail), span)[comparator - 1]


def calibrate(params, noise=None, rng=None, constants=None, comparators=None):
    """The logic's calibration on the model's comparator decisions.

    noise is None (none), True (the corner's estimates) or a Noise; comparators, if given, takes
    the decisions in their place. Returns a Calibration with the trims where the logic stops;
    calibrated is False for a failed calibration or for searches that still end on an end code
    after ATTEMPTS starts.
    """
    constants = constants or design()
    comparators = comparators or Comparators(params, noise, rng)
    offset = constants.offset_nominal
    rail, span = constants.rail_nominal, constants.span_nominal
    low = high = 0
    for attempt in range(1, ATTEMPTS + 1):
        offset, rail, span = constants.offset_nominal, constants.rail_nominal, constants.span_nominal
        restart = False

        for second_round in (False, True):
            # end points, interleaved in the logic, independent in their decisions
            low = search(lambda t: comparators.above("low", 1, t, rail, span))
            high = search(lambda t: comparators.above("high", TRANSITIONS, t, rail, span))
            offset = high | 1
            if end_code(low) or end_code(high):
                restart = True
                break

            change, beyond = secant(high - low, constants)
            if second_round and beyond:
                return Calibration(offset, rail, span, False, "span error beyond the budget", attempt, low, high)

            target = rail + change
            if not second_round:
                span, target = span_choice(target, span, constants)
            clamped = target < 0 or target > RAIL_CODES - 1
            rail = int(np.clip(target, 0, RAIL_CODES - 1))
            if second_round and clamped:
                return Calibration(offset, rail, span, False, "rail move clamped", attempt, low, high)
        if restart:
            continue

        offset = search(lambda t: comparators.above("middle", MIDSCALE, t, rail, span))
        if end_code(offset):
            continue
        return Calibration(offset, rail, span, True, "calibrated", attempt, low, high)
    return Calibration(constants.offset_nominal, constants.rail_nominal, constants.span_nominal, False,
                       "end code at every start", ATTEMPTS, low, high)


# reachable trims

class Unresolved:
    """Decisions of comparators 1, 8 and 15 on calibration samples, both ways within the resolution.

    A decision whose x lies within the overdrive that decides by the capture edge of its DC trip
    point, on either side, may go either way in silicon, with the capture time, the rail's ripple
    and the solver's detail. Further above it reads high and further below it reads low. The
    noiseless model's own decision is always one of the two.
    """

    def __init__(self, params):
        self.params = params

    def answers(self, selection, comparator, offset, rail, span):
        x = self.params.x_calibration(selection, offset)
        trip = self.params.trip_points(self.params.vcmp(rail), span)[comparator - 1]
        resolution = max(float(self.params.decision[comparator - 1]), 0.0)
        overdrive = x - trip
        if overdrive > resolution:
            return (True,)
        if overdrive <= -resolution:
            return (False,)
        return (False, True)


def search_outcomes(answers):
    """Every code that the six-bit search can end on, with the number of decision paths to each."""
    codes = Counter({0: 1})
    for bit in reversed(range(6)):
        following = Counter()
        for code, paths in codes.items():
            trial = code | (1 << bit)
            for above in answers(trial):
                following[trial if above else code] += paths
        codes = following
    return codes


@dataclass(frozen=True)
class Reachable:
    leaves: Counter  # Calibration -> decision paths that end on it
    restarts: int  # decision paths that end on an end code and start again
    followed: int  # branches followed, each a state with one outcome of its searches

    @property
    def calibrated(self):
        return [leaf for leaf in self.leaves if leaf.calibrated]

    @property
    def failed(self):
        return sum(paths for leaf, paths in self.leaves.items() if not leaf.calibrated)

    @property
    def branches(self):
        return sum(self.leaves.values())


def reachable(params, constants=None, limit=BRANCH_LIMIT):
    """Every trim set that the logic's calibration can end on when each unresolved decision may go
    either way.

    A restart begins again from the nominal trims and so reaches nothing new; its paths are only
    counted. The walk raises ModelError once it has followed more than limit branches.
    """
    constants = constants or design()
    decide = Unresolved(params).answers
    leaves, restarts, followed = Counter(), 0, 0

    def follow(count):
        nonlocal followed
        followed += count
        if followed > limit:
            raise ModelError(f"the calibration has more than {limit} reachable branches")

    # end-point rounds, each state a rail and span code
    states = Counter({(constants.rail_nominal, constants.span_nominal): 1})
    for second_round in (False, True):
        following = Counter()
        for (rail, span), paths in states.items():
            lows = search_outcomes(lambda t: decide("low", 1, t, rail, span))
            highs = search_outcomes(lambda t: decide("high", TRANSITIONS, t, rail, span))
            follow(len(lows) * len(highs))
            for low, low_paths in lows.items():
                for high, high_paths in highs.items():
                    count = paths * low_paths * high_paths
                    if end_code(low) or end_code(high):
                        restarts += count
                        continue
                    change, beyond = secant(high - low, constants)
                    if second_round and beyond:
                        leaves[Calibration(high | 1, rail, span, False, "span error beyond the budget")] += count
                        continue
                    target, span_next = rail + change, span
                    if not second_round:
                        span_next, target = span_choice(target, span, constants)
                    rail_next = int(np.clip(target, 0, RAIL_CODES - 1))
                    if second_round and rail_next != target:
                        leaves[Calibration(high | 1, rail_next, span, False, "rail move clamped")] += count
                        continue
                    following[(rail_next, span_next)] += count
        states = following

    # mid-scale search
    for (rail, span), paths in states.items():
        offsets = search_outcomes(lambda t: decide("middle", MIDSCALE, t, rail, span))
        follow(len(offsets))
        for offset, offset_paths in offsets.items():
            if end_code(offset):
                restarts += paths * offset_paths
            else:
                leaves[Calibration(offset, rail, span, True, "calibrated")] += paths * offset_paths
    return Reachable(leaves, restarts, followed)


def reachable_figures(params, constants=None):
    """Worst INL and mid-scale error over every calibrated trim set that the calibration can reach."""
    found = reachable(params, constants)
    calibrated = found.calibrated
    if not calibrated:
        raise ModelError("no branch of the calibration ends calibrated")
    results = [(leaf, linearity(transition_levels(params, leaf))) for leaf in calibrated]
    inl_leaf, inl = max(results, key=lambda item: (largest_magnitude(item[1].inl), item[0].offset))
    midscale_leaf, midscale = max(results, key=lambda item: (abs(item[1].midscale_error), item[0].offset))
    return {
        "reachable_inl_lsb": largest_magnitude(inl.inl),
        "reachable_midscale_error_lsb": midscale.midscale_error,
        "reachable_trims": len(calibrated),
        "reachable_branches": found.branches,
        "reachable_failed": found.failed,
        "reachable_restarts": found.restarts,
        "reachable_inl_offset": inl_leaf.offset,
        "reachable_inl_rail": inl_leaf.rail,
        "reachable_inl_span": inl_leaf.span,
        "reachable_midscale_offset": midscale_leaf.offset,
        "reachable_midscale_rail": midscale_leaf.rail,
        "reachable_midscale_span": midscale_leaf.span,
    }


# static transfer

def transition_levels(params, trims):
    """Rail voltage of each transition k, where G(t) v + E(t) reaches comparator k's threshold."""
    thresholds = params.thresholds(params.vcmp(trims.rail), trims.span)
    return (thresholds - params.intercept(trims.offset)) / params.gain(trims.offset)


def ideal_levels():
    return RAIL_LOW + LSB * TRANSITION_NUMBERS


def largest_magnitude(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to take the largest of")
    return float(np.max(np.abs(values)))


@dataclass(frozen=True)
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray
    midscale_error: float
    span_error: float

    @property
    def residual(self):
        return largest_magnitude([self.midscale_error, self.span_error])


def linearity(levels):
    """INL against 1.400 + 0.035 k V with no fitted line, DNL from neighbouring levels [spec, rows]."""
    levels = np.asarray(levels, float)
    if levels.shape != (TRANSITIONS,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"expected {TRANSITIONS} finite transition levels")
    inl = (levels - ideal_levels()) / LSB
    dnl = np.diff(levels) / LSB - 1.0
    span_error = (levels[-1] - levels[0]) / LSB - (TRANSITIONS - 1)
    return Linearity(inl, dnl, float(inl[MIDSCALE - 1]), float(span_error))


def transition_rms_lsb(model_levels, transistor_levels):
    model_levels, transistor_levels = np.asarray(model_levels, float), np.asarray(transistor_levels, float)
    for levels in (model_levels, transistor_levels):
        if levels.shape != (TRANSITIONS,) or not np.all(np.isfinite(levels)):
            raise ModelError(f"expected {TRANSITIONS} finite transition levels")
    return float(np.sqrt(np.mean((model_levels - transistor_levels) ** 2)) / LSB)


# conversion

def encode(decisions):
    """The bubble-suppressing encoder: comparator k is hot when it is high and k+1, k+2 are low."""
    q = np.asarray(decisions, bool)
    padded = np.concatenate((q, np.zeros(q.shape[:-1] + (2,), bool)), axis=-1)
    codes = np.zeros(q.shape[:-1], int)
    for k in range(1, TRANSITIONS):
        hot = padded[..., k - 1] & ~padded[..., k] & ~padded[..., k + 1]
        codes |= np.where(hot, k, 0)
    return codes | np.where(q[..., TRANSITIONS - 1], TRANSITIONS, 0)


def convert(params, trims, rails, noise=None, rng=None):
    """Codes for sampled rail voltages. Comparator k reads 1 when x exceeds its threshold."""
    noise = noise_of(params, noise)
    rng = rng if rng is not None else np.random.default_rng(SEED)
    x = params.x_conversion(np.asarray(rails, float), trims.offset)
    thresholds = params.thresholds(params.vcmp(trims.rail), trims.span)
    if noise is not None:
        x = x + noise.ktc_v * rng.standard_normal(x.shape)
    x = x[..., None] * np.ones(TRANSITIONS)
    if noise is not None:
        x = x + noise.comparator_v * rng.standard_normal(x.shape)
    return encode(x > thresholds)


def code_centres(codes):
    return RAIL_LOW + LSB * (np.asarray(codes) + 0.5)


# sine test

def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_cycles(length, frequency=SINE_FREQUENCY, rate=SAMPLE_RATE):
    """The prime number of cycles nearest the frequency in a record of length samples."""
    wanted = frequency * length / rate
    candidates = [n for n in range(2, length // 2) if is_prime(n)]
    return min(candidates, key=lambda n: (abs(n - wanted), n))


def sine_input(length=SINE_LENGTH, frequency=SINE_FREQUENCY, rate=SAMPLE_RATE):
    cycles = coherent_cycles(length, frequency, rate)
    phase = 2 * np.pi * cycles * np.arange(length) / length + SINE_PHASE
    return SINE_CENTRE + SINE_AMPLITUDE * np.sin(phase), cycles


def sine_fit(samples, cycles):
    """Three-parameter least-squares sine fit at the known frequency [1241, sine-wave fit]."""
    samples = np.asarray(samples, float)
    angle = 2 * np.pi * cycles * np.arange(len(samples)) / len(samples)
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones_like(angle)))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return basis @ coefficients, float(np.hypot(coefficients[0], coefficients[1]))


def enob(codes, cycles):
    """ENOB from the SINAD of the code centres against the fitted sine [1241, SINAD and ENOB]."""
    reconstructed = code_centres(codes)
    fitted, amplitude = sine_fit(reconstructed, cycles)
    noise_power = float(np.mean((reconstructed - fitted) ** 2))
    if noise_power == 0.0:
        raise ModelError("the codes follow the sine exactly, so SINAD is unbounded")
    sinad_db = 10 * np.log10(amplitude ** 2 / 2 / noise_power)
    return float((sinad_db - 1.76) / 6.02)


def spectrum(codes, cycles):
    """SINAD and SFDR in dB of a coherent record, from its DFT with no window."""
    signal = code_centres(codes)
    power = np.abs(np.fft.rfft(signal - np.mean(signal))) ** 2
    power[0] = 0.0
    fundamental = power[cycles]
    power[cycles] = 0.0
    if np.max(power) == 0.0:
        raise ModelError("the record holds nothing but the sine")
    return float(10 * np.log10(fundamental / np.sum(power))), float(10 * np.log10(fundamental / np.max(power)))


def histogram(codes):
    return np.bincount(np.asarray(codes, int), minlength=CODES)


def histogram_levels(counts, centre=SINE_CENTRE, amplitude=SINE_AMPLITUDE):
    """Transition levels from a sine's code density [1241, histogram test], from the applied sine."""
    counts = np.asarray(counts, float)
    cumulative = np.cumsum(counts)[:-1] / np.sum(counts)
    return centre - amplitude * np.cos(np.pi * cumulative)


@dataclass(frozen=True)
class SineTest:
    codes: np.ndarray
    cycles: int
    enob: float
    counts: np.ndarray


def sine_test(params, trims, length=SINE_LENGTH, noise=True, rng=None):
    rails, cycles = sine_input(length)
    codes = convert(params, trims, rails, noise=noise, rng=rng)
    return SineTest(codes, cycles, enob(codes, cycles), histogram(codes))


# figures of one corner

def figures(params, seed=SEED, mismatch_samples=MISMATCH_SAMPLES):
    """What the model bench prints. Static figures use a noiseless calibration, as transistors in a
    transient have no noise; the sine test adds the noise estimates."""
    calibration = calibrate(params)
    result = static_figures(params, calibration)
    result.update(reachable_figures(params))
    sine = sine_test(params, calibration, rng=np.random.default_rng(seed))
    sensitivity = params.sensitivity()
    result.update({
        "enob_bits": sine.enob,
        "sine_cycles": sine.cycles,
        "noise_ktc_uv": 1e6 * params.noise.ktc_v,
        "noise_comparator_uv": 1e6 * params.noise.comparator_v,
        "vcmp_sensitivity_least": float(np.min(sensitivity)),
        "vcmp_sensitivity_largest": float(np.max(sensitivity)),
    })
    if params.sigma is not None and mismatch_samples:
        result.update(mismatch_figures(params, mismatch_samples, seed))
    return result


def static_figures(params, calibration):
    found = linearity(transition_levels(params, calibration))
    return {
        "dnl_lsb": largest_magnitude(found.dnl),
        "inl_lsb": largest_magnitude(found.inl),
        "midscale_error_lsb": found.midscale_error,
        "span_error_lsb": found.span_error,
        "residual_lsb": found.residual,
        "trim_offset": calibration.offset,
        "trim_rail": calibration.rail,
        "trim_span": calibration.span,
        "calibrated": int(calibration.calibrated),
    }


def mismatch_run(params, samples, seed=SEED, noise=True):
    """Calibration and static figures of each fixed-seed mismatch sample, noise in the decisions."""
    rng = np.random.default_rng(seed + 1)
    rows = []
    for offsets in mismatch_offsets(params, samples, seed):
        sample = params.shifted(offsets)
        calibration = calibrate(sample, noise=noise, rng=rng)
        rows.append((calibration, static_figures(sample, calibration)))
    return rows


def mismatch_figures(params, samples, seed=SEED):
    rows = mismatch_run(params, samples, seed)
    return {
        "mismatch_samples": samples,
        "mismatch_dnl_lsb": max(row["dnl_lsb"] for _, row in rows),
        "mismatch_inl_lsb": max(row["inl_lsb"] for _, row in rows),
        "mismatch_residual_lsb": max(row["residual_lsb"] for _, row in rows),
        "mismatch_failed": sum(not calibration.calibrated for calibration, _ in rows),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hokdroop.model SWEEPFILE", file=sys.stderr)
        return 2
    try:
        result = figures(load(argv[0]))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
