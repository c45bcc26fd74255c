# =============================================================================
# test_logic.py
# Summary parsing and failure paths of the logic bench
# =============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

SEARCH_OUTPUT = """ring table: 10.4000 MHz at code 0 to 16.8000 MHz at code 31
FAIL sweep_16.000MHz_phase2: locked at code 14: f(c) = 15.7287 MHz, f(c+1) = 15.9759 MHz
case sweep_16.000MHz_phase2: 2 failed
case lock_time: pass
failures = 2
rtl/tb/aldtick_cal_tb.sv:683: $finish called at 3933510000000 (1fs)
"""

RESET_OUTPUT = """FAIL variant 7: unknown output bits 1001x000 at 5.000 us
checked 8 variants at 6 times, clk_ref at 0 throughout
unknown_outputs = 4
failures = 3
"""


# -----------------------------------------------------------------------------
# Summary lines
# -----------------------------------------------------------------------------
def test_known_good_output():
    assert logic.summary(SEARCH_OUTPUT, "failures") == 2
    assert logic.summary(RESET_OUTPUT, "unknown_outputs") == 4


def test_figures_add_the_failures_of_both_benches():
    # unequal counts, so a swapped or dropped term shows
    assert logic.figures(SEARCH_OUTPUT, RESET_OUTPUT) == {"failures": 5, "unknown_outputs": 4}


def test_missing_summary_line_fails():
    cut = SEARCH_OUTPUT.replace("failures = 2\n", "")
    with pytest.raises(logic.BenchError):
        logic.summary(cut, "failures")
    with pytest.raises(logic.BenchError):
        logic.figures(cut, RESET_OUTPUT)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures = 3 more",
                                  "failures = ", "failures =2"])
def test_garbled_summary_line_fails(line):
    garbled = SEARCH_OUTPUT.replace("failures = 2", line)
    with pytest.raises(logic.BenchError):
        logic.summary(garbled, "failures")


def test_second_summary_line_fails():
    with pytest.raises(logic.BenchError):
        logic.summary(SEARCH_OUTPUT + "failures = 0\n", "failures")


# -----------------------------------------------------------------------------
# Failure paths of the script
# -----------------------------------------------------------------------------
def test_failed_table_command_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.ring_table(tmp_path, [sys.executable, "-c", "import sys; sys.exit(1)"])


def run_bench(folder, *args):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), *args], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=600)


def test_no_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py")], capture_output=True, text=True,
                          env=env, timeout=60)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_garbled_table_gives_failures(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("".join(f"{code} {10.4e6 + code * 0.2e6:.1f}\n" for code in range(31)) + "31 16.8 MHz\n")
    done = run_bench(tmp_path / "run", "--table", str(table))
    failures = [line for line in done.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1
    assert int(failures[0].split("=")[1]) >= 1
