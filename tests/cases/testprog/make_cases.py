"""Test program cases."""

import os
import sys

import numpy as np

FOLDER = os.path.dirname(os.path.abspath(__file__))
HEADER = "control (V),pad current (uA)"
X10 = np.linspace(-0.2, 0.2, 21)
X06 = np.linspace(-0.12, 0.12, 21)

# 33 dB/V, 0.35 uA at vcref
RATE = 33 * np.log(10) / 20
INTERCEPT = 0.35


def exact(x, rate=RATE, intercept=INTERCEPT):
    return intercept * np.exp(rate * x)


def bowed(x, height):
    u = x / x[-1]
    return exact(x) * (1 + height * u ** 2)


def bumped(first, last):
    current = exact(X10)
    current[0] *= first
    current[-1] *= last
    return current


def folded(x):
    """Converter law without the control-current limit at I_C = 0.6 uA: squarer A's input crosses zero at -0.18 V."""
    ia = 1.05 * 0.6 + 3.5 * x
    ib = 0.8 * 0.6
    return (ia ** 2 + ib ** 2) / (4 * 1.6)


def table(x, current, header=HEADER, digits=9):
    rows = [f"{value:.4f},{level:.{digits}g}" for value, level in zip(x, current)]
    return [header] + rows


CASES = {
    "exact.csv": table(X10, exact(X10)),
    "exact_06.csv": table(X06, exact(X06, rate=55 * np.log(10) / 20, intercept=0.137)),
    "falling.csv": table(X10, exact(X10, rate=-RATE)),
    "bow_3pct.csv": table(X10, bowed(X10, 0.05)),
    "bow_6pct.csv": table(X10, bowed(X10, 0.10)),
    "worst_first.csv": table(X10, bumped(1.04, 1.01)),
    "worst_last.csv": table(X10, bumped(1.01, 1.04)),
    "intercept_high.csv": table(X10, exact(X10, intercept=0.46)),
    "folded_06.csv": table(X10, folded(X10)),
    "unit_ma.csv": table(X10, exact(X10) / 1000, header="control (V),pad current (mA)"),
    "unit_a_as_ua.csv": table(X10, exact(X10) * 1e-6),
    "no_unit.csv": table(X10, exact(X10), header="control,pad current"),
    "plan_06_data.csv": table(X06, exact(X06)),
    "short.csv": table(X10[:20], exact(X10[:20])),
}

# a number row spoiled by the tester's log
GARBLED = table(X10, exact(X10))
GARBLED[8] = GARBLED[8].replace(",", ",0.2x")
CASES["garbled.csv"] = GARBLED
MISSING_VALUE = table(X10, exact(X10))
MISSING_VALUE[12] = MISSING_VALUE[12].split(",")[0]
CASES["missing_value.csv"] = MISSING_VALUE


def write(folder=FOLDER):
    for name, lines in CASES.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("# made by tests/cases/testprog/make_cases.py\n")
            handle.write("\n".join(lines) + "\n")
        print(f"wrote {name}")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else FOLDER)
