"""Rules every leaf netlist keeps."""

import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CELLS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__pfet_01v8_lvt"}


def instances(path):
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if line and line[0] in "xX":
                fields = line.split()
                model = [field for field in fields[1:] if "=" not in field][-1]
                parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
                yield fields[0], model, parameters, line


def test_cells_found():
    print(f"checking {len(CELLS)} cells")
    assert len(CELLS) == 10


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_leaf_uses_kit_devices_with_junctions(path):
    with open(path) as handle:
        text = handle.read()
    # no ideal or controlled source, plain resistor, capacitor other than wire estimates
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        kind = line[0].lower()
        assert kind in "xc", f"{os.path.basename(path)}: element not allowed in a leaf: {line}"
        if kind == "c":
            assert line.lower().startswith("cw_"), f"only estimated wire loads may be plain capacitors: {line}"
    for name, model, parameters, line in instances(path):
        assert model in KIT, f"{name}: {model} is not a kit device"
        if model in MOS:
            for key in ("ad", "as", "pd", "ps"):
                assert float(parameters.get(key, 0)) > 0, f"{name}: no {key}"
        if model.endswith("_lvt"):
            assert float(parameters["l"]) <= 20, f"{name}: lvt segment longer than 20 um"
        if model in MOS:
            assert "m" not in parameters and "mult" not in parameters, f"{name}: repeat the instance instead of m="


def test_no_multiplier_on_own_subcircuits():
    for path in CELLS + [os.path.join(ROOT, "rajvga.spice")]:
        with open(path) as handle:
            for line in handle:
                if re.match(r"\s*x\S*\s.*\brajvga_\w+", line, re.I):
                    assert not re.search(r"\bm\s*=", line, re.I), line
