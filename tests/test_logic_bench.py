import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from leed import logic_bench

MOVED_THRESHOLD = Path(__file__).parent / "cases" / "logic_bench" / "moved_threshold.patch"

GOOD = """mismatch lines would come here
checks = 4978
failures = 0
tb/leed_logic_tb.sv:150: $finish called at 484901000 (1ps)
"""


# PARSING

def test_good_output():
    assert logic_bench.results(GOOD, "failures") == (0, 4978)


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'unknown_outputs = N' line"):
        logic_bench.results(GOOD, "unknown_outputs")


@pytest.mark.parametrize("value", ["x", "1.5", "-3", "", "4 2", "7e2"])
def test_garbled_number_fails(value):
    with pytest.raises(logic_bench.BenchError, match="is not a count"):
        logic_bench.results(GOOD.replace("failures = 0", f"failures = {value}"), "failures")


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="printed 2 times"):
        logic_bench.results(GOOD + "failures = 0\n", "failures")


def test_no_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.results(GOOD.replace("checks = 4978", "checks = 0"), "failures")


# SIMULATION

def test_failed_compile(tmp_path):
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n    initial $display(\"checks = 1\")\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.compile_bench(testbench, logic_bench.RTL, tmp_path / "broken_tb.vvp")


def test_fatal_simulation_fails(tmp_path):
    testbench = tmp_path / "fatal_tb.sv"
    testbench.write_text("module fatal_tb;\n    initial $fatal(1, \"stop\");\nendmodule\n")
    logic_bench.compile_bench(testbench, logic_bench.RTL, tmp_path / "fatal_tb.vvp")
    with pytest.raises(logic_bench.BenchError, match="failed"):
        logic_bench.simulate(tmp_path / "fatal_tb.vvp", tmp_path / "fatal_tb.log")


def test_real_bench_passes(tmp_path):
    done = subprocess.run([sys.executable, "-m", "leed.logic_bench"], cwd=logic_bench.ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert logic_bench.count(done.stdout, "failures") == 0
    assert logic_bench.count(done.stdout, "unknown_outputs") == 0


def test_moved_threshold_is_caught(tmp_path, monkeypatch, capsys):
    assert "deliberate test bug" in MOVED_THRESHOLD.read_text().splitlines()[0].lower()
    product = logic_bench.RTL.read_text()
    rtl = tmp_path / "rtl" / "leed_logic.sv"
    rtl.parent.mkdir()
    rtl.write_text(product)

    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    done = subprocess.run([patch, "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(MOVED_THRESHOLD)],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert rtl.read_text() != product
    assert logic_bench.RTL.read_text() == product

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert logic_bench.main(["--rtl", str(rtl)]) == 0
    assert logic_bench.count(capsys.readouterr().out, "failures") > 0
