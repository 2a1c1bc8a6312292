"""rajvga bench measurements."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale: the scale, then one column per real value."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, at least 3 needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    return table


def check_sweep(x):
    """Refuse a control sweep that does not rise step by step."""
    if np.any(np.diff(x) <= 0):
        raise MeasureError("control sweep does not rise monotonically")


def exp_conformity(x, current):
    """Largest abs(I/I_fit - 1) in %, I_fit the least-squares line through ln I against x, and the span in dB."""
    check_sweep(x)
    if np.any(current <= 0):
        raise MeasureError("converter current is not positive over the span")
    slope, offset = np.polyfit(x, np.log(current), 1)
    fit = np.exp(slope * x + offset)
    error = float(np.max(np.abs(current / fit - 1)) * 100)
    span = float(20 * math.log10(current[-1] / current[0]))
    return error, span


def gain_law(x, gain_db):
    """Gain range (largest less smallest) and the largest residual from the least-squares line against x, in dB."""
    check_sweep(x)
    slope, offset = np.polyfit(x, gain_db, 1)
    residual = gain_db - (slope * x + offset)
    return float(np.max(gain_db) - np.min(gain_db)), float(np.max(np.abs(residual)))


def loop_gain(drive_voltage, probe_current):
    """Loop gain at one break from two injections (Middlebrook's combination of Tv and Ti).

    The probe is a voltage source from the drive side (the loop's output) to the master side (its input) and a
    current source into the master side. drive_voltage is the drive side's voltage with 1 V AC on the voltage
    source; probe_current is the current through the voltage source, drive to master, with 1 A AC on the current
    source. T is positive at low frequency for negative feedback.
    """
    voltage_ratio = -drive_voltage / (drive_voltage - 1)
    current_ratio = -probe_current / (probe_current + 1)
    return (voltage_ratio * current_ratio - 1) / (2 + voltage_ratio + current_ratio)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of abs(T)."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("loop is not negative feedback at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls to 1")
    k = crossings[0]

    # interpolate the phase on log magnitude
    weight = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase_at = phase[k] + weight * (phase[k + 1] - phase[k])
    return float(180 + math.degrees(phase_at))


def harmonics(time, signal, fundamental, count=10):
    """Amplitudes of the first count harmonics over a whole number of periods of a uniformly sampled record."""
    step = np.diff(time)
    if np.any(step <= 0) or np.max(np.abs(step / np.mean(step) - 1)) > 1e-6:
        raise MeasureError("record is not uniformly sampled")
    duration = time[-1] - time[0] + np.mean(step)
    periods = duration * fundamental
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        # the record may hold both end points of the window
        duration -= np.mean(step)
        periods = duration * fundamental
        time, signal = time[:-1], signal[:-1]
        if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
            raise MeasureError(f"record spans {periods:.4g} periods, not a whole number")
    phase = 2 * math.pi * fundamental * (time - time[0])
    amplitudes = []
    for order in range(1, count + 1):
        cosine = 2 * np.mean(signal * np.cos(order * phase))
        sine = 2 * np.mean(signal * np.sin(order * phase))
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def distortion_db(amplitudes):
    """THD, second and third harmonic against the fundamental, in dB."""
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:]))
    to_db = lambda value: 20 * math.log10(max(value, 1e-30) / amplitudes[0])
    return to_db(rest), to_db(amplitudes[1]), to_db(amplitudes[2])


def read_loop(path):
    """Read one break's runs: frequency, re and im of the drive voltage, re and im of the probe current."""
    table = read_table(path, 5)
    return table[:, 0], loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])


def copy_error(master, difference):
    """Largest abs(master/difference - 1) in %, the I_exp master against S_AB - S_CD."""
    if np.any(difference <= 0):
        raise MeasureError("S_AB - S_CD is not positive over the span")
    return float(np.max(np.abs(master / difference - 1)) * 100)


def run_conv(folder):
    copies = []
    for name in ("conv", "conv06"):
        table = read_table(os.path.join(folder, f"{name}.txt"), 5)
        x, master, difference, level = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
        error, span = exp_conformity(x, master)
        copies.append(copy_error(master, difference))
        print(f"{name}_err_pct = {error:.4g}")
        print(f"{name}_span_db = {span:.4g}")
        print(f"{name}_diff_pct = {copies[-1]:.4g}")
        print(f"{name}_level_mv = {float(np.max(np.abs(level))) * 1000:.4g}")
    print(f"mirror_err_pct = {max(copies):.4g}")


def run_gain(folder):
    table = read_table(os.path.join(folder, "gain.txt"), 3)
    span, linearity = gain_law(table[:, 1], table[:, 2])
    print(f"gain_range_db = {span:.4g}")
    print(f"gain_lin_db = {linearity:.4g}")


def largest_fall(control, gain_db):
    """Largest fall of the gain below its running maximum as the control rises, in dB (0 for a monotonic law)."""
    check_sweep(control)
    return float(np.max(np.maximum.accumulate(gain_db) - gain_db))


def run_rail(folder):
    falls = []
    for name in ("rail10", "rail06"):
        table = read_table(os.path.join(folder, f"{name}.txt"), 3)
        control, gain_db = table[:, 1], table[:, 2]
        if control[0] > 0.01 or len(control) < 30:
            raise MeasureError(f"{name}: the sweep does not cover the rail from 0 V")
        falls.append(largest_fall(control, gain_db))
        print(f"{name}_fall_db = {falls[-1]:.4g}")
        print(f"{name}_low_db = {float(np.min(gain_db)):.4g}")
        print(f"{name}_high_db = {float(np.max(gain_db)):.4g}")
    print(f"rail_fall_db = {max(falls):.4g}")


def run_loop(folder):
    names = sorted(name for name in os.listdir(folder) if name.startswith("loop_"))
    if not names:
        raise MeasureError(f"{folder}: no loop_*.txt runs")
    margins = []
    for name in names:
        frequency, gain = read_loop(os.path.join(folder, name))
        margin = phase_margin(frequency, gain)
        margins.append(margin)
        print(f"pm_{name[5:]}_deg = {margin:.4g}")
    print(f"pm_deg = {min(margins):.4g}")


def record_distortion(path):
    """Output level in mVpp, THD, second and third harmonic in dB of one 1 kHz record."""
    table = read_table(path, 2)
    amplitudes = harmonics(table[:, 0], table[:, 1], 1e3)
    total, second, third = distortion_db(amplitudes)
    return 2 * amplitudes[0] * 1000, total, second, third


def print_distortion(prefix, level, total, second, third):
    print(f"{prefix}_out_mvpp = {level:.4g}")
    print(f"{prefix}_hd2_db = {second:.4g}")
    print(f"{prefix}_hd3_db = {third:.4g}")
    print(f"{prefix}_db = {total:.4g}")


def run_thd(folder):
    print_distortion("thd", *record_distortion(os.path.join(folder, "thd.txt")))


THD_LOW_POINTS = ("bottom", "middle")
THD_LOW_LEVEL_MVPP = 200


def run_thd_low(folder):
    worst = None
    for point in THD_LOW_POINTS:
        level, total, second, third = record_distortion(os.path.join(folder, f"thd_{point}.txt"))

        # a level far from the one asked means the bench set its input wrong
        if abs(level / THD_LOW_LEVEL_MVPP - 1) > 0.1:
            raise MeasureError(f"thd_{point}.txt: {level:.4g} mVpp out, {THD_LOW_LEVEL_MVPP} mVpp asked")
        print_distortion(f"thd_{point}", level, total, second, third)
        worst = total if worst is None else max(worst, total)
    print(f"thd_low_db = {worst:.4g}")


PAD_LEVELS = (0.0, 0.5, 1.0)


def pad_sweeps(level):
    """Rows of each tester level in PAD_LEVELS; every row must belong to one, and every level must be there."""
    groups = []
    matched = np.zeros(len(level), dtype=bool)
    for target in PAD_LEVELS:
        rows = np.abs(level - target) < 1e-3
        if np.count_nonzero(rows) < 3:
            raise MeasureError(f"no sweep of the span with tpad at {target} V")
        groups.append((target, rows))
        matched |= rows
    if not np.all(matched):
        stray = level[~matched][0]
        raise MeasureError(f"tpad at {stray:.4g} V is not one of the tester's levels")
    return groups


def run_pad(folder):
    # columns: scale, vc - vcref, tpad, master, pad, S_AB - S_CD, cascode gate, supply, sab
    table = read_table(os.path.join(folder, "pad.txt"), 9)
    x, level = table[:, 1], table[:, 2]
    master, pad, difference = table[:, 3], table[:, 4], table[:, 5]
    gate, supply, summing = table[:, 6], table[:, 7], table[:, 8]
    if np.any(master <= 0) or np.any(difference <= 0):
        raise MeasureError("converter current is not positive over the span")
    error = np.abs(pad / master - 1) * 100
    clearance = np.minimum(gate, supply - gate)

    # worst of each tester level, then of all
    for target, rows in pad_sweeps(level):
        check_sweep(x[rows])
        name = f"{round(target * 1000)}mv"
        print(f"pad_err_{name}_pct = {float(np.max(error[rows])):.4g}")
        print(f"vcg_clear_{name}_v = {float(np.min(clearance[rows])):.4g}")
    print(f"pad_diff_pct = {float(np.max(np.abs(pad / difference - 1)) * 100):.4g}")
    print(f"pad_err_pct = {float(np.max(error)):.4g}")

    # cascode gate against both rails, and the lowest summing node
    print(f"vcg_min_v = {float(np.min(gate)):.4g}")
    print(f"vcg_max_v = {float(np.max(gate)):.4g}")
    print(f"vcg_clear_v = {float(np.min(clearance)):.4g}")
    print(f"sab_min_v = {float(np.min(summing)):.4g}")


def run_core(folder):
    # columns: x, I(sab), I(scd)
    table = read_table(os.path.join(folder, "core.txt"), 3)
    error, span = exp_conformity(table[:, 0], table[:, 1] - table[:, 2])
    print(f"conv_err_pct = {error:.4g}")
    print(f"conv_span_db = {span:.4g}")


COMMANDS = {"conv": run_conv, "gain": run_gain, "loop": run_loop, "thd": run_thd, "thd_low": run_thd_low, "pad": run_pad,
            "core": run_core, "rail": run_rail}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
