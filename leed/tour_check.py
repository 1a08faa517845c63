import argparse
import sys
from bisect import bisect
from dataclasses import dataclass
from pathlib import Path
from statistics import median

import klayout.db as kdb

from leed import tour

SWITCH_LENGTH = 0.15  # um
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

    Returns (switches, pins), where pins maps each label name to the number of separate nets
    that carry it (0 for a label on no drawn shape).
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

    switches = []
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return switches, pins
    for device in circuit.each_device():
        if abs(device.parameter("L") - SWITCH_LENGTH) > 0.001:
            continue
        terminal = device.device_class().terminal_id
        centre = device.trans.disp
        switches.append(Switch(
            round(centre.x, 3), round(centre.y, 3),
            pins_on(device.net_for_terminal(terminal("G"))),
            pins_on(device.net_for_terminal(terminal("S"))) | pins_on(device.net_for_terminal(terminal("D")))))
    return switches, pins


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


def place(switches):
    """{(row, column): [Switch]}, counted from 1 at the top left, ring included (0 and GRID - 1)."""
    if not switches:
        raise CheckError("no 0.15 um switch gates in the layout")
    columns = boundaries([switch.x for switch in switches], GRID, "column")
    rows = boundaries([switch.y for switch in switches], GRID, "row")
    grid = {}
    for switch in switches:
        key = (GRID - 1 - bisect(rows, switch.y), bisect(columns, switch.x))
        grid.setdefault(key, []).append(switch)
    return grid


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


def required_pins():
    return ["SUMN", "SUMP", "VDDA", "B0", "B1", "BB0", "BB1"] + [
        f"{prefix}{number}" for prefix in ("T", "TB") for number in range(1, tour.SIZE ** 2)]


def check(path, table=tour.TABLE):
    """The list of problems found, empty when the layout matches the table."""
    rows = tour.read(table)
    switches, pins = trace(path)
    problems = []
    for name in required_pins():
        if name not in pins:
            problems.append(f"pin label {name} missing")
        elif pins[name] == 0:
            problems.append(f"pin label {name} sits on no drawn shape of its layer")
    problems += [f"pin label {name} sits on {count} separate nets" for name, count in sorted(pins.items()) if count > 1]
    return problems + compare(place(switches), rows)


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the switch lines of a drawn leed_array GDS against the tour table.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--table", type=Path, default=tour.TABLE)
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds, args.table)
    except (CheckError, tour.TourError, OSError) as error:
        print(f"tour check: cannot run: {error}")
        return 2
    for problem in problems:
        print(f"tour check: {problem}")
    if problems:
        print(f"tour check: FAILED, {len(problems)} problem(s) against {shown(args.table)}")
        return 1
    print(f"tour check: {tour.SIZE ** 2 - 1} unary positions and the binary slot match {shown(args.table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
