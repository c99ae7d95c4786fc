#!/usr/bin/env python3
from pathlib import Path

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"

# the kit's finger widths, so that each cell keeps the drive of the kit cell it replaces
NFET_FINGER = 0.65
CLOCK_NFET_FINGER = 0.42
PFET_FINGER = 1.0
LENGTH = 0.15
DIFFUSION = 0.29

# name, ports in order, then devices: (name, kind, drain, gate, source, fingers, finger width, reason)
CELLS = [
    ("drv_inv16", ["vdda", "vssa", "a", "y"], [
        ("MN", "n", "y", "a", "vssa", 16, NFET_FINGER, "16 fingers, the pull-down of a kit inv_16"),
        ("MP", "p", "y", "a", "vdda", 16, PFET_FINGER, "16 fingers, the pull-up of a kit inv_16"),
    ]),
    ("drv_buf16", ["vdda", "vssa", "a", "y"], [
        ("MN1", "n", "mid", "a", "vssa", 3, NFET_FINGER, "3 fingers, the kit buf_16's first stage"),
        ("MP1", "p", "mid", "a", "vdda", 3, PFET_FINGER, "3 fingers, the kit buf_16's first stage"),
        ("MN2", "n", "y", "mid", "vssa", 16, NFET_FINGER, "16 fingers, the kit buf_16's output"),
        ("MP2", "p", "y", "mid", "vdda", 16, PFET_FINGER, "16 fingers, the kit buf_16's output"),
    ]),
    ("drv_buf4", ["vdda", "vssa", "a", "y"], [
        ("MN1", "n", "mid", "a", "vssa", 1, NFET_FINGER, "the kit buf_4's first stage"),
        ("MP1", "p", "mid", "a", "vdda", 1, PFET_FINGER, "the kit buf_4's first stage"),
        ("MN2", "n", "y", "mid", "vssa", 4, NFET_FINGER, "4 fingers, the kit buf_4's output"),
        ("MP2", "p", "y", "mid", "vdda", 4, PFET_FINGER, "4 fingers, the kit buf_4's output"),
    ]),
    ("drv_clkbuf4", ["vdda", "vssa", "a", "y"], [
        ("MN1", "n", "mid", "a", "vssa", 1, CLOCK_NFET_FINGER, "the kit clkbuf_4's first stage, narrow for equal edges"),
        ("MP1", "p", "mid", "a", "vdda", 1, PFET_FINGER, "the kit clkbuf_4's first stage"),
        ("MN2", "n", "y", "mid", "vssa", 4, CLOCK_NFET_FINGER, "4 fingers, the kit clkbuf_4's output"),
        ("MP2", "p", "y", "mid", "vdda", 4, PFET_FINGER, "4 fingers, the kit clkbuf_4's output"),
    ]),
    ("drv_nand4", ["vdda", "vssa", "a", "b", "y"], [
        ("MNA", "n", "y", "a", "stack", 4, NFET_FINGER, "4 fingers, input a at the output as in the kit nand2_4"),
        ("MNB", "n", "stack", "b", "vssa", 4, NFET_FINGER, "4 fingers, input b at ground as in the kit nand2_4"),
        ("MPA", "p", "y", "a", "vdda", 4, PFET_FINGER, "4 fingers, the kit nand2_4's pull-up"),
        ("MPB", "p", "y", "b", "vdda", 4, PFET_FINGER, "4 fingers, the kit nand2_4's pull-up"),
    ]),
    ("drv_nand2", ["vdda", "vssa", "a", "b", "y"], [
        ("MNA", "n", "y", "a", "stack", 2, NFET_FINGER, "2 fingers, input a at the output as in the kit nand2_2"),
        ("MNB", "n", "stack", "b", "vssa", 2, NFET_FINGER, "2 fingers, input b at ground as in the kit nand2_2"),
        ("MPA", "p", "y", "a", "vdda", 2, PFET_FINGER, "2 fingers, the kit nand2_2's pull-up"),
        ("MPB", "p", "y", "b", "vdda", 2, PFET_FINGER, "2 fingers, the kit nand2_2's pull-up"),
    ]),
    ("drv_and4", ["vdda", "vssa", "a", "b", "y"], [
        ("MNA", "n", "mid", "a", "stack", 1, NFET_FINGER, "the kit and2_4's nand stage, input a at the output"),
        ("MNB", "n", "stack", "b", "vssa", 1, NFET_FINGER, "the kit and2_4's nand stage, input b at ground"),
        ("MPA", "p", "mid", "a", "vdda", 1, PFET_FINGER, "the kit and2_4's nand stage"),
        ("MPB", "p", "mid", "b", "vdda", 1, PFET_FINGER, "the kit and2_4's nand stage"),
        ("MN", "n", "y", "mid", "vssa", 4, NFET_FINGER, "4 fingers, the kit and2_4's output"),
        ("MP", "p", "y", "mid", "vdda", 4, PFET_FINGER, "4 fingers, the kit and2_4's output"),
    ]),
]


def areas(fingers, finger):
    # shared diffusions between fingers, 0.29 um long as in the kit's cells
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": round(drains * finger * DIFFUSION, 4),
        "as": round(sources * finger * DIFFUSION, 4),
        "pd": round(2 * drains * (finger + DIFFUSION), 4),
        "ps": round(2 * sources * (finger + DIFFUSION), 4),
    }


def device(index, name, kind, drain, gate, source, fingers, finger, reason):
    x, y = 0, -560 + 160 * index
    width = round(fingers * finger, 4)
    model = "nfet_01v8" if kind == "n" else "pfet_01v8_hvt"
    body = "vssa" if kind == "n" else "vdda"
    junctions = " ".join(f"{key}={value}" for key, value in areas(fingers, finger).items())
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    label = 10 + 4 * index
    return [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={LENGTH} W={width} nf={fingers} {junctions}",
        f"nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model={model} spiceprefix=X}}",
        f"T {{{reason}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{label} lab={top}}}",
        f"C {{devices/lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{label + 1} lab={gate}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{label + 2} lab={bottom}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{label + 3} lab={body}}}",
        "",
    ]


def schematic(ports, devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by scripts/driver_cells.py} -560 -640 0 0 0.3 0.3 {}"]
    for index, port in enumerate(ports):
        symbol = "opin" if port == "y" else "iopin" if port in ("vdda", "vssa") else "ipin"
        lines.append(f"C {{{symbol}.sym}} -560 {-560 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    lines.append("")
    for index, entry in enumerate(devices):
        lines += device(index, *entry)
    return "\n".join(lines)


def main():
    for name, ports, devices in CELLS:
        (CELLS_DIR / f"{name}.sch").write_text(schematic(ports, devices))


if __name__ == "__main__":
    main()
