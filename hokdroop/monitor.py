import re
import sys
from pathlib import Path

import numpy as np

from hokdroop.record import RecordError, crossings, load, run_folder, sample, setting, word

RAIL_LOW = 1.400
LSB = 0.035
CODES = 16
TRANSITIONS = 15
MIDSCALE = 8
CENTRE_TOLERANCE = 1e-3
RAMP_MIN_CONVERSIONS = 100
SHIFT_CYCLES = 8
SLEEP_SETTLE = 300e-9
SLEEP_WINDOW_MIN = 80e-9

# the calibration logic draws no supply in d_cosim, so the power figures add the flow's estimate, and
# the encoder, output register and output buffers run as logic, so they add the encoder check's
LOGIC_ESTIMATE = Path(__file__).resolve().parent.parent / "flow" / "logic_estimate.txt"
ENCODER_ESTIMATE = Path(__file__).resolve().parent.parent / "benches" / "logic" / "encoder_estimate.txt"
ENCODER_FIGURES = {"power_converting_uw", "leakage_ua"}

# above this clock rate the run calibrates and steps only
STEPS_ONLY_FCLK = 150e6

CODE_BITS = [f"v(code{bit})" for bit in range(4)]
OFFSET_BITS = [f"v(trim_offset{bit})" for bit in range(6)]
RAIL_BITS = [f"v(trim_rail{bit})" for bit in range(5)]
SPAN_BITS = [f"v(trim_span{bit})" for bit in range(2)]
NAMES = ["v(clk)", "v(enable)", "v(vrail_source)", "v(valid)", *CODE_BITS, *OFFSET_BITS, *RAIL_BITS,
         *SPAN_BITS, "v(xdut.vcmp)", "i(vdda)"]


def estimate(path, names):
    if not Path(path).is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = ([0-9.eE+-]+)", line.strip())
        if not match or match[1] not in names:
            raise RecordError(f"{path}: {line.strip()!r} is not an estimate line")
        found[match[1]] = float(match[2])
    if set(found) != set(names):
        raise RecordError(f"{path} lacks {' or '.join(sorted(set(names) - set(found)))}")
    return found


def logic_estimate(path=None):
    return estimate(LOGIC_ESTIMATE if path is None else path, {"power_valid_uw", "leakage_ua"})


def encoder_estimate(path=None):
    return estimate(ENCODER_ESTIMATE if path is None else path, ENCODER_FIGURES)


def centre(code):
    return RAIL_LOW + LSB * (code + 0.5)


# inl is each transition's distance from its ideal level, with no fitted offset or gain, so that a
# span the rail trim failed to correct shows up
def ideal(transition):
    return RAIL_LOW + LSB * transition


def ideal_code(rail):
    return int(np.clip(np.floor((rail - RAIL_LOW) / LSB), 0, CODES - 1))


def average(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((sample(time, signal, [start]), signal[inside], sample(time, signal, [stop])))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


class Run:
    def __init__(self, record, vdd, period):
        self.record = record
        self.vdd = vdd
        self.period = period
        self.time = record["time"]
        self.threshold = vdd / 2

        rises = crossings(self.time, record["v(enable)"], self.threshold)
        if len(rises) == 0:
            raise RecordError("enable never rises")
        self.enable_on = rises[0]
        falls = crossings(self.time, record["v(enable)"], self.threshold, rising=False)
        self.enable_off = next((fall for fall in falls if fall > self.enable_on), None)

        converting_until = self.time[-1] if self.enable_off is None else self.enable_off
        rises = [rise for rise in crossings(self.time, record["v(valid)"], self.threshold)
                 if self.enable_on < rise < converting_until]
        self.valid_on = rises[0] if rises else None
        falls = crossings(self.time, record["v(valid)"], self.threshold, rising=False)
        self.valid_off = next((fall for fall in falls if self.valid_on is not None and fall > self.valid_on),
                              converting_until)

        edges = crossings(self.time, record["v(clk)"], self.threshold)
        self.edges = edges[(edges > self.enable_on) & (edges < converting_until)]

    def valid_at(self, instants):
        return sample(self.time, self.record["v(valid)"], instants) > self.threshold

    def codes_at(self, instants):
        return word(self.time, [self.record[name] for name in CODE_BITS], instants, self.threshold)

    def conversions(self):
        # a code read in the middle of a cycle left the output register at that cycle's rising edge and
        # was captured one edge earlier, at the end of the evaluation that saw the rail
        if self.valid_on is None:
            raise RecordError("valid never rises, so no calibrated conversion was made")
        edges = self.edges[(self.edges > self.valid_on - self.period) & (self.edges < self.valid_off - self.period)]
        if len(edges) < 2:
            raise RecordError("fewer than two clock edges while valid is high")
        reads = edges[1:] + self.period / 2
        keep = self.valid_at(reads)
        rails = sample(self.time, self.record["v(vrail_source)"], edges[:-1] - self.period / 8)
        return edges[:-1][keep], rails[keep], self.codes_at(reads)[keep]


def calibration(run):
    record, time = run.record, run.time
    result = {}
    if run.valid_on is not None:
        result["wake_ns"] = (run.valid_on - run.enable_on) * 1e9

    middles = run.edges[:-1] + run.period / 2
    if len(middles) == 0:
        raise RecordError("the clock never runs while enable is high")
    offsets = word(time, [record[name] for name in OFFSET_BITS], middles, run.threshold)
    rails = word(time, [record[name] for name in RAIL_BITS], middles, run.threshold)
    spans = word(time, [record[name] for name in SPAN_BITS], middles, run.threshold)
    trims = np.column_stack((offsets, rails, spans))
    last_change = max((cycle for cycle in range(1, len(trims)) if np.any(trims[cycle] != trims[cycle - 1])),
                      default=0)
    valid = run.valid_at(middles)
    result["valid_before_trim"] = int(np.count_nonzero(valid[:last_change]))
    result["trim_offset"] = int(offsets[-1])
    result["trim_rail"] = int(rails[-1])
    result["trim_span"] = int(spans[-1])

    # comparator rail over whole cycles either side of the cycle in which valid rises, while the rail
    # input holds still
    if run.valid_on is not None:
        edge = np.searchsorted(run.edges, run.valid_on)
        if SHIFT_CYCLES + 1 <= edge <= len(run.edges) - SHIFT_CYCLES - 1:
            before = (run.edges[edge - SHIFT_CYCLES - 1], run.edges[edge - 1])
            after = (run.edges[edge], run.edges[edge + SHIFT_CYCLES])
            window = (time >= before[0]) & (time <= after[1])
            if np.ptp(record["v(vrail_source)"][window]) < CENTRE_TOLERANCE:
                shift = (average(time, record["v(xdut.vcmp)"], *after)
                         - average(time, record["v(xdut.vcmp)"], *before))
                result["vcmp_shift_mv"] = 1e3 * shift
    return result


def centres(run):
    # each centre reads the code of the ramp conversion whose sampled rail lies nearest it, which is
    # within half a ramp step; a centre that the ramp passes no nearer than a whole step is an error
    result = {}
    try:
        _, rails, codes = ramp_window(run)
    except RecordError:
        rails, codes = np.array([]), np.array([], dtype=int)
    errors = 0
    for code in range(CODES):
        if len(rails) < 2:
            errors += 1
            continue
        distance = np.abs(rails - centre(code))
        nearest = int(np.argmin(distance))
        if distance[nearest] > np.median(np.diff(rails)):
            errors += 1
            continue
        read = int(codes[nearest])
        result[f"centre{code}_code"] = read
        if abs(read - code) > 1:
            errors += 1
    result["code_errors"] = errors
    return result


def full_scale_steps(time, rail):
    change = np.abs(np.diff(rail))
    moving = np.concatenate(([False], change > 1e-6, [False]))
    edges = np.diff(moving.astype(int))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0]
    ends_of_level = list(starts[1:]) + [len(time) - 1]
    found = []
    for start, end, next_start in zip(starts, ends, ends_of_level):
        before, after = rail[start], rail[end]
        low, high = sorted((before, after))
        at_ends = abs(low - centre(0)) < CENTRE_TOLERANCE and abs(high - centre(CODES - 1)) < CENTRE_TOLERANCE
        if at_ends:
            found.append((time[start], after, time[next_start]))
    return found


def steps(run):
    found = full_scale_steps(run.time, run.record["v(vrail_source)"])
    if not found:
        raise RecordError("the rail source makes no full-scale step between the end centres")
    if run.valid_on is None or run.valid_on > found[0][0]:
        raise RecordError("valid is not high before the first step")
    result = {}
    for number, (start, level, stop) in enumerate(found, start=1):
        stop = min(stop, run.valid_off)
        instants = np.arange(start, stop, run.period / 20)
        codes = run.codes_at(instants)
        wrong = np.nonzero((codes != ideal_code(level)) | ~run.valid_at(instants))[0]
        if len(wrong) == len(instants):
            cycles = (stop - start) / run.period
            result[f"step{number}_code"] = int(codes[-1])
        else:
            last_wrong = instants[wrong[-1]] if len(wrong) else start
            cycles = (last_wrong - start) / run.period
        result[f"step{number}_cycles"] = cycles
    result["step_cycles"] = max(value for name, value in result.items() if name.endswith("_cycles"))
    return result


def rising_run(rails):
    # the longest run of conversions whose rail rises every time: the ramp
    rising = np.diff(rails) > 0
    best, length, best_end = 0, 0, 0
    for index, up in enumerate(rising):
        length = length + 1 if up else 0
        if length > best:
            best, best_end = length, index + 1
    return best_end - best, best_end + 1


def transitions(codes, rails):
    # a transition lies midway between the conversions either side; one that the ramp never reaches is
    # placed at the last conversion's rail, which can only understate its error
    levels = np.empty(TRANSITIONS)
    reached = np.zeros(TRANSITIONS, dtype=bool)
    for transition in range(1, TRANSITIONS + 1):
        at_or_above = np.nonzero(codes >= transition)[0]
        if len(at_or_above) == 0:
            levels[transition - 1] = rails[-1]
            continue
        first = at_or_above[0]
        reached[transition - 1] = True
        levels[transition - 1] = rails[first] if first == 0 else (rails[first - 1] + rails[first]) / 2
    return levels, reached


def reversals(codes):
    return int(np.sum(codes < np.maximum.accumulate(codes)))


def ramp_window(run):
    instants, rails, codes = run.conversions()
    start, stop = rising_run(rails)
    if stop - start < RAMP_MIN_CONVERSIONS:
        raise RecordError(f"no ramp: the longest rising run holds {stop - start} conversions")
    return instants[start:stop], rails[start:stop], codes[start:stop]


def ramp(run):
    instants, rails, codes = ramp_window(run)
    levels, reached = transitions(codes, rails)
    inl = (levels - ideal(np.arange(1, TRANSITIONS + 1))) / LSB
    result = {
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "midscale_error_lsb": float(inl[MIDSCALE - 1]),
        "code_reversals": reversals(codes),
        "missing_transitions": int(np.count_nonzero(~reached)),
        "ramp_step_mv": 1e3 * float(np.median(np.diff(rails))),
    }
    for transition in range(1, TRANSITIONS + 1):
        result[f"inl{transition}_lsb"] = float(inl[transition - 1])

    # analog supply power over the ramp, whole cycles
    supply = -average(run.time, run.record["i(vdda)"], instants[0], instants[-1])
    result["power_analog_mw"] = 1e3 * supply * run.vdd
    return result


def ripple(run):
    if run.valid_on is None:
        raise RecordError("valid never rises, so the comparator rail is never seen converting")
    edges = run.edges[(run.edges > run.valid_on) & (run.edges < run.valid_off)]
    if len(edges) < 2:
        raise RecordError("fewer than two clock edges while valid is high")
    time, rail = run.time, run.record["v(xdut.vcmp)"]
    worst = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 2:
            raise RecordError("a clock cycle holds fewer than two samples of the comparator rail")
        worst = max(worst, float(np.ptp(rail[inside])))
    return {"ripple_mv": 1e3 * worst}


def sleep(run):
    # the comparator rail takes about 280 ns to discharge after enable falls, while the comparator
    # outputs pass through mid-rail, so the current is taken after that and over whole clock cycles
    if run.enable_off is None:
        raise RecordError("enable never falls, so no power-down follows the conversions")
    edges = crossings(run.time, run.record["v(clk)"], run.threshold)
    edges = edges[edges > run.enable_off + SLEEP_SETTLE]
    if len(edges) < 2 or edges[-1] - edges[0] < SLEEP_WINDOW_MIN:
        raise RecordError(f"power-down lasts {(run.time[-1] - run.enable_off) * 1e9:.0f} ns, too short to settle")
    return {"sleep_analog_ua": -1e6 * average(run.time, run.record["i(vdda)"], edges[0], edges[-1])}


def figures(record, vdd, period):
    run = Run(record, vdd, period)
    result, errors = {}, []
    parts = (calibration, centres, steps, ramp, ripple, sleep)
    if 1 / period > STEPS_ONLY_FCLK:
        parts = (calibration, steps)
    for part in parts:
        try:
            result.update(part(run))
        except RecordError as error:
            errors.append(f"{part.__name__}: {error}")

    # a missing estimate leaves out only the two supply figures that include it
    try:
        logic, encoder = logic_estimate(), encoder_estimate()
    except RecordError as error:
        errors.append(f"estimate: {error}")
        return result, errors
    if "power_analog_mw" in result:
        result["power_logic_estimate_mw"] = 1e-3 * logic["power_valid_uw"]
        result["power_encoder_estimate_mw"] = 1e-3 * encoder["power_converting_uw"]
        result["power_mw"] = (result["power_analog_mw"] + result["power_logic_estimate_mw"]
                              + result["power_encoder_estimate_mw"])
    if "sleep_analog_ua" in result:
        result["sleep_logic_estimate_ua"] = logic["leakage_ua"]
        result["sleep_encoder_estimate_ua"] = encoder["leakage_ua"]
        result["sleep_ua"] = result["sleep_analog_ua"] + logic["leakage_ua"] + encoder["leakage_ua"]
    return result, errors


def main():
    try:
        record = load(run_folder() / "monitor.dat", NAMES)
        result, errors = figures(record, setting("SIGNOFF_VDD"), 1 / setting("SIGNOFF_FCLK"))
    except RecordError as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # a part that cannot be measured leaves its figures out, which fails their rows alone
    for error in errors:
        print(f"monitor: {error}", file=sys.stderr)
    return 0 if result else 1


if __name__ == "__main__":
    sys.exit(main())
