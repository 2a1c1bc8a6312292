"""Device area of each leaf cell: gate, resistor body and MIM, from the netlists in cells/."""

import glob
import os
import sys

MOS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
RESISTOR = "res_high_po"
CAPACITOR = "cap_mim_m3_1"


class AreaError(Exception):
    pass


def number(text):
    """A SPICE number in um units, with an optional u or m suffix."""
    scale = {"u": 1.0, "m": 1e3}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise AreaError(f"not a size: {text!r}")


def cell_area(path):
    """Gate, resistor and MIM area in um2 of one subcircuit file."""
    totals = {"gate": 0.0, "resistor": 0.0, "mim": 0.0}
    with open(path) as handle:
        for line_number, raw in enumerate(handle, 1):
            line = raw.split("$")[0].strip()
            if not line or line[0] not in "xX":
                continue
            fields = line.split()
            parameters = {}
            for field in fields:
                if "=" in field:
                    key, value = field.split("=", 1)
                    parameters[key.lower()] = value
            model = [field for field in fields[1:] if "=" not in field][-1]
            device = model.replace("sky130_fd_pr__", "")
            if device not in MOS + (RESISTOR, CAPACITOR):
                continue
            try:
                width, length = number(parameters["w"]), number(parameters["l"])
            except KeyError as missing:
                raise AreaError(f"{path}:{line_number}: {fields[0]} has no {missing.args[0]}")
            copies = number(parameters.get("m", "1"))
            if device in MOS:
                totals["gate"] += width * length * copies
            elif device == RESISTOR:
                totals["resistor"] += width * length * copies
            else:
                totals["mim"] += width * length * copies
    return totals


def main(argv):
    folder = argv[1] if len(argv) > 1 else "cells"
    paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        print(f"cell_area.py: no cells in {folder}", file=sys.stderr)
        return 1
    try:
        rows = [(os.path.basename(path)[:-6], cell_area(path)) for path in paths]
    except AreaError as error:
        print(f"cell_area.py: {error}", file=sys.stderr)
        return 1

    # print the README's table, whole chain last
    print("| cell | gate (um2) | resistor body (um2) | MIM (um2) |")
    print("|---|---|---|---|")
    total = {"gate": 0.0, "resistor": 0.0, "mim": 0.0}
    for name, area in rows:
        print(f"| {name} | {area['gate']:,.0f} | {area['resistor']:,.0f} | {area['mim']:,.0f} |")
        for key in total:
            total[key] += area[key]
    print(f"| chain | {total['gate']:,.0f} | {total['resistor']:,.0f} | {total['mim']:,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
