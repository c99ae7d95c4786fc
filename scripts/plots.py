# PYTHONPATH=. build/venv/bin/python scripts/plots.py build/signoff/hokdroop --run-name "..."

import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hokdroop import model, monitor
from hokdroop.record import RecordError, load, word

VDD = 1.8
PERIOD = 8e-9
SIZE = (5, 3.4)
DNL_LIMIT = 0.6
SPAN_CODES = 4
COMPARATORS = 15
SWEEP_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SWEEP_NAME = re.compile(r"^(vcmp_[ab]|threshold_s\d+_[ab]_k\d+)$")


def figure(caption):
    drawing = plt.figure(figsize=SIZE, dpi=100)
    lines = textwrap.wrap(caption, 125)
    drawing.text(0.01, 0.01, "\n".join(lines), fontsize=6)
    drawing.caption_lines = len(lines)
    return drawing


def save(drawing, path):
    drawing.tight_layout(rect=(0, 0.03 * drawing.caption_lines, 1, 1))
    drawing.savefig(path)
    plt.close(drawing)


def monitor_run(folder):
    record = load(Path(folder) / "spec/monitor/tt/monitor.dat", monitor.NAMES)
    return monitor.Run(record, VDD, PERIOD)


def transfer(rails, codes, path, caption):
    drawing = figure(caption)
    axis = drawing.add_subplot()
    axis.step(rails, codes, where="post", label="converted")
    ideal = np.clip(np.floor((rails - monitor.RAIL_LOW) / monitor.LSB), 0, 15)
    axis.step(rails, ideal, where="post", linestyle=":", label="ideal")
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("code")
    axis.set_yticks(range(0, 16, 3))
    axis.set_title("Transfer after calibration", fontsize=10)
    axis.legend(fontsize=8)
    save(drawing, path)


def inl(levels, path, caption):
    errors = (levels - monitor.ideal(np.arange(1, 16))) / monitor.LSB
    drawing = figure(caption)
    axis = drawing.add_subplot()
    axis.bar(np.arange(1, 16), errors)
    for limit in (-1.0, 1.0):
        axis.axhline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("transition")
    axis.set_ylabel("INL (LSB)")
    axis.set_title("INL against 1.400 + 0.035 k V", fontsize=10)
    save(drawing, path)


def sample_thresholds(folder):
    # thr1 to thr15 of every mismatch sample of the thresholds testbench, in volts at the rail
    samples = {}
    for log in sorted(Path(folder).glob("spec/thresholds/tt_sample_*/run.log")):
        found = dict(re.findall(r"^thr(\d+) = (\S+)$", log.read_text(), flags=re.MULTILINE))
        try:
            levels = [float(found[str(index)]) for index in range(1, COMPARATORS + 1)]
        except (KeyError, ValueError):
            raise RecordError(f"{log} lacks a threshold or holds one that is not a number") from None
        samples[int(log.parent.name.rsplit("_", 1)[1])] = np.array(levels)
    if not samples:
        raise RecordError(f"{folder} holds no threshold samples")
    return samples


def sample_dnl(levels):
    # the testbench's own measure: each step against the mean step between the end thresholds
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return np.diff(levels) / lsb - 1


def dnl(ramp_levels, samples, path, caption):
    codes = np.arange(1, COMPARATORS)
    ramp = np.diff(ramp_levels) / monitor.LSB - 1
    spread = np.array([sample_dnl(levels) for levels in samples.values()])
    drawing = figure(caption)
    axis = drawing.add_subplot()
    axis.bar(codes - 0.2, ramp, width=0.4, label="ramp, calibrated, tt")
    axis.vlines(codes + 0.2, spread.min(axis=0), spread.max(axis=0), color="tab:orange", linewidth=3,
                label=f"range over {len(samples)} mismatch samples")
    for limit in (-DNL_LIMIT, DNL_LIMIT):
        axis.axhline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_ylim(-0.8, 0.8)
    axis.set_title("DNL", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    save(drawing, path)


def wake(run, path, caption):
    record = run.record
    stop = (run.valid_on if run.valid_on is not None else run.time[-1]) + 100e-9
    start = run.enable_on - 50e-9
    inside = (run.time >= start) & (run.time <= stop)
    time = (run.time[inside] - run.enable_on) * 1e9

    # trims read once a cycle, in the middle of the cycle
    middles = run.edges[run.edges < stop] + run.period / 2
    cycles = (middles - run.enable_on) * 1e9
    words = {name: word(run.time, [record[bit] for bit in bits], middles, run.threshold)
             for name, bits in (("trim_offset", monitor.OFFSET_BITS), ("trim_rail", monitor.RAIL_BITS),
                                ("trim_span", monitor.SPAN_BITS))}

    drawing = figure(caption)
    rail, trims, logic = drawing.subplots(3, 1, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    rail.plot(time, record["v(xdut.vcmp)"][inside])
    rail.set_ylabel("vcmp (V)", fontsize=8)
    title = "Wake-up at tt"
    if run.valid_on is not None:
        title += f", valid {(run.valid_on - run.enable_on) * 1e9:.0f} ns after enable"
    rail.set_title(title, fontsize=10)
    for name, values in words.items():
        trims.step(cycles, values, where="post", label=f"{name} {values[-1]}")
    trims.set_ylabel("code", fontsize=8)
    trims.set_ylim(-2, 36)
    trims.legend(fontsize=6, loc="lower left", bbox_to_anchor=(0, 0.08), ncol=3)
    logic.plot(time, record["v(enable)"][inside] / VDD, label="enable")
    logic.plot(time, record["v(valid)"][inside] / VDD + 1.2, label="valid")
    logic.set_yticks([0.5, 1.7], ["enable", "valid"], fontsize=7)
    logic.set_xlabel("time from enable (ns)")
    for axis in (rail, trims, logic):
        axis.tick_params(labelsize=7)
        if run.valid_on is not None:
            axis.axvline((run.valid_on - run.enable_on) * 1e9, color="grey", linewidth=0.6)
    save(drawing, path)


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = SWEEP_LINE.match(line)
        if not match or not SWEEP_NAME.match(match[1]):
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} = {text} is not a number") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise RecordError(f"{path}:{number}: {name} is given twice")
        values[name] = value

    needed = ["vcmp_a", "vcmp_b"] + [f"threshold_s{span}_{end}_k{index}" for span in range(SPAN_CODES)
                                     for end in "ab" for index in range(1, COMPARATORS + 1)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    if values["vcmp_a"] == values["vcmp_b"]:
        raise RecordError(f"{path}: vcmp_a and vcmp_b are equal")

    # thresholds[span][end][k - 1], end 0 at vcmp_a
    thresholds = np.array([[[values[f"threshold_s{span}_{end}_k{index}"] for index in range(1, COMPARATORS + 1)]
                            for end in "ab"] for span in range(SPAN_CODES)])
    return np.array([values["vcmp_a"], values["vcmp_b"]]), thresholds


def thresholds_against_vcmp(rails, thresholds, path, title, caption):
    drawing = figure(caption)
    panels = drawing.subplots(2, 2, sharex=True, sharey=True)
    for span, axis in enumerate(panels.flat):
        for index in range(COMPARATORS):
            axis.plot(rails, thresholds[span, :, index], color="tab:blue", linewidth=0.8, marker=".",
                      markersize=3)
        axis.set_title(f"span code {span}", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in panels[1]:
        axis.set_xlabel("vcmp (V)", fontsize=8)
    for axis in panels[:, 0]:
        axis.set_ylabel("threshold at x (V)", fontsize=8)
    drawing.suptitle(title, fontsize=10)
    save(drawing, path)


def sine_histogram(params, path, caption):
    calibration = model.calibrate(params)
    sine = model.sine_test(params, calibration, length=65536, rng=np.random.default_rng(model.SEED))
    drawing = figure(caption)
    axis = drawing.add_subplot()
    axis.bar(range(len(sine.counts)), sine.counts, color="tab:blue")
    edges = np.concatenate(([-np.inf], monitor.RAIL_LOW + monitor.LSB * np.arange(1, 16), [np.inf]))
    phase = np.arcsin(np.clip((edges - model.SINE_CENTRE) / model.SINE_AMPLITUDE, -1, 1))
    ideal = np.diff(phase) / np.pi * np.sum(sine.counts)
    axis.step(range(16), ideal, where="mid", color="tab:orange", label="ideal quantiser")
    axis.set_xlabel("code")
    axis.set_ylabel("conversions")
    axis.set_title(f"Model: 10 MHz full-scale sine, 65536 conversions, ENOB {sine.enob:.2f}", fontsize=9)
    axis.legend(fontsize=8)
    save(drawing, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a run of the monitor configuration")
    parser.add_argument("run", help="the configuration's signoff folder, e.g. build/signoff/hokdroop")
    parser.add_argument("--run-name", required=True, help="how the captions name the run")
    parser.add_argument("--view", default="array and kit cells extracted, other blocks schematic")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    caption = f"{arguments.run_name}; {arguments.view}"

    try:
        sweep = Path(arguments.run) / "spec/model/tt/model_sweeps.txt"
        vcmp_levels, thresholds = read_sweep(sweep)
        params = model.load(sweep)
        run = monitor_run(arguments.run)
        _, rails, codes = monitor.ramp_window(run)
        levels, _ = monitor.transitions(codes, rails)
        samples = sample_thresholds(arguments.run)
    except (RecordError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    thresholds_against_vcmp(vcmp_levels, thresholds, out / "thresholds.png", "Thresholds against vcmp at tt",
                            f"model testbench sweeps at tt; {caption}")
    sine_histogram(params, out / "histogram.png", f"model from the sweeps of the model testbench at tt; {caption}")

    ramp = f"monitor testbench ramp at tt; {caption}"
    transfer(rails, codes, out / "transfer.png", ramp)
    inl(levels, out / "inl.png", ramp)
    dnl(levels, samples, out / "dnl.png", f"ramp at tt and thresholds testbench at tt; {caption}")
    wake(run, out / "wake.png", f"monitor testbench at tt; {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
