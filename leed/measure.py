import argparse
import math
import sys
from pathlib import Path

import numpy as np

CODES = 256


class MeasureError(ValueError):
    pass


# READING

def read_columns(path, count):
    """The columns of an ngspice wrdata file of `count` vectors, as (scale, [vectors])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file; did the simulation run?")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns of at least 2 rows, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the data hold a value that is not finite")
    return table[:, 0], [table[:, 2 * n + 1] for n in range(count)]


# STATIC LINEARITY

def linearity(codes, outputs):
    """Endpoint INL and DNL in LSB, for outputs at codes 0 to 255."""
    codes, outputs = np.asarray(codes, float), np.asarray(outputs, float)
    order = np.argsort(codes)
    codes, outputs = codes[order], outputs[order]
    if len(codes) != CODES or not np.allclose(codes, np.arange(CODES), atol=0.01):
        raise MeasureError(f"the sweep holds {len(codes)} points, not the codes 0 to {CODES - 1}")
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"the output falls or stands still from code 0 to code {CODES - 1} (LSB {lsb:.3g} V)")
    inl = (outputs - outputs[0]) / lsb - np.arange(CODES)
    dnl = np.diff(outputs) / lsb - 1
    return inl, dnl, lsb


def held_codes(time, output, hold):
    """Codes and outputs of a staircase sampled once a hold: code k sits at time k * hold."""
    if not hold > 0:
        raise MeasureError(f"the hold must be positive, not {hold}")
    codes = np.asarray(time, float) / hold
    inside = codes < CODES - 0.5
    return codes[inside], np.asarray(output, float)[inside]


# TRANSIENT

def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated."""
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [time[i] + (threshold - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]) for i in index]


def at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def code_at(time, bits, moment, threshold):
    return sum(int(at(time, bit, moment) > threshold) << n for n, bit in enumerate(bits))


def periods(time, clock, bits, threshold, start, setup=2e-9, before=1e-9):
    """(edge, code taken at it, time at the end of its period) for each clock edge after start."""
    edges = [edge for edge in rising_edges(time, clock, threshold) if edge >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges after {start:.3g} s")
    return [(edge, code_at(time, bits, edge - setup, threshold), following - before)
            for edge, following in zip(edges, edges[1:])]


def settling(time, output, edge, end, band):
    """Time from the edge until the output last leaves end's value by more than band."""
    final = at(time, output, end)
    inside = (time >= edge) & (time <= end)
    t, v = time[inside], output[inside]
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(t):
        raise MeasureError(f"the step at {edge:.4g} s had not settled by {end:.4g} s")
    # Interpolate the crossing of the band between the last point outside and the first inside.
    target = final + math.copysign(band, v[last] - final)
    share = (target - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + share * (t[last + 1] - t[last]) - edge)


def transient(time, output, clock, bits, threshold, start):
    """err_lsb (each code at its period's end, on the line through the last code-0 and code-255 periods) and settle_ns."""
    taken = periods(time, clock, bits, threshold, start)
    ends = {code: end for _, code, end in taken}
    if 0 not in ends or CODES - 1 not in ends:
        raise MeasureError("the sequence holds no period of code 0 or of code 255")
    low, high = at(time, output, ends[0]), at(time, output, ends[CODES - 1])
    lsb = (high - low) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"code 255 is not above code 0 ({high:.4g} V against {low:.4g} V)")
    errors = [abs((at(time, output, end) - low) / lsb - code) for _, code, end in taken]
    steps = []
    for index, (edge, code, _) in enumerate(taken[1:], 1):
        if {code, taken[index - 1][1]} == {0, CODES - 1}:
            hold = index
            while hold + 1 < len(taken) and taken[hold + 1][1] == code:
                hold += 1
            steps.append(settling(time, output, edge, taken[hold][2], lsb / 2))
    if not steps:
        raise MeasureError("the sequence holds no full-scale step")
    return max(errors), max(steps) * 1e9, lsb


def average_power(time, power, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the static, array and transient benches from their data files.")
    parser.add_argument("bench", choices=["static", "array", "tran"])
    parser.add_argument("data", type=Path)
    parser.add_argument("--start", type=float, default=0.0, help="first clock edge of the sequence, s")
    parser.add_argument("--vddd", type=float, help="logic supply, V")
    parser.add_argument("--hold", type=float, help="static and array: time for which each code is held, s")
    args = parser.parse_args(argv)
    try:
        if args.bench in ("static", "array"):
            if args.hold is None:
                raise MeasureError(f"the {args.bench} bench needs --hold")
            # static: V(OUTP), V(OUTN); array: the currents into SUMP and SUMN
            time, (rising, falling) = read_columns(args.data, 2)
            codes, differential = held_codes(time, rising - falling, args.hold)
            inl, dnl, lsb = linearity(codes, differential)
            print(f"inl_lsb = {np.abs(inl).max():.6g}")
            print(f"dnl_lsb = {np.abs(dnl).max():.6g}")
            if args.bench == "static":
                print(f"lsb_mv = {lsb * 1e3:.6g}")
            else:
                print(f"lsb_na = {lsb * 1e9:.6g}")
        else:
            if args.vddd is None:
                raise MeasureError("the transient needs --vddd")
            time, (outp, outn, clock, power, *bits) = read_columns(args.data, 12)
            error, settle, lsb = transient(time, outp - outn, clock, bits, args.vddd / 2, args.start)
            print(f"err_lsb = {error:.6g}")
            print(f"settle_ns = {settle:.6g}")
            print(f"power_mw = {average_power(time, power, args.start, time[-1]) * 1e3:.6g}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
