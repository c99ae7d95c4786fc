import os
import re
import resource
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from hokdroop import model, monitor
from hokdroop.record import RecordError, crossings, load, run_folder, sample, setting

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PRINTED = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")

VCMP_A = 1.30
VCMP_B = 1.50
SIGMA_SEEDS = range(1, 9)
SIGMA_VCMP = 1.40
SIGMA_SPAN = 1

# The ramp rises an eighth of an LSB a conversion, which places a level within 0.06 LSB (0.036
# LSB RMS), and starts and ends 0.75 LSB beyond the model's outer levels. After 30 cycles of
# start-up the comparator rail is 1.5 mV above its final value at tt, and 0.6 mV by the time the
# ramp reaches the lowest level, which moves that level by about 0.01 LSB.
START_CYCLES = 30
RAMP_STEP = model.LSB / 8
RAMP_MARGIN = 0.75 * model.LSB
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
KIT_NAME = re.compile(r"sky130_fd_sc_hd__[a-z0-9_]+")

# CPU seconds of the simulations, by group
SPENT = Counter()


def check_kit_cells(folder):
    # the standard cells come from signoff's netlist as their extracted layouts, so every one that
    # the decks and the block wrappers name must be in the bench's cell list
    wanted = set()
    for path in [*DECKS.glob("*.sp"), *(ROOT / "spice").glob("*.spice")]:
        wanted.update(KIT_NAME.findall(path.read_text()))
    netlist = (folder / "cells.spice").read_text()
    defined = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__[a-z0-9_]+)\s", netlist))
    missing = sorted(wanted - defined)
    if missing:
        raise RecordError(f"cells.spice has no {', '.join(missing)}; list them in the bench's cells")


def parameter_lines(values):
    lines = []
    for name, value in values.items():
        lines.append(f".param {name}={value}")
        lines.append(f".csparam {name}={value}")
    return "\n".join(lines) + "\n"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, deck, run, values, header="header.spice", group="sweeps"):
    # each run gets its own copy of the deck, with its parameter file and header in place of the
    # shared names
    text = (DECKS / deck).read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include parameters.spice", f".include {run}.parameters.spice")
    (folder / f"{run}.parameters.spice").write_text(parameter_lines(values))
    (folder / f"{run}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = children_cpu()
    with open(folder / f"{run}.log", "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{run}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    SPENT[group] += children_cpu() - before
    output = (folder / f"{run}.log").read_text()
    if result.returncode != 0:
        raise RecordError(f"ngspice stopped with code {result.returncode} in {run} (see {run}.log)")
    if re.search(r"^error|\berror:", output, re.IGNORECASE | re.MULTILINE):
        raise RecordError(f"ngspice reported an error in {run} (see {run}.log)")
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{run}: {line.strip()!r} is not a number") from None
    return found


def mismatch_header(folder, seed):
    text = (folder / "header.spice").read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise RecordError("the corner header has no mismatch switch or seed line to set")
    name = f"header_seed{seed}.spice"
    (folder / name).write_text(text)
    return name


def spice_start(folder):
    # the kit's start-up settings, which signoff gives its own decks but not a command's runs
    spinit = KIT / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise RecordError(f"{spinit} is missing")
    (folder / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\nset norefvalue\n")


def block_sweeps(folder, corner, short):
    sweeps = {"vdd": setting("SIGNOFF_VDD"), "temp": setting("SIGNOFF_TEMP"),
              "vref": setting("SIGNOFF_VREF"), "clock_hz": setting("SIGNOFF_FCLK")}
    found = simulate(folder, "thresholds.sp", "thresholds",
                     {"vcmp_a": VCMP_A, "vcmp_b": VCMP_B, "span_first": 0, "span_last": 3, "rail_last": 1})
    sweeps.update(found)
    sweeps["vcmp_a"], sweeps["vcmp_b"] = VCMP_A, VCMP_B
    sweeps.update(simulate(folder, "decision.sp", "decision", {}))
    load = simulate(folder, "regulator_load.sp", "regulator_load", {})
    sweeps.update(simulate(folder, "regulator.sp", "regulator",
                           {"load_n0": load["array_load_n0"], "load_n31": load["array_load_n31"]}))
    sweeps.update(simulate(folder, "divider.sp", "divider", {}))
    sweeps.update(simulate(folder, "noise.sp", "noise", {}))

    # mismatch at the typical corner only, where the specification's samples are drawn
    if corner == "tt" and not short:
        trips = []
        for seed in SIGMA_SEEDS:
            header = mismatch_header(folder, seed)
            found = simulate(folder, "thresholds.sp", f"sigma_seed{seed}",
                             {"vcmp_a": SIGMA_VCMP, "vcmp_b": SIGMA_VCMP, "span_first": SIGMA_SPAN,
                              "span_last": SIGMA_SPAN, "rail_last": 0}, header=header, group="sigma")
            trips.append([found[f"threshold_s{SIGMA_SPAN}_a_k{k}"] for k in range(1, 16)])
        spread = np.std(np.array(trips), axis=0, ddof=1)
        sweeps.update({f"sigma_k{k}": float(spread[k - 1]) for k in range(1, 16)})
        sweeps["sigma_samples"] = len(SIGMA_SEEDS)
    names = model.sweep_names(corner == "tt" and not short)
    missing = [name for name in names if name not in sweeps]
    if missing:
        raise RecordError(f"the block runs printed no {', '.join(missing[:3])}")
    return {name: sweeps[name] for name in names}


def ramp_settings(predicted):
    first, last = np.min(predicted) - RAMP_MARGIN, np.max(predicted) + RAMP_MARGIN
    return {"start_cycles": START_CYCLES, "rail_start": float(first), "rail_step": RAMP_STEP,
            "ramp_cycles": int(np.ceil((last - first) / RAMP_STEP))}


def ramp_levels(folder, trims, predicted):
    values = ramp_settings(predicted)
    values.update({f"offset{bit}": (trims.offset >> bit) & 1 for bit in range(6)})
    values.update({f"rail{bit}": (trims.rail >> bit) & 1 for bit in range(5)})
    values.update({f"span{bit}": (trims.span >> bit) & 1 for bit in range(2)})
    simulate(folder, "ramp.sp", "ramp", values, group="ramp")
    return read_ramp(folder / "ramp.dat", setting("SIGNOFF_VDD"), 1 / setting("SIGNOFF_FCLK"))


def read_ramp(path, vdd, period):
    """Transition levels and code reversals of a ramp, from the capture flip-flops."""
    captured = [f"v(q{k})" for k in range(1, model.TRANSITIONS + 1)]
    record = load(path, ["v(clk)", "v(vrail_source)", *captured])
    time, threshold = record["time"], vdd / 2

    # a flip-flop read in the middle of a cycle holds the decision of the evaluation that ended at
    # the edge before, which saw the rail just ahead of that edge
    edges = crossings(time, record["v(clk)"], threshold)
    rail = record["v(vrail_source)"]
    moving = time[np.nonzero(np.abs(np.diff(rail)) > 1e-9)[0]]
    if len(moving) == 0:
        raise RecordError("the rail never moves in the ramp run")
    edges = edges[(edges > moving[0] + period) & (edges < moving[-1] + period)]
    if len(edges) < 2 * model.TRANSITIONS:
        raise RecordError(f"the ramp holds only {len(edges)} conversions")
    rails = sample(time, rail, edges - period / 8)
    decisions = np.column_stack([sample(time, record[f"v(q{k})"], edges + period / 2) > threshold
                                 for k in range(1, model.TRANSITIONS + 1)])
    codes = model.encode(decisions)
    if codes[0] != 0 or codes[-1] != model.TRANSITIONS:
        raise RecordError(f"the ramp runs from code {codes[0]} to code {codes[-1]}, not from 0 to 15")
    levels, reached = monitor.transitions(codes, rails)
    if not np.all(reached):
        missing = [str(k) for k in range(1, 16) if not reached[k - 1]]
        raise RecordError(f"the ramp never reaches code {', '.join(missing)}")
    return levels, monitor.reversals(codes)


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    if arguments not in ([], ["short"]):
        raise RecordError("usage: python3 -m hokdroop.model_bench [short]")
    short = arguments == ["short"]
    folder = run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise RecordError(f"{name} is missing from {folder}")
    spice_start(folder)
    check_kit_cells(folder)
    (folder / "compatibility.cmd").write_text((ROOT / "benches" / "compatibility.cmd").read_text())

    sweeps = block_sweeps(folder, corner, short)
    path = folder / "model_sweeps.txt"
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in sweeps.items()))
    parameters = model.load(path)
    figures = model.figures(parameters)
    for name, value in figures.items():
        show(name, value)

    # the transistors on the model's trims, over a ramp
    if corner == "tt" and not short:
        trims = model.calibrate(parameters)
        if not trims.calibrated:
            raise RecordError("the model's calibration failed, so there are no trims for the ramp")
        predicted = model.transition_levels(parameters, trims)
        levels, reversals = ramp_levels(folder, trims, predicted)
        show("transition_rms_lsb", float(model.transition_rms_lsb(predicted, levels)))
        show("transition_worst_lsb", float(np.max(np.abs(predicted - levels)) / model.LSB))
        show("ramp_inl_lsb", float(np.max(np.abs(levels - model.ideal_levels())) / model.LSB))
        show("ramp_reversals", reversals)
    for group, seconds in SPENT.items():
        show(f"cpu_{group}_s", round(seconds, 1))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, model.ModelError) as error:
        sys.exit(f"model: {error}")
