#!/usr/bin/env python3
import argparse
import random
import sys
from pathlib import Path

# times in ns, the output step in ps
PERIOD = 8.0
FIRST_EDGE = 2.0
DECIDE = 1.0
RESET = 0.5
EDGE = 0.2
STEP = 50
# every edge of the stimulus is a breakpoint, so the step may grow between them
MAX_STEP = 400

# comparator rail at the nominal and the lowest trim code
LEVELS = [(1.406, ""), (1.2, "_lowest_rail")]
COMPARATORS = 15
RANDOM_PATTERNS = 48
SEED = 20240
WORDS = ["mvalid", "o0", "o1", "o2", "o3", "o4", "o5", "n0", "n1", "n2", "n3", "n4", "s0", "s1"]
OUTPUTS = ["valid", "trim_offset0", "trim_offset1", "trim_offset2", "trim_offset3", "trim_offset4",
           "trim_offset5", "trim_rail0", "trim_rail1", "trim_rail2", "trim_rail3", "trim_rail4",
           "trim_span0", "trim_span1"]
CODES = ["code0", "code1", "code2", "code3"]
QUIET = 150.0
LEAKAGE_WINDOW = 50.0


def encode(bits):
    """The encoder's function: comparator k is hot when it is high and k+1, k+2 are low."""
    q = list(bits) + [False, False]
    code = 0
    for k in range(1, COMPARATORS + 1):
        if q[k - 1] and not q[k] and (k == COMPARATORS - 1 or not q[k + 1]):
            code |= k
    return code


def patterns():
    for code in range(COMPARATORS + 1):
        yield [k <= code for k in range(1, COMPARATORS + 1)], code
    for code in range(2, COMPARATORS + 1):
        for low in range(1, code):
            yield [k <= code and k != low for k in range(1, COMPARATORS + 1)], code


def random_patterns():
    # several bubbles at once, which no thermometer code makes, so that the model meets every gate
    draw = random.Random(SEED)
    for _ in range(RANDOM_PATTERNS):
        bits = [draw.random() < 0.5 for _ in range(COMPARATORS)]
        yield bits, encode(bits)


def table():
    return list(patterns()) + list(random_patterns())


def waveform(bits):
    points = [(0.0, "0")]
    for cycle, bit in enumerate(bits):
        if not bit:
            continue
        rise = cycle * PERIOD + FIRST_EDGE + PERIOD / 2 + DECIDE
        fall = (cycle + 1) * PERIOD + FIRST_EDGE + RESET
        points += [(rise, "0"), (rise + EDGE, "{vhigh}"), (fall, "{vhigh}"), (fall + EDGE, "0")]
    return continued(points)


def continued(points):
    lines, line = [], "+"
    for time, value in points:
        item = f" {time:g}n {value}"
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+"
        line += item
    lines.append(line)
    return "\n".join(lines)


def word_waveform(index, count):
    # alternate bits, inverted for two cycles after the patterns and then restored, 0.2 ns after a
    # clock edge as the calibration logic's bridge changes them
    start = "{vdd}" if index % 2 else "0"
    other = "0" if index % 2 else "{vdd}"
    toggle, back = (middle - 0.05 for middle in toggle_times(count))
    return continued([(0.0, start), (toggle, start), (toggle + 0.1, other), (back, other), (back + 0.1, start)])


def toggle_times(count):
    # the middles of the words' edges
    toggle = (count + 2) * PERIOD + FIRST_EDGE + 0.2
    return toggle + 0.05, toggle + 2 * PERIOD + 0.05


def timeline(count):
    toggle = count + 2
    enable_off = (count + 6) * PERIOD
    stop = enable_off + QUIET
    return toggle, enable_off, stop


def deck():
    rows = table()
    count = len(rows)
    toggle, enable_off, stop = timeline(count)
    out = ["hokdroop encoder check: kit cells against the logic model, every code, bubbles, outputs", "",
           "* written by encoder_check.py beside this deck", ""]
    out.append(".include $ROOT/spice/encoder.spice")
    out.append(".include $ROOT/spice/encoder_logic.spice")
    out.append(".param vhigh=1.406")
    out.append(".options klu")
    out.append("")
    out.append("* the logic after the capture has a supply of its own, so that its current is measured alone")
    out.append("vsupply vdda 0 {vdd}")
    out.append("vlogic vlogic 0 {vdd}")
    out.append("vload vload 0 {vdd}")
    out.append("vclock clock_source 0 pulse(0 {vdd} %gn 0.1n 0.1n %gn %gn)"
               % (FIRST_EDGE - 0.05, PERIOD / 2 - 0.1, PERIOD))
    out.append("rclock clock_source clock_pin 50")
    out.append(f"venable enable 0 pwl(0 {{vdd}} {enable_off:g}n {{vdd}} {enable_off + 0.1:g}n 0)")
    out.append("xgate clock_pin enable 0 0 vdda vdda clock_gated sky130_fd_sc_hd__and2_1")
    out.append("xdriver clock_gated 0 0 vdda vdda ck sky130_fd_sc_hd__clkbuf_4")
    out.append("")
    out.append("* comparator outputs return to ground in each sample phase")
    for k in range(1, COMPARATORS + 1):
        bits = [row[0][k - 1] for row in rows]
        out.append(f"vcomparator{k} drive{k} 0 pwl(")
        out.append(waveform(bits) + ")")
        out.append(f"rcomparator{k} drive{k} c{k} 2k")
    out.append("")
    out.append("* calibration words")
    for index, name in enumerate(WORDS):
        out.append(f"v{name} {name} 0 pwl(")
        out.append(word_waveform(index, count) + ")")
    out.append("")
    comparators = " ".join(f"c{k}" for k in range(1, COMPARATORS + 1))
    captured = " ".join(f"q{k}" for k in range(1, COMPARATORS + 1))
    words = " ".join(WORDS)
    outputs = " ".join(OUTPUTS)
    out.append(f"xcapture vdda 0 ck {comparators}")
    out.append(f"+ {captured} k1 k8 k15 capture")
    out.append(f"xencode vlogic 0 ck {captured} register0 register1 register2 register3 encode")
    out.append(f"xoutputs vlogic 0 register0 register1 register2 register3 {words}")
    out.append(f"+ code0 code1 code2 code3 {outputs} outputs")
    for name in CODES + OUTPUTS + ["k1", "k8", "k15"]:
        out.append(f"xload_{name} {name} 0 0 vload vload load_{name} sky130_fd_sc_hd__buf_1")
    out.append("")
    out.append("* the logic model on the same captured comparators and words")
    out.append(f"xmodel 0 ck {captured} {words}")
    out.append("+ " + " ".join(f"model_{name}" for name in CODES + OUTPUTS) + " encoder_logic")
    out.append("")
    out.append(".control")
    out.append("set num_threads=1")
    out.append("* xspice devices would otherwise force trtol to 1 and multiply the time steps")
    out.append("set xtrtol=7")
    saved = " ".join(CODES + OUTPUTS + [f"model_{name}" for name in CODES + OUTPUTS])
    out.append(f"save {saved} k1 k8 k15 ck mvalid vdda i(vlogic)")
    for level, suffix in LEVELS:
        out.append(f"alterparam vhigh={level}")
        out.append("reset")
        out.append(f"tran {STEP:g}p {stop:g}n 0 {MAX_STEP:g}p")
        out.append("rusage all")
        out.append("let half_supply = 0.5 * mean(v(vdda))")
        if not suffix:
            out += measures(count, stop)
        out.append(f"linearize {saved} k1 k8 k15 vdda")
        out.append("compose expected values " + " ".join(str(code) for _, code in rows))
        for k in (1, 8, 15):
            out.append(f"compose tap{k} values " + " ".join(str(int(bits[k - 1])) for bits, _ in rows))
        out.append("let half = 0.5 * mean(vdda)")
        out.append("let misses = 0")
        out.append("let model_misses = 0")
        out.append("let tap_misses = 0")
        out.append("let i = 0")
        out.append(f"while i < {count}")
        out.append("  * codes two rising edges after their sample, taps one")
        out.append(f"  let at = floor(((i + 2) * {PERIOD:g}e-9 + {FIRST_EDGE + PERIOD / 2:g}e-9) / {STEP:g}e-12 + 0.5)")
        out.append("  let got = (code0[at] gt half) + 2 * (code1[at] gt half) + 4 * (code2[at] gt half)"
                   " + 8 * (code3[at] gt half)")
        out.append("  let model = (model_code0[at] gt half) + 2 * (model_code1[at] gt half)"
                   " + 4 * (model_code2[at] gt half) + 8 * (model_code3[at] gt half)")
        out.append("  let want = expected[i]")
        out.append("  if got ne want")
        out.append("    let misses = misses + 1")
        out.append(f"    echo miss at {level} V, pattern $&i code $&got expected $&want")
        out.append("  end")
        out.append("  if model ne got")
        out.append("    let model_misses = model_misses + 1")
        out.append(f"    echo model differs at {level} V, pattern $&i model $&model cells $&got")
        out.append("  end")
        out.append(f"  let at = floor(((i + 1) * {PERIOD:g}e-9 + {FIRST_EDGE + PERIOD / 2:g}e-9) / {STEP:g}e-12 + 0.5)")
        for k in (1, 8, 15):
            out.append(f"  if (k{k}[at] gt half) ne tap{k}[i]")
            out.append("    let tap_misses = tap_misses + 1")
            out.append(f"    echo tap k{k} wrong at {level} V, pattern $&i")
            out.append("  end")
        out.append("  let i = i + 1")
        out.append("end")
        out.append("")
        out.append("* each output buffer before, during and after the words are inverted")
        out.append("let output_misses = 0")
        for cycle, inverted in ((toggle - 1, 0), (toggle + 1, 1), (toggle + 3, 0)):
            out.append(f"let at = floor(({cycle} * {PERIOD:g}e-9 + {FIRST_EDGE + PERIOD / 2:g}e-9) / {STEP:g}e-12 + 0.5)")
            for index, name in enumerate(OUTPUTS):
                want = (index % 2) ^ inverted
                out.append(f"if ((({name}[at] gt half) ne {want}) + ((model_{name}[at] gt half) ne {want})) gt 0")
                out.append("  let output_misses = output_misses + 1")
                out.append(f"  echo output {name} wrong at {level} V, cycle {cycle}")
                out.append("end")
        out.append(f"echo encoder_misses{suffix} = $&misses")
        out.append(f"echo model_misses{suffix} = $&model_misses")
        out.append(f"echo tap_misses{suffix} = $&tap_misses")
        out.append(f"echo output_misses{suffix} = $&output_misses")
        out.append("let all_misses = misses + model_misses + tap_misses + output_misses")
        out.append("echo misses = $&all_misses")
    out.append(f"echo encoder_patterns = {count}")
    out.append(".endc")
    out.append("")
    out.append(".end")
    return "\n".join(out) + "\n"


def measures(count, stop):
    # the supply of the encoder, output register and output buffers with a new code every cycle,
    # then in power-down with the clock gated off
    start = FIRST_EDGE + 2 * PERIOD
    end = FIRST_EDGE + (count + 1) * PERIOD
    lines = [
        f"meas tran logic_current avg i(vlogic) from={start:g}n to={end:g}n",
        f"meas tran logic_quiet avg i(vlogic) from={stop - LEAKAGE_WINDOW:g}n to={stop:g}n",
        "let logic_supply_ua = -1e6 * logic_current",
        "let logic_leakage_ua = -1e6 * logic_quiet",
        "let logic_power_uw = logic_supply_ua * mean(v(vdda))",
        "print logic_supply_ua logic_power_uw logic_leakage_ua",
    ]
    # delays at half the supply: code0 from the clock edge before it, valid from its word's edge
    lines.append(f"meas tran clock_edge when v(ck)=$&half_supply rise=1 td={start:g}n")
    lines.append(f"let clock_lag = clock_edge - {start:g}e-9")
    word_rise, word_fall = toggle_times(count)
    for prefix in ("", "model_"):
        for edge in ("rise", "fall"):
            lines.append(f"meas tran {prefix}code_{edge} when v({prefix}code0)=$&half_supply {edge}=1 td={start:g}n")
            lines.append(f"let {prefix}code_{edge}_ps = 1e12 * ({prefix}code_{edge} - {FIRST_EDGE:g}e-9"
                         f" - {PERIOD:g}e-9 * floor(({prefix}code_{edge} - {FIRST_EDGE:g}e-9) / {PERIOD:g}e-9) - clock_lag)")
        lines.append(f"meas tran {prefix}valid_rise when v({prefix}valid)=$&half_supply rise=1 td={word_rise - 1:g}n")
        lines.append(f"meas tran {prefix}valid_fall when v({prefix}valid)=$&half_supply fall=1 td={word_fall - 1:g}n")
        lines.append(f"let {prefix}valid_rise_ps = 1e12 * {prefix}valid_rise - {1e3 * word_rise:g}")
        lines.append(f"let {prefix}valid_fall_ps = 1e12 * {prefix}valid_fall - {1e3 * word_fall:g}")
    lines.append("print code_rise_ps model_code_rise_ps code_fall_ps model_code_fall_ps")
    lines.append("print valid_rise_ps model_valid_rise_ps valid_fall_ps model_valid_fall_ps")
    return lines


def main():
    parser = argparse.ArgumentParser(description="write the encoder check deck")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(deck())


if __name__ == "__main__":
    sys.exit(main())
