#!/usr/bin/env python3
# =============================================================================
# logic.py
# Search and reset benches of the logic in Icarus
# =============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "aldtick_cal.sv"
SEARCH_BENCH = ROOT / "rtl" / "tb" / "aldtick_cal_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "aldtick_cal_reset_tb.sv"
MODEL_COMMAND = [sys.executable, "-m", "aldtick.model", "table"]

# A guard against a hung process. Both benches end by simulated time and
# take a few CPU seconds.
TIMEOUT_S = 300


class BenchError(Exception):
    """A part of the bench that did not run to its summary."""


def execute(command, what, cwd):
    """Run a command; its output, or BenchError on a non-zero exit or a hang."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not end within {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{what} exited with {done.returncode}:\n{tail}")
    if done.stderr.strip():
        print(done.stderr.strip(), file=sys.stderr)
    return done.stdout


def summary(output, name):
    """The count in the one line 'name = N' of output.

    A missing line, a second one or a value that is not a whole count raises
    BenchError, so a bench that did not finish never reads as clean.
    """
    values = [line[len(name) + 3:] for line in output.splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise BenchError(f"{len(values)} '{name} = N' lines in place of one")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def figures(search_output, reset_output):
    """failures (both benches added) and unknown_outputs (reset bench)."""
    return {
        "failures": summary(search_output, "failures") + summary(reset_output, "failures"),
        "unknown_outputs": summary(reset_output, "unknown_outputs"),
    }


def ring_table(folder, command=MODEL_COMMAND):
    """Write the model's ring table into folder; its path."""
    text = execute(command, "the ring table command", ROOT)
    path = folder / "ring_table.txt"
    path.write_text(text)
    return path


def compile_bench(folder, bench, name):
    """Compile a bench with the RTL; the path of the vvp file."""
    vvp = folder / f"{name}.vvp"
    vvp.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(bench), str(RTL)], f"iverilog of {name}", folder)
    return vvp


def simulate(folder, vvp, name, *plusargs):
    """Run a compiled bench; its output, also kept in the folder."""
    output = execute(["vvp", "-n", str(vvp), *plusargs], f"vvp of {name}", folder)
    (folder / f"{name}.log").write_text(output)
    return output


def search_output(folder, table):
    if table is None:
        table = ring_table(folder)
    vvp = compile_bench(folder, SEARCH_BENCH, "search")
    output = simulate(folder, vvp, "search", f"+ring_table={Path(table).resolve()}")
    summary(output, "failures")
    return output


def reset_output(folder):
    vvp = compile_bench(folder, RESET_BENCH, "reset")
    output = simulate(folder, vvp, "reset")
    summary(output, "failures")
    summary(output, "unknown_outputs")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search and reset benches of the logic in Icarus")
    parser.add_argument("--table", help="ring table for a hand or test run, in place of the model's")
    args = parser.parse_args(argv)

    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic bench failed: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    errors = []
    search = reset = None
    try:
        search = search_output(folder, args.table)
    except BenchError as error:
        errors.append(f"search bench: {error}")
    try:
        reset = reset_output(folder)
    except BenchError as error:
        errors.append(f"reset bench: {error}")

    # A part that did not run prints no figure
    if search is not None and reset is not None:
        print(f"failures = {figures(search, reset)['failures']}")
    if reset is not None:
        print(f"unknown_outputs = {summary(reset, 'unknown_outputs')}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the Icarus runs: {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
    if errors:
        sys.exit("logic bench failed:\n" + "\n".join(errors))


if __name__ == "__main__":
    main()
