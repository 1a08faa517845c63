import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "leed_logic.sv"
TESTBENCHES = ROOT / "tb"
FOLDER = Path("build/logic/bench")

# testbench, figure that it prints
BENCHES = {"leed_logic_tb": "failures", "leed_logic_reset_tb": "unknown_outputs"}

# The testbenches stop themselves on a cycle count. This limit only catches a
# simulation stuck in zero time, such as a combinational loop in the RTL.
HANG_GUARD = 600  # s


class BenchError(RuntimeError):
    pass


# PARSING

def count(text, name):
    """The whole number that text prints exactly once as 'name = N'."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"'{name} =' printed {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def results(text, figure):
    """(figure, checks) from the output of a testbench, which must have checked something."""
    checks = count(text, "checks")
    if checks == 0:
        raise BenchError("the testbench made no checks")
    return count(text, figure), checks


# SIMULATION

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(testbench, rtl, image):
    """Compiles testbench and rtl into the vvp image; returns the compiler's warnings."""
    for source in (testbench, rtl):
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")
    Path(image).unlink(missing_ok=True)

    # The testbench goes first so that the RTL takes its timescale.
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(testbench), str(rtl)]
    done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not Path(image).is_file():
        raise BenchError(f"iverilog failed on {testbench} with {rtl} (exit {done.returncode}):\n"
                         f"{done.stdout}{done.stderr}".rstrip())
    return done.stdout + done.stderr


def simulate(image, log):
    """Runs the vvp image, writes its output to log and returns what it printed."""
    # -N turns a stray $stop into an exit with status 1, where vvp would wait for input.
    command = [tool("vvp"), "-N", str(image)]
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp {image} still running after {HANG_GUARD} s, so it was stopped as hung") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise BenchError(f"vvp {image} failed (exit {done.returncode}), log in {log}:\n{tail}")
    return done.stdout


def run(name, figure, rtl, folder):
    image, log = folder / f"{name}.vvp", folder / f"{name}.log"
    warnings = compile_bench(TESTBENCHES / f"{name}.sv", rtl, image)
    if warnings:
        print(warnings.rstrip(), file=sys.stderr)
    try:
        return results(simulate(image, log), figure)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Icarus testbenches of leed_logic.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="the RTL to test (default rtl/leed_logic.sv)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or FOLDER)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures, lines = {}, []
        for name, figure in BENCHES.items():
            figures[figure], checks = run(name, figure, args.rtl, folder)
            lines.append(f"{name}: {checks} checks")

        # Figures are printed only once both testbenches have run.
        print("\n".join(lines))
        for figure, value in figures.items():
            print(f"{figure} = {value}")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
