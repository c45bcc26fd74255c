# =============================================================================
# test_layout_rules.py
# Latch-up and wide-metal checks on small layouts
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.layouts import ACTIV, LAYER_NAMES, LU_CASES, METAL1, NWELL, SPACE_CASES, tie, write_gds

SCRIPT = Path(__file__).resolve().parent.parent / "aldtick" / "layout_rules.py"


# =============================================================================
# Helpers
# =============================================================================

def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# =============================================================================
# LU.b
# =============================================================================

@pytest.mark.parametrize("name, nplus, nwell, contact, area, count", LU_CASES,
                         ids=[case[0] for case in LU_CASES])
def test_lu_b(tmp_path, name, nplus, nwell, contact, area, count):
    shapes = tie(0, 0, contact)
    shapes[ACTIV].append(nplus)
    if nwell:
        shapes[NWELL] = [nwell]
    result, figures = run(write_gds(tmp_path / "lu.gds", shapes))

    assert result.returncode == 0, result.stderr
    assert figures["lu_b_uncovered_um2"] == pytest.approx(area, abs=0.01)
    assert figures["lu_b_violations"] == count
    assert figures["rules_checked"] == 1


# =============================================================================
# Wide-line spacing
# =============================================================================

@pytest.mark.parametrize("name, layer, label, width, other, run_length, space, count",
                         SPACE_CASES, ids=[case[0] for case in SPACE_CASES])
def test_wide_space(tmp_path, name, layer, label, width, other, run_length, space, count):
    left = (0, 0, width, run_length)
    right = (width + space, 0, width + space + other, run_length)
    result, figures = run(write_gds(tmp_path / "space.gds", {layer: [left, right]}))

    assert result.returncode == 0, result.stderr
    assert figures["wide_space_violations"] == count
    for other_label in LAYER_NAMES:
        expected = count if other_label == label else 0
        assert figures[f"wide_space_violations_{other_label}"] == expected
    assert figures["lu_b_violations"] == 0


# =============================================================================
# Exit status under --strict
# =============================================================================

@pytest.mark.parametrize("space, code", [(0.22, 0), (0.21, 2)], ids=["clean", "violation"])
def test_strict(tmp_path, space, code):
    left = (0, 0, 0.5, 2.0)
    right = (0.5 + space, 0, 0.7 + space, 2.0)
    result, _ = run(write_gds(tmp_path / "strict.gds", {METAL1: [left, right]}), "--strict")

    assert result.returncode == code, result.stderr


# =============================================================================
# Bad input
# =============================================================================

def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures == {}
    assert len(result.stderr.strip().splitlines()) == 1


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"nokit layout export\n" * 20)
    result, figures = run(path)
    assert result.returncode != 0
    assert figures == {}
    assert len(result.stderr.strip().splitlines()) == 1


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result, figures = run(path)
    assert result.returncode != 0
    assert figures == {}


def test_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "two.gds", {METAL1: [(0, 0, 1, 1)]}, cells=("TOP", "SPARE"))
    result, figures = run(path)
    assert result.returncode != 0
    assert figures == {}

    result, figures = run(path, "--top", "TOP")
    assert result.returncode == 0, result.stderr
    assert figures["rules_checked"] == 1

    result, figures = run(path, "--top", "nokit")
    assert result.returncode != 0
    assert figures == {}
