import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

SUPPLY = "VDDD"
GROUND = "VSS"
RAIL_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}

# JUNCTION AREAS
# The kit's cells give no ad, as, pd or ps, so each used cell is copied under a project name
# with the areas that the analog blocks use. Sizes are in um, the unit of w under the kit's
# scale of 1u.
COPY_PREFIX = "leed_sc_"
KIT_PREFIX = re.compile(r"^sky130_fd_sc_\w+?__")
DEVICE_PREFIX = "sky130_fd_pr__"
MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.IGNORECASE)
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
DIFFUSION_LENGTH = 0.29  # um, source or drain beyond the gate
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def leed_logic_pins():
    """Subcircuit pins of leed_logic, in order."""
    pins = [SUPPLY, GROUND, "CLK", "RST_N", "EN"]
    pins += [f"CODE{i}" for i in range(8)]
    pins += [f"T{k}" for k in range(1, 64)]
    pins += [f"TB{k}" for k in range(1, 64)]
    pins += ["B0", "B1", "BB0", "BB1"]
    return pins


def default_cell_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set, so the standard-cell SPICE library cannot be found")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# CELL LIBRARY
@dataclasses.dataclass
class LibraryCell:
    name: str
    pins: list
    defaults: list   # name=value fields of the .subckt line
    elements: list   # element lines, continuations joined


def read_cell_library(path):
    """Map each .subckt name in a SPICE file to its pins and element lines."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell library {path} does not exist")

    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells, inside = {}, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            if inside:
                raise NetlistError(f"{path}: .subckt {inside.name} has no .ends before line {number}")
            inside = LibraryCell(fields[1], [f for f in fields[2:] if "=" not in f], [f for f in fields[2:] if "=" in f], [])
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends on line {number} closes no .subckt")
            cells[inside.name] = inside
            inside = None
        elif inside:
            inside.elements.append(" ".join(fields))
    if inside:
        raise NetlistError(f"{path}: .subckt {inside.name} has no .ends")
    if not cells:
        raise NetlistError(f"cell library {path} holds no .subckt")
    return cells


# CELL COPIES
def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(match[1]) * SPICE_SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not a finite number")
    return value


def junction_fields(width):
    """ad, as, pd and ps of a device of width um, as the analog blocks write them."""
    area = DIFFUSION_LENGTH * width
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    values = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return [f"{key}={round(values[key], 6):g}" for key in JUNCTION_KEYS]


def copy_name(name):
    return COPY_PREFIX + KIT_PREFIX.sub("", name)


def copied_element(line, cell, renamed):
    """An element line of a copied cell: a fet gains its junction areas, a cell instance the copy's name."""
    fields = line.split()
    positional = [f for f in fields if "=" not in f]
    values = {f.split("=", 1)[0].lower(): f.split("=", 1)[1] for f in fields if "=" in f}
    model = positional[-1]

    if fields[0][0] in "XxMm" and MOS_MODEL.fullmatch(model):
        if len(positional) != 6:
            raise NetlistError(f"cell {cell}: fet {fields[0]} has {len(positional) - 2} nodes where 4 are expected")
        given = [key for key in JUNCTION_KEYS if key in values]
        if given:
            raise NetlistError(f"cell {cell}: fet {fields[0]} already gives {', '.join(given)}")
        if "w" not in values:
            raise NetlistError(f"cell {cell}: fet {fields[0]} gives no w")
        try:
            width = spice_number(values["w"])
        except NetlistError as error:
            raise NetlistError(f"cell {cell}: fet {fields[0]} w: {error}") from None
        if width <= 0:
            raise NetlistError(f"cell {cell}: fet {fields[0]} has w = {values['w']}")
        return " ".join(fields + junction_fields(width))

    if fields[0][0] in "Xx" and not model.lower().startswith(DEVICE_PREFIX):
        if model not in renamed:
            raise NetlistError(f"cell {cell}: {fields[0]} instantiates {model}, which the cell library does not hold")
        last = max(i for i, field in enumerate(fields) if "=" not in field)
        return " ".join([*fields[:last], renamed[model], *fields[last + 1:]])
    return line


def used_cells(kinds, library):
    """The cells in kinds and every library cell that they instantiate, users last."""
    order = []

    def visit(name, above):
        if name in order:
            return
        if name in above:
            raise NetlistError(f"cell {name} instantiates itself")
        for line in library[name].elements:
            fields = line.split()
            model = [f for f in fields if "=" not in f][-1]
            if fields[0][0] in "Xx" and model in library:
                visit(model, (*above, name))
        order.append(name)

    for kind in kinds:
        visit(kind, ())
    return order


def cell_copies(kinds, library):
    """The copies of the used cells, and the map from kit names to copy names."""
    order = used_cells(kinds, library)
    renamed = {}
    for name in order:
        copy = copy_name(name)
        if copy in renamed.values() or copy in library:
            raise NetlistError(f"the copy of cell {name} would be named {copy}, which is taken")
        renamed[name] = copy

    lines = []
    for name in order:
        cell = library[name]
        lines.append(" ".join([".subckt", renamed[name], *cell.pins, *cell.defaults]))
        lines += [copied_element(line, name, renamed) for line in cell.elements]
        lines.append(f".ends {renamed[name]}")
    return "\n".join(lines) + "\n", renamed


# YOSYS NETLIST
def read_module(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"netlist {path} has no Yosys 'modules' table")
    if top not in modules:
        raise NetlistError(f"netlist {path} has no module {top} (it has {', '.join(sorted(modules)) or 'none'})")

    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' table")
    return module, modules


def pin_directions(cell, modules):
    """Pin directions of a cell, from its blackbox module where the instance omits a pin."""
    directions = {}
    library = modules.get(cell.get("type"), {})
    for pin, info in library.get("ports", {}).items():
        directions[pin] = info.get("direction")
    directions.update(cell.get("port_directions", {}))
    return directions


def legal_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return name if name[:1].isalpha() else "n" + name


def bit_names(name, width, offset, bus):
    if not bus:
        return [name]
    return [f"{name}{offset + i}" for i in range(width)]


def port_bits(module):
    """Map each net bit of a port to its flattened pin name (T[5] becomes T5)."""
    netnames = module.get("netnames", {})
    names = {}
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        net = netnames.get(port, {})
        if net.get("upto"):
            raise NetlistError(f"port {port} is declared ascending, which is not supported")
        bus = len(bits) > 1 or "offset" in net
        for bit, pin in zip(bits, bit_names(port, len(bits), net.get("offset", 0), bus)):
            if not isinstance(bit, int):
                raise NetlistError(f"port {pin} is tied to the constant {bit!r}, which a subcircuit pin cannot be")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {pin} are the same net, which a subcircuit cannot express")
            names[bit] = pin
    return names


def internal_names(module, pins):
    """Give every other net bit a plain name, its own where Yosys kept one."""
    names = {}
    used = {name.lower() for name in pins.values()} | {SUPPLY.lower(), GROUND.lower()}
    for net, info in module.get("netnames", {}).items():
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for bit, name in zip(bits, bit_names(net, len(bits), info.get("offset", 0), len(bits) > 1)):
            name = legal_name(name)
            if isinstance(bit, int) and bit not in names and bit not in pins and name.lower() not in used:
                names[bit] = name
                used.add(name.lower())
    return names, used


# WRITER
def build_subckt(module, modules, cell_pins, top, interface, renamed=None):
    pins = port_bits(module)
    missing = [p for p in interface if p not in (SUPPLY, GROUND) and p not in pins.values()]
    extra = [p for p in pins.values() if p not in interface]
    if missing:
        raise NetlistError(f"module {top} lacks the pins {', '.join(missing)}")
    if extra:
        raise NetlistError(f"module {top} has pins {', '.join(extra)} that the subcircuit does not list")

    nets = dict(pins)
    internal, used = internal_names(module, pins)
    nets.update(internal)

    def net_of(bit):
        if bit == "0":
            return GROUND
        if bit == "1":
            return SUPPLY
        if not isinstance(bit, int):
            raise NetlistError(f"net value {bit!r} cannot be placed in SPICE")
        if bit not in nets:
            name = f"n{bit}"
            while name.lower() in used:
                name += "_"
            nets[bit] = name
            used.add(name.lower())
        return nets[bit]

    lines = [f".subckt {top} {' '.join(interface)}"]
    driven = set()
    for name, cell in module["cells"].items():
        if not isinstance(cell, dict):
            raise NetlistError(f"cell {name} is not a Yosys cell record")
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"cell {name} is of type {kind!r}, which the cell library does not hold")
        instance = f"X{len(lines)}_{kind.rsplit('__', 1)[-1]}"
        connections = cell.get("connections", {})
        directions = pin_directions(cell, modules)

        for pin in connections:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"cell {name} connects pin {pin}, which {kind} does not have")

        order = []
        for pin in cell_pins[kind]:
            if pin in RAIL_PINS:
                order.append(RAIL_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) == 0:
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} unconnected, "
                                       "and it is not known as an output")
                dangling = f"nc_{instance[1:]}_{pin}"
                used.add(dangling.lower())
                order.append(dangling)
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits where one is expected")
            if pin not in directions:
                raise NetlistError(f"cell {name} ({kind}) gives no direction for pin {pin}; "
                                   "read the Liberty with read_liberty -lib before writing the netlist")
            if directions[pin] == "output":
                if not isinstance(bits[0], int):
                    raise NetlistError(f"cell {name} drives the constant {bits[0]!r} on pin {pin}")
                if bits[0] in driven:
                    raise NetlistError(f"net {net_of(bits[0])} has more than one driver (cell {name} pin {pin})")
                driven.add(bits[0])
            order.append(net_of(bits[0]))

        lines.append(f"{instance} {' '.join(order)} {(renamed or {}).get(kind, kind)}")

    inputs = {bit for bit, info in _port_directions(module) if info == "input"}
    for bit, pin in pins.items():
        if bit in inputs and bit in driven:
            raise NetlistError(f"input {pin} is driven by a cell")
        if bit not in inputs and bit not in driven:
            raise NetlistError(f"output {pin} is driven by no cell")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def _port_directions(module):
    for info in module["ports"].values():
        for bit in info.get("bits", []):
            yield bit, info.get("direction")


def instance_kinds(module):
    return sorted({cell.get("type", "") for cell in module["cells"].values() if isinstance(cell, dict)})


def write_spice(netlist, output, cell_library=None, top="leed_logic", interface=None):
    """Writes the subcircuit top, with its copies of the used cells; returns the text and the instance count."""
    library = read_cell_library(cell_library or default_cell_library())
    cell_pins = {name: cell.pins for name, cell in library.items()}
    module, modules = read_module(netlist, top)

    # Unknown cells are reported by build_subckt, so only known ones are copied.
    copies, renamed = cell_copies([kind for kind in instance_kinds(module) if kind in library], library)
    text = build_subckt(module, modules, cell_pins, top, interface or leed_logic_pins(), renamed)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* {top} written by leed.cells_spice from {Path(netlist).name}\n"
                      f"* The kit's cells are copied as {COPY_PREFIX}* with ad, as, pd and ps from each fet's w.\n"
                      + copies + text)
    return copies + text, len(module["cells"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist as a SPICE subcircuit of kit standard cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="standard-cell SPICE library (default: the kit's sky130_fd_sc_hd)")
    args = parser.parse_args(argv)
    try:
        _, instances = write_spice(args.netlist, args.output, args.cells)
    except NetlistError as error:
        print(f"cells_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"cells_spice: {args.output}: {instances} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
