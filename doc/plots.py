"""Datasheet plots of LEED from a signoff run's spec folder: python doc/plots.py RUNS OUTDIR."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

# Run as a script from doc/, so the project root goes on the path for the leed package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from leed import measure, trim

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MultipleLocator
except ImportError:
    sys.exit("error: doc/plots.py needs matplotlib (pip install matplotlib)")

TYPICAL = "tt_27C_1v80"
CORNERS = (TYPICAL, "ss_m40C_1v70", "ff_125C_1v90")
COLOURS = {"tt_27C_1v80": "tab:green", "ss_m40C_1v70": "tab:blue", "ff_125C_1v90": "tab:red"}
SAMPLE = 1
HOLD = 250e-9               # s, static bench, each code
START = 200e-9              # s, tran bench, first clock edge of the sequence
TRIM_BAND = 0.01            # full scale after trim, +-1 %
SIZE = (6.4, 4.0)           # in, at DPI
DPI = 100


class PlotError(Exception):
    pass


# HELPERS

def corner_parts(corner):
    match = re.fullmatch(r"([a-z]{2})_(m?)(\d+)C_(\d)v(\d+)", corner)
    if not match:
        raise PlotError(f"corner name {corner} is not of the form tt_27C_1v80")
    process, minus, temp, volts, hundredths = match.groups()
    return process, -int(temp) if minus else int(temp), f"{volts}.{hundredths}"


def corner_label(corner):
    process, temp, supply = corner_parts(corner)
    return f"{process} {temp:d} \u00b0C {supply} V".replace("-", "\u2212")


def data_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file; did the bench run at this corner?")
    return path


def figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, layout="constrained", **options)


def save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


# INL AND DNL

def plot_linearity(runs, out):
    path = data_file(runs / "static" / f"{TYPICAL}_sample_{SAMPLE}", "static.dat")
    time, (outp, outn) = measure.read_columns(path, 2)
    try:
        codes, differential = measure.held_codes(time, outp - outn, HOLD)
        inl, dnl, lsb = measure.linearity(codes, differential)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None

    fig, (top, bottom) = figure(2, 1, sharex=True)
    top.plot(np.arange(measure.CODES), inl, color="tab:blue", linewidth=1)
    top.set_ylabel("INL (LSB)")
    bottom.plot(np.arange(1, measure.CODES), dnl, color="tab:blue", linewidth=1)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, measure.CODES - 1)
    bottom.set_xticks(range(0, measure.CODES, 32))
    for axis, values in ((top, inl), (bottom, dnl)):
        axis.axhline(0, color="black", linewidth=0.6)
        axis.text(0.99, 0.95, f"max |{axis.get_ylabel().split()[0]}| {np.abs(values).max():.3f} LSB",
                  transform=axis.transAxes, ha="right", va="top", fontsize=8)
    top.text(0.01, 0.95, f"{corner_label(TYPICAL)}, mismatch sample {SAMPLE}, LSB {lsb * 1e3:.2f} mV",
             transform=top.transAxes, ha="left", va="top", fontsize=8)
    save(fig, out / "inl_dnl.png")


# FULL-SCALE STEPS

def plot_step(runs, out):
    path = data_file(runs / "tran" / TYPICAL, "tran.dat")
    time, (outp, outn, clock, _, *bits) = measure.read_columns(path, 12)
    differential = outp - outn
    # The clock swings between the rails of VDDD, so its middle is the logic threshold.
    threshold = (clock.max() + clock.min()) / 2
    try:
        _, _, lsb = measure.transient(time, differential, clock, bits, threshold, START)
        taken = measure.periods(time, clock, bits, threshold, START)
        steps = {}
        for index in range(1, len(taken)):
            edge, code, _ = taken[index]
            if {code, taken[index - 1][1]} != {0, measure.CODES - 1} or code in steps:
                continue
            hold = index
            while hold + 1 < len(taken) and taken[hold + 1][1] == code:
                hold += 1
            end = taken[hold][2]
            final = measure.at(time, differential, end)
            settle = measure.settling(time, differential, edge, end, lsb / 2)
            steps[code] = (edge, end, final, settle)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    if set(steps) != {0, measure.CODES - 1}:
        raise PlotError(f"{path}: the sequence holds no step from code 0 to 255 and back")

    fig, axes = figure(2, 2, sharex=True)
    window = 6 * lsb
    for column, (code, name, height) in enumerate(((measure.CODES - 1, "code 0 \u2192 255", 0.1),
                                                    (0, "code 255 \u2192 0", 0.9))):
        edge, end, final, settle = steps[code]
        inside = (time >= edge - 20e-9) & (time <= end)
        t = (time[inside] - edge) * 1e9
        top, bottom = axes[0, column], axes[1, column]
        top.plot(t, differential[inside], color="tab:blue", linewidth=1)
        top.text(0.97, height, name, transform=top.transAxes, ha="right", va="center", fontsize=8)
        bottom.axhspan(-lsb / 2 * 1e3, lsb / 2 * 1e3, color="tab:green", alpha=0.25, linewidth=0,
                       label="\u00b10.5 LSB")
        bottom.plot(t, (differential[inside] - final) * 1e3, color="tab:blue", linewidth=1)
        bottom.axvline(settle * 1e9, color="black", linestyle="--", linewidth=0.8,
                       label=f"settled {settle * 1e9:.1f} ns")
        bottom.set_ylim(-window * 1e3, window * 1e3)
        bottom.set_xlabel("time from clock edge (ns)")
        bottom.legend(loc="upper right", fontsize=7)
    axes[0, 0].set_ylabel("V(OUTP) \u2212 V(OUTN) (V)")
    axes[1, 0].set_ylabel("error from final (mV)")
    axes[1, 0].set_xlim(-20, max(end - edge for edge, end, _, _ in steps.values()) * 1e9)
    save(fig, out / "step.png")


# TRIM

TRIM_HEADER = re.compile(rf"target {trim.NUMBER} V differential, trimmed at {trim.NUMBER} C, measured at (?P<temp>{trim.NUMBER}) C")
TRIM_LINE = re.compile(rf"(?P<temp>{trim.NUMBER}) C (?P<reference>\w+) IREF trim\s+(?P<code>\d+)"
                       rf"(?:\s+full scale (?P<volts>{trim.NUMBER}) V)?(?:\s+from the gain {trim.NUMBER} V)?")
TRIM_CHOICE = re.compile(r"(poly-referenced IREF: )?chosen trim code \d+ .*")


def read_trim(path, corner):
    lines = path.read_text().splitlines()
    header = TRIM_HEADER.fullmatch(lines[0].strip()) if lines else None
    if not header:
        raise PlotError(f"{path}: the first line does not name the temperature of the corner")
    temp = float(header["temp"])
    if temp != corner_parts(corner)[1]:
        raise PlotError(f"{path}: measured at {temp:g} C, which is not the temperature of {corner}")
    scale = {}
    for line in lines[1:]:
        match = TRIM_LINE.fullmatch(line.strip())
        if not match:
            if TRIM_CHOICE.fullmatch(line.strip()):
                continue
            raise PlotError(f"{path}: unparsed line: {line.strip()}")
        if match["reference"] == "ideal" and match["volts"] is not None and abs(float(match["temp"]) - temp) < 0.01:
            scale[int(match["code"])] = float(match["volts"])
    missing = sorted(set(range(trim.TRIM_CODES)) - scale.keys())
    if missing:
        raise PlotError(f"{path}: no full scale at {temp:g} C with the ideal IREF for trim codes {missing}")
    return np.array([scale[code] for code in range(trim.TRIM_CODES)])


def plot_trim(runs, out):
    scales = {corner: read_trim(data_file(runs / "trim" / corner, "trim.log"), corner) for corner in CORNERS}

    fig, axis = figure()
    axis.axhspan(trim.TARGET * (1 - TRIM_BAND), trim.TARGET * (1 + TRIM_BAND), color="gray", alpha=0.25,
                 linewidth=0, label=f"{trim.TARGET:.2f} V \u00b11 %")
    axis.axhline(trim.TARGET, color="gray", linewidth=0.8)
    for corner in CORNERS:
        axis.plot(range(trim.TRIM_CODES), scales[corner], marker="o", markersize=3, linewidth=1,
                  color=COLOURS[corner], label=corner_label(corner))
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale, differential (V)")
    axis.set_xlim(-0.5, trim.TRIM_CODES - 0.5)
    axis.set_xticks(range(0, trim.TRIM_CODES, 4))
    axis.legend(loc="upper left", fontsize=8)
    save(fig, out / "trim.png")


# LOOP GAIN

def read_loop(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable data ({error})") from None
    if table.shape[0] < 2 or table.shape[1] not in (4, 6):
        raise PlotError(f"{path}: expected frequency, loop_db, frequency, loop_deg in 4 columns, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: the data hold a value that is not finite")
    # wrdata gives a complex vector a real and an imaginary column, which must then be zero.
    width = table.shape[1] // 2
    if width == 3 and np.any(table[:, [2, 5]]):
        raise PlotError(f"{path}: loop_db or loop_deg is complex")
    frequency, magnitude, phase = table[:, 0], table[:, 1], table[:, width + 1]
    if not np.array_equal(frequency, table[:, width]):
        raise PlotError(f"{path}: the two frequency columns differ")
    if not np.all(np.diff(frequency) > 0):
        raise PlotError(f"{path}: the frequency does not rise")
    return frequency, magnitude, phase


def plot_loop(runs, out):
    loops = {corner: read_loop(data_file(runs / "loop" / corner, "loop.dat")) for corner in CORNERS}

    fig, (top, bottom) = figure(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, magnitude, phase = loops[corner]
        top.semilogx(frequency, magnitude, color=COLOURS[corner], linewidth=1, label=corner_label(corner))
        bottom.semilogx(frequency, phase, color=COLOURS[corner], linewidth=1)
    top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left", fontsize=8)
    bottom.axhline(-180, color="black", linewidth=0.6)
    bottom.set_ylabel("phase (\u00b0)")
    bottom.yaxis.set_major_locator(MultipleLocator(45))
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(loops[TYPICAL][0][0], loops[TYPICAL][0][-1])
    save(fig, out / "loop.png")


# GRADIENTS

GRADIENT_COLUMNS = ["angle_deg", "tour_inl_lsb", "raster_inl_lsb", "tour_sfdr_dbc", "raster_sfdr_dbc"]


def read_gradients(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != GRADIENT_COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(GRADIENT_COLUMNS)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            values = []
        if len(values) != len(GRADIENT_COLUMNS) or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: line {number} is not {len(GRADIENT_COLUMNS)} finite numbers: {','.join(row)}")
        table.append(values)
    if len(table) < 2:
        raise PlotError(f"{path}: {len(table)} rows of data, too few to plot")
    return np.array(table)


def plot_gradients(runs, out):
    table = read_gradients(data_file(runs / "model" / TYPICAL, "model_gradients.csv"))
    angle, tour_inl, raster_inl = table[:, 0], table[:, 1], table[:, 2]

    fig, axis = figure()
    axis.plot(angle, raster_inl, color="tab:red", marker="o", markersize=3, linewidth=1, label="raster order")
    axis.plot(angle, tour_inl, color="tab:blue", marker="o", markersize=3, linewidth=1, label="knight tour")
    axis.set_xlabel("gradient direction (\u00b0)")
    axis.set_ylabel("worst |INL| (LSB)")
    axis.set_xlim(0, 360)
    axis.set_xticks(range(0, 361, 45))
    axis.set_ylim(0, 1.2 * max(tour_inl.max(), raster_inl.max()))
    axis.legend(loc="upper center", ncol=2, fontsize=8)
    save(fig, out / "gradients.png")


# MAIN

PLOTS = {"inl_dnl": plot_linearity, "step": plot_step, "trim": plot_trim, "loop": plot_loop,
         "gradients": plot_gradients}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run, such as build/signoff/leed/spec")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="make only this plot (repeatable)")
    args = parser.parse_args(argv)
    if not args.runs.is_dir():
        print(f"error: {args.runs}: no such folder; run signoff first", file=sys.stderr)
        return 1
    failed = 0
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args.runs, args.out)
        except (PlotError, measure.MeasureError, OSError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
