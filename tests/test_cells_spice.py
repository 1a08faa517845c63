import json
import os
from pathlib import Path

import pytest

from leed import cells_spice

CASES = Path(__file__).parent / "cases" / "cells_spice"
CELLS = CASES / "demo_cells.spice"
PINS = ["VDDD", "VSS", "CLK", "RST_N", "D0", "D1", "Q1", "Q2", "QB1", "QB2"]


def write(tmp_path, design=None):
    design = design or json.loads((CASES / "tiny.json").read_text())
    path = tmp_path / "tiny.json"
    path.write_text(json.dumps(design))
    return path


def instances(text):
    """Instance lines of the top subcircuit, split into fields."""
    top = text[text.index(".subckt tiny "):]
    return [line.split() for line in top.splitlines() if line.startswith("X")]


def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            name = fields[1]
            found[name] = []
        elif fields[:1] == [".ends"]:
            name = None
        elif name and fields:
            found[name].append(fields)
    return found


def values(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def write_tiny(tmp_path, design=None, cells=CELLS):
    text, _ = cells_spice.write_spice(write(tmp_path, design), tmp_path / "tiny.spice", cells, "tiny", PINS)
    return text


def demo_library(tmp_path, old, new):
    text = CELLS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


def test_pins_follow_the_cell_library_order(tmp_path):
    text = write_tiny(tmp_path)
    assert ".subckt tiny " + " ".join(PINS) in text.splitlines()
    flops = [fields for fields in instances(text) if fields[-1] == "leed_sc_demo_dff"]
    assert len(flops) == 4

    # CLK D RESET_B VGND VNB VPB VPWR Q
    tie = next(fields for fields in instances(text) if fields[-1] == "leed_sc_demo_tie")
    first = next(fields for fields in flops if fields[8] == "Q1")
    assert first[1:8] == ["CLK", tie[5], "RST_N", "VSS", "VSS", "VDDD", "VDDD"]


def test_constants_and_tie_outputs(tmp_path):
    text = write_tiny(tmp_path)
    tie = next(fields for fields in instances(text) if fields[-1] == "leed_sc_demo_tie")

    # the unused LO output dangles on its own net
    assert tie[1:5] == ["VSS", "VSS", "VDDD", "VDDD"]
    assert tie[6].startswith("nc_")
    assert tie[5] not in ("VDDD", "VSS")


def test_inverter_drives_the_bar_net(tmp_path):
    text = write_tiny(tmp_path)
    inverters = [fields for fields in instances(text) if fields[-1] == "leed_sc_demo_inv"]
    assert sorted(fields[1] for fields in inverters) == ["D0", "D1"]
    assert sorted(fields[6] for fields in inverters) == ["d_bar0", "d_bar1"]


def test_unknown_cell_fails(tmp_path):
    design = json.loads((CASES / "tiny.json").read_text())
    next(iter(design["modules"]["tiny"]["cells"].values()))["type"] = "demo_nand"
    with pytest.raises(cells_spice.NetlistError, match="demo_nand"):
        write_tiny(tmp_path, design)


def test_missing_pin_fails(tmp_path):
    with pytest.raises(cells_spice.NetlistError, match="lacks the pins EXTRA"):
        cells_spice.write_spice(write(tmp_path), tmp_path / "out.spice", CELLS, "tiny", PINS + ["EXTRA"])


def test_two_drivers_fail(tmp_path):
    design = json.loads((CASES / "tiny.json").read_text())
    cells = list(design["modules"]["tiny"]["cells"].values())
    cells[0]["connections"]["Y"] = cells[1]["connections"]["Q"]
    with pytest.raises(cells_spice.NetlistError, match="more than one driver"):
        write_tiny(tmp_path, design)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"modules": {"tiny": ')
    with pytest.raises(cells_spice.NetlistError, match="not valid JSON"):
        cells_spice.write_spice(path, tmp_path / "out.spice", CELLS, "tiny", PINS)


def test_missing_netlist_fails_from_the_command_line(tmp_path, capsys):
    assert cells_spice.main([str(tmp_path / "none.json"), str(tmp_path / "out.spice"), "--cells", str(CELLS)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_enable_follows_the_reset_in_the_logic_pins():
    pins = cells_spice.leed_logic_pins()
    assert pins[:5] == ["VDDD", "VSS", "CLK", "RST_N", "EN"]
    assert pins[5:13] == [f"CODE{i}" for i in range(8)]
    assert pins[13] == "T1" and pins[75] == "T63" and pins[76] == "TB1" and pins[138] == "TB63"
    assert pins[139:] == ["B0", "B1", "BB0", "BB1"]
    assert len(pins) == len(set(pins)) == 143


# CELL COPIES

def test_copies_carry_junction_areas(tmp_path):
    text = write_tiny(tmp_path)
    parts = subcircuits(text)
    assert list(parts) == ["leed_sc_demo_inv", "leed_sc_demo_dff", "leed_sc_demo_tie", "tiny"]

    # w = 1 um and 0.42 um in the kit's units under scale=1u
    pfet, nfet = (values(fields) for fields in parts["leed_sc_demo_inv"])
    assert pfet == {"w": "1e+06u", "l": "150000u", "ad": "0.29", "as": "0.29", "pd": "2.58", "ps": "2.58"}
    assert nfet == {"w": "420000u", "l": "150000u", "ad": "0.1218", "as": "0.1218", "pd": "1.42", "ps": "1.42"}

    # resistors are copied as they are, and a cell inside a cell takes the copy's name
    assert [fields[-1] for fields in parts["leed_sc_demo_dff"]] == ["leed_sc_demo_inv", "leed_sc_demo_inv"]
    assert all(list(values(fields)) == ["w", "l"] for fields in parts["leed_sc_demo_tie"])
    assert not any(fields[-1].startswith("demo_") for fields in instances(text))


def test_written_file_holds_the_copies(tmp_path):
    text = write_tiny(tmp_path)
    written = (tmp_path / "tiny.spice").read_text()
    assert written.startswith("* tiny written by leed.cells_spice")
    assert written.endswith(text)


def test_junction_fields_known_answer():
    assert cells_spice.junction_fields(4) == ["ad=1.16", "as=1.16", "pd=8.58", "ps=8.58"]
    assert cells_spice.junction_fields(cells_spice.spice_number("650000u")) == ["ad=0.1885", "as=0.1885", "pd=1.88", "ps=1.88"]


@pytest.mark.parametrize("text, value", [("420000u", 0.42), ("1e+06u", 1.0), ("0.65", 0.65), ("2MEG", 2e6), ("1.5mil", 38.1e-6)])
def test_spice_numbers(text, value):
    assert cells_spice.spice_number(text) == pytest.approx(value)


def test_copy_names():
    assert cells_spice.copy_name("sky130_fd_sc_hd__dfrtp_1") == "leed_sc_dfrtp_1"
    assert cells_spice.copy_name("demo_inv") == "leed_sc_demo_inv"


@pytest.mark.parametrize("old, new, message", [
    (" w=420000u l=150000u", " l=150000u", "gives no w"),
    (" w=420000u l=150000u", " w=420k0u l=150000u", "not a SPICE number"),
    (" w=420000u l=150000u", " w=0 l=150000u", "has w = 0"),
    (" w=420000u l=150000u", " w=420000u l=150000u ad=0.1", "already gives ad"),
    ("X1 Y A VGND VNB", "X1 Y A VNB", "has 3 nodes"),
    ("VPWR Q demo_inv", "VPWR Q demo_buf", "demo_buf, which the cell library does not hold"),
    (".ends\n.subckt demo_tie", ".subckt demo_tie", "has no .ends"),
])
def test_garbled_cell_fails(tmp_path, old, new, message):
    with pytest.raises(cells_spice.NetlistError, match=message):
        write_tiny(tmp_path, cells=demo_library(tmp_path, old, new))


def test_taken_copy_name_fails(tmp_path):
    library = demo_library(tmp_path, ".subckt demo_tie", ".subckt leed_sc_demo_inv A\n.ends\n.subckt demo_tie")
    with pytest.raises(cells_spice.NetlistError, match="which is taken"):
        write_tiny(tmp_path, cells=library)


def test_kit_inverter_copy():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = cells_spice.read_cell_library(cells_spice.default_cell_library())
    copies, renamed = cells_spice.cell_copies(["sky130_fd_sc_hd__clkinv_1"], library)
    assert renamed == {"sky130_fd_sc_hd__clkinv_1": "leed_sc_clkinv_1"}
    lines = copies.splitlines()
    assert lines[0] == ".subckt leed_sc_clkinv_1 A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends leed_sc_clkinv_1"
    devices = [values(line.split()) for line in lines[1:-1]]
    assert [device["w"] for device in devices] == ["840000u", "420000u", "840000u"]
    assert [device["ad"] for device in devices] == ["0.2436", "0.1218", "0.2436"]
    assert [device["ps"] for device in devices] == ["2.26", "1.42", "2.26"]


def test_missing_cell_library_fails(tmp_path):
    with pytest.raises(cells_spice.NetlistError, match="does not exist"):
        write_tiny(tmp_path, cells=tmp_path / "none.spice")
