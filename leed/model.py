import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leed import measure, tour

CODES = 256
UNARY = 63
POSITIONS = UNARY + 2                      # 63 unary cells, then the 1-LSB and 2-LSB cells
WEIGHTS = np.array([4.0] * UNARY + [1.0, 2.0])
MID_CODE = 128

LINEAR_PP = 0.02                           # linear gradient, peak to peak over the array
QUADRATIC_CORNER = 0.01                    # quadratic gradient, centre to corner
ANGLES = np.arange(0, 360, 5)
TONE_CYCLES, TONE_SAMPLES = 409, 4096      # coherent, about 1 MHz at 10 MS/s

NOISE_SWEEP = "dec 20 10 5meg"
BLOCKS = (("ota", "xdac.xtia.xota."), ("feedback", "xdac.xtia."), ("cells", "xdac.xarray."),
          ("sinks", "xdac.xsink."), ("bias", "xdac.xbias."))


class ModelError(ValueError):
    pass


# CODES

def switched_on(code):
    """Which positions steer to SUMP at a code: unary k when CODE[7:2] >= k, then B0 and B1."""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} out of range")
    level = code >> 2
    return np.array([level >= k for k in range(1, UNARY + 1)] + [bool(code & 1), bool(code & 2)])


SWITCHED = np.array([switched_on(code) for code in range(CODES)])
SIGNS = np.where(SWITCHED, 1.0, -1.0)     # +1 into SUMP, -1 into SUMN


# BLOCK RESULTS

@dataclass
class Cells:
    current: np.ndarray          # A, each position at the held summing-node level
    conductance: np.ndarray      # S, change of each position's current with its summing node
    level: float                 # V, summing nodes during the run


def cells_from_states(low, high, level, step):
    """Position currents and conductances from the differential node current of each state.

    State 0 has every position on SUMN and state p has position p alone on SUMP, so the
    differential current rises by twice the position's current. `high` repeats the states
    with both summing nodes `step` higher.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != (POSITIONS + 1,) or high.shape != (POSITIONS + 1,):
        raise ModelError(f"expected {POSITIONS + 1} states at each level, found {low.shape} and {high.shape}")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ModelError("a cell current is not finite")
    current = (low[1:] - low[0]) / 2
    if np.any(current <= 0):
        raise ModelError(f"positions {[int(p) for p in np.nonzero(current <= 0)[0] + 1]} carry no current into SUMP")
    conductance = ((high[1:] - high[0]) / 2 - current) / step
    return Cells(current, conductance, level)


@dataclass
class Transfer:
    injected: np.ndarray         # A, differential current added to that of MID_CODE
    output: np.ndarray           # V, V(OUTP) - V(OUTN)
    sump: np.ndarray             # V, summing nodes
    sumn: np.ndarray

    def __post_init__(self):
        arrays = [np.asarray(values, float) for values in (self.injected, self.output, self.sump, self.sumn)]
        if len({len(values) for values in arrays}) != 1 or len(arrays[0]) < 3:
            raise ModelError("the TIA transfer needs at least three points of equal length")
        if not all(np.all(np.isfinite(values)) for values in arrays):
            raise ModelError("the TIA transfer holds a value that is not finite")
        if np.any(np.diff(arrays[0]) <= 0) or np.any(np.diff(arrays[1]) <= 0):
            raise ModelError("the TIA output does not rise with the injected current")
        self.injected, self.output, self.sump, self.sumn = arrays

    def at(self, current, values):
        current = np.asarray(current, float)
        if np.any(current < self.injected[0]) or np.any(current > self.injected[-1]):
            raise ModelError(f"a differential current of {np.abs(current).max() * 1e6:.2f} uA lies outside the TIA run")
        return np.interp(current, self.injected, values)

    def summing_level(self):
        return float(self.at(0.0, (self.sump + self.sumn) / 2))


# STATIC TRANSFER

def equivalent_current(currents, transfer, cells=None, iterations=4):
    """Differential current, against that of MID_CODE, that each code brings to the TIA.

    x(c) = sum_p (s_p(c) - s_p(128)) I_p + sum_p g_p [dV_p(c) - dV_p(128)], where dV_p is the
    offset from the cell run's level of the summing node that position p steers to. Both runs
    see the summing nodes that the TIA sets for the output, so x is found by iteration.
    """
    steered = (SIGNS - SIGNS[MID_CODE]) @ currents
    if cells is None:
        return steered
    current = steered
    for _ in range(iterations):
        shift_p = transfer.at(current, transfer.sump) - cells.level
        shift_n = transfer.at(current, transfer.sumn) - cells.level
        # A cell on SUMP adds g dV_p to x, and a cell on SUMN takes g dV_n from it, so against
        # code 128 each moved cell counts g (dV_p + dV_n).
        moved = (SWITCHED.astype(float) - SWITCHED[MID_CODE]) @ cells.conductance
        drift = moved * (shift_p + shift_n)
        current = steered + drift
    return current


def outputs(currents, transfer, cells=None):
    """V(OUTP) - V(OUTN) at every code."""
    return transfer.at(equivalent_current(currents, transfer, cells), transfer.output)


def linearity(values):
    inl, dnl, _ = measure.linearity(np.arange(CODES), values)
    return inl, dnl


# GRADIENTS

def coordinates(rows):
    """(x, y) of each position, the array's cell centres on -1 to 1, y upwards."""
    places = tour.positions(rows)
    size = len(rows)
    centre = (size - 1) / 2
    spot = lambda number: ((places[number][1] - centre) / centre, (centre - places[number][0]) / centre)
    return np.array([spot(k) for k in range(1, UNARY + 1)] + [spot(UNARY + 1)] * 2)


def gradient(points, angle, linear_pp=LINEAR_PP, quadratic_corner=QUADRATIC_CORNER, places=None):
    """g_l (cos t x + sin t y) + g_q (x^2 + y^2) - a0, relative, at each point.

    g_l gives the linear part its peak-to-peak over the array's cells in every direction,
    g_q makes the corner cells quadratic_corner above the centre, and a0 takes out the mean
    over the 64 cell places, so that the gradient moves no full scale by itself. The cell
    places are the first 64 points unless given, which lets other points share their field.
    """
    x, y = points[:, 0], points[:, 1]
    theta = math.radians(angle)
    along = math.cos(theta) * x + math.sin(theta) * y
    places = points[:UNARY + 1] if places is None else places
    span = np.ptp(math.cos(theta) * places[:, 0] + math.sin(theta) * places[:, 1])
    g_l = linear_pp / span
    g_q = quadratic_corner / 2            # x^2 + y^2 is 2 at a corner
    a0 = g_q * np.mean(places[:, 0] ** 2 + places[:, 1] ** 2)
    return g_l * along + g_q * (x ** 2 + y ** 2) - a0


def reference_points(places, size=tour.SIZE):
    """(x, y) of the VBP diode units, (row, column) from 0 at the top left, on the cells' scale."""
    centre = (size - 1) / 2
    return np.array([((column - centre) / centre, (centre - row) / centre) for row, column in places], float)


def full_scale_shift(points, reference, angle):
    """Relative full-scale shift under the gradient at one angle.

    The diode sets VBP so that its units carry IBP, so an offset g_ref, the mean over its units,
    scales every cell by (1 + g_k) / (1 + g_ref). The full scale moves by the weighted mean of that.
    """
    cells = gradient(points, angle)
    g_ref = float(np.mean(gradient(reference, angle, places=points[:UNARY + 1])))
    return float(WEIGHTS @ ((1 + cells) / (1 + g_ref) - 1) / WEIGHTS.sum())


def full_scale_gradient(rows, places):
    """{angle: full-scale shift in %} for the cells of the tour and the diode units at `places`."""
    points, reference = coordinates(rows), reference_points(places, len(rows))
    return {angle: 100 * full_scale_shift(points, reference, angle) for angle in ANGLES}


def worst_over_angles(figures, pick=max):
    """(angle, figure) of the worst angle; pick is max for |INL| and min for SFDR."""
    if not figures:
        raise ModelError("no angle was evaluated")
    angle = pick(figures, key=lambda key: figures[key])
    return angle, figures[angle]


# SPECTRUM

def tone_codes(cycles=TONE_CYCLES, samples=TONE_SAMPLES):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.rint(127.5 + 127.5 * np.sin(phase)), 0, CODES - 1).astype(int)


def sfdr(signal, cycles=TONE_CYCLES):
    """Carrier over the largest other bin, in dB, of a coherent record (no window)."""
    signal = np.asarray(signal, float)
    if len(signal) < 4 or not np.all(np.isfinite(signal)):
        raise ModelError("the record is too short or not finite")
    power = np.abs(np.fft.rfft(signal - signal.mean())) ** 2
    if not 0 < cycles < len(power) - 1:
        raise ModelError(f"the tone bin {cycles} lies outside the spectrum")
    carrier = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    if not carrier > 0:
        raise ModelError("the record holds no tone")
    return 10 * math.log10(carrier / spurs.max())


# NOISE

def integrate(frequency, density):
    """Integral of a power spectral density, each segment taken as a power law."""
    f, s = np.asarray(frequency, float), np.asarray(density, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(s < 0) or not np.all(np.isfinite(s)):
        raise ModelError("the noise spectrum is not a rising frequency sweep of finite, non-negative densities")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def read_raw(path):
    """Vectors of an ASCII ngspice raw file, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such raw file; did the noise run finish?")
    text = path.read_text(errors="replace")
    head, separator, values = text.partition("\nValues:")
    variables = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.partition("\nVariables:")[2], re.M)
    if not separator or not variables or not points or len(names) != int(variables[1]):
        raise ModelError(f"{path}: not an ASCII raw file with its variable list")
    count, length = int(variables[1]), int(points[1])
    try:
        tokens = np.array(values.split(), dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if len(tokens) != length * (count + 1) or length < 2:
        raise ModelError(f"{path}: expected {length} points of {count} values")
    table = tokens.reshape(length, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def device_path(name):
    """The device of a noise vector that totals one device (onoise.m.xdac.xarray.x0.msky130...), else None.

    A device's own generators (.id, .1overf, rbody_thermal and the like) are left out, because
    the device's vector already holds them.
    """
    if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
        return None
    rest = name[len("onoise."):]
    if rest.endswith(("_thermal", "_1overf")) or rest.rsplit(".", 1)[-1] in GENERATORS:
        return None
    return rest.partition(".")[2] or None


def block_of(name):
    path = device_path(name)
    if path is None:
        return None
    for block, prefix in BLOCKS:
        if path.startswith(prefix):
            return block
    return None


def device_densities(vectors):
    """Per-block power spectral densities from one noise run's device vectors."""
    blocks = {}
    for name, values in vectors.items():
        block = block_of(name)
        if block is not None:
            blocks[block] = blocks.get(block, 0.0) + np.asarray(values) ** 2
    return blocks


@dataclass
class Noise:
    frequency: np.ndarray
    current_density: dict        # A^2/Hz of i(SUMP) - i(SUMN), by block, summing nodes held
    ota_density: np.ndarray      # V^2/Hz at the output, from the OTA's devices in the loop
    transimpedance: np.ndarray   # |V/A| from i(SUMP) - i(SUMN) to V(OUTP) - V(OUTN), on the noise grid

    @classmethod
    def from_runs(cls, held_raw, loop_raw, frequency, transimpedance):
        """Block densities from the two noise runs, and |Z| from an .ac run on its own frequency grid."""
        held, loop = read_raw(held_raw), read_raw(loop_raw)
        grid = held.get("frequency")
        for vectors, path in ((held, held_raw), (loop, loop_raw)):
            if "frequency" not in vectors or not np.allclose(vectors["frequency"], grid, rtol=1e-9):
                raise ModelError(f"{path}: no frequency sweep equal to that of {held_raw}")
        frequency = np.asarray(frequency, float)
        if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
            raise ModelError("the transimpedance run does not span the noise sweep")
        magnitude = np.interp(np.log(grid), np.log(frequency), np.abs(np.asarray(transimpedance)))
        current = device_densities(held)
        current.pop("ota", None)          # its inputs and outputs are held, so it is measured in the loop
        missing = {"cells", "sinks", "bias", "feedback"} - current.keys()
        if missing:
            raise ModelError(f"{held_raw}: no device noise of {', '.join(sorted(missing))}")
        ota = device_densities(loop).get("ota")
        if ota is None:
            raise ModelError(f"{loop_raw}: no device noise of the OTA")
        return cls(grid, current, ota, magnitude)

    def shares(self):
        """Output noise of each block, V rms: current noise through |Z|^2, and the OTA's own."""
        gain = np.abs(self.transimpedance) ** 2
        result = {block: math.sqrt(integrate(self.frequency, density * gain))
                  for block, density in self.current_density.items()}
        result["ota"] = math.sqrt(integrate(self.frequency, self.ota_density))
        return result

    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.shares().values()))


def printed_value(lines, name):
    """The value that ngspice printed as `name = value`, once."""
    found = [line for line in lines if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise ModelError(f"ngspice printed {name} {len(found)} times, not once")
    try:
        value = float(found[0].split("=", 1)[1])
    except ValueError:
        raise ModelError(f"unparsed line from ngspice: {found[0].strip()}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


# THE MODEL

def gradient_study(cells, transfer, rows):
    """|INL| and SFDR over directions, tour and raster order, on ideal weights and the TIA transfer."""
    lsb = cells.current.sum() / WEIGHTS.sum()
    ideal = WEIGHTS * lsb
    codes = tone_codes()
    study = {}
    for order, table in (("tour", rows), ("raster", tour.raster(len(rows)))):
        points = coordinates(table)
        inl, spectrum = {}, {}
        for angle in ANGLES:
            values = outputs(ideal * (1 + gradient(points, angle)), transfer)
            inl[angle] = float(np.abs(linearity(values)[0]).max())
            spectrum[angle] = sfdr(values[codes])
        study[order] = (inl, spectrum)
    return study


def evaluate(cells, transfer, noise, transistor_inl, rows=None, diodes=None):
    """The printed figures, and tables of INL by code and of the gradient study."""
    rows = tour.read() if rows is None else rows
    diodes = tour.diode_places() if diodes is None else diodes
    values = outputs(cells.current, transfer, cells)
    inl, dnl = linearity(values)
    transistor_inl = np.asarray(transistor_inl, float)
    if transistor_inl.shape != (CODES,):
        raise ModelError(f"the transistor INL holds {transistor_inl.shape} codes, not {CODES}")
    study = gradient_study(cells, transfer, rows)
    shift = full_scale_gradient(rows, diodes)
    tour_inl, raster_inl = (worst_over_angles(study[order][0]) for order in ("tour", "raster"))
    tour_sfdr, raster_sfdr = (worst_over_angles(study[order][1], pick=min) for order in ("tour", "raster"))
    ideal = WEIGHTS * cells.current.sum() / WEIGHTS.sum()
    unary = cells.current[:UNARY]
    report = {
        "inl_diff_lsb": float(np.abs(inl - transistor_inl).max()),
        "inl_lsb": float(np.abs(inl).max()),
        "dnl_lsb": float(np.abs(dnl).max()),
        "inl_transistor_lsb": float(np.abs(transistor_inl).max()),
        "unit_sigma_pct": float(unary.std(ddof=1) / unary.mean() * 100),
        "cell_rout_gohm": float(1 / np.median(np.abs(cells.conductance)) / 1e9),
        "tia_inl_lsb": float(np.abs(linearity(outputs(ideal, transfer))[0]).max()),
        "sfdr_dbc": tour_sfdr[1],
        "sfdr_angle_deg": float(tour_sfdr[0]),
        "sfdr_raster_dbc": raster_sfdr[1],
        "inl_tour_lsb": tour_inl[1],
        "inl_raster_lsb": raster_inl[1],
        "inl_ratio": tour_inl[1] / raster_inl[1],
        "fs_gradient_pct": max(abs(value) for value in shift.values()),
        "noise_uv": noise.total() * 1e6,
    }
    report.update({f"noise_{block}_uv": value * 1e6 for block, value in noise.shares().items()})
    tables = {
        "model_codes": {"header": "code,model_v,model_inl_lsb,model_dnl_lsb,transistor_inl_lsb",
                        "values": np.column_stack([np.arange(CODES), values, inl, np.append(dnl, np.nan),
                                                   transistor_inl])},
        "model_gradients": {"header": "angle_deg,tour_inl_lsb,raster_inl_lsb,tour_sfdr_dbc,raster_sfdr_dbc,fs_shift_pct",
                            "values": np.array([[angle, study["tour"][0][angle], study["raster"][0][angle],
                                                 study["tour"][1][angle], study["raster"][1][angle], shift[angle]]
                                                for angle in ANGLES])},
    }
    return report, tables
