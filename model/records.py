"""rajvga model records."""

import math
import os
import sys

import numpy as np

from model import blocks
from model.bench import HALF_SPAN, build
from model.fit import ModelError, fit_input_pair, fit_noise
from model.law import chain_noise_power, clean_level, harmonic_distortion_db
from model.spectrum import band_noise

RAIL_POINTS = 101
LIMIT_DB = -40.0


def write(folder, name, header, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(f"# written by python3 -m model.records at corner {os.environ.get('SIGNOFF_CORNER')}\n")
        handle.write("# " + " ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")
    print(f"records: wrote {path}", flush=True)


def rail(folder):
    """The model's gain over the whole control rail at 101 points, beside the transistors'."""
    chain, _ = build(folder)
    top = float(os.environ["SIGNOFF_VDD"])
    step = top / (RAIL_POINTS - 1)
    print("records: whole chain over the rail", flush=True)
    output = blocks.simulate("chain", folder, origin="0", steps=RAIL_POINTS, step=f"{step:.6g}")
    rows = blocks.echoed(output, "ac", 2, RAIL_POINTS)
    x, measured = rows[:, 0], rows[:, 1]
    predicted = chain.gain_db(x)
    valid = chain.vi.valid(x)
    write(folder, "rail.txt", ["vc_minus_vcref_v", "chain_db", "model_db", "model_valid"],
          [(float(a), float(b), float(c), int(d)) for a, b, c, d in zip(x, measured, predicted, valid)])
    print(f"rail_valid_low_v = {float(np.min(x[valid])):.4g}")
    print(f"rail_valid_high_v = {float(np.max(x[valid])):.4g}")
    print(f"rail_model_err_db = {float(np.max(np.abs(predicted - measured)[valid])):.4g}")
    print(f"rail_chain_low_db = {float(np.min(measured)):.4g}")
    print(f"rail_chain_high_db = {float(np.max(measured)):.4g}")


def noise(folder, low=100.0, high=10e3):
    """Each cell's input-referred noise at the top of the span, the model's chain noise, and the chain's .noise."""
    chain, tables = build(folder)
    drive = float(chain.vi.current(HALF_SPAN))
    level = float(np.interp(drive, *tables["interstage"]))
    settings = {"hold": f"{tables['hold']:.6g}", "drive": f"{drive:.6g}", "level": f"{level:.6g}"}
    spectra = {}
    for name in ("gain1_noise", "gain2_noise", "chain_noise"):
        print(f"records: {name}", flush=True)
        blocks.simulate(name, folder, **settings)
        table = blocks.written(folder, f"{name}.txt", 1)
        spectra[name] = (table[:, 0], table[:, 1] ** 2)
    frequency = spectra["chain_noise"][0]
    first = fit_noise(*spectra["gain1_noise"], low, high)
    second = fit_noise(*spectra["gain2_noise"], low, high)
    gain1_db = float(chain.gain1.gain_db(chain.tail(HALF_SPAN)))
    model_density = first.density(frequency) + second.density(frequency) / 10 ** (gain1_db / 10)
    chain_density = spectra["chain_noise"][1]
    write(folder, "noise.txt", ["frequency_hz", "model_nv_rthz", "chain_nv_rthz"],
          [(float(f), float(math.sqrt(m) * 1e9), float(math.sqrt(c) * 1e9))
           for f, m, c in zip(frequency, model_density, chain_density)])
    chain_rms = band_noise(frequency, np.sqrt(chain_density), low, high)
    print(f"gain1_white_nv = {math.sqrt(first.white) * 1e9:.4g}")
    print(f"gain1_corner_hz = {first.corner:.4g}")
    print(f"gain2_white_nv = {math.sqrt(second.white) * 1e9:.4g}")
    print(f"gain2_corner_hz = {second.corner:.4g}")
    print(f"model_noise_uvrms = {math.sqrt(float(chain_noise_power(first, second, gain1_db, low, high))) * 1e6:.4g}")
    print(f"chain_noise_uvrms = {chain_rms * 1e6:.4g}")


def clean(folder):
    """THD at 200 mVpp and the largest clean output over the span, from each cell's DC transfer."""
    chain, tables = build(folder)
    drive = float(chain.vi.current(0.0))
    level = float(np.interp(drive, *tables["interstage"]))
    settings = {"hold": f"{tables['hold']:.6g}", "drive": f"{drive:.6g}", "level": f"{level:.6g}"}
    pairs = []
    for name in ("gain1_dc", "gain2_dc"):
        print(f"records: {name}", flush=True)
        blocks.simulate(name, folder, **settings)
        table = blocks.written(folder, f"{name}.txt", 2)
        pair, gain, error = fit_input_pair(table[:, 1], table[:, 2])
        cell = name.split("_")[0]
        print(f"{cell}_width_v = {pair.width:.4g}")
        print(f"{cell}_share = {pair.share:.4g}")
        print(f"{cell}_transfer_err_pct = {error * 100:.4g}")
        pairs.append(pair)

    rows = []
    for x in np.linspace(-HALF_SPAN, HALF_SPAN, 21):
        tail = chain.tail(x)
        first = 10 ** (float(chain.gain1.gain_db(tail)) / 20)
        second = 10 ** (float(chain.gain2.gain_db(tail)) / 20)

        def transfer(v, first=first, second=second):
            return pairs[1].output(pairs[0].output(v, first), second)

        # input peak for 200 mVpp out, then the clean level
        low, high = 1e-5, 2.0
        for _ in range(60):
            middle = math.sqrt(low * high)
            if 2 * harmonic_distortion_db(transfer, middle)[1] < 0.2:
                low = middle
            else:
                high = middle
        thd_200 = harmonic_distortion_db(transfer, low)[0]
        level_vpp = clean_level(transfer, LIMIT_DB)
        rows.append((float(x), float(chain.gain_db(x)), float(thd_200),
                     float(level_vpp) if level_vpp is not None else "over_2V_in"))
    write(folder, "clean.txt", ["vc_minus_vcref_v", "gain_db", "thd_200mvpp_db", "clean_vpp"], rows)
    for name, row in (("bottom", rows[0]), ("middle", rows[10]), ("top", rows[20])):
        print(f"thd_{name}_model_db = {row[2]:.4g}")
        if isinstance(row[3], float):
            print(f"clean_{name}_vpp = {row[3]:.4g}")


RECORDS = {"rail": rail, "noise": noise, "clean": clean}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        print(f"usage: python3 -m model.records {'|'.join(RECORDS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("records: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        RECORDS[argv[1]](folder)
    except (blocks.SimulationError, ModelError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
