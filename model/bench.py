"""rajvga model bench."""

import json
import os
import sys
from dataclasses import asdict

import numpy as np

from model import blocks
from model.fit import ModelError, fit_cell, fit_converter, fit_transconductor
from model.law import Chain

IC = 1e-6
HALF_SPAN = 0.20
STEPS = 15
CHAIN_STEPS = 21
MARGIN = 0.05e-6


def build(folder):
    """Simulate the blocks at signoff's corner and fit the model; return it with the block tables."""
    print("model: transconductor block", flush=True)
    blocks.simulate("vi", folder)
    vi = blocks.written(folder, "vi.txt", 3)
    x, current, level = vi[:, 1], vi[:, 2], vi[:, 3]
    transconductor = fit_transconductor(x, current, HALF_SPAN, full_scale=IC)
    hold = float(level[np.argmin(np.abs(x))])

    # the I_i that the span asks for, with a step's margin either side
    ends = transconductor.current([-HALF_SPAN, HALF_SPAN])
    low, high = float(ends[0]) - MARGIN, float(ends[1]) + MARGIN
    step = (high - low) / (STEPS - 1)

    print("model: converter block", flush=True)
    blocks.simulate("converter", folder, hold=f"{hold:.6g}")
    table = blocks.written(folder, "converter.txt", 3)
    converter = fit_converter(table[:, 0], table[:, 1], table[:, 2], IC, (low, high))

    print("model: gain1 block", flush=True)
    sweep = {"hold": f"{hold:.6g}", "steps": STEPS, "low": f"{low:.6g}", "step": f"{step:.6g}"}
    output = blocks.simulate("gain1", folder, **sweep)
    first_op = blocks.echoed(output, "op", 3, STEPS)
    first_ac = blocks.echoed(output, "ac", 1, STEPS)
    gain1 = fit_cell(first_op[:, 1], first_ac[:, 0])

    print("model: gain2 block", flush=True)
    levels = " ".join(f"{value:.6g}" for value in first_op[:, 2])
    output = blocks.simulate("gain2", folder, levels=levels, **sweep)
    second_op = blocks.echoed(output, "op", 3, STEPS)
    second_ac = blocks.echoed(output, "ac", 2, STEPS)
    gain2 = fit_cell(second_op[:, 1], second_ac[:, 0])

    chain = Chain(vi=transconductor, converter=converter, gain1=gain1, gain2=gain2)
    tables = {"gain1": (first_op[:, 1], first_ac[:, 0]), "gain2": (second_op[:, 1], second_ac[:, 0]),
              "mux_db": second_ac[:, 1], "converter": table,
              "hold": hold, "interstage": (first_op[:, 0], first_op[:, 2])}
    return chain, tables


def compare(folder, chain):
    """The transistor chain's AC gain over the span, beside the model's."""
    print("model: whole chain", flush=True)
    step = 2 * HALF_SPAN / (CHAIN_STEPS - 1)
    output = blocks.simulate("chain", folder, origin=f"vref - {HALF_SPAN}", steps=CHAIN_STEPS, step=f"{step:.6g}")
    rows = blocks.echoed(output, "ac", 2, CHAIN_STEPS)
    return rows[:, 0], rows[:, 1], chain.gain_db(rows[:, 0])


def report(chain, tables, x, measured, predicted):
    vi, converter = chain.vi, chain.converter
    print(f"gm_us = {vi.gm * 1e6:.4g}")
    print(f"offset_mv = {vi.offset * 1e3:.4g}")
    print(f"control_low_v = {vi.low:.4g}")
    print(f"control_high_v = {vi.high:.4g}")
    print(f"squarer_g_ua = {converter.g * 1e6:.4g}")
    print(f"squarer_alpha = {converter.alpha:.4g}")
    print(f"squarer_beta = {converter.beta:.4g}")
    print(f"squarer_theta_ua = {converter.theta * 1e6:.4g}")
    print(f"copy_pct = {converter.copy * 100:.4g}")
    for name in ("gain1", "gain2"):
        cell = getattr(chain, name)
        tail, gain = tables[name]
        print(f"{name}_slope = {cell.slope:.4g}")
        print(f"{name}_fit_db = {float(np.max(np.abs(cell.gain_db(tail) - gain))):.4g}")
    print(f"mux_loss_db = {float(np.max(np.abs(tables['mux_db']))):.4g}")
    print(f"chain_range_db = {float(np.max(measured) - np.min(measured)):.4g}")
    print(f"model_range_db = {float(np.max(predicted) - np.min(predicted)):.4g}")
    print(f"model_err_db = {float(np.max(np.abs(predicted - measured))):.4g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        chain, tables = build(folder)
        x, measured, predicted = compare(folder, chain)
    except (blocks.SimulationError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(chain, tables, x, measured, predicted)

    # the fitted parameters and both laws, for the records of this run
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), **{name: asdict(getattr(chain, name))
                   for name in ("vi", "converter", "gain1", "gain2")},
                   "x": x.tolist(), "chain_db": measured.tolist(), "model_db": predicted.tolist()}, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
