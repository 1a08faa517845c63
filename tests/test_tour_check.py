from pathlib import Path

import klayout.db as kdb
import pytest

from leed import tour, tour_check

ROOT = Path(__file__).resolve().parent.parent
ARRAY_GDS = ROOT / "build" / "layout" / "leed_array.gds"
PITCH = 20.0
EDGE = tour_check.GRID * PITCH
TRACK = 0.45
SUMN_BUS, SUMP_BUS, VDDA_BUS = EDGE + 1.0, EDGE + 2.0, -1.0
SOURCE_BUS, VBP_BUS = -2.0, -3.0
SOURCE_LINE, VBP_LINE = 10.7, 12.0  # above the position's bottom, clear of the tracks


class Sketch:
    """A small layout drawn in um on the SKY130 layers."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("leed_array")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        shapes = (cell or self.top).shapes(self.layout.layer(*tour_check.DRAWN[layer]))
        shapes.insert(kdb.DBox(x1, y1, x2, y2))

    def label(self, text, layer, x, y, datatype=5, cell=None):
        number = tour_check.DRAWN[layer][0]
        shapes = (cell or self.top).shapes(self.layout.layer(number, datatype))
        shapes.insert(kdb.DText(text, kdb.DTrans(kdb.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def switch(sketch, x, y, length=0.15, cell=None):
    """A pfet W 1 um with its gate pad below the diffusion and its left side contacted."""
    sketch.box("diff", x - 0.5, y, x + length + 0.5, y + 1.0, cell)
    sketch.box("poly", x, y - 2.0, x + length, y + 1.3, cell)
    sketch.box("poly", x - 0.2, y - 2.5, x + length + 0.2, y - 2.0, cell)
    sketch.box("licon", x - 0.01, y - 2.34, x + 0.16, y - 2.17, cell)
    sketch.box("licon", x - 0.35, y + 0.4, x - 0.18, y + 0.57, cell)
    return (x + length / 2, y - 2.25), (x - 0.27, y + 0.5)


def stub(sketch, x, y1, y2):
    sketch.box("li1", x - 0.1, min(y1, y2) - 0.1, x + 0.1, max(y1, y2) + 0.1)


def up_to_met1(sketch, x, y):
    sketch.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def up_to_met2(sketch, x, y):
    up_to_met1(sketch, x, y)
    sketch.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sketch.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def long_device(sketch, left, bottom, length, source, drain=None, gate=None):
    """A pfet W 1.4 um standing left of the switches, its source on top, with the source, and the
    drain and gate when given, on met1 lines."""
    top = bottom + 11.2
    sketch.box("diff", left + 0.5, top - length - 2.0, left + 1.9, top)
    sketch.box("poly", left, top - length - 1.0, left + 2.4, top - 1.0)
    for x, y, line in ((1.5, top - 0.5, source), (0.8, top - length - 1.5, drain), (2.15, top - 1.0 - length / 2, gate)):
        if line is not None:
            sketch.box("licon", left + x - 0.085, y - 0.085, left + x + 0.085, y + 0.085)
            stub(sketch, left + x, y, bottom + line)
            up_to_met1(sketch, left + x, bottom + line)


def draw_array(path, rows, flipped=(), missing=(), cut=(), unlabelled=(), diodes=None, cascodes=4):
    """The ring and tour positions of leed_array on a 20 um pitch, one track per gate.

    T lines and VDDA run on met1, TB and binary lines on met2. SUMN and SUMP run on met1 in
    each row and join on met2 buses at the right edge. The VBP diode units (tour places from 0)
    and its cascodes in the ring corners sit on a VBP and a source line in each row, which
    join on met2 buses at the left edge.
    """
    sketch = Sketch()
    labels = {}
    diodes = tour.diode_places() if diodes is None else diodes
    corners = [(0, 0), (0, tour_check.GRID - 1), (tour_check.GRID - 1, 0), (tour_check.GRID - 1, tour_check.GRID - 1)]
    for r in range(tour_check.GRID):
        bottom = (tour_check.GRID - 1 - r) * PITCH
        for bus, y in ((SOURCE_BUS, SOURCE_LINE), (VBP_BUS, VBP_LINE)):
            sketch.box("met1", bus - 0.2, bottom + y - 0.1, EDGE, bottom + y + 0.1)
            sketch.box("via", bus - 0.075, bottom + y - 0.075, bus + 0.075, bottom + y + 0.075)
        for c in range(tour_check.GRID):
            if (r - 1, c - 1) in diodes:
                long_device(sketch, c * PITCH, bottom, 7.0, SOURCE_LINE, gate=VBP_LINE)
            if (r, c) in corners[:cascodes]:
                long_device(sketch, c * PITCH, bottom, 1.0, SOURCE_LINE, drain=VBP_LINE)
        tracks = iter(bottom + 1.0 + TRACK * n for n in range(40))
        vdda = next(tracks)
        sketch.box("met1", VDDA_BUS, vdda - 0.1, EDGE - PITCH / 2, vdda + 0.1)
        sketch.box("via", VDDA_BUS - 0.075, vdda - 0.075, VDDA_BUS + 0.075, vdda + 0.075)
        for line, y, bus in (("SUMN", bottom + 16.0, SUMN_BUS), ("SUMP", bottom + 17.5, SUMP_BUS)):
            sketch.box("met1", 0.0, y - 0.1, bus + 0.2, y + 0.1)
            sketch.box("via", bus - 0.075, y - 0.075, bus + 0.075, y + 0.075)
        for c in range(tour_check.GRID):
            if (r, c) in missing:
                continue
            left = c * PITCH
            edges = (r in (0, tour_check.GRID - 1)) + (c in (0, tour_check.GRID - 1))
            if edges == 2:
                continue
            if edges == 1:
                lines = [("VDDA", None), ("VDDA", None)]
            elif rows[r - 1][c - 1] == 64:
                lines = [("B0", "SUMN"), ("BB0", "SUMP"), ("B1", "SUMN"), ("BB1", "SUMP")]
            else:
                number = rows[r - 1][c - 1]
                lines = [(f"T{number}", "SUMN"), (f"TB{number}", "SUMP")]
                if (r, c) in flipped:
                    lines = [(lines[1][0], "SUMN"), (lines[0][0], "SUMP")]
            for n, (line, drain) in enumerate(lines):
                x = left + 3.0 + 4.0 * n
                gate, side = switch(sketch, x, bottom + 13.0)
                layer = "met2" if line.startswith(("TB", "B")) else "met1"
                if line == "VDDA":
                    y = vdda
                else:
                    y = next(tracks)
                    sketch.box(layer, gate[0] - 0.1, y - 0.1, EDGE, y + 0.1)
                    labels[line] = (y, layer)
                stub(sketch, gate[0], gate[1], y)
                if (r, c, n) not in cut:
                    (up_to_met1 if layer == "met1" else up_to_met2)(sketch, gate[0], y)
                if drain:
                    y = bottom + (16.0 if drain == "SUMN" else 17.5)
                    stub(sketch, side[0], side[1], y)
                    up_to_met1(sketch, side[0], y)

    # BUSES AND PINS
    top = tour_check.GRID * PITCH
    sketch.box("met2", SUMN_BUS - 0.2, 0.0, SUMN_BUS + 0.2, top)
    sketch.box("met2", SUMP_BUS - 0.2, 0.0, SUMP_BUS + 0.2, top)
    sketch.box("met2", VDDA_BUS - 0.2, 0.0, VDDA_BUS + 0.2, top)
    sketch.box("met2", SOURCE_BUS - 0.2, 0.0, SOURCE_BUS + 0.2, top)
    sketch.box("met2", VBP_BUS - 0.2, 0.0, VBP_BUS + 0.2, top)
    sketch.label("VBP", "met2", VBP_BUS, top - 0.1, datatype=16)
    sketch.box("via2", SUMP_BUS - 0.1, top - 0.5, SUMP_BUS + 0.1, top - 0.3)
    sketch.box("met3", SUMP_BUS - 0.3, top - 0.7, SUMP_BUS + 0.3, top)
    sketch.label("SUMN", "met2", SUMN_BUS, top - 0.1, datatype=16)
    sketch.label("SUMP", "met3", SUMP_BUS, top - 0.1)
    sketch.label("VDDA", "met2", VDDA_BUS, top - 0.1)
    for line, (y, layer) in labels.items():
        if line not in unlabelled:
            sketch.label(line, layer, EDGE - 0.1, y, datatype=5 if layer == "met1" else 16)
    return sketch.write(path)


def run(path, capsys):
    code = tour_check.main([str(path)])
    return code, capsys.readouterr().out


# TRACING
def test_gate_traced_up_the_whole_stack(tmp_path):
    sketch = Sketch()
    gate, side = switch(sketch, 0.0, 0.0)
    stub(sketch, *gate, gate[1])
    up_to_met2(sketch, *gate)
    for cut, metal in (("via2", "met3"), ("via3", "met4"), ("via4", "met5")):
        sketch.box(cut, gate[0] - 0.1, gate[1] - 0.1, gate[0] + 0.1, gate[1] + 0.1)
        sketch.box(metal, gate[0] - 0.4, gate[1] - 0.4, gate[0] + 0.4, gate[1] + 0.4)
    for layer in ("met2", "met3", "met4"):
        sketch.box(layer, gate[0] - 0.4, gate[1] - 0.4, gate[0] + 0.4, gate[1] + 0.4)
    sketch.label("T1", "met5", *gate)
    stub(sketch, *side, side[1])
    sketch.label("SUMN", "li1", *side)
    switches, pins, _, _ = tour_check.trace(sketch.write(tmp_path / "stack.gds"))
    assert [(switch.gate, switch.sides) for switch in switches] == [({"T1"}, {"SUMN"})]
    assert pins == {"T1": 1, "SUMN": 1}


def test_missing_via_leaves_gate_unlabelled(tmp_path):
    sketch = Sketch()
    gate, _ = switch(sketch, 0.0, 0.0)
    stub(sketch, *gate, gate[1])
    up_to_met1(sketch, *gate)
    sketch.box("met1", gate[0] - 0.2, gate[1] - 0.2, gate[0] + 5.0, gate[1] + 0.2)
    sketch.box("met2", gate[0] + 4.0, gate[1] - 0.2, gate[0] + 5.0, gate[1] + 0.2)
    sketch.label("T1", "met2", gate[0] + 4.5, gate[1], datatype=16)
    switches, pins, _, _ = tour_check.trace(sketch.write(tmp_path / "open.gds"))
    assert [switch.gate for switch in switches] == [frozenset()]
    assert pins == {"T1": 1}


def test_only_short_gates_count_as_switches(tmp_path):
    sketch = Sketch()
    switch(sketch, 0.0, 0.0, length=0.15)
    switch(sketch, 5.0, 0.0, length=1.0)
    switch(sketch, 10.0, 0.0, length=7.0)
    switches, *_ = tour_check.trace(sketch.write(tmp_path / "lengths.gds"))
    assert [switch.x for switch in switches] == [0.075]


def test_devices_in_subcells_are_traced(tmp_path):
    sketch = Sketch()
    unit = sketch.layout.create_cell("unit")
    gate, _ = switch(sketch, 0.0, 0.0, cell=unit)
    sketch.label("NOT_A_PORT", "poly", *gate, cell=unit)
    for x in (0.0, 30.0):
        sketch.top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(kdb.DVector(x, 0.0))))
    sketch.box("poly", gate[0], gate[1] - 0.1, gate[0] + 30.0, gate[1] + 0.1)
    sketch.label("T7", "poly", gate[0] + 15.0, gate[1])
    switches, pins, _, _ = tour_check.trace(sketch.write(tmp_path / "cells.gds"))
    assert sorted((switch.x, switch.gate) for switch in switches) == [(0.075, {"T7"}), (30.075, {"T7"})]
    assert pins == {"T7": 1}


# SYNTHETIC ARRAY
def test_synthetic_array_passes(tmp_path, capsys):
    code, out = run(draw_array(tmp_path / "array.gds", tour.read()), capsys)
    assert code == 0, out
    assert "63 unary positions and the binary slot match" in out


def test_synthetic_diode_is_traced(tmp_path):
    switches, pins, diodes, cascodes = tour_check.trace(draw_array(tmp_path / "array.gds", tour.read()))
    assert len(diodes) == tour.DIODE_UNITS and cascodes == tour.DIODE_CASCODES
    assert len({diode.source for diode in diodes}) == 1
    assert pins["VBP"] == 1


def test_diode_unit_in_the_wrong_place_fails(tmp_path, capsys):
    places = [place for place in tour.diode_places() if place != (5, 6)] + [(5, 5)]
    code, out = run(draw_array(tmp_path / "moved.gds", tour.read(), diodes=places), capsys)
    assert code == 1
    assert "r6c7: no VBP diode unit" in out
    assert "r6c6: 1 VBP diode unit(s), not listed as a diode place" in out


def test_missing_diode_cascode_fails(tmp_path, capsys):
    code, out = run(draw_array(tmp_path / "cascodes.gds", tour.read(), cascodes=3), capsys)
    assert code == 1
    assert "3 cascode(s) from the diode units to VBP, expected 4" in out


def test_synthetic_array_with_two_cells_swapped_fails(tmp_path, capsys):
    rows = tour.read()
    rows[0][0], rows[1][3] = rows[1][3], rows[0][0]
    code, out = run(draw_array(tmp_path / "swapped.gds", rows), capsys)
    assert code == 1
    assert "r1c1 (cell 1): 2 switches with xn on T3, xp on TB3, expected xn on T1, xp on TB1" in out
    assert "r2c4 (cell 3): 2 switches with xn on T1, xp on TB1, expected xn on T3, xp on TB3" in out
    assert out.count("expected") == 2


def test_raster_table_fails_everywhere_but_the_fixed_points(tmp_path, capsys):
    rows, raster = tour.read(), tour.raster()
    moved = sum(a != b for row, other in zip(rows, raster) for a, b in zip(row, other))
    code, out = run(draw_array(tmp_path / "raster.gds", raster), capsys)
    assert code == 1
    assert out.count("expected") == moved > 60


def test_switch_pair_drawn_the_wrong_way_round_fails(tmp_path, capsys):
    code, out = run(draw_array(tmp_path / "flipped.gds", tour.read(), flipped={(4, 2)}), capsys)
    assert code == 1
    assert "r4c2 (cell 29): 2 switches with xn on TB29, xp on T29, expected xn on T29, xp on TB29" in out


def test_position_without_switches_fails(tmp_path, capsys):
    code, out = run(draw_array(tmp_path / "missing.gds", tour.read(), missing={(5, 5)}), capsys)
    assert code == 1
    assert "r5c5 (cell 9): no switch gates" in out


def test_gate_on_no_pin_fails(tmp_path, capsys):
    code, out = run(draw_array(tmp_path / "cut.gds", tour.read(), cut={(3, 8, 2)}), capsys)
    assert code == 1
    assert "r3c8 (binary slot): gate at" in out and "on no labelled pin" in out


def test_missing_pin_label_fails(tmp_path, capsys):
    code, out = run(draw_array(tmp_path / "unlabelled.gds", tour.read(), unlabelled={"TB17"}), capsys)
    assert code == 1
    assert "pin label TB17 missing" in out
    assert "r3c7 (cell 17)" in out


def test_shorted_lines_fail(tmp_path, capsys):
    path = draw_array(tmp_path / "shorted.gds", tour.read())
    layout = kdb.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(68, 5))
    t5 = next(shape for shape in shapes.each() if shape.is_text() and shape.text_string == "T5")
    shapes.insert(kdb.Text("T9", t5.text_trans))
    layout.write(str(path))
    code, out = run(path, capsys)
    assert code == 1
    assert "pin label T9 sits on 2 separate nets" in out
    assert "r5c1 (cell 5): gate at" in out and "on shorted pins T5, T9" in out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path / "absent.gds", capsys)
    assert code == 2
    assert "no such GDS file" in out


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, out = run(garbled, capsys)
    assert code == 2
    assert "unreadable GDS" in out


def test_truncated_file_fails(tmp_path, capsys):
    whole = draw_array(tmp_path / "whole.gds", tour.read()).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    code, out = run(truncated, capsys)
    assert code == 2
    assert "unreadable GDS" in out


# DRAWN ARRAY
@pytest.fixture(scope="module")
def array_gds():
    assert ARRAY_GDS.is_file(), f"{ARRAY_GDS} is missing: build the layout first (make layout)"
    return ARRAY_GDS


def test_drawn_array_passes(array_gds, capsys):
    code, out = run(array_gds, capsys)
    assert code == 0, out


def test_drawn_array_with_two_pins_exchanged_fails(array_gds, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(array_gds))
    top = layout.top_cell()
    exchange = {"T5": "T9", "T9": "T5"}
    changed = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in exchange:
                shape.text_string = exchange[shape.text_string]
                changed += 1
    assert changed >= 2
    swapped = tmp_path / "swapped.gds"
    layout.write(str(swapped))
    code, out = run(swapped, capsys)
    assert code == 1
    place = tour.positions(tour.read())
    for number in (5, 9):
        row, column = place[number]
        assert f"r{row + 1}c{column + 1} (cell {number})" in out
