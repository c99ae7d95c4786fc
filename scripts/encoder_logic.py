#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "spice" / "encoder.spice"]
OUTPUT = ROOT / "spice" / "encoder_logic.spice"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PREFIX = "sky130_fd_sc_hd__"

# the logic after the capture flip-flops: the encode subcircuit feeds the first four inputs of outputs
PARTS = ["encode", "outputs"]
JOINED = {"encode": {"code0": "register0", "code1": "register1", "code2": "register2", "code3": "register3"}}

# each kit cell as an xspice primitive: (model, inputs in order, inverted inputs, output)
CELLS = {
    "nor3b_1": ("logic_nor", ["A", "B", "C_N"], {"C_N"}, "Y"),
    "nor2b_1": ("logic_nor", ["A", "B_N"], {"B_N"}, "Y"),
    "nor4_1": ("logic_nor", ["A", "B", "C", "D"], set(), "Y"),
    "nand2_1": ("logic_nand", ["A", "B"], set(), "Y"),
    "dfxtp_1": ("logic_register", ["D", "CLK"], set(), "Q"),
    "buf_2": ("logic_buffer", ["A"], set(), "X"),
}

# chosen so that the encoder check at tt gives the kit cells' delays, with their layout parasitics,
# within 20 ps, the clock to a code pin and valid's word to its pin, at half the supply into a kit
# buf_1 load
REGISTER_DELAY_PS = 143
REGISTER_RISE_PS = 88
REGISTER_FALL_PS = 104
BUFFER_RISE_PS = 14
BUFFER_FALL_PS = 46
OUTPUT_EDGE_PS = 100


class NetlistError(Exception):
    pass


def subcircuits(text):
    found = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "instances": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0].lower().startswith("x"):
            found[name]["instances"].append((words[0], words[1:-1], words[-1]))
    return found


def kit_pins(kit_text, cells):
    pins = {}
    for cell in cells:
        match = re.search(rf"(?im)^\.subckt\s+{PREFIX}{cell}\s+([^\n]*)$", kit_text)
        if not match:
            raise NetlistError(f"the kit netlist has no {PREFIX}{cell}")
        pins[cell] = match[1].split()
    return pins


def pin_loads(liberty_text, cells):
    loads = {}
    for cell in cells:
        start = liberty_text.find(f'cell ("{PREFIX}{cell}")')
        if start < 0:
            raise NetlistError(f"the Liberty file has no {PREFIX}{cell}")
        end = liberty_text.find('cell ("', start + 10)
        body = liberty_text[start:end if end > 0 else len(liberty_text)]
        for pin, block in re.findall(r'pin \("(\w+)"\) \{(.*?)\n        \}', body, re.S):
            match = re.search(r"\n\s+capacitance : ([0-9.eE+-]+)", block)
            if match:
                loads[cell, pin] = float(match[1]) * 1e-12
    return loads


def flatten(netlists, kit_pin_lists):
    """The cells of every part with nets named as at the model's ports."""
    cells = []
    for part in PARTS:
        if part not in netlists:
            raise NetlistError(f"no subcircuit {part}")
        ports = netlists[part]["ports"]
        rename = {port: JOINED.get(part, {}).get(port, port) for port in ports}
        for name, nets, master in netlists[part]["instances"]:
            if not master.startswith(PREFIX) or master[len(PREFIX):] not in CELLS:
                raise NetlistError(f"{part}.{name} is a {master}, which has no logic model here")
            cell = master[len(PREFIX):]
            pins = kit_pin_lists[cell]
            if len(pins) != len(nets):
                raise NetlistError(f"{part}.{name} has {len(nets)} nets for {len(pins)} pins")
            connection = {pin: rename.get(net, f"{part}_{net}") for pin, net in zip(pins, nets)}
            cells.append((f"{part}_{name[1:]}", cell, connection))
    return cells


def model(netlists, kit_pin_lists, loads):
    cells = flatten(netlists, kit_pin_lists)
    driven = {connection[CELLS[cell][3]] for _, cell, connection in cells}
    read = [connection[pin] for _, cell, connection in cells for pin in CELLS[cell][1]]
    joined = {net for nets in JOINED.values() for net in nets.values()}
    ports = []
    for part in PARTS:
        for port in netlists[part]["ports"]:
            if port not in ("vdda", "vssa") and port not in ports and port not in joined and port not in JOINED.get(part, {}):
                ports.append(port)
    inputs = [net for net in ports if net not in driven]
    outputs = [net for net in ports if net in driven]
    if set(read) - driven - set(inputs):
        raise NetlistError(f"nets read but never driven: {sorted(set(read) - driven - set(inputs))}")

    text = ["* encoder, output register and output buffers as event-driven logic",
            "* written by scripts/encoder_logic.py from spice/encoder.spice; edit the generator, not this file",
            ""]
    text += wrapped(".subckt encoder_logic vssa", inputs + outputs)
    text += [
        ".model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f",
        f"+ t_rise={OUTPUT_EDGE_PS}p t_fall={OUTPUT_EDGE_PS}p",
        ".model logic_nor d_nor rise_delay=1p fall_delay=1p input_load=1f",
        ".model logic_nand d_nand rise_delay=1p fall_delay=1p input_load=1f",
        f".model logic_register d_dff clk_delay={REGISTER_DELAY_PS}p"
        " set_delay=1p reset_delay=1p ic=0",
        f"+ rise_delay={REGISTER_RISE_PS}p fall_delay={REGISTER_FALL_PS}p data_load=1f clk_load=1f",
        f".model logic_buffer d_buffer rise_delay={BUFFER_RISE_PS}p fall_delay={BUFFER_FALL_PS}p input_load=1f",
        "",
    ]
    text += wrapped("abridge_in [", inputs, "]")
    text += wrapped("+ [", [f"d_{net}" for net in inputs], "] logic_in")
    text.append("")
    for name, cell, connection in cells:
        primitive, pins, inverted, output = CELLS[cell]
        nets = [("~" if pin in inverted else "") + f"d_{connection[pin]}" for pin in pins]
        if primitive == "logic_register":
            text.append(f"a{name} {nets[0]} {nets[1]} NULL NULL d_{connection[output]} NULL {primitive}")
        elif primitive == "logic_buffer":
            text.append(f"a{name} {nets[0]} d_{connection[output]} {primitive}")
        else:
            text.append(f"a{name} [{' '.join(nets)}] d_{connection[output]} {primitive}")
    text.append("")
    text += wrapped("abridge_out [", [f"d_{net}" for net in outputs], "]")
    text += wrapped("+ [", outputs, "] logic_out")
    text.append(".ends encoder_logic")
    text.append("")

    # the kit cells' input capacitance, left on the nets that the logic reads
    text.append("* the kit cells' input capacitance at tt, left on the nets that the logic reads")
    text += wrapped(".subckt encoder_load vssa", inputs)
    for net in inputs:
        total = sum(loads[cell, pin] for _, cell, connection in cells for pin in CELLS[cell][1]
                    if connection[pin] == net)
        text.append(f"cload_{net} {net} vssa {total * 1e15:.2f}f")
    text.append(".ends encoder_load")
    return "\n".join(text) + "\n"


def wrapped(head, words, tail=""):
    lines, line = [], head
    for word in words:
        item = (" " if not line.endswith("[") else "") + word
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+ " + word
        else:
            line += item
    lines.append(line + tail)
    return lines


def main():
    parser = argparse.ArgumentParser(description="write the logic model of the encoder and outputs")
    parser.add_argument("--check", action="store_true", help="fail if the committed model differs")
    arguments = parser.parse_args()
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        netlists = {}
        for source in SOURCES:
            netlists.update(subcircuits(source.read_text()))
        kit_text = (pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
        text = model(netlists, kit_pins(kit_text, CELLS), pin_loads((pdk / LIBERTY).read_text(), CELLS))
    except (OSError, NetlistError) as error:
        print(f"encoder_logic: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            print(f"encoder_logic: {OUTPUT} differs from its generator", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
