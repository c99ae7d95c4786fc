import importlib.util
import itertools
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the kit cells' functions, from their Liberty files
KIT_FUNCTIONS = {
    "nor3b_1": lambda a, b, c_n: not a and not b and c_n,
    "nor2b_1": lambda a, b_n: not a and b_n,
    "nor4_1": lambda a, b, c, d: not (a or b or c or d),
    "nand2_1": lambda a, b: not (a and b),
    "dfxtp_1": lambda d: d,
    "buf_2": lambda a: a,
}
KIT_INPUTS = {"nor3b_1": 3, "nor2b_1": 2, "nor4_1": 4, "nand2_1": 2, "dfxtp_1": 1, "buf_2": 1}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def generator():
    return load("encoder_logic", "scripts/encoder_logic.py")


@pytest.fixture(scope="module")
def check():
    return load("encoder_check", "benches/logic/encoder_check.py")


def settle(gates, values):
    # evaluate gates in any order until nothing changes; the encoder has no loop
    for _ in range(len(gates) + 1):
        changed = False
        for output, function, inputs in gates:
            if all(net in values for net in inputs):
                value = bool(function(*(values[net] for net in inputs)))
                if values.get(output) != value:
                    values[output] = value
                    changed = True
        if not changed:
            return values
    raise AssertionError("the gates do not settle")


def kit_gates(generator):
    netlist = generator.subcircuits((ROOT / "spice/encoder.spice").read_text())["encode"]
    gates = []
    for _, nets, master in netlist["instances"]:
        cell = master.replace("sky130_fd_sc_hd__", "")
        count = KIT_INPUTS[cell]
        # kit pin order: the inputs (clock first for a flip-flop), four supplies, the output
        inputs = nets[1:2] if cell == "dfxtp_1" else nets[:count]
        gates.append((nets[-1], KIT_FUNCTIONS[cell], inputs))
    return gates


def model_gates():
    text = (ROOT / "spice/encoder_logic.spice").read_text().replace("\n+", " ")
    body = text[text.index(".subckt encoder_logic"):text.index(".ends encoder_logic")]
    gates = []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].startswith("a") or "bridge" in words[0]:
            continue
        model = words[-1]
        if model in ("logic_nor", "logic_nand"):
            inputs = re.findall(r"~?\w+", line[line.index("[") + 1:line.index("]")])
            output = line[line.index("]") + 1:].split()[0]
            inverted = [net.startswith("~") for net in inputs]
            nets = [net.lstrip("~") for net in inputs]

            def function(*values, inverted=inverted, nor=model == "logic_nor"):
                values = [value != flip for value, flip in zip(values, inverted)]
                return not any(values) if nor else not all(values)

            gates.append((output, function, nets))
        elif model == "logic_register":
            gates.append((words[5], lambda d: d, [words[1]]))
        elif model == "logic_buffer":
            gates.append((words[2], lambda a: a, [words[1]]))
        else:
            raise AssertionError(f"unknown model in {line!r}")
    return gates


def test_encode_function_known_answers(check):
    assert check.encode([k <= 9 for k in range(1, 16)]) == 9
    assert check.encode([k <= 9 and k != 4 for k in range(1, 16)]) == 9
    assert check.encode([False] * 15) == 0
    assert check.encode([True] * 15) == 15
    # two bubbles three codes apart give two hot lines, 5 | 2
    assert check.encode([True, True, False, False, True] + [False] * 10) == 7


def test_kit_cells_and_model_equal_the_encoder_function_for_every_input(generator, check):
    kit, model = kit_gates(generator), model_gates()
    for pattern in itertools.product((False, True), repeat=15):
        inputs = {f"q{k}": bit for k, bit in enumerate(pattern, start=1)}
        want = check.encode(pattern)
        cells = settle(kit, dict(inputs))
        logic = settle(model, {f"d_{name}": bit for name, bit in inputs.items()})
        assert sum(cells[f"code{bit}"] << bit for bit in range(4)) == want, pattern
        assert sum(logic[f"d_code{bit}"] << bit for bit in range(4)) == want, pattern


def test_model_is_written_by_its_generator():
    result = subprocess.run([sys.executable, str(ROOT / "scripts/encoder_logic.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_unknown_cell_or_missing_part_fails(generator):
    pins = {cell: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"] for cell in generator.CELLS}
    odd = generator.subcircuits(".subckt encode vdda vssa ck q1 code0\n"
                                "x1 q1 q1 vssa vssa vdda vdda code0 sky130_fd_sc_hd__xor2_1\n.ends\n"
                                ".subckt outputs vdda vssa register0 code0\n.ends\n")
    with pytest.raises(generator.NetlistError, match="no logic model"):
        generator.flatten(odd, pins)
    with pytest.raises(generator.NetlistError, match="no subcircuit outputs"):
        generator.flatten(generator.subcircuits(".subckt encode vdda vssa ck\n.ends\n"), pins)


def test_loads_follow_the_pins_that_each_net_drives(generator):
    text = (ROOT / "spice/encoder_logic.spice").read_text()
    loads = dict(re.findall(r"(?m)^cload_(\w+) \w+ vssa ([0-9.]+)f$", text))
    # q15 feeds two hot gates and all four high or-plane gates, q1 one inverted input
    assert float(loads["q15"]) > 4 * float(loads["q1"])
    assert float(loads["ck"]) == pytest.approx(4 * 1.794, abs=0.05)
    assert set(loads) >= {f"q{k}" for k in range(1, 16)} | {"ck", "mvalid"}
