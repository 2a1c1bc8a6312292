"""rajvga bench measurements."""

import math
import os
import sys

import numpy as np

# the post scripts start with benches/ first on the path
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.expfit import FitError, check_sweep, exp_conformity, fit_exponential
from model.spectrum import SpectrumError, band_noise
from testprog.program import DataError, analyse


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
    periods = (time[-1] - time[0] + np.mean(step)) * fundamental
    closed = (time[-1] - time[0]) * fundamental

    # the record may hold both end points of the window; a fine step leaves both counts near a whole number
    if abs(closed - round(closed)) < abs(periods - round(periods)):
        periods = closed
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


def fit_pseudo_exponential(control, output):
    """b and x0 of output = 2 b^2 exp((control - x0)/b), least squares on ln output, and the largest error in %.

    output must be in the square of control's unit (4G I_exp against I_i).
    """
    fit = fit_exponential(control, output)
    if fit.rate <= 0:
        raise MeasureError("converter output does not rise with the control current")
    b = 1 / fit.rate
    offset = b * (math.log(2 * b * b) - math.log(fit.scale))
    return b, offset, fit.error_pct


def fit_unshifted(control, output):
    """b alone in output = 2 b^2 exp(control/b), least squares on ln output, and the largest error in %."""
    b, _, _ = fit_pseudo_exponential(control, output)
    target = np.log(output) - math.log(2)

    def cost(rate):
        return np.sum((target + 2 * np.log(rate)[..., None] - np.multiply.outer(rate, control)) ** 2, axis=-1)

    # search 1/b on a grid about the free fit, then narrow the best cell
    rates = np.geomspace(1 / (8 * b), 8 / b, 4097)
    k = int(np.argmin(cost(rates)))
    if k in (0, len(rates) - 1):
        raise MeasureError("no b fits the curve without an offset")
    low, high = rates[k - 1], rates[k + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = high - golden * (high - low), low + golden * (high - low)
        if cost(np.array(first)) < cost(np.array(second)):
            high = second
        else:
            low = first
    rate = (low + high) / 2
    fitted = 2 / rate ** 2 * np.exp(rate * control)
    return 1 / rate, float(np.max(np.abs(output / fitted - 1)) * 100)


def run_conv(folder):
    copies = []
    curves = []
    for name in ("conv", "conv06"):
        table = read_table(os.path.join(folder, f"{name}.txt"), 5)
        x, master, difference, level = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
        error, span = exp_conformity(x, master)
        copies.append(copy_error(master, difference))
        print(f"{name}_err_pct = {error:.4g}")
        print(f"{name}_span_db = {span:.4g}")
        print(f"{name}_diff_pct = {copies[-1]:.4g}")
        print(f"{name}_level_mv = {float(np.max(np.abs(level))) * 1000:.4g}")

        # curve against 2 b^2 exp(x/b): x = I_i - x0, output 4G I_exp, G = S_CD/2 at each step
        # columns: scale, vc - vcref, I_i, G, I_exp, I_C
        table = read_table(os.path.join(folder, f"{name}_curve.txt"), 6)
        control, half_scd, current, pin = table[:, 2], table[:, 3], table[:, 4], table[:, 5]
        if pin[0] <= 0 or np.max(np.abs(pin / pin[0] - 1)) > 1e-6:
            raise MeasureError(f"{name}_curve.txt: I_C is not one positive value over the sweep")
        if np.any(half_scd <= 0):
            raise MeasureError(f"{name}_curve.txt: S_CD is not positive over the span")
        output = 4 * half_scd * current
        b, offset, error = fit_pseudo_exponential(control, output)
        plain_b, plain_error = fit_unshifted(control, output)
        curves.append(error)
        print(f"{name}_b_ua = {b * 1e6:.4g}")
        print(f"{name}_b_ratio = {b / pin[0]:.4g}")
        print(f"{name}_offset_ratio = {offset / pin[0]:.4g}")
        print(f"{name}_curve_pct = {error:.4g}")
        print(f"{name}_unshifted_b_ratio = {plain_b / pin[0]:.4g}")
        print(f"{name}_unshifted_pct = {plain_error:.4g}")
    print(f"mirror_err_pct = {max(copies):.4g}")
    print(f"two_ic_curve_pct = {max(curves):.4g}")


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


def record_distortion(path, fundamental=1e3):
    """Output level in mVpp, THD, second and third harmonic in dB of one record of a tone at fundamental (Hz)."""
    table = read_table(path, 2)
    amplitudes = harmonics(table[:, 0], table[:, 1], fundamental)
    total, second, third = distortion_db(amplitudes)
    return 2 * amplitudes[0] * 1000, total, second, third


def print_distortion(prefix, level, total, second, third):
    print(f"{prefix}_out_mvpp = {level:.4g}")
    print(f"{prefix}_hd2_db = {second:.4g}")
    print(f"{prefix}_hd3_db = {third:.4g}")
    print(f"{prefix}_db = {total:.4g}")


def run_thd(folder):
    print_distortion("thd", *record_distortion(os.path.join(folder, "thd.txt")))


def gain_modulation_db(time, signal, carrier, ripple, grid):
    """Peak-to-peak gain swing in dB from the sidebands at carrier +- ripple, both counted as amplitude modulation.

    grid is a frequency that carrier and ripple are whole multiples of, and the record spans whole periods of it.
    """
    for frequency in (carrier, ripple):
        if frequency <= 0 or abs(frequency / grid - round(frequency / grid)) > 1e-9:
            raise MeasureError(f"{frequency:.6g} Hz is not a positive multiple of the {grid:.6g} Hz grid")
    if ripple == carrier:
        raise MeasureError("the ripple falls on the carrier")
    lower, upper = abs(carrier - ripple), carrier + ripple
    amplitudes = harmonics(time, signal, grid, round(upper / grid))
    at = lambda frequency: amplitudes[round(frequency / grid) - 1]
    if at(carrier) <= 0:
        raise MeasureError("no carrier")
    index = (at(lower) + at(upper)) / at(carrier)
    if index >= 1:
        raise MeasureError(f"sidebands of {index:.3g} times the carrier are not a gain swing")
    return 20 * math.log10((1 + index) / (1 - index))


RIPPLE_CARRIER_HZ = 1e3
RIPPLE_RECORDS = (("100", 100.0, 50.0), ("10k", 10e3, 500.0))


def run_ripple(folder):
    worst = None
    for name, ripple, grid in RIPPLE_RECORDS:
        table = read_table(os.path.join(folder, f"ripple_{name}.txt"), 2)
        swing = gain_modulation_db(table[:, 0], table[:, 1], RIPPLE_CARRIER_HZ, ripple, grid)
        print(f"gain_ripple_{name}_db = {swing:.4g}")
        worst = swing if worst is None else max(worst, swing)
    print(f"gain_vdd_sens_db = {worst:.4g}")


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


THD_LOW_TONE_HZ = 100
THD_LOW_TONE_RECORDS = (("thd_100", "thd_low_tone_200.txt", 200), ("thd_100_400", "thd_low_tone_400.txt", 400))


def run_thd_low_tone(folder):
    records = []
    for prefix, name, asked in THD_LOW_TONE_RECORDS:
        record = record_distortion(os.path.join(folder, name), THD_LOW_TONE_HZ)

        # a level far from the one asked means the bench set its input wrong
        if abs(record[0] / asked - 1) > 0.1:
            raise MeasureError(f"{name}: {record[0]:.4g} mVpp out, {asked} mVpp asked")
        records.append((prefix, record))

    # both records judged before either is printed
    for prefix, record in records:
        print_distortion(prefix, *record)


THD_LEVELS_MVPP = (50, 100, 200, 300, 450, 650, 900, 1200, 1600, 2000)
CLEAN_THD_DB = -40


def clean_level(level, thd_db, limit=CLEAN_THD_DB):
    """Output level where THD first reaches limit, interpolated on dB of level; None if it stays below."""
    level = np.asarray(level, dtype=float)
    thd_db = np.asarray(thd_db, dtype=float)
    if len(level) < 2 or len(level) != len(thd_db):
        raise MeasureError(f"{len(level)} levels and {len(thd_db)} THD figures")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(thd_db))):
        raise MeasureError("level or THD holds nan or inf")
    if np.any(level <= 0) or np.any(np.diff(level) <= 0):
        raise MeasureError("output level does not rise from record to record")
    if thd_db[0] >= limit:
        raise MeasureError(f"THD is {thd_db[0]:.4g} dB at the lowest level, {level[0]:.4g}, not below {limit} dB")
    above = np.nonzero(thd_db >= limit)[0]
    if len(above) == 0:
        return None
    k = above[0]

    # linear in THD dB against log level between the last clean record and the first that is not
    weight = (limit - thd_db[k - 1]) / (thd_db[k] - thd_db[k - 1])
    low, high = math.log(level[k - 1]), math.log(level[k])
    return float(math.exp(low + weight * (high - low)))


def run_thd_level(folder):
    expected = {f"thd_level_{asked}.txt" for asked in THD_LEVELS_MVPP}
    stray = sorted(name for name in os.listdir(folder) if name.startswith("thd_level_") and name not in expected)
    if stray:
        raise MeasureError(f"{stray[0]}: not a level of the sweep")

    # every record, low to high
    records = [record_distortion(os.path.join(folder, f"thd_level_{asked}.txt")) for asked in THD_LEVELS_MVPP]
    for asked, (level, total, _, _) in zip(THD_LEVELS_MVPP, records):
        # a clean record far from the level asked means the bench set its input wrong
        if total < CLEAN_THD_DB and abs(level / asked - 1) > 0.1:
            raise MeasureError(f"thd_level_{asked}.txt: {level:.4g} mVpp out, {asked} mVpp asked")
    clean = clean_level([record[0] for record in records], [record[1] for record in records])

    for asked, record in zip(THD_LEVELS_MVPP, records):
        print_distortion(f"thd_{asked}mvpp", *record)
    # a sweep that stays clean only bounds the clean level from below
    if clean is None:
        print(f"clean_vpp_at_least = {records[-1][0] / 1000:.4g}")
    else:
        print(f"clean_vpp = {clean / 1000:.4g}")


NOISE_BAND_HZ = (100, 10e3)
NOISE_SPOTS_HZ = (100, 1e3, 10e3)


def run_noise_density(folder):
    table = read_table(os.path.join(folder, "noise_density.txt"), 2)
    frequency, density = table[:, 0], table[:, 1]
    rms = band_noise(frequency, density, *NOISE_BAND_HZ)

    # spot densities, log-log between points
    for spot in NOISE_SPOTS_HZ:
        value = math.exp(np.interp(math.log(spot), np.log(frequency), np.log(density)))
        print(f"density_{round(spot)}hz_nv = {value * 1e9:.4g}")
    print(f"spectrum_uvrms = {rms * 1e6:.4g}")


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


TESTPROG_LEVEL_V = 0.5
TESTPROG_IC_UA = 1.0


def run_testprog(folder):
    # columns as in run_pad; the bench runs at the pins' I_C of 1.0 uA
    table = read_table(os.path.join(folder, "pad.txt"), 9)
    rows = dict(pad_sweeps(table[:, 2]))[TESTPROG_LEVEL_V]
    x, master, pad = table[rows, 1], table[rows, 3], table[rows, 4]

    # the test program on the pad, the same fit on the master
    try:
        program = analyse(x, pad * 1e6, TESTPROG_IC_UA)
    except DataError as error:
        raise MeasureError(f"test program refuses the pad sweep: {error}")
    fit = fit_exponential(x, master * 1e6)
    print(f"testprog_slope_db_per_v = {program['slope']:.5g}")
    print(f"testprog_intercept_ua = {program['intercept']:.5g}")
    print(f"testprog_err_pct = {program['conformity']:.5g}")
    print(f"testprog_span_db = {program['span']:.5g}")
    print(f"master_slope_db_per_v = {fit.slope_db:.5g}")
    print(f"master_intercept_ua = {float(fit.fitted(0.0)):.5g}")
    print(f"master_err_pct = {fit.error_pct:.5g}")
    print(f"master_span_db = {fit.span_db:.5g}")

    # differences, the conformity in percentage points
    print(f"testprog_slope_diff_pct = {abs(program['slope'] / fit.slope_db - 1) * 100:.4g}")
    print(f"testprog_intercept_diff_pct = {abs(program['intercept'] / float(fit.fitted(0.0)) - 1) * 100:.4g}")
    print(f"testprog_err_diff_pct = {abs(program['conformity'] - fit.error_pct):.4g}")


def run_core(folder):
    # columns: x, I(sab), I(scd)
    table = read_table(os.path.join(folder, "core.txt"), 3)
    error, span = exp_conformity(table[:, 0], table[:, 1] - table[:, 2])
    print(f"conv_err_pct = {error:.4g}")
    print(f"conv_span_db = {span:.4g}")


SETTLE_BAND_DB = 0.5
SETTLE_SPAN_V = 0.2
SETTLE_FINAL_S = 50e-6
SETTLE_GUARD_S = 5e-6


def step_times(time, control):
    """Times at which a full-span step of vc - vcref crosses the middle of the span, first up, then down."""
    if np.min(control) > -0.975 * SETTLE_SPAN_V or np.max(control) < 0.975 * SETTLE_SPAN_V:
        raise MeasureError(f"the control does not step over the span of +-{SETTLE_SPAN_V} V")
    above = control > 0
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if len(edges) != 2 or above[edges[0]] or not above[edges[1]]:
        raise MeasureError(f"{len(edges)} control edges, one up then one down expected")
    crossings = []
    for k in edges:
        weight = control[k] / (control[k] - control[k + 1])
        crossings.append(float(time[k] + weight * (time[k + 1] - time[k])))
    return crossings


def settle_time(time, gain_db, start, end):
    """Time from start until gain_db stays within SETTLE_BAND_DB of its final value, and that value.

    The final value is the mean over the last SETTLE_FINAL_S before end. A gain that still moves there, or that
    leaves the band inside that window, has not settled.
    """
    window = (time >= start) & (time <= end)
    t, gain = time[window], gain_db[window]
    last = t >= end - SETTLE_FINAL_S
    before = (t >= end - 2 * SETTLE_FINAL_S) & ~last
    if np.count_nonzero(last) < 3 or np.count_nonzero(before) < 3:
        raise MeasureError("the hold after a step is too short to judge its final value")
    final = float(np.mean(gain[last]))

    # a gain still moving at the end of the hold has no final value
    steady = SETTLE_BAND_DB / 10
    if np.ptp(gain[last]) > steady or abs(np.mean(gain[before]) - final) > steady:
        raise MeasureError("the gain is still moving at the end of the hold")
    deviation = np.abs(gain - final)
    if deviation[0] <= SETTLE_BAND_DB:
        raise MeasureError("the gain does not follow the step")
    k = int(np.nonzero(deviation > SETTLE_BAND_DB)[0][-1])
    if t[k + 1] >= end - SETTLE_FINAL_S:
        raise MeasureError("the gain does not settle before the end of the hold")

    # interpolate the last entry into the band
    weight = (deviation[k] - SETTLE_BAND_DB) / (deviation[k] - deviation[k + 1])
    return float(t[k] + weight * (t[k + 1] - t[k]) - start), final


SETTLE_RUNS = ("sin_pos", "sin_neg", "cos_pos", "cos_neg")
SETTLE_QUADRATURE = 0.01
# the cosine starts with a step at t = 0, which the chain has long settled from by the first edge of vc
SETTLE_START_S = 50e-6


def run_settle(folder):
    # columns: time, vc - vcref, input, output; a sine and a cosine run, each with both signs of the input
    runs = {name: read_table(os.path.join(folder, f"settle_{name}.txt"), 4) for name in SETTLE_RUNS}
    time = runs["sin_pos"][:, 0]
    for name, table in runs.items():
        if len(table) != len(time) or np.max(np.abs(table[:, 0] - time)) > 1e-12:
            raise MeasureError("the runs are not on one time grid")
        if np.max(np.abs(table[:, 1] - runs["sin_pos"][:, 1])) > 1e-3:
            raise MeasureError("the control differs between the runs")
    check_sweep(time)
    kept = time >= SETTLE_START_S
    if np.count_nonzero(kept) < 3:
        raise MeasureError(f"the record ends before {SETTLE_START_S * 1e6:g} us")
    time = time[kept]
    runs = {name: table[kept] for name, table in runs.items()}

    # half the difference of the signs cancels the output offset; sine and cosine give the amplitude
    halves = {}
    for wave in ("sin", "cos"):
        positive, negative = runs[f"{wave}_pos"], runs[f"{wave}_neg"]
        scale = np.max(np.abs(positive[:, 2]))
        if scale <= 0 or np.max(np.abs(positive[:, 2] + negative[:, 2])) > SETTLE_QUADRATURE * scale:
            raise MeasureError(f"the {wave} input does not change sign between the runs")
        halves[wave] = ((positive[:, 2] - negative[:, 2]) / 2, (positive[:, 3] - negative[:, 3]) / 2)
    amplitude_in = np.hypot(halves["sin"][0], halves["cos"][0])
    if np.ptp(amplitude_in) > SETTLE_QUADRATURE * np.mean(amplitude_in):
        raise MeasureError("the sine and cosine inputs are not in quadrature")
    gain = np.hypot(halves["sin"][1], halves["cos"][1]) / amplitude_in
    if np.any(gain <= 0):
        raise MeasureError("the gain is not positive over the record")
    gain_db = 20 * np.log10(gain)
    up, down = step_times(time, runs["sin_pos"][:, 1])

    # from each edge's middle to the next edge, less a guard before it
    settle_up, high = settle_time(time, gain_db, up, down - SETTLE_GUARD_S)
    settle_down, low = settle_time(time, gain_db, down, time[-1])
    print(f"gain_start_db = {float(gain_db[0]):.4g}")
    print(f"gain_high_db = {high:.4g}")
    print(f"gain_low_db = {low:.4g}")
    print(f"settle_up_us = {settle_up * 1e6:.4g}")
    print(f"settle_down_us = {settle_down * 1e6:.4g}")


COMMANDS = {"conv": run_conv, "gain": run_gain, "loop": run_loop, "thd": run_thd, "thd_low": run_thd_low,
            "thd_low_tone": run_thd_low_tone, "pad": run_pad,
            "core": run_core, "rail": run_rail, "settle": run_settle,
            "testprog": run_testprog, "thd_level": run_thd_level, "ripple": run_ripple, "noise_density": run_noise_density}


def main(argv):
    commands = argv[1:]
    if not commands or any(command not in COMMANDS for command in commands) or len(set(commands)) != len(commands):
        print(f"usage: measure.py {'|'.join(COMMANDS)} [more commands on the same run]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # one run's table, measured once for each command in turn
    for command in commands:
        try:
            COMMANDS[command](folder)
        except (MeasureError, FitError, SpectrumError) as error:
            print(f"measure.py {command}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
