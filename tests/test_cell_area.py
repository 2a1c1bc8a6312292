"""Tests of the cell area table."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "doc", "cell_area.py")
CASES = os.path.join(ROOT, "tests", "cases", "area")


def table(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = [float(cell.replace(",", "")) for cell in cells[1:]]
    return result.returncode, rows, result.stderr


def test_known_areas():
    status, rows, error = table(os.path.join(CASES, "good"))
    print(rows, error)
    assert status == 0
    # 10 x 2 plus 4 x 0.5 of gate, 0.35 x 100 of resistor, 3 x 30 x 20 of MIM
    assert rows["cell_a"] == pytest.approx([22, 35, 1800])
    # a subcircuit instance adds nothing of its own
    assert rows["cell_b"] == pytest.approx([500, 0, 0])
    assert rows["chain"] == pytest.approx([522, 35, 1800])


def test_project_cells_are_counted():
    status, rows, _ = table(os.path.join(ROOT, "cells"))
    assert status == 0
    assert len(rows) == len([name for name in os.listdir(os.path.join(ROOT, "cells")) if name.endswith(".spice")]) + 1
    assert all(row[0] > 0 for name, row in rows.items() if name != "rajvga_load")


@pytest.mark.parametrize("case, words", [("no_length", "has no l"), ("garbled", "not a size")])
def test_bad_netlist_fails(case, words):
    status, rows, error = table(os.path.join(CASES, case))
    assert status == 1
    assert words in error
    assert "chain" not in rows


def test_empty_folder_fails(tmp_path):
    status, _, error = table(str(tmp_path))
    assert status == 1
    assert "no cells" in error
