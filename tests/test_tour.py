import pytest

from leed import tour


def test_rows_and_columns_sum_to_260():
    rows = tour.read()
    assert [sum(row) for row in rows] == [260] * 8
    assert [sum(column) for column in zip(*rows)] == [260] * 8


def test_every_step_is_a_knight_move():
    place = tour.positions(tour.read())
    steps = [tour.is_knight_move(place[k], place[k + 1]) for k in range(1, 64)]
    assert all(steps)


def test_binary_slot_position():
    assert tour.positions(tour.read())[64] == (2, 7)


def test_raster_is_not_a_tour():
    place = tour.positions(tour.raster())
    assert not tour.is_knight_move(place[1], place[2])


def test_knight_move_rejects_other_steps():
    assert tour.is_knight_move((0, 0), (2, 1))
    assert tour.is_knight_move((2, 1), (0, 0))
    assert not tour.is_knight_move((0, 0), (1, 1))
    assert not tour.is_knight_move((0, 0), (0, 3))


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "tour.txt"
    bad.write_text("1 2 x\n")
    with pytest.raises(tour.TourError, match="whole numbers"):
        tour.read(bad)


def test_repeated_number_fails(tmp_path):
    rows = tour.read()
    rows[0][0] = rows[0][1]
    bad = tmp_path / "tour.txt"
    bad.write_text("\n".join(" ".join(map(str, row)) for row in rows))
    with pytest.raises(tour.TourError, match="once"):
        tour.read(bad)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tour.read(tmp_path / "none.txt")


# DIODE PLACES
def test_diode_places_see_the_mean_of_the_array():
    places = tour.diode_places()
    centre = (tour.SIZE - 1) / 2
    radius = [(r - centre) ** 2 + (c - centre) ** 2 for r, c in places]
    array = [(r - centre) ** 2 + (c - centre) ** 2 for r in range(tour.SIZE) for c in range(tour.SIZE)]
    assert sum(radius) / len(radius) == pytest.approx(sum(array) / len(array)) == 10.5
    assert sum(r - centre for r, _ in places) == sum(c - centre for _, c in places) == 0


def test_diode_places_are_4_fold_symmetric():
    places = set(tour.diode_places())
    last = tour.SIZE - 1
    assert places == {(c, last - r) for r, c in places} == {(last - r, c) for r, c in places}


def test_diode_places_do_not_cover_the_binary_slot():
    assert tour.positions(tour.read())[64] not in tour.diode_places()


def test_diode_place_outside_the_array_fails(tmp_path):
    table = tmp_path / "diode.txt"
    table.write_text("\n".join(["1 4"] * 15 + ["9 1"]) + "\n")
    with pytest.raises(tour.TourError, match="outside"):
        tour.diode_places(table)


def test_repeated_diode_place_fails(tmp_path):
    table = tmp_path / "diode.txt"
    table.write_text("\n".join(f"{1 + n // 8} {1 + n % 8}" for n in range(15)) + "\n1 1\n")
    with pytest.raises(tour.TourError, match="16 different"):
        tour.diode_places(table)
