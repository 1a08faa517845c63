from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "design"
TABLE = DESIGN / "tour.txt"
DIODE = DESIGN / "diode.txt"
SIZE = 8
DIODE_UNITS = 16
DIODE_CASCODES = 4


class TourError(ValueError):
    pass


def read(path=TABLE):
    """The table as rows of tour numbers, top row first."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            rows.append([int(word) for word in text.split()])
        except ValueError:
            raise TourError(f"{path}:{number}: not a row of whole numbers: {line!r}") from None
    if len(rows) != SIZE or any(len(row) != SIZE for row in rows):
        raise TourError(f"{path}: the table is not {SIZE} x {SIZE}")
    if sorted(value for row in rows for value in row) != list(range(1, SIZE * SIZE + 1)):
        raise TourError(f"{path}: the table does not hold each of 1 to {SIZE * SIZE} once")
    return rows


def diode_places(path=DIODE):
    """Tour positions (row, column) that hold a VBP diode unit, counted from 0 at the top left."""
    places = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            row, column = (int(word) for word in text.split())
        except ValueError:
            raise TourError(f"{path}:{number}: not a row and a column: {line!r}") from None
        if not (1 <= row <= SIZE and 1 <= column <= SIZE):
            raise TourError(f"{path}:{number}: ({row}, {column}) lies outside the {SIZE} x {SIZE} array")
        places.append((row - 1, column - 1))
    if len(places) != DIODE_UNITS or len(set(places)) != DIODE_UNITS:
        raise TourError(f"{path}: expected {DIODE_UNITS} different positions, found {len(set(places))}")
    return places


def positions(rows):
    """{tour number: (row, column)}, counted from 0 at the top left."""
    return {value: (r, c) for r, row in enumerate(rows) for c, value in enumerate(row)}


def is_knight_move(a, b):
    return sorted((abs(a[0] - b[0]), abs(a[1] - b[1]))) == [1, 2]


def raster(size=SIZE):
    """The raster order that the tour is compared with."""
    return [[r * size + c + 1 for c in range(size)] for r in range(size)]
