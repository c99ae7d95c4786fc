import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/merge_fingers.py"
CASES = ROOT / "tests/cases/merge_fingers"


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "-o", str(output)],
                          capture_output=True, text=True)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:6], {key: float(value) for key, value in sizes.items()})
    return found


@pytest.fixture
def merged(tmp_path):
    output = tmp_path / "merged.spice"
    done = run(CASES / "fingers.spice", output)
    assert done.returncode == 0, done.stderr
    return output.read_text()


def test_fingers_summed(merged):
    found = devices(merged)
    assert sorted(found) == ["X0", "X2", "X5", "X6"]
    nets, sizes = found["X2"]
    assert nets == ["out", "x", "vssa", "vssa", "sky130_fd_pr__nfet_01v8_lvt"]
    assert sizes == pytest.approx({"w": 1.5, "l": 1, "ad": 0.25, "as": 0.25, "pd": 2.3, "ps": 2.3, "mult": 3, "m": 3})


# X1 is drawn with drain and source exchanged, so its source junction lies on X0's drain net.
def test_reversed_finger_keeps_junctions_on_their_nets(merged):
    nets, sizes = devices(merged)["X0"]
    assert nets[:3] == ["out", "x", "vcmp"]
    assert sizes == pytest.approx({"w": 2, "l": 0.7, "ad": 0.25, "as": 0.6, "pd": 2.4, "ps": 4.5, "mult": 2, "m": 2})


def test_other_gate_or_length_stays_apart(merged):
    found = devices(merged)
    assert "m" not in found["X5"][1] and found["X5"][1]["w"] == pytest.approx(0.42)
    assert found["X6"][0][1] == "vcmp" and "m" not in found["X6"][1]


def test_capacitors_and_ports_kept(merged):
    lines = merged.splitlines()
    assert ".subckt pair vcmp vssa x out" in lines
    assert "Cw0 out vssa 1.5e-16" in lines
    assert "Cw1 x vcmp 2.25e-15" in lines
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("text, message", [
    ((CASES / "garbled.spice").read_text(), "cannot read R0"),
    (".subckt pair a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1\n.ends\n", "no ps"),
    (".subckt pair a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 nf=2\n.ends\n",
     "unexpected parameter"),
    (".subckt pair a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1u l=0.15 ad=1 as=1 pd=1 ps=1\n.ends\n",
     "not a plain number"),
    (".subckt pair a b\nX0 a b a b pair w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n.ends\n", "not a kit transistor"),
    (".subckt pair a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n", "no complete"),
    (".subckt pair a b\nCw0 a b\n.ends\n", "two nets and a value"),
])
def test_garbled_input_fails(tmp_path, text, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    output = tmp_path / "merged.spice"
    done = run(netlist, output)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_missing_input_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert done.returncode != 0
    assert "absent.spice" in done.stderr
