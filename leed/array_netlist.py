import argparse
import sys
from pathlib import Path

from leed import tour

UNIT = ("sky130_fd_pr__pfet_01v8", 1.4, 7.0)
CASCODE = ("sky130_fd_pr__pfet_01v8_lvt", 2.0, 1.0)
SWITCH = ("sky130_fd_pr__pfet_01v8", 1.0, 0.15)
DIFFUSION = 0.29  # source or drain length of an unshared diffusion, um
UNITS = 4
FIFTH = UNITS + 1  # the diode or dummy unit that every position holds beside its cell
DIODE_SOURCE = "sdiode"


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


def tied(name, kind=UNIT):
    return device(name, "VDDA", "VDDA", "VDDA", kind)


def dummy(place):
    lines = [tied(f"xu{place}_{n}") for n in range(1, FIFTH + 1)]
    return lines + [tied(f"x{kind}{place}", model) for kind, model in (("c", CASCODE), ("p", SWITCH), ("n", SWITCH))]


def ring(size):
    """Positions of the dummy ring around a size x size array, counted from 0 at the top left."""
    last = size + 1
    return [(r, c) for r in range(last + 1) for c in range(last + 1)
            if (r in (0, last) or c in (0, last)) and (r, c) not in corners(size)]


def corners(size):
    last = size + 1
    return [(0, 0), (0, last), (last, 0), (last, last)]


def netlist(rows, diodes=None):
    diodes = tour.diode_places() if diodes is None else diodes
    if tour.positions(rows)[64] in diodes:
        raise tour.TourError("the binary slot cannot hold a VBP diode unit")
    ports = ["VDDA", "VSS", "VBP", "VCASP", "SUMP", "SUMN", *(f"T{k}" for k in range(1, 64)),
             *(f"TB{k}" for k in range(1, 64)), "B0", "B1", "BB0", "BB1"]
    text = ["* leed_array: written by leed/array_netlist.py from design/tour.txt and design/diode.txt, do not edit",
            "* Each position holds four 0.2 uA pfet_01v8 units (W/L 1.4/7, WL 9.8 um2 for 2 % matching,",
            "* |Vgs| 1.15 V at tt), one lvt cascode (W/L 2/1, keeps VCASP above 0.25 V at ss -40 C)",
            "* and a W/L 1/0.15 switch pair whose drains add little to the summing nodes.",
            "* A fifth unit in every position is a VBP diode unit in 16 of them and a dummy elsewhere.",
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

    # The cells come first, in the order they had before the fifth units, so that they keep
    # their mismatch draws.
    text.append(f"* VBP diode, the fifth unit of {len(diodes)} tour positions into a cascode at each ring corner")
    for r, c in sorted(diodes):
        text.append(device(f"xur{r + 1}c{c + 1}_{FIFTH}", DIODE_SOURCE, "VBP", "VDDA", UNIT))
    for r, c in corners(len(rows)):
        text.append(device(f"xcr{r}c{c}", "VBP", "VCASP", DIODE_SOURCE, CASCODE))
    text.append("* fifth units of the other tour positions, every terminal on VDDA")
    text += [tied(f"xur{r}c{c}_{FIFTH}") for r in range(1, len(rows) + 1) for c in range(1, len(rows) + 1)
             if (r - 1, c - 1) not in diodes]
    text.append("* ring corners, units on VDDA beside the diode cascodes")
    text += [tied(f"xur{r}c{c}_{n}") for r, c in corners(len(rows)) for n in range(1, FIFTH + 1)]
    text.append("* dummy ring, every terminal on VDDA")
    for r, c in ring(len(rows)):
        text += dummy(f"r{r}c{c}")
    text += [".ends leed_array", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the leed_array netlist from the tour table.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--table", type=Path, default=tour.TABLE)
    parser.add_argument("--diode", type=Path, default=tour.DIODE)
    args = parser.parse_args(argv)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(tour.read(args.table), tour.diode_places(args.diode)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
