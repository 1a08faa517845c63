import re
from pathlib import Path

import pytest

from leed import model_bench, trim

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["static", "noise", "tran", "powerup", "powerdown", "wakeup"]


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuits(text):
    """Name to (ports, nets) of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", joined(text)):
        name, ports, body = match.group(1), match.group(2).split(), match.group(3)
        nets = set(ports)
        for line in body.splitlines():
            words = line.split("$")[0].split()
            if words and words[0][0].lower() in "xcr":
                nets.update(words[1:-1] if words[0][0].lower() == "x" else words[1:3])
        found[name.lower()] = ([port.lower() for port in ports], {net.lower() for net in nets})
    return found


PARENTS = subcircuits((ROOT / "spice" / "leed.spice").read_text())
WIRES = subcircuits((ROOT / "spice" / "leed_wires.spice").read_text())


def instance_lines(text, cell):
    return [line.split() for line in joined(text).splitlines() if line.split() and line.split()[-1].lower() == cell]


def check_wired(text):
    levels = {line[0].lower(): line[-1].lower() for line in instance_lines(text, "leed") + instance_lines(text, "leed_analog")}
    wired = instance_lines(text, "leed_analog_wires") + instance_lines(text, "leed_logic_wires")
    assert wired, "no wire loads instanced"
    for line in wired:
        ports, _ = WIRES[line[-1].lower()]
        assert len(line) == len(ports) + 2, line[0]
        for node in line[1:-1]:
            parts = node.lower().split(".")
            if len(parts) == 1:
                continue
            cell = levels[parts[0]]
            for instance in parts[1:-1]:
                inner = {"xcore": "leed_analog"}
                assert instance in inner, node
                cell = inner[instance]
            assert parts[-1] in PARENTS[cell][1], f"{node} is no net of {cell}"


@pytest.mark.parametrize("deck", DECKS)
def test_decks_put_every_load_on_a_net_of_the_macro(deck):
    text = (ROOT / "tb" / f"{deck}.sp").read_text()
    assert ".include ../spice/leed_wires.spice" in text
    check_wired(text)


def test_trim_and_model_decks_carry_the_loads(tmp_path):
    check_wired(trim.deck(tmp_path / "h", tmp_path / "n", ROOT))
    check_wired("\n".join(model_bench.dut()))


def test_schematic_holds_no_ideal_elements():
    for name, (_, _) in PARENTS.items():
        body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", joined((ROOT / "spice" / "leed.spice").read_text()).lower()).group(0)
        elements = [line.split()[0] for line in body.splitlines()[1:-1] if line.split() and line[0] not in "*+"]
        assert all(element.startswith("x") for element in elements), name
