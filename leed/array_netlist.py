import argparse
import sys
from pathlib import Path

from leed import tour

UNIT = ("sky130_fd_pr__pfet_01v8", 1.4, 7.0)
CASCODE = ("sky130_fd_pr__pfet_01v8_lvt", 2.0, 1.0)
SWITCH = ("sky130_fd_pr__pfet_01v8", 1.0, 0.15)
DIFFUSION = 0.29  # source or drain length of an unshared diffusion, um
DIODE_PIECES = 4
UNITS = 4


def device(name, drain, gate, source, kind):
    model, width, length = kind
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} VDDA {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def cell(place, units, on, off, dummies=0):
    """Unit devices into one cascode and a switch pair. `on` steers to SUMP when high."""
    lines = [device(f"xu{place}_{n}", f"s{place}", "VBP", "VDDA", UNIT) for n in range(1, units + 1)]
    lines += [device(f"xu{place}_{n}", "VDDA", "VDDA", "VDDA", UNIT) for n in range(units + 1, units + dummies + 1)]
    lines.append(device(f"xc{place}", f"d{place}", "VCASP", f"s{place}", CASCODE))
    lines.append(device(f"xp{place}", "SUMP", off, f"d{place}", SWITCH))
    lines.append(device(f"xn{place}", "SUMN", on, f"d{place}", SWITCH))
    return lines


def diode(piece):
    lines = [device(f"xu{piece}_{n}", f"s{piece}", "VBP", "VDDA", UNIT) for n in range(1, UNITS + 1)]
    return lines + [device(f"xc{piece}", "VBP", "VCASP", f"s{piece}", CASCODE)]


def dummy(place):
    lines = [device(f"xu{place}_{n}", "VDDA", "VDDA", "VDDA", UNIT) for n in range(1, UNITS + 1)]
    return lines + [device(f"x{kind}{place}", "VDDA", "VDDA", "VDDA", model)
                    for kind, model in (("c", CASCODE), ("p", SWITCH), ("n", SWITCH))]


def ring(size):
    """Positions of the dummy ring around a size x size array, counted from 0 at the top left."""
    last = size + 1
    corners = {(0, 0), (0, last), (last, 0), (last, last)}
    return [(r, c) for r in range(last + 1) for c in range(last + 1)
            if (r in (0, last) or c in (0, last)) and (r, c) not in corners]


def netlist(rows):
    ports = ["VDDA", "VSS", "VBP", "VCASP", "SUMP", "SUMN", *(f"T{k}" for k in range(1, 64)),
             *(f"TB{k}" for k in range(1, 64)), "B0", "B1", "BB0", "BB1"]
    text = ["* leed_array: written by leed/array_netlist.py from design/tour.txt, do not edit",
            "* Each position holds four 0.2 uA pfet_01v8 units (W/L 1.4/7, WL 9.8 um2 for 2 % matching,",
            "* |Vgs| 1.15 V at tt), one lvt cascode (W/L 2/1, keeps VCASP above 0.25 V at ss -40 C)",
            "* and a W/L 1/0.15 switch pair whose drains add little to the summing nodes.",
            "* VSS only ties the substrate ring of the layout.",
            "", ".subckt leed_array " + " ".join(ports[:6])]
    text += ["+ " + " ".join(ports[n:n + 16]) for n in range(6, len(ports), 16)]
    for r, row in enumerate(rows, 1):
        for c, number in enumerate(row, 1):
            place = f"r{r}c{c}"
            if number == 64:
                text.append(f"* {place}: binary slot, 1 LSB, 2 LSB and a dummy unit")
                text += cell(f"{place}b0", 1, "B0", "BB0")
                text += cell(f"{place}b1", 2, "B1", "BB1", dummies=1)
            else:
                text.append(f"* {place}: unary cell {number}")
                text += cell(place, UNITS, f"T{number}", f"TB{number}")
    text.append("* VBP diode, one piece at each corner of the dummy ring")
    for piece in range(1, DIODE_PIECES + 1):
        text += diode(f"dio{piece}")
    text.append("* dummy ring, every terminal on VDDA")
    for r, c in ring(len(rows)):
        text += dummy(f"r{r}c{c}")
    text += [".ends leed_array", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the leed_array netlist from the tour table.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--table", type=Path, default=tour.TABLE)
    args = parser.parse_args(argv)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(tour.read(args.table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
