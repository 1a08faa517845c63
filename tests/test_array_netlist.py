import re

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


def test_dummy_ring():
    text = array_netlist.netlist(tour.read())
    tied = re.findall(r"(?m)^x(\w)(r\d+c\d+)\S* VDDA VDDA VDDA VDDA ", text)
    places = {place for _, place in tied}
    assert len(places) == 32 + 1  # the ring without its corners, and the binary slot's dummy unit
    assert all(place[1] in "09" or place[-1] in "09" for place in places - {"r3c8"})
    assert len(tied) == 32 * (4 + 3) + 1
    assert len(re.findall(r"(?m)^x", text)) == 63 * 7 + 10 + 4 * 5 + 32 * 7


def test_ports_start_with_the_supplies():
    text = array_netlist.netlist(tour.read())
    assert re.search(r"(?m)^\.subckt leed_array VDDA VSS VBP VCASP SUMP SUMN$", text)
