import argparse
import sys
from bisect import bisect
from dataclasses import dataclass
from pathlib import Path
from statistics import median

import klayout.db as kdb

from leed import tour

SWITCH_LENGTH = 0.15  # um
UNIT_LENGTH = 7.0
CASCODE_LENGTH = 1.0
GRID = tour.SIZE + 2  # tour positions inside the dummy ring
BINARY = {("SUMN", "B0"), ("SUMN", "B1"), ("SUMP", "BB0"), ("SUMP", "BB1")}

# SKY130 LAYERS
DRAWN = {
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LABELLED = ["poly", "li1", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPES = (5, 16)  # label and pin


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    x: float  # gate centre, um
    y: float
    gate: frozenset  # pin names on the gate net
    sides: frozenset  # pin names on either diffusion side


@dataclass(frozen=True)
class Diode:
    x: float  # unit gate centre, um
    y: float
    source: int  # cluster of the drain net that the diode cascodes share


# READING
def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).strip()})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def pin_labels(layout, top):
    """(name, conductor, point) of every text in the top cell on a label or pin datatype."""
    found = []
    for conductor in LABELLED:
        number = DRAWN[conductor][0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, conductor, shape.text_trans.disp.to_p()))
    return found


# TRACING
def trace(path):
    """Every 0.15 um gate of the layout with the pins on its gate and diffusion nets.

    Returns (switches, pins, diodes, cascodes). pins maps each label name to the number of
    separate nets that carry it (0 for a label on no drawn shape). diodes are the unit devices
    with their gate on VBP and a side on the source of a cascode whose drain is VBP, and
    cascodes counts those cascodes.
    """
    layout, top = load(path)

    # Subcell texts are not ports of the array, so the labels are taken before flattening.
    labels = pin_labels(layout, top)
    top.flatten(True)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in DRAWN.items()}
    gate = layers["diff"] & layers["poly"]
    sides = layers["diff"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(sides, "sides")

    # DEVICES
    extractor = kdb.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": sides, "G": gate, "P": layers["poly"]})

    # CONNECTIVITY
    for layer in [sides, layers["poly"], layers["licon"]] + [layers[name] for name in STACK]:
        l2n.connect(layer)
    l2n.connect(sides, layers["licon"])
    l2n.connect(layers["poly"], layers["licon"])
    l2n.connect(layers["licon"], layers["li1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    try:
        l2n.check_extraction_errors()
    except RuntimeError as error:
        raise CheckError(f"{path}: extraction failed ({str(error).strip()})") from None

    # LABELS ONTO NETS
    names = {}
    nets_of = {}
    for text, conductor, point in labels:
        net = l2n.probe_net(layers[conductor], point)
        nets_of.setdefault(text, set())
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(text)
            nets_of[text].add(net.cluster_id)
    pins = {text: len(nets) for text, nets in nets_of.items()}

    def pins_on(net):
        return frozenset(names.get(net.cluster_id, ())) if net is not None else frozenset()

    switches, units, sources = [], [], {}
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return switches, pins, [], 0
    for device in circuit.each_device():
        terminal = device.device_class().terminal_id
        gate = device.net_for_terminal(terminal("G"))
        ends = [device.net_for_terminal(terminal(name)) for name in ("S", "D")]
        centre = device.trans.disp
        length = device.parameter("L")
        if abs(length - SWITCH_LENGTH) <= 0.001:
            switches.append(Switch(round(centre.x, 3), round(centre.y, 3), pins_on(gate),
                                   pins_on(ends[0]) | pins_on(ends[1])))
        elif abs(length - UNIT_LENGTH) <= 0.001 and "VBP" in pins_on(gate):
            units.append((round(centre.x, 3), round(centre.y, 3), ends))
        elif abs(length - CASCODE_LENGTH) <= 0.001:
            for end, other in (ends, ends[::-1]):
                if end is not None and other is not None and "VBP" in pins_on(end):
                    sources[other.cluster_id] = sources.get(other.cluster_id, 0) + 1
    diodes = [Diode(x, y, end.cluster_id) for x, y, ends in units
              for end in ends if end is not None and end.cluster_id in sources]
    return switches, pins, diodes, sum(sources.values())


# PLACING
def boundaries(values, count, axis):
    """The cuts between `count` groups of coordinates, at the widest gaps."""
    ordered = sorted(set(values))
    if len(ordered) < count:
        raise CheckError(f"the switch gates fill {len(ordered)} {axis} positions, not {count}")
    gaps = sorted(range(1, len(ordered)), key=lambda n: ordered[n] - ordered[n - 1], reverse=True)
    cuts = sorted(gaps[:count - 1])
    inside = max((ordered[n] - ordered[n - 1] for n in gaps[count - 1:]), default=0.0)
    between = min(ordered[n] - ordered[n - 1] for n in cuts)
    if between < 2 * inside:
        raise CheckError(f"the switch gates do not fall into {count} clear {axis} groups "
                         f"(gap {between:.3f} um between groups, {inside:.3f} um within one)")

    # Groups must repeat on one pitch.
    groups = [ordered[:cuts[0]]] + [ordered[a:b] for a, b in zip(cuts, cuts[1:])] + [ordered[cuts[-1]:]]
    centres = [(group[0] + group[-1]) / 2 for group in groups]
    steps = [b - a for a, b in zip(centres, centres[1:])]
    pitch = median(steps)
    if any(abs(step - pitch) > 0.25 * pitch for step in steps):
        raise CheckError(f"the {axis} groups of switch gates are not on one pitch: "
                         + " ".join(f"{step:.2f}" for step in steps) + " um")
    return [(ordered[n - 1] + ordered[n]) / 2 for n in cuts]


def place(switches, diodes=()):
    """{(row, column): [Switch]} and {(row, column): [Diode]}, counted from 1 at the top left,
    ring included (0 and GRID - 1)."""
    if not switches:
        raise CheckError("no 0.15 um switch gates in the layout")
    columns = boundaries([switch.x for switch in switches], GRID, "column")
    rows = boundaries([switch.y for switch in switches], GRID, "row")
    grid, units = {}, {}
    for switch in switches:
        key = (GRID - 1 - bisect(rows, switch.y), bisect(columns, switch.x))
        grid.setdefault(key, []).append(switch)
    for diode in diodes:
        key = (GRID - 1 - bisect(rows, diode.y), bisect(columns, diode.x))
        units.setdefault(key, []).append(diode)
    return grid, units


# COMPARING
def side(switch):
    found = switch.sides & {"SUMN", "SUMP"}
    return next(iter(found)) if len(found) == 1 else None


def describe(found):
    return ", ".join(f"{'xn' if where == 'SUMN' else 'xp'} on {line}" for where, line in sorted(found)) or "nothing"


def compare(grid, rows):
    problems = []
    for r in range(GRID):
        for c in range(GRID):
            name = f"r{r}c{c}"
            here = grid.get((r, c), [])
            ring = r in (0, GRID - 1) or c in (0, GRID - 1)

            # Dummy ring
            if ring:
                wrong = sorted({line for switch in here for line in switch.gate} - {"VDDA"})
                loose = sum(1 for switch in here if not switch.gate)
                if wrong:
                    problems.append(f"dummy {name}: switch gates on {', '.join(wrong)}, not VDDA")
                if loose:
                    problems.append(f"dummy {name}: {loose} switch gate(s) on no labelled pin")
                continue

            # Tour positions
            number = rows[r - 1][c - 1]
            title = f"{name} (binary slot)" if number == 64 else f"{name} (cell {number})"
            if not here:
                problems.append(f"{title}: no switch gates")
                continue
            found, faults = set(), []
            for switch in here:
                where = side(switch)
                if not switch.gate:
                    faults.append(f"gate at ({switch.x:.3f}, {switch.y:.3f}) on no labelled pin")
                elif len(switch.gate) > 1:
                    faults.append(f"gate at ({switch.x:.3f}, {switch.y:.3f}) on shorted pins "
                                  + ", ".join(sorted(switch.gate)))
                elif where is None:
                    faults.append(f"switch at ({switch.x:.3f}, {switch.y:.3f}) drains to "
                                  + ("both SUMN and SUMP" if {"SUMN", "SUMP"} <= switch.sides else "neither SUMN nor SUMP"))
                else:
                    found.add((where, next(iter(switch.gate))))
            expected = BINARY if number == 64 else {("SUMN", f"T{number}"), ("SUMP", f"TB{number}")}
            if faults:
                problems += [f"{title}: {fault}" for fault in faults]
            elif found != expected or len(here) != len(expected):
                problems.append(f"{title}: {len(here)} switches with {describe(found)}, "
                                f"expected {describe(expected)}")
    return problems


def compare_diodes(units, cascodes, places):
    """Problems of the VBP diode: one unit at each listed tour position, on one shared source."""
    problems = []
    expected = {(r + 1, c + 1) for r, c in places}
    for r, c in sorted(expected - units.keys()):
        problems.append(f"r{r}c{c}: no VBP diode unit")
    for (r, c), found in sorted(units.items()):
        if (r, c) not in expected:
            problems.append(f"r{r}c{c}: {len(found)} VBP diode unit(s), not listed as a diode place")
        elif len(found) > 1:
            problems.append(f"r{r}c{c}: {len(found)} VBP diode units, expected 1")
    sources = {diode.source for found in units.values() for diode in found}
    if len(sources) > 1:
        problems.append(f"the VBP diode units sit on {len(sources)} separate source nets")
    if units and cascodes != tour.DIODE_CASCODES:
        problems.append(f"{cascodes} cascode(s) from the diode units to VBP, expected {tour.DIODE_CASCODES}")
    return problems


def required_pins():
    return ["SUMN", "SUMP", "VDDA", "VBP", "B0", "B1", "BB0", "BB1"] + [
        f"{prefix}{number}" for prefix in ("T", "TB") for number in range(1, tour.SIZE ** 2)]


def check(path, table=tour.TABLE, diode=tour.DIODE):
    """The list of problems found, empty when the layout matches the tables."""
    rows = tour.read(table)
    places = tour.diode_places(diode)
    switches, pins, diodes, cascodes = trace(path)
    problems = []
    for name in required_pins():
        if name not in pins:
            problems.append(f"pin label {name} missing")
        elif pins[name] == 0:
            problems.append(f"pin label {name} sits on no drawn shape of its layer")
    problems += [f"pin label {name} sits on {count} separate nets" for name, count in sorted(pins.items()) if count > 1]
    grid, units = place(switches, diodes)
    return problems + compare(grid, rows) + compare_diodes(units, cascodes, places)


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the switch lines of a drawn leed_array GDS against the tour table.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--table", type=Path, default=tour.TABLE)
    parser.add_argument("--diode", type=Path, default=tour.DIODE)
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds, args.table, args.diode)
    except (CheckError, tour.TourError, OSError) as error:
        print(f"tour check: cannot run: {error}")
        return 2
    for problem in problems:
        print(f"tour check: {problem}")
    if problems:
        print(f"tour check: FAILED, {len(problems)} problem(s) against {shown(args.table)} and {shown(args.diode)}")
        return 1
    print(f"tour check: {tour.SIZE ** 2 - 1} unary positions and the binary slot match {shown(args.table)}, "
          f"the {tour.DIODE_UNITS} VBP diode units {shown(args.diode)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
