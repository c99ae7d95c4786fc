# draws doc/transfer.png and doc/inl.png from a monitor run at tt:
# PYTHONPATH=. python3 scripts/plots.py build/signoff/hokdroop/spec/monitor/tt

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hokdroop import monitor
from hokdroop.record import load

VDD = 1.8
PERIOD = 8e-9


def main(folder):
    record = load(Path(folder) / "monitor.dat", monitor.NAMES)
    _, rails, codes = monitor.ramp_window(monitor.Run(record, VDD, PERIOD))
    levels, _ = monitor.transitions(codes, rails)
    inl = (levels - monitor.ideal(np.arange(1, 16))) / monitor.LSB
    run = "monitor bench ramp at tt, array extracted, other blocks schematic; clean-clone run of .ci/run (signoff run signoff/hokdroop.toml)"

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.step(rails, codes, where="post", label="converted")
    ideal = np.clip(np.floor((rails - monitor.RAIL_LOW) / monitor.LSB), 0, 15)
    axis.step(rails, ideal, where="post", linestyle=":", label="ideal")
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("code")
    axis.set_title("Transfer after calibration", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, run, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig("doc/transfer.png")

    figure, axis = plt.subplots(figsize=(5, 3.0), dpi=100)
    axis.bar(np.arange(1, 16), inl)
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.axhline(-1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("transition")
    axis.set_ylabel("INL (LSB)")
    axis.set_title("INL against 1.400 + 0.035 k V", fontsize=10)
    figure.text(0.01, 0.01, run, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig("doc/inl.png")


if __name__ == "__main__":
    main(sys.argv[1])
