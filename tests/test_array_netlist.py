import re

import pytest

from leed import array_netlist, tour


def switches(text):
    """{switch line: array position} from the switch-pair devices."""
    found = {}
    for place, line in re.findall(r"(?m)^xn(r\dc\d)\S* SUMN (\S+) ", text):
        found[line] = place
    return found


def test_unary_cell_k_sits_at_tour_number_k():
    rows = tour.read()
    place = tour.positions(rows)
    found = switches(array_netlist.netlist(rows))
    for k in range(1, 64):
        row, column = place[k]
        assert found[f"T{k}"] == f"r{row + 1}c{column + 1}"
    assert found["B0"] == found["B1"] == "r3c8"


def test_raster_table_moves_the_cells():
    found = switches(array_netlist.netlist(tour.raster()))
    assert found["T1"] == "r1c1" and found["T2"] == "r1c2"
    assert switches(array_netlist.netlist(tour.read()))["T2"] != "r1c2"


def test_unit_count():
    text = array_netlist.netlist(tour.read())
    units = re.findall(r"(?m)^xu\S+ s\S+ VBP VDDA VDDA", text)
    assert len(units) == 63 * 4 + 3 + 16
    assert " m=" not in text and "mult" not in text


def test_diode_units_sit_at_the_listed_places():
    text = array_netlist.netlist(tour.read())
    found = re.findall(r"(?m)^xu(r\d+c\d+)_5 sdiode VBP VDDA VDDA ", text)
    assert sorted(found) == sorted(f"r{r + 1}c{c + 1}" for r, c in tour.diode_places())
    cascodes = re.findall(r"(?m)^xc(r\d+c\d+) VBP VCASP sdiode VDDA ", text)
    assert cascodes == ["r0c0", "r0c9", "r9c0", "r9c9"]


def test_every_position_holds_a_fifth_unit():
    text = array_netlist.netlist(tour.read())
    fifth = set(re.findall(r"(?m)^xu(r\d+c\d+)_5 ", text))
    assert fifth == {f"r{r}c{c}" for r in range(10) for c in range(10)}


def test_cells_keep_their_order_ahead_of_the_diode():
    text = array_netlist.netlist(tour.read())
    names = re.findall(r"(?m)^(x\S+) ", text)
    assert names.index("xur1c4_5") == 63 * 7 + 10


def test_binary_slot_cannot_hold_a_diode_unit():
    places = [place for place in tour.diode_places() if place != (1, 2)] + [(2, 7)]
    with pytest.raises(tour.TourError, match="binary slot"):
        array_netlist.netlist(tour.read(), places)


def test_dummy_ring():
    text = array_netlist.netlist(tour.read())
    tied = re.findall(r"(?m)^x(\w)(r\d+c\d+)\S* VDDA VDDA VDDA VDDA ", text)
    places = {place for _, place in tied}
    ring = {place for place in places if place[1] in "09" or place[-1] in "09"}
    assert len(ring) == 36
    assert len(places - ring) == 64 - 16  # the tour positions' dummy fifth units
    assert len(tied) == 32 * (5 + 3) + 4 * 5 + 48 + 1  # with the binary slot's dummy unit
    assert len(re.findall(r"(?m)^x", text)) == 63 * 7 + 10 + 16 + 4 + 48 + 4 * 5 + 32 * 8


def test_ports_start_with_the_supplies():
    text = array_netlist.netlist(tour.read())
    assert re.search(r"(?m)^\.subckt leed_array VDDA VSS VBP VCASP SUMP SUMN$", text)
