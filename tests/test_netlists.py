import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ["spice/phases.spice", "spice/divider.spice", "spice/regulator.spice", "spice/encoder.spice",
            "spice/hokdroop.spice", "spice/encoder_logic.spice"]


def joined(text):
    return re.sub(r"\n\+", " ", re.sub(r"(?m)^\*.*\n", "", text))


def subcircuits():
    found = {}
    for name in NETLISTS:
        text = joined((ROOT / name).read_text())
        for head, body in re.findall(r"(?ms)^\.subckt ([^\n]*)\n(.*?)^\.ends", text):
            words = [word for word in head.split() if "=" not in word]
            found[words[0]] = (words[1:], body)
    return found


def instances(body):
    return [line.split() for line in body.splitlines() if line[:1].lower() == "x"]


def test_every_project_instance_matches_its_ports():
    found = subcircuits()
    for name, (_, body) in found.items():
        for words in instances(body):
            if words[-1] in found:
                assert len(words) - 2 == len(found[words[-1]][0]), (name, words[0])


def test_product_holds_the_core_encoder_and_outputs():
    found = subcircuits()
    masters = [words[-1] for words in instances(found["hokdroop"][1])]
    assert sorted(masters) == ["encode", "hokdroop_core", "outputs"]
    core = [words[-1] for words in instances(found["hokdroop_core"][1])]
    assert "capture" in core and "encode" not in core and "outputs" not in core


def test_monitor_runs_the_core_and_the_logic_model():
    found = subcircuits()
    deck = joined((ROOT / "benches/monitor.sp").read_text())
    masters = {words[-1]: words for words in instances(deck)}
    assert "hokdroop" not in masters
    for master in ("hokdroop_core", "encoder_logic", "encoder_load"):
        assert len(masters[master]) - 2 == len(found[master][0]), master
    assert not any(master.startswith("sky130_fd_sc_hd__") for master in masters)
