# =============================================================================
# test_carry.py
# Carry step figure of bench/carry.sp on known currents
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "carry.sp"
EXPONENT = 0.78
BASE = 120e-9

# The deck keeps each current as a string variable, to six digits
TOLERANCE = 2e-3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def figure_block():
    """The deck's own lines from the held currents to the end of .control."""
    lines = DECK.read_text().splitlines()
    start = lines.index("* Steps from the held currents")
    end = lines.index(".endc", start)
    return lines[start:end]


def currents_for(steps_pct):
    """Held currents whose frequency steps at 7/8, 15/16 and 23/24 are the given ones."""
    values = {}
    for (low, high), step in zip(((7, 8), (15, 16), (23, 24)), steps_pct):
        values[low] = BASE
        values[high] = BASE * (1 + step / 100) ** (1 / EXPONENT)
    return {code: f"{value:.12g}" for code, value in values.items()}


def run(tmp_path, currents):
    settings = [f"set current{code} = {value}" for code, value in currents.items()]
    text = "\n".join(["carry figure check", "v1 a 0 1", "r1 a 0 1k", ".control", *settings,
                      *figure_block(), ".endc", ".end"]) + "\n"
    (tmp_path / "figure.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "figure.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)}
    return figures, output


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_steps_of_known_currents(tmp_path):
    figures, _ = run(tmp_path, currents_for((1.2, 1.5, 0.9)))
    assert figures["step_7_8"] == pytest.approx(1.2, abs=TOLERANCE)
    assert figures["step_15_16"] == pytest.approx(1.5, abs=TOLERANCE)
    assert figures["step_23_24"] == pytest.approx(0.9, abs=TOLERANCE)
    assert figures["step_max_pct"] == pytest.approx(1.5, abs=TOLERANCE)


@pytest.mark.parametrize("steps", [(1.9, 1.5, 1.4), (1.5, 1.4, 1.9)])
def test_largest_rising_step_wins_in_any_place(tmp_path, steps):
    figures, _ = run(tmp_path, currents_for(steps))
    assert figures["step_max_pct"] == pytest.approx(1.9, abs=TOLERANCE)


def test_a_step_above_the_row_is_not_halved(tmp_path):
    figures, _ = run(tmp_path, currents_for((1.0, 4.0, 1.0)))
    assert figures["step_max_pct"] == pytest.approx(4.0, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Codes that are not monotonic
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("steps", [(1.5, -5.0, 1.4), (-5.0, 1.5, 1.4), (1.4, 1.5, -5.0)])
def test_a_large_falling_step_gives_no_figure(tmp_path, steps):
    figures, output = run(tmp_path, currents_for(steps))
    assert sorted(figures[name] for name in ("step_7_8", "step_15_16", "step_23_24")) == \
        pytest.approx(sorted(steps), abs=TOLERANCE)
    assert "step_max_pct" not in figures
    assert "not monotonic" in output


@pytest.mark.parametrize("steps", [(1.5, -0.4, 1.4), (-0.4, 1.4, 1.5)])
def test_a_small_falling_step_still_gives_no_figure(tmp_path, steps):
    figures, output = run(tmp_path, currents_for(steps))
    assert "step_max_pct" not in figures
    assert "not monotonic" in output


def test_a_rising_step_next_to_a_falling_one_is_kept_in_order(tmp_path):
    rising, _ = run(tmp_path, currents_for((1.2, 1.5, 0.9)))
    falling, _ = run(tmp_path, currents_for((1.2, -1.5, 0.9)))
    assert rising["step_15_16"] == pytest.approx(1.5, abs=TOLERANCE)
    assert falling["step_15_16"] == pytest.approx(-1.5, abs=TOLERANCE)
    assert rising["step_max_pct"] == pytest.approx(1.5, abs=TOLERANCE)
    assert "step_max_pct" not in falling


def test_swapped_currents_give_a_falling_step(tmp_path):
    currents = currents_for((1.2, 1.5, 0.9))
    currents[15], currents[16] = currents[16], currents[15]
    figures, _ = run(tmp_path, currents)
    assert figures["step_15_16"] == pytest.approx(100 * (1 / 1.015 - 1), abs=TOLERANCE)
    assert "step_max_pct" not in figures


# -----------------------------------------------------------------------------
# Missing and garbled currents
# -----------------------------------------------------------------------------
def test_a_missing_current_prints_no_figure(tmp_path):
    currents = currents_for((1.2, 1.5, 0.9))
    del currents[16]
    figures, _ = run(tmp_path, currents)
    assert "step_max_pct" not in figures


def test_a_garbled_current_prints_no_figure(tmp_path):
    currents = currents_for((1.2, 1.5, 0.9))
    currents[8] = "oops"
    figures, _ = run(tmp_path, currents)
    assert "step_max_pct" not in figures


def test_currents_of_the_wrong_sign_print_no_figure(tmp_path):
    currents = {code: f"-{value}" for code, value in currents_for((1.2, 1.5, 0.9)).items()}
    figures, output = run(tmp_path, currents)
    assert "step_max_pct" not in figures
    assert "not all positive" in output
