import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET = 2.04            # V, differential full scale
TRIM_CODES = 32
MIDDLE = 16
GAIN_CODES = (64, 191)   # the range is taken from the gain between these, away from the rails
TRIM_TEMP = 27.0         # C, where production trims
REFERENCES = ("ideal", "poly")

# ngspice lines that void a measurement
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|iteration limit|singular matrix|timestep too small|"
                     r"transient op|not available|unable to open|could not find|no such", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


# DECK

def deck(header, netlist, root):
    """The analog core with its loads, every logic line a plain source through 1 kOhm, all at 0."""
    lines = ["LEED production trim, analog core on transistors",
             f".include {header}", f".include {netlist}",
             f".include {root}/spice/leed_ota.spice", f".include {root}/spice/leed_tia.spice",
             f".include {root}/spice/leed.spice", f".include {root}/spice/leed_wires.spice",
             ".options klu",
             "",
             "* SUPPLY AND REFERENCES",
             "vdda VDDA 0 {vdd}",
             "iref VDDA IREF dc 10u",
             "",
             "* POLY-REFERENCED IREF",
             "* An SoC reference forces a fixed voltage across a res_high_po and mirrors its current",
             "* into IREF. About 120 kOhm for 10 uA at 27 C; the trim takes up the difference.",
             "vbg bg 0 1.2",
             "xrbg bg bgr 0 sky130_fd_pr__res_high_po w=1.41 l=513",
             "vbgsense bgr 0 0",
             "firef VDDA IREF vbgsense 0",
             "",
             "vvcm vcm_drive 0 0.9",
             "rvcm vcm_drive VCM 1k",
             "",
             "* ENABLED",
             "ven en_drive 0 {vddd}",
             "ren en_drive en 1k",
             "",
             "* LOGIC LINES"]
    for name in logic_lines():
        lines += [f"v{name} {name}_drive 0 0", f"r{name} {name}_drive {name} 1k"]
    ports = " ".join(name for name in logic_lines() if not name.startswith("trim"))
    lines += ["",
              "* CORE AND OUTPUT LOADS",
              f"xcore VDDA 0 IREF en VCM trim0 trim1 trim2 trim3 trim4 OUTP OUTN {ports} leed_analog",
              "xwires 0 xcore.SUMP xcore.SUMN xcore.VBP xcore.VCASP xcore.VBN xcore.VBNC xcore.IBO OUTP OUTN"
              " xcore.OFF xcore.ENA leed_analog_wires",
              "cloadp OUTP 0 2p",
              "cloadn OUTN 0 2p",
              "",
              ".control",
              "set num_threads=1",
              "save v(outp) v(outn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def logic_lines():
    return ([f"trim{bit}" for bit in range(5)] + [f"t{k}" for k in range(1, 64)] + [f"tb{k}" for k in range(1, 64)]
            + ["b0", "b1", "bb0", "bb1"])


def levels(trim, code, vddd):
    """Drive level of every logic line for a trim code and a DAC code (thermometer T1..T63, binary B0 B1)."""
    if not 0 <= trim < TRIM_CODES or not 0 <= code <= 255:
        raise TrimError(f"trim {trim} or code {code} out of range")
    high = {f"trim{bit}": trim >> bit & 1 for bit in range(5)}
    for k in range(1, 64):
        high[f"t{k}"] = int(code >> 2 >= k)
        high[f"tb{k}"] = 1 - high[f"t{k}"]
    for bit in range(2):
        high[f"b{bit}"] = code >> bit & 1
        high[f"bb{bit}"] = 1 - high[f"b{bit}"]
    return {name: vddd * on for name, on in high.items()}


# READING

def parse(lines, temp):
    """V(OUTP)-V(OUTN) from the lines that ngspice answered to one operating point."""
    found, analysed = {}, None
    for line in lines:
        if FAILURE.search(line):
            raise TrimError(f"ngspice: {line.strip()}")
        if match := re.match(r"\s*Doing analysis at TEMP = (\S+)", line):
            analysed = float(match[1])
        if match := re.match(r"\s*(v\(out[pn]\))\s*=\s*(.*)$", line):
            if not re.fullmatch(NUMBER, match[2].strip()):
                raise TrimError(f"unparsed line from ngspice: {line.strip()}")
            found[match[1]] = float(match[2])
    missing = {"v(outp)", "v(outn)"} - found.keys()
    if missing:
        raise TrimError(f"ngspice printed no {' '.join(sorted(missing))}")
    if analysed is None or abs(analysed - temp) > 0.01:
        raise TrimError(f"the operating point ran at {analysed} C, not {temp:g} C")
    value = found["v(outp)"] - found["v(outn)"]
    if not math.isfinite(value):
        raise TrimError(f"V(OUTP)-V(OUTN) is {value}")
    return value


# FIGURES

def full_scale(table, trim):
    return point(table, trim, 255) - point(table, trim, 0)


def estimated_full_scale(table, trim):
    low, high = GAIN_CODES
    return (point(table, trim, high) - point(table, trim, low)) / (high - low) * 255


def point(table, trim, code):
    if (trim, code) not in table:
        raise TrimError(f"no measurement at trim {trim}, code {code}")
    return table[trim, code]


def percent(value, reference):
    return (value / reference - 1) * 100


def nearest(full_scales, target=TARGET):
    """The trim code whose full scale lies nearest the target; the lower code on a tie."""
    if not full_scales:
        raise TrimError("no full scale to choose from")
    return min(sorted(full_scales), key=lambda trim: abs(full_scales[trim] - target))


def search(measure, target=TARGET):
    """Binary search of a rising full scale for the last code at or below the target, then its upper neighbour."""
    low, high = 0, TRIM_CODES - 1
    while low < high:
        middle = (low + high + 1) // 2
        if measure(middle) <= target:
            low = middle
        else:
            high = middle - 1
    candidates = {low, min(low + 1, TRIM_CODES - 1)}
    return nearest({trim: measure(trim) for trim in candidates}, target)


def trim_range(table):
    """Full-scale change at trim 0 and at trim 31 against the middle code, in %, from the gain."""
    middle = estimated_full_scale(table, MIDDLE)
    return (percent(estimated_full_scale(table, 0), middle),
            percent(estimated_full_scale(table, TRIM_CODES - 1), middle))


# SIMULATOR

class Tester:
    """One ngspice session in pipe mode, so that the part keeps its mismatch through the whole trim."""

    def __init__(self, deck_path, log_path, vddd):
        self.vddd, self.temp, self.reference, self.tables = vddd, None, "ideal", {}
        self.log = open(log_path, "w")
        environment = os.environ | {"OMP_NUM_THREADS": "1"}
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=deck_path.parent, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        for line in self.ask(""):
            if FAILURE.search(line):
                raise TrimError(f"ngspice could not load {deck_path}: {line.strip()}")

    def ask(self, commands):
        self.process.stdin.write(f"{commands}\necho @@end\n")
        self.process.stdin.flush()
        answer = []
        while (line := self.process.stdout.readline()) and line.strip() != "@@end":
            self.log.write(line)
            answer.append(line)
        if not line:
            raise TrimError(f"ngspice ended unexpectedly; see {self.log.name}")
        return answer

    def at(self, temp, reference="ideal"):
        if reference not in REFERENCES:
            raise TrimError(f"no reference {reference}")
        self.temp, self.reference = temp, reference
        self.tables.setdefault((temp, reference), {})
        return self

    def measure(self, trim, code):
        table = self.tables[self.temp, self.reference]
        if (trim, code) not in table:
            poly = self.reference == "poly"
            sources = "\n".join([f"alter iref dc={0 if poly else 10e-6:g}", f"alter firef gain={int(poly)}"]
                                 + [f"alter v{name} dc={level:g}" for name, level in levels(trim, code, self.vddd).items()])
            self.log.write(f"* trim {trim}, code {code}, {self.temp:g} C, {self.reference} IREF\n")
            answer = self.ask(f"option temp={self.temp:g}\n{sources}\nop\nprint v(outp) v(outn)")
            try:
                table[trim, code] = parse(answer, self.temp)
            except TrimError as error:
                raise TrimError(f"trim {trim}, code {code}, {self.temp:g} C: {error}") from None
        return table[trim, code]

    def full_scale(self, trim):
        self.measure(trim, 0)
        self.measure(trim, 255)
        return full_scale(self.tables[self.temp, self.reference], trim)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()


# REPORT

def report(tables, temp, chosen, chosen_cold, chosen_poly, folder):
    """Print the figures and the measured full scales, and write the residual log."""
    table = tables[temp, "ideal"]
    low, high = trim_range(table)
    figures = {"fs_err_pct": percent(full_scale(table, chosen), TARGET),
               "range_lo_pct": low,
               "range_hi_pct": high,
               "untrimmed_pct": percent(full_scale(table, MIDDLE), TARGET),
               "drift_pct": percent(full_scale(table, chosen_cold), TARGET),
               "drift_polyref_pct": percent(full_scale(tables[temp, "poly"], chosen_poly), TARGET)}
    log = [f"target {TARGET} V differential, trimmed at {TRIM_TEMP:g} C, measured at {temp:g} C"]
    for at, reference in sorted(tables):
        measured = tables[at, reference]
        for trim in sorted({trim for trim, _ in measured}):
            words = [f"{at:g} C {reference} IREF trim {trim:2d}"]
            if {(trim, 0), (trim, 255)} <= measured.keys():
                words.append(f"full scale {full_scale(measured, trim):.5f} V")
            if {(trim, code) for code in GAIN_CODES} <= measured.keys():
                words.append(f"from the gain {estimated_full_scale(measured, trim):.5f} V")
            log.append("  ".join(words))
    log += [f"chosen trim code {chosen} at {temp:g} C, residual {figures['fs_err_pct']:+.3f} %",
            f"chosen trim code {chosen_cold} at {TRIM_TEMP:g} C, residual at {temp:g} C {figures['drift_pct']:+.3f} %",
            f"poly-referenced IREF: chosen trim code {chosen_poly} at {TRIM_TEMP:g} C, "
            f"residual at {temp:g} C {figures['drift_polyref_pct']:+.3f} %"]
    (folder / "trim.log").write_text("\n".join(log) + "\n")
    print("\n".join(log))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        temp, vddd = float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDDD"))
        for path in (header, netlist):
            if not path.is_file():
                raise TrimError(f"{path}: no such file")
        deck_path = folder / "trim.sp"
        deck_path.write_text(deck(header.resolve(), netlist.resolve(), Path.cwd()))
        tester = Tester(deck_path, folder / "ngspice.log", vddd)
        try:
            # TRIM AT 27 C
            chosen_cold = search(tester.at(TRIM_TEMP).full_scale)

            # SAME PART AT THIS CORNER
            tester.at(temp)
            chosen = search(tester.full_scale)
            for trim in (0, MIDDLE, TRIM_CODES - 1):
                for code in GAIN_CODES:
                    tester.measure(trim, code)
            tester.full_scale(chosen_cold)

            # EVERY CODE, FOR THE DATASHEET
            for trim in range(TRIM_CODES):
                tester.full_scale(trim)
            if not estimated_full_scale(tester.tables[temp, "ideal"], TRIM_CODES - 1) > estimated_full_scale(tester.tables[temp, "ideal"], 0):
                raise TrimError("the full scale does not rise with the trim code, so the search does not hold")

            # SAME PART ON A POLY-REFERENCED IREF
            chosen_poly = search(tester.at(TRIM_TEMP, "poly").full_scale)
            tester.at(temp, "poly").full_scale(chosen_poly)
        finally:
            tester.close()
        report(tester.tables, temp, chosen, chosen_cold, chosen_poly, folder)
    except (TrimError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def environment(name):
    if name not in os.environ:
        raise TrimError(f"${name} is not set; the trim bench runs under signoff")
    return os.environ[name]


if __name__ == "__main__":
    sys.exit(main())
