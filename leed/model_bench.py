import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from leed import measure, model

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("leed_ota", "leed_tia", "leed", "leed_wires")
WIRED = ("SUMP", "SUMN", "VBP", "VCASP", "VBN", "VBNC", "IBO", "OFF", "ENA")  # nets inside leed_analog with wire loads
MID_CODE = 128          # the TIA transfer is taken around this code
NOISE_CODE = 127        # as the transistor noise bench
HOLD = 250e-9           # each state of the cell and TIA runs
SETTLE = 200e-9         # from a state's edge to its reading
STEP_UA = 1.0           # TIA injection step, each side
SPAN_UA = 31.0          # TIA injection each side, past the full scale at TRIM 16 at every corner; outputs clip not far beyond
CONDUCTANCE_STEP = 0.05  # V, second hold of the summing nodes
BASE_STATES = 16        # code 0 held 4 us at the start of each pass, for the held nodes to settle

FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|iteration limit|singular matrix|timestep too small|"
                     r"transient op|not available|unable to open|could not find|no such|cannot compute", re.I)


# DECKS

def preamble(title, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/spice/{name}.spice" for name in PARENTS]
    lines += ["",
              "* SUPPLIES AND REFERENCES",
              "vdda VDDA 0 {vdd}",
              "iref VDDA IREF dc 10u ac 0",
              "rref VDDA IREF 100meg",
              "vvcm vcm_drive 0 0.9",
              "rvcm vcm_drive VCM 1k",
              "",
              "* TRIM 16",
              "vlogic logic_high 0 {vddd}",
              "rtrim4 logic_high TRIM4 1k",
              "ren logic_high EN 1k"]
    lines += [f"rtrim{bit} 0 TRIM{bit} 1k" for bit in range(4)]
    return lines


def dut():
    """The DAC instance exactly as the static bench has it, so that mismatch draws land on the same devices."""
    thermometer = " ".join(f"T{k}" for k in range(1, 64))
    complement = " ".join(f"TB{k}" for k in range(1, 64))
    return ["", "* DEVICE UNDER TEST",
            f"xdac VDDA 0 IREF EN VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN {thermometer} {complement} B0 B1 BB0 BB1 leed_analog",
            "xwires 0 " + " ".join(f"xdac.{net}" for net in WIRED[:7]) + " OUTP OUTN "
            + " ".join(f"xdac.{net}" for net in WIRED[7:]) + " leed_analog_wires"]


def line_names():
    return [f"T{k}" for k in range(1, 64)] + ["B0", "B1"]


def complement_name(name):
    return "TB" + name[1:] if name.startswith("T") else "BB" + name[1:]


def static_lines(code):
    """Every switch line held at the level of one code, each through 1 kOhm."""
    lines = ["", f"* CODE {code}"]
    for position, on in enumerate(model.switched_on(code)):
        name = line_names()[position]
        high, low = (name, complement_name(name)) if on else (complement_name(name), name)
        lines += [f"r{high.lower()} logic_high {high} 1k", f"r{low.lower()} 0 {low} 1k"]
    return lines


def pwl(levels):
    """A PWL source text for one level a state, each state HOLD long, edges 1 ns, SETTLE before a reading."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = index * HOLD - SETTLE
            points += [f"{edge:.6e} {levels[index - 1]}", f"{edge + 1e-9:.6e} {levels[index]}"]
    return "pwl(" + " ".join(points) + ")"


def cells_deck(header, netlist, hold_v):
    """The DAC with its summing nodes and outputs held, each position switched on alone, at two summing-node voltages."""
    states = BASE_STATES + model.POSITIONS
    lines = preamble("LEED model block run: position currents and output conductance", header, netlist)
    lines += ["", "* SWITCH LINES",
              "* Each pass holds code 0 for 4 us, then turns each position on alone. The second pass",
              "* has the summing nodes 50 mV higher, and the held nodes take over 2 us to settle",
              "* after that step."]
    for position, name in enumerate(line_names(), 1):
        on = [int(state == BASE_STATES - 1 + position) for state in range(states)] * 2
        lines += [f"v{name.lower()} {name.lower()}_drive 0 {pwl([f'{{vddd*{level}}}' for level in on])}",
                  f"r{name.lower()} {name.lower()}_drive {name} 1k",
                  f"v{complement_name(name).lower()} {complement_name(name).lower()}_drive 0 "
                  f"{pwl([f'{{vddd*{1 - level}}}' for level in on])}",
                  f"r{complement_name(name).lower()} {complement_name(name).lower()}_drive {complement_name(name)} 1k"]
    hold = [f"{hold_v:.6f}"] * states + [f"{hold_v + CONDUCTANCE_STEP:.6f}"] * states
    lines += dut()
    lines += ["", "* HELD NODES",
              "* The outputs are held too, so the OTA and Rf carry the same current in every state.",
              f"vholdp xdac.sump 0 {pwl(hold)}",
              f"vholdn xdac.sumn 0 {pwl(hold)}",
              "voutp OUTP 0 0.9",
              "voutn OUTN 0 0.9",
              "",
              ".options method=gear",
              ".control",
              "set num_threads=1",
              "save i(vholdp) i(vholdn)",
              f"tran {HOLD:g} {(2 * states - 1) * HOLD:g} 0 20n",
              f"linearize i(vholdp) i(vholdn)",
              "wrdata cells.dat i(vholdp) i(vholdn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tia_deck(header, netlist):
    """The DAC at MID_CODE with a differential current stepped into its summing nodes."""
    steps = np.arange(-SPAN_UA, SPAN_UA + STEP_UA / 2, STEP_UA)
    lines = preamble("LEED model block run: TIA static transfer over the output swing", header, netlist)
    lines += static_lines(MID_CODE)
    lines += dut()
    lines += ["cloadp OUTP 0 2p", "cloadn OUTN 0 2p",
              "", "* INJECTION",
              "* Current leaves SUMN and enters SUMP, so the differential current rises by twice the step.",
              f"iinject xdac.sumn xdac.sump {pwl([f'{value:g}u' for value in steps])}",
              "",
              ".control",
              "set num_threads=1",
              "save v(outp) v(outn) v(xdac.sump) v(xdac.sumn)",
              f"tran {HOLD:g} {(len(steps) - 1) * HOLD:g} 0 20n",
              "linearize v(outp) v(outn) v(xdac.sump) v(xdac.sumn)",
              "wrdata tia.dat v(outp) v(outn) v(xdac.sump) v(xdac.sumn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", steps * 2e-6


def held_noise_deck(header, netlist, hold_v):
    """Noise current into the held summing nodes at mid-code: cells, sinks, bias and Rf."""
    lines = preamble("LEED model block run: noise current at the summing nodes", header, netlist)
    lines += static_lines(NOISE_CODE)
    lines += dut()
    lines += ["", "* HELD NODES, CURRENT SENSE",
              f"vholdp xdac.sump 0 {hold_v:.6f}",
              f"vholdn xdac.sumn 0 {hold_v:.6f}",
              "voutp OUTP 0 0.9",
              "voutn OUTN 0 0.9",
              "hsensep sensep 0 vholdp 1",
              "hsensen sensen 0 vholdn 1",
              "",
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              "alter iref acmag=1",
              f"noise v(sensep,sensen) iref {model.NOISE_SWEEP} 1",
              "setplot noise1",
              "write held_noise.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_noise_deck(header, netlist):
    """Output noise of the whole core at mid-code, and the transimpedance from the summing nodes."""
    lines = preamble("LEED model block run: output noise and transimpedance", header, netlist)
    lines += static_lines(NOISE_CODE)
    lines += dut()
    lines += ["cloadp OUTP 0 2p", "cloadn OUTN 0 2p",
              "iinject xdac.sumn xdac.sump dc 0 ac 0",
              "",
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              "alter iref acmag=1",
              f"noise v(outp,outn) iref {model.NOISE_SWEEP} 1",
              "setplot noise1",
              "write loop_noise.raw",
              "setplot noise2",
              "print onoise_total",
              "alter iref acmag=0",
              "alter iinject acmag=1",
              f"ac {model.NOISE_SWEEP}",
              "let zreal = real(v(outp)-v(outn))/2",
              "let zimag = imag(v(outp)-v(outn))/2",
              "wrdata transimpedance.dat zreal zimag",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_deck(header, netlist):
    """The static bench's own deck on the same header and netlist."""
    text = (ROOT / "tb" / "static.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include ../spice/")]
    body = [line + ("\nset num_threads=1" if line.strip().lower() == ".control" else "") for line in body]
    lines = [text[0], f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/spice/{name}.spice" for name in PARENTS]
    return "\n".join(lines + body) + "\n"


# RUNS

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise model.ModelError(f"{name} run failed ({reason}); see {log}")
    return lines


def states(path, count):
    """The held-source currents at each state's reading, from a linearised wrdata file."""
    time, columns = measure.read_columns(path, count)
    index = np.rint(np.asarray(time) / HOLD)
    picked = []
    for column in columns:
        values = {}
        for state, value in zip(index, column):
            values[int(state)] = value
        picked.append(values)
    return picked


def read_cells(path, hold_v):
    sump, sumn = states(path, 2)
    count = BASE_STATES + model.POSITIONS
    missing = [state for state in range(2 * count) if state not in sump]
    if missing:
        raise model.ModelError(f"{path}: no reading at states {missing[:5]}")
    # i(vhold) is the current that the node pushes into its source.
    differential = np.array([sump[state] - sumn[state] for state in range(2 * count)])
    low, high = differential[BASE_STATES - 1:count], differential[count + BASE_STATES - 1:]
    return model.cells_from_states(low, high, hold_v, CONDUCTANCE_STEP)


def read_tia(path, injected):
    outp, outn, sump, sumn = states(path, 4)
    if sorted(outp) != list(range(len(injected))):
        raise model.ModelError(f"{path}: expected readings at {len(injected)} injection steps")
    pick = lambda values: np.array([values[step] for step in range(len(injected))])
    return model.Transfer(injected, pick(outp) - pick(outn), pick(sump), pick(sumn))


def read_transimpedance(path):
    frequency, (real, imaginary) = measure.read_columns(path, 2)
    return np.asarray(frequency), np.asarray(real) + 1j * np.asarray(imaginary)


def transistor_inl(folder, header, netlist):
    simulate(folder, "static", static_deck(header, netlist))
    time, (outp, outn) = measure.read_columns(folder / "static.dat", 2)
    codes, differential = measure.held_codes(time, outp - outn, HOLD)
    inl, _, _ = measure.linearity(codes, differential)
    return inl


# MAIN

def environment(name):
    if name not in os.environ:
        raise model.ModelError(f"${name} is not set; the model bench runs under signoff")
    return os.environ[name]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise model.ModelError(f"{path}: no such file")

        # TIA FIRST, FOR THE SUMMING-NODE LEVEL
        text, injected = tia_deck(header, netlist)
        simulate(folder, "tia", text)
        transfer = read_tia(folder / "tia.dat", injected)
        hold_v = transfer.summing_level()

        # CELLS, NOISE, TRANSISTOR STATIC
        simulate(folder, "cells", cells_deck(header, netlist, hold_v))
        cells = read_cells(folder / "cells.dat", hold_v)
        simulate(folder, "held_noise", held_noise_deck(header, netlist, hold_v))
        loop_lines = simulate(folder, "loop_noise", loop_noise_deck(header, netlist))
        noise = model.Noise.from_runs(folder / "held_noise.raw", folder / "loop_noise.raw",
                                      *read_transimpedance(folder / "transimpedance.dat"))
        # Each raw file holds every generator of every device, about 40 MB.
        for name in ("held_noise.raw", "loop_noise.raw"):
            (folder / name).unlink()
        transistor_total = model.printed_value(loop_lines, "onoise_total")
        transistor = transistor_inl(folder, header, netlist)

        # MODEL
        report, tables = model.evaluate(cells, transfer, noise, transistor)
        report["noise_transistor_uv"] = transistor_total * 1e6
        for name, table in tables.items():
            np.savetxt(folder / f"{name}.csv", table["values"], delimiter=",", header=table["header"], comments="")
        print("\n".join(f"{name} = {value:.6g}" for name, value in report.items()))
    except (model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
